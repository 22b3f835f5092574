"""The density and model benches: the real-number model's parameters from block simulations, the
model's code density, and the model against the transistors."""

import math
import os
import sys
import threading
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import code_density  # noqa: E402
from calibration import Calibration  # noqa: E402
from conv_figures import cpu_seconds, parse_events  # noqa: E402
from spice_run import MeasurementError, deck_text, read_columns, run, simulate, top_netlist  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PERIOD_PS = 4000.0
VSTART = 0.35
DENSITY_HITS = 20000
DENSITY_SEED = 1
MODEL_SOURCES = ["rtl/mustra_ctrl.sv", "model/mustra_analog.sv", "model/mustra_model_tb.sv"]
INTERVALS_PS = [4005.0, 7995.0, 4800.0, 5600.0, 6400.0, 7200.0]
TOP_INCLUDE = ".include ../cells/mustra_top.spice"
CHANNEL_INCLUDE = ".include ../cells/mustra_channel.spice"
OVERFLOW = 127

# capacitance on cap: the charge ramp lasts nanoseconds and the discharge hundreds of them
CHARGE_FREQUENCY = "c_10meg"
DISCHARGE_FREQUENCY = "c_1meg"

# fit windows after a charge starts and after it ends, the latter once the buffer has settled
START_WINDOW_NS = (1.0, 3.5)
END_WINDOW_NS = (18.0, 29.5)

# time-of-flight grid of the model
GRID_V = 1.0e-3
FLOOR_FRACTION = 0.05

PARAMETER_ORDER = [
    "vstart_v", "reset_ohm", "comparator_offset_mv", "comparator_hysteresis_mv",
    "fast_on_ps", "fast_off_ps", "slow_on_ps", "slow_off_ps", "reset_on_ps", "reset_off_ps",
    "fast_on_step_mv", "current_v", "fast_ua", "slow_ua", "capacitance_v", "charge_pf",
    "discharge_pf", "comparator_rise_slope_mv_ns", "comparator_rise_delay_ns",
    "comparator_fall_slope_mv_ns", "comparator_fall_delay_ns", "end_charge_ns", "end_step_mv"]
TABLE_COLUMNS = {"current_v": ["fast_ua", "slow_ua"], "capacitance_v": ["charge_pf", "discharge_pf"],
                 "comparator_rise_slope_mv_ns": ["comparator_rise_delay_ns"],
                 "comparator_fall_slope_mv_ns": ["comparator_fall_delay_ns"], "end_charge_ns": ["end_step_mv"]}
TABLES = set(TABLE_COLUMNS) | {column for columns in TABLE_COLUMNS.values() for column in columns}


# waveform measurements

def crossings(time_s, values, level, rising):
    """Times at which values cross level in the given direction, interpolated."""
    time_s = np.asarray(time_s, dtype=float)
    values = np.asarray(values, dtype=float)
    above = values > level
    index = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time_s[index] + fraction * (time_s[index + 1] - time_s[index])


def first_crossing(time_s, values, level, rising, after, before=math.inf):
    found = [t for t in crossings(time_s, values, level, rising) if after < t < before]
    if not found:
        direction = "rise" if rising else "fall"
        raise MeasurementError(f"no {direction} through {level:g} between {after:g} and {before:g} s")
    return found[0]


def read_currents(path):
    wave = read_columns(path, ["cap_v", "fast", "slow"])
    cap_v = wave["cap_v"]
    if np.any(np.diff(cap_v) <= 0):
        raise MeasurementError(f"{path}: cap voltage does not rise through the sweep")
    fast = wave["fast"] * 1e6
    slow = wave["slow"] * 1e6
    swing = (cap_v >= 0.3) & (cap_v <= 0.8)
    if not np.any(swing) or np.any(fast[swing] <= 0) or np.any(slow[swing] <= 0):
        raise MeasurementError(f"{path}: a current is not positive over the swing")
    return cap_v, fast, slow


def reset_resistance(path):
    """The reset switch's resistance from its current against the voltage across it."""
    wave = read_columns(path, ["switch_v", "reset"])
    if len(wave["reset"]) < 3 or np.ptp(wave["reset"]) <= 0:
        raise MeasurementError(f"{path}: the reset current does not change")
    slope, _ = np.polyfit(wave["reset"], wave["switch_v"], 1)
    if not slope > 0:
        raise MeasurementError(f"{path}: reset resistance {slope:g} ohm is not positive")
    return slope


