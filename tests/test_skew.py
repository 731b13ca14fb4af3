import hashlib
import math
import re
from dataclasses import replace
from pathlib import Path

import pytest

from aspen_bounce.studies.skew import study as skew
from aspen_bounce.studies.ssn import bench as ssn, checks as ssn_checks, pushout
from aspen_bounce.config import Corner, Package, read_packages
from aspen_bounce.studies.skew.equations import NotUnderdamped, Network, best_skew, discriminant, network, quasi_period
from fakes import CannedRunner
from tolerance import close

ROOT = Path(__file__).parents[1]
NS = 1e-9
TYP = Corner("typ", "tt", 1.2, 3.3, 25.0, "sg13g2_io_typ_1p2V_3p3V_25C")
OUT30 = "sg13g2_IOPadOut30mA"
CELLS = [OUT30, "sg13g2_IOPadOut4mA", "sg13g2_IOPadOut16mA", "sg13g2_IOPadTriOut4mA", "sg13g2_IOPadTriOut16mA",
         "sg13g2_IOPadTriOut30mA", "sg13g2_IOPadInOut30mA"]
PGA2 = Package("PGA2", 2e-9, 2e-12, 2e-3)
PGA2_QUASI = 0.3974e-9
STUB = ".subckt sg13g2_IOPadOut30mA c2p iovdd iovss pad vdd vss mult=1\n.ends sg13g2_IOPadOut30mA\n"
SETTINGS = ssn.Settings(board_load=10e-12, shared=1, decoupling_capacitance=30e-9, decoupling_resistance=0.3,
                        timing=ssn.Timing(rise=1 * NS, gap=80 * NS, slew=0.1 * NS, step=2e-12, sample=10e-12,
                                          quiet_step=5e-12))
TIMING = skew.SkewTiming(launch=1 * NS, largest=4 * NS, tail=6 * NS, slew=0.1 * NS, step=2e-12, sample=10e-12)


# Equations 3.2 to 3.5

def test_thesis_network_against_the_hand_figures():
    thesis = Network("thesis", 1e-3, 5e-9, 1e-12)
    assert thesis.discriminant == close(-2.0e4, rel=1e-3)
    assert thesis.quasi_period == close(0.4443e-9, rel=1e-3)
    assert thesis.noise_period == close(0.2221e-9, rel=1e-3)
    assert thesis.best_skew(0.397e-9) / 0.397e-9 == close(0.78, rel=1e-3)


def test_thesis_entry_of_the_package_sets():
    entry = read_packages(ROOT / "config" / "packages.toml")["thesis"]
    assert (entry.resistance, entry.inductance, entry.capacitance) == (close(1e-3), close(5e-9), close(1e-12))
    assert ssn.quasi_period(entry) == network(entry).quasi_period


def test_underdamped_limit_from_both_sides():
    limit = math.sqrt(4 * 5e-9 / 1e-12)
    assert math.isfinite(quasi_period(limit * (1 - 1e-6), 5e-9, 1e-12))
    for resistance in (limit * (1 + 1e-6), limit):
        with pytest.raises(NotUnderdamped, match="not underdamped"):
            quasi_period(resistance, 5e-9, 1e-12)
    assert ssn.quasi_period(Package("past", 5e-9, 1e-12, limit * (1 + 1e-6))) is None


@pytest.mark.parametrize("resistance, inductance, capacitance", [
    (-1e-3, 5e-9, 1e-12), (1e-3, -5e-9, 1e-12), (1e-3, 5e-9, -1e-12), (1e-3, 0.0, 1e-12), (1e-3, 5e-9, 0.0),
    ("1m", 5e-9, 1e-12), (1e-3, None, 1e-12), (1e-3, 5e-9, math.nan), (math.inf, 5e-9, 1e-12), (True, 5e-9, 1e-12)])
def test_garbled_or_negative_network_fails(resistance, inductance, capacitance):
    with pytest.raises(ValueError):
        discriminant(resistance, inductance, capacitance)
    with pytest.raises(ValueError):
        quasi_period(resistance, inductance, capacitance)


