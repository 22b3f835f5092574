import math
import os
import subprocess
import sys

import numpy
import pytest

from code_density import CodeDensityError, main, measure, read_raw, timestamp_errors

PERIOD = 4000.0
FIRST_EDGE = 1000.0
CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
SCRIPT = os.path.join(os.path.dirname(CASES), os.pardir, "scripts", "code_density.py")


def ready_edge(hit, first_edge=FIRST_EDGE):
    """Count of the second rising edge after the hit, where READY falls."""
    return math.floor((hit - first_edge) / PERIOD) + 2


def interval(hit, edge, first_edge=FIRST_EDGE):
    return first_edge + edge * PERIOD - hit


def ideal_code(delta, stretch, offset):
    return math.floor(offset + stretch * delta / PERIOD)


def hit_ramp(count, frame_periods=17, start=50_000.3):
    # every hit one phase step later than a whole frame, so the phases step once across the period
    return [start + index * (frame_periods * PERIOD + PERIOD / count) for index in range(count)]


def ideal_record(tmp_path, stretch, offset, count=16000, converter=None, name="ramp.txt"):
    hits = hit_ramp(count)
    edges = [ready_edge(hit) for hit in hits]
    convert = converter or (lambda delta: ideal_code(delta, stretch, offset))
    codes = [convert(interval(hit, edge)) for hit, edge in zip(hits, edges)]
    return write_raw(tmp_path / name, hits, codes, edges)


def write_raw(path, hits, codes, edges, first_edge=FIRST_EDGE):
    lines = ["mustra code density v1", f"period_ps {PERIOD:g}", f"first_edge_ps {first_edge:g}", f"hits {len(hits)}"]
    lines += [f"{hit:.3f} {code} {edge}" for hit, code, edge in zip(hits, codes, edges)]
    lines.append("end")
    path.write_text("\n".join(lines) + "\n")
    return path


def width_converter(widths, lowest):
    """Converter whose codes from `lowest` up span `widths` (in LSB) of one period in order."""
    bounds = numpy.cumsum(widths)
    total = bounds[-1]

    def convert(delta):
        position = (delta - PERIOD) / PERIOD * total
        return lowest + int(numpy.searchsorted(bounds, position, side="right"))

    return convert


def whole_code_dnl(result):
    """DNL if MIN and MAX were the end codes themselves, with the end bins folded into one."""
    counts = result.counts
    lowest = result.first_whole_code - 1
    highest = lowest + len(result.dnl) + 1
    per_lsb = counts.sum() / (highest - lowest)
    widths = list(counts[lowest + 1:highest] / per_lsb) + [(counts[lowest] + counts[highest]) / per_lsb]
    return max(abs(width - 1) for width in widths)


# known answer

def test_small_case_by_hand():
    # 4 codes a period from position 10.5: end bins of half a code, hits 250 ps apart in phase
    record = read_raw(os.path.join(CASES, "density_small.txt"))
    result = measure(record)
    assert result.min_code == pytest.approx(10.5, abs=1e-12)
    assert result.max_code == pytest.approx(14.5, abs=1e-12)
    assert result.lsb_ps == pytest.approx(1000.0, abs=1e-9)
    assert result.cut == pytest.approx(12.5, abs=1e-12)
    assert list(result.counts[10:15]) == [2, 4, 4, 4, 2]
    assert result.dnl_lsb == 0 and result.inl_lsb == 0
    assert (result.hits, result.overflow, result.missing_codes) == (16, 0, 0)

    # the error is the position's offset from the middle of its code, repeating every code
    errors, worst = timestamp_errors(record, result)
    expected = [(0.625 + 0.25 * index) % 1 - 0.5 for index in range(16)]
    assert errors == pytest.approx(expected, abs=1e-9)
    assert worst == pytest.approx(0.375, abs=1e-9)


def test_order_of_hits_does_not_matter():
    record = read_raw(os.path.join(CASES, "density_small.txt"))
    reverse = type(record)(record.period_ps, record.first_edge_ps, record.hit_ps[::-1], record.code[::-1],
                           record.ready_edge[::-1])
    forward, backward = measure(record), measure(reverse)
    assert (backward.min_code, backward.max_code, backward.lsb_ps) == (forward.min_code, forward.max_code, forward.lsb_ps)
    assert timestamp_errors(reverse, backward)[0] == pytest.approx(timestamp_errors(record, forward)[0][::-1])


