import json
import math
from pathlib import Path

import pytest

from aspen_bounce import bisect, immunity, measure
from aspen_bounce.studies.quiet import bench as quiet_bench, check as quiet_check, report as quiet_report, study as quiet
from aspen_bounce.cells import CELLS
from aspen_bounce.config import Corner, Package, read_corners, read_packages
from aspen_bounce.spice import Runner, SessionTask, SpiceError, check_threads, drive
from aspen_bounce.studies.checks import CheckError
from tolerance import close

ROOT = Path(__file__).parents[1]
CASES = ROOT / "tests/cases/quiet"
TYP = Corner("typ", "tt", 1.2, 3.3, 25.0, "sg13g2_io_typ_1p2V_3p3V_25C")
NETLIST = (ROOT / "netlist/sg13g2_io.sp").read_text()
PGA1 = Package("PGA1", 5e-9, 5e-12, 2e-3)
PGA2 = Package("PGA2", 2e-9, 2e-12, 2e-3)
NS, PF = 1e-9, 1e-12
LOAD = 0.024 * PF
OUT30 = "sg13g2_IOPadOut30mA"


def bench(side="low", cell=OUT30, package=PGA1, load=LOAD, board_load=10 * PF):
    return quiet_bench.Bench(cell, package, side, load, board_load)


# Pulses

@pytest.mark.parametrize("side, rail", [("low", "iovdd"), ("high", "iovss"), ("low", "vss"), ("high", "vdd")])
def test_a_pulse_on_the_wrong_rail_fails(side, rail):
    with pytest.raises(quiet_bench.QuietError, match=f"goes on the driver's own source rail {quiet_bench.RAILS[side]}, not on {rail}"):
        quiet_bench.pulse(side, rail, 1.0, TYP)
    with pytest.raises(quiet_bench.QuietError, match="own source rail"):
        quiet_bench.step_text(side, rail, TYP, 2 * NS, 1.0)


@pytest.mark.parametrize("side, height, message", [
    ("high", -0.5, "falls from vddio"), ("low", -0.5, "rises from 0 V"), ("low", math.nan, "rises from 0 V"),
    ("high", 3.31, "more than the full swing"), ("middle", 1.0, "neither low nor high")])
def test_a_pulse_the_wrong_way_fails(side, height, message):
    with pytest.raises(quiet_bench.QuietError, match=message):
        quiet_bench.pulse(side, quiet_bench.RAILS.get(side, "iovss"), height, TYP)


def test_pulses_rise_from_0_v_on_iovss_and_fall_from_vddio_on_iovdd():
    assert quiet_bench.pulse("low", "iovss", 1.25, TYP) == (0.0, 1.25)
    assert quiet_bench.pulse("high", "iovdd", 1.25, TYP) == close((3.3, 2.05))
    text, names = quiet_bench.step_text("high", "iovdd", TYP, 2 * NS, 3.3)
    assert names == list(quiet_bench.NAMES)
    assert "alter @vnoise[pwl] = [ 0 3.3 1e-09 3.3 2e-09 0.0 3.0000000000000004e-09 3.3 ]" in text
    assert "tran 5e-12 1.5000000000000002e-08" in text and "meas tran node min v(pad_rx)" in text
    text, _ = quiet_bench.step_text("low", "iovss", TYP, 0.1 * NS, 0.5)
    assert f"tran {0.1 * NS / 50} " in text and "meas tran extreme max v(p2c)" in text
    with pytest.raises(quiet_bench.QuietError, match="not positive"):
        quiet_bench.step_text("low", "iovss", TYP, 0.0, 0.5)


@pytest.mark.parametrize("side, pulsed, ideal, c2p", [("low", "iovss", "Viovdd iovdd 0 3.3", "Vc2p c2p 0 0.0"),
                                                       ("high", "iovdd", "Viovss iovss 0 0", "Vc2p c2p 0 1.2")])
