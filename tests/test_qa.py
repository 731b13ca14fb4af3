import json
import math
from pathlib import Path

import pytest

from aspen_bounce import measure
from aspen_bounce.cells import CELLS, TABLES, Cell, Pin
from aspen_bounce.config import Corner, read_corners
from aspen_bounce.qa import CHECKS, arcs, gate, noise, paths, pins, run_checks
from aspen_bounce.qa.__main__ import main
from aspen_bounce.qa.entries import Entry, Outcome, arc_entries
from aspen_bounce.qa.library import Library, QAError, Table
from aspen_bounce.qa.pins import (
    DISABLE_EDGES, ENABLE_EDGES, PULLS, VECTORS, _point_label, _run_name, bidirectional_cells, capacitance_cells,
    capacitance_deck, capacitance_entry, check_bidirectional, check_disable, check_logic, disable_cells, enable_cells,
    disable_deck, disable_point, enable_deck, enable_point, evaluate, logic_deck, logic_entries,
    receiver_deck, receiver_point, small_signal_capacitance)
from aspen_bounce.qa.points import read_points
from aspen_bounce.qa.report import line
from aspen_bounce.spice import Runner
from fakes import CannedRunner
from tolerance import close

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases" / "qa"
PADS = CASES / "pads.lib"
NETLIST = (ROOT / "netlist" / "sg13g2_io.sp").read_text()
NS, PS, PF = 1e-9, 1e-12, 1e-12
TYP = Corner("typ", "tt", 1.2, 3.3, 25.0, "sg13g2_io_typ_1p2V_3p3V_25C")

TRI = "sg13g2_IOPadTriOut16mA"
INOUT = "sg13g2_IOPadInOut30mA"
PAD_PORTS = ("c2p", "c2p_en", "iovdd", "iovss", "p2c", "pad", "vdd", "vss")


@pytest.fixture
def runner(tmp_path):
    return Runner(cache_dir=tmp_path / "cache", run_dir=tmp_path / "run", workers=2, log=lambda line: None)


def edited(tmp_path, old, new, source=PADS):
    text = source.read_text()
    assert old in text
    path = tmp_path / "edited.lib"
    path.write_text(text.replace(old, new, 1))
    return Library(path)


class NoRunner:
    def run(self, decks, label=""):
        raise AssertionError("no deck may run when the library is unusable or the row can't run")


# Bounds

@pytest.mark.parametrize("factor, passes", [(1.051, False), (0.949, False), (1.049, True), (0.951, True)])
def test_capacitance_bound_in_both_directions(factor, passes):
    entry = capacitance_entry(INOUT, 0.19 * PF * factor, 0.19 * PF)
    assert entry.passed is passes


@pytest.mark.parametrize("truth, offset, passes", [
    (1 * NS, 0.051 * NS, False), (1 * NS, -0.051 * NS, False),
    (1 * NS, 0.049 * NS, True), (1 * NS, -0.049 * NS, True),
    (-100 * PS, 5.1 * PS, False), (-100 * PS, -5.1 * PS, False), (-100 * PS, 4.9 * PS, True),
    (10 * PS, 2.1 * PS, False), (10 * PS, -2.1 * PS, False), (10 * PS, 1.9 * PS, True), (10 * PS, -1.9 * PS, True),
])
def test_arc_bound_in_both_directions(truth, offset, passes):
    flat = Table([0.1 * NS, 0.3 * NS], [1 * PF, 3 * PF], [[truth + offset] * 2] * 2)
    point = (0.2 * NS, 2 * PF)
    [entry] = arc_entries(TRI, {"cell_rise": flat}, {point: {"cell_rise": truth}}, [point])
    assert entry.passed is passes


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_entry_in_either_order(order):
    entries = [Entry(TRI, "cell_rise", 1.03 * NS, 1 * NS, 50 * PS, 0.1 * NS, 1 * PF),
               Entry(INOUT, "cell_fall", 2.09 * NS, 2 * NS, 100 * PS, 0.3 * NS, 3 * PF)]
    outcome = Outcome("disable arcs", [entries[index] for index in order])
    assert outcome.worst is entries[1]
    assert outcome.passed
    assert f"{INOUT} cell_fall at 0.3 ns, 3 pF" in line(outcome)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_one_missed_entry_fails_the_check_in_either_order(order):
    entries = [capacitance_entry(TRI, 0.14 * PF, 0.14 * PF),
               capacitance_entry(INOUT, 0.21 * PF, 0.19 * PF)]
    outcome = Outcome("pad capacitance", [entries[index] for index in order])
    assert outcome.worst is entries[1]
    assert not outcome.passed
    assert line(outcome).startswith("qa pad capacitance: FAIL on values, 2 entries, 1 missed, worst +10.53%")


# Library reading

