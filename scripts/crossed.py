"""Crossed corners: the scratch configuration, one signoff run per corner and bench, and the record."""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "signoff/mustra.toml"
LIMITS = "signoff/mustra.limits.toml"
WORK = "build/crossed"
SCRATCH = f"{WORK}/crossed.toml"
LOGS = f"{WORK}/logs"
# drawn blocks whose own configuration holds a bench that the whole circuit's lacks
BLOCK_CONFIGS = ["signoff/mustra_comparator.toml"]
RECORD = "doc/crossed-corners.md"

# ss_lowcap is already a corner of the configuration
CASES = [
    ("ss_lowcap", "slow and cold, low MIM", None),
    ("ff_hot_1v62", "fast and hot at 1.62 V",
     {"process": "ff", "vdd": 1.62, "temp": 85, "res": "low", "cap": "low"}),
    ("ss_hot_1v62", "slow and hot at 1.62 V",
     {"process": "ss", "vdd": 1.62, "temp": 85, "res": "high", "cap": "high"}),
    ("ff_cold_1v98", "fast and cold at 1.98 V",
     {"process": "ff", "vdd": 1.98, "temp": -40, "res": "low", "cap": "low"}),
    ("ss_lowrc", "slow devices, low passives",
     {"process": "ss", "vdd": 1.62, "temp": -40, "res": "low", "cap": "low"}),
    ("ff_highrc", "fast devices, high passives",
     {"process": "ff", "vdd": 1.98, "temp": 85, "res": "high", "cap": "high"}),
]

# longest first, so that the pool ends together
BENCHES = ["conv", "trim", "stability", "stretch", "comparator", "mirror", "noise"]

COLUMNS = {
    "mirror": [("ratio", "ratio"), ("if_change_pct", "I_F change (%)"),
               ("is_change_pct", "I_S change (%)")],
    "stability": [("pm_idle_deg", "PM idle (deg)"), ("pm_charge_deg", "PM charge (deg)"),
                  ("pm_discharge_deg", "PM discharge (deg)"),
                  ("tracking_error_mv", "tracking (mV)"),
                  ("dump_dip_charge_mv", "DUMP dip (mV)"),
                  ("dump_lag_end_charge_mv", "DUMP lag at end (mV)"),
                  ("dump_peak_after_charge_mv", "DUMP peak after (mV)")],
    "comparator": [("fall_delay_ns", "fall delay (ns)"), ("comparator_delay_ns", "delay from VSTART (ns)"),
                   ("hysteresis_mv", "hysteresis (mV)"), ("comparator_threshold_mv", "threshold (mV)")],
    "noise": [("jitter_ps", "jitter (ps)"), ("jitter_comparator_ps", "comparator part (ps)")],
    "trim": [("stretch_code16", "stretch at 16"), ("trim_code", "code"), ("trim_stretch", "trimmed stretch"),
             ("trim_residual_signed_pct", "residual (%)"), ("stretch_code0", "stretch at 0"),
             ("stretch_code31", "stretch at 31"), ("trim_monotonic_faults", "monotonic faults")],
    "stretch": [("stretch", "stretch"), ("bin_ps", "bin (ps)"), ("line_above_lsb", "above line (LSB)"),
                ("line_below_lsb", "below line (LSB)")],
    "conv": [("good_conversions", "good"), ("cal_error_lsb", "cal. error (LSB)"),
             ("bin_ps", "bin (ps)"), ("dead_time_ns", "dead time (ns)"),
             ("codes", "codes 1 to 6"), ("stretch_slope", "stretch slope"),
             ("cap_peak", "CAP peak (V)")],
}

