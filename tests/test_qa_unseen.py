from pathlib import Path

import pytest

from aspen_bounce import measure
from aspen_bounce.cells import CELLS, TABLES, Cell
from aspen_bounce.config import Corner
from aspen_bounce.qa import CHECKS, run_checks
from aspen_bounce.qa.arcs import check_points, check_unseen_points, driver_deck, driver_point
from aspen_bounce.qa.entries import Outcome
from aspen_bounce.qa.library import Library, QAError
from aspen_bounce.qa.pins import DISABLE_EDGES, ENABLE_EDGES
from aspen_bounce.qa.points import read_points
from aspen_bounce.qa.report import line
from aspen_bounce.spice import Runner
from fakes import CannedRunner
from tolerance import close

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases" / "qa"
UNSEEN = CASES / "unseen.lib"
NETLIST = (ROOT / "netlist" / "sg13g2_io.sp").read_text()
NS, PS, PF = 1e-9, 1e-12, 1e-12
TYP = Corner("typ", "tt", 1.2, 3.3, 25.0, "sg13g2_io_typ_1p2V_3p3V_25C")

IN = "sg13g2_IOPadIn"
TRI = "sg13g2_IOPadTriOut16mA"
PAD_PORTS = ("c2p", "c2p_en", "iovdd", "iovss", "p2c", "pad", "vdd", "vss")

# The test library's receiver changes sign between 0.1 and 0.5 ns at 0.02 pF and between 0.5 and
# 1.5 ns from about 0.04 pF up; [1.0, 0.08] lies in such an interval, [0.3, 0.05] does not.
PAD = [(0.3 * NS, 0.05 * PF), (1.0 * NS, 0.08 * PF), (2.0 * NS, 0.09 * PF)]
CORE = [(0.2 * NS, 2 * PF), (0.6 * NS, 5 * PF)]


def setting(pad=PAD, core=CORE, cells=None):
    return {"pad": list(pad), "core": list(core), "cells": cells or {}}


class NoRunner:
    def run(self, decks, label=""):
        raise AssertionError("no deck may run when a point list is refused")


def parsed(deck):
    """Cell, (related, pin, kind), edge and point of a deck, from its name."""
    parts = deck.name.split("/")
    slew, load = (float(part[:-2]) for part in parts[-1].split("_"))
    return parts[3], tuple(parts[4].split("-")), parts[5] if len(parts) == 7 else None, (slew * NS, load * PF)


def exact(deck):
    """What each deck would print if ngspice agreed with the test library exactly."""
    library = Library(UNSEEN)
    cell, (related, pin, kind), edge, point = parsed(deck)
    tables = {name: library.table(cell, pin, related, kind, name).at(*point) for name in TABLES}
    if related == "pad":
        return tables | {"level_start": 0.0, "level_high": TYP.vdd, "level_end": 0.0}
    if kind == "combinational":
        return tables | {"level_start": 0.0, "level_high": TYP.vddio, "level_end": 0.0}
    if kind == "three_state_enable":
        delay, transition = (tables[name] for name in ENABLE_EDGES[edge]["tables"])
        start, end = (0.0, TYP.vddio) if edge == "rise" else (TYP.vddio, 0.0)
        return {"pad_start": start, "pad_end": end, "delay": delay, "transition": transition}
    delay, transition = (tables[name] for name in DISABLE_EDGES[edge]["tables"])
    return {"held": 0.98e-3, "pad_held": 0.05 if edge == "rise" else TYP.vddio - 0.05,
            "delay": delay, "transition": transition}


# ngspice printing 1 / (1 + x) of the library's value puts the library x above ngspice
def shifted(shifts):
    """exact(), with the value each (related, kind, printed name) key names divided by 1 + its shift."""
    def values(deck):
        found = exact(deck)
        _, (related, _, kind), _, _ = parsed(deck)
        for (wanted_related, wanted_kind, name), shift in shifts.items():
            if (related, kind) == (wanted_related, wanted_kind) and name in found:
                found[name] /= 1 + shift
        return found
    return values