def test_tables_follow_index_1_and_units_convert(tmp_path):
    library = Library(PADS)
    table = library.table(TRI, "pad", "c2p_en", "three_state_disable", "cell_rise")
    # Rows follow the slew: 1 and 3 ns at 1 pF, 2 and 4 ns at 3 pF
    assert table.at(0.2 * NS, 2.5 * PF) == close(2.75 * NS, rel=1e-12)
    assert table.at(0.3 * NS, 1 * PF) == close(3 * NS, rel=1e-12)
    assert library.capacitance(INOUT, "pad") == close(0.2 * PF, rel=1e-12)

    femto = edited(tmp_path, 'time_unit : "1ns";\n  capacitive_load_unit (1, pf);',
                   'time_unit : "1ps";\n  capacitive_load_unit (1, ff);')
    assert femto.capacitance(INOUT, "pad") == close(0.2e-15, rel=1e-12)
    table = femto.table(TRI, "pad", "c2p_en", "three_state_disable", "cell_rise")
    assert table.slews == close([0.1 * PS, 0.3 * PS], rel=1e-12)
    assert table.values[1] == close([3 * PS, 4 * PS], rel=1e-12)


def test_point_on_the_table_edge_after_unit_scaling():
    table = Table([0.1 * NS, 3.5 * NS], [0.024 * PF, 0.24 * PF], [[1.0, 2.0], [3.0, 4.0]])
    assert table.at(3500 * PS, 240e-3 * PF) == 4.0
    with pytest.raises(measure.MeasureError, match="outside"):
        table.at(3.6 * NS, 0.1 * PF)


def test_enable_row_takes_inout_pads_only(tmp_path):
    library = edited(tmp_path, "direction : inout;", "direction : output;")
    assert enable_cells(library, []) == []
    assert disable_cells(library, []) == [TRI, INOUT]


def test_cells_found_by_three_state_or_inout():
    library = Library(PADS)
    assert capacitance_cells(library, []) == [TRI, INOUT]
    assert disable_cells(library, [INOUT]) == [INOUT, TRI]
    # IOPadIn drives p2c from an input pad, and the enable row leaves the output pads to signoff
    assert enable_cells(library, []) == [INOUT]
    assert bidirectional_cells(library, []) == [INOUT]
    assert bidirectional_cells(library, [INOUT]) == [INOUT]


@pytest.mark.parametrize("old, new, message", [
    ("pin (pad) {\n      direction : inout;", "pin (pod) {\n      direction : inout;", "0 pins named pad"),
    ("capacitance : 0.2;", "capacitance : 0.2x;", "'0.2x' is not a number"),
    ("capacitance : 0.2;", "capacitance : nan;", "not a finite number"),
    ("capacitance : 0.2;", "", "0 capacitance attributes"),
    ('"0.4, 0.44"', '"0.4, 0,44"', "5 values for 2 x 2"),
    ('"0.4, 0.44"', '"0.4, 0.4.4"', "'0.4.4' is not a number"),
    ("cell (sg13g2_IOPadInOut30mA)", "cell (sg13g2_IOPadInOut16mA)", "0 cell groups named sg13g2_IOPadInOut30mA"),
])
def test_garbled_or_missing_library_input_fails(tmp_path, old, new, message):
    library = edited(tmp_path, old, new)

    def read():
        library.capacitance(INOUT, "pad")
        library.table(INOUT, "p2c", "pad", "combinational", "cell_fall")

    with pytest.raises(QAError, match=message):
        read()


def test_missing_table_and_swapped_template_fail(tmp_path):
    library = edited(tmp_path, "fall_transition (delay_2x2) {\n          index_1 (\"0.1, 0.3\");\n"
                     "          index_2 (\"1, 3\");\n          values (\"0.9, 1.1\", \"0.9, 1.1\");\n        }", "")
    with pytest.raises(QAError, match="0 tables"):
        library.table(TRI, "pad", "c2p_en", "three_state_disable", "fall_transition")
    library = edited(tmp_path, "variable_1 : input_net_transition;\n    variable_2 : total_output_net_capacitance;",
                     "variable_1 : total_output_net_capacitance;\n    variable_2 : input_net_transition;")
    with pytest.raises(QAError, match="runs over total_output_net_capacitance"):
        library.table(TRI, "pad", "c2p_en", "three_state_disable", "cell_rise")


@pytest.mark.parametrize("text, message", [
    ('library (x) {\n  time_unit : "1ns"\n  cell (a { }\n', "Error on line"),
    ("library (x) {\n  capacitive_load_unit (1, pf);\n}\n", "0 time_unit attributes"),
    ('library (x) {\n  time_unit : "1ns";\n  capacitive_load_unit (1, nf);\n}\n', "capacitive_load_unit"),
])
def test_unparsed_library_or_units_fail(tmp_path, text, message):
    path = tmp_path / "bad.lib"
    path.write_text(text)
    with pytest.raises(QAError, match=message):
        Library(path)


def test_unusable_library_fails_every_check(tmp_path):
    points = read_points(ROOT / "config" / "qa.toml")
    outcomes = run_checks(tmp_path / "none.lib", TYP, points, NETLIST, NoRunner(), out_dir=tmp_path)
    assert [outcome.name for outcome in outcomes] == list(CHECKS)
    assert all(not outcome.passed and "can't read" in outcome.problem for outcome in outcomes)
    assert line(outcomes[0]).startswith("qa kit median: FAIL, can't run: ")
    assert line(outcomes[1]).startswith("qa pad capacitance: FAIL, can't run: ")