@pytest.mark.parametrize("rise_time", [-0.397e-9, 0.0, math.nan, "0.397n", None])
def test_garbled_or_negative_rise_time_fails(rise_time):
    with pytest.raises(ValueError, match="T must be"):
        best_skew(rise_time, 0.4443e-9)


def test_chapter3_rows_give_measured_and_thesis_skews():
    packages = {"PGA2": PGA2, "damped": Package("damped", 5e-9, 1e-12, 150.0)}
    rows = skew.chapter3_rows(packages, ["PGA2", "damped"], {"PGA2": {"group": {"rise_time": 1.0e-9}}})
    assert rows[0]["at_measured"] == close((1.0e-9 + rows[0]["quasi_period"] / 2) / 2)
    assert rows[0]["at_thesis"] == close((0.397e-9 + rows[0]["quasi_period"] / 2) / 2)
    assert rows[1]["quasi_period"] is None and rows[1]["at_thesis"] is None and rows[1]["discriminant"] > 0
    text = "\n".join(skew.chapter3_lines(rows))
    assert "| damped | 150000 |" in text and "not underdamped" in text and "not run" in text


# Best skew

def sweep(*values):
    return [(index * 0.25 * NS, value) for index, value in enumerate(values)]


@pytest.mark.parametrize("values, where", [((0.5, 0.30, 0.31, 0.4), 1), ((0.5, 0.31, 0.30, 0.4), 2)])
def test_interior_minimum_in_both_orders(values, where):
    pick = skew.pick_best_skew(sweep(*values))
    assert (pick.kind, pick.low, pick.high, pick.value, pick.at_end) == ("minimum", where * 0.25 * NS,
                                                                        where * 0.25 * NS, 0.30, False)


@pytest.mark.parametrize("values, where", [((0.5, 0.30, 0.45, 0.25, 0.4), 3), ((0.5, 0.25, 0.45, 0.30, 0.4), 1)])
def test_two_local_minima_pick_the_lower(values, where):
    pick = skew.pick_best_skew(sweep(*values))
    assert pick.kind == "minimum" and pick.low == where * 0.25 * NS and pick.value == 0.25


@pytest.mark.parametrize("values", [(0.30, 0.35, 0.40), (0.30, 0.30, 0.30, 0.4), (0.30, 0.2996, 0.31)])
def test_a_sweep_that_never_falls_has_no_minimum(values):
    pick = skew.pick_best_skew(sweep(*values))
    assert pick.kind == "none" and "no minimum" in pick.text()


def test_a_fall_just_past_the_tolerance_is_a_minimum():
    pick = skew.pick_best_skew(sweep(0.30, 0.2994, 0.31))
    assert pick.kind == "minimum" and pick.low == 0.25 * NS


def test_flat_floor_is_a_range():
    pick = skew.pick_best_skew(sweep(0.75, 0.4664, 0.4664, 0.4664, 0.5))
    assert (pick.kind, pick.low, pick.high) == ("floor", 0.25 * NS, 0.75 * NS)
    assert "flat floor" in pick.text() and pick.distance(0.5 * NS) == 0.0
    assert pick.distance(1.0 * NS) == close(0.25 * NS)


def test_floor_tolerance_from_both_sides():
    inside = skew.pick_best_skew(sweep(0.5, 0.3, 0.3 + 0.49e-3, 0.4))
    past = skew.pick_best_skew(sweep(0.5, 0.3, 0.3 + 0.51e-3, 0.4))
    assert (inside.kind, inside.high) == ("floor", 0.5 * NS)
    assert (past.kind, past.high) == ("minimum", 0.25 * NS)


def test_minimum_and_floor_at_the_range_end():
    pick = skew.pick_best_skew(sweep(0.5, 0.4, 0.3))
    assert pick.kind == "minimum" and pick.at_end and "end of the range" in pick.text()
    pick = skew.pick_best_skew(sweep(0.5, 0.3, 0.3))
    assert pick.kind == "floor" and pick.at_end


