"""Own QA of a written library: driver-off pad capacitance, bidirectional input, three-state arcs and logic,
and the noise immunity of the receiving pads."""

import argparse
import json
import math
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from liberty.parser import LibertyParserError, parse_liberty
from liberty.types import EscapedString

from . import bisect, measure
from .cells import TABLES, cell as cell_definition
from .config import read_corners
from .liberty import library_value
from .spice import Deck, Runner, SpiceError, render, subcircuits

NS = 1e-9
PF = 1e-12

CAPACITANCE_PERCENT = 5.0
ARC_PERCENT = 5.0
ARC_FLOOR = 2e-12

# At 10 MHz the pad's reactance (near 80 kOhm) is far above its series resistances and far
# below its leakage resistance, so -Im(Y)/omega is the capacitance alone; 1 MHz gives the same.
AC_FREQUENCY = 10e6

SLEW_SPAN = 0.8
STEP = 2e-12

RECEIVER_START = 0.1e-9
RECEIVER_SETTLE = 5e-9
TAIL = 0.1e-9

DISABLE_START = 1e-9
DISABLE_HELD_LEAD = 10e-12
DISABLE_TAIL = 4e-9
PULL_CURRENT = 1e-3
HELD_NEAR_RAIL = 0.1

ENABLE_START = 0.1e-9
ENABLE_SETTLE = 10e-9
RELEASE = 1e-12

# signoff's logic check pulls a released pad through about 35 kOhm
LOGIC_PULL = 35e3
LOGIC_PERCENT = 10.0

SLEW_VARIABLE = "input_net_transition"
LOAD_VARIABLE = "total_output_net_capacitance"
WIDTH_VARIABLE = "input_noise_width"

# Noise immunity
SIDES = ("low", "high")
NOISE_START = 0.5e-9
NOISE_TAIL = 4e-9
NOISE_END = 50e-12
NOISE_STEP = 5e-12
NOISE_STEPS_PER_WIDTH = 50
NOISE_NAMES = ("rest", "extreme", "end")

# ngspice takes a PULSE width of 0 as the whole run, so the triangle keeps a flat top. With a
# 1 fs top the zero-height run of a bisection stopped on "timestep too small" at the top's end;
# 0.1 ps runs and shifts the height found by well under the 5 mV resolution.
NOISE_TOP = 0.1e-12
UNSEEN_PERCENT = 5.0
UNSEEN_FLOOR = 20e-3
PLAYBACK_SHARE = 0.05
SAMPLED_TOLERANCE = 1e-6

# 0->Z is the cell_rise edge (pad low, NMOS on), 1->Z the cell_fall edge (pad high, PMOS on)
DISABLE_EDGES = {
    "rise": {"driver": "nmos", "data": "low", "tables": ("cell_rise", "rise_transition")},
    "fall": {"driver": "pmos", "data": "high", "tables": ("cell_fall", "fall_transition")},
}

# Z->1 fills the rise tables (c2p high, pad held low), Z->0 the fall tables
ENABLE_EDGES = {
    "rise": {"data": "high", "tables": ("cell_rise", "rise_transition")},
    "fall": {"data": "low", "tables": ("cell_fall", "fall_transition")},
}

# The only function and three_state strings the logic check evaluates, as (pin, level that is true)
EXPRESSIONS = {"c2p": ("c2p", 1), "c2p_en": ("c2p_en", 1), "c2p_en'": ("c2p_en", 0), "!c2p_en": ("c2p_en", 0)}
VECTORS = [(c2p, c2p_en) for c2p in (0, 1) for c2p_en in (0, 1)]
PULLS = ("low", "high")

LEVEL = "pad level"

CHECKS = ("pad capacitance", "bidirectional input", "disable arcs", "enable arcs", "three-state logic",
          "unseen widths", "noise playback")
SECTIONS = ("capacitance", "bidirectional", "disable", "enable", "logic", "unseen", "playback")
NOISE_SECTIONS = ("unseen", "playback")


class QAError(ValueError):
    pass


# Library reading

def _text(value):
    if isinstance(value, EscapedString):
        return value.value
    return str(value)


def _number(value, where):
    text = _text(value).strip()
    if isinstance(value, bool):
        raise QAError(f"{where}: {text!r} is not a number")
    try:
        number = float(value) if isinstance(value, (int, float)) else float(text)
    except ValueError:
        raise QAError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(number):
        raise QAError(f"{where}: {text!r} is not a finite number")
    return number


def _numbers(value, where):
    """Every number of a quoted list or of several quoted rows, in order."""
    strings = value if isinstance(value, list) else [value]
    numbers = []
    for string in strings:
        for item in _text(string).replace("\\", " ").split(","):
            numbers.append(_number(item, where))
    return numbers


def _name(group):
    return _text(group.args[0]).strip('"') if group.args else ""


@dataclass
class Table:
    slews: list
    loads: list
    values: list

    def at(self, slew, load):
        return measure.interpolate(self.slews, self.loads, self.values,
                                   _snap(slew, self.slews), _snap(load, self.loads))


def _snap(point, index):
    # Unit scaling can leave a point on a table's edge one rounding step outside it
    for end in (index[0], index[-1]):
        if math.isclose(point, end, rel_tol=1e-9, abs_tol=0):
            return end
    return point


