import math
from pathlib import Path

import pytest

from aspen_bounce import benches, bisect, immunity as noise, measure
from aspen_bounce.cells import Arc, Cell, Pin, cell as definition
from aspen_bounce.config import Corner
from aspen_bounce.spice import Deck, Runner, SessionTask, SpiceError, drive, subcircuits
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


def search(cell, netlist, side, request, runner):
    base = benches.immunity_base(cell, TYP, netlist, side, request.load, f"immunity/{side}")
    task = SessionTask(f"immunity/{side}/{request.width:.6g}", base, noise.Search(request, "p2c", TYP, side))
    return runner.drive({"search": (yield_once(task))})["search"][0].value


def yield_once(task):
    return (yield [task])


def immunity(cell, netlist, side, width, load, runner, guess=1.5, spread=0.1):
    return search(cell, netlist, side, noise.Height(width, load, guess, spread), runner)


@pytest.mark.parametrize("side, crossing", [("low", THRESHOLD), ("high", 3.3 - THRESHOLD)])
def test_immunity_bench_on_an_rc_receiver(runner, side, crossing):
    # x must rise by 1 V from 0 V on the low side and fall by 2.3 V from 3.3 V on the high side.
    # A 2 ns triangle through the 1 ns RC peaks at 2 - ln(2e - 1) = 0.510 of its height, 1.5 ns
    # after it starts, so the low side flips from 1.96 V and the high side would need 4.51 V.
    width = 2 * NS
    expected = crossing / unit_peak(width)
    assert unit_peak(width) == close(2 - math.log(2 * math.e - 1), rel=1e-6)
    if expected > TYP.vddio:
        with pytest.raises(SpiceError, match="no crossing between .* and the full swing"):
            immunity(RC_RECEIVER, RC_NETLIST, side, width, 0.1 * PF, runner)
    else:
        found = immunity(RC_RECEIVER, RC_NETLIST, side, width, 0.1 * PF, runner)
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


# A session step against a fresh session

class Steps:
    """Runs a list of (width, height) pulses on a low-side session and returns what each printed."""

    def __init__(self, pulses):
        self.pulses = pulses

    def run(self, step):
        return [step(*benches.immunity_step("p2c", TYP, "low", width, height)) for width, height in self.pulses]


def test_step_after_others_equals_a_fresh_session(tmp_path):
    # The same pulse run third in one session and first in another must print the same values,
    # so a step's result does not depend on the steps before it
    netlist = (ROOT / "netlist/sg13g2_io.sp").read_text()
    cell = definition("sg13g2_IOPadIn")
    base = benches.immunity_base(cell, TYP, netlist, "low", 0.05 * PF, "immunity/history")
    printed = []
    for folder, pulses in (("long", [(5 * NS, 0.9), (0.5 * NS, 2.0), (1 * NS, 1.06)]), ("short", [(1 * NS, 1.06)])):
        runner = Runner(cache_dir=tmp_path / folder / "cache", run_dir=tmp_path / folder / "run", workers=1,
                        log=lambda line: None)
        [result] = runner.drive({"steps": yield_once(SessionTask("history", base, Steps(pulses)))})["steps"]
        printed.append(result[-1])
    assert printed[0] == printed[1]
    assert printed[0]["extreme"] > TYP.vdd / 2


# Floor, sampling and table on a synthetic receiver

def synthetic(floor, shift=0.0):
    def height(width, load):
        if width < floor:
            return math.inf
        return shift + 0.6 + 2.6 * (floor / width) ** 1.2 + 0.4 * load / PF * (floor / width)
    return height


def run_table(side, floor, loads, prior=None, threshold=None):
    threshold = threshold or synthetic(floor)
    searches = []

    def answer(request):
        searches.append(request)
        return noise.run_search(request, 3.3, lambda width, height: height > threshold(width, request.load))

    return drive({"table": noise.immunity_table(side, 3.3, loads, prior)}, answer)["table"], searches, threshold


def test_table_starts_at_the_floor_and_follows_the_receiver():
    loads = [0.024 * PF, 0.096 * PF, 0.24 * PF]
    table, searches, threshold = run_table("low", 0.2 * NS, loads)
    assert 0.2 * NS <= table.floor <= 0.2 * NS * bisect.FLOOR_RATIO
    assert table.widths[0] == table.floor and table.widths[-1] == noise.WIDEST
    assert len(table.sampled) <= 16
    for width in (0.3 * NS, 1.7 * NS, 15 * NS):
        for load in (0.05 * PF, 0.2 * PF):
            written = measure.interpolate(table.widths, table.loads, table.rows, width, load)
            assert abs(written - threshold(width, load)) <= max(0.05 * threshold(width, load), 0.02)