def test_base_deck_pulses_the_driver_source_rail_and_holds_c2p(side, pulsed, ideal, c2p):
    deck = quiet_bench.base_deck(bench(side), TYP, NETLIST)
    check_threads(deck)
    lines = deck.text.splitlines()
    assert [line for line in lines if line.startswith("Vnoise")][0].startswith(f"Vnoise {pulsed} 0 PWL(")
    assert ideal in lines and c2p in lines
    assert "Xdriver c2p iovdd iovss pad vdd vss sg13g2_IOPadOut30mA" in lines
    assert "Xreceiver rx_iovdd rx_iovss p2c pad_rx rx_vdd rx_vss sg13g2_IOPadIn" in lines
    assert {"Rpath_rx board path_rx 0.002", "Lpath_rx path_rx pad_rx 5e-09", "Cpath_rx pad_rx 0 5e-12",
            "Cboard board 0 1e-11", "Cload p2c 0 2.4e-14"} <= set(lines)


def test_a_three_state_driver_is_enabled_and_an_input_pad_refused():
    deck = quiet_bench.base_deck(bench(cell="sg13g2_IOPadInOut30mA"), TYP, NETLIST)
    assert "Xdriver c2p vdd iovdd iovss p2c_driver pad vdd vss sg13g2_IOPadInOut30mA" in deck.text
    with pytest.raises(quiet_bench.QuietError, match="not an output pad"):
        quiet_bench.base_deck(bench(cell="sg13g2_IOPadIn"), TYP, NETLIST)


# Rest levels and flips

def values(side, **changes):
    rest = {"low": {"pad_rest": 0.0, "rest": 0.0, "extreme": 0.0, "node": 0.3, "end": 0.0},
            "high": {"pad_rest": 3.3, "rest": 1.2, "extreme": 1.2, "node": 2.9, "end": 1.2}}[side]
    return rest | changes


@pytest.mark.parametrize("side, extreme, flipped", [
    ("low", 0.61, True), ("low", 0.59, False), ("high", 0.59, True), ("high", 0.61, False)])
def test_a_run_flips_past_half_vdd(side, extreme, flipped):
    assert quiet_bench.read_run(values(side, extreme=extreme), side, TYP, "run") == quiet_bench.Run(flipped, values(side)["node"])


@pytest.mark.parametrize("side, pad, passes", [
    ("low", 0.32, True), ("low", 0.34, False), ("low", -0.34, False),
    ("high", 2.98, True), ("high", 2.96, False), ("high", 0.0, False)])
def test_the_driver_pad_must_rest_within_ten_percent_of_its_rail(side, pad, passes):
    found = values(side, pad_rest=pad)
    if passes:
        quiet_bench.read_run(found, side, TYP, "run")
    else:
        with pytest.raises(quiet_bench.QuietError, match="quiet/typ/x 2 ns: the driver's pad rests at"):
            quiet_bench.read_run(found, side, TYP, "quiet/typ/x 2 ns")


@pytest.mark.parametrize("side, name, level, passes", [
    ("low", "rest", 0.023, True), ("low", "rest", 0.025, False), ("low", "end", 0.025, False),
    ("high", "rest", 1.177, True), ("high", "rest", 1.175, False), ("high", "end", 0.0, False),
    ("high", "rest", 0.0, False)])
def test_p2c_must_rest_at_the_level_the_pad_gives(side, name, level, passes):
    found = values(side, **{name: level})
    if passes:
        quiet_bench.read_run(found, side, TYP, "run")
    else:
        with pytest.raises(quiet_bench.QuietError, match="run: p2c at"):
            quiet_bench.read_run(found, side, TYP, "run")


@pytest.mark.parametrize("name", quiet_bench.NAMES)
def test_a_missing_or_garbled_measure_fails(name):
    found = values("low")
    del found[name]
    with pytest.raises(measure.MeasureError, match=f"quiet/typ/x: no value {name}"):
        quiet_bench.read_run(found, "low", TYP, "quiet/typ/x")
    with pytest.raises(measure.MeasureError, match="nan"):
        quiet_bench.read_run(values("low", **{name: math.nan}), "low", TYP, "quiet/typ/x")


def test_a_failed_run_ends_its_search_with_the_run_named():
    search = quiet.Search(quiet.Level(2 * NS), "high", TYP, "quiet/typ/Out30mA/PGA1/high")
    with pytest.raises(SpiceError, match=r"quiet/typ/Out30mA/PGA1/high 2 ns 3.3 V: the driver's pad rests at 0 V"):
        search.run(lambda text, names: values("high", pad_rest=0.0))


# Curves on a fake receiver