def read_capacitance(path):
    """Capacitance tables from the ac admittance of cap in both steering states."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no simulation output")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise MeasurementError(f"{path}: empty")
    header = lines[0]
    if header[:2] != ["steering", "level"]:
        raise MeasurementError(f"{path}: header {header}")
    columns = {}
    for words in lines[1:]:
        if len(words) != len(header) or words[0] not in ("charge", "discharge"):
            raise MeasurementError(f"{path}: unreadable line {' '.join(words)!r}")
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise MeasurementError(f"{path}: unreadable line {' '.join(words)!r}") from None
        columns.setdefault(words[0], []).append(dict(zip(header[1:], values)))
    if set(columns) != {"charge", "discharge"}:
        raise MeasurementError(f"{path}: both steering states are needed")
    levels = [row["level"] for row in columns["charge"]]
    if levels != [row["level"] for row in columns["discharge"]] or len(levels) < 2 \
            or np.any(np.diff(levels) <= 0):
        raise MeasurementError(f"{path}: the two states have different or unordered levels")
    charge = np.array([row[CHARGE_FREQUENCY] for row in columns["charge"]]) * 1e12
    discharge = np.array([row[DISCHARGE_FREQUENCY] for row in columns["discharge"]]) * 1e12
    if not (np.all(charge > 0) and np.all(discharge > 0) and np.all(np.isfinite(charge))
            and np.all(np.isfinite(discharge))):
        raise MeasurementError(f"{path}: a capacitance is not positive")
    return np.array(levels), charge, discharge


def comparator_figures(time_s, inp, reference, output, vdd, slow_slope=1e5):
    """Thresholds, hysteresis and delays of the comparator.

    The slow triangle gives the thresholds (rise and fall of the output where the input moves
    slower than slow_slope, in V/s). Every other output edge gives a delay, from the input's
    crossing of the threshold on that side to the output's edge at vdd/2, and the input's slope
    at that crossing.
    """
    difference = np.asarray(inp) - np.asarray(reference)
    rate = np.gradient(difference, time_s)
    edges = sorted([(t, True) for t in crossings(time_s, output, vdd / 2, True)]
                   + [(t, False) for t in crossings(time_s, output, vdd / 2, False)])
    slow_edges = [(t, rising) for t, rising in edges if abs(np.interp(t, time_s, rate)) < slow_slope]
    up = [np.interp(t, time_s, difference) for t, rising in slow_edges if rising]
    down = [np.interp(t, time_s, difference) for t, rising in slow_edges if not rising]
    if not up or not down:
        raise MeasurementError("the triangle crossed no threshold in one direction")
    up_v, down_v = up[-1], down[-1]
    if up_v <= down_v:
        raise MeasurementError(f"thresholds {up_v * 1e3:.3f} mV up and {down_v * 1e3:.3f} mV down overlap")

    rise, fall = [], []
    last = time_s[0]
    for edge, rising in edges:
        if (edge, rising) in slow_edges:
            last = edge
            continue
        level = up_v if rising else down_v
        found = [t for t in crossings(time_s, difference, level, rising) if last < t < edge]
        if not found:
            raise MeasurementError(f"no input crossing before the output edge at {edge:g} s")
        start = found[-1]
        # the slope that the comparator sees through its delay
        slope = abs(np.interp(edge, time_s, difference) - level) / (edge - start)
        (rise if rising else fall).append((slope * 1e-6, (edge - start) * 1e9))
        last = edge
    rise, fall = merge_slopes(rise), merge_slopes(fall)
    if len(rise) < 2 or len(fall) < 2:
        raise MeasurementError(f"{len(rise)} rising and {len(fall)} falling delays, two of each are needed")
    return {"up_mv": up_v * 1e3, "down_mv": down_v * 1e3,
            "offset_mv": (up_v + down_v) / 2 * 1e3, "hysteresis_mv": (up_v - down_v) * 1e3,
            "rise": sorted(rise), "fall": sorted(fall)}


def merge_slopes(pairs, tolerance=0.02):
    """(slope, delay) pairs sorted by slope, with the delays at one slope averaged."""
    groups = []
    for slope, delay in sorted(pairs):
        if groups and slope <= groups[-1][0][0] * (1 + tolerance):
            groups[-1].append((slope, delay))
        else:
            groups.append([(slope, delay)])
    return [(float(np.mean([s for s, _ in group])), float(np.mean([d for _, d in group]))) for group in groups]


def steering_edges(wave, vdd):
    """Each charge's command and gate edges, and the delays from one to the other in ps."""
    half = vdd / 2
    time_s = wave["time"]
    starts = crossings(time_s, wave["v(chg)"], half, True)
    ends = crossings(time_s, wave["v(chg)"], half, False)
    if len(starts) == 0 or len(starts) != len(ends) or np.any(ends <= starts):
        raise MeasurementError(f"{len(starts)} charge starts and {len(ends)} ends")
    cycles = []
    for start, end in zip(starts, ends):
        stop = first_crossing(time_s, wave["v(dis)"], half, False, end)
        edges = {
            "start": start, "end": end, "stop": stop,
            "fast_on_ps": first_crossing(time_s, wave["v(fcap_b)"], half, False, start - 1e-9) - start,
            "reset_off_ps": first_crossing(time_s, wave["v(rst)"], half, False, start - 1e-9)
            - first_crossing(time_s, wave["v(rstc_b)"], half, True, start - 1e-9),
            "fast_off_ps": first_crossing(time_s, wave["v(fcap_b)"], half, True, end - 1e-9) - end,
            "slow_on_ps": first_crossing(time_s, wave["v(scap)"], half, True, end - 1e-9)
            - first_crossing(time_s, wave["v(dis)"], half, True, end - 1e-9),
            "slow_off_ps": first_crossing(time_s, wave["v(scap)"], half, False, stop - 1e-9) - stop,
            "reset_on_ps": first_crossing(time_s, wave["v(rst)"], half, True, stop - 1e-9)
            - first_crossing(time_s, wave["v(rstc_b)"], half, False, stop - 1e-9),
        }
        for name in list(edges):
            if name.endswith("_ps"):
                edges[name] *= 1e12
                if not 0 < edges[name] < 2000:
                    raise MeasurementError(f"{name} of {edges[name]:.1f} ps is not a drive delay")
        cycles.append(edges)
    return cycles