NOTES = {
    "comparator": "The comparator's own bench, from its configuration signoff/mustra_comparator.toml. "
                  "The fall delay counts from the input's crossing of the falling threshold at the "
                  "discharge slope of 1.56 mV/ns, as the comparator_delay row judges it, and the "
                  "delay from VSTART from its crossing of 0.35 V. The hysteresis and the threshold, "
                  "the middle of the two thresholds against VSTART, come from a slow triangle.",
    "conv": "Codes 1 to 6 are the conversions at 4.005, 7.995, 4.8, 5.6, 6.4 and 7.2 ns, so MIN "
            "and MAX come first. The stretch slope is the change of the discharge time to the "
            "comparator's trip over the change of the charge window between the two end "
            "conversions.",
    "stability": "The phase margin is given for each load of the buffer (idle, charge and "
                 "discharge), the worst over the CAP levels that the load meets, by double "
                 "injection at the buffer's feedback gate. Tracking is the largest difference "
                 "between DUMP and CAP over 0.30 to 0.85 V. The DUMP figures are DUMP less CAP "
                 "during an 8 ns charge (its lowest value and its value at the end) and its "
                 "highest value after the charge.",
    "mirror": "Each change is the full spread of a current while CAP and DUMP move together over "
              "0.30 to 0.85 V, relative to its value at mid-swing.",
    "noise": "Input-referred rms time noise, an estimate from .noise, and the comparator's part "
             "of it.",
    "trim": "The stretch is the slope of the discharge time against the charge window between a "
            "4 ns and an 8 ns charge. The stretch at 16 and the trimmed stretch are simulated; the "
            "stretches at codes 0 and 31 are the one at 16 scaled by the fast current of each code "
            "from the operating-point table. The residual is the trimmed stretch's distance from 32.",
    "stretch": "The core's stretch bench with its six charges from 4 to 8 ns: the slope between "
               "the end charges, the bin that it gives, and each discharge time's distance from a "
               "straight line through all six, in bins of the input.",
}

# figures that the stability bench printed before the comparator left it
OPTIONAL = {"stability": [("comparator_delay_ns", "comparator delay (ns)"),
                          ("hysteresis_mv", "hysteresis (mV)")]}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ROW_LINE = re.compile(r"^row (\w+), ([^:]+): (.*)$")


def load(path):
    with open(os.path.join(ROOT, path), "rb") as handle:
        return tomllib.load(handle)


def with_includes(path):
    """The configuration and every file that it includes, each loaded."""
    loaded = load(path)
    included = loaded.get("include", [])
    for other in [included] if isinstance(included, str) else included:
        yield from with_includes(other)
    yield loaded


def bench_config(bench):
    """The configuration that holds the bench, the whole circuit's first."""
    for path in [CONFIG] + BLOCK_CONFIGS:
        if any(entry["name"] == bench for entry in load(path).get("bench", [])):
            return path
    return None


def scratch(config):
    name = os.path.splitext(os.path.basename(config))[0]
    return SCRATCH if config == CONFIG else f"{WORK}/crossed_{name}.toml"


def configured_benches():
    return [name for name in BENCHES if bench_config(name)]


def corner_settings(config=CONFIG):
    settings = {}
    for loaded in with_includes(config):
        for corner in loaded.get("corner", []):
            settings[corner["name"]] = corner
    return settings


def crossed_settings():
    """Every case's corner: those of the whole circuit's configuration, and the crossings."""
    settings = corner_settings()
    for name, _, added in CASES:
        if added:
            settings[name] = dict(added, name=name)
    return settings


def run_name(corner, bench):
    return f"crossed_{corner}_{bench}"


def run_folder(corner, bench):
    return f"build/signoff/{run_name(corner, bench)}"


def command(corner, bench, config=None):
    path = scratch(config or bench_config(bench))
    return ["signoff", "sim", path, bench, "--corner", corner, "--samples", "0",
            "--out", run_folder(corner, bench)]


def design_state():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, check=True,
                          capture_output=True, text=True).stdout.strip()
    status = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, check=True,
                            capture_output=True, text=True).stdout
    changed = sorted(line[3:] for line in status.splitlines() if line[3:] and not line[3:].startswith("doc/"))
    if changed:
        return f"commit {head} with uncommitted changes ({', '.join(changed)})"
    return f"commit {head}"


def scratch_text(config):
    """A configuration that includes config and adds each case's corner that it lacks."""
    lines = [f'include = "{config}"', ""]
    present = corner_settings(config)
    settings = crossed_settings()
    for name, _, _ in CASES:
        if name in present:
            continue
        lines.append("[[corner]]")
        lines.append(f'name = "{name}"')
        for key in ("process", "vdd", "temp", "res", "cap"):
            value = settings[name][key]
            lines.append(f'{key} = "{value}"' if isinstance(value, str) else f"{key} = {value}")
        lines.append("")
    return "\n".join(lines)


def configure(arguments):
    benches = configured_benches()
    if arguments.benches:
        unknown = sorted(set(arguments.benches) - set(benches))
        if unknown:
            sys.exit(f"crossed: no configuration holds {', '.join(unknown)}")
        benches = [bench for bench in benches if bench in arguments.benches]
    os.makedirs(os.path.join(ROOT, LOGS), exist_ok=True)
    for stale in os.listdir(os.path.join(ROOT, LOGS)):
        if stale.split(".")[0].rsplit("_", 1)[-1] in benches:
            os.remove(os.path.join(ROOT, LOGS, stale))
    for config in sorted({bench_config(bench) for bench in benches}):
        with open(os.path.join(ROOT, scratch(config)), "w") as handle:
            handle.write(scratch_text(config))
        subprocess.run(["signoff", "validate", scratch(config)], cwd=ROOT, check=True)
    with open(os.path.join(ROOT, WORK, "runs.txt"), "w") as handle:
        for bench in benches:
            for name, _, _ in CASES:
                handle.write(f"{name} {bench}\n")