def run(values, points=None):
    return check_unseen_points(Library(UNSEEN), points or setting(), TYP, NETLIST, CannedRunner(values))


# Point lists

def test_a_fitting_list_covers_every_table():
    plan = check_points(Library(UNSEEN), setting())
    assert [(group.cell, group.related, group.kind) for group, _, _ in plan] == [
        (IN, "pad", "combinational"), (TRI, "c2p", "combinational"),
        (TRI, "c2p_en", "three_state_enable"), (TRI, "c2p_en", "three_state_disable")]
    assert [points for _, _, points in plan] == [PAD, CORE, CORE, CORE]

    # Just past the 0.1% grid tolerance of the 0.5 ns line
    check_points(Library(UNSEEN), setting(pad=PAD + [(0.5006 * NS, 0.04 * PF)]))


@pytest.mark.parametrize("pad, core, message", [
    (PAD, CORE + [(0.3 * NS, 2 * PF)], r"\[0.3, 2\] lies on a slew grid line"),
    (PAD, CORE + [(0.2 * NS, 3 * PF)], r"\[0.2, 3\] lies on a load grid line"),
    (PAD + [(0.5005 * NS, 0.04 * PF)], CORE, r"\[0.5005, 0.04\] lies on a slew grid line"),
    (PAD, CORE + [(0.05 * NS, 2 * PF)], r"\[0.05, 2\] lies outside the index \(0.1 to 1 ns, 1 to 9 pF\)"),
    (PAD, CORE + [(0.6 * NS, 12 * PF)], r"\[0.6, 12\] lies outside the index"),
    (PAD, [(0.2 * NS, 2 * PF), (0.6 * NS, 2 * PF)], "no point lies in the last interval of both axes"),
    (PAD[:1] + PAD[2:], CORE, "no point lies in a slew interval where they do so at its load"),
    ([PAD[0], (1.0 * NS, 0.025 * PF), PAD[2]], CORE, "no point lies in a slew interval where they do so"),
])
def test_an_unfit_list_is_refused_before_any_run(pad, core, message):
    with pytest.raises(QAError, match=message):
        check_unseen_points(Library(UNSEEN), setting(pad, core), TYP, NETLIST, NoRunner())


def test_a_refusal_names_the_cell_arc_and_table():
    with pytest.raises(QAError) as refused:
        check_points(Library(UNSEEN), setting(pad=PAD[:1] + PAD[2:]))
    assert str(refused.value).startswith(f"{IN} combinational pad to p2c cell_rise (pad list): ")
    # Only the delay table changes sign
    assert str(refused.value).count("change sign") == 1

    with pytest.raises(QAError) as refused:
        check_points(Library(UNSEEN), setting(core=[(0.2 * NS, 2 * PF)]))
    assert "and 6 more" in str(refused.value)


def test_a_cell_list_replaces_the_grid_list_for_that_cell():
    cells = {TRI: {"core": [(0.6 * NS, 5 * PF), (0.2 * NS, 0.5 * PF)]}}
    with pytest.raises(QAError, match=rf"{TRI} combinational c2p to pad cell_rise \(core list\): "
                                      r"point \[0.2, 0.5\] lies outside"):
        check_points(Library(UNSEEN), setting(cells=cells))
    cells = {TRI: {"core": [(0.6 * NS, 5 * PF)]}}
    plan = check_points(Library(UNSEEN), setting(cells=cells))
    assert [len(points) for _, _, points in plan] == [3, 1, 1, 1]


def test_partial_or_unknown_timing_groups_fail(tmp_path):
    text = UNSEEN.read_text()
    path = tmp_path / "partial.lib"
    start = text.index("        fall_transition (delay_3x3)")
    path.write_text(text[:start] + text[text.index("\n      }\n", start) + 1:])
    with pytest.raises(QAError, match="holds cell_rise, rise_transition, cell_fall but not all"):
        check_points(Library(path), setting())

    path.write_text(text.replace('related_pin : "c2p";', 'related_pin : "c2p_od";'))
    with pytest.raises(QAError, match="no list of \\[unseen_points\\] covers related pin c2p_od"):
        check_points(Library(path), setting())

    path.write_text(text.replace("timing_type : three_state_disable;", "timing_type : rising_edge;"))
    with pytest.raises(QAError, match="the QA has no deck for this arc"):
        check_unseen_points(Library(path), setting(), TYP, NETLIST, NoRunner())


