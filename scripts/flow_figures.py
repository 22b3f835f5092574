#!/usr/bin/env python3
import argparse
import json
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
DESIGN = "sky130hd/mustra_ctrl/base"
DERATE = 0.05


class ReportError(Exception):
    pass


def corner_slacks(path):
    # lines written by flow/corners.tcl ahead of its paths
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no corner report")
    slacks = {}
    for line in path.read_text().splitlines():
        if not line.startswith("corner"):
            continue
        match = re.fullmatch(r"corner (\S+) (\S+)_slack_ns (\S+)", line.strip())
        if not match:
            raise ReportError(f"{path}: unreadable line {line!r}")
        corner, check, value = match.groups()
        if corner not in CORNERS or check not in CHECKS:
            raise ReportError(f"{path}: unexpected {check} slack at corner {corner}")
        if (corner, check) in slacks:
            raise ReportError(f"{path}: {check} slack at {corner} given twice")
        try:
            slack = float(value)
        except ValueError:
            raise ReportError(f"{path}: {check} slack at {corner} reads {value!r}") from None
        if not math.isfinite(slack):
            raise ReportError(f"{path}: {check} slack at {corner} is {value}")
        slacks[corner, check] = slack
    missing = [f"{check} at {corner}" for corner in CORNERS for check in CHECKS
               if (corner, check) not in slacks]
    if missing:
        raise ReportError(f"{path}: no slack for " + ", ".join(missing))
    return slacks


def worst_slacks(slacks):
    return {check: min(slacks[corner, check] for corner in CORNERS) for check in CHECKS}


def derates(path):
    # the SDC as the flow wrote it, whole-design derates only
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no constraints")
    found = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:1] != ["set_timing_derate"]:
            continue
        if len(words) != 3 or words[1] not in ("-early", "-late"):
            raise ReportError(f"{path}: unreadable derate {line.strip()!r}")
        try:
            found[words[1][1:]] = float(words[2])
        except ValueError:
            raise ReportError(f"{path}: unreadable derate {line.strip()!r}") from None
    if found.get("early", 1.0) > 1.0 - DERATE + 1e-9 or found.get("late", 1.0) < 1.0 + DERATE - 1e-9:
        raise ReportError(f"{path}: derates {found}, not {DERATE:.0%} each way")
    return found


def metrics(path, keys):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no metrics")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: {error}") from None
    values = {}
    for key in keys:
        value = data.get(key) if isinstance(data, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value) or value < 0:
            raise ReportError(f"{path}: {key} is {value!r}")
        values[key] = value
    return values


def route_violations(path):
    key = "detailedroute__route__drc_errors"
    count = metrics(path, [key])[key]
    if count != int(count):
        raise ReportError(f"{path}: {key} is {count}")
    return int(count)


def design_size(path):
    # placed cells without fill, as the final report counts them
    area_key = "finish__design__instance__area"
    count_key = "finish__design__instance__count"
    values = metrics(path, [area_key, count_key])
    if values[count_key] != int(values[count_key]) or values[count_key] == 0 \
            or values[area_key] == 0:
        raise ReportError(f"{path}: {values[count_key]} cells on {values[area_key]} um2")
    return values[area_key], int(values[count_key])


def main():
    parser = argparse.ArgumentParser(description="figures of a finished flow run")
    parser.add_argument("work", type=Path, help="the flow's WORK_HOME")
    work = parser.parse_args().work
    try:
        slacks = corner_slacks(work / "reports" / DESIGN / "6_corners.rpt")
        worst = worst_slacks(slacks)
        derate = derates(work / "results" / DESIGN / "6_final.sdc")
        violations = route_violations(work / "logs" / DESIGN / "5_2_route.json")
        area, count = design_size(work / "logs" / DESIGN / "6_report.json")
    except ReportError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for corner in CORNERS:
        print(f"{corner}: setup {slacks[corner, 'setup']:.4f} ns, "
              f"hold {slacks[corner, 'hold']:.4f} ns, routed, extracted, derated "
              f"{derate['early']:g} early and {derate['late']:g} late")
    print(f"setup_slack_ns = {worst['setup']:.4f}")
    print(f"hold_slack_ns = {worst['hold']:.4f}")
    print(f"route_violations = {violations}")
    print(f"logic_area_um2 = {area:.1f}")
    print(f"cell_count = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
