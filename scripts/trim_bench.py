"""The trim bench: the fast current over the 32 trim codes, the stretch at the nominal code, the
stretch at the code whose prediction lies nearest the nominal ratio, and where that one lies more
than NEIGHBOUR_PCT from the target, the stretch at the code on the other side."""

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from conv_figures import cpu_seconds  # noqa: E402
from spice_run import MeasurementError, deck_text, simulate  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CODES = 32
NOMINAL_CODE = 16
TARGET = 32.0
NEIGHBOUR_PCT = 0.2

TABLE_LINE = re.compile(r"^table\s+(\S+)\s+(\S+)\s*$")
STRETCH_LINE = re.compile(r"^stretch\s+(\S+)\s+(\S+)\s+failures\s+(\S+)\s*$")


def read_log(text):
    """The current table and the two or three transient pairs that the deck echoes."""
    table = {}
    pairs = []
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("table"):
            match = TABLE_LINE.match(line)
            if not match:
                raise MeasurementError(f"unreadable line {line!r}")
            try:
                code, current = int(float(match.group(1))), float(match.group(2))
            except ValueError:
                raise MeasurementError(f"unreadable line {line!r}") from None
            if code in table:
                raise MeasurementError(f"code {code} twice in the table")
            table[code] = current
        elif line.startswith("stretch"):
            match = STRETCH_LINE.match(line)
            if not match:
                raise MeasurementError(f"unreadable line {line!r}")
            try:
                pairs.append((int(float(match.group(1))), float(match.group(2)), int(float(match.group(3)))))
            except ValueError:
                raise MeasurementError(f"unreadable line {line!r}") from None
    if sorted(table) != list(range(CODES)):
        raise MeasurementError(f"the table has codes {sorted(table)}, all {CODES} are needed")
    if len(pairs) not in (2, 3):
        raise MeasurementError(f"{len(pairs)} transient pairs, two or three are needed")
    for code, stretch, failures in pairs:
        if failures:
            raise MeasurementError(f"{failures} failed measures in the pair at code {code}")
        if not 20 < stretch < 45:
            raise MeasurementError(f"stretch {stretch:g} at code {code} is not a stretch near {TARGET:g}")
    if pairs[0][0] != NOMINAL_CODE:
        raise MeasurementError(f"the first pair ran at code {pairs[0][0]}, not {NOMINAL_CODE}")
    return np.array([table[code] for code in range(CODES)]), pairs


def predicted(table, nominal_stretch):
    """Each code's stretch, the nominal pair's scaled by the fast current."""
    if not table[NOMINAL_CODE] > 0:
        raise MeasurementError(f"fast current {table[NOMINAL_CODE]:g} A at the nominal code")
    return nominal_stretch * table / table[NOMINAL_CODE]


def nearest_code(stretches):
    """The code whose stretch lies nearest the target; the lower code on a tie."""
    errors = np.abs(np.asarray(stretches) - TARGET)
    return int(np.argmin(errors))


def neighbour_code(code, stretch):
    """The code on the other side of the target, where the confirmed stretch lies more than
    NEIGHBOUR_PCT from it and that code exists; otherwise None."""
    if abs(stretch / TARGET - 1) * 100 <= NEIGHBOUR_PCT:
        return None
    other = code - 1 if stretch > TARGET else code + 1
    return other if 0 <= other < CODES else None


def monotonic_faults(table):
    """Codes whose fast current does not exceed the previous code's."""
    return int(np.count_nonzero(np.diff(table) <= 0))


def figures(table, pairs):
    nominal_code, nominal_stretch, _ = pairs[0]
    confirmed, confirmed_stretch, _ = pairs[1]
    stretches = predicted(table, nominal_stretch)
    expected = nearest_code(stretches)
    if confirmed != expected:
        raise MeasurementError(f"the deck chose code {confirmed}, the table gives {expected}")

    # the nearer of the confirmed code and its neighbour, the confirmed one on a tie
    neighbour = neighbour_code(confirmed, confirmed_stretch)
    tried = [pair[0] for pair in pairs[2:]]
    if tried != ([] if neighbour is None else [neighbour]):
        raise MeasurementError(f"the deck tried codes {tried} after code {confirmed} at stretch "
                               f"{confirmed_stretch:g}, expected {[] if neighbour is None else [neighbour]}")
    chosen, stretch = confirmed, confirmed_stretch
    for code, other, _ in pairs[2:]:
        if abs(other - TARGET) < abs(stretch - TARGET):
            chosen, stretch = code, other
    residual = (stretch / TARGET - 1) * 100
    steps = np.diff(table) / table[NOMINAL_CODE] * 100
    return {
        "trim_code": chosen,
        "trim_stretch": stretch,
        "trim_residual_pct": abs(residual),
        "trim_residual_signed_pct": residual,
        "trim_prediction_error_pct": (stretch / stretches[chosen] - 1) * 100,
        "trim_confirmed_code": confirmed,
        "trim_confirmed_residual_pct": abs(confirmed_stretch / TARGET - 1) * 100,
        "trim_pairs": len(pairs),
        "stretch_code16": nominal_stretch,
        "stretch_code0": stretches[0],
        "stretch_code31": stretches[-1],
        "trim_step_min_pct": float(steps.min()),
        "trim_step_max_pct": float(steps.max()),
        "trim_monotonic_faults": monotonic_faults(table),
        "i_fast_code0_ua": table[0] * 1e6,
        "i_fast_code16_ua": table[NOMINAL_CODE] * 1e6,
        "i_fast_code31_ua": table[-1] * 1e6,
    }


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", "build/trim")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    includes = [Path(os.environ["SIGNOFF_HEADER"]).resolve(), Path(os.environ["SIGNOFF_NETLIST"]).resolve()]
    simulate(work, "trim", deck_text(ROOT / "benches/trim.sp", includes))
    table, pairs = read_log((work / "trim.log").read_text(errors="replace"))
    for name, value in figures(table, pairs).items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"trim_cpu_s = {cpu_seconds(work / 'trim_cpu.txt'):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, ValueError, OSError, KeyError) as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        sys.exit(1)