def test_the_configured_lists_are_read(tmp_path):
    found = read_points(ROOT / "config" / "qa.toml")["unseen_points"]
    assert len(found["pad"]) >= 6 and len(found["core"]) >= 6
    assert found["cells"]["sg13g2_IOPadOut30mA"]["core"][-1] == close((2.2 * NS, 28 * PF), rel=1e-12)

    head = (ROOT / "config" / "qa.toml").read_text().partition("\n[unseen_points]\n")[0]
    for section, message in (
            ("pad = [[0.3, 0.05]]\n", r"\[unseen_points\] core lists no points"),
            ("pad = [[0.3, 0.05]]\ncore = []\n", r"\[unseen_points\] core lists no points"),
            ("pads = [[0.3, 0.05]]\ncore = [[0.2, 2]]\n", r"\[unseen_points\] pads must be a table"),
            ("pad = [[0.3, 0.05]]\ncore = [[0.2, 2]]\n[unseen_points.sg13g2_IOPadOut30mA]\ncore = []\n",
             r"\[unseen_points\] sg13g2_IOPadOut30mA core lists no points"),
            ("pad = [[0.3, 0.05]]\ncore = [[0.2, 2]]\n[unseen_points.sg13g2_IOPadOut30mA]\ncorner = [[0.2, 4]]\n",
             r"sg13g2_IOPadOut30mA must be a table of pad or core lists"),
            ("pad = [[0.3, 0.05]]\ncore = [[0.2, 2]]\n[unseen_points.sg13g2_IOPadOut30mA]\ncore = [[2.2, -28]]\n",
             r"sg13g2_IOPadOut30mA core point \[2.2, -28\] is not")):
        path = tmp_path / "qa.toml"
        path.write_text(f"{head}\n[unseen_points]\n{section}")
        with pytest.raises(QAError, match=message):
            read_points(path)


# Driver deck and what it prints

DRIVEN = {"cell_rise": 1.5 * NS, "rise_transition": 0.6 * NS, "cell_fall": 1.3 * NS, "fall_transition": 0.7 * NS,
          "level_start": 0.01, "level_high": 3.29, "level_end": 0.01}


def test_driver_reader_takes_the_four_tables():
    assert driver_point(DRIVEN, TYP, "test") == {name: DRIVEN[name] for name in TABLES}


@pytest.mark.parametrize("name", list(DRIVEN))
def test_driver_value_missing_fails(name):
    values = dict(DRIVEN)
    del values[name]
    with pytest.raises(measure.MeasureError, match=f"no value {name}"):
        driver_point(values, TYP, "test")


# 2% of 3.3 V is 66 mV
@pytest.mark.parametrize("name, level", [("level_start", 0.067), ("level_high", 3.233), ("level_end", 0.067),
                                         ("level_end", -0.067), ("level_high", 3.367)])
def test_driver_output_not_settled_fails(name, level):
    with pytest.raises(measure.MeasureError, match=f"pad at .* V where it should sit at .* \\({name}\\)"):
        driver_point(DRIVEN | {name: level}, TYP, "test")


def test_driver_output_just_settled_passes():
    driver_point(DRIVEN | {"level_start": 0.065, "level_high": 3.235, "level_end": -0.065}, TYP, "test")


def test_driver_transition_must_be_positive():
    with pytest.raises(measure.MeasureError, match="fall_transition .* is not positive"):
        driver_point(DRIVEN | {"fall_transition": -0.1 * NS}, TYP, "test")