def test_missing_cell_fails_its_checks_before_any_run():
    # The test library has no three_state_disable on a cell named in the setting
    library = Library(PADS)
    setting = {"cells": ["sg13g2_IOPadIn"], "points": [(0.2 * NS, 2 * PF)]}
    with pytest.raises(QAError, match="0 three_state_disable timing groups"):
        check_disable(library, setting, TYP, NETLIST, NoRunner())
    setting = {"cells": [INOUT], "points": [(0.5 * NS, 0.04 * PF)]}
    with pytest.raises(measure.MeasureError, match="outside index_1"):
        check_bidirectional(library, setting, TYP, NETLIST, NoRunner())


def test_main_exits_non_zero_without_a_library(tmp_path, capsys):
    status = main(["--lib", str(tmp_path / "none.lib"), "--out", str(tmp_path / "qa"),
                      "--corners", str(ROOT / "config" / "corners.toml"), "--points", str(ROOT / "config" / "qa.toml"),
                      "--netlist", str(ROOT / "netlist" / "sg13g2_io.sp"),
                      "--cache", str(tmp_path / "cache"), "--runs", str(tmp_path / "run")])
    assert status == 1
    printed = capsys.readouterr().out.splitlines()
    assert len(printed) == len(CHECKS) + 1
    assert printed[-1].startswith("qa: histograms: FAIL, can't draw: ")
    record = json.loads((tmp_path / "qa" / "entries.json").read_text())
    assert [check["pass"] for check in record["checks"]] == [False] * len(CHECKS)
    assert "could not run" in (tmp_path / "qa" / "summary.md").read_text()


# Checks on printed values

# The noise rows are tested in test_qa_noise.py, so POINTS leaves their sections out
POINTS = {"capacitance": {"cells": [TRI, INOUT], "points": []},
          "bidirectional": {"cells": [INOUT], "points": [(0.1 * NS, 0.02 * PF), (0.25 * NS, 0.05 * PF)]},
          "disable": {"cells": [TRI, INOUT], "points": [(0.2 * NS, 2 * PF), (0.3 * NS, 3 * PF)]},
          "enable": {"cells": [INOUT], "points": [(0.1 * NS, 1 * PF), (0.2 * NS, 2.5 * PF)]},
          "logic": {"cells": [TRI], "points": []}}


def logic_levels(vector, pull):
    """The pad of a c2p / c2p_en' cell at one operating point, exactly on its rail."""
    c2p, c2p_en = vector
    if not c2p_en:
        return TYP.vddio if pull == "high" else 0.0
    return TYP.vddio * c2p


def exact(deck):
    """What each deck would print if ngspice agreed with the test library exactly."""
    library = Library(PADS)
    if "/capacitance/" in deck.name:
        return {name: 0.15 * PF if TRI in deck.name else 0.2 * PF for name in deck.expected}
    if "/logic/" in deck.name:
        return {_run_name(vector, pull): logic_levels(vector, pull) for vector in VECTORS for pull in PULLS}
    slew, load = (float(part[:-2]) for part in deck.name.rsplit("/", 1)[1].split("_"))
    if "/bidirectional/" in deck.name:
        values = {table: library.table(INOUT, "p2c", "pad", "combinational", table).at(slew * NS, load * PF)
                  for table in TABLES}
        return values | {"level_start": 0.0, "level_high": TYP.vdd, "level_end": 0.0}
    cell = TRI if TRI in deck.name else INOUT
    edge = "rise" if "/rise/" in deck.name else "fall"
    if "/enable/" in deck.name:
        delay, transition = (library.table(cell, "pad", "c2p_en", "three_state_enable", table).at(slew * NS, load * PF)
                             for table in ENABLE_EDGES[edge]["tables"])
        start, end = (0.0, TYP.vddio) if edge == "rise" else (TYP.vddio, 0.0)
        return {"pad_start": start, "pad_end": end, "delay": delay, "transition": transition}
    delay, transition = (library.table(cell, "pad", "c2p_en", "three_state_disable", table).at(slew * NS, load * PF)
                         for table in DISABLE_EDGES[edge]["tables"])
    rail = 0.0 if edge == "rise" else TYP.vddio
    return {"held": 0.98e-3, "pad_held": rail + (0.05 if edge == "rise" else -0.05),
            "delay": delay, "transition": transition}


PAD_ROWS = ("pad capacitance", "bidirectional input", "disable arcs", "enable arcs", "three-state logic")


def pad_rows(path, runner, out_dir):
    found = {outcome.name: outcome for outcome in run_checks(path, TYP, POINTS, NETLIST, runner, out_dir=out_dir)}
    return [found[name] for name in PAD_ROWS]


