import math

import numpy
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


# fractional MIN and MAX, as code density gives them

def test_fractional_lsb_and_cut():
    calibration = Calibration(PERIOD, 34.1, 65.88)
    assert calibration.lsb == pytest.approx(PERIOD / 31.78, rel=1e-12)
    assert calibration.cut == pytest.approx(49.99, abs=1e-12)
    assert calibration.interval(34.1) == pytest.approx(PERIOD)
    assert calibration.interval(65.88) == pytest.approx(2 * PERIOD)


def floor_conversion(hit, stretch, first_position):
    """Code of a converter that truncates its position, with READY's edge count."""
    first = math.floor(hit / PERIOD) + 1
    delta = (first + 1) * PERIOD - hit
    return math.floor(first_position + stretch * (delta - PERIOD) / PERIOD), first + 1


@pytest.mark.parametrize("stretch, first_position", [(31.78, 34.1), (32.1, 34.95), (32.0, 34.3)])
def test_fractional_timestamp_on_a_ramp(stretch, first_position):
    calibration = Calibration(PERIOD, first_position, first_position + stretch)
    errors = []
    for hit in hit_ramp():
        code, ready_count = floor_conversion(hit, stretch, first_position)
        errors.append((calibration.timestamp(code + 0.5, ready_count) - hit) / calibration.lsb)
    assert max(abs(error) for error in errors) <= 0.5 + 1e-9
    assert min(errors) < -0.4 and max(errors) > 0.4


def test_timestamp_takes_arrays():
    calibration = Calibration(PERIOD, 34.3, 66.3)
    hits = hit_ramp()
    pairs = [floor_conversion(hit, 32.0, 34.3) for hit in hits]
    codes = numpy.array([code for code, _ in pairs])
    counts = numpy.array([count for _, count in pairs])
    stamps = calibration.timestamp(codes, counts)
    assert stamps.shape == (len(hits),)
    assert stamps == pytest.approx([calibration.timestamp(int(c), int(n)) for c, n in zip(codes, counts)], abs=1e-21)
    assert isinstance(calibration.timestamp(40, 30), float)


@pytest.mark.parametrize("code_min, code_max", [(float("nan"), 66.0), (34.0, float("inf")), ("34", 66), (True, 66)])
def test_not_a_finite_number_fails(code_min, code_max):
    with pytest.raises(ValueError):
        Calibration(PERIOD, code_min, code_max)