@pytest.mark.parametrize("points", [
    [(0.0, 0.5), (0.5e-9, 0.3)],
    [(0.0, 0.5), (0.5e-9, 0.3), (0.25e-9, 0.4)],
    [(0.0, 0.5), (0.5e-9, 0.3), (0.5e-9, 0.4)],
    [(0.0, 0.5), (0.25e-9, math.nan), (0.5e-9, 0.4)],
    [(0.0, 0.5), (0.25e-9, math.inf), (0.5e-9, 0.4)],
    [(0.0, 0.5), (0.25e-9, "0.3"), (0.5e-9, 0.4)],
    [(0.0, 0.5), (0.25e-9,), (0.5e-9, 0.4)]])
def test_garbled_sweep_fails(points):
    with pytest.raises(skew.SkewError):
        skew.pick_best_skew(points)


def test_fine_skews_around_the_coarse_pick():
    coarse = [index * 4 * NS / 15 for index in range(16)]
    found = skew.fine_skews(coarse, skew.Pick("minimum", coarse[9], coarse[9], 0.2), 0.1 * NS, 4 * NS)
    assert [round(value / NS, 6) for value in found] == [2.2, 2.3, 2.5, 2.6]
    found = skew.fine_skews(coarse, skew.Pick("minimum", coarse[15], coarse[15], 0.2, True), 0.1 * NS, 4 * NS)
    assert [round(value / NS, 6) for value in found] == [3.8, 3.9]
    found = skew.fine_skews(coarse, skew.Pick("floor", coarse[3], coarse[4], 0.2), 0.1 * NS, 4 * NS)
    assert [round(value / NS, 6) for value in found] == [0.6, 0.7, 0.9, 1.0, 1.1, 1.2, 1.3]


# Bench

PIN = {"group": "58fe8b0e7cf0bf048125112777026c76caeabf05d503096ef5395bf4e664190f",
       "copies": "2220887902b047da605dfb255bd33a354cf3000aa9def8734db89138d97d8d7d",
       "open": "2129fdc3abdbababe480edce2e27e52b8316660064dbce2236c0277f64032e0e",
       "ac": "d402d8fb984c2f64868d0b6aef7216b59326d26363c1743bf6bb540f6c149219",
       "ideal": "2284edb4f9d552ca8d243965f69f6ab49050fb11e9885de2509638b987397b7b",
       "quiet": "d2d1262d145cdde700c296b1977dfa16dd625938c9a2fd0cdaf90cba261f4fbb"}


def test_existing_benches_render_as_before_the_skew_block():
    # Hashes of the texts that ssn.sp.j2 gave before the second group was added to it, the AC deck's since
    # it writes its impedance curve
    bench = ssn.Bench(OUT30, PGA2, 4, SETTINGS)
    texts = {"group": ssn.deck(bench, TYP, STUB, STUB).text,
             "copies": ssn.deck(replace(bench, group=False), TYP, STUB, STUB).text,
             "open": ssn.deck(bench, TYP, STUB, STUB, loaded=False).text,
             "ac": ssn.deck(bench, TYP, STUB, STUB, ac=ssn.AC_SWEEP).text,
             "ideal": ssn.deck(replace(bench, count=1), TYP, STUB, STUB, ideal=True).text,
             "quiet": pushout.quiet_deck(pushout.QuietBench(OUT30, PGA2, 4, SETTINGS, "fall", "rise", 0.1 * NS),
                                         TYP, STUB).text}
    assert {name: hashlib.sha256(text.encode()).hexdigest() for name, text in texts.items()} == PIN


def bench(kind="skewed", skew_time=0.0):
    return skew.SkewBench(OUT30, PGA2, 8, SETTINGS, TIMING, kind, skew_time)


