import math
from pathlib import Path

import pytest

from aspen_bounce import benches, measure
from aspen_bounce.cells import Arc, Cell, Pin
from aspen_bounce.config import Corner
from aspen_bounce.spice import Runner
from tolerance import close

ROOT = Path(__file__).parent.parent

TYP = Corner("typ", "tt", 1.2, 3.3, 25.0, "sg13g2_io_typ_1p2V_3p3V_25C")

FAKE_DRIVER = Cell(
    "fake_driver",
    ports=("c2p", "iovdd", "iovss", "pad", "vdd", "vss"),
    pins=(Pin("c2p", "input", "core"), Pin("pad", "output", "pad")),
    arcs=(Arc("c2p", "pad", "positive_unate", settle=5e-9, step=5e-12),),
)

ONE_PICOFARAD = Cell(
    "one_picofarad",
    ports=("pad", "vss"),
    pins=(Pin("pad", "input", "pad"),),
    arcs=(),
)


@pytest.fixture
def runner(tmp_path):
    return Runner(cache_dir=tmp_path / "cache", run_dir=tmp_path / "run", workers=1, log=lambda line: None)


def test_arc_bench_on_a_synthetic_waveform(runner):
    # The output is a fixed PWL source, so every figure follows from the input ramp as written here:
    # c2p 50% at 0.1 + 0.25/2 = 0.225 ns rising and 5.35 + 0.125 = 5.475 ns falling.
    point = benches.Point(0, 0.2e-9, 1e-12, FAKE_DRIVER.arcs[0].settle)
    assert point.first_end == close(5.35e-9)
    netlist = (
        ".subckt fake_driver c2p iovdd iovss pad vdd vss\n"
        "Vout pad 0 PWL(0 0 1.0n 0 1.5n 3.3 7.0n 3.3 8.0n 0)\n"
        ".ends fake_driver\n"
    )
    decks = benches.arc_decks(FAKE_DRIVER, FAKE_DRIVER.arcs[0], TYP, netlist, [point], "test/fake")
    results = runner.run(decks)
    found = benches.arc_results(FAKE_DRIVER, FAKE_DRIVER.arcs[0], TYP, decks, [point], results)
    tables = found[(point.slew, point.load)]
    assert tables["cell_rise"] == close(1.25e-9 - 0.225e-9, absolute=1e-12)
    assert tables["rise_transition"] == close(0.4e-9, absolute=1e-12)
    assert tables["cell_fall"] == close(7.5e-9 - 5.475e-9, absolute=1e-12)
    assert tables["fall_transition"] == close(0.8e-9, absolute=1e-12)


def test_capacitance_bench_on_one_picofarad(runner):
    netlist = ".subckt one_picofarad pad vss\nC1 pad vss 1p\n.ends one_picofarad\n"
    deck = benches.capacitance_deck(ONE_PICOFARAD, "pad", TYP, netlist, "test/cap", loads={})
    values = runner.run([deck])[0]
    found = measure.capacitance(values, TYP.vddio, where=deck.name)
    assert found["capacitance"] == close(1e-12, rel=0.002)
    assert found["rise_capacitance"] == close(1e-12, rel=0.002)
    assert found["fall_capacitance"] == close(1e-12, rel=0.002)


def printed(**changes):
    values = {"p0_in_rise": 0.225e-9, "p0_in_fall": 5.475e-9,
              "p0_out_rise_lo": 1.05e-9, "p0_out_rise_mid": 1.25e-9, "p0_out_rise_hi": 1.45e-9,
              "p0_out_fall_hi": 7.1e-9, "p0_out_fall_mid": 7.5e-9, "p0_out_fall_lo": 7.9e-9,
              "p0_end_first": 3.3, "p0_end_second": 0.0}
    values.update(changes)
    return values


def test_arc_point_positive_and_negative_sense():
    found = measure.arc_point(printed(), 0, "positive_unate", 3.3, 5.35e-9)
    assert found["cell_rise"] == close(1.025e-9)
    assert found["cell_fall"] == close(2.025e-9)
    inverted = printed(p0_out_fall_hi=1.05e-9, p0_out_fall_mid=1.25e-9, p0_out_fall_lo=1.45e-9,
                       p0_out_rise_lo=7.1e-9, p0_out_rise_mid=7.5e-9, p0_out_rise_hi=7.9e-9,
                       p0_end_first=0.0, p0_end_second=3.3)
    found = measure.arc_point(inverted, 0, "negative_unate", 3.3, 5.35e-9)
    assert found["cell_fall"] == close(1.025e-9)
    assert found["cell_rise"] == close(2.025e-9)
    with pytest.raises(measure.MeasureError, match="should have settled"):
        measure.arc_point(printed(), 0, "negative_unate", 3.3, 5.35e-9)


