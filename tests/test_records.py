import math

import pytest

from crossed import number, previous_record, read_figures
from mismatch import failed_samples


def write_run(tmp_path, run_log, post_log=None):
    run = tmp_path / "spec" / "conv" / "tt"
    run.mkdir(parents=True)
    (run / "run.log").write_text(run_log)
    if post_log is not None:
        (run / "post.log").write_text(post_log)
    return str(tmp_path)


def test_figures_from_the_deck_and_its_post(tmp_path):
    folder = write_run(tmp_path, "cap_peak = 6.64e-01\nbin_ps = 121\n", "bin_ps = 125\ncode_1 = 37\n")
    figures = read_figures(folder, "conv", "tt")
    assert figures == {"cap_peak": pytest.approx(0.664), "bin_ps": 125.0, "code_1": 37.0}


def test_garbled_figure_is_missing_not_zero(tmp_path):
    folder = write_run(tmp_path, "bin_ps = 1.2.5\ncal_error_lsb = nan\nratio = 32.1\n")
    figures = read_figures(folder, "conv", "tt")
    assert "bin_ps" not in figures and "cal_error_lsb" not in figures
    assert figures["ratio"] == pytest.approx(32.1)


def test_missing_run_has_no_figures(tmp_path):
    assert read_figures(str(tmp_path), "conv", "tt") == {}


@pytest.mark.parametrize("value, text", [
    (None, "missing"), (math.nan, "missing"), (125.0, "125"), (121.2121, "121.2"),
    (-0.818, "-0.818"), (32.3677, "32.4"),
])
def test_number(value, text):
    assert number(value) == text


@pytest.mark.parametrize("errors, failed", [
    ([0.4, 1.2, 0.8], [2]),
    ([1.2, 0.4, 0.8], [1]),
    ([1.0, 0.6, 0.8], []),
])
def test_failed_samples_in_either_order(errors, failed):
    samples = {index: {"good_conversions": 6, "cal_error_lsb": error}
               for index, error in enumerate(errors, 1)}
    assert failed_samples(samples, 1) == failed


def test_short_or_empty_sample_fails():
    samples = {1: {"good_conversions": 5, "cal_error_lsb": 0.4}, 2: {}, 3: {"good_conversions": 6}}
    assert failed_samples(samples, 1) == [1, 2, 3]


RECORD = """# Crossed corners

The design changed while these runs were made, so their design states differ:

- commit 548127b: ss_lowcap conv, ff_hot_1v62 conv
- commit 4683b41: ss_lowcap noise, ff_hot_1v62 noise

## Corners

| case | corner | process | supply (V) | temperature (C) | res | cap |
|---|---|---|---|---|---|---|

## conv

| case | good | rows |
|---|---|---|
| fast and hot at 1.62 V (ff_hot_1v62) | 5 | function missed |

## noise

| case | jitter (ps) | rows |
|---|---|---|

## Runs

| bench | CPU time of one run (s) |
|---|---|
| conv | 220 to 278 |
| noise | 9 to 10 |

- ff_hot_1v62 conv: function missed
"""


def test_a_previous_record_is_read_by_bench():
    record = previous_record(RECORD)
    assert list(record["sections"]) == ["conv", "noise"]
    assert record["sections"]["conv"][0] == "## conv"
    assert record["sections"]["conv"][-1].startswith("| fast and hot")
    assert record["states"]["ff_hot_1v62 conv"] == "commit 548127b"
    assert record["states"]["ss_lowcap noise"] == "commit 4683b41"
    assert record["cpu"] == {"conv": "220 to 278", "noise": "9 to 10"}
    assert record["failures"] == {"conv": ["ff_hot_1v62 conv: function missed"]}


def test_one_design_state_for_every_run():
    record = previous_record("# Crossed corners\n\nDesign state of these runs: commit 371b98d.\n")
    assert record["states"] == {"*": "commit 371b98d"}
    assert record["sections"] == {}


def test_an_empty_or_garbled_record_keeps_nothing():
    for text in ("", "garbled\n| x |\n- no colon here\n"):
        record = previous_record(text)
        assert record == {"sections": {}, "states": {}, "cpu": {}, "failures": {}}
