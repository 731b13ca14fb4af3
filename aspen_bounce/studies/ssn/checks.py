"""Second computations of the switching-noise figures at one point: a deck written apart from the
bench's template, the charge that the return current carries, the ring against the impedance peak
of a small-signal run, the group form against explicit copies, and the delay pushout from a pair of
decks written apart, one with the package supplies and one with ideal supplies."""

import math
import re
from dataclasses import dataclass

from ... import measure
from ...spice import DECKS, Deck, subcircuits
from ..checks import SUBCIRCUITS_LINE, Bounded, CheckError, deck_parameters, spice_number

CHECK_DECK = "ssn_check_pga2_n4.sp"
CHECK_CELL = "sg13g2_IOPadOut30mA"
CHECK_PACKAGE = "PGA2"
CHECK_COUNT = 4
CHECK_NAMES = ("bounce", "bounce_after", "current", "rise_time")

PUSHOUT_DECKS = {"package": "pushout_check_pga2_n4.sp", "ideal": "pushout_check_ideal_n4.sp"}
PUSHOUT_NAMES = ("switching_rise", "switching_fall", "quiet_rise", "quiet_fall")
PUSHOUT_SHARE = 0.10
PUSHOUT_FLOOR = 5e-12

HAND_SHARE = 0.05
# The check point with the solver's step bounded at check_step_ps against the study's step_ps
STEP_SHARE = 0.01
STEP_DELAY = 1e-12
CHARGE_SHARE = 0.20
RING_SHARE = 0.15
GROUP_SHARE = 0.01


TRANSIENT = re.compile(r"^\s*tran\s+(.*)$", re.IGNORECASE | re.MULTILINE)


@dataclass
class Comparison(Bounded):
    """A study figure against its second computation, the error relative to the second one."""
    name: str
    study: float
    other: float
    limit: float
    unit: str = ""

    @property
    def error(self):
        return self.study / self.other - 1


def bench_wanted(settings, package, decoupling=True):
    timing = settings.timing
    wanted = {"lpkg": package.inductance, "cpkg": package.capacitance, "rpkg": package.resistance,
              "cboard": settings.board_load}
    if decoupling:
        wanted |= {"cdec": settings.decoupling_capacitance, "rdec": settings.decoupling_resistance}
    return wanted | {"tlow": timing.rise, "tgap": timing.gap, "tramp": timing.ramp}


def stated_differences(stated, wanted):
    return [f"{name} {stated.get(name)!r} against {value:.6g}" for name, value in wanted.items()
            if name not in stated or not math.isclose(stated[name], value, rel_tol=1e-6)]


def _paste(name, text, netlist_text):
    if SUBCIRCUITS_LINE not in text:
        raise CheckError(f"{name} has no '{SUBCIRCUITS_LINE.strip()}' line")
    return text.replace(SUBCIRCUITS_LINE, subcircuits(netlist_text, [CHECK_CELL]) + "\n", 1)


def hand_deck(netlist_text, settings, package):
    """The deck written apart, after its stated bench is held against the study's settings."""
    text = (DECKS / CHECK_DECK).read_text()
    differ = stated_differences(deck_parameters(text), bench_wanted(settings, package))
    if differ:
        raise CheckError(f"{CHECK_DECK} states another bench than config/ssn.toml: {'; '.join(differ)}")
    if settings.shared != 1:
        raise CheckError(f"{CHECK_DECK} holds one iovdd and one iovss connection, not {settings.shared}")
    text = _paste(CHECK_DECK, text, netlist_text)
    return Deck(f"ssn/check/{CHECK_CELL}/{CHECK_PACKAGE}/n{CHECK_COUNT}/apart", text, list(CHECK_NAMES))


def transient_differences(text, timing):
    """The run's end and largest step as the deck's one tran line states them, against the study's."""
    lines = TRANSIENT.findall(text)
    if len(lines) != 1:
        return [f"{len(lines)} tran lines, not one"]
    words = lines[0].split()
    if len(words) != 4:
        return [f"tran {lines[0]!r} does not state step, end, start and largest step"]
    stated = {"end": spice_number(words[1]), "largest step": spice_number(words[3])}
    return stated_differences(stated, {"end": timing.stop, "largest step": timing.step})