def answering(threshold, node=lambda width, height: 0.4 + 0.01 * width / NS):
    """Answers requests as a session would, flipping above threshold(width)."""
    def answer(request):
        probes = {}

        def flipped(width, height):
            probes.setdefault((width, height), quiet.Probe(width, height, height > threshold(width), node(width, height)))
            return probes[(width, height)].flipped

        searched = immunity.run_search(request, 3.3, flipped)
        return quiet.Answer(searched.value, tuple(probes.values()))
    return answer


def never(width):
    return math.inf


def test_a_curve_that_no_width_flips_is_a_result_with_its_immune_widths():
    found = drive({"curve": quiet.curve("high", 3.3, LOAD, 8)}, answering(never))["curve"]
    assert found.floor is None and found.widths == [] and found.reason == "no width flips"
    widths = immunity.geometric(immunity.NARROWEST, immunity.WIDEST, 8)
    assert list(found.immune()) == widths and found.runs == 8
    assert found.immune()[20 * NS] == close(0.6)
    assert found.at(2 * NS) is None


def synthetic(floor):
    def threshold(width):
        return math.inf if width < floor else 0.7 + 2.0 * (floor / width) ** 1.2
    return threshold


def test_a_curve_starts_at_its_floor_and_follows_the_threshold():
    threshold = synthetic(0.3 * NS)
    found = drive({"curve": quiet.curve("low", 3.3, LOAD, 8)}, answering(threshold))["curve"]
    assert 0.3 * NS <= found.floor <= 0.3 * NS * bisect.FLOOR_RATIO
    assert found.widths[0] == found.floor and found.widths[-1] == immunity.WIDEST
    assert len(found.sampled) <= immunity.CANDIDATE_WIDTHS
    for width, result in found.sampled.items():
        assert result.low <= threshold(width) < result.high
    for width in (0.45 * NS, 2 * NS, 7 * NS, 19 * NS):
        assert abs(found.at(width) - threshold(width)) <= max(0.05 * threshold(width), 0.02)
        assert abs(quiet.along(found.widths, found.amplitudes, width) - threshold(width)) <= max(
            0.05 * threshold(width), 0.02)
    assert found.at(0.2 * NS) is None
    immune = found.immune()
    assert immune and all(width < found.floor for width in immune)
    assert immunity.NARROWEST in immune


def test_the_sample_takes_fixed_widths_and_reports_an_immune_one():
    threshold = synthetic(1 * NS)
    found = drive({"sample": quiet.fixed_widths([0.5 * NS, 4 * NS])}, answering(threshold))["sample"]
    assert found[0.5 * NS].value is None and len(found[0.5 * NS].probes) == 1
    assert found[4 * NS].value.low <= threshold(4 * NS) < found[4 * NS].value.high
    receiver = quiet.ReceiverCurve("low", LOAD, [0.1 * NS, 1 * NS, 20 * NS], [2.5, 1.0, 0.7])
    record = quiet.sample_record(OUT30, "PGA2", "low", found, receiver, TYP)
    assert [point["width"] for point in record["points"]] == [0.5 * NS, 4 * NS]
    assert "amplitude" not in record["points"][0] and record["points"][1]["amplitude"] == found[4 * NS].value.amplitude
    assert record["immune"] == [{"width": 0.5 * NS, "node": close(0.405), "needed": close(2.5 - 1.5 * 0.4 / 0.9)}]


# The receiver's own levels

RECEIVER = quiet.ReceiverCurve("low", LOAD, [0.1 * NS, 1 * NS, 20 * NS], [2.5, 1.0, 0.7])


@pytest.mark.parametrize("width, expected", [
    (0.55 * NS, 1.75), (10.5 * NS, 0.85), (20 * NS, 0.7), (0.1 * NS, 2.5), (1 * NS, 1.0),
    (0.099 * NS, None), (20.01 * NS, None)])
def test_interpolation_in_width(width, expected):
    found = quiet.along(RECEIVER.widths, RECEIVER.amplitudes, width)
    assert found == (None if expected is None else close(expected))


def test_interpolation_refuses_a_garbled_index():
    with pytest.raises(quiet_bench.QuietError):
        quiet.along([1 * NS], [1.0], 1 * NS)
    with pytest.raises(quiet_bench.QuietError, match="rise"):
        quiet.along([2 * NS, 1 * NS], [1.0, 2.0], 1.5 * NS)


