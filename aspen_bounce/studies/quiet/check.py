"""The quiet-driver bench against a deck written apart from its template, at one point."""

import math
import re
from dataclasses import dataclass

from ... import measure
from ...spice import DECKS, Deck, subcircuits
from ..checks import SUBCIRCUITS_LINE, CheckError, Bounded, deck_parameters, spice_number
from . import bench as quiet

CHECK_DECK = "quiet_check_pga1_2ns.sp"
CHECK_CELL = "sg13g2_IOPadOut30mA"
CHECK_PACKAGE = "PGA1"
CHECK_WIDTH = 2e-9
CHECK_NAMES = ("low_first", "high_pad_rest", "high_node")
BOUND = 10e-3

MODEL_LINE = re.compile(r"^\.lib\s+.*$", re.IGNORECASE | re.MULTILINE)
TEMPERATURE = re.compile(r"^\.temp\s+(\S+)\s*$", re.IGNORECASE | re.MULTILINE)
TRANSIENT = re.compile(r"^\s*tran\s+(.*)$", re.IGNORECASE | re.MULTILINE)


@dataclass
class Difference(Bounded):
    """A bench figure against the deck written apart, within an absolute bound in volts."""
    name: str
    study: float
    other: float
    limit: float = BOUND
    unit: str = "V"

    @property
    def error(self):
        return self.study - self.other


def wanted(bench, corner):
    """What the deck written apart must state, from the bench at the check point."""
    return {"lpkg": bench.package.inductance, "cpkg": bench.package.capacitance, "rpkg": bench.package.resistance,
            "cboard": bench.board_load, "cp2c": bench.load, "tbase": CHECK_WIDTH, "tstart": quiet.START,
            "tstop": quiet.START + CHECK_WIDTH + quiet.TAIL, "vdd": corner.vdd, "vddio": corner.vddio}


def differences(text, bench, corner):
    """Every way the deck's stated bench differs from the quiet bench's at the check point."""
    stated = deck_parameters(text)
    found = [f"{name} {stated.get(name)!r} against {value:.6g}" for name, value in wanted(bench, corner).items()
             if name not in stated or not math.isclose(stated[name], value, rel_tol=1e-6)]
    if MODEL_LINE.findall(text) != corner.model_lines():
        found.append(f"model lines for another corner than {corner.name}")
    temperature = TEMPERATURE.findall(text)
    if len(temperature) != 1 or not math.isclose(spice_number(temperature[0]), corner.temp):
        found.append(f"temperature {temperature!r} against {corner.temp:g}")
    step = min(quiet.STEP, CHECK_WIDTH / quiet.STEPS_PER_WIDTH)
    lines = TRANSIENT.findall(text)
    if not lines:
        found.append("no tran line")
    for line in lines:
        words = line.split()
        if (len(words) != 2 or not math.isclose(spice_number(words[0]), step)
                or not math.isclose(spice_number(words[1]), quiet.START + CHECK_WIDTH + quiet.TAIL)):
            found.append(f"tran {line.strip()!r} against a step of {step:.4g} s to {quiet.START + CHECK_WIDTH + quiet.TAIL:.4g} s")
    return found


def check_deck(netlist_text, bench, corner, text=None):
    """The deck written apart, after its stated bench is held against the quiet bench's."""
    if bench.cell != CHECK_CELL or bench.package.name != CHECK_PACKAGE or bench.side != "low":
        raise CheckError(f"the check point is {CHECK_CELL} in {CHECK_PACKAGE} on the low side, not {bench.cell} in "
                         f"{bench.package.name} on the {bench.side} side")
    text = (DECKS / CHECK_DECK).read_text() if text is None else text
    differ = differences(text, bench, corner)
    if differ:
        raise CheckError(f"{CHECK_DECK} states another bench than the quiet bench: {'; '.join(differ)}")
    if SUBCIRCUITS_LINE not in text:
        raise CheckError(f"{CHECK_DECK} has no '{SUBCIRCUITS_LINE.strip()}' line")
    text = text.replace(SUBCIRCUITS_LINE, subcircuits(netlist_text, [CHECK_CELL, quiet.RECEIVER]) + "\n", 1)
    return Deck(f"quiet/check/{corner.name}/{CHECK_CELL}/{CHECK_PACKAGE}/{CHECK_WIDTH / quiet.NS:g}ns/apart", text,
                list(CHECK_NAMES))


def compare(threshold, node, values, corner, where=CHECK_DECK):
    """The bench's low-side threshold and high-side lowest receiver pad level at the check point against
    the deck's first flip and its own lowest level. The deck's driver pad must rest high on the high side."""
    for name, value in (("low-side threshold", threshold), ("high-side receiver pad level", node)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise CheckError(f"the bench gives no finite {name} at the check point, but {value!r}")
    found = {name: measure.value(values, name, where) for name in CHECK_NAMES}
    if abs(found["high_pad_rest"] - corner.vddio) > quiet.PAD_SHARE * corner.vddio:
        raise CheckError(f"{where}: the driver's pad rests at {found['high_pad_rest']:.4g} V on the high side, "
                         f"not within {quiet.PAD_SHARE:.0%} of vddio of {corner.vddio:g} V")
    return [Difference(f"low-side threshold at {CHECK_WIDTH / quiet.NS:g} ns", threshold, found["low_first"]),
            Difference(f"lowest receiver pad level, high side at full swing, {CHECK_WIDTH / quiet.NS:g} ns",
                       node, found["high_node"])]
