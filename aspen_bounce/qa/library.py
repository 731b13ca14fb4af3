"""Reading a written library for the QA: units, timing and noise tables, pins and their attributes."""

import math
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import LibertyParserError, parse_liberty
from liberty.types import EscapedString

from .. import measure
from ..cells import TABLES
from ..liberty import library_value

NS = 1e-9
PF = 1e-12

SLEW_VARIABLE = "input_net_transition"
LOAD_VARIABLE = "total_output_net_capacitance"
WIDTH_VARIABLE = "input_noise_width"


class QAError(ValueError):
    pass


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

    def lookup(self, slew, load):
        """The value that OpenSTA reads at any point, inside the index or beyond it."""
        return measure.lookup(self.slews, self.loads, self.values, slew, load)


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

    def timings(self, cell):
        """(pin, related pin, timing type) of every timing group of the cell that holds a delay or slew table."""
        found = []
        for pin in self.cell(cell).get_groups("pin"):
            for group in pin.get_groups("timing"):
                if not any(group.get_groups(name) for name in TABLES):
                    continue
                relateds = [_text(value).strip('"') for value in group.get_attributes("related_pin")]
                kinds = [_text(value).strip('"') for value in group.get_attributes("timing_type")] or ["combinational"]
                if len(relateds) != 1 or len(kinds) != 1:
                    raise QAError(f"{self.path}: {cell} pin {_name(pin)} has a timing group with "
                                  f"{len(relateds)} related_pin and {len(kinds)} timing_type attributes")
                found.append((_name(pin), relateds[0], kinds[0]))
        return found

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