@pytest.mark.parametrize("changes, message", [
    ({"p0_end_first": 3.3 * 0.979}, "settle"),
    ({"p0_end_second": 3.3 * 0.021}, "settle"),
    ({"p0_out_rise_hi": 1.0e-9}, "out of order"),
    ({"p0_in_fall": 5.0e-9}, "either side"),
    ({"p0_out_fall_mid": float("nan")}, "nan"),
])
def test_arc_point_rejects_bad_points(changes, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.arc_point(printed(**changes), 0, "positive_unate", 3.3, 5.35e-9)


def test_arc_point_settles_just_inside_the_limit():
    measure.arc_point(printed(p0_end_first=3.3 * 0.981, p0_end_second=3.3 * 0.019), 0, "positive_unate", 3.3, 5.35e-9)


def test_arc_point_missing_value():
    values = printed()
    del values["p0_out_rise_mid"]
    with pytest.raises(measure.MeasureError, match="no value p0_out_rise_mid"):
        measure.arc_point(values, 0, "positive_unate", 3.3, 5.35e-9)


def test_capacitance_rejects_a_wrong_sign_and_a_missing_charge():
    with pytest.raises(measure.MeasureError, match="not positive"):
        measure.capacitance({"charge_rise": 1e-12, "charge_fall": 1e-12}, 1.0)
    with pytest.raises(measure.MeasureError, match="charge_fall"):
        measure.capacitance({"charge_rise": -1e-12}, 1.0)


def test_capacitance_is_the_mean_of_unequal_rise_and_fall():
    # 0.33 pC and 0.495 pC over 3.3 V: 0.1 pF rising, 0.15 pF falling, 0.125 pF mean
    found = measure.capacitance({"charge_rise": -0.33e-12, "charge_fall": 0.495e-12}, 3.3)
    assert found["rise_capacitance"] == close(0.1e-12)
    assert found["fall_capacitance"] == close(0.15e-12)
    assert found["capacitance"] == close(0.125e-12)


@pytest.mark.parametrize("changes", [
    {"p0_out_rise_mid": 1.05e-9},
    {"p0_out_rise_hi": 1.25e-9},
    {"p0_out_fall_mid": 7.1e-9},
    {"p0_out_fall_lo": 7.5e-9},
])
def test_arc_point_rejects_crossings_at_equal_times(changes):
    with pytest.raises(measure.MeasureError, match="out of order"):
        measure.arc_point(printed(**changes), 0, "positive_unate", 3.3, 5.35e-9)


# An ideal three-state driver: once c2p_en passes 50% of vdd, the pad is pulled to the data's
# rail through 1 kOhm rising and 2 kOhm falling, so each edge is one RC charge of the load.
FAKE_THREE_STATE = (
    ".subckt fake_three_state c2p c2p_en iovdd iovss pad vdd vss\n"
    "Bdrive 0 pad I = v(c2p_en) > 0.6 ? (v(c2p) > 0.6 ? (3.3 - v(pad)) / 1k : -v(pad) / 2k) : 0\n"
    ".ends fake_three_state\n"
)

# A driver that only passes current: 1 mA into or out of the pad, scaled by a gate that follows
# c2p_en through 1 ns (NMOS side) or 0.5 ns (PMOS side).
FAKE_DRIVER_CURRENT = (
    ".subckt fake_driver_current c2p c2p_en iovdd iovss pad vdd vss\n"
    "Rn c2p_en gaten 1k\nCn gaten 0 1p\nRp c2p_en gatep 1k\nCp gatep 0 0.5p\n"
    "Bn pad iovss I = 1m * v(gaten) / 1.2 * (1 - v(c2p) / 1.2)\n"
    "Bp iovdd pad I = 1m * v(gatep) / 1.2 * v(c2p) / 1.2\n"
    ".ends fake_driver_current\n"
)


def three_state_cell(name, settle, **fields):
    return Cell(
        name,
        ports=("c2p", "c2p_en", "iovdd", "iovss", "pad", "vdd", "vss"),
        pins=(Pin("c2p", "input", "core"), Pin("c2p_en", "input", "core"),
              Pin("pad", "output", "pad", three_state="c2p_en'")),
        arcs=(Arc("c2p_en", "pad", "positive_unate", settle=settle, step=5e-12, kind="three_state_enable", data="c2p"),
              Arc("c2p_en", "pad", "negative_unate", settle=settle, step=5e-12, kind="three_state_disable",
                  data="c2p")),
        **fields,
    )


def test_enable_bench_on_an_ideal_driver(runner):
    # RC ln 2 to 50% and RC ln 9 from 10% to 90%, with RC = 1 ns rising and 2 ns falling
    cell = three_state_cell("fake_three_state", 10e-9)
    arc = cell.arcs[0]
    point = benches.Point(0, 0.02e-9, 1e-12, arc.settle)
    decks = benches.arc_decks(cell, arc, TYP, FAKE_THREE_STATE, [point], "test/enable")
    tables = benches.arc_results(cell, arc, TYP, decks, [point], runner.run(decks))[(point.slew, point.load)]
    assert tables["cell_rise"] == close(1e-9 * math.log(2), rel=0.01)
    assert tables["rise_transition"] == close(1e-9 * math.log(9), rel=0.01)
    assert tables["cell_fall"] == close(2e-9 * math.log(2), rel=0.01)
    assert tables["fall_transition"] == close(2e-9 * math.log(9), rel=0.01)


def test_disable_bench_on_a_driver_current_that_decays(runner):
    # The driver's current follows its gate: tau ln 10 to 10% and tau ln 9 from 90% to 10%,
    # tau = 1 ns for the NMOS side (0 to Z, the rise tables) and 0.5 ns for the PMOS side
    cell = three_state_cell("fake_driver_current", 4e-9, drivers={"nmos": ("bn",), "pmos": ("bp",)},
                            driver_current="@b.xdut.{}[i]", pull_current=1e-3)
    arc = cell.arcs[1]
    point = benches.Point(0, 0.02e-9, 1e-12, arc.settle)
    decks = benches.arc_decks(cell, arc, TYP, FAKE_DRIVER_CURRENT, [point], "test/disable")
    assert "Rpull pad pull 3300" in decks[0].text
    tables = benches.arc_results(cell, arc, TYP, decks, [point], runner.run(decks))[(point.slew, point.load)]
    assert tables["cell_rise"] == close(1e-9 * math.log(10), rel=0.01)
    assert tables["rise_transition"] == close(1e-9 * math.log(9), rel=0.01)
    assert tables["cell_fall"] == close(0.5e-9 * math.log(10), rel=0.01)
    assert tables["fall_transition"] == close(0.5e-9 * math.log(9), rel=0.01)


def edge_printed(kind, **changes):
    if kind == "enable":
        values = {"p0_rise_in": 0.11e-9, "p0_rise_start": 0.0, "p0_rise_lo": 1.0e-9, "p0_rise_mid": 1.2e-9,
                  "p0_rise_hi": 1.5e-9, "p0_rise_end": 3.3,
                  "p0_fall_in": 0.11e-9, "p0_fall_start": 3.3, "p0_fall_hi": 0.9e-9, "p0_fall_mid": 1.0e-9,
                  "p0_fall_lo": 1.2e-9, "p0_fall_end": 0.0}
    else:
        values = {"p0_rise_held": 0.98e-3, "p0_rise_start": 0.05, "p0_rise_in": 0.11e-9, "p0_rise_upper": 1.0e-9,
                  "p0_rise_lower": 1.4e-9, "p0_rise_end": 0.01e-3,
                  "p0_fall_held": 0.97e-3, "p0_fall_start": 3.25, "p0_fall_in": 0.11e-9, "p0_fall_upper": 1.1e-9,
                  "p0_fall_lower": 2.0e-9, "p0_fall_end": 0.02e-3}
    values.update(changes)
    return values


def test_enable_point_tables():
    found = measure.enable_point(edge_printed("enable"), 0, 3.3)
    assert found == close({"cell_rise": 1.09e-9, "rise_transition": 0.5e-9,
                            "cell_fall": 0.89e-9, "fall_transition": 0.3e-9})


def test_disable_point_tables():
    found = measure.disable_point(edge_printed("disable"), 0, 3.3, 1e-3)
    assert found == close({"cell_rise": 1.29e-9, "rise_transition": 0.4e-9,
                            "cell_fall": 1.89e-9, "fall_transition": 0.9e-9})


@pytest.mark.parametrize("changes, message", [
    ({"p0_rise_start": 3.3 * 0.021}, "not held"),
    ({"p0_fall_start": 3.3 * 0.979}, "not held"),
    ({"p0_rise_end": 3.3 * 0.979}, "settle"),
    ({"p0_fall_end": 3.3 * 0.021}, "settle"),
    ({"p0_rise_hi": 1.2e-9}, "out of order"),
    ({"p0_fall_lo": 1.0e-9}, "out of order"),
    ({"p0_fall_mid": float("inf")}, "inf"),
])
def test_enable_point_rejects_bad_points(changes, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.enable_point(edge_printed("enable", **changes), 0, 3.3)


def test_enable_point_just_inside_the_limits():
    measure.enable_point(edge_printed("enable", p0_rise_start=3.3 * 0.019, p0_fall_end=3.3 * 0.019,
                                      p0_fall_start=3.3 * 0.981, p0_rise_end=3.3 * 0.981), 0, 3.3)


@pytest.mark.parametrize("changes, message", [
    ({"p0_rise_held": 0.49e-3}, "holds"),
    ({"p0_fall_held": 1.51e-3}, "holds"),
    ({"p0_rise_start": 0.34}, "sits"),
    ({"p0_fall_start": 2.96}, "sits"),
    ({"p0_rise_lower": 1.0e-9}, "out of order"),
    ({"p0_fall_end": 0.098e-3}, "still passes"),
])
def test_disable_point_rejects_bad_points(changes, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.disable_point(edge_printed("disable", **changes), 0, 3.3, 1e-3)


def test_disable_point_just_inside_the_limits():
    measure.disable_point(edge_printed("disable", p0_rise_held=0.51e-3, p0_fall_held=1.49e-3, p0_rise_start=0.32,
                                       p0_fall_start=2.98, p0_rise_end=0.05e-3, p0_fall_end=0.148e-3), 0, 3.3, 1e-3)


# The 4 mA drivers' pull: their held current is refused once it is off by just over half of it, in either
# direction, and taken just inside; with it the pad sits 8.7% of vddio off its rail at slow (probe at 0.65 mA)
@pytest.mark.parametrize("share, taken", [(0.499, False), (0.501, True), (1.499, True), (1.501, False)])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_disable_point_for_a_4ma_driver(share, taken, edge):
    from aspen_bounce.cells import CELLS, WEAK_PULL_CURRENT

    for name in ("sg13g2_IOPadTriOut4mA", "sg13g2_IOPadInOut4mA"):
        pull = benches.pull_current(CELLS[name])
        assert pull == WEAK_PULL_CURRENT == 0.65e-3
        values = edge_printed("disable", p0_rise_held=0.98 * pull, p0_fall_held=0.97 * pull,
                              p0_rise_end=0.01 * pull, p0_fall_end=0.01 * pull)
        values[f"p0_{edge}_held"] = share * pull
        if taken:
            measure.disable_point(values, 0, 3.3, pull)
        else:
            with pytest.raises(measure.MeasureError, match="holds"):
                measure.disable_point(values, 0, 3.3, pull)


def test_pull_current_must_be_set_and_positive():
    from aspen_bounce.cells import CELLS

    with pytest.raises(ValueError, match="no disable pull current"):
        benches.pull_current(three_state_cell("no_pull", 4e-9))
    with pytest.raises(ValueError, match="no disable pull current"):
        benches.pull_current(three_state_cell("negative_pull", 4e-9, pull_current=-1e-3))
    assert {name: benches.pull_current(cell) for name, cell in CELLS.items() if cell.drivers} == {
        "sg13g2_IOPadTriOut4mA": 0.65e-3, "sg13g2_IOPadInOut4mA": 0.65e-3, "sg13g2_IOPadTriOut16mA": 1e-3,
        "sg13g2_IOPadTriOut30mA": 1e-3, "sg13g2_IOPadInOut16mA": 1e-3, "sg13g2_IOPadInOut30mA": 1e-3}


@pytest.mark.parametrize("kind", ["enable", "disable"])
def test_three_state_points_need_every_value(kind):
    values = edge_printed(kind)
    del values["p0_fall_in"]
    check = measure.enable_point if kind == "enable" else measure.disable_point
    arguments = (3.3,) if kind == "enable" else (3.3, 1e-3)
    with pytest.raises(measure.MeasureError, match="no value p0_fall_in"):
        check(values, 0, *arguments)


def test_capacitance_decks_hold_every_other_input_low():
    from aspen_bounce.cells import CELLS

    cell = CELLS["sg13g2_IOPadInOut30mA"]
    netlist = (ROOT / "netlist/sg13g2_io.sp").read_text()
    pad = benches.capacitance_deck(cell, "pad", TYP, netlist, "test/pad", {"p2c": 0.024e-12}).text
    assert "Vc2p_en c2p_en 0 0.0" in pad and "Vc2p c2p 0 0.0" in pad
    assert "Vin pad 0 PULSE(0 3.3 " in pad
    enable = benches.capacitance_deck(cell, "c2p_en", TYP, netlist, "test/c2p_en", {"pad": 1e-12}).text
    assert "Vc2p c2p 0 0.0" in enable and "Vc2p_en" not in enable


def test_capacitance_with_the_driver_left_on_is_refused():
    # Charges of a TriOut16mA pad deck run with c2p_en at vdd: the driver's current outweighs
    # the pad's charge on the falling ramp, so no capacitance can be written from it
    with pytest.raises(measure.MeasureError, match="fall capacitance .* not positive"):
        measure.capacitance({"charge_rise": -5.07993e-11, "charge_fall": -9.81724e-13}, 3.3)