def test_skew_deck_holds_two_groups_of_four():
    text = skew.deck(bench(skew_time=1.2 * NS), TYP, STUB).text
    assert text.splitlines()[0].endswith("then x4 launched 1.2e-09 s later")
    assert "Xd1 c2p iovdd_d iovss_d pad_d1 vdd_d vss_d sg13g2_IOPadOut30mA mult=4" in text
    assert "Xd2 c2p_d2 iovdd_d iovss_d pad_d2 vdd_d vss_d sg13g2_IOPadOut30mA mult=4" in text
    assert "Vshare share 0 PWL(0 1 1e-09 1 1.125e-09 0)" in text
    assert "Vshare_d2 share_d2 0 PWL(0 1 2.2e-09 1 2.325e-09 0)" in text
    assert "Lpath_d2 path_d2 board_d2 5e-10" in text and "Cload_d2 board_d2 0 4e-11" in text
    assert "tran 1e-11 1.113e-08 0 2e-12" in text and "set num_threads=1" in text


def test_reference_decks():
    whole = skew.deck(bench("whole"), TYP, STUB)
    assert "sg13g2_IOPadOut30mA mult=8" in whole.text and "Xd2" not in whole.text and "board_late" not in whole.waves
    idle = skew.deck(bench("idle"), TYP, STUB)
    assert "Vshare_d2 share_d2 0 PWL(0 1 1.113e-08 1)" in idle.text and "held high" in idle.text.splitlines()[0]
    small = skew.deck(bench("idle"), TYP, STUB, ac=ssn.AC_SWEEP)
    assert "Iprobe 0 iovss_d DC 0 AC 1" in small.text and "Vshare share 0 0" in small.text
    assert small.expected == ["peak_frequency", "peak_impedance"] and small.name.endswith("second_idle/ac")
    assert small.waves == ("impedance",) and "wrdata waves.dat vm(iovss_d)" in small.text


@pytest.mark.parametrize("kind, count, skew_time", [("late", 8, 0.0), ("skewed", 7, 0.0), ("skewed", 8, -0.1 * NS),
                                                    ("skewed", 8, 4.1 * NS), ("skewed", 8, math.nan)])
def test_bad_bench_fails(kind, count, skew_time):
    with pytest.raises(skew.SkewError):
        skew.SkewBench(OUT30, PGA2, count, SETTINGS, TIMING, kind, skew_time)


# Canned waves

def gauss(time, centre, width):
    return math.exp(-((time - centre) / width) ** 2)


def group_bounce(time, edge, height=0.2, period=0.5 * NS, depth=1.0):
    """A hump that peaks 1.1 ns after the edge, a free ring of the given period, and the deepest trough
    3.4 ns after the peak."""
    since = time - edge
    if since < 1.1 * NS:
        shape = height * gauss(since, 1.1 * NS, 0.3 * NS)
    else:
        ring = since - 1.1 * NS
        shape = height * math.exp(-ring / (0.5 * NS)) * math.cos(2 * math.pi * ring / period)
    return shape - depth * height * gauss(since, 4.5 * NS, 0.2 * NS)


def group_current(time, edge, height=0.1):
    """Rises linearly from 0.2 ns to 1.2 ns after the edge, then decays."""
    since = time - edge
    if since < 0.2 * NS:
        return 0.0
    if since < 1.2 * NS:
        return height * (since - 0.2 * NS) / NS
    return height * math.exp(-(since - 1.2 * NS) / (0.3 * NS))


def board(time, edge):
    return TYP.vddio if time < edge + 2 * NS else 0.0


def canned(kind="skewed", skew_time=0.0, timing=TIMING, depth=1.0):
    count = int(round(timing.stop / timing.sample)) + 1
    times = [index * timing.sample for index in range(count)]
    first, second = timing.edge(), timing.edge(skew_time)
    edges = {"skewed": (first, second), "idle": (first,), "whole": (first, first)}[kind]
    values = {"time": times, "iovdd": [TYP.vddio] * count, "vdd": [TYP.vdd] * count, "vss": [0.0] * count,
              "iovss": [sum(group_bounce(time, edge, depth=depth) for edge in edges) for time in times],
              "i_iovss": [0.8 * sum(group_current(time, edge) for edge in edges) for time in times],
              "i_vss": [0.2 * sum(group_current(time, edge) for edge in edges) for time in times],
              "board": [board(time, first) for time in times]}
    if kind != "whole":
        values["board_late"] = [TYP.vddio if kind == "idle" else board(time, second) for time in times]
    return values


