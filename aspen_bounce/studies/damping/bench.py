"""The damped driver on the switching-noise bench."""

import math
from dataclasses import dataclass

from ...netlist import DAMPED_SUFFIX, DAMPING_FLOOR
from ..ssn import bench as ssn


class DampingError(ValueError):
    pass


@dataclass(frozen=True)
class DampedBench(ssn.Bench):
    """N damped drivers in the group form: rd Ohm on each output device's source, output devices and
    gate drive scale times the pad's."""
    rd: float = 0.0
    scale: float = 1.0

    def __post_init__(self):
        super().__post_init__()
        if isinstance(self.rd, bool) or not isinstance(self.rd, (int, float)) or not math.isfinite(self.rd) \
                or self.rd < 0:
            raise DampingError(f"rd {self.rd!r}: a damping resistor is a finite resistance from 0 Ohm")
        if 0 < self.rd < float(DAMPING_FLOOR):
            raise DampingError(f"rd {self.rd!r} Ohm: the variant takes any rd under {DAMPING_FLOOR} Ohm as "
                               f"{DAMPING_FLOOR} Ohm")
        if isinstance(self.scale, bool) or not isinstance(self.scale, (int, float)) \
                or not math.isfinite(self.scale) or self.scale <= 0:
            raise DampingError(f"scale {self.scale!r}: a driver's size is a finite number above 0")
        if not self.group:
            raise DampingError("the damped variant exists in the group form only")

    @property
    def label(self):
        return (f"{self.instance}/rd{self.rd:g}/s{self.scale:.9g}/{self.package.name}/n{self.count}/group")

    @property
    def instance(self):
        return self.cell + DAMPED_SUFFIX

    @property
    def parameters(self):
        return f" rd={self.rd:.9g} scale={self.scale:.9g}"