def test_driver_deck_ties_the_enable_only_where_the_cell_has_one():
    tri = driver_deck(CELLS[TRI], TYP, NETLIST, 0.2 * NS, 2 * PF, "test/tri").text
    out = driver_deck(CELLS["sg13g2_IOPadOut4mA"], TYP, NETLIST, 0.2 * NS, 2 * PF, "test/out").text
    assert tri.startswith(f"* qa driver {TRI} c2p to pad")
    assert "Vc2p_en c2p_en 0 1.2\n" in tri and "c2p_en" not in out
    assert "trig v(c2p) val=0.6 rise=1 targ v(pad) val=1.65 rise=1" in out
    assert "trig v(pad) val=2.97 fall=1 targ v(pad) val=0.33 fall=1" in out
    assert "set num_threads=1" in out


def test_driver_deck_runs_to_the_fall_edge_settle_time():
    # Ramp 0.2 / 0.8 = 0.25 ns and settle 4 ns + 2.5 ns/pF * 2 pF = 9 ns: the fall starts at
    # 0.1 + 0.25 + 9 = 9.35 ns, settles at 9.6 + 9 = 18.6 ns, and the run stops 0.1 ns later
    text = driver_deck(CELLS["sg13g2_IOPadOut4mA"], TYP, NETLIST, 0.2 * NS, 2 * PF, "test/out").text
    assert "PWL(0 0 1e-10 0 3.5e-10 1.2 9.35e-09 1.2 9.6e-09 0)" in text
    assert "meas tran level_end find v(pad) at=1.86e-08\n" in text
    assert "tran 5e-12 1.87e-08\n" in text


@pytest.fixture
def runner(tmp_path):
    return Runner(cache_dir=tmp_path / "cache", run_dir=tmp_path / "run", workers=2, log=lambda line: None)


def test_driver_deck_on_a_behavioural_driver(runner):
    # The pad is driven to the rail c2p's 50% point selects, through 1 kOhm rising and 500 Ohm
    # falling, so at 1 pF the delay is RC ln 2 and the transition RC ln 9.
    cell = Cell("switched", ports=PAD_PORTS, pins=(), arcs=())
    netlist = (".subckt switched c2p c2p_en iovdd iovss p2c pad vdd vss\n"
               "Bdrive pad vss I = (v(pad) - (v(c2p) > 0.6 ? v(iovdd) : v(iovss))) / (v(c2p) > 0.6 ? 1k : 500)\n"
               ".ends switched\n")
    deck = driver_deck(cell, TYP, netlist, 0.4 * NS, 1 * PF, "test/driver")
    [values] = runner.run([deck])
    found = driver_point(values, TYP, deck.name)
    assert found["cell_rise"] == close(1 * NS * 0.6931472, rel=2e-3)
    assert found["rise_transition"] == close(1 * NS * 2.1972246, rel=2e-3)
    assert found["cell_fall"] == close(0.5 * NS * 0.6931472, rel=2e-3)
    assert found["fall_transition"] == close(0.5 * NS * 2.1972246, rel=2e-3)


# The row on printed values