# The canned group rings at 0.5 ns; the AC run's peak lies at 0.52 ns
MODES = ssn.Modes(((0.52 * NS, 100.0),), PGA2_QUASI)


def test_group_figures_on_canned_waves():
    found = skew.group_figures(canned("idle"), TIMING, "canned", MODES)
    assert found["bounce"] == close(0.2, rel=1e-3) and found["bounce_time"] == close(1.1 * NS, absolute=10e-12)
    # The current's peak falls between samples of the 10 ps grid
    assert found["rise_time"] == close(1.0 * NS, absolute=3e-12)
    assert found["rise_to_peak"] == close(0.9 * NS, absolute=3e-12)
    # The level is a mean over the 0.52 ns of the AC peak, of a ring that falls e-fold each 0.5 ns period, so it
    # leans toward the earlier crest and moves the crossings by about 1%
    assert found["period"] == close(0.5 * NS, rel=0.02)
    assert found["trough"] < -0.19 and found["peak_to_trough"] == close(3.4 * NS, absolute=20e-12)


def test_deepest_trough_when_the_first_lobe_is_deeper():
    # The ring's first lobe (-121 mV half a period after the peak) against a later trough of -60 mV
    found = skew.group_figures(canned("idle", depth=0.3), TIMING, "canned", MODES)
    assert found["trough"] == close(-0.2 * math.exp(-0.5), rel=0.02)
    assert found["peak_to_trough"] == close(0.25 * NS, absolute=20e-12)


@pytest.mark.parametrize("share", [0.8, 0.2])
def test_return_current_is_the_sum_of_the_iovss_and_vss_currents(share):
    # It peaks at 0.1 A 1.2 ns after the edge at 1.0625 ns. The last sample before the peak is 2.5 ps
    # early on the 0.1 A/ns rise, so it reads 0.09975 A.
    values = canned("idle")
    values["i_iovss"] = [share * group_current(time, TIMING.edge()) for time in values["time"]]
    values["i_vss"] = [(1 - share) * group_current(time, TIMING.edge()) for time in values["time"]]
    assert skew.group_figures(values, TIMING, "canned", MODES)["current"] == close(0.09975, rel=1e-6)


def test_sweep_figures_start_at_each_launch():
    found = skew.sweep_figures(canned("skewed", 3.4 * NS), bench(skew_time=3.4 * NS), "canned")
    # The second hump lands on the first group's deep trough, so its own ring one period on is the peak
    assert found["after_launch"] == close(0.2 * math.exp(-1), rel=0.01) and found["whole"] == close(0.2, rel=1e-3)
    assert found["whole_time"] == close(1.1 * NS, absolute=10e-12)
    found = skew.sweep_figures(canned("skewed", 0.0), bench(), "canned")
    assert found["after_launch"] == found["whole"] == close(0.4, rel=1e-3)


def test_group_figures_fail_on_a_missing_wave_or_a_flat_run():
    values = canned("idle")
    del values["i_vss"]
    with pytest.raises(skew.SkewError, match="canned"):
        skew.group_figures(values, TIMING, "canned", MODES)
    values = canned("idle")
    values["i_iovss"] = values["i_vss"] = [0.0] * len(values["time"])
    with pytest.raises(skew.SkewError, match="not positive"):
        skew.group_figures(values, TIMING, "canned", MODES)


@pytest.mark.parametrize("period, quasi, mode", [
    (0.844e-9 * 1.149, 3.0e-9, "die node's mode"), (0.844e-9 * 0.851, 3.0e-9, "die node's mode"),
    (0.844e-9 * 1.151, 3.0e-9, "neither"), (0.844e-9 * 0.849, 3.0e-9, "neither"),
    (2.0e-9 * 0.851, 2.0e-9, "package LC mode"), (2.0e-9 * 0.849, 2.0e-9, "neither"),
    (0.93e-9, 0.99e-9, "package LC mode"), (0.90e-9, 0.99e-9, "die node's mode")])
