import math
from pathlib import Path

import pytest

from aspen_bounce.studies.ssn import bench as ssn
from aspen_bounce.config import Corner, Package, read_packages
from tolerance import close

ROOT = Path(__file__).parents[1]
TYP = Corner("typ", "tt", 1.2, 3.3, 25.0, "sg13g2_io_typ_1p2V_3p3V_25C")
NS = 1e-9
TIMING = ssn.Timing(rise=1 * NS, gap=20 * NS, slew=0.1 * NS, step=2e-12, sample=10e-12)
SETTINGS = ssn.Settings(board_load=10e-12, shared=1, decoupling_capacitance=10e-9, decoupling_resistance=1.0,
                        timing=TIMING)
PGA2 = Package("PGA2", 2e-9, 2e-12, 2e-3)
OUT30 = "sg13g2_IOPadOut30mA"


def pulse(time, centre, width, height):
    return height * math.exp(-((time - centre) / width) ** 2)


def current_at(time, start, peak_time, height):
    """A return current that rises linearly from start to its peak and decays after it."""
    if time < start:
        return 0.0
    if time < peak_time:
        return height * (time - start) / (peak_time - start)
    return height * math.exp(-(time - peak_time) / (1 * NS))


def quiet_run(timing=TIMING, corner=TYP):
    """A run at rest on every rail, with the board node following c2p."""
    count = int(round(timing.stop / timing.sample)) + 1
    times = [index * timing.sample for index in range(count)]
    board = [corner.vddio if timing.edge("rise") + 3 * NS < time < timing.edge("fall") + 3 * NS else 0.0
             for time in times]
    return {"time": times, "iovss": [0.0] * count, "iovdd": [corner.vddio] * count, "vdd": [corner.vdd] * count,
            "vss": [0.0] * count, "i_iovss": [0.0] * count, "i_vss": [0.0] * count, "i_iovdd": [0.0] * count,
            "i_vdd": [0.0] * count, "board": board}


def switching_run(period=0.35 * NS, bounce=0.4, current=0.12, timing=TIMING):
    """Ground side: a small bump before the current starts, a forced hump while it rises, then a free
    ring of the given period after its peak. Supply side: the mirror image on the rising edge."""
    values = quiet_run(timing)
    for edge, rail, sign, ground, core in (("fall", "iovss", 1, "i_iovss", "i_vss"),
                                           ("rise", "iovdd", -1, "i_iovdd", "i_vdd")):
        start = timing.edge(edge) + 0.5 * NS
        peak_time = start + 1.0 * NS
        for index, time in enumerate(values["time"]):
            shape = pulse(time, start - 0.3 * NS, 0.05 * NS, 0.008)
            shape += pulse(time, start + 0.6 * NS, 0.3 * NS, bounce)
            if time > peak_time:
                decay = math.exp(-(time - peak_time) / (2 * NS))
                shape += 0.3 * bounce * decay * math.sin(2 * math.pi * (time - peak_time) / period)
            values[rail][index] += sign * shape
            flowing = current_at(time, start, peak_time, current)
            values[ground][index] += sign * 0.8 * flowing
            values[core][index] += sign * 0.2 * flowing
    return values


# Reading the waves

def modes(*periods, quasi=None):
    """Modes of AC peaks at these periods, the first the highest."""
    return ssn.Modes(tuple((period, 100.0 / (rank + 1)) for rank, period in enumerate(periods)), quasi)


def test_ring_period_skips_the_bump_and_the_forced_hump():
    values = switching_run(period=0.35 * NS)
    found = ssn.figures(values, TYP, TIMING, "test", modes(0.36 * NS))
    assert found["period"] == close(0.35 * NS, rel=0.01)
    assert found["mode"] == "die node" and found["mode_period"] == 0.36 * NS
    # T is the 10-50% rise over 0.4, so a straight 1 ns rise from zero reads 1 ns
    assert found["rise_time"] == close(1.0 * NS, rel=0.02)


