"""Two-point calibration and timestamp arithmetic of the interpolator.

Calibration takes the codes of a hit just after a clock edge (MIN, interval
one period) and just before one (MAX, interval two periods).
"""

from dataclasses import dataclass


@dataclass(frozen=True)
class Calibration:
    period: float
    code_min: int
    code_max: int

    def __post_init__(self):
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
        the fine part is the signed offset of the hit from that edge.
        """
        late = 1 if code > self.cut else 0
        coarse = ready_count - 1 - late
        return coarse * self.period - (code - self.code_min) * self.lsb + late * self.period