@pytest.mark.parametrize("name", ["receiver_cell.lib", "receiver_library.lib"])
def test_needed_level_from_our_liberty_off_the_grid_last_interval_and_below(name):
    low = quiet.receiver_curve(CASES / name, "low", LOAD, TYP)
    high = quiet.receiver_curve(CASES / name, "high", LOAD, TYP)
    assert low.widths == close([0.1 * NS, 1 * NS, 20 * NS]) and high.amplitudes == close([3.2, 3.1, 3.0])
    assert quiet.needed_level(low, 0.55 * NS, TYP) == close(1.75)
    assert quiet.needed_level(low, 10.5 * NS, TYP) == close(0.85)
    assert quiet.needed_level(high, 15 * NS, TYP) == close(3.3 - 3.05)
    assert quiet.needed_level(high, 2 * NS, TYP) is None
    assert quiet.needed_level(low, 0.05 * NS, TYP) is None


def test_needed_level_of_the_committed_receiver():
    high = quiet.receiver_curve(ROOT / "liberty/typ/sg13g2_IOPadIn.lib", "high", LOAD, TYP)
    assert high.widths[-1] == close(20 * NS) and quiet.needed_level(high, 20 * NS, TYP) == close(3.3 - 3.00826)


@pytest.mark.parametrize("change, message", [
    (("0.024, 0.24", "0.025, 0.24"), "no column at 0.024 pF"),
    (('"1.0, 1.1"', '"1.0, x"'), "'x' is not a number"),
    (("noise_immunity_low", "noise_immunity_lower"), "not one table"),
    (("cell (sg13g2_IOPadIn)", "cell (sg13g2_IOPadOut4mA)"), "0 cell groups named sg13g2_IOPadIn"),
    (("index_1 (\"0.1, 1, 20\");", "index_1 (\"0.1, 20, 1\");"), "widths must rise"),
    (("pin (p2c) {", "pin (p2c) {{"), "receiver.lib: "),
])
def test_a_garbled_receiver_liberty_fails(tmp_path, change, message):
    path = tmp_path / "receiver.lib"
    path.write_text((CASES / "receiver_cell.lib").read_text().replace(*change, 1))
    with pytest.raises(quiet_bench.QuietError, match=message):
        quiet.receiver_curve(path, "low", LOAD, TYP)


def test_a_missing_receiver_liberty_fails(tmp_path):
    with pytest.raises(quiet_bench.QuietError, match="can't read"):
        quiet.receiver_curve(tmp_path / "none.lib", "low", LOAD, TYP)


# Value check

STUDY_THRESHOLD, STUDY_NODE = 1.1254, 1.2805


def deck_values(low=STUDY_THRESHOLD, high=STUDY_NODE, rest=3.3):
    return {"low_first": low, "high_node": high, "high_pad_rest": rest}


@pytest.mark.parametrize("offset, passes", [(0.0099, True), (-0.0099, True), (0.0101, False), (-0.0101, False)])
@pytest.mark.parametrize("position", [0, 1])
def test_value_check_just_inside_and_just_past_ten_millivolts(offset, passes, position):
    shifted = deck_values(low=STUDY_THRESHOLD + offset * (position == 0), high=STUDY_NODE + offset * (position == 1))
    comparisons = quiet_check.compare(STUDY_THRESHOLD, STUDY_NODE, shifted, TYP)
    assert [comparison.passed for comparison in comparisons] == [passes if index == position else True
                                                                 for index in range(2)]
    assert comparisons[position].error == close(-offset, rel=1e-6)
    record = comparisons[position].record()
    assert record["limit"] == 0.01 and record["pass"] is passes and record["unit"] == "V"


@pytest.mark.parametrize("name", quiet_check.CHECK_NAMES)
def test_value_check_refuses_a_missing_or_garbled_value(name):
    found = deck_values()
    del found[name]
    with pytest.raises(measure.MeasureError, match=f"no value {name}"):
        quiet_check.compare(STUDY_THRESHOLD, STUDY_NODE, found, TYP)
    with pytest.raises(measure.MeasureError):
        quiet_check.compare(STUDY_THRESHOLD, STUDY_NODE, deck_values() | {name: math.inf}, TYP)


@pytest.mark.parametrize("threshold, node", [(None, STUDY_NODE), (math.nan, STUDY_NODE), (STUDY_THRESHOLD, None)])
def test_value_check_refuses_a_bench_without_its_figure(threshold, node):
    with pytest.raises(CheckError, match="the bench gives no finite"):
        quiet_check.compare(threshold, node, deck_values(), TYP)


