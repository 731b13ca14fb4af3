import math
from pathlib import Path

import pytest

from aspen_bounce import benches, bisect, characterise, measure
from aspen_bounce.cells import Arc, Cell, Pin, cell as definition
from aspen_bounce.config import Corner
from aspen_bounce.spice import Deck, Runner, render, subcircuits
from tolerance import close

ROOT = Path(__file__).parent.parent
TYP = Corner("typ", "tt", 1.2, 3.3, 25.0, "sg13g2_io_typ_1p2V_3p3V_25C")
NS, PF = 1e-9, 1e-12


# Values the immunity deck prints

@pytest.mark.parametrize("side, extreme, flipped", [
    ("low", 0.61, True), ("low", 0.59, False), ("high", 0.59, True), ("high", 0.61, False)])
def test_immunity_run_flips_past_half_vdd_on_either_side(side, extreme, flipped):
    rest = 0.0 if side == "low" else 1.2
    assert measure.immunity_run({"rest": rest, "extreme": extreme, "end": rest}, side, 1.2) is flipped


@pytest.mark.parametrize("name, level, message", [
    ("rest", 0.025, "should rest"), ("end", 0.025, "should rest"), ("end", float("nan"), "nan")])
def test_immunity_run_rejects_an_output_off_its_rest_level(name, level, message):
    values = {"rest": 0.0, "extreme": 0.1, "end": 0.0, name: level}
    with pytest.raises(measure.MeasureError, match=message):
        measure.immunity_run(values, "low", 1.2)


def test_immunity_run_rest_just_inside_the_limit_and_a_missing_value():
    # 2% of 1.2 V is 24 mV
    assert not measure.immunity_run({"rest": 0.023, "extreme": 0.1, "end": 1.2 - 1.177}, "low", 1.2)
    assert not measure.immunity_run({"rest": 1.177, "extreme": 1.1, "end": 1.177}, "high", 1.2)
    with pytest.raises(measure.MeasureError, match="no value extreme"):
        measure.immunity_run({"rest": 0.0, "end": 0.0}, "low", 1.2)


# An RC receiver: the pad charges x through 1 kOhm into 1 pF, and p2c switches where x
# crosses 1 V. Its immunity follows from the RC's ramp response as written below.
RC_RECEIVER = Cell(
    "rc_receiver",
    ports=("iovdd", "iovss", "p2c", "pad", "vdd", "vss"),
    pins=(Pin("pad", "input", "pad"), Pin("p2c", "output", "core")),
    arcs=(Arc("pad", "p2c", "positive_unate", settle=1e-9, step=5e-12),),
)
RC_NETLIST = (
    ".subckt rc_receiver iovdd iovss p2c pad vdd vss\n"
    "R1 pad x 1k\n"
    "C1 x vss 1p\n"
    "B1 p2c vss V = 0.6 + 0.6 * tanh(200 * (v(x) - 1.0))\n"
    ".ends rc_receiver\n"
)
TAU = 1e-9
THRESHOLD = 1.0


def unit_peak(width):
    """Peak of x for a unit triangle of base width: ramps up, down twice, up again, each through the RC."""
    half = width / 2

    def ramp(time):
        return time - TAU * (1 - math.exp(-time / TAU)) if time > 0 else 0.0

    times = [width * step / 20000 for step in range(40001)]
    return max((ramp(time) - 2 * ramp(time - half) + ramp(time - width)) / half for time in times)


@pytest.fixture
def runner(tmp_path):
    return Runner(cache_dir=tmp_path / "cache", run_dir=tmp_path / "run", workers=2, log=lambda line: None)


def immunity(cell, netlist, side, width, load, runner, guess=None):
    def answer(requests):
        decks = [benches.immunity_deck(cell, TYP, netlist, side, width, height, load, f"immunity/{side}/{height:.6g}")
                 for height in requests]
        results = runner.run(decks)
        return [measure.immunity_run(values, side, TYP.vdd, deck.name) for deck, values in zip(decks, results)]

    return bisect.drive(bisect.search(TYP.vddio, guess), answer)