class Library:
    def __init__(self, path):
        self.path = Path(path)
        try:
            text = self.path.read_text()
        except OSError as error:
            raise QAError(f"can't read {self.path}: {error.strerror}") from None
        try:
            self.group = parse_liberty(text)
        except LibertyParserError as error:
            raise QAError(f"{self.path}: {error}") from None

        time_unit = self._one(self.group, "time_unit", "library")
        load_unit = self._one(self.group, "capacitive_load_unit", "library")
        if not isinstance(load_unit, list) or len(load_unit) != 2:
            raise QAError(f"{self.path}: capacitive_load_unit is {load_unit!r}")
        units = {"time_unit": _text(time_unit).strip('"'),
                 "capacitive_load_unit": (_number(load_unit[0], "capacitive_load_unit"), _text(load_unit[1]))}
        try:
            self.second = 1 / library_value(1.0, "time", units)
            self.farad = 1 / library_value(1.0, "capacitance", units)
        except ValueError as error:
            raise QAError(f"{self.path}: {error}") from None

    def _one(self, group, key, where):
        values = group.get_attributes(key)
        if len(values) != 1:
            raise QAError(f"{self.path}: {where} has {len(values)} {key} attributes, not one")
        return values[0]

    def cells(self):
        return [_name(group) for group in self.group.get_groups("cell")]

    def cell(self, name):
        found = [group for group in self.group.get_groups("cell") if _name(group) == name]
        if len(found) != 1:
            raise QAError(f"{self.path}: {len(found)} cell groups named {name}, not one")
        return found[0]

    def pin(self, cell, name):
        found = [group for group in self.cell(cell).get_groups("pin") if _name(group) == name]
        if len(found) != 1:
            raise QAError(f"{self.path}: {cell} has {len(found)} pins named {name}, not one")
        return found[0]

    def has_pin(self, cell, name):
        return any(_name(group) == name for group in self.cell(cell).get_groups("pin"))

    def text(self, cell, pin, key):
        value = self._one(self.pin(cell, pin), key, f"{cell} pin {pin}")
        return _text(value).strip().strip('"').strip()

    def has_attribute(self, cell, pin, key):
        return bool(self.pin(cell, pin).get_attributes(key))

    def capacitance(self, cell, pin):
        value = self._one(self.pin(cell, pin), "capacitance", f"{cell} pin {pin}")
        return _number(value, f"{cell} pin {pin} capacitance") * self.farad

    def three_state_or_inout(self, cell, pin):
        group = self.pin(cell, pin)
        direction = [_text(value).strip('"') for value in group.get_attributes("direction")]
        return bool(group.get_attributes("three_state")) or direction == ["inout"]

    def timing(self, cell, pin, related, kind):
        where = f"{cell} pin {pin}"
        found = []
        for group in self.pin(cell, pin).get_groups("timing"):
            relateds = [_text(value).strip('"') for value in group.get_attributes("related_pin")]
            kinds = [_text(value).strip('"') for value in group.get_attributes("timing_type")] or ["combinational"]
            if relateds == [related] and kinds == [kind]:
                found.append(group)
        if len(found) != 1:
            raise QAError(f"{self.path}: {where} has {len(found)} {kind} timing groups from {related}, not one")
        return found[0]

    def table(self, cell, pin, related, kind, name):
        where = f"{cell} pin {pin} {kind} from {related} {name}"
        groups = self.timing(cell, pin, related, kind).get_groups(name)
        if len(groups) != 1:
            raise QAError(f"{self.path}: {where}: {len(groups)} tables, not one")
        group = groups[0]
        self._check_template(_name(group), where, "lu_table_template", (SLEW_VARIABLE, LOAD_VARIABLE))
        slews = [value * self.second for value in _numbers(self._one(group, "index_1", where), f"{where} index_1")]
        loads = [value * self.farad for value in _numbers(self._one(group, "index_2", where), f"{where} index_2")]
        flat = [value * self.second for value in _numbers(self._one(group, "values", where), f"{where} values")]
        if len(flat) != len(slews) * len(loads):
            raise QAError(f"{self.path}: {where}: {len(flat)} values for {len(slews)} x {len(loads)} indices")
        rows = [flat[row * len(loads):(row + 1) * len(loads)] for row in range(len(slews))]
        return Table(slews, loads, rows)

    def _check_template(self, name, where, kind, wanted):
        found = [group for group in self.group.get_groups(kind) if _name(group) == name]
        if len(found) != 1:
            raise QAError(f"{self.path}: {where}: {kind} {name} is defined {len(found)} times")
        variables = [_text(self._one(found[0], key, f"template {name}")).strip('"')
                     for key in ("variable_1", "variable_2")]
        if variables != list(wanted):
            raise QAError(f"{self.path}: {where}: template {name} runs over {', '.join(variables)}, "
                          f"not {', '.join(wanted)}")

    @property
    def volt(self):
        unit = _text(self._one(self.group, "voltage_unit", "library")).strip('"')
        try:
            return 1 / library_value(1.0, "voltage", {"voltage_unit": unit})
        except ValueError as error:
            raise QAError(f"{self.path}: {error}") from None

    def noise_table(self, cell, side):
        """noise_immunity_SIDE of the pad-to-p2c arc: widths (s) by loads (F) of heights (V)."""
        name = f"noise_immunity_{side}"
        where = f"{cell} pin p2c from pad {name}"
        groups = self.timing(cell, "p2c", "pad", "combinational").get_groups(name)
        if len(groups) != 1:
            raise QAError(f"{self.path}: {where}: {len(groups)} tables, not one")
        group = groups[0]
        self._check_template(_name(group), where, "noise_lut_template", (WIDTH_VARIABLE, LOAD_VARIABLE))
        volt = self.volt
        widths = [value * self.second for value in _numbers(self._one(group, "index_1", where), f"{where} index_1")]
        loads = [value * self.farad for value in _numbers(self._one(group, "index_2", where), f"{where} index_2")]
        flat = [value * volt for value in _numbers(self._one(group, "values", where), f"{where} values")]
        if len(flat) != len(widths) * len(loads):
            raise QAError(f"{self.path}: {where}: {len(flat)} values for {len(widths)} x {len(loads)} indices")
        if min(flat) <= 0:
            raise QAError(f"{self.path}: {where}: height {min(flat):.4g} V is not positive")
        rows = [flat[row * len(loads):(row + 1) * len(loads)] for row in range(len(widths))]
        return Table(widths, loads, rows)

    def smallest_load(self, cell, pin):
        loads = []
        for timing in self.pin(cell, pin).get_groups("timing"):
            for table in TABLES:
                for group in timing.get_groups(table):
                    where = f"{cell} pin {pin} {table}"
                    loads += _numbers(self._one(group, "index_2", where), f"{where} index_2")
        if not loads:
            raise QAError(f"{self.path}: {cell} pin {pin} has no timing table to take a load from")
        return min(loads) * self.farad


