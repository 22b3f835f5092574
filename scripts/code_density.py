#!/usr/bin/env python3
"""Code-density calibration, DNL, INL and timestamp errors from a raw hit record.

    python3 scripts/code_density.py RAW
"""

import math
import os
import re
import sys
from dataclasses import dataclass

import numpy
from scipy import stats

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from calibration import Calibration  # noqa: E402

TITLE = "mustra code density v1"
OVERFLOW = 127
WHOLE_CODES_LEAST = 3
# a fixed-seed record that fails this is not uniform in phase, so its counts are no bin widths
PHASE_P_LEAST = 1e-3

INTEGER = re.compile(r"[-+]?[0-9]+")
NUMBER = re.compile(r"[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?")


class CodeDensityError(Exception):
    pass


@dataclass(frozen=True)
class RawRecord:
    period_ps: float
    first_edge_ps: float
    hit_ps: numpy.ndarray
    code: numpy.ndarray
    ready_edge: numpy.ndarray


@dataclass(frozen=True)
class DensityResult:
    period_ps: float
    min_code: float
    max_code: float
    lsb_ps: float
    cut: float
    first_whole_code: int
    counts: numpy.ndarray
    dnl: numpy.ndarray
    inl: numpy.ndarray
    dnl_lsb: float
    inl_lsb: float
    missing_codes: int
    hits: int
    overflow: int
    overflow_dnl: float
    phase_p: float

    @property
    def calibration(self):
        return Calibration(self.period_ps, self.min_code, self.max_code)


def _number(text, where):
    if not NUMBER.fullmatch(text):
        raise CodeDensityError(f"{where}: {text!r} is not a number")
    return float(text)


def _integer(text, where):
    if not INTEGER.fullmatch(text):
        raise CodeDensityError(f"{where}: {text!r} is not an integer")
    return int(text)


def _header(lines, index, key, path):
    where = f"{path}:{index + 1}"
    if index >= len(lines):
        raise CodeDensityError(f"{where}: file ends before {key}")
    fields = lines[index].split()
    if len(fields) != 2 or fields[0] != key:
        raise CodeDensityError(f"{where}: expected '{key} VALUE', found {lines[index]!r}")
    return fields[1], where


def read_raw(path):
    try:
        with open(path) as raw:
            lines = raw.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise CodeDensityError(f"{path}: {error}") from error

    if not lines or lines[0].strip() != TITLE:
        raise CodeDensityError(f"{path}:1: not a '{TITLE}' file")
    period = _number(*_header(lines, 1, "period_ps", path))
    first_edge = _number(*_header(lines, 2, "first_edge_ps", path))
    count = _integer(*_header(lines, 3, "hits", path))
    if not (math.isfinite(period) and period > 0):
        raise CodeDensityError(f"{path}:2: period {period} is not positive")
    if not math.isfinite(first_edge):
        raise CodeDensityError(f"{path}:3: first edge {first_edge} is not finite")
    if count < 1:
        raise CodeDensityError(f"{path}:4: {count} hits")

    hits, codes, edges = [], [], []
    for index in range(4, 4 + count):
        where = f"{path}:{index + 1}"
        if index >= len(lines):
            raise CodeDensityError(f"{where}: file ends after {len(hits)} of {count} hits")
        fields = lines[index].split()
        if fields == ["end"]:
            raise CodeDensityError(f"{where}: 'end' after {len(hits)} of {count} hits")
        if len(fields) != 3:
            raise CodeDensityError(f"{where}: expected 'HIT_PS CODE READY_EDGE', found {lines[index]!r}")
        hit = _number(fields[0], where)
        code = _integer(fields[1], where)
        edge = _integer(fields[2], where)
        if not math.isfinite(hit):
            raise CodeDensityError(f"{where}: hit time {hit} is not finite")
        if not 0 <= code <= OVERFLOW:
            raise CodeDensityError(f"{where}: code {code} is outside 0 to {OVERFLOW}")
        hits.append(hit)
        codes.append(code)
        edges.append(edge)

    tail = [line.strip() for line in lines[4 + count:]]
    if not tail or tail[0] != "end":
        found = repr(lines[4 + count]) if tail else "the end of the file"
        raise CodeDensityError(f"{path}:{5 + count}: expected 'end' after {count} hits, found {found}")
    if any(tail[1:]):
        raise CodeDensityError(f"{path}: text after 'end'")

    return RawRecord(period, first_edge, numpy.array(hits, dtype=float),
                     numpy.array(codes, dtype=int), numpy.array(edges, dtype=int))