@pytest.mark.parametrize("period", [0.35 * NS, 0.84 * NS])
def test_ring_period_follows_the_ring(period):
    values = switching_run(period=period)
    assert ssn.figures(values, TYP, TIMING, "test", modes(period))["period"] == close(period, rel=0.01)


def test_figures_of_a_switching_run():
    found = ssn.figures(switching_run(bounce=0.4, current=0.12), TYP, TIMING, "test", modes(0.35 * NS))
    assert found["bounce"] == close(0.4, rel=0.02)
    assert found["droop"] == close(0.4, rel=0.02)
    # The 10 ps grid misses the current's exact peak by up to 5 ps of a 1 ns ramp
    assert found["current"] == close(0.12, rel=5e-3)
    assert found["iovss_share"] == close(0.8, rel=1e-6)
    assert found["current_iovss"] == close(0.096, rel=5e-3)
    assert found["current_vss"] == close(0.024, rel=5e-3)
    assert found["supply_current"] == close(0.12, rel=5e-3)


@pytest.mark.parametrize("values, first", [([1.0, 3.0, 2.0], 1), ([2.0, 3.0, 1.0], 1), ([3.0, 1.0, 2.0], 0),
                                           ([1.0, 2.0, 3.0], 2), ([3.0, 3.0, 1.0], 0)])
def test_peak_in_any_order(values, first):
    times = [0.0, 1.0, 2.0]
    assert ssn.peak(times, values, 0.0, 2.0) == (3.0, float(first))


def test_peak_with_no_sample_in_the_window_fails():
    with pytest.raises(ssn.SsnError, match="no sample"):
        ssn.peak([0.0, 1.0], [1.0, 2.0], 1.5, 1.8)


def test_rise_time_of_a_plateau_with_ripple_ignores_where_the_ripple_peaks():
    times = [index * 1e-11 for index in range(2001)]
    # 1 ns ramp to 10 mA, then a plateau with a 4% ripple whose highest crest comes 12 ns later
    current = [min(time / 1e-9, 1.0) * 0.01 * (1 + (0.04 * math.sin(2 * math.pi * time / 0.4e-9) * time / 20e-9
                                                  if time > 1e-9 else 0.0)) for time in times]
    peak, _ = ssn.peak(times, current, 0.0, times[-1])
    # The highest crest is 4% over the plateau near 20 ns; the ramp crosses 10% and 50% of it at 0.104
    # and 0.52 ns, so T reads 1.04 ns rather than the 20 ns to that crest
    assert peak == close(0.0104, rel=1e-3)
    assert ssn.rise_time(times, current, peak, 0.0, times[-1]) == close(1.04 * NS, rel=1e-3)


def creeping_current(crest):
    """Out4mA's return current in PGA2 at N = 23 and 27: a 0.25 ns leading edge to 88 mA, ripple of the
    0.367 ns die node ring on top, then a slow climb to its crest at 5 ns and the fall."""
    times = [index * 1e-11 for index in range(2001)]
    current = []
    for time in times:
        if time < 0.5e-9:
            value = 0.0
        elif time < 0.75e-9:
            value = 0.088 * (time - 0.5e-9) / 0.25e-9
        elif time < 5e-9:
            value = 0.088 + (crest - 0.088) * (time - 0.75e-9) / 4.25e-9
        else:
            value = crest * math.exp(-((time - 5e-9) / 8e-9) ** 2)
        if time > 0.75e-9:
            value += 0.004 * math.exp(-(time - 0.75e-9) / 2e-9) * math.sin(2 * math.pi * (time - 0.75e-9) / 0.367e-9)
        current.append(value)
    return times, current


@pytest.mark.parametrize("move", [1.01, 0.99])
def test_rise_time_moves_little_when_a_plateau_crest_moves_one_percent(move):
    times, current = creeping_current(0.0994)
    base = ssn.rise_time(times, current, ssn.peak(times, current, 0.0, times[-1])[0], 0.0, times[-1])
    times, moved = creeping_current(0.0994 * move)
    crest = ssn.peak(times, moved, 0.0, times[-1])[0]
    assert crest == close(ssn.peak(times, current, 0.0, times[-1])[0] * move, rel=2e-3)
    found = ssn.rise_time(times, moved, crest, 0.0, times[-1])
    # The leading edge runs from 0 to 88 mA in 0.25 ns, so a ramp to the 99.4 mA crest takes 0.282 ns
    assert base == close(0.25e-9 * 0.0994 / 0.088, rel=0.03)
    assert abs(found / base - 1) < 0.10


