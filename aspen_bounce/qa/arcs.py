"""The unseen points row: every delay and slew table at fixed off-grid points, and the c2p-to-pad deck."""

import math
from dataclasses import asdict, dataclass

from .. import measure
from ..cells import TABLES, cell as cell_definition
from ..spice import Deck, render, subcircuits
from .entries import Entry, arc_entries
from .library import NS, PF, QAError, _name, _text
from .pins import (DISABLE_EDGES, ENABLE_EDGES, SLEW_SPAN, STEP, TAIL, _point_label, disable_deck, disable_point,
                   driver_settle,
                   enable_deck, enable_point, receiver_deck, receiver_point)
from .rows import _rounded

DRIVER_START = 0.1e-9

DRIVER_NAMES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition",
                "level_start", "level_high", "level_end")

# A point this close to a grid line, relative to it, counts as on the grid
GRID_TOLERANCE = 1e-3

# Which list of [unseen_points] a table takes, by its related pin
GRIDS = {"pad": "pad", "c2p": "core", "c2p_en": "core"}
DELAYS = ("cell_rise", "cell_fall")


# Driver deck and what it prints

def driver_deck(cell, corner, netlist_text, slew, load, label):
    ramp = slew / SLEW_SPAN
    settle = driver_settle(load)
    fall_start = DRIVER_START + ramp + settle
    end = fall_start + ramp + settle
    times = {name: _rounded(time) for name, time in (
        ("rise_start", DRIVER_START), ("rise_end", DRIVER_START + ramp), ("fall_start", fall_start),
        ("fall_end", fall_start + ramp), ("end", end), ("stop", end + TAIL))}
    levels = {name: _rounded(level) for name, level in (
        ("core_half", corner.vdd / 2), ("pad_half", corner.vddio / 2),
        ("pad_low", 0.1 * corner.vddio), ("pad_high", 0.9 * corner.vddio))}
    text = render("qa_driver.sp.j2", cell=cell.name, corner=corner, slew=slew, load=_rounded(load),
                  subcircuits=subcircuits(netlist_text, [cell.name]), enabled="c2p_en" in cell.ports,
                  ports=cell.ports, step=STEP, names=DRIVER_NAMES, **times, **levels)
    return Deck(label, text, list(DRIVER_NAMES))


def driver_point(values, corner, where):
    """cell_rise, rise_transition, cell_fall and fall_transition (seconds) of one driver run."""
    for name, level in (("level_start", 0.0), ("level_high", corner.vddio), ("level_end", 0.0)):
        found = measure.value(values, name, where)
        if abs(found - level) > measure.SETTLED * corner.vddio:
            raise measure.MeasureError(f"{where}: pad at {found:.4g} V where it should sit at {level:.4g} V ({name})")
    found = {name: measure.value(values, name, where) for name in TABLES}
    for name in ("rise_transition", "fall_transition"):
        if found[name] <= 0:
            raise measure.MeasureError(f"{where}: {name} {found[name]:.4g} s is not positive")
    return found


# Timing groups and their entries

@dataclass(frozen=True)
class Group:
    cell: str
    pin: str
    related: str
    kind: str

    @property
    def condition(self):
        return f"{self.kind} {self.related} to {self.pin}"

    @property
    def label(self):
        return f"{self.related}-{self.pin}-{self.kind}"


@dataclass
class ArcEntry(Entry):
    pin: str = None
    related: str = None
    kind: str = None

    def record(self):
        return super().record() | {"pin": self.pin, "related_pin": self.related, "timing_type": self.kind}


def timing_groups(library, cell):
    """Every timing group of the cell that holds delay and slew tables, all four of them."""
    groups = []
    for pin in library.cell(cell).get_groups("pin"):
        for timing in pin.get_groups("timing"):
            relateds = [_text(value).strip('"') for value in timing.get_attributes("related_pin")]
            kinds = [_text(value).strip('"') for value in timing.get_attributes("timing_type")] or ["combinational"]
            held = [name for name in TABLES if timing.get_groups(name)]
            if not held:
                continue
            where = f"{cell} pin {_name(pin)} timing from {', '.join(relateds) or 'no pin'}"
            if len(held) != len(TABLES):
                raise QAError(f"{library.path}: {where} holds {', '.join(held)} but not all of "
                              f"{', '.join(TABLES)}")
            if len(relateds) != 1 or len(kinds) != 1:
                raise QAError(f"{library.path}: {where} has {len(relateds)} related_pin and "
                              f"{len(kinds)} timing_type attributes, not one each")
            groups.append(Group(cell, _name(pin), relateds[0], kinds[0]))
    return groups


def _points_for(group, setting):
    if group.related not in GRIDS:
        raise QAError(f"{group.cell} {group.condition}: no list of [unseen_points] covers related pin {group.related}")
    grid = GRIDS[group.related]
    return setting["cells"].get(group.cell, {}).get(grid) or setting[grid], grid


# Point lists

def _on_grid(value, index):
    return any(math.isclose(value, line, rel_tol=GRID_TOLERANCE, abs_tol=0) for line in index)


