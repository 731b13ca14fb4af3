from pathlib import Path

import pytest

from aspen_bounce.studies.ssn import bench as ssn, pushout
from aspen_bounce.config import Corner, Package
from tolerance import close

ROOT = Path(__file__).parents[1]
TYP = Corner("typ", "tt", 1.2, 3.3, 25.0, "sg13g2_io_typ_1p2V_3p3V_25C")
NS, PS = 1e-9, 1e-12
PGA2 = Package("PGA2", 2e-9, 2e-12, 2e-3)
TIMING = ssn.Timing(rise=1e-9, gap=80e-9, slew=0.1e-9, step=2e-12, sample=10e-12)
SETTINGS = ssn.Settings(board_load=10e-12, shared=1, decoupling_capacitance=30e-9, decoupling_resistance=0.3,
                        timing=TIMING)
OUT30 = "sg13g2_IOPadOut30mA"
GROUP = (ROOT / "netlist" / "sg13g2_io_group.sp").read_text()


@pytest.mark.parametrize("pushouts, picked", [
    ({0.0: 20 * PS, 0.1e-9: 35 * PS, 0.2e-9: 10 * PS}, (0.1e-9, 35 * PS)),
    ({0.0: 10 * PS, 0.1e-9: 35 * PS, 0.2e-9: 20 * PS}, (0.1e-9, 35 * PS)),
    ({0.0: 35 * PS, 0.1e-9: 20 * PS, 0.2e-9: 10 * PS}, (0.0, 35 * PS)),
    # A speed-up larger in size than every slow-down is the worst, and keeps its sign
    ({0.0: 20 * PS, 0.1e-9: -40 * PS, 0.2e-9: 35 * PS}, (0.1e-9, -40 * PS)),
    ({0.0: -20 * PS, 0.1e-9: 40 * PS, 0.2e-9: -35 * PS}, (0.1e-9, 40 * PS)),
    # Equal sizes go to the smaller offset
    ({0.2e-9: 30 * PS, 0.1e-9: -30 * PS}, (0.1e-9, -30 * PS)),
])
def test_worst_pushout_over_offsets(pushouts, picked):
    assert pushout.worst(pushouts) == picked


def test_worst_of_nothing_fails():
    with pytest.raises(pushout.PushoutError, match="no pushout"):
        pushout.worst({})


def ramp_wave(edge_time, rising, delay, stop=20e-9, sample=10e-12, settle_to=None):
    """A board node that crosses half of vddio delay after edge_time, on a 1 ns straight edge."""
    times = [index * sample for index in range(int(round(stop / sample)) + 1)]
    start, end = (0.0, TYP.vddio) if rising else (TYP.vddio, 0.0)
    middle = edge_time + delay
    wave = []
    for time in times:
        share = min(max((time - middle) / 1e-9 + 0.5, 0.0), 1.0)
        wave.append(start + (end - start) * share)
    if settle_to is not None:
        wave[-1] = settle_to
    return times, wave


def test_board_delay_and_a_missing_crossing():
    times, wave = ramp_wave(2e-9, True, 2.5e-9)
    assert ssn.board_delay(times, wave, 2e-9, "rise", TYP.vddio, "test") == close(2.5e-9, rel=1e-6)
    with pytest.raises(ssn.SsnError, match="does not fall through 1.65 V"):
        ssn.board_delay(times, wave, 2e-9, "fall", TYP.vddio, "test")
    with pytest.raises(ssn.SsnError, match="does not rise through 1.65 V after"):
        ssn.board_delay(times, wave, 10e-9, "rise", TYP.vddio, "test")


def quiet_bench(**change):
    values = dict(cell=OUT30, package=PGA2, count=4, settings=SETTINGS, group_edge="fall", quiet_edge="rise",
                  offset=0.1e-9)
    values.update(change)
    return pushout.QuietBench(**values)


def test_quiet_delay_and_a_victim_that_never_settles():
    bench = quiet_bench()
    edge_time = bench.quiet_start + TIMING.ramp / 2
    times, wave = ramp_wave(edge_time, True, 2.4e-9, stop=bench.stop)
    assert pushout.quiet_delay({"time": times, "quiet": wave}, bench, TYP, "test") == close(2.4e-9, rel=1e-6)
    times, wave = ramp_wave(edge_time, True, 2.4e-9, stop=bench.stop, settle_to=0.97 * TYP.vddio)
    with pytest.raises(pushout.PushoutError, match="the quiet output never settles"):
        pushout.quiet_delay({"time": times, "quiet": wave}, bench, TYP, "test")