def run(arguments):
    """One signoff run; its output, exit status and CPU time go to the log folder,
    because signoff empties the run folder first."""
    corner, bench = arguments.corner, arguments.bench
    log = os.path.join(ROOT, LOGS, run_name(corner, bench))
    with open(log + ".state", "w") as handle:
        handle.write(design_state() + "\n")
    with open(log + ".log", "w") as output:
        status = subprocess.run(command(corner, bench), cwd=ROOT, stdout=output,
                                stderr=subprocess.STDOUT).returncode
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log + ".status", "w") as handle:
        handle.write(f"exit {status}\ncpu_s {usage.ru_utime + usage.ru_stime:.1f}\n")
    print(f"{corner} {bench}: exit {status}, {usage.ru_utime + usage.ru_stime:.0f} s CPU", flush=True)


def read_figures(folder, bench, corner):
    """Every 'name = number' line of the deck's log, or of a command bench's, and of its
    post-processing, the post-processing last, so that its figures win."""
    figures = {}
    run = os.path.join(ROOT, folder, "spec", bench, corner)
    for log in ("run.log", "command.log", "post.log"):
        path = os.path.join(run, log)
        if not os.path.exists(path):
            continue
        with open(path, errors="replace") as handle:
            for line in handle:
                match = re.match(rf"^\s*(\w+)\s*=\s*({NUMBER})(?:\s|$)", line)
                if match:
                    figures[match.group(1)] = float(match.group(2))
    return figures


def read_rows(corner, bench):
    """The rows that signoff judged in this run, as (name, status, text)."""
    path = os.path.join(ROOT, LOGS, run_name(corner, bench) + ".log")
    rows = []
    if os.path.exists(path):
        with open(path, errors="replace") as handle:
            for line in handle:
                match = ROW_LINE.match(line.strip())
                if match:
                    rows.append(match.groups())
    return rows


def read_netlists(corner, bench):
    """signoff's own account of which blocks were simulated as schematics."""
    path = os.path.join(ROOT, LOGS, run_name(corner, bench) + ".log")
    if os.path.exists(path):
        with open(path, errors="replace") as handle:
            for line in handle:
                match = re.match(r"^Not a sign-off\. (.*?); runs in ", line.strip())
                if match:
                    return match.group(1)
    return "missing"


def read_state(corner, bench):
    path = os.path.join(ROOT, LOGS, run_name(corner, bench) + ".state")
    if not os.path.exists(path):
        return "missing"
    with open(path) as handle:
        return handle.read().strip()


def read_status(corner, bench):
    path = os.path.join(ROOT, LOGS, run_name(corner, bench) + ".status")
    status = {}
    if os.path.exists(path):
        with open(path) as handle:
            for line in handle:
                key, value = line.split()
                status[key] = float(value)
    return status


def bench_rows(bench):
    return [spec for loaded in with_includes(bench_config(bench)) for spec in loaded.get("spec", [])
            if spec["figure"].split(".")[0] == bench]


def expected_rows(bench):
    """Rows that a run of this bench without samples must judge."""
    return {spec["name"]: spec.get("stretch", False)
            for spec in bench_rows(bench) if "samples" not in spec}


def number(value):
    if value is None or (isinstance(value, float) and math.isnan(value)):
        return "missing"
    if abs(value) >= 100 or float(value).is_integer():
        return f"{value:.0f}" if float(value).is_integer() else f"{value:.1f}"
    return f"{value:.3g}"


def cell(figures, key):
    if key == "codes":
        codes = [figures.get(f"code_{index}") for index in range(1, 7)]
        if any(code is None for code in codes):
            return "missing"
        return " ".join(f"{code:.0f}" for code in codes)
    return number(figures.get(key))