def test_the_pad_capacitance_bench_loads_p2c_with_the_kit_least_load(tmp_path):
    # The test library's p2c tables start at 0.02 pF, the kit's at 0.024 pF
    runner = CannedRunner(exact)
    pad_rows(PADS, runner, tmp_path)
    decks = {deck.name.split("/")[-1]: deck.text for deck in runner.decks if "/capacitance/" in deck.name}
    assert "Cload_p2c p2c 0 2.4e-14" in decks[INOUT]
    assert "Cload_p2c" not in decks[TRI]


def test_checks_on_exact_values_pass(tmp_path):
    runner = CannedRunner(exact)
    outcomes = pad_rows(PADS, runner, tmp_path)
    assert [outcome.passed for outcome in outcomes] == [True] * 5
    assert [len(outcome.entries) for outcome in outcomes] == [2, 8, 16, 8, 16]
    assert len(runner.decks) == 2 + 2 + 8 + 4 + 2
    assert all(abs(entry.share) < 1e-9 for outcome in outcomes for entry in outcome.entries)


# ngspice printing a value 1 / (1 + x) of the library's puts the library x above ngspice
@pytest.mark.parametrize("excess, passes", [(0.051, False), (-0.051, False), (0.049, True), (-0.049, True)])
@pytest.mark.parametrize("check, deck_part, name", [
    (1, "/bidirectional/", "cell_fall"),
    (2, "/disable/", "delay"),
    (3, "/enable/", "delay"),
    (3, "/enable/", "transition"),
])
def test_checks_just_past_the_bound(check, deck_part, name, excess, passes, tmp_path):
    def shifted(deck):
        values = exact(deck)
        if deck_part in deck.name:
            values[name] /= 1 + excess
        return values

    outcome = pad_rows(PADS, CannedRunner(shifted), tmp_path)[check]
    assert outcome.problem is None
    assert outcome.passed is passes
    assert outcome.worst.share == close(abs(excess) / 0.05, rel=1e-6)


def test_one_printed_value_missing_fails_its_check(tmp_path):
    def missing(deck):
        values = exact(deck)
        values.pop("delay", None)
        return values

    outcomes = pad_rows(PADS, CannedRunner(missing), tmp_path)
    assert [outcome.passed for outcome in outcomes] == [True, True, False, False, True]
    assert "no value delay" in outcomes[2].problem
    assert "no value delay" in outcomes[3].problem


@pytest.mark.parametrize("name, level", [("level_start", 0.025), ("level_high", 1.17), ("level_end", 0.025)])
def test_receiver_not_settled_fails(name, level):
    values = {"cell_rise": -0.1 * NS, "rise_transition": 0.1 * NS, "cell_fall": 0.3 * NS, "fall_transition": 0.1 * NS,
              "level_start": 0.0, "level_high": 1.2, "level_end": 0.0}
    receiver_point(values, TYP, "test")
    with pytest.raises(measure.MeasureError, match=name):
        receiver_point(values | {name: level}, TYP, "test")
    del values[name]
    with pytest.raises(measure.MeasureError, match=f"no value {name}"):
        receiver_point(values, TYP, "test")


def test_disable_needs_a_held_pad_and_current():
    values = {"held": 0.98e-3, "pad_held": 0.05, "delay": 1.0 * NS, "transition": 0.4 * NS}
    assert disable_point(values, TYP, "rise", "test") == {"cell_rise": 1.0 * NS, "rise_transition": 0.4 * NS}
    with pytest.raises(measure.MeasureError, match="not held near 0"):
        disable_point(values | {"pad_held": 0.34}, TYP, "rise", "test")
    with pytest.raises(measure.MeasureError, match="not held near 3.3"):
        disable_point(values, TYP, "fall", "test")
    with pytest.raises(measure.MeasureError, match="not positive"):
        disable_point(values | {"held": 0.0}, TYP, "rise", "test")
    with pytest.raises(measure.MeasureError, match="no value pad_held"):
        disable_point({"held": 0.98e-3, "delay": 1.0 * NS, "transition": 0.4 * NS}, TYP, "rise", "test")


def test_small_signal_capacitance_must_be_printed_and_positive():
    values = {f"pad_capacitance_{index}": 1e-13 for index in range(17)}
    assert small_signal_capacitance(values, "test") == close(1e-13, rel=1e-12)
    with pytest.raises(measure.MeasureError, match="no value pad_capacitance_5"):
        small_signal_capacitance({name: value for name, value in values.items() if name != "pad_capacitance_5"},
                                 "test")
    with pytest.raises(measure.MeasureError, match="level 16 of 17 is not positive"):
        small_signal_capacitance(values | {"pad_capacitance_16": -1e-13}, "test")


def test_simpson_mean_of_a_ramp_and_a_square_in_both_orders():
    # A ramp from 1 to 3 has mean 2, and 1 + x^2 over x from 0 to 1 has mean 4/3, exactly by Simpson
    ramp = [1 + 2 * index / 4 for index in range(5)]
    square = [1 + (index / 8) ** 2 for index in range(9)]
    for samples, mean in ((ramp, 2.0), (square, 4 / 3)):
        assert pins.simpson_mean(samples) == close(mean, rel=1e-12)
        assert pins.simpson_mean(samples[::-1]) == close(mean, rel=1e-12)
    for count in (1, 2, 4):
        with pytest.raises(ValueError, match="odd count"):
            pins.simpson_mean([1.0] * count)


