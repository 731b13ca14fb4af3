import json

import pytest

from aspen_bounce import benches, characterise, cli, immunity, liberty
from aspen_bounce.bisect import Found
from aspen_bounce.cells import RECEIVER_LOADS, RECEIVER_SLEWS, TABLES, Arc, Cell, Pin
from aspen_bounce.cells import cell as cell_definition
from aspen_bounce.config import Corner
from aspen_bounce.spice import Deck, SpiceError, drive
from tolerance import close

PS, PF, NS = 1e-12, 1e-12, 1e-9
TYP = Corner("typ", "tt", 1.2, 3.3, 25.0, "sg13g2_io_typ_1p2V_3p3V_25C")


def driver(name):
    return Cell(name, ports=("a", "y"), pins=(Pin("a", "input", "core"), Pin("y", "output", "pad")),
                arcs=(Arc("a", "y", "positive_unate", settle=1e-9, step=1e-12),))


# Each cell's grid points sit at its own height and every midpoint at zero, so linear
# interpolation misses by that height. At zero the bound is the 2 ps floor, and the share
# of the bound is exactly the height over 2 ps.
HEIGHTS = {"just_inside": 1.98 * PS, "at_the_bound": 2.0 * PS, "just_past": 2.02 * PS}


def fake_simulate(job, corner, netlist_text, points, tag, count):
    yield []
    if job.cell.name == "no_convergence":
        raise SpiceError(f"{job.label}/{tag}: Timestep too small")
    height = HEIGHTS[job.cell.name] if tag.startswith("grid") else 0.0
    return {(point.slew, point.load): dict.fromkeys(TABLES, height) for point in points}


class ChargeRunner:
    """Capacitance decks only: 0.06 pF rising and 0.04 pF falling on the 1.2 V core swing."""
    counts = {}

    def __enter__(self):
        return self

    def __exit__(self, *error):
        pass

    def drive(self, flows, label="", first=(), isolate=False):
        return drive(flows, lambda deck: {"charge_rise": -0.06 * PF * TYP.vdd, "charge_fall": 0.04 * PF * TYP.vdd},
                     isolate)


def fake_cells(monkeypatch, definition, capacitance_deck):
    monkeypatch.setattr(characterise, "REFINE_ROUNDS", 0)
    monkeypatch.setattr(characterise, "simulate", fake_simulate)
    monkeypatch.setattr(characterise, "cell_definition", definition)
    monkeypatch.setattr(characterise, "kit_grid", lambda kit_lib, name, arc: ([0.1 * NS, 0.5 * NS], [1 * PF, 3 * PF]))
    monkeypatch.setattr(characterise, "kit_area", lambda name: 14400.0)
    monkeypatch.setattr(benches, "capacitance_deck", capacitance_deck)


@pytest.fixture
def characterised(monkeypatch, tmp_path):
    # The output folder does not exist yet, as in a clean build
    fake_cells(monkeypatch, driver,
               lambda cell, pin, corner, netlist, label, loads: Deck(label, "", ["charge_rise", "charge_fall"]))
    out = tmp_path / "build" / "typ"
    misses = characterise.characterise(list(HEIGHTS), TYP, ChargeRunner(), "", out, log=lambda line: None)
    return out, misses


def test_output_without_receivers_has_no_noise_templates(characterised):
    out, _ = characterised
    assert json.loads((out / "templates.json").read_text()) == {}


def timings(out, name):
    record = json.loads((out / "cells" / f"{name}.json").read_text())
    return [pin.get("timing") for pin in record["pins"] if pin["name"] == "y"][0]


def test_arc_just_past_the_bound_is_left_out_and_listed(characterised):
    out, misses = characterised
    assert timings(out, "just_past") is None
    listed = json.loads((out / "misses.json").read_text())
    assert [entry["arc"] for entry in listed] == ["arc/typ/just_past/a-y"]
    assert listed[0]["share"] == close(1.01)
    assert listed[0]["error_s"] == close(2.02 * PS)
    assert [label for label, _ in misses] == ["arc/typ/just_past/a-y"]