def test_command_line_prints_figures():
    run = subprocess.run([sys.executable, SCRIPT, os.path.join(CASES, "density_small.txt")],
                         capture_output=True, text=True, check=True)
    figures = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert float(figures["min_code"]) == 10.5
    assert float(figures["max_code"]) == 14.5
    assert float(figures["lsb_ps"]) == 1000.0
    assert float(figures["dnl_lsb"]) == 0.0
    assert float(figures["inl_lsb"]) == 0.0
    assert float(figures["timestamp_error_lsb"]) == 0.375


@pytest.mark.parametrize("arguments", [["density_truncated.txt"], ["density_garbled.txt"], ["density_missing.txt"],
                                       [], ["density_small.txt", "density_small.txt"]])
def test_command_line_fails_on_bad_input(capsys, arguments):
    assert main(["code_density.py"] + [os.path.join(CASES, name) for name in arguments]) == 1
    output = capsys.readouterr()
    assert output.err.startswith(("error: ", "usage: "))
    assert "min_code" not in output.out


# ideal ramp

def test_ideal_ramp_across_both_edges(tmp_path):
    record = read_raw(ideal_record(tmp_path, stretch=32.0, offset=2.3))
    result = measure(record)
    assert result.min_code == pytest.approx(34.3, abs=0.01)
    assert result.max_code == pytest.approx(66.3, abs=0.01)
    assert result.lsb_ps == pytest.approx(125.0, abs=0.05)
    assert result.cut == pytest.approx(50.3, abs=0.01)
    assert result.dnl_lsb < 0.02 and result.inl_lsb < 0.02

    # hits on both sides of CUT, so near the rising and the falling edge
    assert numpy.any(record.code > result.cut) and numpy.any(record.code <= result.cut)
    errors, worst = timestamp_errors(record, result)
    assert worst < 0.52
    assert errors.mean() == pytest.approx(0.0, abs=0.02)


def test_ramp_with_negative_offset(tmp_path):
    # a stretch of 31.5 from position 20.6 to 52.1
    record = read_raw(ideal_record(tmp_path, stretch=31.5, offset=20.6 - 31.5, count=9000))
    result = measure(record)
    assert result.min_code == pytest.approx(20.6, abs=0.01)
    assert result.max_code == pytest.approx(52.1, abs=0.01)
    assert result.lsb_ps == pytest.approx(PERIOD / 31.5, rel=1e-3)
    assert timestamp_errors(record, result)[1] < 1.0


@pytest.mark.parametrize("stretch, first_position", [(31.78, 34.1), (32.1, 34.95)])
def test_partial_end_bins(tmp_path, stretch, first_position):
    record = read_raw(ideal_record(tmp_path, stretch=stretch, offset=first_position - stretch))
    result = measure(record)
    lowest = result.first_whole_code - 1
    highest = lowest + len(result.dnl) + 1
    mean = result.counts[lowest + 1:highest].mean()
    assert 0.02 < result.counts[lowest] / mean < 0.98
    assert 0.02 < result.counts[highest] / mean < 0.98

    assert result.max_code - result.min_code == pytest.approx(stretch, abs=0.02)
    assert result.min_code == pytest.approx(first_position, abs=0.01)
    assert result.dnl_lsb < 0.5
    assert timestamp_errors(record, result)[1] < 1.0

    # whole-code MIN and MAX miss the stretch by most of a code and fold the end bins
    assert abs((highest - lowest) - stretch) > 0.5
    assert whole_code_dnl(result) > 0.5


# clock reference

def test_swapped_clock_edge_shows_up(tmp_path):
    path = ideal_record(tmp_path, stretch=32.0, offset=2.3, count=4000)
    record = read_raw(path)
    result = measure(record)
    assert timestamp_errors(record, result)[1] < 1.0

    # edges counted from the falling edge put the reference half a period off
    text = path.read_text().replace(f"first_edge_ps {FIRST_EDGE:g}", f"first_edge_ps {FIRST_EDGE + PERIOD / 2:g}")
    swapped = tmp_path / "swapped.txt"
    swapped.write_text(text)
    record = read_raw(swapped)
    errors, worst = timestamp_errors(record, measure(record))
    assert worst > 15
    assert numpy.all(numpy.abs(errors) > 15)