def test_a_quiet_run_cut_short_fails():
    bench = quiet_bench()
    times, wave = ramp_wave(bench.quiet_start, True, 2.4e-9, stop=bench.stop - 1e-9)
    with pytest.raises(pushout.PushoutError, match="the run ends at"):
        pushout.quiet_delay({"time": times, "quiet": wave}, bench, TYP, "test")


def test_baseline_of_another_bench_fails():
    base = pushout.Baseline(OUT30, "PGA2", 2.0e-9, 1.8e-9)
    assert pushout.pushout({"rise": 2.1e-9, "fall": 1.7e-9}, OUT30, "PGA2", base) == close(
        {"rise": 0.1e-9, "fall": -0.1e-9}, rel=1e-6)
    with pytest.raises(pushout.PushoutError, match="baseline of sg13g2_IOPadOut30mA in PGA2 can't serve"):
        pushout.pushout({"rise": 2.1e-9, "fall": 1.7e-9}, OUT30, "DIP", base)
    with pytest.raises(pushout.PushoutError, match="can't serve sg13g2_IOPadOut4mA"):
        pushout.pushout({"rise": 2.1e-9, "fall": 1.7e-9}, "sg13g2_IOPadOut4mA", "PGA2", base)


def test_glitch_held_low_and_high():
    bench = quiet_bench(quiet_edge=None, held="low")
    times = [index * 1e-11 for index in range(int(round(bench.stop / 1e-11)) + 1)]
    wave = [0.0] * len(times)
    wave[500] = 0.2
    assert pushout.glitch({"time": times, "quiet": wave}, bench, TYP, "test") == close(0.2)
    high = quiet_bench(quiet_edge=None, held="high")
    wave = [TYP.vddio] * len(times)
    wave[500] = TYP.vddio - 0.15
    assert pushout.glitch({"time": times, "quiet": wave}, high, TYP, "test") == close(0.15)


@pytest.mark.parametrize("change, message", [
    ({"group_edge": "up"}, "group edge"), ({"quiet_edge": "down"}, "quiet edge"),
    ({"held": "low"}, "either switches"), ({"quiet_edge": None}, "either switches"),
    ({"quiet_edge": None, "held": "middle"}, "held level"), ({"offset": -1e-12}, "offset"),
    ({"count": 0}, "one driver or more"),
])
def test_quiet_bench_refuses(change, message):
    with pytest.raises(ssn.SsnError, match=message):
        quiet_bench(**change)


def test_quiet_deck():
    bench = quiet_bench(offset=0.25e-9)
    deck = pushout.quiet_deck(bench, TYP, GROUP)
    text = deck.text
    # The group falls from high at 1 ns; the quiet output rises from low 0.25 ns later, both on the die rails
    assert "Vshare share 0 PWL(0 1 1e-09 1 1.125e-09 0)" in text
    assert "Vshare_q share_q 0 PWL(0 0 1.25e-09 0 1.375e-09 1)" in text
    assert "Bc2p_q c2p_q 0 V = v(vss_d) + v(share_q) * (v(vdd_d) - v(vss_d))" in text
    assert "Xq c2p_q iovdd_d iovss_d pad_q vdd_d vss_d sg13g2_IOPadOut30mA\n" in text
    assert "Xd1 c2p iovdd_d iovss_d pad_d1 vdd_d vss_d sg13g2_IOPadOut30mA mult=4" in text
    assert "Cload_q board_q 0 1e-11" in text and "Cload_d1 board_d1 0 4e-11" in text
    # 1.25 ns launch + 0.125 ns ramp + the cell's 15 ns settle, on the 10 ps grid
    assert bench.stop == close(16.38e-9, rel=1e-9)
    assert deck.waves[-1] == "quiet"