def test_value_check_refuses_a_deck_whose_pad_rests_low_on_the_high_side():
    with pytest.raises(CheckError, match="rests at 0.1 V on the high side"):
        quiet_check.compare(STUDY_THRESHOLD, STUDY_NODE, deck_values(rest=0.1), TYP)


def test_deck_written_apart_states_the_bench():
    deck = quiet_check.check_deck(NETLIST, bench(), TYP)
    check_threads(deck)
    assert ".subckt sg13g2_IOPadOut30mA" in deck.text and ".subckt sg13g2_IOPadIn" in deck.text
    assert "* subcircuits\n" not in deck.text and deck.expected == list(quiet_check.CHECK_NAMES)
    assert "Vnoise" not in deck.text and "Xdriver" not in deck.text


@pytest.mark.parametrize("changed, name", [
    (dict(board_load=20 * PF), "cboard"), (dict(load=0.048 * PF), "cp2c"),
    (dict(package=Package("PGA1", 6e-9, 5e-12, 2e-3)), "lpkg"), (dict(package=Package("PGA1", 5e-9, 5e-12, 4e-3)), "rpkg")])
def test_a_drifted_bench_is_caught(changed, name):
    with pytest.raises(CheckError, match=f"states another bench than the quiet bench: .*{name}"):
        quiet_check.check_deck(NETLIST, bench(**changed), TYP)


@pytest.mark.parametrize("old, new, message", [
    ("tran 5p 15n", "tran 5p 14n", "tran"), ("tran 5p 15n", "tran 10p 15n", "tran"), (".temp 25", ".temp 27", "temperature"),
    ("mos_tt", "mos_ss", "model lines"), ("tbase=2n", "tbase=4n", "tbase"), ("vddio=3.3", "vddio=3.0", "vddio")])
def test_a_drifted_deck_is_caught(old, new, message):
    text = (quiet_check.DECKS / quiet_check.CHECK_DECK).read_text().replace(old, new, 1)
    with pytest.raises(CheckError, match=message):
        quiet_check.check_deck(NETLIST, bench(), TYP, text)


def test_the_check_point_is_fixed():
    with pytest.raises(CheckError, match="the check point is"):
        quiet_check.check_deck(NETLIST, bench(package=PGA2), TYP)
    slow = read_corners(ROOT / "config/corners.toml", ["slow"])["slow"]
    with pytest.raises(CheckError, match="model lines|vdd"):
        quiet_check.check_deck(NETLIST, bench(), slow)


# Settings

PACKAGES = read_packages(ROOT / "config/packages.toml")


def test_committed_settings():
    full, sample = quiet_bench.read_settings(ROOT / "config/quiet.toml", PACKAGES, CELLS)
    assert len(full.curves) == 20 and full.immune_widths == 8
    assert {cell for cell, _, _ in full.curves} == quiet_bench.output_capable(CELLS)
    assert sample.curves == ((OUT30, "PGA2", "low"),) and len(sample.widths) == 3


@pytest.mark.parametrize("old, new, message", [
    ("immune_widths = 8", "immune_widths = 1", "immune_widths"),
    ("immune_widths = 8", "", "immune_widths"),
    ("immune_widths = 8", "immune_widths = 8\nimmune = 3", "unknown key immune"),
    ('packages = ["PGA1"]', 'packages = ["PGA9"]', "PGA9"),
    ('cells = ["sg13g2_IOPadOut4mA"', 'cells = ["sg13g2_IOPadIn"', "sg13g2_IOPadIn"),
    ('sides = ["low", "high"]', 'sides = ["low", "middle"]', "middle"),
    ('sides = ["low", "high"]', 'sides = ["low", "low"]', "names one twice"),
    ('packages = ["PGA2", "DIP"]', 'packages = ["PGA1"]', "listed twice"),
    ("widths_ns = [1, 4, 20]", "widths_ns = [4, 1, 20]", "must rise"),
    ("widths_ns = [1, 4, 20]", "widths_ns = [1, 4, 21]", "must lie from"),
    ("widths_ns = [1, 4, 20]", "widths_ns = [0.01, 4, 20]", "must lie from"),
    ("widths_ns = [1, 4, 20]", 'widths_ns = ["1"]', "must list widths"),
    ("widths_ns = [1, 4, 20]", "", "must list widths"),
    ("[sample]", "[other]", "unknown key other"),
    ("sides = [\"low\"]\nwidths_ns", "sides = [\"low\"\nwidths_ns", "can't read"),
])
def test_garbled_settings_fail(tmp_path, old, new, message):
    text = (ROOT / "config/quiet.toml").read_text()
    assert old in text
    path = tmp_path / "quiet.toml"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(quiet_bench.QuietError, match=message):
        quiet_bench.read_settings(path, PACKAGES, CELLS)