def test_exact_values_pass_and_each_entry_names_its_group():
    runner = CannedRunner(exact)
    entries = check_unseen_points(Library(UNSEEN), setting(), TYP, NETLIST, runner)
    # One deck a receiver or driver point, two a three-state point
    assert len(runner.decks) == 3 + 2 + 2 * 2 + 2 * 2
    assert len(entries) == 4 * (3 + 2 + 2 + 2)
    assert all(entry.share == 0 for entry in entries)
    record = next(entry.record() for entry in entries
                  if entry.kind == "three_state_disable" and entry.table == "fall_transition")
    assert record["cell"] == TRI and record["pin"] == "pad" and record["related_pin"] == "c2p_en"
    assert record["timing_type"] == "three_state_disable"
    assert record["condition"] == "three_state_disable c2p_en to pad"
    assert record["slew_s"] == CORE[0][0] and record["load_f"] == CORE[0][1]
    assert {"library", "ngspice", "error", "bound", "share", "pass"} <= set(record)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("inside, past", [
    (("c2p", "combinational", "cell_fall"), ("c2p_en", "three_state_enable", "transition")),
    (("c2p_en", "three_state_disable", "delay"), ("pad", "combinational", "cell_fall")),
])
def test_one_table_inside_and_one_past_the_bound(sign, inside, past):
    entries = run(shifted({inside: sign * 0.049, past: sign * 0.051}))
    outcome = Outcome("unseen points", entries)
    assert not outcome.passed
    worst = outcome.worst
    assert (worst.related, worst.kind) == past[:2]
    assert worst.share == close(0.051 / 0.05, rel=1e-6)
    missed = [entry for entry in entries if not entry.passed]
    assert {(entry.related, entry.kind) for entry in missed} == {past[:2]}
    held = [entry for entry in entries if (entry.related, entry.kind) == inside[:2] and entry.share > 0]
    assert held and all(entry.share == close(0.049 / 0.05, rel=1e-6) for entry in held)
    text = line(outcome)
    assert text.startswith("qa unseen points: FAIL on values, ")
    assert f"with {past[1]} {past[0]} to " in text and "written" in text and "ngspice" in text


@pytest.mark.parametrize("offset, passes", [(1.9 * PS, True), (-1.9 * PS, True), (2.1 * PS, False), (-2.1 * PS, False)])
def test_the_floor_holds_where_the_delay_is_small(offset, passes):
    # The receiver's cell_rise at [0.3, 0.05] is 35 ps, whose 5% is under the 2 ps floor
    def values(deck):
        found = exact(deck)
        if parsed(deck)[1][0] == "pad" and parsed(deck)[3] == PAD[0]:
            found["cell_rise"] -= offset
        return found

    entries = run(values)
    [entry] = [entry for entry in entries if entry.table == "cell_rise" and entry.related == "pad"
               and (entry.slew, entry.load) == PAD[0]]
    assert entry.library == close(35 * PS, rel=1e-9)
    assert entry.bound == close(2 * PS, rel=1e-12)
    assert entry.passed is passes
    assert Outcome("unseen points", entries).passed is passes


@pytest.mark.parametrize("shifts", [(0.03, 0.045), (0.045, 0.03)])
def test_worst_entry_in_either_order(shifts):
    driver = ("c2p", "combinational", "cell_rise")
    enable = ("c2p_en", "three_state_enable", "delay")
    outcome = Outcome("unseen points", run(shifted({driver: shifts[0], enable: shifts[1]})))
    assert outcome.passed
    assert outcome.worst.share == close(0.9, rel=1e-6)
    assert outcome.worst.kind == ("combinational" if shifts[0] > shifts[1] else "three_state_enable")


@pytest.mark.parametrize("kind, name, message", [
    ("combinational", "level_high", r"pad at 3 V where it should sit at 3.3 V \(level_high\)"),
    ("three_state_enable", "pad_end", "pad_end"),
])
def test_an_unsettled_run_fails_the_row(kind, name, message):
    def values(deck):
        found = exact(deck)
        if parsed(deck)[1][2] == kind and parsed(deck)[1][0] != "pad":
            found[name] = 3.0 if name == "level_high" else 0.5
        return found

    with pytest.raises(measure.MeasureError, match=message):
        run(values)


def test_a_missing_value_fails_the_row_as_one_that_could_not_run(tmp_path):
    def values(deck):
        found = exact(deck)
        if parsed(deck)[1] == ("c2p", "pad", "combinational"):
            del found["fall_transition"]
        return found

    points = read_points(ROOT / "config" / "qa.toml")
    points["unseen_points"] = setting()
    outcomes = run_checks(UNSEEN, TYP, points, NETLIST, CannedRunner(values), tmp_path, out_dir=tmp_path)
    outcome = outcomes[CHECKS.index("unseen points")]
    assert not outcome.passed
    assert line(outcome).startswith("qa unseen points: FAIL, can't run: ")
    assert "no value fall_transition" in outcome.problem
