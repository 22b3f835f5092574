"""Figures of the whole-circuit conversion bench, from conv_events.txt."""

import os
import statistics
import sys
from dataclasses import dataclass

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from calibration import Calibration  # noqa: E402

CONVERSIONS = 6
WINDOW_TOLERANCE = 1e-12
FIELDS = 20


@dataclass
class Conversion:
    index: int
    delta: float
    hit: float
    charge_start: float
    charge_end: float
    ready_fall: float
    ready_rise: float
    steer_start: float
    steer_end: float
    code: int
    slow_start: float
    trip: float
    trip_level: float

    @property
    def complete(self):
        times = (self.charge_start, self.charge_end, self.ready_fall, self.ready_rise)
        return (all(t > 0 for t in times)
                and self.hit <= self.charge_start < self.charge_end
                and self.charge_end <= self.ready_fall + 1e-9
                and self.ready_fall < self.ready_rise
                and 0 < self.code < 127)

    @property
    def window_offset(self):
        return (self.charge_end - self.charge_start) - self.delta

    @property
    def steer_offset(self):
        return (self.steer_end - self.steer_start) - self.delta

    @property
    def tripped(self):
        return (self.hit < self.steer_start < self.steer_end
                and self.steer_start < self.slow_start < self.trip)

    @property
    def stretch(self):
        """Discharge time to the comparator's trip over the steered charge window."""
        return (self.trip - self.slow_start) / (self.steer_end - self.steer_start)


def parse_events(path):
    """Read the bench's event file, whose edge times count from each hit;
    anything missing or garbled raises."""
    period = None
    conversions = {}
    with open(path) as events:
        for number, line in enumerate(events, 1):
            words = line.split()
            if not words:
                continue
            if words[0] == "period" and len(words) == 2:
                period = float(words[1])
            elif words[0] == "conversion" and len(words) == FIELDS + 1:
                values = [float(word) for word in words[2:]]
                index = int(words[1])
                delta, hit, start, end, fall, rise, steer_start, steer_end, threshold = values[:9]
                bits = values[9:16]
                slow_start, trip, trip_level = values[16:]
                start, end, fall, rise, steer_start, steer_end, slow_start, trip = (
                    hit + after for after in (start, end, fall, rise, steer_start, steer_end,
                                              slow_start, trip))
                if any(bit < 0 for bit in bits):
                    code = -1
                else:
                    code = sum((1 << (6 - position)) for position, bit in enumerate(bits) if bit > threshold)
                conversions[index] = Conversion(index, delta, hit, start, end, fall, rise,
                                                steer_start, steer_end, code,
                                                slow_start, trip, trip_level)
            else:
                raise ValueError(f"{path}:{number}: unreadable line: {line.strip()!r}")
    if period is None:
        raise ValueError(f"{path}: no period line")
    missing = sorted(set(range(1, CONVERSIONS + 1)) - set(conversions))
    if missing:
        raise ValueError(f"{path}: conversions {missing} are missing")
    return period, [conversions[index] for index in range(1, CONVERSIONS + 1)]


def good_conversions(conversions):
    """Complete conversions whose charge window is the programmed interval plus
    the common offset, forming the largest set whose codes rise with the interval."""
    complete = [c for c in conversions if c.complete]
    if not complete:
        return []
    offset = statistics.median(c.window_offset for c in complete)
    timed = sorted((c for c in complete if abs(c.window_offset - offset) <= WINDOW_TOLERANCE),
                   key=lambda c: c.delta)
    best = []
    for mask in range(1 << len(timed)):
        chosen = [c for bit, c in enumerate(timed) if mask >> bit & 1]
        rising = all(a.code < b.code and a.delta < b.delta for a, b in zip(chosen, chosen[1:]))
        if rising and len(chosen) > len(best):
            best = chosen
    return best


def figures(period, conversions):
    result = {}
    good = good_conversions(conversions)
    result["good_conversions"] = len(good)
    for conversion in conversions:
        result[f"code_{conversion.index}"] = conversion.code

    complete = [c for c in conversions if c.complete]
    if complete:
        offsets = [c.window_offset for c in complete]
        centre = statistics.median(offsets)
        result["charge_window_offset_ps"] = centre * 1e12
        result["charge_window_spread_ps"] = max(abs(o - centre) for o in offsets) * 1e12
        steered = [c.steer_offset for c in complete if c.hit < c.steer_start < c.steer_end]
        if len(steered) == len(complete):
            centre = statistics.median(steered)
            result["steer_window_offset_ps"] = centre * 1e12
            result["steer_window_spread_ps"] = max(abs(o - centre) for o in steered) * 1e12

    # analogue stretch, which the whole codes of MAX - MIN can't resolve
    for conversion in conversions:
        if conversion.complete and conversion.tripped:
            result[f"stretch_{conversion.index}"] = conversion.stretch
            result[f"trip_mv_{conversion.index}"] = conversion.trip_level * 1e3

    by_delta = sorted(conversions, key=lambda c: c.delta)
    shortest, longest = by_delta[0], by_delta[-1]
    if all(c.complete and c.tripped for c in (shortest, longest)):
        discharge = [(c.trip - c.slow_start) for c in (shortest, longest)]
        charge = [(c.steer_end - c.steer_start) for c in (shortest, longest)]
        result["stretch_slope"] = (discharge[1] - discharge[0]) / (charge[1] - charge[0])
    if longest.complete:
        result["dead_time_ns"] = (longest.ready_rise - longest.hit) * 1e9

    if shortest in good and longest in good:
        calibration = Calibration(period, shortest.code, longest.code)
        result["bin_ps"] = calibration.lsb * 1e12
        inner = by_delta[1:-1]
        if all(c in good for c in inner):
            errors = [abs(calibration.interval(c.code) - c.delta) / calibration.lsb for c in inner]
            result["cal_error_lsb"] = max(errors)
    return result


def cpu_seconds(path):
    with open(path) as report:
        for line in report:
            if "Total analysis time" in line:
                return float(line.split("=")[1])
    raise ValueError(f"{path}: no analysis time")


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    period, conversions = parse_events(os.path.join(folder, "conv_events.txt"))
    result = figures(period, conversions)
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    print(f"analysis_cpu_s = {cpu_seconds(os.path.join(folder, 'conv_cpu.txt')):.1f}")
    missing = {"bin_ps", "cal_error_lsb", "dead_time_ns"} - set(result)
    if missing:
        print(f"not computed, because a conversion failed: {' '.join(sorted(missing))}")


if __name__ == "__main__":
    main()