def test_edge_one_late_moves_every_timestamp_by_a_period(tmp_path):
    record = read_raw(ideal_record(tmp_path, stretch=32.0, offset=2.3, count=4000))
    result = measure(record)
    late = type(record)(record.period_ps, record.first_edge_ps, record.hit_ps, record.code, record.ready_edge + 1)
    errors, worst = timestamp_errors(late, result)
    assert errors.min() > 31.4 and worst < 32.6


# histogram shapes

def test_missing_code_is_dnl_minus_one(tmp_path):
    def converter(delta):
        code = ideal_code(delta, 32.0, 2.3)
        return code + 1 if code == 50 else code

    record = read_raw(ideal_record(tmp_path, 32.0, 2.3, count=8000, converter=converter))
    result = measure(record)
    assert result.missing_codes == 1
    assert result.dnl[50 - result.first_whole_code] == pytest.approx(-1.0)
    assert result.dnl_lsb == pytest.approx(1.0, abs=0.05)


def test_overflow_is_counted_not_binned(tmp_path):
    path = tmp_path / "overflow.txt"
    path.write_text(open(os.path.join(CASES, "density_small.txt")).read().replace("571125 12 144", "571125 127 144"))
    record = read_raw(path)
    result = measure(record)
    assert result.overflow == 1 and result.hits == 16
    assert len(result.counts) == 127
    assert list(result.counts[10:15]) == [2, 4, 3, 4, 2]
    assert len(timestamp_errors(record, result)[0]) == 15
    # one hit on code 127 makes a code a quarter of a whole one wide
    assert result.overflow_dnl == pytest.approx(1 / (11 / 3) - 1)
    assert result.dnl_lsb == pytest.approx(abs(result.overflow_dnl))


def test_no_overflow_leaves_dnl_alone(tmp_path):
    result = measure(read_raw(ideal_record(tmp_path, 32.0, 2.3, count=8000)))
    assert result.overflow == 0 and result.overflow_dnl == 0.0
    assert result.dnl_lsb == pytest.approx(numpy.abs(result.dnl).max())


@pytest.mark.parametrize("abort_ns, wide", [(4.6, 0.15), (5.2, 0.3)])
def test_short_intervals_on_overflow_fail_dnl(tmp_path, abort_ns, wide):
    # a comparator too slow to report the charge aborts every interval below abort_ns with 127
    def converter(delta):
        return 127 if delta < abort_ns * 1000 else ideal_code(delta, 32.0, 2.3)

    record = read_raw(ideal_record(tmp_path, 32.0, 2.3, count=8000, converter=converter))
    result = measure(record)
    assert result.overflow / result.hits == pytest.approx(wide, abs=0.01)
    assert result.overflow_dnl == pytest.approx(wide * 32 - 1, abs=0.15)
    assert result.dnl_lsb == pytest.approx(result.overflow_dnl)
    assert result.dnl_lsb > 0.5


# worst picks, each worst placed first and last

WIDTHS = [0.5] + [1.0] * 10 + [0.5]


def shaped(tmp_path, changes, name):
    widths = list(WIDTHS)
    for index, change in changes.items():
        widths[index] += change
    converter = width_converter(widths, lowest=30)
    return measure(read_raw(ideal_record(tmp_path, 0, 0, count=12000, converter=converter, name=name)))


@pytest.mark.parametrize("changes, worst_code", [
    ({1: 0.4, 9: -0.15, 10: -0.25}, 31),
    ({1: -0.25, 2: -0.15, 10: 0.4}, 40),
    ({1: -0.4, 9: 0.15, 10: 0.25}, 31),
    ({1: 0.25, 2: 0.15, 10: -0.4}, 40),
])
def test_dnl_worst_first_and_last(tmp_path, changes, worst_code):
    result = shaped(tmp_path, changes, "dnl.txt")
    assert result.dnl_lsb == pytest.approx(0.4, abs=0.01)
    assert numpy.argmax(numpy.abs(result.dnl)) + result.first_whole_code == worst_code


@pytest.mark.parametrize("changes, worst_edge, sign", [
    # a bump of 0.3 after the first whole code and a dip of 0.2 before the last, and mirrored
    ({1: 0.3, 2: -0.3, 9: -0.2, 10: 0.2}, 32, 1),
    ({1: 0.2, 2: -0.2, 9: -0.3, 10: 0.3}, 40, -1),
    ({1: -0.3, 2: 0.3, 9: 0.2, 10: -0.2}, 32, -1),
    ({1: -0.2, 2: 0.2, 9: 0.3, 10: -0.3}, 40, 1),
])
def test_inl_worst_first_and_last(tmp_path, changes, worst_edge, sign):
    result = shaped(tmp_path, changes, "inl.txt")
    assert result.inl_lsb == pytest.approx(0.3, abs=0.01)
    worst = int(numpy.argmax(numpy.abs(result.inl)))
    assert worst + result.first_whole_code == worst_edge
    assert numpy.sign(result.inl[worst]) == sign
    assert result.inl[0] == 0 and result.inl[-1] == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("first, last", [(-2, 1), (1, -2), (3, -1), (-1, 3)])
