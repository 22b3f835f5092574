"""CPU seconds of every ngspice run of a CI run, summed by configuration and bench.

The log has a line a run, as scripts/cpu/ngspice appends it: CPU seconds, wall seconds,
exit status, working folder, then ngspice's arguments. A run under build/signoff/CONFIG/
is counted under its configuration and bench, with its corner, sample or fault; any
other run is counted as 'other'.
"""

import argparse
import csv
import re
import sys
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path


RUN_FOLDER = re.compile(r"build/signoff/([^/]+)/(?:faults/([^/]+)/[^/]+/)?spec/([^/]+)/([^/]+)")


class LogError(Exception):
    pass


@dataclass
class Run:
    cpu: float
    wall: float
    status: int
    folder: str

    @property
    def key(self):
        """(configuration, bench, case) from the run folder; a fault rerun is a bench of its own."""
        match = RUN_FOLDER.search(self.folder)
        if not match:
            return ("other", "other", self.folder)
        config, fault, bench, case = match.groups()
        return (config, f"{bench}, fault {fault}" if fault else bench, case)


def read_log(path):
    path = Path(path)
    if not path.is_file():
        raise LogError(f"{path}: no such CPU log")
    runs = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) < 4:
            raise LogError(f"{path}:{number}: too few fields: {line!r}")
        try:
            cpu, wall, status = float(words[0]), float(words[1]), int(words[2])
        except ValueError:
            raise LogError(f"{path}:{number}: unreadable: {line!r}") from None
        if cpu < 0 or wall < 0:
            raise LogError(f"{path}:{number}: negative time: {line!r}")
        runs.append(Run(cpu, wall, status, words[3]))
    if not runs:
        raise LogError(f"{path}: no ngspice run recorded")
    return runs


def by_bench(runs):
    """{(configuration, bench): [runs, cpu seconds]}"""
    table = defaultdict(lambda: [0, 0.0])
    for run in runs:
        config, bench, _ = run.key
        table[(config, bench)][0] += 1
        table[(config, bench)][1] += run.cpu
    return dict(table)


def read_reference(path):
    path = Path(path)
    if not path.is_file():
        raise LogError(f"{path}: no such reference table")
    table = {}
    with path.open() as handle:
        rows = [row for row in csv.reader(handle) if row and not row[0].startswith("#")]
    if not rows or rows[0] != ["configuration", "bench", "runs", "cpu_s"]:
        raise LogError(f"{path}: header must be configuration,bench,runs,cpu_s")
    for row in rows[1:]:
        try:
            table[(row[0], row[1])] = [int(row[2]), float(row[3])]
        except (IndexError, ValueError):
            raise LogError(f"{path}: unreadable row {row}") from None
    if not table:
        raise LogError(f"{path}: no rows")
    return table


def write_csv(table, handle, source):
    handle.write(f"# written by scripts/cpu_table.py --csv from {source}\n")
    writer = csv.writer(handle, lineterminator="\n")
    writer.writerow(["configuration", "bench", "runs", "cpu_s"])
    for (config, bench), (runs, cpu) in sorted(table.items()):
        writer.writerow([config, bench, runs, f"{cpu:.1f}"])


def report(table, reference=None):
    lines = []
    keys = sorted(set(table) | set(reference or {}))
    if reference is None:
        lines.append(f"{'configuration':<20} {'bench':<40} {'runs':>5} {'CPU s':>9}")
        for key in keys:
            runs, cpu = table[key]
            lines.append(f"{key[0]:<20} {key[1]:<40} {runs:>5} {cpu:>9.1f}")
    else:
        lines.append(f"{'configuration':<20} {'bench':<40} {'runs':>5} {'CPU s':>9} "
                     f"{'ref runs':>8} {'ref CPU s':>9}")
        for key in keys:
            runs, cpu = table.get(key, [0, 0.0])
            ref_runs, ref_cpu = reference.get(key, [0, 0.0])
            lines.append(f"{key[0]:<20} {key[1]:<40} {runs:>5} {cpu:>9.1f} {ref_runs:>8} {ref_cpu:>9.1f}")
    total = sum(cpu for _, cpu in table.values())
    count = sum(runs for runs, _ in table.values())
    lines.append(f"ngspice_cpu_s = {total:.1f}")
    lines.append(f"ngspice_runs = {count}")
    if reference is not None:
        ref_total = sum(cpu for _, cpu in reference.values())
        lines.append(f"reference_cpu_s = {ref_total:.1f}")
        lines.append(f"cpu_ratio = {total / ref_total:.3f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("log")
    parser.add_argument("--reference", help="a table written by --csv, printed beside this run")
    parser.add_argument("--csv", action="store_true", help="write the table as CSV instead")
    args = parser.parse_args(argv)
    try:
        runs = read_log(args.log)
        failed = [run for run in runs if run.status != 0]
        table = by_bench(runs)
        if args.csv:
            write_csv(table, sys.stdout, Path(args.log).name)
            return 0
        reference = read_reference(args.reference) if args.reference else None
    except LogError as error:
        print(f"cpu_table: {error}", file=sys.stderr)
        return 1
    print(report(table, reference))
    if failed:
        print(f"ngspice runs with a non-zero exit: {len(failed)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
