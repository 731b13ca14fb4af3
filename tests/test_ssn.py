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

def test_ring_period_skips_the_bump_and_the_forced_hump():
    values = switching_run(period=0.35 * NS)
    found = ssn.figures(values, TYP, TIMING, "test")
    assert found["period"] == close(0.35 * NS, rel=0.01)
    # T is the 10-90% rise over 0.8, so a straight 1 ns rise from zero reads 1 ns
    assert found["rise_time"] == close(1.0 * NS, rel=0.02)


@pytest.mark.parametrize("period", [0.35 * NS, 0.84 * NS])
def test_ring_period_follows_the_ring(period):
    values = switching_run(period=period)
    assert ssn.figures(values, TYP, TIMING, "test")["period"] == close(period, rel=0.01)


def test_figures_of_a_switching_run():
    found = ssn.figures(switching_run(bounce=0.4, current=0.12), TYP, TIMING, "test")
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
    # The highest crest is 4% over the plateau near 20 ns; the ramp crosses 10% and 90% of it at 0.104
    # and 0.936 ns, so T reads 1.04 ns rather than the 20 ns to that crest
    assert peak == close(0.0104, rel=1e-3)
    assert ssn.rise_time(times, current, peak, 0.0, times[-1]) == close(1.04 * NS, rel=1e-3)


def test_rise_time_needs_both_crossings():
    times = [index * 1e-11 for index in range(100)]
    with pytest.raises(ssn.SsnError, match="does not rise through 90%"):
        ssn.rise_time(times, [0.0] * 100, 1.0, 0.0, times[-1])


def test_a_wave_with_no_free_ring_fails():
    times = [index * 1e-11 for index in range(1000)]
    flat = [0.0] * 1000
    with pytest.raises(ssn.SsnError, match="no full period"):
        ssn.ring_period(times, flat, 1e-9, times[-1])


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
        ssn.figures(values, TYP, TIMING, "test")


def test_a_missing_wave_or_bounce_fails():
    values = switching_run()
    del values["i_vss"]
    with pytest.raises(ssn.SsnError, match="test: 'i_vss'"):
        ssn.figures(values, TYP, TIMING, "test")
    quiet = quiet_run()
    with pytest.raises(ssn.SsnError, match="not positive"):
        ssn.figures(quiet, TYP, TIMING, "test")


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
    cells = ["sg13g2_IOPadOut4mA", "sg13g2_IOPadOut30mA", "sg13g2_IOPadTriOut16mA", "sg13g2_IOPadInOut30mA"]
    settings, full, sample = ssn.read_settings(ROOT / "config" / "ssn.toml", packages, cells)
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