def test_rise_time_needs_both_crossings():
    times = [index * 1e-11 for index in range(100)]
    with pytest.raises(ssn.SsnError, match="does not rise through 50%"):
        ssn.rise_time(times, [0.0] * 100, 1.0, 0.0, times[-1])


# The free ring of the four runs whose period jumped in the study at c9958dc, each drawn from the run's own
# figures: a 0.38 ns ring dying away over a slow drift that reaches the run's end level late (Out4mA in PGA2,
# N = 2, read as 22.5 ns), one damped swing of the slow mode (TriOut16mA in DIP, N = 23, read as 12.7 ns) and a
# damped slow ring with the die node's ripple on it (Out30mA and InOut30mA in DIP, N = 32, read near 5.2 ns)

def free_ring(span, sample=10e-12, **parts):
    times = [index * sample for index in range(int(span / sample) + 1)]
    wave = []
    for time in times:
        value = 0.0
        for amplitude, period, decay in parts.get("rings", ()):
            value += amplitude * math.exp(-time / decay) * math.cos(2 * math.pi * time / period)
        offset, settle = parts.get("drift", (0.0, 1.0))
        wave.append(value + offset * math.exp(-time / settle))
    return times, wave


def test_a_dying_ring_over_a_slow_drift_reads_its_own_period():
    # Out4mA, PGA2, N = 2: 4 mV of ring at 0.38 ns decaying in 1.5 ns, its midline 1.5 mV under rest
    # and climbing back in 15 ns; the bounce was 67.3 mV
    times, wave = free_ring(40e-9, rings=[(4e-3, 0.38e-9, 1.5e-9)], drift=(-1.5e-3, 15e-9))
    found = ssn.ring_period(times, wave, 0.0, 0.397e-9, ssn.RING_FLOOR * 0.0673)
    assert found.period == close(0.38e-9, rel=0.01)
    assert ssn.name_mode(found.period, modes(0.384e-9, quasi=0.397e-9)) == ("die node", 0.384e-9)


def test_one_damped_swing_is_no_free_ring():
    # TriOut16mA, DIP, N = 23: the slow mode (5.3 ns at the AC run) swings once from -280 mV and has
    # died by its next crest; the bounce was 1.27 V
    times, wave = free_ring(40e-9, rings=[(-0.28, 5.3e-9, 1.2e-9), (0.004, 0.976e-9, 3e-9)])
    found = ssn.ring_period(times, wave, 0.0, 5.3e-9, ssn.RING_FLOOR * 1.27)
    assert found.period is None and "1 rising crossing" in found.reason


@pytest.mark.parametrize("period", [6.9e-9, 7.3e-9])
def test_a_damped_slow_ring_with_ripple_reads_the_slow_mode(period):
    # Out30mA and InOut30mA, DIP, N = 32: -800 mV of the slow mode halving every half period, with 20 mV of
    # the die node's 0.976 ns ripple on it; the bounce was 1.51 V
    times, wave = free_ring(45e-9, rings=[(-0.8, period, period / 1.4), (0.02, 0.976e-9, 20e-9)])
    found = ssn.ring_period(times, wave, 0.0, 6.913e-9, ssn.RING_FLOOR * 1.51)
    assert found.period == close(period, rel=0.05)
    assert ssn.name_mode(found.period, modes(0.976e-9, 6.913e-9, quasi=1.175e-9)) == ("slower AC peak", 6.913e-9)