# Fixed points

def _pairs(listed, where, form):
    points = []
    for point in listed:
        if (not isinstance(point, list) or len(point) != 2
                or not all(isinstance(number, (int, float)) and not isinstance(number, bool)
                           and math.isfinite(number) and number > 0 for number in point)):
            raise QAError(f"{where} point {point!r} is not [{form}]")
        points.append((point[0] * NS, point[1] * PF))
    return points


def read_points(path):
    """Cells and (slew, load) points in seconds and farads for each check.

    The noise sections hold (width, load) points for each side instead of one list.
    """
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise QAError(f"can't read {path}: {error}") from None
    found = {}
    for section in SECTIONS:
        entry = data.get(section)
        if not isinstance(entry, dict):
            raise QAError(f"{path}: no [{section}] table")
        cells = entry.get("cells")
        if not isinstance(cells, list) or not cells or not all(isinstance(name, str) for name in cells):
            raise QAError(f"{path}: [{section}] cells must list cell names")
        if section in NOISE_SECTIONS:
            points = {}
            for side in SIDES:
                points[side] = _pairs(entry.get(side, []), f"{path}: [{section}] {side}", "width_ns, load_pf")
                if not points[side]:
                    raise QAError(f"{path}: [{section}] lists no {side} points")
            found[section] = {"cells": cells, "points": points}
            continue
        points = _pairs(entry.get("points", []), f"{path}: [{section}]", "slew_ns, load_pf")
        if section not in ("capacitance", "logic") and not points:
            raise QAError(f"{path}: [{section}] lists no points")
        found[section] = {"cells": cells, "points": points}
    return found


def sampled_points(checks_dir, cell, side):
    """(width, load) points of the fit behind one noise table, from the characteriser's checks JSON."""
    path = Path(checks_dir) / f"{cell}.json"
    try:
        data = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise QAError(f"can't read {path}: {error}") from None
    try:
        records = data["immunity"][side]["sampled"]
    except (KeyError, TypeError):
        raise QAError(f"{path}: no immunity {side} sampled points") from None
    if not isinstance(records, list) or not records:
        raise QAError(f"{path}: immunity {side} sampled is empty or not a list")
    points = []
    for record in records:
        where = f"{path}: immunity {side} sampled point {record!r}"
        if not isinstance(record, dict) or "width" not in record or "load" not in record:
            raise QAError(f"{where} has no width and load")
        points.append((_number(record["width"], where), _number(record["load"], where)))
    return points


def seen(point, sampled):
    return any(math.isclose(point[0], width, rel_tol=SAMPLED_TOLERANCE, abs_tol=0)
               and math.isclose(point[1], load, rel_tol=SAMPLED_TOLERANCE, abs_tol=0)
               for width, load in sampled)


# Compared entries

@dataclass
class Entry:
    cell: str
    table: str
    library: float
    ngspice: float
    bound: float
    slew: float = None
    load: float = None
    condition: str = None

    @property
    def error(self):
        return self.library - self.ngspice

    @property
    def share(self):
        return abs(self.error) / self.bound

    @property
    def passed(self):
        return self.share <= 1

    def record(self):
        return {"cell": self.cell, "table": self.table, "slew_s": self.slew, "load_f": self.load,
                "library": self.library, "ngspice": self.ngspice, "error": self.error,
                "bound": self.bound, "share": self.share, "pass": self.passed, "condition": self.condition}


@dataclass
class Outcome:
    name: str
    entries: list = field(default_factory=list)
    problem: str = None

    @property
    def worst(self):
        return max(self.entries, key=lambda entry: entry.share, default=None)

    @property
    def passed(self):
        return self.problem is None and bool(self.entries) and all(entry.passed for entry in self.entries)


def capacitance_entry(cell, written, small_signal):
    return Entry(cell, "capacitance", written, small_signal, abs(small_signal) * CAPACITANCE_PERCENT / 100)


def arc_entries(cell, tables, direct, points):
    """One entry per table and point; tables maps a name to its Table, direct (slew, load) to values."""
    entries = []
    for slew, load in points:
        for name, table in tables.items():
            truth = direct[(slew, load)][name]
            entries.append(Entry(cell, name, table.at(slew, load), truth,
                                 measure.bound(truth, ARC_PERCENT, ARC_FLOOR), slew, load))
    return entries