# the model's equations, as model/mustra_analog.sv solves them

class AnalogModel:
    """Cap's voltage between the model's events, from a parameter dictionary in the file's units."""

    def __init__(self, parameters):
        self.parameters = parameters
        self.vstart = parameters["vstart_v"]
        self.reset_ohm = parameters["reset_ohm"]
        self.current_v = np.asarray(parameters["current_v"], dtype=float)
        self.fast = np.asarray(parameters["fast_ua"], dtype=float)
        self.slow = np.asarray(parameters["slow_ua"], dtype=float)
        self.capacitance_v = np.asarray(parameters["capacitance_v"], dtype=float)
        self.charge_pf = np.asarray(parameters["charge_pf"], dtype=float)
        self.discharge_pf = np.asarray(parameters["discharge_pf"], dtype=float)

        start = self.current_v[0]
        size = int((self.current_v[-1] - start) / GRID_V + 0.5) + 1
        if size < 2:
            raise MeasurementError("the current table spans less than the model's grid")
        self.grid = start + np.arange(size) * GRID_V
        full = np.interp(self.grid[-1], self.current_v, self.slow)
        weak = self.grid[np.interp(self.grid, self.current_v, self.slow) < FLOOR_FRACTION * full]
        self.floor = weak[-1] + GRID_V if weak.size else start

        fast = np.interp(self.grid, self.current_v, self.fast)
        if np.any(fast[1:] <= 0):
            raise MeasurementError("fast_ua must be positive")
        charge = np.interp(self.grid, self.capacitance_v, self.charge_pf) / fast
        steps = (charge[1:] + charge[:-1]) / 2 * GRID_V * 1e6
        self.charge_flight = np.concatenate(([0.0], np.cumsum(steps)))

        slow = np.interp(self.grid, self.current_v, self.slow)
        integrand = np.empty(size)
        last = np.interp(self.grid[-1], self.capacitance_v, self.discharge_pf) / slow[-1]
        for index in range(size - 1, -1, -1):
            if self.grid[index] >= self.floor:
                last = np.interp(self.grid[index], self.capacitance_v, self.discharge_pf) / slow[index]
            integrand[index] = last
        steps = (integrand[1:] + integrand[:-1]) / 2 * GRID_V * 1e6
        self.discharge_flight = np.concatenate((np.cumsum(steps[::-1])[::-1], [0.0]))

    def _flight(self, charge, v):
        table = self.charge_flight if charge else self.discharge_flight
        position = (v - self.grid[0]) / GRID_V
        index = min(max(int(position), 0), len(self.grid) - 2)
        return table[index] + (table[index + 1] - table[index]) * (position - index)

    def _voltage_at(self, charge, flight):
        table = self.charge_flight if charge else self.discharge_flight
        if charge:
            index = int(np.searchsorted(table, flight, side="right")) - 1
        else:
            index = len(table) - 1 - int(np.searchsorted(table[::-1], flight, side="left"))
        index = min(max(index, 0), len(table) - 2)
        fraction = (flight - table[index]) / (table[index + 1] - table[index])
        return self.grid[0] + (index + fraction) * GRID_V

    def discharge_time(self, v_high, v_low):
        """ps that the discharge alone takes from v_high down to v_low."""
        return self._flight(False, v_low) - self._flight(False, v_high)

    def current(self, fast, slow, v):
        return ((np.interp(v, self.current_v, self.fast) if fast else 0.0)
                - (np.interp(v, self.current_v, self.slow) if slow else 0.0))

    def capacitance(self, fast, v):
        return np.interp(v, self.capacitance_v, self.charge_pf if fast else self.discharge_pf)

    def advance(self, v, span_ps, fast, slow, reset):
        """Cap's voltage span_ps after it was v, with the switches held."""
        if span_ps <= 0:
            return v
        if reset:
            final = self.vstart + self.current(fast, slow, v) * 1e-6 * self.reset_ohm
            tau = self.reset_ohm * self.capacitance(fast, v)
            return final + (v - final) * math.exp(-span_ps / tau)
        if fast and slow:
            return v + self.current(True, True, v) / self.capacitance(True, v) * 1e-6 * span_ps
        if fast:
            return self._voltage_at(True, self._flight(True, v) + span_ps)
        if slow:
            if v <= self.floor:
                return v
            return max(self._voltage_at(False, self._flight(False, v) + span_ps), self.floor)
        return v

    def run(self, v, events, times):
        """Cap's voltage at each of times (ps, rising), from v at time 0, with events a list of
        (time_ps, switch, on, step_v) in time order and every switch off and the reset closed
        at first."""
        state = {"fast": False, "slow": False, "reset": True}
        now = 0.0
        pending = list(events)
        out = []
        for at in times:
            while pending and pending[0][0] <= at:
                when, switch, on, step = pending.pop(0)
                v = self.advance(v, when - now, state["fast"], state["slow"], state["reset"])
                now = when
                if state[switch] != on:
                    state[switch] = on
                    v += step
            out.append(self.advance(v, at - now, state["fast"], state["slow"], state["reset"]))
        return np.array(out)


