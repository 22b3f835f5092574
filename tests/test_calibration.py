import math

import pytest

from calibration import Calibration

PERIOD = 4e-9


def test_lsb_and_cut():
    calibration = Calibration(PERIOD, 34, 66)
    assert calibration.lsb == pytest.approx(125e-12, rel=1e-9)
    assert calibration.cut == 50


def test_interval_rises_from_one_period():
    calibration = Calibration(PERIOD, 34, 66)
    assert calibration.interval(34) == pytest.approx(4e-9)
    assert calibration.interval(66) == pytest.approx(8e-9)
    assert calibration.interval(42) == pytest.approx(5e-9)


@pytest.mark.parametrize("code_min, code_max", [(66, 34), (40, 40)])
def test_reversed_or_equal_ends_fail(code_min, code_max):
    with pytest.raises(ValueError):
        Calibration(PERIOD, code_min, code_max)


def ideal_conversion(hit, code_min=34, bins=32):
    """Code and READY edge count of an ideal converter for a hit at time `hit`."""
    first = math.floor(hit / PERIOD) + 1
    second = first + 1
    delta = second * PERIOD - hit
    code = code_min + round((delta - PERIOD) / (PERIOD / bins))
    return code, second


def hit_ramp():
    # 8 ns of hits in 37 ps steps, across both rising and falling clock edges
    start = 100e-9 + 1e-12
    return [start + step * 37e-12 for step in range(int(8e-9 / 37e-12))]


def test_timestamp_on_a_ramp_across_both_edges():
    calibration = Calibration(PERIOD, 34, 66)
    worst = 0.0
    for hit in hit_ramp():
        code, ready_count = ideal_conversion(hit)
        worst = max(worst, abs(calibration.timestamp(code, ready_count) - hit))
    assert worst <= 0.5 * calibration.lsb + 1e-15


def test_timestamp_holds_on_both_sides_of_cut():
    calibration = Calibration(PERIOD, 34, 66)
    late = [h for h in hit_ramp() if ideal_conversion(h)[0] > calibration.cut]
    early = [h for h in hit_ramp() if ideal_conversion(h)[0] <= calibration.cut]
    assert late and early
    for hit in late + early:
        code, ready_count = ideal_conversion(hit)
        assert calibration.timestamp(code, ready_count) == pytest.approx(hit, abs=0.5 * calibration.lsb + 1e-15)


def test_swapped_clock_edge_shows_up():
    # counting the falling edge half a period early moves every timestamp by T/2
    calibration = Calibration(PERIOD, 34, 66)
    for hit in hit_ramp():
        code, ready_count = ideal_conversion(hit)
        wrong = calibration.timestamp(code, ready_count - 0.5)
        assert abs(wrong - hit) >= PERIOD / 2 - 0.5 * calibration.lsb - 1e-15