@pytest.mark.parametrize("share, rings", [(1.01, False), (0.99, True)])
def test_a_ring_just_under_its_least_amplitude_is_none(share, rings):
    times, wave = free_ring(10e-9, rings=[(0.01, 0.4e-9, 1e9)])
    found = ssn.ring_period(times, wave, 0.0, 0.4e-9, 0.01 * share)
    assert (found.period is not None) == rings
    assert found.amplitude == close(0.01, rel=1e-3)


def test_a_wave_with_no_free_ring_reads_none():
    times = [index * 1e-11 for index in range(1000)]
    found = ssn.ring_period(times, [0.0] * 1000, 1e-9, 0.4e-9, 1e-3)
    assert found.period is None and found.amplitude == 0.0 and "under the least" in found.reason


def test_ring_window_and_floor_must_be_positive():
    times = [index * 1e-11 for index in range(1000)]
    for slowest, least in ((0.0, 1e-3), (0.4e-9, 0.0), (math.nan, 1e-3)):
        with pytest.raises(ssn.SsnError, match="ring window"):
            ssn.ring_period(times, [0.0] * 1000, 1e-9, slowest, least)


def test_drift_level_is_the_mean_over_a_whole_span_shifted_at_either_end():
    times = [index * 1e-10 for index in range(101)]
    wave = [time * 1e9 for time in times]
    level = ssn.drift_level(times, wave, 1e-9, 2e-9)
    # The ramp's mean over a 2 ns span is the value at its middle: centred at 5 ns, from 1 to 3 ns near the
    # start and from 8 to 10 ns near the end
    assert level[50] == close(5.0, rel=1e-9)
    assert level[10] == close(2.0, rel=1e-9)
    assert level[15] == close(2.0, rel=1e-9)
    assert level[100] == close(9.0, rel=1e-9)


# Naming a ring

@pytest.mark.parametrize("share, mode", [(1.149, "die node"), (0.851, "die node"), (1.151, "not identified"),
                                         (0.849, "not identified")])
def test_a_period_just_past_fifteen_percent_is_not_identified(share, mode):
    assert ssn.name_mode(1e-9 * share, modes(1e-9))[0] == mode


@pytest.mark.parametrize("peaks, expected", [((1e-9, 3e-9), ("slower AC peak", 3e-9)),
                                             ((3e-9, 1e-9), ("die node", 3e-9))])
def test_the_closest_mode_names_the_ring_in_either_order(peaks, expected):
    assert ssn.name_mode(2.9e-9, modes(*peaks, quasi=2.6e-9)) == expected


def test_the_package_mode_and_a_faster_peak_are_named():
    assert ssn.name_mode(1.2e-9, modes(2e-9, quasi=1.175e-9)) == ("package LC", 1.175e-9)
    assert ssn.name_mode(0.5e-9, modes(2e-9, 0.49e-9)) == ("faster AC peak", 0.49e-9)


def test_the_die_node_is_the_highest_peak_and_the_shorter_on_a_tie():
    assert ssn.Modes(((3e-9, 4.0), (1e-9, 65.0))).die_node == 1e-9
    assert ssn.Modes(((3e-9, 65.0), (1e-9, 65.0))).die_node == 1e-9
    assert ssn.Modes(((1e-9, 65.0), (3e-9, 65.0))).die_node == 1e-9
    assert ssn.Modes(((1e-9, 65.0), (3e-9, 4.0)), 4e-9).slowest == 4e-9


def test_garbled_modes_and_periods_fail():
    for peaks, quasi in (((), None), (((0.0, 1.0),), None), (((1e-9, math.nan),), None), (((1e-9, 1.0),), -1.0)):
        with pytest.raises(ssn.SsnError):
            ssn.Modes(peaks, quasi)
    for period in (None, 0.0, math.inf):
        with pytest.raises(ssn.SsnError, match="can't be named"):
            ssn.name_mode(period, modes(1e-9))


def ac_values(frequencies, impedance, measured):
    return {"time": frequencies, "impedance": impedance, "peak_frequency": measured}