def _interval(value, index):
    """The number of the index interval that holds value strictly inside, or None."""
    return next((number for number, (low, high) in enumerate(zip(index, index[1:])) if low < value < high), None)


def _changes_sign(low, high):
    return (low > 0) != (high > 0)


def _text_of(slew, load):
    return f"[{slew / NS:.4g}, {load / PF:.4g}]"


def _span(table, first):
    return (f"{table.slews[first] / NS:.4g} to {table.slews[-1] / NS:.4g} ns, "
            f"{table.loads[first] / PF:.4g} to {table.loads[-1] / PF:.4g} pF")


def refusals(table, points, delay=False):
    """What makes a point list unfit for a table: a point outside the index or on a grid line, no point
    in the last interval of both axes, and for a delay table that changes sign along the slew, no point
    in a slew interval where it does so at that point's load."""
    problems = []
    inside = []
    for slew, load in points:
        where = f"point {_text_of(slew, load)}"
        on = [axis for axis, value, index in (("slew", slew, table.slews), ("load", load, table.loads))
              if _on_grid(value, index)]
        if on:
            problems.append(f"{where} lies on a {' and '.join(on)} grid line")
        elif _interval(slew, table.slews) is None or _interval(load, table.loads) is None:
            problems.append(f"{where} lies outside the index ({_span(table, 0)})")
        else:
            inside.append((slew, load))

    last = (len(table.slews) - 2, len(table.loads) - 2)
    if not any((_interval(slew, table.slews), _interval(load, table.loads)) == last for slew, load in inside):
        problems.append(f"no point lies in the last interval of both axes ({_span(table, -2)})")

    if delay:
        columns = list(zip(*table.values))
        if any(_changes_sign(low, high) for column in columns for low, high in zip(column, column[1:])):
            def in_sign_change(slew, load):
                number = _interval(slew, table.slews)
                return _changes_sign(table.at(table.slews[number], load), table.at(table.slews[number + 1], load))

            if not any(in_sign_change(slew, load) for slew, load in inside):
                problems.append("the values change sign along the slew axis, but no point lies in a slew "
                                "interval where they do so at its load")
    return problems


def check_points(library, setting):
    """Every table of every timing group with its point list, once each list fits every table it is
    applied to; QAError naming each unfit table otherwise."""
    plan, problems = [], []
    for cell in library.cells():
        for group in timing_groups(library, cell):
            points, grid = _points_for(group, setting)
            tables = {name: library.table(cell, group.pin, group.related, group.kind, name) for name in TABLES}
            for name, table in tables.items():
                for problem in refusals(table, points, delay=name in DELAYS):
                    problems.append(f"{cell} {group.condition} {name} ({grid} list): {problem}")
            plan.append((group, tables, points))
    if problems:
        shown = problems[:6] + ([f"and {len(problems) - 6} more"] if len(problems) > 6 else [])
        raise QAError("; ".join(shown))
    if not plan:
        raise QAError(f"{library.path}: no timing group holds delay and slew tables")
    return plan


# The row

def _decks(group, cell, corner, netlist_text, slew, load):
    """(edge, deck, reader) for each run of one point; edge None where one deck holds both edges."""
    label = f"qa/{corner.name}/unseen/{group.cell}/{group.label}"
    point = _point_label(slew, load)
    if group.kind == "combinational" and group.related == "pad" and group.pin == "p2c":
        return [(None, receiver_deck(cell, corner, netlist_text, slew, load, f"{label}/{point}"), receiver_point)]
    if group.kind == "combinational" and group.related == "c2p" and group.pin == "pad":
        return [(None, driver_deck(cell, corner, netlist_text, slew, load, f"{label}/{point}"), driver_point)]
    if group.related == "c2p_en" and group.pin == "pad" and group.kind in ("three_state_enable", "three_state_disable"):
        edges, make_deck, read = ((ENABLE_EDGES, enable_deck, enable_point) if group.kind == "three_state_enable"
                                  else (DISABLE_EDGES, disable_deck, disable_point))
        return [(edge, make_deck(cell, corner, netlist_text, slew, load, edge, f"{label}/{edge}/{point}"),
                 lambda values, corner, where, edge=edge, read=read: read(values, corner, edge, where))
                for edge in edges]
    raise QAError(f"{group.cell} {group.condition}: the QA has no deck for this arc")


def check_unseen_points(library, setting, corner, netlist_text, runner):
    plan = check_points(library, setting)

    runs = []
    for group, tables, points in plan:
        cell = cell_definition(group.cell)
        for point in points:
            runs += [(group, point, deck, read) for _, deck, read in _decks(group, cell, corner, netlist_text, *point)]
    results = runner.run([deck for _, _, deck, _ in runs], label=f"{corner.name} qa unseen points")

    direct = {}
    for (group, point, deck, read), values in zip(runs, results):
        direct.setdefault(group, {}).setdefault(point, {}).update(read(values, corner, deck.name))

    entries = []
    for group, tables, points in plan:
        for entry in arc_entries(group.cell, tables, direct[group], points):
            entries.append(ArcEntry(**asdict(entry) | {"condition": group.condition, "pin": group.pin,
                                                       "related": group.related, "kind": group.kind}))
    return entries