def test_mode_naming(period, quasi, mode):
    assert skew.name_mode(period, 0.844e-9, quasi)[0] == mode


def test_mode_naming_without_a_quasi_period_and_on_garbled_input():
    assert skew.name_mode(0.99e-9, 0.844e-9, None)[0] == "neither"
    for period, ac_period in ((0.0, 0.844e-9), (math.nan, 0.844e-9), (0.85e-9, None), (0.85e-9, -1.0)):
        with pytest.raises(skew.SkewError):
            skew.name_mode(period, ac_period, 0.99e-9)


def scaled(values, share):
    return dict(values, iovss=[value * share for value in values["iovss"]])


@pytest.mark.parametrize("share, passed", [(1.0099, True), (0.9901, True), (1.0101, False), (0.9899, False)])
def test_bench_checks_at_their_bound(share, passed):
    skewed = {0.0: canned("skewed", 0.0), TIMING.largest: canned("skewed", TIMING.largest)}
    whole, idle = canned("whole"), canned("idle")
    together, first = skew.bench_checks(skewed, whole, idle, TIMING)
    assert together.passed and first.passed and abs(together.error) < 1e-9 and abs(first.error) < 1e-9
    for position, time in enumerate((0.0, TIMING.largest)):
        changed = skewed | {time: scaled(skewed[time], share)}
        found = skew.bench_checks(changed, whole, idle, TIMING)
        assert found[position].error == close(share - 1, rel=1e-6)
        assert [check.passed for check in found] == [passed if index == position else True for index in range(2)]
    with pytest.raises(skew.SkewError, match="dT = 0"):
        skew.bench_checks({0.0: skewed[0.0]}, whole, idle, TIMING)


def test_run_checks_pass_a_good_run_and_fail_bad_ones():
    spread, end = skew.check_run(canned("skewed", 1 * NS), bench(skew_time=1 * NS), TYP, "canned")
    assert spread == 0.0 and end < 0.02
    bad = canned("skewed", 1 * NS)
    bad["vss"] = [0.13 if 3 * NS < time < 3.1 * NS else 0.0 for time in bad["time"]]
    with pytest.raises(skew.SkewError, match="vdd minus vss"):
        skew.check_run(bad, bench(skew_time=1 * NS), TYP, "canned")
    bad = canned("skewed", 1 * NS)
    bad["iovss"] = [value + 0.067 for value in bad["iovss"]]
    with pytest.raises(skew.SkewError, match="iovss at"):
        skew.check_run(bad, bench(skew_time=1 * NS), TYP, "canned")
    with pytest.raises(skew.SkewError, match="board_late"):
        skew.check_run(canned("skewed", 1 * NS), bench("idle"), TYP, "canned")
    for name in ("vss", "board_late"):
        without = canned("idle")
        del without[name]
        with pytest.raises(skew.SkewError, match=f"no {name} wave"):
            skew.check_run(without, bench("idle"), TYP, "canned")
    short = {name: wave[:-5] for name, wave in canned("idle").items()}
    with pytest.raises(skew.SkewError, match="ends at"):
        skew.check_run(short, bench("idle"), TYP, "canned")


# The whole sweep on canned waves

def canned_answer(deck):
    if deck.name.endswith("/ac"):
        frequencies = [1 / (0.6 * NS), 1 / (0.52 * NS), 1 / (0.45 * NS)]
        return {"peak_frequency": 1 / (0.52 * NS), "peak_impedance": 1.0, "time": frequencies,
                "impedance": [0.5, 1.0, 0.5]}
    if deck.name.endswith("second_idle"):
        return canned("idle")
    if deck.name.endswith("one_instance"):
        return canned("whole")
    found = re.search(r"PWL\(0 1 ([^ ]+) 1", deck.text.split("Vshare_d2", 1)[1])
    return canned("skewed", float(found[1]) - TIMING.launch)