def test_impedance_peaks_are_the_local_maxima_inside_the_sweep():
    frequencies = [1e8, 1.5e8, 2e8, 5e8, 1e9, 1.2e9, 2e9]
    impedance = [5.0, 7.0, 4.0, 10.0, 60.0, 20.0, 80.0]
    # The end of the sweep is higher still but is no peak; the run's own measure must agree with the highest
    found = ssn.impedance_peaks(ac_values(frequencies, impedance, 1e9), "ac")
    assert found == ((1 / 1.5e8, 7.0), (1 / 1e9, 60.0))
    with pytest.raises(ssn.SsnError, match="where the run's measure gives"):
        ssn.impedance_peaks(ac_values(frequencies, impedance, 2e9), "ac")
    with pytest.raises(ssn.SsnError, match="no peak inside the sweep"):
        ssn.impedance_peaks(ac_values(frequencies, sorted(impedance), 2e9), "ac")
    with pytest.raises(ssn.SsnError, match="no impedance curve"):
        ssn.impedance_peaks({"peak_frequency": 1e9}, "ac")


# Checks a run must pass

@pytest.mark.parametrize("share, passes", [(0.101, False), (-0.101, False), (0.099, True), (-0.099, True)])
def test_core_rails_just_past_ten_percent(share, passes):
    values = switching_run()
    middle = len(values["time"]) // 2
    values["vss"][middle] -= share * TYP.vdd
    if passes:
        assert ssn.check_rails(values, TYP, TIMING, "test")[0] == close(abs(share) * TYP.vdd, rel=1e-6)
    else:
        with pytest.raises(ssn.SsnError, match="vdd minus vss moves"):
            ssn.check_rails(values, TYP, TIMING, "test")


@pytest.mark.parametrize("rail, swing", [("iovss", 3.3), ("iovdd", 3.3), ("vss", 1.2), ("vdd", 1.2)])
@pytest.mark.parametrize("share, passes", [(0.021, False), (-0.021, False), (0.019, True), (-0.019, True)])
@pytest.mark.parametrize("moment", ["rise", "fall", "stop"])
def test_rails_just_past_two_percent_before_an_edge(rail, swing, share, passes, moment):
    values = quiet_run()
    time = getattr(TIMING, moment)
    index = round(time / TIMING.sample)
    values[rail][index] += share * swing
    if moment == "stop":
        # No edge follows the end, so a rail off rest there is reported and not bounded
        assert ssn.check_rails(values, TYP, TIMING, "test")[1] == close(abs(share), rel=1e-6)
    elif passes:
        ssn.check_rails(values, TYP, TIMING, "test")
    else:
        with pytest.raises(ssn.SsnError, match=f"die {rail} at .* off its rest"):
            ssn.check_rails(values, TYP, TIMING, "test")


@pytest.mark.parametrize("moment, level", [("fall", 0.9 * 3.3), ("stop", 0.021 * 3.3)])
def test_board_node_not_settled_fails(moment, level):
    values = quiet_run()
    index = round(getattr(TIMING, moment) / TIMING.sample)
    values["board"][index] = level
    with pytest.raises(ssn.SsnError, match="board node .* not settled"):
        ssn.check_rails(values, TYP, TIMING, "test")


def test_a_run_cut_short_fails():
    values = switching_run()
    keep = len(values["time"]) * 3 // 4
    values = {name: wave[:keep] for name, wave in values.items()}
    with pytest.raises(ssn.SsnError, match="the run ends at"):
        ssn.figures(values, TYP, TIMING, "test", modes(0.35 * NS))


def test_a_missing_wave_or_bounce_fails():
    values = switching_run()
    del values["i_vss"]
    with pytest.raises(ssn.SsnError, match="test: 'i_vss'"):
        ssn.figures(values, TYP, TIMING, "test", modes(0.35 * NS))
    quiet = quiet_run()
    with pytest.raises(ssn.SsnError, match="not positive"):
        ssn.figures(quiet, TYP, TIMING, "test", modes(0.35 * NS))


# Benches and settings

def test_a_bench_of_no_driver_is_refused():
    for count in (0, -1, 1.5, True):
        with pytest.raises(ssn.SsnError, match="a bench holds one driver or more"):
            ssn.Bench(OUT30, PGA2, count, SETTINGS)


