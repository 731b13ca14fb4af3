import re
import subprocess
from dataclasses import replace
from pathlib import Path

import pytest

from aspen_bounce import measure
from aspen_bounce.cells import CELLS, TABLES
from aspen_bounce.config import Corner, read_corners
from aspen_bounce.qa.gate import (Gate, check_core_gate, gate_capacitance, gate_entries, gate_nodes, read_core_gate,
                                  read_gate, subcircuit_ports)
from aspen_bounce.qa.entries import Outcome
from aspen_bounce.qa.library import Library, QAError
from aspen_bounce.qa.pins import receiver_deck, receiver_point
from aspen_bounce.qa.points import read_points
from aspen_bounce.qa.report import line
from aspen_bounce.spice import Deck, Runner, subcircuits
from fakes import CannedRunner
from tolerance import close

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases" / "qa"
STDCELL = CASES / "gate_stdcell.lib"
SPICE = (CASES / "gate_stdcell.spice").read_text()
UNSEEN = CASES / "unseen.lib"
NETLIST = (ROOT / "netlist" / "sg13g2_io.sp").read_text()
NS, PS, PF, FF = 1e-9, 1e-12, 1e-12, 1e-15
TYP = Corner("typ", "tt", 1.2, 3.3, 25.0, "sg13g2_io_typ_1p2V_3p3V_25C")
IN = "sg13g2_IOPadIn"


# OpenSTA's lookup

def sta_values(points):
    """OpenSTA's cell_rise of the lookup test library at each (slew ns, load pF)."""
    script = ["read_liberty lookup.lib", "read_verilog lookup.v", "link_design top"]
    for slew, load in points:
        script += [f"set_input_transition {slew} [get_ports a]", f"set_load {load} [get_ports y]",
                   "report_dcalc -from u1/A -to u1/Y -digits 6"]
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit"], input="\n".join(script + ["exit"]) + "\n",
                            capture_output=True, text=True, cwd=CASES, timeout=120)
    assert result.returncode == 0, result.stderr
    # Each report holds the rise delay, rise slew, fall delay and fall slew in that order
    found = [float(value) for value in re.findall(r"^Table value = (\S+)$", result.stdout, re.M)]
    assert len(found) == 4 * len(points), result.stdout
    return found[::4]


def test_lookup_agrees_with_opensta_inside_and_beyond_the_index():
    points = [(3.0, 0.004), (0.5, 0.012), (5.0, 0.05), (3.0, 0.03)]
    table = Library(CASES / "lookup.lib").table("stretch", "Y", "A", "combinational", "cell_rise")
    ours = [table.lookup(slew * NS, load * PF) / NS for slew, load in points]
    assert sta_values(points) == [close(value, rel=1e-6) for value in ours]
    assert ours[:3] == [close(3.2), close(-0.3), close(17.0)]


# The gate's capacitance

def test_each_edge_takes_its_own_capacitance_in_the_library_unit():
    found = gate_capacitance(Library(STDCELL), "gate_buf", "A", TYP)
    assert found == {"rise": close(2.3 * FF), "fall": close(4.1 * FF)}


def test_a_pin_without_edge_capacitances_takes_capacitance():
    assert gate_capacitance(Library(STDCELL), "gate_plain", "A", TYP) == {"rise": close(1.7 * FF),
                                                                          "fall": close(1.7 * FF)}


@pytest.mark.parametrize("gate, pin, message", [
    ("gate_bare", "A", "0 capacitance attributes"),
    ("gate_garbled", "A", "not a number"),
    ("gate_buf", "X", "not an input"),
    ("gate_none", "A", "0 cell groups"),
    ("gate_buf", "Z", "0 pins named Z"),
])
def test_a_gate_pin_that_gives_no_capacitance_fails(gate, pin, message):
    with pytest.raises(QAError, match=message):
        gate_capacitance(Library(STDCELL), gate, pin, TYP)


@pytest.mark.parametrize("change, passes", [
    ({"vdd": 1.2 * (1 + 0.5e-6)}, True), ({"vdd": 1.2 * (1 + 2e-6)}, False), ({"vdd": 1.08}, False),
    ({"temp": 25.00002}, True), ({"temp": 25.00004}, False), ({"temp": 125.0}, False),
])
def test_a_stdcell_library_of_another_voltage_or_temperature_is_refused(change, passes):
    corner = replace(TYP, **change)
    if passes:
        assert gate_capacitance(Library(STDCELL), "gate_buf", "A", corner)["rise"] == close(2.3 * FF)
        return
    with pytest.raises(QAError, match="not corner typ's"):
        gate_capacitance(Library(STDCELL), "gate_buf", "A", corner)


