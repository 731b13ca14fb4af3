"""Second computations of the switching-noise figures at one point: a deck written apart from the
bench's template, the charge that the return current carries, the ring against the impedance peak
of a small-signal run, and the group form against explicit copies."""

import math
import re
from dataclasses import dataclass

from . import measure
from .spice import DECKS, Deck, subcircuits

CHECK_DECK = "ssn_check_pga2_n4.sp"
CHECK_CELL = "sg13g2_IOPadOut30mA"
CHECK_PACKAGE = "PGA2"
CHECK_COUNT = 4
CHECK_NAMES = ("bounce", "bounce_after", "current", "rise_time")
SUBCIRCUITS_LINE = "* subcircuits\n"

HAND_SHARE = 0.05
CHARGE_SHARE = 0.20
RING_SHARE = 0.15
GROUP_SHARE = 0.01

# Small-signal run for the impedance peak at die iovss
AC_SWEEP = {"points": 200, "start": "100meg", "stop": "20g"}

PARAMETER = re.compile(r"^\.param\s+(.*)$", re.IGNORECASE | re.MULTILINE)
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class CheckError(ValueError):
    pass


@dataclass
class Comparison:
    """A study figure against its second computation; share is the difference over the bound."""
    name: str
    study: float
    other: float
    limit: float
    unit: str = ""

    @property
    def error(self):
        return self.study / self.other - 1

    @property
    def share(self):
        return abs(self.error) / self.limit

    @property
    def passed(self):
        return self.share <= 1

    def record(self):
        return {"name": self.name, "study": self.study, "other": self.other, "error": self.error,
                "limit": self.limit, "share": self.share, "pass": self.passed, "unit": self.unit}


def spice_number(text):
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not found:
        raise CheckError(f"{text!r} is not a SPICE number")
    return float(found[1]) * SCALES.get(found[2] or "", 1.0)


def deck_parameters(text):
    """The .param values of a deck that are plain numbers."""
    found = {}
    for line in PARAMETER.findall(text):
        for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line):
            found[name.lower()] = spice_number(value)
    return found


def hand_deck(netlist_text, settings, package):
    """The deck written apart, after its stated bench is held against the study's settings."""
    text = (DECKS / CHECK_DECK).read_text()
    stated = deck_parameters(text)
    timing = settings.timing
    wanted = {"lpkg": package.inductance, "cpkg": package.capacitance, "rpkg": package.resistance,
              "cboard": settings.board_load, "cdec": settings.decoupling_capacitance,
              "rdec": settings.decoupling_resistance, "tlow": timing.rise, "tgap": timing.gap, "tramp": timing.ramp}
    differ = [f"{name} {stated.get(name)!r} against {value:.6g}" for name, value in wanted.items()
              if name not in stated or not math.isclose(stated[name], value, rel_tol=1e-6)]
    if differ:
        raise CheckError(f"{CHECK_DECK} states another bench than config/ssn.toml: {'; '.join(differ)}")
    if settings.shared != 1:
        raise CheckError(f"{CHECK_DECK} holds one iovdd and one iovss connection, not {settings.shared}")
    if SUBCIRCUITS_LINE not in text:
        raise CheckError(f"{CHECK_DECK} has no '{SUBCIRCUITS_LINE.strip()}' line")
    text = text.replace(SUBCIRCUITS_LINE, subcircuits(netlist_text, [CHECK_CELL]) + "\n", 1)
    return Deck(f"ssn/check/{CHECK_CELL}/{CHECK_PACKAGE}/n{CHECK_COUNT}/apart", text, list(CHECK_NAMES))


def compare_hand(study, values, where=CHECK_DECK):
    """Bounce, peak return current and T of the study at the check point against the deck written apart.
    That deck's bounce must be positive and peak after the falling c2p edge."""
    for name in CHECK_NAMES:
        measure.value(values, name, where)
    if values["bounce"] <= 0 or values["bounce_after"] <= 0:
        raise CheckError(f"{where}: the bounce ({values['bounce']:.4g} V) must be positive and peak after the "
                         f"falling c2p edge ({values['bounce_after']:.4g} s after it)")
    return [Comparison("bounce", study["bounce"], values["bounce"], HAND_SHARE, "V"),
            Comparison("peak return current", study["current"], values["current"], HAND_SHARE, "A"),
            Comparison("rise time T", study["rise_time"], values["rise_time"], HAND_SHARE, "s")]


def carried_charge(values, start, stop):
    """Integral of the return current (iovss and vss connections) over [start, stop], trapezoidal."""
    times = values["time"]
    current = [ground + core for ground, core in zip(values["i_iovss"], values["i_vss"])]
    total = 0.0
    for index in range(1, len(times)):
        if times[index - 1] >= start and times[index] <= stop:
            total += (times[index] - times[index - 1]) * (current[index] + current[index - 1]) / 2
    if total <= 0:
        raise CheckError(f"the return current carries {total:.4g} C between {start:.4g} s and {stop:.4g} s")
    return total


def compare_charge(loaded, unloaded, bench, corner):
    """The falling edge's return charge against N vddio (board load and path capacitance) plus the
    charge of the same edge with the pads left open (their own capacitance and the crowbar)."""
    timing = bench.settings.timing
    start, stop = timing.edge("fall"), timing.stop
    moved = carried_charge(loaded, start, stop)
    open_charge = carried_charge(unloaded, start, stop)
    expected = bench.count * corner.vddio * (bench.settings.board_load + bench.package.capacitance) + open_charge
    return Comparison("return charge", moved, expected, CHARGE_SHARE, "C")


def compare_ring(period, values, where="ac"):
    frequency = measure.value(values, "peak_frequency", where)
    if frequency <= 0:
        raise CheckError(f"{where}: impedance peak at {frequency:.4g} Hz")
    return Comparison("ringing period", period, 1 / frequency, RING_SHARE, "s")


def compare_group(group, copies):
    return [Comparison(f"group form {name}", group[key], copies[key], GROUP_SHARE, unit)
            for name, key, unit in (("bounce", "bounce", "V"), ("peak return current", "current", "A"),
                                    ("ringing period", "period", "s"))]


def quasi_period(package):
    """Equation 3.3's quasi-period of a series R, L with C, or None when the network is not underdamped."""
    resistance, inductance, capacitance = package.resistance, package.inductance, package.capacitance
    if resistance ** 2 >= 4 * inductance / capacitance:
        return None
    return 2 * math.pi * math.sqrt(inductance * capacitance / (1 - resistance ** 2 * capacitance / (4 * inductance)))