def test_floor_is_searched_at_the_largest_load_and_checked_at_the_smallest():
    loads = [0.024 * PF, 0.24 * PF]
    _, searches, _ = run_table("low", 0.2 * NS, loads)
    floors = [request for request in searches if isinstance(request, noise.Floor)]
    assert [request.load for request in floors] == [0.24 * PF, 0.024 * PF]
    assert floors[1].narrowest > 0.2 * NS

    # a receiver whose smallest load needs the wider pulse takes that load's floor
    def threshold(width, load):
        floor = 0.3 * NS if load < 0.1 * PF else 0.2 * NS
        return math.inf if width < floor else 1.0
    table, _, _ = run_table("low", 0.2 * NS, loads, threshold=threshold)
    assert 0.3 * NS <= table.floor <= 0.3 * NS * bisect.FLOOR_RATIO


def test_starting_points_of_the_largest_load_start_from_the_smallest():
    loads = [0.024 * PF, 0.24 * PF]
    table, searches, _ = run_table("high", 4 * NS, loads)
    heights = [request for request in searches if isinstance(request, noise.Height)]
    chain, others = heights[:4], heights[4:8]
    assert [request.load for request in chain] == [loads[0]] * 4
    assert [request.width for request in chain] == sorted(request.width for request in chain)
    assert chain[0].guess == 3.3
    for request in others:
        assert request.load == loads[1] and request.spread == noise.LOAD_SPREAD
        assert request.guess == table.sampled[(request.width, loads[0])].amplitude


def test_table_from_a_prior_of_the_same_receiver_takes_few_runs():
    loads = [0.024 * PF, 0.096 * PF, 0.24 * PF]
    first, _, threshold = run_table("low", 0.2 * NS, loads)
    second, searches, _ = run_table("low", 0.2 * NS, loads, prior=first)
    assert second.floor == first.floor
    assert second.runs <= len(second.sampled) * 3 + 3
    for width in (0.3 * NS, 1.7 * NS, 15 * NS):
        written = measure.interpolate(second.widths, second.loads, second.rows, width, 0.2 * PF)
        assert abs(written - threshold(width, 0.2 * PF)) <= max(0.05 * threshold(width, 0.2 * PF), 0.02)


def test_prior_of_another_receiver_still_gives_its_own_table():
    # A receiver 150 mV above the prior's costs wider brackets, never a wrong height
    loads = [0.024 * PF, 0.24 * PF]
    first, _, _ = run_table("low", 0.2 * NS, loads)
    shifted = synthetic(0.2 * NS, shift=0.15)
    second, _, _ = run_table("low", 0.2 * NS, loads, prior=first, threshold=shifted)
    for (width, load), found in second.sampled.items():
        assert found.low <= shifted(width, load) < found.high <= found.low + bisect.RESOLUTION


def test_full_swing_that_does_not_flip_above_the_floor_is_an_error():
    # A receiver that a full swing flips from 1 ns to 5 ns and again at 20 ns only, so the
    # floor search finds 1 ns and the starting points above 5 ns are immune
    def threshold(width, load):
        return 1.0 if (1 * NS <= width < 5 * NS or width >= 20 * NS) else math.inf

    with pytest.raises(noise.ImmunityError, match="no crossing between .* and the full swing"):
        run_table("low", 1 * NS, [0.024 * PF, 0.24 * PF], threshold=threshold)


def test_receiver_that_no_full_swing_flips_has_no_table():
    with pytest.raises(noise.ImmunityError, match="no table can start"):
        run_table("high", 1 * NS, [0.024 * PF, 0.24 * PF], threshold=lambda width, load: math.inf)


def test_noise_entries_join_the_arc_with_their_own_index_and_template():
    arc = RC_RECEIVER.arcs[0]
    low = noise.Immunity("low", 0.1 * NS, [0.1 * NS, 20 * NS], [0.024 * PF, 0.24 * PF],
                                [[2.5, 2.9], [0.7, 0.71]], {}, 4e-3, "target", 30)
    high = noise.Immunity("high", 4 * NS, [4 * NS, 8 * NS, 20 * NS], [0.024 * PF, 0.24 * PF],
                                 [[3.3, 3.3], [3.2, 3.21], [3.0, 3.01]], {}, 2e-3, "target", 20)
    entries = noise.noise_timings(arc, [low, high])
    assert [(entry["related_pin"], entry["timing_type"], entry["template"], list(entry["tables"])) for entry in entries] == [
        ("pad", "combinational", "noise_template_2x2", ["noise_immunity_low"]),
        ("pad", "combinational", "noise_template_3x2", ["noise_immunity_high"])]
    assert entries[1]["index_1"] == high.widths and entries[1]["tables"]["noise_immunity_high"] == high.rows
    templates = noise.noise_templates({("rc", "low"): low, ("rc", "high"): high})
    assert templates["noise_template_3x2"]["variable_1"] == "input_noise_width"
    assert templates["noise_template_3x2"]["variable_2"] == "total_output_net_capacitance"
    assert templates["noise_template_2x2"]["group"] == "noise_lut_template"
