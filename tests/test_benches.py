import pytest

from aspen_bounce import benches, measure
from aspen_bounce.cells import Arc, Cell, Pin
from aspen_bounce.config import Corner
from aspen_bounce.spice import Runner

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
    assert point.first_end == pytest.approx(5.35e-9, rel=1e-9, abs=0)
    netlist = (
        ".subckt fake_driver c2p iovdd iovss pad vdd vss\n"
        "Vout pad 0 PWL(0 0 1.0n 0 1.5n 3.3 7.0n 3.3 8.0n 0)\n"
        ".ends fake_driver\n"
    )
    decks = benches.arc_decks(FAKE_DRIVER, FAKE_DRIVER.arcs[0], TYP, netlist, [point], "test/fake")
    results = runner.run(decks)
    found = benches.arc_results(FAKE_DRIVER, FAKE_DRIVER.arcs[0], TYP, decks, [point], results)
    tables = found[(point.slew, point.load)]
    assert tables["cell_rise"] == pytest.approx(1.25e-9 - 0.225e-9, abs=1e-12)
    assert tables["rise_transition"] == pytest.approx(0.4e-9, abs=1e-12)
    assert tables["cell_fall"] == pytest.approx(7.5e-9 - 5.475e-9, abs=1e-12)
    assert tables["fall_transition"] == pytest.approx(0.8e-9, abs=1e-12)


def test_capacitance_bench_on_one_picofarad(runner):
    netlist = ".subckt one_picofarad pad vss\nC1 pad vss 1p\n.ends one_picofarad\n"
    deck = benches.capacitance_deck(ONE_PICOFARAD, "pad", TYP, netlist, "test/cap", loads={})
    values = runner.run([deck])[0]
    found = measure.capacitance(values, TYP.vddio, where=deck.name)
    assert found["capacitance"] == pytest.approx(1e-12, rel=0.002, abs=0)
    assert found["rise_capacitance"] == pytest.approx(1e-12, rel=0.002, abs=0)
    assert found["fall_capacitance"] == pytest.approx(1e-12, rel=0.002, abs=0)


def printed(**changes):
    values = {"p0_in_rise": 0.225e-9, "p0_in_fall": 5.475e-9,
              "p0_out_rise_lo": 1.05e-9, "p0_out_rise_mid": 1.25e-9, "p0_out_rise_hi": 1.45e-9,
              "p0_out_fall_hi": 7.1e-9, "p0_out_fall_mid": 7.5e-9, "p0_out_fall_lo": 7.9e-9,
              "p0_end_first": 3.3, "p0_end_second": 0.0}
    values.update(changes)
    return values


def test_arc_point_positive_and_negative_sense():
    found = measure.arc_point(printed(), 0, "positive_unate", 3.3, 5.35e-9)
    assert found["cell_rise"] == pytest.approx(1.025e-9, rel=1e-9, abs=0)
    assert found["cell_fall"] == pytest.approx(2.025e-9, rel=1e-9, abs=0)
    inverted = printed(p0_out_fall_hi=1.05e-9, p0_out_fall_mid=1.25e-9, p0_out_fall_lo=1.45e-9,
                       p0_out_rise_lo=7.1e-9, p0_out_rise_mid=7.5e-9, p0_out_rise_hi=7.9e-9,
                       p0_end_first=0.0, p0_end_second=3.3)
    found = measure.arc_point(inverted, 0, "negative_unate", 3.3, 5.35e-9)
    assert found["cell_fall"] == pytest.approx(1.025e-9, rel=1e-9, abs=0)
    assert found["cell_rise"] == pytest.approx(2.025e-9, rel=1e-9, abs=0)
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
    assert found["rise_capacitance"] == pytest.approx(0.1e-12, rel=1e-9, abs=0)
    assert found["fall_capacitance"] == pytest.approx(0.15e-12, rel=1e-9, abs=0)
    assert found["capacitance"] == pytest.approx(0.125e-12, rel=1e-9, abs=0)


@pytest.mark.parametrize("changes", [
    {"p0_out_rise_mid": 1.05e-9},
    {"p0_out_rise_hi": 1.25e-9},
    {"p0_out_fall_mid": 7.1e-9},
    {"p0_out_fall_lo": 7.5e-9},
])
def test_arc_point_rejects_crossings_at_equal_times(changes):
    with pytest.raises(measure.MeasureError, match="out of order"):
        measure.arc_point(printed(**changes), 0, "positive_unate", 3.3, 5.35e-9)
