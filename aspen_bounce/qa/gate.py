"""The core gate row: the pad-to-p2c tables of every receiving pad read at one core gate's input capacitance, as
OpenSTA reads them, against direct runs with p2c into that gate at transistor level."""

import math
from dataclasses import dataclass

from .. import measure
from ..cells import TABLES, cell as cell_definition
from ..config import ConfigError, kit_root
from ..spice import SpiceError, subcircuits
from .entries import ARC_FLOOR, ARC_PERCENT, Entry
from .library import NS, Library, QAError, _number
from .paths import _text_setting, stdcell_liberty
from .pins import _has_timing, receiver_deck, receiver_point
from .rows import _selected

STDCELL_SPICE = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SUPPLIES = {"vdd": "vdd", "vss": "vss"}

# OpenSTA loads a rising net with each pin's rise_capacitance and a falling one with its fall_capacitance,
# and takes capacitance where a pin has no capacitance of that edge
EDGE_TABLES = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}
CORNER_TOLERANCE = 1e-6


@dataclass(frozen=True)
class Gate:
    name: str
    pin: str
    capacitance: dict
    subcircuit: str
    nodes: tuple

    def load(self, table):
        return next(self.capacitance[edge] for edge, names in EDGE_TABLES.items() if table in names)


# Settings

def read_core_gate(entry, where):
    """Cells, the gate and its input pin, the pad slews in seconds, and the stdcell Liberty of each corner."""
    cells = entry.get("cells")
    if not isinstance(cells, list) or not cells or not all(isinstance(name, str) and name for name in cells):
        raise QAError(f"{where} cells must list cell names")
    slews = entry.get("slews")
    if (not isinstance(slews, list) or not slews
            or not all(isinstance(slew, (int, float)) and not isinstance(slew, bool) and math.isfinite(slew)
                       and slew > 0 for slew in slews)):
        raise QAError(f"{where} slews must list positive pad slews in ns")
    if len(set(slews)) != len(slews):
        raise QAError(f"{where} slews lists a slew twice")
    libraries = entry.get("stdcell")
    if (not isinstance(libraries, dict) or not libraries
            or not all(isinstance(name, str) and name for name in libraries.values())):
        raise QAError(f"{where} stdcell must name an sg13g2_stdcell Liberty for each corner")
    return {"cells": cells, "gate": _text_setting(entry, "gate", where), "pin": _text_setting(entry, "pin", where),
            "slews": [slew * NS for slew in slews], "stdcell": dict(libraries)}


# The gate

def gate_capacitance(library, gate, pin, corner):
    """Farads of the gate's input pin for each edge, from a stdcell Liberty that must be of the corner's vdd
    and temperature."""
    for key, wanted in (("nom_voltage", corner.vdd), ("nom_temperature", corner.temp)):
        found = _number(library._one(library.group, key, "library"), f"{library.path} {key}")
        if not math.isclose(found, wanted, rel_tol=CORNER_TOLERANCE, abs_tol=CORNER_TOLERANCE):
            raise QAError(f"{library.path.name} has {key} {found:g}, not corner {corner.name}'s {wanted:g}")
    if library.text(gate, pin, "direction") != "input":
        raise QAError(f"{library.path.name}: {gate} pin {pin} is not an input")
    group = library.pin(gate, pin)
    found = {}
    for edge in EDGE_TABLES:
        key = f"{edge}_capacitance" if group.get_attributes(f"{edge}_capacitance") else "capacitance"
        value = _number(library._one(group, key, f"{gate} pin {pin}"), f"{gate} pin {pin} {key}") * library.farad
        if value <= 0:
            raise QAError(f"{library.path.name}: {gate} pin {pin} {key} {value:.4g} F is not positive")
        found[edge] = value
    return found


def gate_nodes(ports, library, gate, pin):
    """The instance's nodes in the subcircuit's port order: pin on p2c, the supplies on the core rails and each
    output on a node of its own. Any other input would float, so it is refused."""
    nodes = []
    for port in ports:
        if port.lower() in SUPPLIES:
            nodes.append(SUPPLIES[port.lower()])
        elif port == pin:
            nodes.append("p2c")
        elif library.has_pin(gate, port) and library.text(gate, port, "direction") == "output":
            nodes.append(f"gate_{port.lower()}")
        else:
            raise QAError(f"{gate} port {port} is neither {pin}, a supply nor an output in {library.path.name}")
    if "p2c" not in nodes:
        raise QAError(f"{gate} has no port {pin}")
    return tuple(nodes)


def subcircuit_ports(text, name):
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            return words[2:]
    raise QAError(f"the kit's sg13g2_stdcell SPICE has no subcircuit {name}")


def read_gate(setting, corner, spice_text=None):
    """The gate of the corner: its pin capacitance from the corner's stdcell Liberty and its kit subcircuit."""
    name = setting["stdcell"].get(corner.name)
    if name is None:
        raise QAError(f"[core_gate] stdcell names no sg13g2_stdcell Liberty for corner {corner.name}")
    library = Library(stdcell_liberty(name))
    capacitance = gate_capacitance(library, setting["gate"], setting["pin"], corner)
    if spice_text is None:
        try:
            spice_text = (kit_root() / STDCELL_SPICE).read_text()
        except (ConfigError, OSError) as error:
            raise QAError(f"can't read the kit's sg13g2_stdcell SPICE: {error}") from None
    try:
        block = subcircuits(spice_text, [setting["gate"]])
    except SpiceError as error:
        raise QAError(f"{setting['gate']}: {error}") from None
    nodes = gate_nodes(subcircuit_ports(spice_text, setting["gate"]), library, setting["gate"], setting["pin"])
    return Gate(setting["gate"], setting["pin"], capacitance, block, nodes)


# The row

def receiving_cells(library, configured):
    return _selected(library, configured, lambda name: library.has_pin(name, "p2c")
                     and _has_timing(library, name, "p2c", "pad", "combinational"))


def gate_entries(cell, tables, gate, direct):
    """One entry per table and slew; each table is read at the capacitance of its own edge."""
    entries = []
    for slew, values in direct.items():
        for name, table in tables.items():
            load = gate.load(name)
            condition = f"p2c into {gate.name} {gate.pin}"
            if load < table.loads[0]:
                condition += ", read below the load index"
            truth = values[name]
            entries.append(Entry(cell, name, table.lookup(slew, load), truth,
                                 measure.bound(truth, ARC_PERCENT, ARC_FLOOR), slew, load, condition))
    return entries


def check_core_gate(library, setting, corner, netlist_text, runner, gate=None):
    gate = gate or read_gate(setting, corner)
    entries = []
    for name in receiving_cells(library, setting["cells"]):
        cell = cell_definition(name)
        tables = {table: library.table(name, "p2c", "pad", "combinational", table) for table in TABLES}
        for slew in setting["slews"]:
            for table in tables.values():
                if not table.slews[0] <= slew <= table.slews[-1]:
                    raise QAError(f"{name} pad-to-p2c slew {slew / NS:.4g} ns lies outside the slew index "
                                  f"({table.slews[0] / NS:.4g} to {table.slews[-1] / NS:.4g} ns)")
        decks = [receiver_deck(cell, corner, netlist_text, slew, None,
                               f"qa/{corner.name}/core_gate/{name}/{slew / NS:.4g}ns", gate=gate)
                 for slew in setting["slews"]]
        results = runner.run(decks, label=f"{corner.name} qa core gate {name}")
        direct = {slew: receiver_point(values, corner, deck.name)
                  for slew, deck, values in zip(setting["slews"], decks, results)}
        entries += gate_entries(name, tables, gate, direct)
    return entries