def skew_settings(fine=True, skews=16):
    sweep_set = skew.Sweep(("PGA2",), skews, fine)
    return skew.SkewSettings(OUT30, 8, 0.1 * NS, TIMING, sweep_set, sweep_set)


def test_sweep_on_canned_waves(tmp_path):
    runner = CannedRunner(canned_answer)
    chosen = skew_settings()
    sets = skew.run_sets(runner, chosen, chosen.full, SETTINGS, TYP, {"PGA2": PGA2}, STUB)
    found = sets["PGA2"]
    # Coarse best skew at 3.467 ns, so fine steps from 3.3 to 3.7 ns
    assert len(runner.decks) == 16 + 3 + 5
    # The second group's own ring keeps the figure within 0.5 mV from 3.4 ns to the next coarse skew
    assert found["pick"]["kind"] == "floor" and found["pick"]["low_s"] == close(3.4 * NS, absolute=1e-12)
    assert found["pick"]["high_s"] == close(52 / 15 * NS)
    assert found["whole_pick"]["kind"] == "floor" and found["floor"] == close(0.2, rel=1e-3)
    assert found["group"]["mode"] == "die node's mode" and found["nearest"] == "trough"
    assert found["predictions"]["ring"] == close((1.0 * NS + 0.25 * NS) / 2, rel=0.01)
    assert all(check["pass"] for check in found["checks"])

    rows = skew.chapter3_rows({"PGA2": PGA2}, ["PGA2"], sets)
    record = skew.sweep_record(sets, chosen, chosen.full, SETTINGS, TYP, rows,
                               {"command": "python -m aspen_bounce.studies.skew", "commit": "abc", "date": "today"})
    plots = skew._plots(record, tmp_path, TYP)
    text = skew.report_text(record, plots)
    assert text.startswith("<!-- Generated by python -m aspen_bounce.studies.skew")
    assert "In PGA2 the peak-to-trough time lies nearest to the simulated best skew (0.00 ns from it)" in text
    assert "dT_s from T and T_d' of the set's L and C lies 2.80 ns from it" in text and "flat floor" in text
    assert plots[0].is_file()


def test_report_gives_the_lowest_whole_run_peak_against_the_floor():
    chosen = skew_settings(fine=False)
    sets = skew.run_sets(CannedRunner(canned_answer), chosen, chosen.full, SETTINGS, TYP, {"PGA2": PGA2}, STUB)

    # A floor of 200 mV and a lowest whole-run peak of 190 mV at dT = 6 * 4 / 15 = 1.6 ns
    found = sets["PGA2"]
    found["floor"] = 0.2
    for point in found["points"]:
        point["whole"] = 0.21
    found["points"][6]["whole"] = 0.19
    rows = skew.chapter3_rows({"PGA2": PGA2}, ["PGA2"], sets)
    record = skew.sweep_record(sets, chosen, chosen.full, SETTINGS, TYP, rows,
                               {"command": "python -m aspen_bounce.studies.skew", "commit": "abc", "date": "today"})
    section = skew.report_text(record, []).split("## Peak over the whole run")[1].split("##")[0]
    [row] = [line for line in section.splitlines() if line.startswith("| PGA2 |")]
    assert row.startswith("| PGA2 | 200.0 |") and row.endswith("| -5.0% at 1.6 ns |")


def test_sweep_fails_on_a_run_that_fails_its_checks():
    def answer(deck):
        values = canned_answer(deck)
        if "skew_2.667ns" in deck.name:
            values["vdd"] = [TYP.vdd - 0.2] * len(values["time"])
        return values

    chosen = skew_settings(fine=False)
    with pytest.raises(skew.SkewError, match="skew_2.667ns: die vdd"):
        skew.run_sets(CannedRunner(answer), chosen, chosen.full, SETTINGS, TYP, {"PGA2": PGA2}, STUB)


# Settings