def test_ideal_deck_has_no_package_and_the_no_decoupling_deck_no_decoupling():
    netlist = (ROOT / "netlist" / "sg13g2_io.sp").read_text()
    ideal = ssn.deck(ssn.Bench(OUT30, PGA2, 1, SETTINGS), TYP, netlist, GROUP, ideal=True)
    assert "Vdie_iovss iovss_d 0 0" in ideal.text and "Liovss" not in ideal.text and "Cdecoupling" not in ideal.text
    assert ideal.name.endswith("/ideal") and ideal.waves == ("board",)
    import dataclasses
    plain = dataclasses.replace(SETTINGS, decoupling_capacitance=None, decoupling_resistance=None)
    bare = ssn.deck(ssn.Bench(OUT30, PGA2, 1, plain), TYP, netlist, GROUP)
    assert "Liovss" in bare.text and "Cdecoupling" not in bare.text and bare.name.endswith("/no_decoupling")


class QuietRunner:
    """Answers quiet decks with waves: the group's and the quiet output's board nodes step at 5 ns. The
    decks named in unsettled end 4% off the quiet output's rail unless they are the longer-tail run."""

    def __init__(self, unsettled=(), still=False):
        self.unsettled, self.still, self.decks = unsettled, still, []

    def run(self, decks, label=""):
        self.decks += decks
        return [self.waves(deck) for deck in decks]

    def waves(self, deck):
        stop = float(next(line for line in deck.text.splitlines() if line.startswith("tran ")).split()[2])
        times = [index * 1e-11 for index in range(int(round(stop / 1e-11)) + 1)]
        parts = deck.name.split("/")
        group_edge, quiet = parts[6], parts[7]
        levels = {"rise": (0.0, TYP.vddio), "fall": (TYP.vddio, 0.0), "held_low": (0.0, 0.0),
                  "held_high": (TYP.vddio, TYP.vddio)}
        quiet_levels = levels["held_low" if quiet == "held_low" else "held_high" if quiet == "held_high"
                              else quiet.split("_")[0]]
        group = [levels[group_edge][time >= 5e-9] for time in times]
        wave = [quiet_levels[time >= 5e-9] for time in times]
        key = "/".join(parts[6:8])
        if key in self.unsettled and ("tail_" not in deck.name or self.still):
            wave[-1] += 0.04 * TYP.vddio * (1 if quiet_levels[1] == 0 else -1)
        return {"time": times, "board": group, "quiet": wave, "iovss": [0.0] * len(times),
                "iovdd": [TYP.vddio] * len(times)}


def quiet_study():
    from aspen_bounce.studies.ssn import study as ssn_study
    study = ssn.Study((OUT30,), ("PGA2",), (4,), 0, 4, 1, (4,))
    curves = {(OUT30, "PGA2"): {4: {"period": 0.36e-9}}}
    bases = {(OUT30, "PGA2"): pushout.Baseline(OUT30, "PGA2", 3.0e-9, 3.0e-9)}
    return ssn_study, study, curves, bases


def test_quiet_runs_that_have_not_settled_run_again_with_a_longer_tail():
    ssn_study, study, curves, bases = quiet_study()
    runner = QuietRunner(unsettled=("rise/rise_0ns",))
    ssn_study.quiet_outputs(runner, study, SETTINGS, TYP, {"PGA2": PGA2}, GROUP, curves, bases)
    assert len(runner.decks) == 8 + 1 and runner.decks[-1].name.endswith("/rise/rise_0ns/tail_80ns")
    quiet = curves[(OUT30, "PGA2")][4]["quiet"]
    # The quiet output's board node steps between the samples at 4.99 and 5 ns, so it crosses half of vddio
    # at 4.995 ns, and its c2p crosses 50% at 1.0625 ns
    assert quiet["same"]["zero_offset"]["rise"] == close(4.995e-9 - 1.0625e-9 - 3.0e-9, rel=1e-6)


def test_a_quiet_output_that_never_settles_fails():
    ssn_study, study, curves, bases = quiet_study()
    runner = QuietRunner(unsettled=("fall/held_high",), still=True)
    with pytest.raises(pushout.NotSettled, match="held_high/tail_80ns: the quiet output never settles"):
        ssn_study.quiet_outputs(runner, study, SETTINGS, TYP, {"PGA2": PGA2}, GROUP, curves, bases)