class NoiseEntry(Entry):
    """A noise table height against a direct bisection. Its slew is the pulse width."""

    def record(self):
        record = super().record()
        record["width_s"] = record.pop("slew_s")
        return record


def unseen_entry(cell, side, written, direct, width, load):
    return NoiseEntry(cell, f"noise_immunity_{side}", written, direct,
                      measure.bound(direct, UNSEEN_PERCENT, UNSEEN_FLOOR), width, load)


@dataclass
class PlaybackEntry:
    """A written height played back 5% under (must hold) and 5% over (must flip)."""
    cell: str
    table: str
    library: float
    width: float
    load: float
    under: bool
    over: bool
    condition: str = None

    # _where reads the index_1 position as slew
    @property
    def slew(self):
        return self.width

    @property
    def wrong(self):
        return [name for name, flipped, wanted in (("under", self.under, False), ("over", self.over, True))
                if flipped != wanted]

    @property
    def share(self):
        return float(len(self.wrong))

    @property
    def passed(self):
        return not self.wrong

    def record(self):
        return {"cell": self.cell, "table": self.table, "width_s": self.width, "load_f": self.load,
                "library": self.library, "under_v": self.library * (1 - PLAYBACK_SHARE),
                "over_v": self.library * (1 + PLAYBACK_SHARE), "under_flipped": self.under,
                "over_flipped": self.over, "pass": self.passed}


def playback_entry(cell, side, written, width, load, under, over):
    return PlaybackEntry(cell, f"noise_immunity_{side}", written, width, load, under, over)


# Decks and what they print

def _rounded(number):
    return float(f"{number:.6g}")


def _ties(cell):
    return [name for name in ("c2p_en", "c2p") if name in cell.ports]


def capacitance_deck(cell, corner, netlist_text, loads, label):
    text = render("qa_pad_ac.sp.j2", cell=cell.name, corner=corner, frequency=AC_FREQUENCY,
                  subcircuits=subcircuits(netlist_text, [cell.name]), off=_ties(cell),
                  ports=cell.ports, loads=loads)
    return Deck(label, text, ["pad_capacitance"])


def small_signal_capacitance(values, where):
    capacitance = measure.value(values, "pad_capacitance", where)
    if capacitance <= 0:
        raise measure.MeasureError(f"{where}: small-signal pad capacitance {capacitance:.4g} F is not positive")
    return capacitance


RECEIVER_NAMES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition",
                  "level_start", "level_high", "level_end")


def receiver_deck(cell, corner, netlist_text, slew, load, label):
    ramp = slew / SLEW_SPAN
    fall_start = RECEIVER_START + ramp + RECEIVER_SETTLE
    end = fall_start + ramp + RECEIVER_SETTLE
    times = {name: _rounded(time) for name, time in (
        ("rise_start", RECEIVER_START), ("rise_end", RECEIVER_START + ramp), ("fall_start", fall_start),
        ("fall_end", fall_start + ramp), ("end", end), ("stop", end + TAIL))}
    text = render("qa_receiver.sp.j2", cell=cell.name, corner=corner, slew=slew, load=_rounded(load),
                  subcircuits=subcircuits(netlist_text, [cell.name]), off=_ties(cell), ports=cell.ports,
                  step=STEP, names=RECEIVER_NAMES, **times)
    return Deck(label, text, list(RECEIVER_NAMES))


def receiver_point(values, corner, where):
    """cell_rise, rise_transition, cell_fall and fall_transition (seconds) of one receiver run."""
    for name, level in (("level_start", 0.0), ("level_high", corner.vdd), ("level_end", 0.0)):
        found = measure.value(values, name, where)
        if abs(found - level) > measure.SETTLED * corner.vdd:
            raise measure.MeasureError(f"{where}: p2c at {found:.4g} V where it should sit at {level:.4g} V ({name})")
    found = {name: measure.value(values, name, where) for name in TABLES}
    for name in ("rise_transition", "fall_transition"):
        if found[name] <= 0:
            raise measure.MeasureError(f"{where}: {name} {found[name]:.4g} s is not positive")
    return found


DISABLE_NAMES = ("held", "pad_held", "delay", "transition")


def disable_deck(cell, corner, netlist_text, slew, load, edge, label, device="n", parameter="ids"):
    setting = DISABLE_EDGES[edge]
    path = cell.drivers.get(setting["driver"])
    if not path:
        raise QAError(f"{cell.name} names no {setting['driver']} driver device")
    low = setting["data"] == "low"
    ramp = slew / SLEW_SPAN
    times = {name: _rounded(time) for name, time in (
        ("start", DISABLE_START), ("end", DISABLE_START + ramp), ("held_at", DISABLE_START - DISABLE_HELD_LEAD),
        ("stop", DISABLE_START + ramp + DISABLE_TAIL))}
    text = render("qa_disable.sp.j2", cell=cell.name, corner=corner, edge=edge, slew=slew, load=_rounded(load),
                  subcircuits=subcircuits(netlist_text, [cell.name]), ports=cell.ports,
                  data=0 if low else corner.vdd, pull=corner.vddio if low else 0,
                  resistance=_rounded(corner.vddio / PULL_CURRENT), current=f"@{device}.xdut.{path}[{parameter}]",
                  step=STEP, names=DISABLE_NAMES, **times)
    return Deck(label, text, list(DISABLE_NAMES))