@pytest.mark.parametrize("name", ["just_inside", "at_the_bound"])
def test_arc_inside_or_at_the_bound_is_written(characterised, name):
    out, _ = characterised
    [timing] = timings(out, name)
    assert timing["tables"]["cell_rise"] == [[HEIGHTS[name]] * 2] * 2
    report = json.loads((out / "checks" / f"{name}.json").read_text())
    assert report["arcs"]["a-y"]["between"]["cell_rise"]["share"] == close(HEIGHTS[name] / (2 * PS))


def test_a_run_that_does_not_converge_leaves_its_table_out_and_lists_it(monkeypatch, tmp_path):
    fake_cells(monkeypatch, driver,
               lambda cell, pin, corner, netlist, label, loads: Deck(label, "", ["charge_rise", "charge_fall"]))
    slow = Corner("slow", "ss", 1.08, 3.0, 125.0, "sg13g2_io_slow_1p08V_3p0V_125C")
    out = tmp_path / "build" / "slow"
    misses = characterise.characterise(["just_inside", "no_convergence"], slow, ChargeRunner(), "", out,
                                       log=lambda line: None)
    assert timings(out, "no_convergence") is None
    assert timings(out, "just_inside") is not None
    listed = json.loads((out / "misses.json").read_text())
    assert listed == [{"arc": "arc/slow/no_convergence/a-y",
                       "failed": "arc/slow/no_convergence/a-y/grid0: Timestep too small"}]
    assert cli.miss_message(*misses[0]) == ("aspen-bounce: arc/slow/no_convergence/a-y left out of the library: "
                                            "arc/slow/no_convergence/a-y/grid0: Timestep too small")


def test_pin_capacitance_is_the_mean_of_rise_and_fall(characterised):
    out, _ = characterised
    record = json.loads((out / "cells" / "just_inside.json").read_text())
    pin = record["pins"][0]
    assert pin["capacitance"] == close(0.05 * PF)
    assert (pin["rise_capacitance"], pin["fall_capacitance"]) == (close(0.06 * PF), close(0.04 * PF))


def test_miss_message_in_picoseconds_nanoseconds_and_picofarads():
    worst = {"share": 1.37, "error_s": 2.74e-12, "slew": 0.75e-9, "load": 0.12e-12}
    assert cli.miss_message("arc/typ/sg13g2_IOPadIn/pad-p2c", worst) == (
        "aspen-bounce: arc/typ/sg13g2_IOPadIn/pad-p2c left out of the library: worst between-point error "
        "2.74 ps (1.37 of the bound) at 0.75 ns, 0.12 pF")


def test_kit_area_from_the_lef_size():
    # sg13g2_io.lef: MACRO sg13g2_IOPadIn ... SIZE 80.000 BY 180.000
    assert characterise.kit_area("sg13g2_IOPadIn") == close(80.0 * 180.0)


def test_kit_area_of_a_cell_the_lef_lacks():
    with pytest.raises(ValueError, match="nokit_pad"):
        characterise.kit_area("nokit_pad")


def three_state(name):
    return Cell(name, ports=("c2p", "c2p_en", "pad"),
                pins=(Pin("c2p", "input", "core"), Pin("c2p_en", "input", "core"),
                      Pin("pad", "inout", "pad", three_state="c2p_en'")),
                arcs=(Arc("c2p", "pad", "positive_unate", settle=1e-9, step=1e-12),
                      Arc("c2p_en", "pad", "positive_unate", settle=1e-9, step=1e-12, kind="three_state_enable"),
                      Arc("c2p_en", "pad", "negative_unate", settle=1e-9, step=1e-12, kind="three_state_disable")),
                pull_current=1e-3)