def test_disable_decks_run_past_the_corners_window():
    # 1 ns start, 0.125 ns ramp, then the window (3 ns, 8 ns at slow) and 1 ns more
    corners = read_corners(ROOT / "config/corners.toml", ["typ", "slow"])
    cell = CELLS[TRI]
    stops = {name: disable_deck(cell, corner, NETLIST, 0.1 * NS, 1 * PF, "rise", f"test/{name}").text
             for name, corner in corners.items()}
    assert "tran 5e-12 5.125e-09\n" in stops["typ"]
    assert "tran 5e-12 1.0125e-08\n" in stops["slow"]


def test_disable_decks_follow_the_liberty_edges():
    cell = CELLS[TRI]
    rise = disable_deck(cell, TYP, NETLIST, 0.1 * NS, 1 * PF, "rise", "test/rise").text
    fall = disable_deck(cell, TYP, NETLIST, 0.1 * NS, 1 * PF, "fall", "test/fall").text
    assert f"@n.xdut.{cell.drivers['nmos'][0]}[ids]" in rise and "Vc2p c2p 0 0\n" in rise
    assert "Vpull pull 0 3.3\n" in rise
    assert f"@n.xdut.{cell.drivers['pmos'][0]}[ids]" in fall and "Vc2p c2p 0 1.2\n" in fall
    assert "Vpull pull 0 0\n" in fall
    assert "Rpull pad pull 3300" in rise


def test_disable_deck_runs_its_tail_past_the_edge():
    # c2p_en falls from 1 ns over 0.1 / 0.8 = 0.125 ns, and the run goes on 4 ns after that
    text = disable_deck(CELLS[TRI], TYP, NETLIST, 0.1 * NS, 1 * PF, "rise", "test/rise").text
    assert "PWL(0 1.2 1e-09 1.2 1.125e-09 0)" in text
    assert "tran 5e-12 5.125e-09\n" in text


# Hand calculations in ngspice

def test_small_signal_deck_on_one_picofarad(runner):
    cell = Cell("one_picofarad", ports=("pad", "vss"), pins=(Pin("pad", "input", "pad"),), arcs=())
    netlist = ".subckt one_picofarad pad vss\nC1 pad vss 1p\n.ends one_picofarad\n"
    deck = capacitance_deck(cell, TYP, netlist, {}, "test/ac")
    [values] = runner.run([deck])
    assert small_signal_capacitance(values, deck.name) == close(1 * PF, rel=1e-5)


def test_small_signal_deck_on_a_capacitor_that_grows_with_the_level(runner):
    # C(v) = 1 pF (1 + (v / 3.3 V)^2): 1.25 pF at mid-rail, and its mean over the swing 4/3 pF,
    # which is the charge over the swing
    cell = Cell("square_law", ports=("pad", "vss"), pins=(Pin("pad", "input", "pad"),), arcs=())
    netlist = (".subckt square_law pad vss\nC1 pad vss C='1p*(1+(v(pad)/3.3)*(v(pad)/3.3))'\n"
               ".ends square_law\n")
    deck = capacitance_deck(cell, TYP, netlist, {}, "test/ac_square")
    [values] = runner.run([deck])
    assert values["pad_capacitance_8"] == close(1.25 * PF, rel=1e-5)
    assert small_signal_capacitance(values, deck.name) == close(4 / 3 * PF, rel=1e-5)


def test_receiver_deck_on_a_clamped_follower(runner):
    # p2c reaches vdd when the pad is at 40% of vddio, so its 50% point comes at 20% of the pad's
    # ramp R: cell_rise -0.3 R, cell_fall +0.3 R, and both transitions 0.32 R.
    cell = Cell("follower", ports=PAD_PORTS, pins=(), arcs=())
    netlist = (".subckt follower c2p c2p_en iovdd iovss p2c pad vdd vss\n"
               "Bp2c p2c vss V = 1.2 * max(0, min(1, v(pad) / 1.32))\n"
               ".ends follower\n")
    slew = 0.4 * NS
    ramp = slew / 0.8
    deck = receiver_deck(cell, TYP, netlist, slew, 0.024 * PF, "test/receiver")
    [values] = runner.run([deck])
    found = receiver_point(values, TYP, deck.name)
    assert found["cell_rise"] == close(-0.3 * ramp, rel=1e-3)
    assert found["cell_fall"] == close(0.3 * ramp, rel=1e-3)
    assert found["rise_transition"] == close(0.32 * ramp, rel=1e-3)
    assert found["fall_transition"] == close(0.32 * ramp, rel=1e-3)


