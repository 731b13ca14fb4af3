"""Second computations of the damping study: a deck written apart from the template and from the
converter's damped variant, the damped pad at rd = 0 against the plain pad, and the DC drop across
each leg's resistor."""

import math
import re

from ...netlist import DAMPED_SUFFIX
from ...spice import DECKS, Deck, render, subcircuits
from ..checks import SUBCIRCUITS_LINE, CheckError, deck_parameters
from ..ssn.checks import Comparison, bench_wanted, stated_differences, transient_differences

CHECK_DECK = "damping_check_pga2_rd20_n2.sp"
CHECK_CELL = "sg13g2_IOPadOut30mA"
CHECK_PACKAGE = "PGA2"
CHECK_RD = 20.0
CHECK_COUNT = 2
HAND_NAMES = ("bounce", "delay_rise", "delay_fall")
HAND_UNITS = {"bounce": "V", "delay_rise": "s", "delay_fall": "s"}
# What the hand deck's own pad instantiates from the group netlist
HAND_BLOCKS = ("sg13g2_GateLevelUpInv", "sg13g2_DCNDiode", "sg13g2_DCPDiode", "dantenna_tt0", "dpantenna_group")
SIZE_LINE = re.compile(r"^\.param\s+size\s*=\s*1\s*$", re.IGNORECASE | re.MULTILINE)

HAND_SHARE = 0.05
PLAIN_SHARE = 0.001
PLAIN_FIGURES = ("bounce", "droop", "current", "supply_current", "rise_time", "delay_rise", "delay_fall")
PLAIN_UNITS = {"bounce": "V", "droop": "V", "current": "A", "supply_current": "A", "rise_time": "s",
               "delay_rise": "s", "delay_fall": "s"}

SOURCE_TEMPLATE = "damping_source.sp.j2"
SOURCE_LEGS = ("iovss", "iovdd")
SOURCE_SHARE = 0.02
# 10 mA a pad gives 0.2 V across 20 Ohm, far above the solver's tolerances, while the output device
# stays well inside its linear region and the pad diodes stay off
SOURCE_CURRENT = 10e-3
SOURCE_COUNT = 2
SOURCE_CURRENT_SHARE = 1e-6


def _positive(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise CheckError(f"{what} is {value!r}, not a positive finite number")
    return float(value)


def _whole(value, what):
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise CheckError(f"{what} is {value!r}, not a whole number from 1")
    return value


def _figure(values, name, where):
    if not isinstance(values, dict) or name not in values:
        raise CheckError(f"{where}: no value {name}")
    found = values[name]
    if isinstance(found, bool) or not isinstance(found, (int, float)) or not math.isfinite(found):
        raise CheckError(f"{where}: {name} = {found!r}, not a finite number")
    return float(found)


# Deck written apart

def hand_deck(group_text, settings, package, scale):
    """The deck written apart at size scale, after its stated bench is held against the study's settings."""
    size = _positive(scale, "the driver's size")
    text = (DECKS / CHECK_DECK).read_text()
    wanted = bench_wanted(settings, package) | {"rd": CHECK_RD, "count": CHECK_COUNT}
    differ = stated_differences(deck_parameters(text), wanted) + transient_differences(text, settings.timing)
    if differ:
        raise CheckError(f"{CHECK_DECK} states another bench than config/ssn.toml at rd = {CHECK_RD:g} Ohm and "
                         f"N = {CHECK_COUNT}: {'; '.join(differ)}")
    if settings.shared != 1:
        raise CheckError(f"{CHECK_DECK} holds one iovdd and one iovss connection, not {settings.shared}")

    lines = SIZE_LINE.findall(text)
    if len(lines) != 1:
        raise CheckError(f"{CHECK_DECK} has {len(lines)} '.param size=1' lines, not one")
    text = SIZE_LINE.sub(f".param size={size:.9g}", text)

    if SUBCIRCUITS_LINE not in text:
        raise CheckError(f"{CHECK_DECK} has no '{SUBCIRCUITS_LINE.strip()}' line")
    text = text.replace(SUBCIRCUITS_LINE, subcircuits(group_text, list(HAND_BLOCKS)) + "\n", 1)
    name = f"damping/check/{CHECK_CELL}/{CHECK_PACKAGE}/rd{CHECK_RD:g}/s{size:.9g}/n{CHECK_COUNT}/apart"
    return Deck(name, text, list(HAND_NAMES))


def compare_hand(study, values, where=CHECK_DECK):
    """The study's bounce and board delays at the check point against the deck written apart."""
    comparisons = []
    for name in HAND_NAMES:
        found = _figure(study, name, "the study")
        other = _figure(values, name, where)
        if found <= 0 or other <= 0:
            raise CheckError(f"{name} is {found:.4g} in the study and {other:.4g} in {where}; both must be positive")
        comparisons.append(Comparison(name, found, other, HAND_SHARE, HAND_UNITS[name]))
    return comparisons


# Damped pad at rd = 0 and scale 1 against the plain pad

def compare_plain(plain, damped):
    return [Comparison(name, _figure(damped, name, "the damped pad"), _figure(plain, name, "the plain pad"),
                       PLAIN_SHARE, PLAIN_UNITS[name])
            for name in PLAIN_FIGURES]


# DC drop across each leg's resistor

def source_decks(corner, group_text, rd=CHECK_RD, scale=1.0, count=SOURCE_COUNT, current=SOURCE_CURRENT):
    """One DC deck a leg, in SOURCE_LEGS order: count damped pads in one group instance, with count times
    current forced through the pad from the other rail."""
    rd = _positive(rd, "rd")
    scale = _positive(scale, "the driver's size")
    current = _positive(current, "the forced current")
    count = _whole(count, "the number of pads")
    cell = CHECK_CELL + DAMPED_SUFFIX
    pasted = subcircuits(group_text, [cell])
    decks = []
    for leg in SOURCE_LEGS:
        text = render(SOURCE_TEMPLATE, cell=cell, count=count, rd=f"{rd:.9g}", scale=f"{scale:.9g}", leg=leg,
                      corner=corner, subcircuits=pasted, forced=f"{count * current:.9g}")
        name = f"damping/source/{corner.name}/{cell}/rd{rd:g}/s{scale:.9g}/n{count}/{leg}"
        decks.append(Deck(name, text, ["source_drop", "pad_current"]))
    return decks


def compare_sources(values, rd, count, current):
    """Each leg's drop against current * rd, once its deck is seen to have forced count * current."""
    if not isinstance(values, (list, tuple)) or len(values) != len(SOURCE_LEGS):
        raise CheckError(f"the source check needs one run a leg ({', '.join(SOURCE_LEGS)})")
    expected = _positive(current, "the forced current") * _positive(rd, "rd")
    forced = _whole(count, "the number of pads") * current
    comparisons = []
    for leg, found in zip(SOURCE_LEGS, values):
        where = f"the {leg} leg's source deck"
        pad_current = _figure(found, "pad_current", where)
        if not math.isclose(pad_current, forced, rel_tol=SOURCE_CURRENT_SHARE):
            raise CheckError(f"{where}: the pad carries {pad_current:.6g} A, not the forced {forced:.6g} A")
        comparisons.append(Comparison(f"{leg} source drop", _figure(found, "source_drop", where), expected,
                                      SOURCE_SHARE, "V"))
    return comparisons


def reduction(damped, undamped):
    """1 - damped / undamped of two bounces; negative where damping raised the bounce."""
    return 1 - _positive(damped, "the damped bounce") / _positive(undamped, "the undamped bounce")