def disable_point(values, corner, edge, where):
    """The edge's two tables (seconds) from one disable run."""
    rail = 0.0 if DISABLE_EDGES[edge]["data"] == "low" else corner.vddio
    held = measure.value(values, "held", where)
    pad = measure.value(values, "pad_held", where)
    if held <= 0:
        raise measure.MeasureError(f"{where}: held driver current {held:.4g} A is not positive")
    if abs(pad - rail) > HELD_NEAR_RAIL * corner.vddio:
        raise measure.MeasureError(f"{where}: pad at {pad:.4g} V before the edge, not held near {rail:.4g} V")
    transition = measure.value(values, "transition", where)
    if transition <= 0:
        raise measure.MeasureError(f"{where}: transition {transition:.4g} s is not positive")
    delay_table, transition_table = DISABLE_EDGES[edge]["tables"]
    return {delay_table: measure.value(values, "delay", where), transition_table: transition}


ENABLE_NAMES = ("pad_start", "pad_end", "delay", "transition")


def enable_deck(cell, corner, netlist_text, slew, load, edge, label):
    rising = ENABLE_EDGES[edge]["data"] == "high"
    ramp = slew / SLEW_SPAN
    end = ENABLE_START + ramp
    times = {name: _rounded(time) for name, time in (
        ("start", ENABLE_START), ("end", end), ("opened", ENABLE_START + RELEASE),
        ("settled", end + ENABLE_SETTLE), ("stop", end + ENABLE_SETTLE + TAIL))}
    thresholds = (0.1 * corner.vddio, 0.9 * corner.vddio)
    first, second = thresholds if rising else thresholds[::-1]
    text = render("qa_enable.sp.j2", cell=cell.name, corner=corner, edge=edge, slew=slew, load=_rounded(load),
                  subcircuits=subcircuits(netlist_text, [cell.name]), ports=cell.ports,
                  data=corner.vdd if rising else 0, held=0 if rising else corner.vddio,
                  first=_rounded(first), second=_rounded(second), step=STEP, names=ENABLE_NAMES, **times)
    return Deck(label, text, list(ENABLE_NAMES))


def enable_point(values, corner, edge, where):
    """The edge's two tables (seconds) from one enable run."""
    rising = ENABLE_EDGES[edge]["data"] == "high"
    for name, level in (("pad_start", 0.0 if rising else corner.vddio), ("pad_end", corner.vddio if rising else 0.0)):
        found = measure.value(values, name, where)
        if abs(found - level) > measure.SETTLED * corner.vddio:
            raise measure.MeasureError(f"{where}: pad at {found:.4g} V where it should sit at {level:.4g} V ({name})")
    transition = measure.value(values, "transition", where)
    if transition <= 0:
        raise measure.MeasureError(f"{where}: transition {transition:.4g} s is not positive")
    delay_table, transition_table = ENABLE_EDGES[edge]["tables"]
    return {delay_table: measure.value(values, "delay", where), transition_table: transition}


def evaluate(expression, vector, where):
    """0 or 1 for one of EXPRESSIONS at vector, a {pin: level} dict."""
    if expression not in EXPRESSIONS:
        raise QAError(f"{where}: can't evaluate {expression!r}")
    pin, level = EXPRESSIONS[expression]
    return int(vector[pin] == level)


def _run_name(vector, pull):
    return f"pad_{vector[0]}{vector[1]}_{pull}"


def logic_deck(cell, corner, netlist_text, label):
    missing = [name for name in ("c2p", "c2p_en", "pad") if name not in cell.ports]
    if missing:
        raise QAError(f"{cell.name} has no {', '.join(missing)} port")
    runs = [{"name": _run_name(vector, pull), "c2p": vector[0] * corner.vdd, "c2p_en": vector[1] * corner.vdd,
             "pull": corner.vddio if pull == "high" else 0}
            for vector in VECTORS for pull in PULLS]
    text = render("qa_logic.sp.j2", cell=cell.name, corner=corner, subcircuits=subcircuits(netlist_text, [cell.name]),
                  ports=cell.ports, resistance=LOGIC_PULL, runs=runs)
    return Deck(label, text, [run["name"] for run in runs])


def logic_entries(cell, function, three_state, values, corner, where):
    """One entry per vector and pull: the pad's operating point against the rail the Liberty gives."""
    entries = []
    for vector in VECTORS:
        pins = {"c2p": vector[0], "c2p_en": vector[1]}
        released = evaluate(three_state, pins, f"{where} three_state")
        driven = evaluate(function, pins, f"{where} function")
        for pull in PULLS:
            pulled = corner.vddio if pull == "high" else 0.0
            expected = pulled if released else corner.vddio * driven
            condition = f"c2p {vector[0]}, c2p_en {vector[1]}, pulled to {pulled:g} V"
            entries.append(Entry(cell, LEVEL, expected, measure.value(values, _run_name(vector, pull), where),
                                 LOGIC_PERCENT / 100 * corner.vddio, condition=condition))
    return entries


