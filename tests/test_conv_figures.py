import pytest

from conv_figures import figures, parse_events, cpu_seconds

PERIOD = 4e-9
DELTAS = [4.005e-9, 7.995e-9, 4.8e-9, 5.6e-9, 6.4e-9, 7.2e-9]
# an ideal 125 ps converter with MIN 34: 4.8 -> 40.4, 5.6 -> 46.8, 6.4 -> 53.2, 7.2 -> 59.6 bins
CODES = [34, 66, 40, 47, 53, 60]


def event_lines(codes=CODES, deltas=DELTAS, dead_times=None, swap_charge=(), window_skew=None,
                stretches=None, swap_trip=()):
    dead_times = dead_times or [200e-9, 300e-9, 200e-9, 200e-9, 200e-9, 200e-9]
    window_skew = window_skew or {}
    stretches = stretches or {}
    lines = [f"period {PERIOD:e}"]
    for index, (code, delta, dead) in enumerate(zip(codes, deltas, dead_times), 1):
        hit = 49e-9 + (index - 1) * 380e-9 - delta
        start = hit + 0.1e-9
        end = start + delta + 0.2e-9 + window_skew.get(index, 0.0)
        if index in swap_charge:
            start, end = end, start
        fall = hit + delta + 0.15e-9
        rise = hit + dead
        bits = [1.8 if code >> (6 - position) & 1 else 0.0 for position in range(7)]
        steer = [start - hit + 40e-12, end - hit + 45e-12]
        slow_start = steer[1] + 0.3e-9
        trip = slow_start + stretches.get(index, 32.0) * (steer[1] - steer[0]) + 2e-9
        if index in swap_trip:
            slow_start, trip = trip, slow_start
        values = ([delta, hit, start - hit, end - hit, fall - hit, rise - hit] + steer + [0.9] + bits
                  + [slow_start, trip, 0.015 + 0.001 * index])
        lines.append("conversion " + str(index) + " " + " ".join(f"{v:.9e}" for v in values))
    return lines


def run(tmp_path, lines):
    path = tmp_path / "conv_events.txt"
    path.write_text("\n".join(lines) + "\n")
    period, conversions = parse_events(path)
    return figures(period, conversions)


def test_ideal_converter(tmp_path):
    result = run(tmp_path, event_lines())
    assert result["good_conversions"] == 6
    assert result["bin_ps"] == pytest.approx(125.0, rel=1e-6)
    assert result["cal_error_lsb"] == pytest.approx(0.4, abs=1e-6)
    assert result["dead_time_ns"] == pytest.approx(300.0, rel=1e-6)
    assert result["charge_window_offset_ps"] == pytest.approx(200.0, abs=1e-3)
    assert result["charge_window_spread_ps"] == pytest.approx(0.0, abs=1e-3)
    assert result["steer_window_offset_ps"] == pytest.approx(205.0, abs=1e-3)
    assert [result[f"code_{k}"] for k in range(1, 7)] == CODES


def test_stretch_of_each_conversion(tmp_path):
    result = run(tmp_path, event_lines(stretches={3: 31.0, 4: 33.0}))
    windows = [delta + 0.205e-9 for delta in DELTAS]
    for index, stretch in [(1, 32.0), (3, 31.0), (4, 33.0)]:
        expected = stretch + 2e-9 / windows[index - 1]
        assert result[f"stretch_{index}"] == pytest.approx(expected, rel=1e-6)
    assert result["trip_mv_5"] == pytest.approx(20.0, abs=1e-6)
    # the comparator delay is common, so the slope between the end conversions is the stretch alone
    assert result["stretch_slope"] == pytest.approx(32.0, rel=1e-6)


@pytest.mark.parametrize("stretches, slope", [
    ({1: 31.5}, (32.0 * 8.2 - 31.5 * 4.21) / 3.99),
    ({2: 31.5}, (31.5 * 8.2 - 32.0 * 4.21) / 3.99),
])
def test_stretch_slope_in_either_order(tmp_path, stretches, slope):
    result = run(tmp_path, event_lines(stretches=stretches))
    assert result["stretch_slope"] == pytest.approx(slope, rel=1e-6)


def test_swapped_trip_gives_no_stretch(tmp_path):
    result = run(tmp_path, event_lines(swap_trip=(2,)))
    assert "stretch_2" not in result and "stretch_slope" not in result
    assert "stretch_1" in result


def test_dead_time_is_the_longest_charge_not_the_largest_value(tmp_path):
    dead = [200e-9, 300e-9, 200e-9, 200e-9, 200e-9, 320e-9]
    assert run(tmp_path, event_lines(dead_times=dead))["dead_time_ns"] == pytest.approx(300.0)
    deltas = [4.005e-9, 7.2e-9, 4.8e-9, 5.6e-9, 6.4e-9, 7.995e-9]
    codes = [34, 60, 40, 47, 53, 66]
    result = run(tmp_path, event_lines(codes=codes, deltas=deltas, dead_times=dead))
    assert result["dead_time_ns"] == pytest.approx(320.0)
    assert result["bin_ps"] == pytest.approx(125.0, rel=1e-6)


@pytest.mark.parametrize("codes, worst", [
    ([34, 66, 41, 47, 53, 60], 0.6),
    ([34, 66, 40, 47, 53, 61], 1.4),
])
def test_worst_error_in_either_order(tmp_path, codes, worst):
    assert run(tmp_path, event_lines(codes=codes))["cal_error_lsb"] == pytest.approx(worst, abs=1e-6)


def test_swapped_charge_edges_fail_that_conversion(tmp_path):
    result = run(tmp_path, event_lines(swap_charge=(3,)))
    assert result["good_conversions"] == 5
    assert "cal_error_lsb" not in result


def test_charge_window_off_by_two_picoseconds(tmp_path):
    result = run(tmp_path, event_lines(window_skew={4: 2e-12}))
    assert result["good_conversions"] == 5
    assert result["charge_window_spread_ps"] == pytest.approx(2.0, abs=1e-3)


def test_code_out_of_order(tmp_path):
    result = run(tmp_path, event_lines(codes=[34, 66, 40, 47, 45, 60]))
    assert result["good_conversions"] == 5


def test_missing_ready_edge(tmp_path):
    lines = event_lines()
    words = lines[2].split()
    words[6] = "-1"
    lines[2] = " ".join(words)
    result = run(tmp_path, lines)
    assert result["good_conversions"] == 5
    assert "bin_ps" not in result and "dead_time_ns" not in result


def test_truncated_file_fails(tmp_path):
    with pytest.raises(ValueError):
        run(tmp_path, event_lines()[:-2])


def test_garbled_line_fails(tmp_path):
    lines = event_lines()
    lines[3] = lines[3].replace("e-09", "e-0x", 1)
    with pytest.raises(ValueError):
        run(tmp_path, lines)


def test_missing_period_fails(tmp_path):
    with pytest.raises(ValueError):
        run(tmp_path, event_lines()[1:])


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        parse_events(tmp_path / "absent.txt")


def test_cpu_time(tmp_path):
    path = tmp_path / "conv_cpu.txt"
    path.write_text("Total analysis time (seconds) = 61.5\n")
    assert cpu_seconds(path) == pytest.approx(61.5)
    path.write_text("\n")
    with pytest.raises(ValueError):
        cpu_seconds(path)
