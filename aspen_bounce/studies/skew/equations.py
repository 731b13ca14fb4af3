"""Equations 3.2 to 3.5 of the thesis (chapter 3): the quasi-period of a series R, L with C and the skew
between two groups of drivers that it predicts."""

import math
from dataclasses import dataclass


class NotUnderdamped(ValueError):
    pass


def _quantity(value, name, zero=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{name} must be a finite number, not {value!r}")
    if value < 0 or (value == 0 and not zero):
        raise ValueError(f"{name} must be {'from zero' if zero else 'positive'}, not {value!r}")
    return float(value)


def discriminant(resistance, inductance, capacitance):
    """R^2 - 4L/C of equation 3.2, negative for an underdamped network."""
    resistance = _quantity(resistance, "R", zero=True)
    inductance = _quantity(inductance, "L")
    capacitance = _quantity(capacitance, "C")
    return resistance ** 2 - 4 * inductance / capacitance


def quasi_period(resistance, inductance, capacitance):
    """T_d' of equation 3.3, the first period of the underdamped current."""
    if discriminant(resistance, inductance, capacitance) >= 0:
        raise NotUnderdamped(f"R = {resistance:.4g} Ohm, L = {inductance:.4g} H, C = {capacitance:.4g} F is not "
                             "underdamped (R^2 >= 4L/C), so it has no quasi-period")
    return 2 * math.pi * math.sqrt(inductance * capacitance / (1 - resistance ** 2 * capacitance / (4 * inductance)))


def best_skew(rise_time, period):
    """dT_s of equation 3.5 from the current's rise time T and the quasi-period T_d'."""
    return (_quantity(rise_time, "T") + _quantity(period, "T_d'") / 2) / 2


@dataclass(frozen=True)
class Network:
    name: str
    resistance: float
    inductance: float
    capacitance: float

    @property
    def discriminant(self):
        return discriminant(self.resistance, self.inductance, self.capacitance)

    @property
    def quasi_period(self):
        return quasi_period(self.resistance, self.inductance, self.capacitance)

    @property
    def noise_period(self):
        """T_d of equation 3.4: the bounce is the current's derivative, so its quasi-period is half."""
        return self.quasi_period / 2

    def best_skew(self, rise_time):
        return best_skew(rise_time, self.quasi_period)

    def record(self, rise_times=()):
        return {"name": self.name, "r_ohm": self.resistance, "l_h": self.inductance, "c_f": self.capacitance,
                "discriminant_ohm2": self.discriminant, "quasi_period_s": self.quasi_period,
                "noise_period_s": self.noise_period,
                "best_skew_s": {f"{rise_time:.6g}": self.best_skew(rise_time) for rise_time in rise_times}}


def network(package):
    return Network(package.name, package.resistance, package.inductance, package.capacitance)