def test_missing_settings_fail(tmp_path):
    with pytest.raises(quiet_bench.QuietError, match="can't read"):
        quiet_bench.read_settings(tmp_path / "none.toml", PACKAGES, CELLS)


# The command on canned answers

class CannedRunner:
    """Answers session tasks from a fake threshold and the deck written apart from canned values."""
    threshold = staticmethod(synthetic(0.4 * NS))
    deck = {}

    def __init__(self, **options):
        pass

    def __enter__(self):
        return self

    def __exit__(self, *error):
        return False

    def drive(self, flows, label="", isolate=False, **options):
        fake = answering(self.threshold)

        def answer(task):
            return fake(task.search.request) if isinstance(task, SessionTask) else dict(self.deck)

        return drive(flows, answer, isolate=isolate)


def command(tmp_path, monkeypatch, deck):
    monkeypatch.setattr(quiet, "Runner", CannedRunner)
    monkeypatch.setattr(CannedRunner, "deck", deck)
    code = quiet.main(["--sample", "--out", str(tmp_path / "out"), "--report", str(tmp_path / "report"),
                       "--config", str(ROOT / "config/quiet.toml"), "--ssn-config", str(ROOT / "config/ssn.toml"),
                       "--packages", str(ROOT / "config/packages.toml"), "--corners", str(ROOT / "config/corners.toml"),
                       "--netlist", str(ROOT / "netlist/sg13g2_io.sp"),
                       "--receiver-lib", str(ROOT / "liberty/typ/sg13g2_IOPadIn.lib")])
    return code, json.loads((tmp_path / "out/quiet_typ.json").read_text())


def canned_threshold():
    found = drive({"check": quiet.fixed_widths([2 * NS])}, answering(CannedRunner.threshold))["check"]
    return found[2 * NS].value.amplitude


@pytest.mark.parametrize("offset, code", [(0.009, 0), (-0.011, 1)])
def test_the_sample_command_writes_its_record_and_fails_on_the_check(tmp_path, monkeypatch, offset, code):
    threshold = canned_threshold()
    found, record = command(tmp_path, monkeypatch, deck_values(low=threshold + offset, high=0.4 + 0.01 * 2, rest=3.3))
    assert found == code
    assert [comparison["pass"] for comparison in record["check"]["comparisons"]] == [code == 0, True]
    assert record["sample"] is True and record["failed"] == {}
    assert [point["width"] for point in record["curves"][0]["points"]] == [1 * NS, 4 * NS, 20 * NS]
    report = (tmp_path / "report/quiet.md").read_text()
    assert report.startswith("<!-- Generated by `python -m aspen_bounce.studies.quiet --sample")
    assert (tmp_path / "report/quiet_sample_typ.png").is_file()


def test_the_command_fails_when_the_check_deck_prints_nothing(tmp_path, monkeypatch):
    found, record = command(tmp_path, monkeypatch, {})
    assert found == 1 and "no value low_first" in record["failed"]["check"] and "check" not in record


def test_the_command_refuses_a_garbled_config(tmp_path):
    path = tmp_path / "quiet.toml"
    path.write_text("immune_widths = 8\n")
    assert quiet.main(["--config", str(path), "--out", str(tmp_path), "--report", str(tmp_path)]) == 2


# One step in ngspice: Out30mA in PGA1, iovdd pulsed to 0 V for 20 ns, where the design review
# found the receiver's pad node at 0.52 V