def test_group_form_scales_the_path_and_copies_do_not():
    group = ssn.drivers(ssn.Bench(OUT30, PGA2, 4, SETTINGS))
    assert len(group) == 1 and group[0]["mult"] == 4
    assert float(group[0]["resistance"]) == close(0.5e-3)
    assert float(group[0]["inductance"]) == close(0.5e-9)
    assert float(group[0]["capacitance"]) == close(8e-12)
    assert float(group[0]["load"]) == close(40e-12)
    copies = ssn.drivers(ssn.Bench(OUT30, PGA2, 4, SETTINGS, group=False))
    assert [driver["name"] for driver in copies] == ["d1", "d2", "d3", "d4"]
    assert all(driver["mult"] is None and float(driver["load"]) == close(10e-12) for driver in copies)


def test_a_cell_with_no_driver_is_refused():
    with pytest.raises(ssn.SsnError, match="not an output pad"):
        ssn.drivers(ssn.Bench("sg13g2_IOPadIn", PGA2, 1, SETTINGS))


def test_deck_drives_c2p_from_the_die_rails():
    netlist = (ROOT / "netlist" / "sg13g2_io.sp").read_text()
    deck = ssn.deck(ssn.Bench(OUT30, PGA2, 2, SETTINGS, group=False), TYP, netlist, netlist)
    assert "Bc2p c2p 0 V = v(vss_d) + v(share) * (v(vdd_d) - v(vss_d))" in deck.text
    assert [line.split()[0] for line in deck.text.splitlines() if line.startswith("X") and line.endswith(f" {OUT30}")] == ["Xd1", "Xd2"]
    assert "Liovss iovss_m 0 2e-09" in deck.text and "Lvss vss_m 0 2e-09" in deck.text
    assert deck.waves[0] == "iovss" and "set num_threads=1" in deck.text


def test_settings_of_the_repository_and_bad_ones(tmp_path):
    packages = read_packages(ROOT / "config" / "packages.toml")
    cells = ["sg13g2_IOPadOut4mA", "sg13g2_IOPadOut16mA", "sg13g2_IOPadOut30mA", "sg13g2_IOPadTriOut4mA",
             "sg13g2_IOPadTriOut16mA", "sg13g2_IOPadTriOut30mA", "sg13g2_IOPadInOut30mA"]
    settings, full, sample = ssn.read_settings(ROOT / "config" / "ssn.toml", packages, cells)
    assert full.cells == tuple(cells)
    assert full.counts == (1, 2, 4, 8, 16, 32) and sample.counts == (1, 2, 4)
    assert settings.board_load == close(10e-12)
    text = (ROOT / "config" / "ssn.toml").read_text()
    for old, new, message in (("counts = [1, 2, 4, 8, 16, 32]", "counts = [0, 2]", "whole number from 1"),
                              ("counts = [1, 2, 4, 8, 16, 32]", "counts = [2, 2]", "lists a count twice"),
                              ('packages = ["PGA1", "PGA2", "DIP"]', 'packages = ["PGA9"]', "names PGA9"),
                              ("board_load_pf = 10", "board_load_pf = -1", "board_load_pf must be a positive"),
                              ("shared_connections = 1", "shared_connections = 1.5", "must be a whole number")):
        path = tmp_path / "ssn.toml"
        path.write_text(text.replace(old, new, 1))
        with pytest.raises(ssn.SsnError, match=message):
            ssn.read_settings(path, packages, cells)
    with pytest.raises(ssn.SsnError, match="can't read"):
        ssn.read_settings(tmp_path / "none.toml", packages, cells)


def test_a_ring_reads_as_plain_floats_for_the_record():
    times, wave = free_ring(10e-9, rings=[(0.01, 0.4e-9, 1e9)])
    found = ssn.ring_period(times, wave, 0.0, 0.4e-9, 1e-3)
    assert type(found.period) is float and type(found.amplitude) is float