@pytest.mark.parametrize("side, crossing", [("low", THRESHOLD), ("high", 3.3 - THRESHOLD)])
def test_immunity_bench_on_an_rc_receiver(runner, side, crossing):
    # x must rise by 1 V from 0 V on the low side and fall by 2.3 V from 3.3 V on the high side.
    # A 2 ns triangle through the 1 ns RC peaks at 2 - ln(2e - 1) = 0.510 of its height, 1.5 ns
    # after it starts, so the low side flips from 1.96 V and the high side would need 4.51 V.
    width = 2 * NS
    expected = crossing / unit_peak(width)
    assert unit_peak(width) == close(2 - math.log(2 * math.e - 1), rel=1e-6)
    found = immunity(RC_RECEIVER, RC_NETLIST, side, width, 0.1 * PF, runner)
    if expected > TYP.vddio:
        assert found.immune
    else:
        assert found.amplitude == close(expected, absolute=5e-3)


def test_immunity_bench_on_an_rc_receiver_at_a_second_width(runner):
    # 6 ns: 0.777 of the height, so the low side flips near 1.29 V and the high side near 2.96 V
    width = 6 * NS
    for side, crossing in (("low", THRESHOLD), ("high", 3.3 - THRESHOLD)):
        found = immunity(RC_RECEIVER, RC_NETLIST, side, width, 0.1 * PF, runner)
        assert found.amplitude == close(crossing / unit_peak(width), absolute=5e-3)


# One point of the real receiver against a direct sweep written apart from the bench: a PULSE
# triangle (a 1 fs top, because a zero pulse width reads as the default) stepped in 2 mV.
SWEEP = """* direct sweep of sg13g2_IOPadIn, 1 ns triangle from 0 V, p2c load 0.024 pF
{% for line in corner.model_lines() %}
{{ line }}
{% endfor %}
.temp {{ corner.temp }}
{{ subcircuits }}
Vvdd vdd 0 {{ corner.vdd }}
Vvss vss 0 0
Viovdd iovdd 0 {{ corner.vddio }}
Viovss iovss 0 0
Vnoise pad 0 PULSE(0 1 0.5n 0.5n 0.5n 1f 100n)
Xdut iovdd iovss p2c pad vdd vss sg13g2_IOPadIn
Cload p2c 0 0.024p
.control
set num_threads=1
let height = {{ first }}
let flipped = 0
while height < {{ last }}
  alter @vnoise[pulse] = [ 0 $&height 0.5n 0.5n 0.5n 1f 100n ]
  tran 5p 5.5n
  meas tran top max v(p2c)
  if top > {{ corner.vdd / 2 }}
    if flipped = 0
      let flipped = height
    end
  end
  destroy all
  let height = height + {{ step }}
end
echo "flipped = $&flipped"
quit
.endc
.end
"""


def test_receiver_point_against_a_direct_sweep(runner, tmp_path):
    netlist = (ROOT / "netlist/sg13g2_io.sp").read_text()
    corner = TYP
    cell = definition("sg13g2_IOPadIn")
    found = immunity(cell, netlist, "low", 1 * NS, 0.024 * PF, runner)

    environment = __import__("jinja2").Environment(trim_blocks=True, lstrip_blocks=True)
    text = environment.from_string(SWEEP).render(corner=corner, subcircuits=subcircuits(netlist, [cell.name]),
                                                 first=1.0, last=1.1, step=0.002)
    [swept] = runner.run([Deck("immunity/sweep", text, ["flipped"])])
    assert 1.0 < swept["flipped"] < 1.1
    assert abs(found.amplitude - swept["flipped"]) <= 10e-3


# Floor, sampling and table on a synthetic receiver

def synthetic(floor):
    def height(width, load):
        if width < floor:
            return math.inf
        return 0.6 + 2.6 * (floor / width) ** 1.2 + 0.4 * load / PF * (floor / width)
    return height