def test_three_state_pad_record(monkeypatch, tmp_path):
    # The pad's function comes from its combinational arc, its capacitance from its own deck
    # with the driver off, and every kind of arc is written with its own timing type
    monkeypatch.setitem(HEIGHTS, "tri", 1 * PS)
    decks = []

    def deck(cell, pin, corner, netlist, label, loads):
        decks.append((pin, loads))
        return Deck(label, "", ["charge_rise", "charge_fall"])

    fake_cells(monkeypatch, three_state, deck)
    characterise.characterise(["tri"], TYP, ChargeRunner(), "", tmp_path, log=lambda line: None)
    pins = {pin["name"]: pin for pin in json.loads((tmp_path / "cells/tri.json").read_text())["pins"]}
    assert [pin for pin, _ in decks] == ["c2p", "c2p_en", "pad"]
    assert dict(decks)["c2p"] == {"pad": 1 * PF} and dict(decks)["pad"] == {}
    assert pins["pad"]["function"] == "c2p" and pins["pad"]["three_state"] == "c2p_en'"
    assert pins["pad"]["capacitance"] == close(0.05 * PF * TYP.vdd / TYP.vddio)
    assert [(timing["related_pin"], timing["timing_type"], timing["timing_sense"]) for timing in pins["pad"]["timing"]] == [
        ("c2p", "combinational", "positive_unate"), ("c2p_en", "three_state_enable", "positive_unate"),
        ("c2p_en", "three_state_disable", "negative_unate")]
    assert "function" not in pins["c2p_en"] and pins["c2p_en"]["max_transition"] == close(0.5 * NS)


def three_state_pins(monkeypatch, tmp_path, loads):
    monkeypatch.setitem(HEIGHTS, "tri", 1 * PS)
    fake_cells(monkeypatch, three_state,
               lambda cell, pin, corner, netlist, label, loads: Deck(label, "", ["charge_rise", "charge_fall"]))
    monkeypatch.setattr(characterise, "kit_grid", lambda kit_lib, name, arc: ([0.1 * NS, 0.5 * NS], loads))
    characterise.characterise(["tri"], TYP, ChargeRunner(), "", tmp_path, log=lambda line: None)
    return {pin["name"]: pin for pin in json.loads((tmp_path / "cells/tri.json").read_text())["pins"]}


def test_is_pad_on_the_pad_pin_only(monkeypatch, tmp_path):
    pins = three_state_pins(monkeypatch, tmp_path, [1 * PF, 3 * PF])
    assert pins["pad"]["is_pad"] is True
    assert [name for name, pin in pins.items() if "is_pad" in pin] == ["pad"]


def test_max_capacitance_is_the_largest_load(monkeypatch, tmp_path):
    # The last load is far from the one before it and from the first
    pins = three_state_pins(monkeypatch, tmp_path, [1 * PF, 3 * PF, 7 * PF])
    assert pins["pad"]["max_capacitance"] == 7 * PF
    assert "max_capacitance" not in pins["c2p"] and "max_capacitance" not in pins["c2p_en"]


@pytest.mark.parametrize("largest", ["c2p", "c2p_en"])
def test_max_capacitance_is_the_largest_load_of_every_arc_of_the_pin(monkeypatch, tmp_path, largest):
    # The pad's combinational arc (from c2p) and its three-state arcs (from c2p_en) end their load
    # index at 5 and 9 pF, in both orders
    monkeypatch.setitem(HEIGHTS, "tri", 1 * PS)
    fake_cells(monkeypatch, three_state,
               lambda cell, pin, corner, netlist, label, loads: Deck(label, "", ["charge_rise", "charge_fall"]))
    ends = {largest: 9 * PF}
    monkeypatch.setattr(characterise, "kit_grid",
                        lambda kit_lib, name, arc: ([0.1 * NS, 0.5 * NS], [1 * PF, ends.get(arc.related, 5 * PF)]))
    characterise.characterise(["tri"], TYP, ChargeRunner(), "", tmp_path, log=lambda line: None)
    pins = {pin["name"]: pin for pin in json.loads((tmp_path / "cells/tri.json").read_text())["pins"]}
    assert pins["pad"]["max_capacitance"] == 9 * PF