def noise_deck(cell, corner, netlist_text, side, width, height, load, label):
    missing = [name for name in ("pad", "p2c") if name not in cell.ports]
    if missing:
        raise QAError(f"{cell.name} has no {', '.join(missing)} port")
    if side not in SIDES:
        raise QAError(f"noise side {side!r} is neither low nor high")
    rest = 0.0 if side == "low" else corner.vddio
    peak = height if side == "low" else corner.vddio - height
    stop = NOISE_START + width + NOISE_TAIL
    step = min(NOISE_STEP, width / NOISE_STEPS_PER_WIDTH)
    text = render("qa_immunity.sp.j2", cell=cell.name, corner=corner, side=side, width=width, height=height,
                  load=_rounded(load), subcircuits=subcircuits(netlist_text, [cell.name]), off=_ties(cell),
                  ports=cell.ports, rest=rest, peak=_rounded(peak), start=NOISE_START, half=_rounded(width / 2),
                  top=NOISE_TOP, period=_rounded(2 * stop), step=_rounded(step), stop=_rounded(stop),
                  end=_rounded(stop - NOISE_END), names=NOISE_NAMES)
    return Deck(label, text, list(NOISE_NAMES))


def _noise_label(corner, cell, side, width, load, height):
    return f"qa/{corner.name}/noise/{cell}/{side}/{width / NS:.6g}ns_{load / PF:.6g}pF_{height:.6g}V"


def run_noise(processes, corner, netlist_text, runner, label):
    """Run searches keyed (cell, side, width, load) side by side, each request a pulse height."""
    def answer(requests):
        decks = [noise_deck(cell_definition(cell), corner, netlist_text, side, width, height, load,
                            _noise_label(corner, cell, side, width, load, height))
                 for (cell, side, width, load), height in requests]
        results = runner.run(decks, label=label)
        return [measure.immunity_run(values, key[1], corner.vdd, deck.name)
                for (key, _), deck, values in zip(requests, decks, results)]

    return bisect.drive(bisect.parallel(processes), answer)


def played(height):
    under, over = yield [height * (1 - PLAYBACK_SHARE), height * (1 + PLAYBACK_SHARE)]
    return under, over


# Checks

def _point_label(slew, load):
    return f"{slew / NS:.4g}ns_{load / PF:.4g}pF"


def _selected(library, configured, wanted):
    """Configured cells first, then every other library cell with a pad that wanted() accepts."""
    found = list(configured)
    for name in library.cells():
        if name not in found and library.has_pin(name, "pad") and wanted(name):
            found.append(name)
    return found


def capacitance_cells(library, configured):
    return _selected(library, configured, lambda name: library.three_state_or_inout(name, "pad"))


def check_capacitance(library, setting, corner, netlist_text, runner):
    cells = capacitance_cells(library, setting["cells"])
    decks, written = [], []
    for name in cells:
        cell = cell_definition(name)
        written.append(library.capacitance(name, "pad"))
        loads = {"p2c": library.smallest_load(name, "p2c")} if "p2c" in cell.ports else {}
        decks.append(capacitance_deck(cell, corner, netlist_text, loads, f"qa/{corner.name}/capacitance/{name}"))
    results = runner.run(decks, label=f"{corner.name} qa capacitance")
    return [capacitance_entry(name, value, small_signal_capacitance(values, deck.name))
            for name, value, deck, values in zip(cells, written, decks, results)]


def check_bidirectional(library, setting, corner, netlist_text, runner):
    entries = []
    for name in setting["cells"]:
        cell = cell_definition(name)
        tables = {table: library.table(name, "p2c", "pad", "combinational", table) for table in TABLES}
        for slew, load in setting["points"]:
            for table in tables.values():
                table.at(slew, load)
        decks = [receiver_deck(cell, corner, netlist_text, slew, load,
                               f"qa/{corner.name}/bidirectional/{name}/{_point_label(slew, load)}")
                 for slew, load in setting["points"]]
        results = runner.run(decks, label=f"{corner.name} qa bidirectional {name}")
        direct = {point: receiver_point(values, corner, deck.name)
                  for point, deck, values in zip(setting["points"], decks, results)}
        entries += arc_entries(name, tables, direct, setting["points"])
    return entries


def disable_cells(library, configured):
    def has_disable(name):
        try:
            library.timing(name, "pad", "c2p_en", "three_state_disable")
        except QAError:
            return False
        return True

    return _selected(library, configured, has_disable)


def _check_three_state(library, kind, cells, points, corner, netlist_text, runner):
    edges, make_deck, read_point = {"three_state_disable": (DISABLE_EDGES, disable_deck, disable_point),
                                    "three_state_enable": (ENABLE_EDGES, enable_deck, enable_point)}[kind]
    label = kind.removeprefix("three_state_")
    entries = []
    for name in cells:
        cell = cell_definition(name)
        tables = {table: library.table(name, "pad", "c2p_en", kind, table) for table in TABLES}
        for slew, load in points:
            for table in tables.values():
                table.at(slew, load)
        runs = [(point, edge) for point in points for edge in edges]
        decks = [make_deck(cell, corner, netlist_text, slew, load, edge,
                           f"qa/{corner.name}/{label}/{name}/{edge}/{_point_label(slew, load)}")
                 for (slew, load), edge in runs]
        results = runner.run(decks, label=f"{corner.name} qa {label} {name}")
        direct = {}
        for (point, edge), deck, values in zip(runs, decks, results):
            direct.setdefault(point, {}).update(read_point(values, corner, edge, deck.name))
        entries += arc_entries(name, tables, direct, points)
    return entries


def check_disable(library, setting, corner, netlist_text, runner):
    return _check_three_state(library, "three_state_disable", disable_cells(library, setting["cells"]),
                              setting["points"], corner, netlist_text, runner)