def test_disable_deck_on_behavioural_drivers(runner):
    # The low-side current follows c2p_en and the high-side one its square, both 1 mA when
    # enabled, so the pull holds the pad at its rail. With R the enable's ramp: rise delay
    # 0.4 R and transition 0.8 R; fall delay (0.5 - sqrt(0.1)) R, transition (sqrt(0.9) - sqrt(0.1)) R.
    cell = Cell("behavioural", ports=PAD_PORTS, pins=(), arcs=(), drivers={"nmos": ("blow",), "pmos": ("bhigh",)},
                pull_current=1e-3)
    netlist = (".subckt behavioural c2p c2p_en iovdd iovss p2c pad vdd vss\n"
               "Blow pad iovss I = 1m * v(c2p_en) / 1.2 * (1 - v(c2p) / 1.2)\n"
               "Bhigh iovdd pad I = 1m * (v(c2p_en) / 1.2) * (v(c2p_en) / 1.2) * v(c2p) / 1.2\n"
               ".ends behavioural\n")
    slew = 0.8 * NS
    ramp = slew / 0.8
    decks = [disable_deck(cell, TYP, netlist, slew, 2 * PF, edge, f"test/disable/{edge}", device="b", parameter="i")
             for edge in ("rise", "fall")]
    found = {}
    for edge, deck, values in zip(("rise", "fall"), decks, runner.run(decks)):
        assert values["held"] == close(1e-3, rel=1e-6)
        found |= disable_point(values, TYP, edge, deck.name)
    assert found["cell_rise"] == close(0.4 * ramp, rel=1e-3)
    assert found["rise_transition"] == close(0.8 * ramp, rel=1e-3)
    assert found["cell_fall"] == close((0.5 - math.sqrt(0.1)) * ramp, rel=1e-3)
    assert found["fall_transition"] == close((math.sqrt(0.9) - math.sqrt(0.1)) * ramp, rel=1e-3)


# Enable arcs

@pytest.mark.parametrize("excesses", [(0.03, 0.045), (0.045, 0.03)])
def test_enable_worst_point_in_either_order(excesses, tmp_path):
    points = POINTS["enable"]["points"]

    def shifted(deck):
        values = exact(deck)
        for point, excess in zip(points, excesses):
            if "/enable/" in deck.name and "/fall/" in deck.name and deck.name.endswith(_point_label(*point)):
                values["delay"] /= 1 + excess
        return values

    outcome = pad_rows(PADS, CannedRunner(shifted), tmp_path)[3]
    assert outcome.passed
    worst = points[excesses.index(0.045)]
    assert (outcome.worst.table, outcome.worst.slew, outcome.worst.load) == ("cell_fall", *worst)
    assert outcome.worst.share == close(0.9, rel=1e-6)


def test_enable_needs_a_held_start_and_a_settled_pad():
    values = {"pad_start": 0.03, "pad_end": 3.28, "delay": 1.5 * NS, "transition": 0.5 * NS}
    assert enable_point(values, TYP, "rise", "test") == {"cell_rise": 1.5 * NS, "rise_transition": 0.5 * NS}
    fall = {"pad_start": 3.28, "pad_end": 0.03, "delay": 1.1 * NS, "transition": 0.4 * NS}
    assert enable_point(fall, TYP, "fall", "test") == {"cell_fall": 1.1 * NS, "fall_transition": 0.4 * NS}
    with pytest.raises(measure.MeasureError, match="pad_start"):
        enable_point(values | {"pad_start": 0.07}, TYP, "rise", "test")
    with pytest.raises(measure.MeasureError, match="pad_end"):
        enable_point(values | {"pad_end": 3.2}, TYP, "rise", "test")
    with pytest.raises(measure.MeasureError, match="pad_start"):
        enable_point(values, TYP, "fall", "test")
    with pytest.raises(measure.MeasureError, match="not positive"):
        enable_point(values | {"transition": -0.5 * NS}, TYP, "rise", "test")
    with pytest.raises(measure.MeasureError, match="no value delay"):
        enable_point({"pad_start": 0.03, "pad_end": 3.28, "transition": 0.5 * NS}, TYP, "rise", "test")


def test_enable_deck_waits_longer_at_heavy_loads():
    cell = CELLS[INOUT]
    light = enable_deck(cell, TYP, NETLIST, 0.1 * NS, 1 * PF, "rise", "test/light").text
    heavy = enable_deck(cell, TYP, NETLIST, 0.1 * NS, 9.1 * PF, "rise", "test/heavy").text
    # 10 ns at 1 pF, and 4 ns plus 2.5 ns a pF at 9.1 pF, after the ramp's end at 0.225 ns
    assert "find v(pad) at=1.0225e-08" in light
    assert "find v(pad) at=2.6975e-08" in heavy