# Reduced grid and runs without noise tables

KIT_SLEWS = [0.01 * NS, 0.05 * NS, 0.1 * NS, 0.2 * NS, 0.48 * NS, 1.2 * NS, 3.0 * NS]
KIT_LOADS = [0.024 * PF, 0.048 * PF, 0.096 * PF, 0.144 * PF, 0.192 * PF, 0.24 * PF]


def receiver_run(monkeypatch, tmp_path, name="sg13g2_IOPadIn", flows=None, capacitance_loads=None, **options):
    """One receiving cell on the test grid; without flows it has no noise tables, and with them the noise
    flows are those flows. capacitance_loads, a dict, gains the output loads of each pin's capacitance bench."""
    def capacitance_deck(cell, pin, corner, netlist, label, loads):
        if capacitance_loads is not None:
            capacitance_loads[pin] = loads
        return Deck(label, "", ["charge_rise", "charge_fall"])

    monkeypatch.setitem(HEIGHTS, name, 1 * PS)
    fake_cells(monkeypatch, cell_definition, capacitance_deck)
    monkeypatch.setattr(characterise, "kit_grid", lambda kit_lib, name, arc: (list(KIT_SLEWS), list(KIT_LOADS)))
    monkeypatch.setattr(characterise.immunity, "flows", flows or no_immunity_flows)
    characterise.characterise([name], TYP, ChargeRunner(), "", tmp_path, log=lambda line: None,
                              noise_tables=flows is not None, **options)
    report = json.loads((tmp_path / f"checks/{name}.json").read_text())
    record = json.loads((tmp_path / f"cells/{name}.json").read_text())
    return report["arcs"]["pad-p2c"], record


def no_immunity_flows(*args):
    raise AssertionError("noise_immunity flows were made")


def test_reduced_grid_keeps_first_middle_and_last():
    assert characterise.reduced(KIT_SLEWS) == [KIT_SLEWS[0], KIT_SLEWS[3], KIT_SLEWS[6]]
    assert characterise.reduced(KIT_LOADS) == [KIT_LOADS[0], KIT_LOADS[3], KIT_LOADS[5]]


def test_reduced_grid_shrinks_the_driver_arcs_and_keeps_the_receiver_on_the_kit_grid(monkeypatch, tmp_path):
    seen = {}
    flow = characterise.arc_flow

    def recorded(job, *arguments):
        seen[job.arc.name] = job.centres
        return flow(job, *arguments)

    monkeypatch.setattr(characterise, "arc_flow", recorded)
    receiver, _ = receiver_run(monkeypatch, tmp_path, name="sg13g2_IOPadInOut30mA", grid="reduced")
    assert receiver["slews"] == sorted([*KIT_SLEWS, *RECEIVER_SLEWS])
    assert receiver["loads"] == sorted([*KIT_LOADS, *RECEIVER_LOADS])
    arcs = json.loads((tmp_path / "checks/sg13g2_IOPadInOut30mA.json").read_text())["arcs"]
    for name in ("c2p-pad", "c2p_en-pad-enable", "c2p_en-pad-disable"):
        assert arcs[name]["slews"] == [KIT_SLEWS[0], KIT_SLEWS[3], KIT_SLEWS[6]]
        assert arcs[name]["loads"] == [KIT_LOADS[0], KIT_LOADS[3], KIT_LOADS[5]]
    assert seen == {"c2p-pad": True, "c2p_en-pad-enable": True, "c2p_en-pad-disable": True, "pad-p2c": False}