def test_timestamp_worst_first_and_last(first, last):
    record = read_raw(os.path.join(CASES, "density_small.txt"))
    result = measure(record)
    code = record.code.copy()
    code[0] += first
    code[-1] += last
    moved = type(record)(record.period_ps, record.first_edge_ps, record.hit_ps, code, record.ready_edge)
    errors, worst = timestamp_errors(moved, result)
    # one code more is one LSB earlier
    assert errors[0] == pytest.approx(0.125 - first, abs=1e-9)
    assert errors[-1] == pytest.approx(-0.125 - last, abs=1e-9)
    assert worst == pytest.approx(max(abs(0.125 - first), abs(-0.125 - last)), abs=1e-9)


# refused records

def small_text():
    return open(os.path.join(CASES, "density_small.txt")).read()


def test_truncated_file_fails():
    with pytest.raises(CodeDensityError, match="ends after 8 of 16"):
        read_raw(os.path.join(CASES, "density_truncated.txt"))


def test_garbled_line_fails():
    with pytest.raises(CodeDensityError, match="not an integer"):
        read_raw(os.path.join(CASES, "density_garbled.txt"))


def test_missing_file_fails():
    with pytest.raises(CodeDensityError):
        read_raw(os.path.join(CASES, "density_missing.txt"))


@pytest.mark.parametrize("old, new, message", [
    ("mustra code density v1", "mustra code density v2", "not a"),
    ("period_ps 4000\n", "", "expected 'period_ps"),
    ("period_ps 4000", "period_ps 4ns", "not a number"),
    ("period_ps 4000", "period_ps -4000", "not positive"),
    ("first_edge_ps 1000", "first_edge 1000", "expected 'first_edge_ps"),
    ("hits 16", "hits 16.0", "not an integer"),
    ("hits 16", "hits 0", "0 hits"),
    ("hits 16", "hits 17", "'end' after 16 of 17"),
    ("hits 16", "hits 15", "expected 'end' after 15 hits"),
    ("end\n", "", "found the end of the file"),
    ("end\n", "end\n1 2 3\n", "after 'end'"),
    ("12875 10 4", "12875 10", "expected 'HIT_PS"),
    ("12875 10 4", "12875 10 4 0", "expected 'HIT_PS"),
    ("12875 10 4", "12875 128 4", "outside"),
    ("12875 10 4", "12875 -1 4", "outside"),
    ("12875 10 4", "nan 10 4", "not a number"),
    ("12875 10 4", "12_875 10 4", "not a number"),
    ("12875 10 4", "12875 10 4.5", "not an integer"),
])
def test_bad_records_fail(tmp_path, old, new, message):
    text = small_text()
    assert old in text
    path = tmp_path / "bad.txt"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(CodeDensityError, match=message):
        read_raw(path)


def test_uneven_phases_are_refused(tmp_path):
    # every hit in the first half of the period
    hits = [50_000.3 + index * (17 * PERIOD + PERIOD / 2000) for index in range(1000)]
    edges = [ready_edge(hit) for hit in hits]
    codes = [ideal_code(interval(hit, edge), 32.0, 2.3) for hit, edge in zip(hits, edges)]
    with pytest.raises(CodeDensityError, match="not uniform"):
        measure(read_raw(write_raw(tmp_path / "half.txt", hits, codes, edges)))


def test_too_few_whole_codes_are_refused(tmp_path):
    record = read_raw(ideal_record(tmp_path, stretch=2.5, offset=0.2, count=400))
    with pytest.raises(CodeDensityError, match="fewer than 3 whole codes"):
        measure(record)


def test_every_hit_overflowing_is_refused():
    record = read_raw(os.path.join(CASES, "density_small.txt"))
    flooded = type(record)(record.period_ps, record.first_edge_ps, record.hit_ps,
                           numpy.full_like(record.code, 127), record.ready_edge)
    with pytest.raises(CodeDensityError, match="overflowed"):
        measure(flooded)
