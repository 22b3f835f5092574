"""Buffer loop gain of the loop benches, from two injections at the feedback gate.

Each point is run twice: a unit voltage in series between DUMP and the gate, then a unit current
into the gate's side. Neither takes the gate's load off DUMP, and the two together give the loop
gain of the closed circuit (the general feedback theorem in its double-injection form):

    Tv = -v(dump) / v(fb)              voltage injection
    Ti = i_dump / i_gate               current injection, i_dump = -i(vinj), i_gate = 1 + i(vinj)
    T  = (Tv Ti - 1) / (Tv + Ti + 2)
"""

import os
import sys
from pathlib import Path

import numpy as np

HEADER = "state level data"
STATES = ("idle", "charge", "discharge")
COLUMNS = 9


class LoopError(Exception):
    pass


def read_points(folder):
    """The bench's list of points: state, CAP level and data file."""
    path = Path(folder) / "loop_points.txt"
    if not path.is_file():
        raise LoopError(f"{path}: missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or " ".join(lines[0]) != HEADER:
        raise LoopError(f"{path}: no header '{HEADER}'")
    points = []
    for number, words in enumerate(lines[1:], 2):
        if len(words) != 3 or words[0] not in STATES:
            raise LoopError(f"{path}:{number}: not a point: {' '.join(words)}")
        try:
            level = float(words[1])
        except ValueError:
            raise LoopError(f"{path}:{number}: level {words[1]!r} is not a number") from None
        points.append((words[0], level, Path(folder) / words[2]))
    if not points:
        raise LoopError(f"{path}: no points")
    return points


def read_injections(path):
    """Frequency, v(dump) and v(fb) of the voltage injection and i(vinj) of the current one."""
    path = Path(path)
    if not path.is_file():
        raise LoopError(f"{path}: missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise LoopError(f"{path}:{number}: not numbers") from None
        if len(values) != COLUMNS:
            raise LoopError(f"{path}:{number}: {len(values)} columns, not {COLUMNS}")
        rows.append(values)
    if len(rows) < 2:
        raise LoopError(f"{path}: fewer than two frequencies")
    data = np.array(rows)
    frequency = data[:, 0]
    if not (np.array_equal(frequency, data[:, 3]) and np.array_equal(frequency, data[:, 6])):
        raise LoopError(f"{path}: the two runs have different frequencies")
    if np.any(np.diff(frequency) <= 0):
        raise LoopError(f"{path}: frequencies do not rise")
    v_dump = data[:, 1] + 1j * data[:, 2]
    v_fb = data[:, 4] + 1j * data[:, 5]
    i_series = data[:, 7] + 1j * data[:, 8]
    return frequency, v_dump, v_fb, i_series


def loop_gain(v_dump, v_fb, i_series):
    voltage_ratio = -v_dump / v_fb
    current_ratio = -i_series / (1 + i_series)
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def _falls(y, level):
    """Indices k where y falls through level between k and k + 1."""
    return np.nonzero((y[:-1] >= level) & (y[1:] < level))[0]


def _between(x, y, k, level):
    return x[k] + (y[k] - level) / (y[k] - y[k + 1]) * (x[k + 1] - x[k])


def margins(frequency, gain):
    """Unity-gain frequency, phase margin (deg) and gain margin (dB, None where the phase does not
    reach -180 deg above the unity gain in the sweep).

    The loop's last fall through unity gain is the crossover: below it the gain is large, and the
    loop's other paths (CAP floats, the bias nodes) shape its phase there. The phase margin is
    taken from the phase's principal value at the crossover, in (-180, 180] deg.
    """
    log_f = np.log10(frequency)
    magnitude = 20 * np.log10(np.abs(gain))
    if magnitude[0] <= 0:
        raise LoopError("loop gain is below one at the lowest frequency")
    if magnitude[-1] >= 0:
        raise LoopError("loop gain is still above one at the highest frequency")
    falls = _falls(magnitude, 0.0)
    if len(falls) == 0:
        raise LoopError("loop gain never falls through one")
    k = falls[-1]
    unity = _between(log_f, magnitude, k, 0.0)
    # phase from the crossover up, continuous, starting from its principal value
    phase = np.degrees(np.unwrap(np.angle(gain[k:])))
    at_unity = np.interp(unity, log_f[k:k + 2], phase[:2])
    phase_margin = (at_unity + 180) % 360
    if phase_margin > 180:
        phase_margin -= 360
    turns = [j for j in _falls(phase, -180.0) if log_f[k + j + 1] > unity]
    gain_margin = None
    if turns:
        j = turns[0]
        gain_margin = -np.interp(_between(log_f[k:], phase, j, -180.0), log_f[k:], magnitude[k:])
    return 10 ** unity, phase_margin, gain_margin


def figures(points):
    """Each point's margins, the worst of each state and of all, and the discharge at its peak."""
    result = {}
    worst = {}
    gain_margins = []
    counts = dict.fromkeys(STATES, 0)
    for state, level, path in points:
        unity, phase_margin, gain_margin = margins(*_gain(path))
        counts[state] += 1
        name = f"{state}_{counts[state]}"
        result[f"{name}_level_v"] = level
        result[f"{name}_pm_deg"] = phase_margin
        if gain_margin is not None:
            gain_margins.append(gain_margin)
        if state not in worst or phase_margin < worst[state][0]:
            worst[state] = (phase_margin, unity, level)
    for state in STATES:
        if state not in worst:
            raise LoopError(f"no point in the {state} state")
        phase_margin, unity, level = worst[state]
        result[f"pm_{state}_deg"] = phase_margin
        result[f"unity_gain_{state}_mhz"] = unity / 1e6
        result[f"pm_{state}_level_v"] = level
    result["phase_margin_deg"] = min(worst[state][0] for state in STATES)
    peak = max(level for state, level, _ in points if state == "discharge")
    result["pm_discharge_peak_deg"] = min(result[f"discharge_{k}_pm_deg"]
                                          for k in range(1, counts["discharge"] + 1)
                                          if result[f"discharge_{k}_level_v"] == peak)
    if gain_margins:
        result["gain_margin_db"] = min(gain_margins)
    return result


def _gain(path):
    frequency, v_dump, v_fb, i_series = read_injections(path)
    return frequency, loop_gain(v_dump, v_fb, i_series)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        result = figures(read_points(folder))
    except LoopError as error:
        sys.exit(f"loop_gain: {error}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    if "gain_margin_db" not in result:
        print("gain margin not printed: no point's phase reached -180 deg below 10 GHz")


if __name__ == "__main__":
    main()