def pushout_decks(netlist_text, settings, package):
    """(package deck, ideal deck) of the pushout check, after each one's stated bench is held against
    the study's settings. The ideal deck has no supply package and so no decoupling."""
    if settings.shared != 1:
        raise CheckError(f"the pushout decks hold one iovdd and one iovss connection, not {settings.shared}")
    decks = []
    for form, name in PUSHOUT_DECKS.items():
        text = (DECKS / name).read_text()
        wanted = bench_wanted(settings, package, decoupling=form == "package")
        differ = stated_differences(deck_parameters(text), wanted)
        differ += transient_differences(text, settings.timing)
        if differ:
            raise CheckError(f"{name} states another bench than config/ssn.toml: {'; '.join(differ)}")
        decks.append(Deck(f"ssn/check/{CHECK_CELL}/{CHECK_PACKAGE}/n{CHECK_COUNT}/pushout/{form}",
                          _paste(name, text, netlist_text), list(PUSHOUT_NAMES)))
    return tuple(decks)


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


@dataclass
class PushoutComparison(Bounded):
    """A study pushout against its second computation, bounded by PUSHOUT_SHARE of the second one or
    PUSHOUT_FLOOR, whichever is larger. Unlike Comparison, error and limit are in seconds."""
    name: str
    study: float
    other: float
    unit: str = "s"

    @property
    def error(self):
        return self.study - self.other

    @property
    def limit(self):
        return max(PUSHOUT_SHARE * abs(self.other), PUSHOUT_FLOOR)


@dataclass
class Shift(Bounded):
    """A delay against its second computation, within an absolute limit in seconds."""
    name: str
    study: float
    other: float
    limit: float
    unit: str = "s"

    @property
    def error(self):
        return self.study - self.other


def compare_step(study, fine):
    """The check point's figures at the study's step bound against the same bench at check_step_ps:
    bounce, peak return current, T and the ringing period within STEP_SHARE, both delays within STEP_DELAY."""
    for name in ("period",):
        if study[name] is None or fine[name] is None:
            raise CheckError("the check point shows no free ring at one of the two step bounds")
    comparisons = [Comparison(name, study[key], fine[key], STEP_SHARE, unit)
                   for name, key, unit in (("bounce", "bounce", "V"), ("peak return current", "current", "A"),
                                           ("rise time T", "rise_time", "s"), ("ringing period", "period", "s"))]
    return comparisons + [Shift(f"board delay {edge}", study[f"delay_{edge}"], fine[f"delay_{edge}"], STEP_DELAY)
                          for edge in ("rise", "fall")]


def compare_pushout(study, package_values, ideal_values):
    """The study's pushouts at the check point, switching and quiet, rise and fall, against the
    package deck's delays less the ideal deck's."""
    comparisons = []
    for output in ("switching", "quiet"):
        for edge in ("rise", "fall"):
            name = f"{output}_{edge}"
            delays = []
            for form, values in (("package", package_values), ("ideal", ideal_values)):
                delay = measure.value(values, name, PUSHOUT_DECKS[form])
                if delay <= 0:
                    raise CheckError(f"{PUSHOUT_DECKS[form]}: the {output} delay on the {edge} is "
                                     f"{delay:.4g} s, not positive")
                delays.append(delay)
            side = study.get(output)
            found = side.get(edge) if isinstance(side, dict) else None
            if isinstance(found, bool) or not isinstance(found, (int, float)) or not math.isfinite(found):
                raise CheckError(f"the study gives no finite {output} pushout on the {edge}, but {found!r}")
            comparisons.append(PushoutComparison(f"{output} pushout {edge}", found, delays[0] - delays[1]))
    return comparisons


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
    if period is None:
        raise CheckError(f"{where}: the study's run shows no free ring to hold against the impedance peak")
    frequency = measure.value(values, "peak_frequency", where)
    if frequency <= 0:
        raise CheckError(f"{where}: impedance peak at {frequency:.4g} Hz")
    return Comparison("ringing period", period, 1 / frequency, RING_SHARE, "s")


def compare_group(group, copies):
    for form, found in (("group form", group), ("explicit copies", copies)):
        if found["period"] is None:
            raise CheckError(f"the {form} run shows no free ring ({found['ring_reason']})")
    return [Comparison(f"group form {name}", group[key], copies[key], GROUP_SHARE, unit)
            for name, key, unit in (("bounce", "bounce", "V"), ("peak return current", "current", "A"),
                                    ("ringing period", "period", "s"))]