def cycle_events(delays, charge_ps, start_step_v, end_step_v):
    """The model's switch events of one conversion, from the charge command's rise at 0."""
    events = [(delays["fast_on_ps"], "fast", True, start_step_v),
              (delays["reset_off_ps"], "reset", False, 0.0),
              (charge_ps + delays["fast_off_ps"], "fast", False, end_step_v),
              (charge_ps + delays["slow_on_ps"], "slow", True, 0.0)]
    return sorted(events, key=lambda event: event[0])


def fit_steps(model, delays, cycles, time_s, cap):
    """The step at the charge start, common to every charge, and the step at each charge's end,
    so that the model's ramps meet cap where the drive's transients have settled."""

    def samples(start, window):
        chosen = (time_s >= start + window[0] * 1e-9) & (time_s <= start + window[1] * 1e-9)
        if np.count_nonzero(chosen) < 5:
            raise MeasurementError(f"too few samples in the window {window} ns after {start:g} s")
        return (time_s[chosen] - start) * 1e12, cap[chosen]

    start_step = 0.0
    for _ in range(4):
        residuals = []
        for cycle in cycles:
            times, measured = samples(cycle["start"], START_WINDOW_NS)
            charge_ps = (cycle["end"] - cycle["start"]) * 1e12
            events = cycle_events(delays, charge_ps, start_step, 0.0)
            residuals.append(measured - model.run(model.vstart, events, times))
        start_step += float(np.mean(np.concatenate(residuals)))

    charges, end_steps, worst_rms = [], [], 0.0
    for cycle in cycles:
        charge_ps = (cycle["end"] - cycle["start"]) * 1e12
        times, measured = samples(cycle["start"], (charge_ps * 1e-3 + END_WINDOW_NS[0],
                                                   charge_ps * 1e-3 + END_WINDOW_NS[1]))
        end_step = 0.0
        for _ in range(4):
            events = cycle_events(delays, charge_ps, start_step, end_step)
            residual = measured - model.run(model.vstart, events, times)
            end_step += float(np.mean(residual))
        events = cycle_events(delays, charge_ps, start_step, end_step)
        worst_rms = max(worst_rms, float(np.sqrt(np.mean((measured - model.run(model.vstart, events, times)) ** 2))))
        charges.append(charge_ps * 1e-3)
        end_steps.append(end_step * 1e3)
    return start_step * 1e3, charges, end_steps, worst_rms * 1e3