# The gate's instance

def test_the_gate_input_takes_p2c_and_its_output_a_node_of_its_own():
    ports = subcircuit_ports(SPICE, "gate_buf")
    assert ports == ["X", "A", "VDD", "VSS"]
    assert gate_nodes(ports, Library(STDCELL), "gate_buf", "A") == ("gate_x", "p2c", "vdd", "vss")


def test_a_gate_with_another_input_or_no_such_pin_is_refused():
    library = Library(STDCELL)
    with pytest.raises(QAError, match="port B is neither A"):
        gate_nodes(subcircuit_ports(SPICE, "gate_nand"), library, "gate_nand", "A")
    with pytest.raises(QAError, match="no subcircuit gate_plain"):
        subcircuit_ports(SPICE, "gate_plain")


def gate(rise=2.3 * FF, fall=4.1 * FF):
    return Gate("gate_buf", "A", {"rise": rise, "fall": fall}, subcircuits(SPICE, ["gate_buf"]),
                ("gate_x", "p2c", "vdd", "vss"))


def test_the_gate_deck_loads_p2c_with_the_gate_alone():
    text = receiver_deck(CELLS[IN], TYP, NETLIST, 0.36 * NS, None, "x", gate=gate()).text
    assert "Xgate gate_x p2c vdd vss gate_buf" in text
    assert ".subckt gate_buf X A VDD VSS" in text
    assert "Cload" not in text
    assert text.splitlines()[0].endswith("slew 3.6e-10 s, p2c into gate_buf, corner typ")
    plain = receiver_deck(CELLS[IN], TYP, NETLIST, 0.36 * NS, 0.024 * PF, "x").text
    assert "Cload p2c 0 2.4e-14" in plain and "Xgate" not in plain and "gate_buf" not in plain


# Settings

SETTING = {"cells": [IN], "gate": "gate_buf", "pin": "A", "slews": [0.3, 1.0], "stdcell": {"typ": "gate_stdcell"}}


def test_settings_in_si_units():
    found = read_core_gate(SETTING, "qa.toml [core_gate]")
    assert found["slews"] == [close(0.3 * NS), close(1.0 * NS)]
    assert found["stdcell"] == {"typ": "gate_stdcell"}


@pytest.mark.parametrize("key, value, message", [
    ("slews", [], "slews must list"), ("slews", [0.3, -1.0], "slews must list"), ("slews", [True], "slews must list"),
    ("slews", [0.3, 0.3], "twice"), ("gate", "", "gate must be a name"), ("pin", 1, "pin must be a name"),
    ("stdcell", "typ", "stdcell must name"), ("cells", [], "cells must list"),
])
def test_garbled_settings_are_refused(key, value, message):
    with pytest.raises(QAError, match=message):
        read_core_gate(SETTING | {key: value}, "qa.toml [core_gate]")


def test_the_project_settings_name_a_stdcell_library_for_every_corner():
    setting = read_points(ROOT / "config" / "qa.toml")["core_gate"]
    assert set(setting["stdcell"]) == set(read_corners(ROOT / "config" / "corners.toml"))


def test_a_corner_without_a_stdcell_library_fails():
    with pytest.raises(QAError, match="for corner slow"):
        read_gate(read_core_gate(SETTING, "x"), replace(TYP, name="slow"), SPICE)


def test_the_kit_gate_at_typ():
    setting = read_points(ROOT / "config" / "qa.toml")["core_gate"]
    found = read_gate(setting, TYP)
    assert found.capacitance == {"rise": close(0.00229273 * PF), "fall": close(0.00223405 * PF)}
    assert found.nodes == ("gate_x", "p2c", "vdd", "vss")
    assert found.subcircuit.lower().startswith(".subckt sg13g2_buf_1 x a vdd vss")


# The row on a test library

def values_from(shift=0.0, table="cell_rise", wanted=gate()):
    """What the gate decks print if ngspice agreed with the test library at the gate's load, with the written
    value of one table shift times the arc bound above ngspice's."""
    library = Library(UNSEEN)

    def values(deck):
        slew = float(deck.name.split("/")[-1].removesuffix("ns")) * NS
        found = {}
        for name in TABLES:
            found[name] = library.table(IN, "p2c", "pad", "combinational", name).lookup(slew, wanted.load(name))
        # ngspice's value t with written - t = shift * bound(t), by fixed-point steps, which contract by 0.05
        written = found[table]
        for _ in range(60):
            found[table] = written - shift * measure.bound(found[table])
        return found | {"level_start": 0.0, "level_high": TYP.vdd, "level_end": 0.0}
    return values


