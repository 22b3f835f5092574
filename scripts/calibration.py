"""Calibration and timestamp arithmetic of the interpolator.

MIN and MAX are the code positions of a hit at a rising clock edge (interval
one period) and just before one (interval two periods). Two end conversions
give them as whole codes, and code density gives them as fractional positions.
"""

import math
from dataclasses import dataclass

import numpy


@dataclass(frozen=True)
class Calibration:
    period: float
    code_min: float
    code_max: float

    def __post_init__(self):
        for name in ("period", "code_min", "code_max"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float, numpy.integer, numpy.floating)):
                raise ValueError(f"{name} {value!r} is not a number")
            if not math.isfinite(value):
                raise ValueError(f"{name} {value} is not finite")
        if self.code_max <= self.code_min:
            raise ValueError(f"MAX {self.code_max} is not above MIN {self.code_min}")
        if self.period <= 0:
            raise ValueError(f"period {self.period} is not positive")

    @property
    def lsb(self):
        return self.period / (self.code_max - self.code_min)

    @property
    def cut(self):
        return (self.code_max + self.code_min) / 2

    def interval(self, code):
        """Interval from the hit to the second following rising edge."""
        return self.period + (code - self.code_min) * self.lsb

    def timestamp(self, code, ready_count):
        """Hit time from CODE and the count of the edge where READY fell.

        The edge nearest the hit is C = ready_count - 1 - [CODE > CUT], and
        the fine part is the signed offset of the hit from that edge. Both
        arguments may be arrays of equal shape.
        """
        late = numpy.greater(code, self.cut).astype(int)
        coarse = ready_count - 1 - late
        stamp = coarse * self.period - (code - self.code_min) * self.lsb + late * self.period
        return stamp if numpy.ndim(stamp) else float(stamp)