def read(tmp_path, old=None, new=None):
    text = (ROOT / "config" / "ssn.toml").read_text()
    if old is not None:
        assert old in text
        text = text.replace(old, new, 1)
    path = tmp_path / "ssn.toml"
    path.write_text(text)
    packages = read_packages(ROOT / "config" / "packages.toml")
    return skew.read_settings(path, packages, CELLS)


def test_settings_of_the_repository(tmp_path):
    settings, found = read(tmp_path)
    assert found.cell == OUT30 and found.count == 8
    assert found.full.packages == ("PGA1", "PGA2", "DIP", "thesis") and found.full.skews == 16 and found.full.fine
    assert found.sample.packages == ("PGA2",) and found.sample.skews == 4 and not found.sample.fine
    assert found.coarse(found.sample) == [close(0.0, absolute=1e-15), close(4 / 3 * NS), close(8 / 3 * NS),
                                          close(4 * NS)]
    assert found.timing.stop == close(25.13 * NS) and found.fine_step == close(0.1 * NS)
    assert found.timing.slew == settings.timing.slew and found.timing.step == settings.timing.step


@pytest.mark.parametrize("old, new, message", [
    ("[skew.sample]\n", "[skew.samples]\n", r"no \[sample\] table"),
    ("count = 8\npackages", "count = 7\npackages", "must be even"),
    ('cell = "sg13g2_IOPadOut30mA"', 'cell = "sg13g2_IOPadNone"', "sg13g2_IOPadNone"),
    ('cell = "sg13g2_IOPadOut30mA"', 'cell = ["sg13g2_IOPadOut30mA"]', "is not among"),
    ('packages = ["PGA1", "PGA2", "DIP", "thesis"]', 'packages = ["PGA1", "nokit"]', "names nokit"),
    ("skews = 16\n", "skews = 2\n", "too few"),
    ("fine = true\n", 'fine = "yes"\n', "true or false"),
    ("tail_ns = 20.0\n", "", "tail_ns must be a positive"),
    ("largest_ns = 4.0\n", "largest_ns = -4.0\n", "largest_ns must be a positive"),
    ("fine_step_ns = 0.1\n", "fine_step_ns = 5\n", "finer than largest_ns"),
    ("fine = false\n", "fine = false\nskews = 3\n", "can't read")])
def test_garbled_settings_fail(tmp_path, old, new, message):
    with pytest.raises(ssn.SsnError, match=message):
        read(tmp_path, old, new)


def test_settings_without_a_skew_table_fail(tmp_path):
    text = (ROOT / "config" / "ssn.toml").read_text()
    path = tmp_path / "ssn.toml"
    path.write_text(text[:text.index("[skew]")])
    with pytest.raises(skew.SkewError, match=r"no \[skew\] table"):
        skew.read_settings(path, read_packages(ROOT / "config" / "packages.toml"), CELLS)


def test_missing_settings_file_fails(tmp_path):
    with pytest.raises(ssn.SsnError, match="can't read"):
        skew.read_settings(tmp_path / "none.toml", {"PGA2": PGA2}, [OUT30])


def test_tracking_text_groups_the_sets():
    def entry(nearest, distance):
        return {"nearest": nearest, "distances": {"package": 1.5 * NS, "ring": 1.4 * NS, "trough": 0.3 * NS,
                                                  nearest: distance}}

    text = skew.tracking_text({"sets": {"PGA1": entry("trough", 0.1 * NS), "DIP": entry("trough", 0.2 * NS),
                                        "thesis": entry("ring", 0.05 * NS)}})
    assert text == ("In PGA1 and DIP the peak-to-trough time lies nearest to the simulated best skew (0.10 to 0.20 ns "
                    "from it). In thesis the dT_s from T and the measured ring lies nearest to the simulated best skew "
                    "(0.05 ns from it). The dT_s from T and T_d' of the set's L and C lies 1.50 ns from it.")
    text = skew.tracking_text({"sets": {"PGA1": entry("trough", 0.0), "DIP": entry("trough", 0.02 * NS)}})
    assert text.startswith("In every set the peak-to-trough time lies nearest to the simulated best skew (0.00 to 0.02")