def verdict(corner, bench, status, figures):
    """Rows met, rows missed, and whether the run produced anything at all."""
    problems = []
    if not status:
        problems.append("not run")
    elif status["exit"] != 0:
        problems.append(f"signoff exit {status['exit']:.0f}")
    if status and not figures:
        problems.append("no figures")
    judged = {name: (state, text) for name, state, text in read_rows(corner, bench)}
    words = []
    for name, stretch in expected_rows(bench).items():
        if name not in judged:
            problems.append(f"{name} not judged")
            continue
        state, text = judged[name]
        text = text.split("; see build/")[0]
        met = state.startswith("met")
        label = f"{name} {'met' if met else state}" + (" (stretch)" if stretch else "")
        if not met:
            label += f": {text}"
            if not stretch:
                problems.append(f"{name} {state}")
        words.append(label)
    if not bench_rows(bench):
        words.append("feeds no row")
    elif not expected_rows(bench):
        words.append("its rows need samples: " + ", ".join(spec["name"] for spec in bench_rows(bench)))
    return "; ".join(words + problems), problems


def void(corner, bench, status):
    """signoff voids a run on any ngspice error, so its figures are not shown."""
    if status and status["exit"] == 0:
        return False
    states = [state for _, state, _ in read_rows(corner, bench)]
    return not states or any(state.startswith("not measured") for state in states)


def previous_record(text):
    """What a record says of each bench: its section, its runs' design states, its CPU span and
    its failed runs, so that a bench not run again keeps them."""
    record = {"sections": {}, "states": {}, "cpu": {}, "failures": {}}
    heading = None
    for line in text.splitlines():
        if line.startswith("## "):
            heading = line[3:].strip()
            if heading not in ("Corners", "Runs"):
                record["sections"][heading] = []
        if heading in record["sections"]:
            record["sections"][heading].append(line)
        elif line.startswith("Design state of these runs: "):
            state = line.removeprefix("Design state of these runs: ").rstrip(".")
            record["states"]["*"] = state
        elif heading is None and line.startswith("- ") and ": " in line:
            state, runs = line[2:].rsplit(": ", 1)
            for run in runs.split(", "):
                record["states"][run] = state
        elif heading == "Runs" and re.match(r"^\| \w+ \| [^|]+ \|$", line):
            bench, span = [part.strip() for part in line.strip("|").split("|")]
            if bench != "bench" and not span.startswith("---"):
                record["cpu"][bench] = span
        elif heading == "Runs" and line.startswith("- "):
            run = line[2:].split(":", 1)[0]
            record["failures"].setdefault(run.split()[-1], []).append(line[2:])
    for bench, lines in record["sections"].items():
        while lines and not lines[-1].strip():
            lines.pop()
    return record