def run_table(side, floor, loads):
    threshold = synthetic(floor)
    runs = []

    def answer(requests):
        runs.extend(requests)
        return [run.height > threshold(run.width, run.load) for run in requests]

    return bisect.drive(characterise.immunity_table(side, 3.3, loads), answer), runs, threshold


def test_table_starts_at_the_floor_and_follows_the_receiver():
    loads = [0.024 * PF, 0.096 * PF, 0.24 * PF]
    table, runs, threshold = run_table("low", 0.2 * NS, loads)
    assert 0.2 * NS <= table.floor <= 0.2 * NS * bisect.FLOOR_RATIO
    assert table.widths[0] == table.floor and table.widths[-1] == characterise.WIDEST
    assert len(table.sampled) <= 16 and table.runs < len(runs)
    for width in (0.3 * NS, 1.7 * NS, 15 * NS):
        for load in (0.05 * PF, 0.2 * PF):
            written = measure.interpolate(table.widths, table.loads, table.rows, width, load)
            assert abs(written - threshold(width, load)) <= max(0.05 * threshold(width, load), 0.02)


def test_every_search_after_the_first_of_a_load_starts_from_a_neighbour():
    loads = [0.024 * PF, 0.24 * PF]
    table, runs, _ = run_table("high", 4 * NS, loads)
    # a search from scratch runs 0 V; there is one such search per load of the starting points
    assert sum(run.height == 0.0 for run in runs) == len(loads)


def test_full_swing_that_does_not_flip_above_the_floor_is_an_error():
    # A receiver that a full swing flips from 1 ns to 5 ns and again at 20 ns only, so the
    # floor search finds 1 ns and the starting points above 5 ns are immune
    def flips(run):
        return run.height > 1.0 and (1 * NS <= run.width < 5 * NS or run.width >= 20 * NS)

    with pytest.raises(characterise.ImmunityError, match="above the table's floor"):
        bisect.drive(characterise.immunity_table("low", 3.3, [0.024 * PF, 0.24 * PF]),
                     lambda requests: [flips(run) for run in requests])


def test_receiver_that_no_full_swing_flips_has_no_table():
    with pytest.raises(characterise.ImmunityError, match="no table can start"):
        bisect.drive(characterise.immunity_table("high", 3.3, [0.024 * PF, 0.24 * PF]),
                     lambda requests: [False] * len(requests))


def test_noise_entries_join_the_arc_with_their_own_index_and_template():
    arc = RC_RECEIVER.arcs[0]
    low = characterise.Immunity("low", 0.1 * NS, [0.1 * NS, 20 * NS], [0.024 * PF, 0.24 * PF],
                                [[2.5, 2.9], [0.7, 0.71]], {}, 4e-3, "target", 30)
    high = characterise.Immunity("high", 4 * NS, [4 * NS, 8 * NS, 20 * NS], [0.024 * PF, 0.24 * PF],
                                 [[3.3, 3.3], [3.2, 3.21], [3.0, 3.01]], {}, 2e-3, "target", 20)
    entries = characterise.noise_timings(arc, [low, high])
    assert [(entry["related_pin"], entry["timing_type"], entry["template"], list(entry["tables"])) for entry in entries] == [
        ("pad", "combinational", "noise_template_2x2", ["noise_immunity_low"]),
        ("pad", "combinational", "noise_template_3x2", ["noise_immunity_high"])]
    assert entries[1]["index_1"] == high.widths and entries[1]["tables"]["noise_immunity_high"] == high.rows
    templates = characterise.noise_templates({("rc", "low"): low, ("rc", "high"): high})
    assert templates["noise_template_3x2"]["variable_1"] == "input_noise_width"
    assert templates["noise_template_3x2"]["variable_2"] == "total_output_net_capacitance"
    assert templates["noise_template_2x2"]["group"] == "noise_lut_template"