def test_enable_decks_follow_the_liberty_edges():
    cell = CELLS[INOUT]
    rise = enable_deck(cell, TYP, NETLIST, 0.1 * NS, 1 * PF, "rise", "test/rise").text
    fall = enable_deck(cell, TYP, NETLIST, 0.1 * NS, 1 * PF, "fall", "test/fall").text
    assert "Vc2p c2p 0 1.2\n" in rise and "Vheld held 0 0\n" in rise
    assert "targ v(pad) val=1.65 rise=1" in rise and "val=0.33 rise=1 targ v(pad) val=2.97 rise=1" in rise
    assert "Vc2p c2p 0 0\n" in fall and "Vheld held 0 3.3\n" in fall
    assert "targ v(pad) val=1.65 fall=1" in fall and "val=2.97 fall=1 targ v(pad) val=0.33 fall=1" in fall


# Three-state logic

def test_expressions_follow_their_pins():
    for c2p, c2p_en in VECTORS:
        pins = {"c2p": c2p, "c2p_en": c2p_en}
        assert evaluate("c2p", pins, "test") == c2p
        assert evaluate("c2p_en", pins, "test") == c2p_en
        assert evaluate("c2p_en'", pins, "test") == 1 - c2p_en
        assert evaluate("!c2p_en", pins, "test") == 1 - c2p_en
    for expression in ("c2p'", "c2p_en & c2p", "C2P_EN'", ""):
        with pytest.raises(QAError, match="can't evaluate"):
            evaluate(expression, {"c2p": 0, "c2p_en": 0}, "test")


def exact_levels():
    return {_run_name(vector, pull): logic_levels(vector, pull) for vector in VECTORS for pull in PULLS}


# pad_01_high is driven low, pad_11_low driven high, pad_00_low and pad_10_high released to either rail
@pytest.mark.parametrize("name", ["pad_01_high", "pad_11_low", "pad_00_low", "pad_10_high"])
@pytest.mark.parametrize("distance, passes", [(0.101, False), (0.099, True)])
@pytest.mark.parametrize("outward", [False, True])
def test_logic_just_past_the_bound(name, distance, passes, outward):
    values = exact_levels()
    rail = values[name]
    inward = 1 if rail == 0 else -1
    values[name] = rail + (-inward if outward else inward) * distance * TYP.vddio
    outcome = Outcome("three-state logic", logic_entries(TRI, "c2p", "c2p_en'", values, TYP, "test"))
    assert outcome.passed is passes
    assert outcome.worst.library == rail
    assert f"{distance * 100:.2f}% of vddio from the rail" in line(outcome)
    assert sum(not entry.passed for entry in outcome.entries) == (not passes)


@pytest.mark.parametrize("order", [("pad_01_high", "pad_11_low"), ("pad_11_low", "pad_01_high")])
def test_logic_worst_in_either_order(order):
    values = exact_levels()
    values[order[0]] = 0.05 * TYP.vddio if values[order[0]] == 0 else 0.95 * TYP.vddio
    values[order[1]] = 0.08 * TYP.vddio if values[order[1]] == 0 else 0.92 * TYP.vddio
    outcome = Outcome("three-state logic", logic_entries(TRI, "c2p", "c2p_en'", values, TYP, "test"))
    vector, pull = order[1][4:6], order[1][7:]
    assert outcome.passed
    assert outcome.worst.condition.startswith(f"c2p {vector[0]}, c2p_en {vector[1]}, pulled to ")
    assert outcome.worst.condition.endswith("to 3.3 V" if pull == "high" else "to 0 V")
    assert "worst 8.00% of vddio" in line(outcome)


def test_inverted_three_state_fails_the_logic_check(tmp_path):
    path = tmp_path / "inverted.lib"
    path.write_text(PADS.read_text().replace("three_state : \"c2p_en'\";", 'three_state : "c2p_en";'))
    outcome = pad_rows(path, CannedRunner(exact), tmp_path)[4]
    assert outcome.problem is None and not outcome.passed

    # Per cell, the two vectors of each c2p_en level whose pull works against the data
    assert sum(not entry.passed for entry in outcome.entries) == 2 * 4
    assert outcome.worst.share == close(10)


TRI_PAD = '      function : "c2p";\n      three_state : "c2p_en\'";\n      capacitance : 0.15;'


@pytest.mark.parametrize("new, message", [
    ('      function : "c2p";\n      capacitance : 0.15;', "0 three_state attributes"),
    ('      three_state : "c2p_en\'";\n      capacitance : 0.15;', "0 function attributes"),
    ('      function : "c2p";\n      three_state : "c2p_en & c2p";\n      capacitance : 0.15;',
     "can't evaluate 'c2p_en & c2p'"),
    ('      function : "c2p\'";\n      three_state : "c2p_en\'";\n      capacitance : 0.15;', "can't evaluate \"c2p'\""),
])
def test_logic_input_missing_or_garbled_fails_before_any_run(tmp_path, new, message):
    library = edited(tmp_path, TRI_PAD, new)
    # The three-state cell is found by its c2p_en pin even where its pad lost three_state
    with pytest.raises(QAError, match=message):
        check_logic(library, {"cells": [], "points": []}, TYP, NETLIST, NoRunner())
    runner = CannedRunner(exact)
    outcome = pad_rows(library.path, runner, tmp_path)[4]
    assert not outcome.passed
    assert line(outcome).startswith("qa three-state logic: FAIL, can't run: ")
    assert not any("/logic/" in deck.name for deck in runner.decks)