def discharge_scaled(model, time_s, cap, start, stop):
    """The discharge capacitance scaled so that the model's discharge takes as long as the ramp
    between start and stop (s) between each pair of table levels that the ramp passes."""
    chosen = (time_s >= start) & (time_s <= stop)
    time_s, cap = time_s[chosen], cap[chosen]
    if time_s.size < 10 or not np.all(np.diff(cap) < 0):
        raise MeasurementError("the discharge ramp does not fall steadily")
    levels = [level for level in model.capacitance_v if cap[-1] < level < cap[0]]
    if len(levels) < 2:
        raise MeasurementError("the discharge ramp passes fewer than two capacitance levels")
    # cap falls, so time against cap is read from the reversed arrays
    times = np.interp(levels, cap[::-1], time_s[::-1]) * 1e12
    scales = [(times[index] - times[index + 1]) / model.discharge_time(levels[index + 1], levels[index])
              for index in range(len(levels) - 1)]
    table = []
    for level, capacitance in zip(model.capacitance_v, model.discharge_pf):
        if level <= levels[0]:
            scale = scales[0]
        elif level >= levels[-1]:
            scale = scales[-1]
        else:
            index = levels.index(level)
            scale = (scales[index - 1] + scales[index]) / 2
        table.append(float(capacitance * scale))
    return table, scales


def predicted_trip(model, parameters, delays, charge_ps, start_step_v, end_step_v, horizon_ps):
    """The model's comparator fall after the charge command's fall, in ps."""
    threshold = parameters["vstart_v"] + (parameters["comparator_offset_mv"]
                                          - parameters["comparator_hysteresis_mv"] / 2) * 1e-3
    times = charge_ps + np.arange(1000.0, horizon_ps, 50.0)
    v = model.run(model.vstart, cycle_events(delays, charge_ps, start_step_v, end_step_v), times)
    below = np.nonzero(v < threshold)[0]
    if below.size == 0 or below[0] == 0:
        raise MeasurementError("the model's discharge does not reach the comparator's threshold")
    index = below[0]
    crossing = np.interp(threshold, [v[index], v[index - 1]], [times[index], times[index - 1]])
    slope = -model.current(False, True, threshold) / model.capacitance(False, threshold)
    delay = np.interp(math.log(slope), np.log(parameters["comparator_fall_slope_mv_ns"]),
                      parameters["comparator_fall_delay_ns"])
    return crossing + delay * 1e3 - charge_ps


# parameter file

def format_value(value):
    return f"{value:.6g}"