def measure(record):
    overflow = int(numpy.count_nonzero(record.code == OVERFLOW))
    binned = record.code[record.code != OVERFLOW]
    if binned.size == 0:
        raise CodeDensityError("every hit overflowed, nothing to bin")

    # code density holds only for hits spread evenly over the clock phase
    phase = numpy.mod(record.hit_ps - record.first_edge_ps, record.period_ps) / record.period_ps
    phase_p = float(stats.kstest(phase, "uniform").pvalue)
    if phase_p < PHASE_P_LEAST:
        raise CodeDensityError(f"hit phases are not uniform over the period (Kolmogorov-Smirnov p = {phase_p:.2g})")

    counts = numpy.bincount(binned, minlength=OVERFLOW)
    lowest = int(binned.min())
    highest = int(binned.max())
    if highest - lowest - 1 < WHOLE_CODES_LEAST:
        raise CodeDensityError(f"codes {lowest} to {highest} leave fewer than {WHOLE_CODES_LEAST} whole codes")

    # a missing code inside the range stays in as DNL = -1, so the dnl figure fails on it
    # and names the converter's fault, where a refused record would only stop the bench
    whole = counts[lowest + 1:highest].astype(float)
    mean = whole.mean()
    if mean == 0:
        raise CodeDensityError(f"no hits between codes {lowest} and {highest}")

    min_code = lowest + 1 - counts[lowest] / mean
    max_code = highest + counts[highest] / mean
    dnl = whole / mean - 1
    # Code 127 is an output like any other. Its hits lie inside the period, so its width counts
    # in the DNL, and a converter that folds part of the period into it fails the dnl row.
    overflow_dnl = overflow / mean - 1 if overflow else 0.0
    # edges lowest + 1 to highest; the end-point line meets both ends exactly
    inl = numpy.concatenate(([0.0], numpy.cumsum(dnl)))

    return DensityResult(
        period_ps=record.period_ps,
        min_code=float(min_code),
        max_code=float(max_code),
        lsb_ps=float(record.period_ps / (max_code - min_code)),
        cut=float((max_code + min_code) / 2),
        first_whole_code=lowest + 1,
        counts=counts,
        dnl=dnl,
        inl=inl,
        dnl_lsb=float(max(numpy.abs(dnl).max(), abs(overflow_dnl))),
        inl_lsb=float(numpy.abs(inl).max()),
        missing_codes=int(numpy.count_nonzero(whole == 0)),
        hits=int(record.code.size),
        overflow=overflow,
        overflow_dnl=float(overflow_dnl),
        phase_p=phase_p,
    )


def timestamp_errors(record, result):
    """Calibrated timestamp less the true hit time, in LSB, for every hit that did not overflow."""
    kept = record.code != OVERFLOW
    if not numpy.any(kept):
        raise CodeDensityError("every hit overflowed, no timestamp to check")
    # the fractional MIN and MAX are lower bin edges, so a code is taken at the middle of its
    # bin; CODE itself would make every timestamp half an LSB late
    centre = record.code[kept] + 0.5
    stamps = record.first_edge_ps + result.calibration.timestamp(centre, record.ready_edge[kept])
    errors = (stamps - record.hit_ps[kept]) / result.lsb_ps
    return errors, float(numpy.abs(errors).max())


def main(argv):
    if len(argv) != 2:
        print("usage: code_density.py RAW", file=sys.stderr)
        return 1
    try:
        record = read_raw(argv[1])
        result = measure(record)
        _, worst = timestamp_errors(record, result)
    except (CodeDensityError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"hits = {result.hits}")
    print(f"overflow = {result.overflow}")
    if result.overflow:
        print(f"overflow_dnl = {result.overflow_dnl:.4f}")
    print(f"phase_uniformity_p = {result.phase_p:.3g}")
    print(f"min_code = {result.min_code:.4f}")
    print(f"max_code = {result.max_code:.4f}")
    print(f"lsb_ps = {result.lsb_ps:.3f}")
    print(f"cut = {result.cut:.4f}")
    print(f"missing_codes = {result.missing_codes}")
    print(f"dnl_lsb = {result.dnl_lsb:.4f}")
    print(f"inl_lsb = {result.inl_lsb:.4f}")
    print(f"timestamp_error_lsb = {worst:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