def test_full_grid_is_the_kit_grid_and_the_added_slews_and_loads(monkeypatch, tmp_path):
    arc, _ = receiver_run(monkeypatch, tmp_path)
    assert arc["slews"] == sorted([*KIT_SLEWS, *RECEIVER_SLEWS])
    assert arc["loads"] == sorted([*KIT_LOADS, *RECEIVER_LOADS])


def test_the_added_loads_lie_below_the_kit_loads_and_the_noise_tables_keep_the_kit_loads(monkeypatch, tmp_path):
    assert max(RECEIVER_LOADS) < KIT_LOADS[0]
    given = {}

    def recorded(cells, corner, netlist_text, immunity_loads, found):
        given.update(immunity_loads)
        return {}

    arc, _ = receiver_run(monkeypatch, tmp_path, flows=recorded)
    assert given == {"sg13g2_IOPadIn": KIT_LOADS}
    assert arc["loads"][:3] == [*RECEIVER_LOADS, KIT_LOADS[0]]


@pytest.mark.parametrize("grid", ["full", "reduced"])
def test_capacitance_benches_load_p2c_with_the_kit_least_load(monkeypatch, tmp_path, grid):
    loads = {}
    receiver_run(monkeypatch, tmp_path, name="sg13g2_IOPadInOut30mA", capacitance_loads=loads, grid=grid)
    assert sorted(loads) == ["c2p", "c2p_en", "pad"]
    assert all(found["p2c"] == KIT_LOADS[0] for found in loads.values())
    assert loads["c2p"]["pad"] == KIT_LOADS[0]


def test_unknown_grid_is_refused(monkeypatch, tmp_path):
    with pytest.raises(ValueError, match="coarse"):
        receiver_run(monkeypatch, tmp_path, grid="coarse")


def test_no_noise_leaves_the_receiver_whole_without_noise_tables(monkeypatch, tmp_path):
    # The noise flows are never made, and the pad-to-p2c arc is written with its delay tables only
    _, record = receiver_run(monkeypatch, tmp_path, grid="reduced")
    assert json.loads((tmp_path / "templates.json").read_text()) == {}
    pins = {pin["name"]: pin for pin in record["pins"]}
    [timing] = pins["p2c"]["timing"]
    assert sorted(timing["tables"]) == sorted(TABLES)
    assert pins["p2c"]["function"] == "pad" and pins["pad"]["capacitance"] == close(0.05 * PF * TYP.vdd / TYP.vddio)
    assert not any("noise" in comment for comment in record["comment"])

    header = liberty.read_header(characterise.kit_root(characterise.KIT) / "libs.ref/sg13g2_io/lib"
                                 / f"{TYP.kit_liberty}.lib")
    text = liberty.merge(liberty.header_text(header, "aspen_bounce_typ", "2025-01-01", {}),
                         [liberty.cell_text(record, header)])
    assert "noise" not in text and "cell (sg13g2_IOPadIn)" in text


def test_noise_comment_gives_the_floor_in_nanoseconds(monkeypatch, tmp_path):
    floors = {"low": 0.123 * NS, "high": 4.56 * NS}
    loads = [KIT_LOADS[0], KIT_LOADS[-1]]

    def found_tables(cells, corner, netlist_text, immunity_loads, found):
        for side, floor in floors.items():
            found[("sg13g2_IOPadIn", side)] = immunity.Immunity(
                side, floor, [floor, 20 * NS], loads, [[2.5, 2.6], [0.7, 0.7]],
                {(floor, loads[0]): Found(2.5, 2.49, 2.51, 8, 8)}, 4e-3, "target", 8)
        return {}

    _, record = receiver_run(monkeypatch, tmp_path, flows=found_tables, grid="reduced")
    assert [comment for comment in record["comment"] if comment.startswith("noise")] == [
        f"noise_immunity_{side} starts at {width} ns, the narrowest width that a full-swing pulse on pad flips "
        "at every load" for side, width in (("low", "0.123"), ("high", "4.56"))]