def write_parameters(path, parameters, first_line):
    missing = [name for name in PARAMETER_ORDER if name not in parameters]
    if missing:
        raise MeasurementError("parameters missing: " + ", ".join(missing))
    lines = [f"# {first_line}"]
    for name in PARAMETER_ORDER:
        value = parameters[name]
        if name in TABLES:
            lines.append(name + " " + " ".join(format_value(item) for item in value))
        else:
            lines.append(f"{name} {format_value(value)}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    """The parameter file as the model reads it; anything garbled or missing raises."""
    parameters = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        name = words[0]
        if name not in PARAMETER_ORDER:
            raise MeasurementError(f"{path}:{number}: unknown name {name}")
        if name in parameters:
            raise MeasurementError(f"{path}:{number}: {name} given twice")
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: {line.strip()!r} is garbled") from None
        if not values or (name not in TABLES and len(values) != 1):
            raise MeasurementError(f"{path}:{number}: wrong number of values for {name}")
        parameters[name] = values if name in TABLES else values[0]
    missing = [name for name in PARAMETER_ORDER if name not in parameters]
    if missing:
        raise MeasurementError(f"{path}: missing " + ", ".join(missing))
    for abscissa, columns in TABLE_COLUMNS.items():
        if any(len(parameters[column]) != len(parameters[abscissa]) for column in columns):
            raise MeasurementError(f"{path}: a column of {abscissa}'s table differs in length")
        if np.any(np.diff(parameters[abscissa]) <= 0):
            raise MeasurementError(f"{path}: {abscissa} does not rise")
    return parameters


# agreement with the transistors

def calibrated(codes, period):
    """Intervals from codes, calibrated by the codes of the first two (4.005 and 7.995 ns)."""
    calibration = Calibration(period, codes[0], codes[1])
    return [calibration.interval(code) for code in codes], calibration.lsb


def agreement(model_codes, transistor_codes, period):
    """Worst |calibrated model code - calibrated transistor code| over the inner intervals, in
    the transistors' LSB; each side is calibrated by its own end conversions."""
    if len(model_codes) != 6 or len(transistor_codes) != 6:
        raise MeasurementError("six conversions are needed on each side")
    for side, codes in (("model", model_codes), ("transistors", transistor_codes)):
        if any(not 0 < code < OVERFLOW for code in codes):
            raise MeasurementError(f"{side} codes {codes} hold a failed conversion")
    model_intervals, _ = calibrated(model_codes, period)
    transistor_intervals, lsb = calibrated(transistor_codes, period)
    return max(abs(m - t) / lsb for m, t in zip(model_intervals[2:], transistor_intervals[2:]))


# runs

def block_cpu(work, name):
    return cpu_seconds(work / f"{name}_cpu.txt")


def run_blocks(work, includes, vdd):
    parameters = {"vstart_v": VSTART}
    figures = {}

    simulate(work, "model_currents", deck_text(ROOT / "benches/model_currents.sp", includes))
    cap_v, fast, slow = read_currents(work / "model_currents.data")
    parameters.update(current_v=list(cap_v), fast_ua=list(fast), slow_ua=list(slow))
    parameters["reset_ohm"] = reset_resistance(work / "model_reset.data")

    simulate(work, "model_capacitance", deck_text(ROOT / "benches/model_capacitance.sp", includes))
    levels, charge_pf, discharge_pf = read_capacitance(work / "model_capacitance.txt")
    parameters.update(capacitance_v=list(levels), charge_pf=list(charge_pf), discharge_pf=list(discharge_pf))

    # comparator ramps at the corner's slopes on cap
    start_c = float(np.interp(VSTART, levels, discharge_pf))
    up_slope = float(np.interp(VSTART, cap_v, fast) / np.interp(VSTART, levels, charge_pf)) * 1e6
    down_slope = float(np.interp(VSTART, cap_v, slow) / start_c) * 1e6
    deck = deck_text(ROOT / "benches/model_comparator.sp", includes,
                     {"cload": f"{start_c:.6g}p", "up_slope": f"{up_slope:.6g}",
                      "down_slope": f"{down_slope:.6g}"})
    simulate(work, "model_comparator", deck)
    wave = read_columns(work / "model_comparator.data", ["v(inp)", "v(vstart_copy)", "v(comp)"])
    comparator = comparator_figures(wave["time"], wave["v(inp)"], wave["v(vstart_copy)"], wave["v(comp)"], vdd)
    # cap resets to the channel's copy of vstart, a few mV from the pin
    parameters["vstart_v"] = float(np.median(wave["v(vstart_copy)"]))
    parameters["comparator_offset_mv"] = comparator["offset_mv"]
    parameters["comparator_hysteresis_mv"] = comparator["hysteresis_mv"]
    parameters["comparator_rise_slope_mv_ns"] = [slope for slope, _ in comparator["rise"]]
    parameters["comparator_rise_delay_ns"] = [delay for _, delay in comparator["rise"]]
    parameters["comparator_fall_slope_mv_ns"] = [slope for slope, _ in comparator["fall"]]
    parameters["comparator_fall_delay_ns"] = [delay for _, delay in comparator["fall"]]

    simulate(work, "model_steering", deck_text(ROOT / "benches/model_steering.sp", includes))
    names = ["v(chg)", "v(dis)", "v(rstc_b)", "v(fcap_b)", "v(scap)", "v(rst)", "v(cap)", "v(dump)",
             "v(vstart)", "v(comp)"]
    wave = read_columns(work / "model_steering.data", names)
    cycles = steering_edges(wave, vdd)
    delays = {}
    for name in ("fast_on_ps", "fast_off_ps", "slow_on_ps", "slow_off_ps", "reset_on_ps", "reset_off_ps"):
        values = [cycle[name] for cycle in cycles]
        delays[name] = float(np.mean(values))
        figures[f"{name[:-3]}_spread_ps"] = float(np.ptp(values))
    parameters.update(delays)

    # Near the bottom of the swing the discharge runs up to half a percent faster than the ac
    # capacitance and the dc current give, so the long discharge scales the discharge capacitance
    # where it passes.
    long_cycle = max(cycles, key=lambda cycle: cycle["stop"] - cycle["end"])
    trip = first_crossing(wave["time"], wave["v(comp)"], vdd / 2, False, long_cycle["end"] + 1e-9)
    model = AnalogModel({**parameters, "fast_on_step_mv": 0.0, "end_charge_ns": [], "end_step_mv": []})
    parameters["discharge_pf"], scales = discharge_scaled(model, wave["time"], wave["v(cap)"],
                                                           long_cycle["end"] + 20e-9, trip - 2e-9)
    figures["discharge_scale_min"] = min(scales)
    figures["discharge_scale_max"] = max(scales)

    model = AnalogModel({**parameters, "fast_on_step_mv": 0.0, "end_charge_ns": [], "end_step_mv": []})
    start_step, charges, end_steps, worst_rms = fit_steps(model, delays, cycles, wave["time"], wave["v(cap)"])
    parameters["fast_on_step_mv"] = start_step
    parameters["end_charge_ns"] = charges
    parameters["end_step_mv"] = end_steps
    figures["steering_fit_rms_mv"] = worst_rms

    charge_ps = (long_cycle["end"] - long_cycle["start"]) * 1e12
    long_step = end_steps[cycles.index(long_cycle)] * 1e-3
    expected = predicted_trip(model, parameters, delays, charge_ps, start_step * 1e-3, long_step,
                              (long_cycle["stop"] - long_cycle["start"]) * 1e12)
    figures["steering_trip_error_ps"] = expected - (trip - long_cycle["end"]) * 1e12

    figures["i_fast_ua"] = float(np.interp(0.5, cap_v, fast))
    figures["i_slow_ua"] = float(np.interp(0.5, cap_v, slow))
    figures["ratio"] = figures["i_fast_ua"] / figures["i_slow_ua"]
    figures["c_charge_pf"] = float(np.interp(0.5, levels, charge_pf))
    figures["c_pf"] = float(np.interp(0.5, levels, parameters["discharge_pf"]))
    figures["reset_ohm"] = parameters["reset_ohm"]
    figures["offset_mv"] = comparator["offset_mv"]
    figures["hysteresis_mv"] = comparator["hysteresis_mv"]
    figures["fall_delay_ns"] = float(np.interp(math.log(down_slope * 1e-6),
                                               np.log(parameters["comparator_fall_slope_mv_ns"]),
                                               parameters["comparator_fall_delay_ns"]))
    figures["rise_delay_ns"] = float(np.interp(math.log(up_slope * 1e-6),
                                               np.log(parameters["comparator_rise_slope_mv_ns"]),
                                               parameters["comparator_rise_delay_ns"]))
    figures["discharge_slope_mv_ns"] = down_slope * 1e-6
    figures["fast_on_step_mv"] = start_step
    figures["end_step_min_mv"] = min(end_steps)
    figures["end_step_max_mv"] = max(end_steps)
    for name in ("fast_on_ps", "fast_off_ps", "slow_on_ps"):
        figures[name] = delays[name]
    cpu = sum(block_cpu(work, name) for name in
              ("model_currents", "model_capacitance", "model_comparator", "model_steering"))
    return parameters, figures, cpu


def transistor_conversions(work, includes, result):
    """The conversion bench's deck on transistors; result gets its events or its error."""
    try:
        work.mkdir(parents=True, exist_ok=True)
        deck = deck_text(ROOT / "benches/conv.sp", includes)
        for include in (CHANNEL_INCLUDE, TOP_INCLUDE):
            if deck.count(include) != 1:
                raise MeasurementError(f"benches/conv.sp does not include the whole circuit as {include!r}")
        # the generated top level carries the channel
        deck = deck.replace(CHANNEL_INCLUDE, "")
        deck = deck.replace(TOP_INCLUDE, f".include {top_netlist(work, includes[1])}")
        simulate(work, "conv", deck)
        result["events"] = parse_events(work / "conv_events.txt")
        result["cpu"] = cpu_seconds(work / "conv_cpu.txt")
    except (MeasurementError, ValueError, OSError) as error:
        result["error"] = error


def compile_model(work):
    binary = work / "mustra_model_tb.vvp"
    run(["iverilog", "-g2012", "-Wall", "-o", str(binary)] + [str(ROOT / path) for path in MODEL_SOURCES],
        os.environ, "compiling the model")
    return binary


def model_intervals(binary, parameters_path):
    result = run(["vvp", "-n", str(binary), f"+model_params={parameters_path}", "+intervals"],
                 os.environ, "the model's intervals")
    return parse_intervals(result.stdout)


def parse_intervals(text):
    """Lines 'conversion N DELTA_PS CODE TRIP_PS' of the model's testbench."""
    conversions = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "conversion":
            continue
        if len(words) != 5:
            raise MeasurementError(f"unreadable line {line!r}")
        try:
            index, delta, code, trip = int(words[1]), float(words[2]), int(words[3]), float(words[4])
        except ValueError:
            raise MeasurementError(f"unreadable line {line!r}") from None
        if index in conversions:
            raise MeasurementError(f"conversion {index} twice")
        conversions[index] = (delta, code, trip)
    if sorted(conversions) != list(range(1, 7)):
        raise MeasurementError(f"conversions {sorted(conversions)} of the model, six are needed")
    rows = [conversions[index] for index in range(1, 7)]
    for (delta, code, trip), expected in zip(rows, INTERVALS_PS):
        if abs(delta - expected) > 1e-3:
            raise MeasurementError(f"interval {delta} ps where {expected} ps was expected")
        if not 0 <= code <= OVERFLOW:
            raise MeasurementError(f"the model's conversion at {delta} ps gave code {code}")
    return rows


def model_density(binary, parameters_path, raw_path, hits, seed):
    run(["vvp", "-n", str(binary), f"+model_params={parameters_path}", f"+density={hits}",
         f"+seed={seed}", f"+raw={raw_path}"], os.environ, "the model's code density")
    record = code_density.read_raw(raw_path)
    return code_density.measure(record)


def fraction_agreement(model_trips_ps, transistor_trips_ps):
    """The same comparison on trip times, each side calibrated by its end conversions."""
    def intervals(trips):
        if any(trip <= 0 for trip in trips):
            raise MeasurementError(f"trips {trips} hold a conversion whose comparator never fell")
        low, high = trips[0], trips[1]
        if not high > low:
            raise MeasurementError("the trip at 7.995 ns is not later than at 4.005 ns")
        return [PERIOD_PS + (trip - low) / (high - low) * PERIOD_PS for trip in trips]

    model = intervals(model_trips_ps)
    transistor = intervals(transistor_trips_ps)
    lsb = PERIOD_PS * PERIOD_PS / (transistor_trips_ps[1] - transistor_trips_ps[0])
    return max(abs(m - t) / lsb for m, t in zip(model[2:], transistor[2:]))


def start_blocks(work, includes, vdd, corner):
    """The block simulations and the parameter file that they give, with the model compiled."""
    (work / "blocks").mkdir(exist_ok=True)
    parameters, figures, block_seconds = run_blocks(work / "blocks", includes, vdd)
    parameters_path = work / "params.txt"
    folder = work.relative_to(ROOT) if work.is_relative_to(ROOT) else work
    write_parameters(parameters_path, parameters,
                     f"generated by scripts/model_bench.py at the {corner} corner in {folder}")
    return parameters_path, figures, block_seconds, compile_model(work)


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def density_bench(work, includes, vdd, corner):
    started = time.time()
    parameters_path, figures, block_seconds, binary = start_blocks(work, includes, vdd, corner)
    density = model_density(binary, parameters_path, work / "density.raw", DENSITY_HITS, DENSITY_SEED)

    print_figures(figures)
    print(f"hits = {DENSITY_HITS}")
    print(f"overflow = {density.overflow}")
    print(f"min_code = {density.min_code:.4f}")
    print(f"max_code = {density.max_code:.4f}")
    print(f"lsb_ps = {density.lsb_ps:.3f}")
    print(f"dnl_lsb = {density.dnl_lsb:.4f}")
    print(f"inl_lsb = {density.inl_lsb:.4f}")
    print(f"block_cpu_s = {block_seconds:.1f}")
    print(f"analysis_cpu_s = {block_seconds:.1f}")
    print(f"wall_s = {time.time() - started:.0f}")


def model_bench(work, includes, vdd, corner):
    started = time.time()
    transistors = {}
    conv_thread = threading.Thread(target=transistor_conversions, args=(work / "conv", includes, transistors))
    conv_thread.start()
    try:
        parameters_path, figures, block_seconds, binary = start_blocks(work, includes, vdd, corner)
        model_rows = model_intervals(binary, parameters_path)
    finally:
        conv_thread.join()
    if "error" in transistors:
        raise transistors["error"]

    period, conversions = transistors["events"]
    if abs(period * 1e12 - PERIOD_PS) > 1e-6:
        raise MeasurementError(f"the conversion bench's period is {period} s")
    transistor_codes = [c.code for c in conversions]
    transistor_trips = [(c.trip - c.slow_start) * 1e12 if c.complete and c.tripped else -1.0
                        for c in conversions]
    model_codes = [code for _, code, _ in model_rows]
    model_trips = [trip for _, _, trip in model_rows]

    print_figures(figures)
    # a failed conversion leaves the agreement unmeasured, and its row fails
    try:
        print(f"agree_lsb = {agreement(model_codes, transistor_codes, PERIOD_PS):.4g}")
        print(f"agree_fraction_lsb = {fraction_agreement(model_trips, transistor_trips):.4g}")
    except (MeasurementError, ValueError) as error:
        print(f"agreement not measured: {error}")
    print("codes at 4.005, 7.995, 4.8, 5.6, 6.4, 7.2 ns: model "
          + " ".join(str(code) for code in model_codes) + ", transistors "
          + " ".join(str(code) for code in transistor_codes))
    print(f"block_cpu_s = {block_seconds:.1f}")
    print(f"conv_cpu_s = {transistors['cpu']:.1f}")
    print(f"analysis_cpu_s = {block_seconds + transistors['cpu']:.1f}")
    print(f"wall_s = {time.time() - started:.0f}")


BENCHES = {"density": density_bench, "model": model_bench}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        raise MeasurementError("usage: model_bench.py density|model")
    work = Path(os.environ.get("SIGNOFF_DIR", f"build/{argv[1]}")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    includes = [Path(os.environ["SIGNOFF_HEADER"]).resolve(), Path(os.environ["SIGNOFF_NETLIST"]).resolve()]
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    BENCHES[argv[1]](work, includes, vdd, corner)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (MeasurementError, code_density.CodeDensityError, ValueError, OSError, KeyError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