def test_logic_value_missing_fails(tmp_path):
    def missing(deck):
        values = exact(deck)
        values.pop("pad_10_low", None)
        return values

    outcome = pad_rows(PADS, CannedRunner(missing), tmp_path)[4]
    assert not outcome.passed and "no value pad_10_low" in outcome.problem


# Hand calculations in ngspice, three-state

def test_enable_deck_on_a_behavioural_tri_state_driver(runner):
    # Once c2p_en passes 0.6 V the pad is pulled to the data rail through 1 kOhm rising and
    # 2 kOhm falling, so at 1 pF the delay is RC ln 2 and the transition RC ln 9.
    cell = Cell("tri_state", ports=PAD_PORTS, pins=(), arcs=())
    netlist = (".subckt tri_state c2p c2p_en iovdd iovss p2c pad vdd vss\n"
               "Sdrive pad drive c2p_en vss enabled\n"
               "Bdrive drive vss I = (v(drive) - (v(c2p) > 0.6 ? v(iovdd) : v(iovss))) / (v(c2p) > 0.6 ? 1k : 2k)\n"
               ".model enabled sw vt=0.6 vh=0 ron=1m roff=1e12\n"
               ".ends tri_state\n")
    decks = [enable_deck(cell, TYP, netlist, 0.8 * NS, 1 * PF, edge, f"test/enable/{edge}") for edge in ("rise", "fall")]
    found = {}
    for edge, deck, values in zip(("rise", "fall"), decks, runner.run(decks)):
        found |= enable_point(values, TYP, edge, deck.name)
    # The ideal switch closes on a time point of the solver, so each delay may be one step off; at 5 ps
    # both read 1.46 ps short, while the transitions, timed on the RC alone, are exact
    assert found["cell_rise"] == close(1 * NS * math.log(2), absolute=pins.STEP)
    assert found["rise_transition"] == close(1 * NS * math.log(9), rel=2e-3)
    assert found["cell_fall"] == close(2 * NS * math.log(2), absolute=pins.STEP)
    assert found["fall_transition"] == close(2 * NS * math.log(9), rel=2e-3)


RELEASED = (".subckt released c2p c2p_en iovdd iovss p2c pad vdd vss\n"
            "Sdrive pad drive c2p_en vss enabled\n"
            "Bdrive drive vss I = (v(drive) - (v(c2p) > 0.6 ? v(iovdd) : v(iovss))) / 100\n"
            ".model enabled sw vt=0.6 vh=0 ron=1m roff=1e12\n"
            ".ends released\n")
STILL_DRIVEN = (".subckt still_driven c2p c2p_en iovdd iovss p2c pad vdd vss\n"
                "Bdrive pad vss I = (v(pad) - (v(c2p) > 0.6 ? v(iovdd) : v(iovss))) / 100\n"
                ".ends still_driven\n")


def test_logic_deck_on_behavioural_cells(runner):
    released, driven = (Cell(name, ports=PAD_PORTS, pins=(), arcs=()) for name in ("released", "still_driven"))
    decks = [logic_deck(released, TYP, RELEASED, "test/logic/released"),
             logic_deck(driven, TYP, STILL_DRIVEN, "test/logic/still_driven")]
    found = [Outcome("three-state logic", logic_entries(deck.name, "c2p", "c2p_en'", values, TYP, deck.name))
             for deck, values in zip(decks, runner.run(decks))]

    # 100 Ohm against the 35 kOhm pull leaves a driven pad 0.28% of vddio off its rail
    assert found[0].passed
    assert found[0].worst.share * 10 == close(100 / 35.1e3 * 100, rel=1e-3)

    # Released with the pull against the data: c2p 0 pulled high, c2p 1 pulled low
    assert not found[1].passed
    missed = [entry.condition for entry in found[1].entries if not entry.passed]
    assert missed == ["c2p 0, c2p_en 0, pulled to 3.3 V", "c2p 1, c2p_en 0, pulled to 0 V"]


def test_a_check_that_compared_nothing_fails(monkeypatch, tmp_path):
    assert not Outcome("pad capacitance").passed
    # run_checks looks each check up in its row's module
    for module, check in ((pins, "check_capacitance"), (pins, "check_bidirectional"), (pins, "check_disable"),
                          (pins, "check_enable"), (pins, "check_logic"), (gate, "check_core_gate"), (noise, "check_unseen"),
                          (noise, "check_playback"), (arcs, "check_unseen_points"), (paths, "check_timed_path"),
                          (paths, "check_readers")):
        monkeypatch.setattr(module, check, lambda *arguments: [])
    outcomes = run_checks(PADS, TYP, read_points(ROOT / "config/qa.toml"), NETLIST, NoRunner(), out_dir=tmp_path)
    assert [outcome.name for outcome in outcomes] == list(CHECKS)
    assert all(not outcome.passed and outcome.problem == "nothing was compared"
               for outcome in outcomes if outcome.name != "kit median")