def row(runner, wanted=gate(), slews=(0.3, 1.0)):
    setting = read_core_gate(SETTING | {"slews": list(slews)}, "x")
    return Outcome("one core gate", check_core_gate(Library(UNSEEN), setting, TYP, NETLIST, runner, gate=wanted))


def test_each_table_is_read_at_its_own_edge_capacitance():
    library = Library(UNSEEN)
    tables = {name: library.table(IN, "p2c", "pad", "combinational", name) for name in TABLES}
    direct = {0.3 * NS: dict.fromkeys(TABLES, 0.1 * NS)}
    entries = {entry.table: entry for entry in gate_entries(IN, tables, gate(), direct)}
    for name in ("cell_rise", "rise_transition"):
        assert entries[name].load == close(2.3 * FF)
        assert entries[name].library == close(tables[name].lookup(0.3 * NS, 2.3 * FF))
    for name in ("cell_fall", "fall_transition"):
        assert entries[name].load == close(4.1 * FF)
        assert entries[name].library == close(tables[name].lookup(0.3 * NS, 4.1 * FF))
        # a swapped edge would read the other capacitance and miss by more than the rounding
        assert tables[name].lookup(0.3 * NS, 2.3 * FF) != close(entries[name].library, rel=1e-3)
    assert all(entry.condition == "p2c into gate_buf A, read below the load index" for entry in entries.values())


def test_a_gate_inside_the_load_index_is_interpolated():
    inside = gate(rise=0.03 * PF, fall=0.05 * PF)
    outcome = row(CannedRunner(values_from(wanted=inside)), wanted=inside)
    assert outcome.passed
    assert {entry.condition for entry in outcome.entries} == {"p2c into gate_buf A"}


@pytest.mark.parametrize("table", TABLES)
@pytest.mark.parametrize("shift, passes", [(0.0, True), (0.99, True), (1.01, False), (-1.01, False)])
def test_a_table_just_past_the_bound_fails_the_row(table, shift, passes):
    runner = CannedRunner(values_from(shift, table))
    outcome = row(runner)
    assert len(runner.decks) == 2 and len(outcome.entries) == 8
    assert outcome.passed == passes
    if not passes:
        assert line(outcome).startswith("qa one core gate: FAIL on values, 8 entries, 2 missed, worst ")
        assert f"at sg13g2_IOPadIn {table} at" in line(outcome)


class NoRunner:
    def run(self, decks, label=""):
        raise AssertionError("no deck may run when a slew lies outside the index")


@pytest.mark.parametrize("slew", [0.05, 3.5])
def test_a_slew_outside_the_slew_index_is_refused_before_any_run(slew):
    with pytest.raises(QAError, match="outside the slew index"):
        row(NoRunner(), slews=(0.3, slew))


def test_a_run_whose_p2c_did_not_settle_fails_the_row():
    def unsettled(deck):
        return values_from()(deck) | {"level_high": 0.9 * TYP.vdd}
    with pytest.raises(measure.MeasureError, match="level_high"):
        row(CannedRunner(unsettled))


# The row's deck against a deck written apart, one ngspice run each

def test_the_gate_deck_agrees_with_the_deck_written_apart(tmp_path):
    wanted = read_gate(read_points(ROOT / "config" / "qa.toml")["core_gate"], TYP)
    deck = receiver_deck(CELLS[IN], TYP, NETLIST, 0.36 * NS, None, "test/core_gate", gate=wanted)
    text = (CASES / "core_gate_check_typ.sp").read_text()
    assert "\n* subcircuits\n" in text
    pasted = text.replace("\n* subcircuits\n", f"\n{subcircuits(NETLIST, [IN])}\n{wanted.subcircuit}\n", 1)
    names = ["rise_delay", "rise_slew", "fall_delay", "fall_slew"]
    runner = Runner(cache_dir=tmp_path / "cache", run_dir=tmp_path / "run", workers=2, log=lambda line: None)
    with runner:
        row_values, apart = runner.run([deck, Deck("test/core_gate_apart", pasted, names)])
    found = receiver_point(row_values, TYP, deck.name)
    for name, other in zip(TABLES, names):
        assert found[name] == close(apart[other], absolute=0.1 * PS), name
    # p2c rises within tens of ps of the pad at this slew and falls half a nanosecond after it
    assert 10 * PS < found["cell_rise"] < 40 * PS and 400 * PS < found["cell_fall"] < 600 * PS
