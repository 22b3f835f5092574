import numpy as np
import pytest

import trim_bench as trim
from spice_run import MeasurementError

UNIT_A = 50e-6 / 128


def table_of(units):
    return [units_of_code * UNIT_A for units_of_code in units]


def straight_units():
    return [120 + code / 2 for code in range(32)]


def log_text(currents, pairs):
    lines = ["Circuit: Mustra ratio trim search", "Doing analysis at TEMP = 27.000000"]
    lines += [f"table {code} {current:.9e}" for code, current in enumerate(currents)]
    lines += [f"stretch {code} {stretch:.9g} failures {failures}" for code, stretch, failures in pairs]
    return "\n".join(lines) + "\n"


def test_a_straight_table_is_read_and_trimmed():
    # 32.37 at 128 units: 32 at 126.54 units, nearest code 13 (126.5 units)
    text = log_text(table_of(straight_units()), [(16, 32.37, 0), (13, 31.995, 0)])
    table, pairs = trim.read_log(text)
    result = trim.figures(table, pairs)
    assert result["trim_code"] == 13
    assert result["trim_residual_pct"] == pytest.approx(abs(31.995 / 32 - 1) * 100)
    assert result["trim_residual_signed_pct"] < 0
    assert result["stretch_code0"] == pytest.approx(32.37 * 120 / 128)
    assert result["stretch_code31"] == pytest.approx(32.37 * 135.5 / 128)
    assert result["trim_step_min_pct"] == pytest.approx(0.5 / 128 * 100)
    assert result["trim_monotonic_faults"] == 0
    assert result["i_fast_code16_ua"] == pytest.approx(50.0)


@pytest.mark.parametrize("nominal, code", [(34.2, 0), (30.2, 31), (32.0, 16)])
def test_the_nearest_code_at_either_end(nominal, code):
    stretches = trim.predicted(np.array(table_of(straight_units())), nominal)
    assert trim.nearest_code(stretches) == code


def test_nearest_code_in_both_orders():
    assert trim.nearest_code([31.0, 31.9, 32.2, 33.0]) == 1
    assert trim.nearest_code([33.0, 32.2, 31.9, 31.0]) == 2


def test_a_step_that_falls_is_counted():
    units = straight_units()
    units[8], units[7] = units[7], units[8]
    units[24] = units[23]
    assert trim.monotonic_faults(np.array(table_of(units))) == 2


def test_a_code_that_the_deck_did_not_pick_fails():
    text = log_text(table_of(straight_units()), [(16, 32.37, 0), (14, 32.1, 0)])
    table, pairs = trim.read_log(text)
    with pytest.raises(MeasurementError):
        trim.figures(table, pairs)


@pytest.mark.parametrize("confirmed, neighbour, code, stretch", [
    ((13, 32.08), (12, 31.99), 12, 31.99),
    ((13, 31.92), (14, 32.01), 14, 32.01),
    ((13, 32.08), (12, 31.90), 13, 32.08),
    ((13, 31.92), (14, 32.09), 13, 31.92),
])
def test_the_nearer_of_the_confirmed_code_and_its_neighbour(confirmed, neighbour, code, stretch):
    # 32.37 at 16 predicts code 13; 0.25 % off 32 is past 0.2 %, so the other side is tried
    text = log_text(table_of(straight_units()), [(16, 32.37, 0), (*confirmed, 0), (*neighbour, 0)])
    table, pairs = trim.read_log(text)
    result = trim.figures(table, pairs)
    assert result["trim_code"] == code
    assert result["trim_stretch"] == pytest.approx(stretch)
    assert result["trim_confirmed_code"] == 13
    assert result["trim_confirmed_residual_pct"] == pytest.approx(0.25)
    assert result["trim_pairs"] == 3


@pytest.mark.parametrize("code, stretch, neighbour", [
    (13, 32.08, 12), (13, 31.92, 14), (13, 32.06, None), (13, 31.94, None), (31, 31.9, None), (0, 32.1, None),
])
def test_the_neighbour_lies_on_the_other_side(code, stretch, neighbour):
    assert trim.neighbour_code(code, stretch) == neighbour


@pytest.mark.parametrize("pairs", [
    [(16, 32.37, 0), (13, 32.08, 0)],
    [(16, 32.37, 0), (13, 32.08, 0), (14, 32.2, 0)],
    [(16, 32.37, 0), (13, 31.995, 0), (12, 31.9, 0)],
])
def test_a_neighbour_missing_misplaced_or_unasked_fails(pairs):
    table, read = trim.read_log(log_text(table_of(straight_units()), pairs))
    with pytest.raises(MeasurementError):
        trim.figures(table, read)


@pytest.mark.parametrize("change", ["missing_code", "twice", "garbled", "one_pair", "four_pairs", "failed_measure",
                                    "not_nominal_first", "not_a_stretch"])
def test_a_bad_log_fails(change):
    currents = table_of(straight_units())
    pairs = [(16, 32.37, 0), (13, 31.995, 0)]
    text = log_text(currents, pairs)
    if change == "missing_code":
        text = text.replace(f"table 31 {currents[31]:.9e}\n", "")
    elif change == "twice":
        text += f"table 5 {currents[5]:.9e}\n"
    elif change == "garbled":
        text = text.replace(f"table 7 {currents[7]:.9e}", "table 7 4.88e-05uA")
    elif change == "one_pair":
        text = log_text(currents, pairs[:1])
    elif change == "four_pairs":
        text = log_text(currents, pairs + [(12, 31.9, 0), (14, 32.1, 0)])
    elif change == "failed_measure":
        text = log_text(currents, [(16, 32.37, 0), (13, 31.995, 1)])
    elif change == "not_nominal_first":
        text = log_text(currents, [(13, 31.995, 0), (16, 32.37, 0)])
    elif change == "not_a_stretch":
        text = log_text(currents, [(16, 3.237e-8, 0), (13, 31.995, 0)])
    with pytest.raises(MeasurementError):
        trim.read_log(text)