def check_enable(library, setting, corner, netlist_text, runner):
    return _check_three_state(library, "three_state_enable", setting["cells"], setting["points"],
                              corner, netlist_text, runner)


def logic_cells(library, configured):
    return _selected(library, configured, lambda name: library.has_pin(name, "c2p_en")
                     or library.has_attribute(name, "pad", "three_state"))


def check_logic(library, setting, corner, netlist_text, runner):
    cells = logic_cells(library, setting["cells"])
    decks, expressions = [], []
    for name in cells:
        function = library.text(name, "pad", "function")
        three_state = library.text(name, "pad", "three_state")
        for vector in VECTORS:
            pins = {"c2p": vector[0], "c2p_en": vector[1]}
            evaluate(function, pins, f"{name} pad function")
            evaluate(three_state, pins, f"{name} pad three_state")
        expressions.append((function, three_state))
        decks.append(logic_deck(cell_definition(name), corner, netlist_text, f"qa/{corner.name}/logic/{name}"))
    results = runner.run(decks, label=f"{corner.name} qa logic")
    entries = []
    for name, (function, three_state), deck, values in zip(cells, expressions, decks, results):
        entries += logic_entries(name, function, three_state, values, corner, deck.name)
    return entries


def noise_cells(library, configured):
    return _selected(library, configured, lambda name: library.has_pin(name, "p2c"))


def _inside(table, width, load, where):
    if not (table.slews[0] <= _snap(width, table.slews) <= table.slews[-1]
            and table.loads[0] <= _snap(load, table.loads) <= table.loads[-1]):
        raise QAError(f"{where}: {width / NS:.4g} ns, {load / PF:.4g} pF lies outside the table "
                      f"({table.slews[0] / NS:.4g} to {table.slews[-1] / NS:.4g} ns, "
                      f"{table.loads[0] / PF:.4g} to {table.loads[-1] / PF:.4g} pF)")


def check_unseen(library, setting, corner, netlist_text, runner, checks_dir):
    written, searches = {}, {}
    for name in noise_cells(library, setting["cells"]):
        cell_definition(name)
        for side in SIDES:
            table = library.noise_table(name, side)
            sampled = sampled_points(checks_dir, name, side)
            where = f"{name} noise_immunity_{side}"
            points = setting["points"][side]
            for width, load in points:
                _inside(table, width, load, where)
                if seen((width, load), sampled):
                    raise QAError(f"{where}: {width / NS:.4g} ns, {load / PF:.4g} pF is a point the fit saw")
            if not any(width > table.slews[-2] and load > table.loads[-2] for width, load in points):
                raise QAError(f"{where}: no listed point lies in the last interval of both axes "
                              f"(above {table.slews[-2] / NS:.4g} ns and {table.loads[-2] / PF:.4g} pF)")
            for width, load in points:
                key = (name, side, width, load)
                written[key] = table.at(width, load)
                searches[key] = bisect.search(corner.vddio)
    found = run_noise(searches, corner, netlist_text, runner, f"{corner.name} qa unseen widths")
    entries = []
    for key in searches:
        name, side, width, load = key
        if found[key].immune:
            raise QAError(f"{name} noise_immunity_{side}: a full swing does not flip p2c at "
                          f"{width / NS:.4g} ns, {load / PF:.4g} pF, where the table holds {written[key]:.4g} V")
        entries.append(unseen_entry(name, side, written[key], found[key].amplitude, width, load))
    return entries


def check_playback(library, setting, corner, netlist_text, runner):
    written, runs = {}, {}
    for name in noise_cells(library, setting["cells"]):
        cell_definition(name)
        for side in SIDES:
            table = library.noise_table(name, side)
            for width, load in setting["points"][side]:
                _inside(table, width, load, f"{name} noise_immunity_{side}")
                key = (name, side, width, load)
                written[key] = table.at(width, load)
                runs[key] = played(written[key])
    found = run_noise(runs, corner, netlist_text, runner, f"{corner.name} qa noise playback")
    entries = []
    for key in runs:
        name, side, width, load = key
        entries.append(playback_entry(name, side, written[key], width, load, *found[key]))
    return entries


def run_checks(library_path, corner, points, netlist_text, runner, checks_dir=None):
    """One outcome per check. The unseen row reads the fit's points from checks_dir, by default the
    checks folder next to the library."""
    checks_dir = Path(checks_dir) if checks_dir else Path(library_path).parent / "checks"
    try:
        library = Library(library_path)
    except QAError as error:
        return [Outcome(name, problem=str(error)) for name in CHECKS]
    outcomes = []
    checks = (check_capacitance, check_bidirectional, check_disable, check_enable, check_logic,
              lambda *arguments: check_unseen(*arguments, checks_dir), check_playback)
    for name, check, section in zip(CHECKS, checks, SECTIONS):
        if section not in points:
            outcomes.append(Outcome(name, problem=f"no [{section}] settings"))
            continue
        try:
            entries = check(library, points[section], corner, netlist_text, runner)
        except (ValueError, SpiceError) as error:
            outcomes.append(Outcome(name, problem=str(error)))
            continue
        outcomes.append(Outcome(name, entries, None if entries else "nothing was compared"))
    return outcomes


# Report

def _noise(entry):
    return entry.table.startswith("noise_immunity_")


def _quantity(entry, value):
    if _noise(entry):
        return f"{value:.4g} V"
    if entry.table == "capacitance":
        return f"{value / PF:.4g} pF"
    if entry.table == LEVEL:
        return f"{value:.4g} V"
    return f"{value / 1e-12:.4g} ps"