def table(_arguments):
    settings = crossed_settings()
    with open(os.path.join(ROOT, WORK, "runs.txt")) as handle:
        runs = [line.split()[1] for line in handle if line.strip()]
    path = os.path.join(ROOT, RECORD)
    previous = previous_record(open(path).read()) if os.path.exists(path) else previous_record("")
    kept = [bench for bench in BENCHES if bench not in runs and bench in previous["sections"]]
    benches = [bench for bench in BENCHES if bench in runs or bench in kept]
    states = {}
    for name, _, _ in CASES:
        for bench in benches:
            run = f"{name} {bench}"
            if bench in kept:
                state = previous["states"].get(run, previous["states"].get("*", "missing"))
            else:
                state = read_state(name, bench)
            states.setdefault(state, []).append(run)

    out = ["# Crossed corners", ""]
    out.append("This record is generated by `make crossed` (scripts/crossed.py) from the run "
               "folders. Edit the script, not this file.")
    out.append("")
    out.append(
        "The locked corners pair slow devices with cold, low supply and high passives, and fast "
        "devices with hot, high supply and low passives. The crossed corners below pair them the "
        "other ways round, inside the specification's 1.62 to 1.98 V and -40 to 85 C. Each block's "
        "bench ran once at each crossing without mismatch (`--samples 0`), on the netlists named "
        "under each table, and the conv bench simulated the logic from its RTL through d_cosim.")
    out.append("")
    out.append(
        "`make crossed` writes a scratch configuration, build/crossed/crossed.toml, that includes "
        "signoff/mustra.toml and adds the corners other than ss_lowcap, because `--at` moves only "
        "the supply, the temperature and parameters, and res and cap are corner keys. The "
        "comparator's bench lives in signoff/mustra_comparator.toml, which gets a scratch "
        "configuration of its own with every corner below. It then runs every corner and bench "
        "three at a time and writes this record from the run folders. `make crossed "
        "CROSSED_BENCHES=\"comparator\"` runs some benches only, and the others keep their "
        "sections from the last record.")
    out.append("")
    if len(states) == 1:
        out.append(f"Design state of these runs: {next(iter(states))}.")
    else:
        out.append("The design changed while these runs were made, so their design states differ:")
        out.append("")
        out.extend(f"- {state}: {', '.join(runs)}" for state, runs in states.items())
    out.append("")

    out.append("## Corners")
    out.append("")
    out.append("| case | corner | process | supply (V) | temperature (C) | res | cap |")
    out.append("|---|---|---|---|---|---|---|")
    for name, case, _ in CASES:
        corner = settings[name]
        out.append(f"| {case} | {name} | {corner['process']} | {corner['vdd']} | {corner['temp']} "
                   f"| {corner.get('res', '')} | {corner.get('cap', '')} |")
    out.append("")

    failures = []
    cpu = {}
    for bench in benches:
        if bench in kept:
            out.extend(previous["sections"][bench])
            out.append("")
            failures.extend(previous["failures"].get(bench, []))
            continue
        columns = list(COLUMNS[bench])
        results = {name: (read_figures(run_folder(name, bench), bench, name),
                          read_status(name, bench)) for name, _, _ in CASES}
        for key, title in OPTIONAL.get(bench, []):
            if any(key in figures for figures, _ in results.values()):
                columns.append((key, title))
        out.append(f"## {bench}")
        out.append("")
        out.append("| case | " + " | ".join(title for _, title in columns) + " | rows |")
        out.append("|---|" + "---|" * len(columns) + "---|")
        for name, case, _ in CASES:
            figures, status = results[name]
            rows, problems = verdict(name, bench, status, figures)
            if problems:
                failures.append(f"{name} {bench}: {', '.join(problems)}")
            if status:
                cpu.setdefault(bench, []).append(status["cpu_s"])
            if void(name, bench, status):
                cells = ["void"] * len(columns)
            else:
                cells = [cell(figures, key) for key, _ in columns]
            out.append(f"| {case} ({name}) | " + " | ".join(cells) + f" | {rows} |")
        out.append("")
        netlists = {}
        for name, _, _ in CASES:
            netlists.setdefault(read_netlists(name, bench), []).append(name)
        schematics = [f"{text.removeprefix('Schematic of ')} at {', '.join(names)}"
                      for text, names in netlists.items()]
        if len(netlists) == 1:
            schematics = [next(iter(netlists)).removeprefix("Schematic of ")]
        if list(netlists) == ["Extracted netlists"]:
            out.append("Every block of the bench was simulated from its layout's extraction, as "
                       "signoff reports it.")
        else:
            out.append("Blocks simulated as schematics, as signoff reports them: "
                       f"{'; '.join(schematics)}. Any other block of the bench was simulated from "
                       "its layout's extraction.")
        out.append("")
        if bench in NOTES:
            out.append(NOTES[bench])
            out.append("")

    out.append("## Runs")
    out.append("")
    out.append("Each run was started from the project's root as follows, with BENCH one of "
               f"{', '.join(benches)}, CORNER one of the corners above and SCRATCH the scratch "
               "configuration that includes the bench's configuration.")
    out.append("")
    out.append("```")
    out.append(" ".join(command("CORNER", "BENCH", CONFIG)).replace(SCRATCH, "SCRATCH"))
    out.append("```")
    out.append("")
    out.append("| bench | CPU time of one run (s) |")
    out.append("|---|---|")
    for bench in benches:
        times = cpu.get(bench)
        span = f"{min(times):.0f} to {max(times):.0f}" if times else previous["cpu"].get(bench, "missing")
        out.append(f"| {bench} | {span} |")
    out.append("")
    if failures:
        out.append("A figure reads void where ngspice stopped with an error, which voids the "
                   "whole run. Runs that missed a row or did not finish:")
        out.append("")
        out.extend(f"- {line}" for line in failures)
    else:
        out.append("Every run finished and met every row that its bench feeds at its corner.")
    out.append("")

    with open(path, "w") as handle:
        handle.write("\n".join(out))
    fresh = [line for line in failures if line.split(":", 1)[0].split()[-1] not in kept]
    for line in fresh:
        print(f"crossed: {line}", file=sys.stderr)
    return 1 if fresh else 0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    steps = parser.add_subparsers(dest="step", required=True)
    setup = steps.add_parser("configure")
    setup.add_argument("benches", nargs="*", help="benches to run, all when none is named")
    setup.set_defaults(action=configure)
    one = steps.add_parser("run")
    one.add_argument("corner")
    one.add_argument("bench")
    one.set_defaults(action=run)
    steps.add_parser("table").set_defaults(action=table)
    arguments = parser.parse_args()
    sys.exit(arguments.action(arguments) or 0)


if __name__ == "__main__":
    main()