def test_high_side_full_swing_in_ngspice(tmp_path):
    high = bench("high")
    base = quiet_bench.base_deck(high, TYP, NETLIST)
    task = SessionTask(f"{base.name}/level", base, quiet.Search(quiet.Level(20 * NS), "high", TYP, base.name))
    runner = Runner(cache_dir=tmp_path / "cache", run_dir=tmp_path / "run", workers=1, log=lambda line: None)

    def flow():
        return (yield [task])

    [answer] = runner.drive({"level": flow()})["level"]
    assert answer.value is False
    [probe] = answer.probes
    assert probe.height == 3.3 and 0.50 < probe.node < 0.53


# Report words

def drawn(cell, floor, widths=(), amplitudes=()):
    return {"cell": cell, "floor": floor, "widths": list(widths), "amplitudes": list(amplitudes)}


def test_narrow_words_name_the_widest_floor_in_either_order():
    weak = drawn("sg13g2_IOPadOut4mA", 4 * NS, [4 * NS, 20 * NS], [3.2, 0.9])
    strong = drawn(OUT30, 0.3 * NS, [0.3 * NS, 20 * NS], [3.2, 0.72])
    for curves in ([weak, strong], [strong, weak]):
        words = quiet_report.narrow_words(curves, "low")
        assert "flips Out4mA only from 4 ns up" in words and "Out30mA 2.734 V" in words
        assert words.endswith("So the 4 mA drivers (Out4mA) do need the largest pulses at narrow widths.")
    late = drawn(OUT30, 5 * NS, [5 * NS, 20 * NS], [3.2, 0.72])
    assert quiet_report.narrow_words([weak, late], "low").endswith("(Out4mA) do not need the largest pulses at narrow widths.")
    words = quiet_report.narrow_words([drawn("sg13g2_IOPadOut4mA", None), late], "low")
    assert "No width flips Out4mA." in words and words.endswith("(Out4mA) do need the largest pulses at narrow widths.")
    assert quiet_report.narrow_words([drawn(OUT30, None)], "high") == "On the high side no curve flips at any width up to 20 ns."


def test_narrow_words_take_every_4ma_driver_in_either_order():
    # Two 4 mA floors at 4.0 and 3.9 ns beside a 16 mA floor at 0.8 ns; a 16 mA floor at 3.95 ns
    # lies between the two 4 mA floors, so the 4 mA drivers no longer all need the most. Out4mA at 4 ns:
    # 3.2 V less 2.3 V times 0.1 / 16.1 along the width, 3.186 V
    out4 = drawn("sg13g2_IOPadOut4mA", 3.9 * NS, [3.9 * NS, 20 * NS], [3.2, 0.9])
    tri4 = drawn("sg13g2_IOPadTriOut4mA", 4.0 * NS, [4.0 * NS, 20 * NS], [3.3, 0.9])
    out16 = drawn("sg13g2_IOPadOut16mA", 0.8 * NS, [0.8 * NS, 20 * NS], [3.1, 0.75])
    between = drawn("sg13g2_IOPadOut16mA", 3.95 * NS, [3.95 * NS, 20 * NS], [3.1, 0.75])
    for curves in ([out4, tri4, out16], [out16, tri4, out4]):
        words = quiet_report.narrow_words(curves, "low")
        assert "flips TriOut4mA only from 4 ns up" in words
        assert "drivers (Out4mA and TriOut4mA) do need" in words or "drivers (TriOut4mA and Out4mA) do need" in words
    for curves in ([out4, tri4, between], [between, tri4, out4]):
        assert " do not need the largest pulses" in quiet_report.narrow_words(curves, "low")
    assert quiet_report.narrow_words([out4, tri4], "low").endswith("the widest floor of the curves that flip, and "
                                                                    "at that width the others need Out4mA 3.186 V.")


WIDE = [1 * NS, 2 * NS, 5 * NS, 10 * NS, 20 * NS]
OWN = {"widths": WIDE, "amplitudes": [1.0, 0.9, 0.8, 0.76, 0.7]}


@pytest.mark.parametrize("last, verdict", [(0.72, "every curve approaches"), (0.80, "not every curve approaches")])
def test_wide_words_say_whether_the_gap_shrinks(last, verdict):
    curve = drawn(OUT30, 1 * NS, WIDE, [2.0, 1.2, 0.95, 0.85, last])
    words = quiet_report.wide_words([curve], OWN, "low")
    assert f"From 2 ns to 20 ns {verdict} the receiver's own" in words
    assert f"Out30mA {(last - 0.7) * 1e3:.0f} mV" in words