def _where(entry):
    where = f"{entry.cell} {entry.table}"
    if entry.slew is not None:
        where += f" at {entry.slew / NS:.4g} ns, {entry.load / PF:.4g} pF"
    if entry.condition is not None:
        where += f" with {entry.condition}"
    return where


def _figure(entry):
    if isinstance(entry, PlaybackEntry):
        if entry.passed:
            return "held 5% under and flipped 5% over"
        return " and ".join({"under": "flipped 5% under", "over": "held 5% over"}[name] for name in entry.wrong)
    if _noise(entry):
        return f"{entry.error * 1e3:+.1f} mV, {entry.share:.2f} of the bound"
    if entry.table == "capacitance":
        return f"{entry.error / entry.ngspice * 100:+.2f}% (bound {CAPACITANCE_PERCENT:g}%)"
    if entry.table == LEVEL:
        return f"{entry.share * LOGIC_PERCENT:.2f}% of vddio from the rail (bound {LOGIC_PERCENT:g}%)"
    return f"{entry.error / 1e-12:+.2f} ps, {entry.share:.2f} of the bound"


def _measured(entry):
    if isinstance(entry, PlaybackEntry):
        return ", ".join(f"{height:.4g} V {'flipped' if flipped else 'held'}" for height, flipped in (
            (entry.library * (1 - PLAYBACK_SHARE), entry.under), (entry.library * (1 + PLAYBACK_SHARE), entry.over)))
    return f"{_quantity(entry, entry.ngspice)} ngspice"


def line(outcome):
    if outcome.problem:
        return f"qa {outcome.name}: FAIL, can't run: {outcome.problem}"
    worst = outcome.worst
    result = "pass" if outcome.passed else "FAIL"
    missed = sum(not entry.passed for entry in outcome.entries)
    count = f"{len(outcome.entries)} entries" + (f", {missed} missed" if missed else "")
    written = "expected" if worst.table == LEVEL else "written"
    return (f"qa {outcome.name}: {result}, {count}, worst {_figure(worst)} at {_where(worst)} "
            f"({_quantity(worst, worst.library)} {written}, {_measured(worst)})")


def summary(outcomes, library_path, corner):
    lines = [f"# QA of {Path(library_path).name}, corner {corner.name}", "",
             "Each check compares the written library with direct ngspice runs of its own decks. "
             "For three-state logic the written column holds the rail that the pad's function and "
             "three_state give, and the error is the distance from it. "
             "Noise playback runs each written height 5% under and 5% over, and the ngspice column "
             "gives what p2c did. Every compared entry is listed in entries.json.", "",
             "| check | result | worst entry | written | ngspice | error |",
             "|---|---|---|---|---|---|"]
    problems = []
    for outcome in outcomes:
        if outcome.problem:
            lines.append(f"| {outcome.name} | can't run | | | | |")
            problems.append(f"The {outcome.name} check could not run: {outcome.problem}")
            continue
        worst = outcome.worst
        measured = _measured(worst) if isinstance(worst, PlaybackEntry) else _quantity(worst, worst.ngspice)
        lines.append(f"| {outcome.name} | {'pass' if outcome.passed else 'FAIL'} | {_where(worst)} | "
                     f"{_quantity(worst, worst.library)} | {measured} | {_figure(worst)} |")
    if problems:
        lines += [""] + problems
    return "\n".join(lines) + "\n"


def write_report(outcomes, out_dir, library_path, corner):
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    record = {"library": str(library_path), "corner": corner.name,
              "checks": [{"check": outcome.name, "pass": outcome.passed, "problem": outcome.problem,
                          "entries": [entry.record() for entry in outcome.entries]} for outcome in outcomes]}
    (out_dir / "entries.json").write_text(json.dumps(record, indent=1) + "\n")
    (out_dir / "summary.md").write_text(summary(outcomes, library_path, corner))


# Command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m aspen_bounce.qa",
                                     description="Check a written library against direct ngspice runs.")
    parser.add_argument("--lib", type=Path, required=True)
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--corners", type=Path, default=Path("config/corners.toml"))
    parser.add_argument("--points", type=Path, default=Path("config/qa.toml"))
    parser.add_argument("--netlist", type=Path, default=Path("netlist/sg13g2_io.sp"))
    parser.add_argument("--checks", type=Path, default=None,
                        help="the characteriser's checks folder, CHECKS/CELL.json (default: next to --lib)")
    parser.add_argument("--cache", type=Path, default=Path("build/cache"))
    parser.add_argument("--runs", type=Path, default=Path("build/run/qa"))
    parser.add_argument("--workers", type=int, default=None)
    args = parser.parse_args(argv)

    try:
        corner = read_corners(args.corners, [args.corner])[args.corner]
        points = read_points(args.points)
        netlist_text = args.netlist.read_text()
    except (ValueError, OSError) as error:
        print(f"qa: {error}", file=sys.stderr)
        return 2

    runner = Runner(cache_dir=args.cache, run_dir=args.runs, workers=args.workers,
                    log=lambda text: print(text, file=sys.stderr))
    outcomes = run_checks(args.lib, corner, points, netlist_text, runner, args.checks)
    write_report(outcomes, args.out, args.lib, corner)
    for outcome in outcomes:
        print(line(outcome))
    return 0 if all(outcome.passed for outcome in outcomes) else 1


if __name__ == "__main__":
    sys.exit(main())
