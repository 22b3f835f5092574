import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("flow_figures", ROOT / "scripts" / "flow_figures.py")
flow_figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_figures)


def edited(tmp_path, case, old, new):
    text = (CASES / case).read_text()
    assert old in text
    path = tmp_path / case
    path.write_text(text.replace(old, new))
    return path


# slack at each corner

def test_corner_slacks_known_answer():
    slacks = flow_figures.corner_slacks(CASES / "flow_corners.rpt")
    assert slacks == {("slow", "setup"): 0.3774, ("slow", "hold"): 0.2643,
                      ("fast", "setup"): 2.2624, ("fast", "hold"): 0.2127}


def test_worst_slack_both_orders():
    # setup binds at slow and hold at fast in one case, the reverse in the other
    worst = flow_figures.worst_slacks(flow_figures.corner_slacks(CASES / "flow_corners.rpt"))
    assert worst == {"setup": 0.3774, "hold": 0.2127}
    worst = flow_figures.worst_slacks(
        flow_figures.corner_slacks(CASES / "flow_corners_reversed.rpt"))
    assert worst == {"setup": 0.125, "hold": 0.061}


def test_negative_slack_keeps_its_sign(tmp_path):
    path = edited(tmp_path, "flow_corners.rpt", "fast hold_slack_ns 0.2127",
                  "fast hold_slack_ns -0.0423")
    worst = flow_figures.worst_slacks(flow_figures.corner_slacks(path))
    assert worst["hold"] == -0.0423


def test_corner_report_missing(tmp_path):
    with pytest.raises(flow_figures.ReportError):
        flow_figures.corner_slacks(tmp_path / "6_corners.rpt")


@pytest.mark.parametrize("old, new", [
    ("corner fast hold_slack_ns 0.2127\n", ""),
    ("corner fast hold_slack_ns 0.2127", "corner fast hold_slack_ns none"),
    ("corner fast hold_slack_ns 0.2127", "corner fast hold_slack_ns 0.21x"),
    ("corner fast hold_slack_ns 0.2127", "corner fast hold_slack_ns nan"),
    ("corner fast hold_slack_ns 0.2127", "corner fast hold slack 0.2127"),
    ("corner fast hold_slack_ns 0.2127", "corner typical hold_slack_ns 0.2127"),
    ("corner fast hold_slack_ns 0.2127", "corner slow hold_slack_ns 0.2127"),
])
def test_corner_report_garbled(tmp_path, old, new):
    path = edited(tmp_path, "flow_corners.rpt", old, new)
    with pytest.raises(flow_figures.ReportError):
        flow_figures.corner_slacks(path)


# derates in the flow's constraints

def test_derates_known_answer():
    assert flow_figures.derates(CASES / "flow_final.sdc") == {"early": 0.95, "late": 1.05}


@pytest.mark.parametrize("old, new", [
    ("set_timing_derate -late 1.0500\n", ""),
    ("set_timing_derate -early 0.9500", "set_timing_derate -early 0.9800"),
    ("set_timing_derate -late 1.0500", "set_timing_derate -late 1.0200"),
    ("set_timing_derate -early 0.9500", "set_timing_derate -late 0.9500"),
    ("set_timing_derate -early 0.9500", "set_timing_derate -early"),
    ("set_timing_derate -late 1.0500", "set_timing_derate -late 1.05x"),
])
def test_derates_short_or_garbled(tmp_path, old, new):
    path = edited(tmp_path, "flow_final.sdc", old, new)
    with pytest.raises(flow_figures.ReportError):
        flow_figures.derates(path)


def test_derates_missing(tmp_path):
    with pytest.raises(flow_figures.ReportError):
        flow_figures.derates(tmp_path / "6_final.sdc")


# routing and size

def test_route_violations_known_answer():
    assert flow_figures.route_violations(CASES / "flow_route.json") == 0
    assert flow_figures.route_violations(CASES / "flow_route_violations.json") == 3


@pytest.mark.parametrize("old, new", [
    ('"detailedroute__route__drc_errors": 0,', ""),
    ('"detailedroute__route__drc_errors": 0,', '"detailedroute__route__drc_errors": "0",'),
    ('"detailedroute__route__drc_errors": 0,', '"detailedroute__route__drc_errors": -1,'),
    ('"detailedroute__route__drc_errors": 0,', '"detailedroute__route__drc_errors": 0.5,'),
    ('"detailedroute__route__drc_errors": 0,', '"detailedroute__route__drc_errors": 0'),
])
def test_route_report_garbled(tmp_path, old, new):
    path = edited(tmp_path, "flow_route.json", old, new)
    with pytest.raises(flow_figures.ReportError):
        flow_figures.route_violations(path)


def test_route_report_missing(tmp_path):
    with pytest.raises(flow_figures.ReportError):
        flow_figures.route_violations(tmp_path / "5_2_route.json")


def test_design_size_known_answer():
    # fill cells are left out: 171 cells on 1293.74 um2, against 539 with fill
    area, count = flow_figures.design_size(CASES / "flow_report.json")
    assert area == pytest.approx(1293.74)
    assert count == 171


@pytest.mark.parametrize("old, new", [
    ('"finish__design__instance__area": 1293.74,', ""),
    ('"finish__design__instance__count": 171,', '"finish__design__instance__count": 0,'),
    ('"finish__design__instance__count": 171,', '"finish__design__instance__count": 171.5,'),
    ('"finish__design__instance__area": 1293.74,', '"finish__design__instance__area": null,'),
])
def test_size_report_garbled(tmp_path, old, new):
    path = edited(tmp_path, "flow_report.json", old, new)
    with pytest.raises(flow_figures.ReportError):
        flow_figures.design_size(path)


# whole script on a flow folder

def flow_folder(tmp_path):
    places = {"flow_corners.rpt": "reports/{}/6_corners.rpt",
              "flow_final.sdc": "results/{}/6_final.sdc",
              "flow_route.json": "logs/{}/5_2_route.json",
              "flow_report.json": "logs/{}/6_report.json"}
    for case, place in places.items():
        path = tmp_path / place.format(flow_figures.DESIGN)
        path.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / case, path)
    return tmp_path


def run_script(work):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "flow_figures.py"), str(work)],
                          capture_output=True, text=True)


def test_script_prints_figures(tmp_path):
    result = run_script(flow_folder(tmp_path))
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    for line in ["setup_slack_ns = 0.3774", "hold_slack_ns = 0.2127", "route_violations = 0",
                 "logic_area_um2 = 1293.7", "cell_count = 171"]:
        assert line in lines


@pytest.mark.parametrize("report", ["reports/{}/6_corners.rpt", "results/{}/6_final.sdc",
                                    "logs/{}/5_2_route.json", "logs/{}/6_report.json"])
def test_script_fails_without_a_report(tmp_path, report):
    work = flow_folder(tmp_path)
    (work / report.format(flow_figures.DESIGN)).unlink()
    result = run_script(work)
    assert result.returncode != 0
    assert "_slack_ns =" not in result.stdout
