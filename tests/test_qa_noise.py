import json
import re
import shutil
from pathlib import Path

import pytest

from aspen_bounce import measure
from aspen_bounce.cells import CELLS, Cell
from aspen_bounce.config import Corner
from aspen_bounce.qa import CHECKS, run_checks
from aspen_bounce.qa.entries import Outcome
from aspen_bounce.qa.library import Library, QAError
from aspen_bounce.qa.noise import (
    check_playback, check_unseen, noise_deck, off_table_entry, playback_entry, unseen_entry)
from aspen_bounce.qa.points import NOISE_SECTIONS, SIDES, read_points
from aspen_bounce.qa.report import line, summary
from aspen_bounce.spice import Runner, SpiceError
from test_qa import CannedRunner, NoRunner, edited as edited_library
from tolerance import close

ROOT = Path(__file__).parents[1]
NOISE = Path(__file__).parent / "cases" / "qa" / "noise.lib"
CORNER = Path(__file__).parent / "cases" / "qa" / "noise_corner.lib"
CONFIG = ROOT / "config" / "qa.toml"
NETLIST = (ROOT / "netlist" / "sg13g2_io.sp").read_text()
NS, PF = 1e-9, 1e-12
TYP = Corner("typ", "tt", 1.2, 3.3, 25.0, "sg13g2_io_typ_1p2V_3p3V_25C")

IN = "sg13g2_IOPadIn"
INOUT = "sg13g2_IOPadInOut30mA"
PAD_PORTS = ("c2p", "c2p_en", "iovdd", "iovss", "p2c", "pad", "vdd", "vss")

# Widths at a place of the test library's tables, which run from 0.1 ns low and 4 ns high to 20 ns
WIDTH = {"low": lambda place: 0.1 * 200 ** place * NS, "high": lambda place: 4 * 5 ** place * NS}

# The last interval of both axes is 1 to 20 ns (places above 0.435) and 0.12 to 0.24 pF low, and
# 10 to 20 ns (above 0.569) high
UNSEEN = {"cells": [IN, INOUT], "points": {"low": [(0.3, 0.05 * PF), (0.9, 0.21 * PF)],
                                           "high": [(0.2, 0.05 * PF), (0.85, 0.2 * PF)]}}
PLAYBACK = {"cells": [IN, INOUT], "points": {"low": [(0.3, 0.05 * PF), (0.9, 0.21 * PF)],
                                             "high": [(0.2, 0.05 * PF), (1.0, 0.24 * PF)]}}
SAMPLED = [(1 * NS, 0.024 * PF), (0.1 * NS, 0.24 * PF), (20 * NS, 0.12 * PF)]


def write_checks(folder, sampled=SAMPLED, cells=(IN, INOUT)):
    for cell in cells:
        record = {"cell": cell, "immunity": {side: {"sampled": [
            {"width": width, "load": load, "amplitude": 1.0} for width, load in sampled]} for side in SIDES}}
        (folder / f"{cell}.json").write_text(json.dumps(record))
    return folder


def edited(tmp_path, old, new):
    return edited_library(tmp_path, old, new, NOISE)


class PulseRunner:
    """Answers each noise deck as a receiver that flips once the height passes threshold(cell, side, width, load)."""

    def __init__(self, threshold):
        self.threshold = threshold
        self.decks = []

    def run(self, decks, label=""):
        self.decks += decks
        results = []
        for deck in decks:
            _, _, kind, cell, side, point = deck.name.split("/")
            assert kind == "noise"
            width, load, height = point.split("_")
            flipped = float(height[:-1]) > self.threshold(cell, side, float(width[:-2]) * NS, float(load[:-2]) * PF)
            rail = 0.0 if side == "low" else TYP.vdd
            results.append({"rest": rail, "end": rail, "extreme": (TYP.vdd - rail) if flipped else rail})
        return results


def written(scale=1.0, path=NOISE):
    library = Library(path)
    return lambda cell, side, width, load: scale * library.noise_table(cell, side).at(width, load)


# Reading the tables

def test_noise_table_off_the_grid_in_the_last_interval(tmp_path):
    # Corners 1.08 V, 1.1 V at 1 ns and 0.73 V, 0.75 V at 20 ns (0.12 and 0.24 pF). At 12 ns and
    # 0.21 pF, u = 11/19 and v = 0.75:
    # (8/19)(0.25 * 1.08 + 0.75 * 1.1) + (11/19)(0.25 * 0.73 + 0.75 * 0.75) = (8.76 + 8.195) / 19 V
    table = Library(NOISE).noise_table(IN, "low")
    assert table.at(12 * NS, 0.21 * PF) == close(16.955 / 19, rel=1e-12)

    # 3.12 V, 3.14 V at 10 ns and 3.015 V, 3.03 V at 20 ns; at 17.5 ns, 0.15 pF, u = 0.75 and v = 0.25:
    # 0.25 (0.75 * 3.12 + 0.25 * 3.14) + 0.75 (0.75 * 3.015 + 0.25 * 3.03) = 0.78125 + 2.2640625 V
    table = Library(NOISE).noise_table(IN, "high")
    assert table.at(17.5 * NS, 0.15 * PF) == close(0.78125 + 2.2640625, rel=1e-12)

    milli = edited(tmp_path, 'voltage_unit : "1V";', 'voltage_unit : "1mV";')
    assert milli.noise_table(IN, "low").at(12 * NS, 0.21 * PF) == close(16.955e-3 / 19, rel=1e-12)


@pytest.mark.parametrize("old, new, message", [
    ('noise_immunity_low (noise_low_3x3) {\n          index_1 ("0.1, 1, 20");', 'noise_immunity_lo (noise_low_3x3) {\n'
     '          index_1 ("0.1, 1, 20");', "noise_immunity_low: 0 tables, not one"),
    ("variable_1 : input_noise_width;", "variable_1 : input_net_transition;", "runs over input_net_transition"),
    ("noise_lut_template (noise_low_3x3)", "lu_table_template (noise_low_3x3)", "noise_low_3x3 is defined 0 times"),
    ('"1.05, 1.08, 1.1"', '"1.05, 1.08"', "8 values for 3 x 3"),
    ('"1.05, 1.08, 1.1"', '"1.05, 1.0x8, 1.1"', "'1.0x8' is not a number"),
    ('"1.05, 1.08, 1.1"', '"1.05, -1.08, 1.1"', "not positive"),
    ('voltage_unit : "1V";', "", "0 voltage_unit attributes"),
])
def test_garbled_or_missing_noise_table_fails_playback(tmp_path, old, new, message):
    library = edited(tmp_path, old, new)
    with pytest.raises(QAError, match=message):
        check_playback(library, PLAYBACK, TYP, NETLIST, NoRunner())
    outcomes = run_checks(library.path, TYP, {"playback": PLAYBACK}, NETLIST, NoRunner(), write_checks(tmp_path), out_dir=tmp_path)
    outcome = outcomes[CHECKS.index("noise playback")]
    assert not outcome.passed
    assert line(outcome).startswith("qa noise playback: FAIL, can't run: ")


def test_missing_noise_sections_fail_their_rows(tmp_path):
    outcomes = run_checks(NOISE, TYP, {}, NETLIST, NoRunner(), tmp_path, out_dir=tmp_path)
    problems = {outcome.name: outcome.problem for outcome in outcomes}
    assert [problems["unseen widths"], problems["noise playback"]] == ["no [unseen] settings", "no [playback] settings"]
    points = read_points(ROOT / "config" / "qa.toml")
    assert all(points[section]["points"][side] for section in NOISE_SECTIONS for side in SIDES)
    path = tmp_path / "qa.toml"
    head, section, rest = (ROOT / "config" / "qa.toml").read_text().partition("\n[unseen]\n")
    path.write_text(head + section + rest.replace("\nhigh = ", "\nhigh_side = ", 1))
    with pytest.raises(QAError, match=r"\[unseen\] lists no high points"):
        read_points(path)


# Placing the points

# Tables of another corner, 0.2 to 20 ns low (above typ's first unseen width of 0.16 ns) and 5 to
# 20 ns high. A place gives the width floor * (20 ns / floor) ** place.
PLACED = {"cells": [IN], "points": {"low": [(0.136, 0.024 * PF), (0.25, 0.07 * PF), (0.9, 0.2 * PF)],
                                    "high": [(0.25, 0.05 * PF), (0.75, 0.2 * PF)]}}
PLACED_WIDTHS = [0.2 * 100 ** 0.136, 0.2 * 10 ** 0.5, 0.2 * 10 ** 1.8, 5 * 2 ** 0.5, 5 * 2 ** 1.5]


def test_points_follow_the_floor_of_another_corner(tmp_path):
    runner = PulseRunner(written(path=CORNER))
    entries = check_unseen(Library(CORNER), PLACED, TYP, NETLIST, runner, write_checks(tmp_path, cells=[IN]))
    assert [entry.slew / NS for entry in entries] == close(PLACED_WIDTHS, rel=1e-12)
    assert all(entry.passed for entry in entries)

    # First low point on the smallest load, between 0.2 and 2 ns. The last interval of both axes is
    # 2 to 20 ns low and 10 to 20 ns high, and 0.2 pF lies at v = 2/3 between 0.12 and 0.24 pF.
    first = (PLACED_WIDTHS[0] - 0.2) / 1.8
    low = (PLACED_WIDTHS[2] - 2) / 18
    high = (PLACED_WIDTHS[4] - 10) / 10
    assert entries[0].library == close((1 - first) * 2.4 + first * 1.2, rel=1e-12)
    assert entries[2].library == close((1 - low) * (1.25 + 2 * 1.3) / 3 + low * (0.83 + 2 * 0.87) / 3, rel=1e-12)
    assert entries[4].library == close((1 - high) * (3.13 + 2 * 3.16) / 3 + high * (3.0 + 2 * 3.03) / 3, rel=1e-12)

    runner = PulseRunner(written(path=CORNER))
    entries = check_playback(Library(CORNER), PLACED, TYP, NETLIST, runner)
    assert [entry.width / NS for entry in entries] == close(PLACED_WIDTHS, rel=1e-12)
    assert all(entry.passed for entry in entries) and len(runner.decks) == 10


def test_the_configured_points_run_on_another_corner(tmp_path):
    points = read_points(CONFIG)
    library = Library(CORNER)
    unseen = check_unseen(library, points["unseen"] | {"cells": [IN]}, TYP, NETLIST, PulseRunner(written(path=CORNER)),
                          write_checks(tmp_path, cells=[IN]))
    played = check_playback(library, points["playback"] | {"cells": [IN]}, TYP, NETLIST,
                            PulseRunner(written(path=CORNER)))
    assert len(unseen) == 10 and len(played) == 8
    assert all(entry.passed for entry in unseen + played)


@pytest.mark.parametrize("place, width", [(-0.05, 0.2 * 10 ** -0.1), (1.001, 20 * 10 ** 0.002)])
def test_a_place_off_the_width_axis_is_off_the_table(tmp_path, place, width):
    low = PLACED["points"]["low"]
    setting = {"cells": [IN], "points": {"low": low[:1] + [(place, 0.1 * PF)] + low[1:],
                                         "high": PLACED["points"]["high"]}}
    message = rf"noise_immunity_low: place {place:.4g} \({width:.4g} ns\), 0.1 pF lies outside the table \(0.2 to 20 ns"
    with pytest.raises(QAError, match=message):
        check_unseen(Library(CORNER), setting, TYP, NETLIST, NoRunner(), write_checks(tmp_path, cells=[IN]))

    runner = PulseRunner(written(path=CORNER))
    outcome = Outcome("noise playback", check_playback(Library(CORNER), setting, TYP, NETLIST, runner))
    assert [entry.passed for entry in outcome.entries] == [True, False, True, True, True, True]
    assert len(runner.decks) == 10 and outcome.entries[1].width == close(width * NS, rel=1e-12)
    assert line(outcome) == (f"qa noise playback: FAIL, 6 entries, 1 off the table, worst off the table at {IN} "
                             f"noise_immunity_low at {width:.4g} ns, 0.1 pF (table 0.2 to 20 ns, 0.024 to 0.24 pF; "
                             "not played)")


def edited_config(tmp_path, section, entry):
    """config/qa.toml with the first low point of section replaced by entry."""
    head, name, rest = CONFIG.read_text().partition(f"\n[{section}]\n")
    path = tmp_path / "qa.toml"
    path.write_text(head + name + re.sub(r"low = \[\s*\[[^\]]*\]", f"low = [\n    {entry}", rest, count=1))
    shutil.copy(ROOT / "config" / "packages.toml", tmp_path)
    return path


@pytest.mark.parametrize("section", NOISE_SECTIONS)
@pytest.mark.parametrize("entry", ["[0.136]", "[0.136, 0.024, 0.1]", "[0.136, -0.024]", "[0.136, 0]",
                                   '["0.136", 0.024]', "[nan, 0.024]", "[0.136, inf]", "[true, 0.024]", "0.136"])
def test_a_garbled_noise_point_is_refused_at_reading(tmp_path, section, entry):
    with pytest.raises(QAError, match=rf"\[{section}\] low point .+ is not \[place, load_pf\]"):
        read_points(edited_config(tmp_path, section, entry))


@pytest.mark.parametrize("section", NOISE_SECTIONS)
def test_a_place_off_the_axis_is_read_for_the_table_to_refuse(tmp_path, section):
    points = read_points(edited_config(tmp_path, section, "[-0.05, 0.024]"))
    assert points[section]["points"]["low"][0] == (-0.05, close(0.024 * PF, rel=1e-12))


# Unseen widths

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_unseen_worst_in_either_order(order):
    entries = [unseen_entry(IN, "low", 1.03, 1.0, 1 * NS, 0.05 * PF),
               unseen_entry(INOUT, "high", 3.0, 3.1, 15 * NS, 0.2 * PF)]
    outcome = Outcome("unseen widths", [entries[index] for index in order])
    assert outcome.worst is entries[1]
    assert outcome.passed
    assert line(outcome).startswith(f"qa unseen widths: pass, 2 entries, worst -100.0 mV, 0.65 of the bound at "
                                       f"{INOUT} noise_immunity_high at 15 ns, 0.2 pF (3 V written, 3.1 V ngspice)")


# 5% rules at 1 V (50 mV) and 20 mV at 0.3 V
@pytest.mark.parametrize("direct, error, passes", [
    (1.0, 0.0505, False), (1.0, -0.0505, False), (1.0, 0.0495, True), (1.0, -0.0495, True),
    (0.3, 0.0205, False), (0.3, -0.0205, False), (0.3, 0.0195, True), (0.3, -0.0195, True),
])
def test_unseen_bound_in_both_directions(direct, error, passes):
    entry = unseen_entry(IN, "low", direct + error, direct, 1 * NS, 0.05 * PF)
    assert entry.passed is passes


def test_unseen_row_against_bisection(tmp_path):
    runner = PulseRunner(written())
    entries = check_unseen(Library(NOISE), UNSEEN, TYP, NETLIST, runner, write_checks(tmp_path))
    assert len(entries) == 8
    assert all(entry.passed and abs(entry.error) <= 2.5e-3 * (1 + 1e-9) for entry in entries)
    assert all(deck.name.startswith("qa/typ/noise/") for deck in runner.decks)

    # Every search starts at the written height, and a height the table gives to the millivolt
    # takes three or four runs: the written height, 10 mV beside it, and one halving or two where
    # rounding leaves the bracket a hair over 5 mV
    library = Library(NOISE)
    starts = sorted(float(deck.name.rsplit("_", 1)[1][:-1]) for deck in runner.decks[:8])
    assert starts == close(sorted(library.noise_table(cell, side).at(WIDTH[side](place), load) for cell in (IN, INOUT)
                                  for side in SIDES for place, load in UNSEEN["points"][side]), rel=1e-5)
    assert len(runner.decks) <= 8 * 4

    entries = check_unseen(Library(NOISE), UNSEEN, TYP, NETLIST, PulseRunner(written(0.94)), tmp_path)
    assert not Outcome("unseen widths", entries).passed


@pytest.mark.parametrize("shift, seen", [(1 + 5e-7, True), (1 - 5e-7, True), (1 + 2e-6, False)])
def test_a_point_the_fit_saw_fails_the_unseen_row(tmp_path, shift, seen):
    sampled = SAMPLED + [(WIDTH["low"](0.9) * shift, 0.21 * PF * shift)]
    checks = write_checks(tmp_path, sampled)
    if seen:
        with pytest.raises(QAError, match=f"{WIDTH['low'](0.9) / NS:.4g} ns, 0.21 pF is a point the fit saw"):
            check_unseen(Library(NOISE), UNSEEN, TYP, NETLIST, NoRunner(), checks)
    else:
        check_unseen(Library(NOISE), UNSEEN, TYP, NETLIST, PulseRunner(written()), checks)


@pytest.mark.parametrize("point", [(1.05, 0.1 * PF), (-0.05, 0.1 * PF), (0.9, 0.3 * PF), (0.5, 0.02 * PF)])
def test_a_point_outside_the_table_fails_the_unseen_row(tmp_path, point):
    setting = {"cells": [IN], "points": {"low": UNSEEN["points"]["low"] + [point], "high": UNSEEN["points"]["high"]}}
    with pytest.raises(QAError, match="lies outside the table"):
        check_unseen(Library(NOISE), setting, TYP, NETLIST, NoRunner(), write_checks(tmp_path))


def test_unseen_row_needs_the_checks_and_the_last_interval(tmp_path):
    library = Library(NOISE)
    with pytest.raises(QAError, match="can't read"):
        check_unseen(library, UNSEEN, TYP, NETLIST, NoRunner(), tmp_path)
    (tmp_path / f"{IN}.json").write_text(json.dumps({"cell": IN, "arcs": {}}))
    with pytest.raises(QAError, match="no immunity low sampled points"):
        check_unseen(library, UNSEEN, TYP, NETLIST, NoRunner(), tmp_path)
    setting = {"cells": [IN], "points": {"low": [(0.3, 0.05 * PF), (0.9, 0.1 * PF)],
                                         "high": UNSEEN["points"]["high"]}}
    with pytest.raises(QAError, match="no listed point lies in the last interval of both axes"):
        check_unseen(library, setting, TYP, NETLIST, NoRunner(), write_checks(tmp_path))

    outcomes = run_checks(NOISE, TYP, {"unseen": UNSEEN}, NETLIST, NoRunner(), tmp_path / "none", out_dir=tmp_path)
    printed = line(outcomes[CHECKS.index("unseen widths")])
    assert printed.startswith("qa unseen widths: FAIL, can't run: can't read")


# Noise playback

@pytest.mark.parametrize("under, over, passes, figure", [
    (False, True, True, "held 5% under and flipped 5% over"),
    (True, True, False, "flipped 5% under"),
    (False, False, False, "held 5% over"),
    (True, False, False, "flipped 5% under and held 5% over"),
])
def test_playback_decision(under, over, passes, figure):
    entries = [playback_entry(IN, "low", 1.0, 1 * NS, 0.12 * PF, False, True),
               playback_entry(INOUT, "high", 3.1, 10 * NS, 0.05 * PF, under, over)]
    outcome = Outcome("noise playback", entries)
    assert outcome.passed is passes
    assert f"worst {figure} at " in line(outcome)
    if not passes:
        assert outcome.worst is entries[1]
        assert "(3.1 V written, 2.945 V " in line(outcome)


@pytest.mark.parametrize("scale, passes", [(1.0, True), (1.04, True), (0.96, True), (1.06, False), (0.94, False)])
def test_playback_row_on_a_receiver_off_the_written_height(scale, passes):
    runner = PulseRunner(written(scale))
    entries = check_playback(Library(NOISE), PLAYBACK, TYP, NETLIST, runner)
    assert len(entries) == 8 and len(runner.decks) == 16
    assert all(entry.passed is passes for entry in entries)


def test_sides_written_the_wrong_way_round_fail_playback(tmp_path):
    text = NOISE.read_text().replace("noise_immunity_low (", "swap (")
    text = text.replace("noise_immunity_high (", "noise_immunity_low (").replace("swap (", "noise_immunity_high (")
    path = tmp_path / "swapped.lib"
    path.write_text(text)
    library = Library(path)

    # The swapped high table starts at 0.1 ns and the receiver's own at 4 ns, so the high places stay
    # above 0.7, where both tables hold the width
    setting = {"cells": [IN, INOUT], "points": {"low": [(0.3, 0.05 * PF), (0.9, 0.2 * PF)],
                                                "high": [(0.75, 0.05 * PF), (1.0, 0.24 * PF)]}}
    entries = check_playback(library, setting, TYP, NETLIST, PulseRunner(written()))
    assert [entry.wrong for entry in entries] == ([["under"]] * 2 + [["over"]] * 2) * 2

    # A point off its table and heights that miss in the same row
    runner = PulseRunner(written())
    setting["points"]["low"][0] = (-0.05, 0.05 * PF)
    outcome = Outcome("noise playback", check_playback(library, setting, TYP, NETLIST, runner))
    assert len(outcome.entries) == 8 and len(runner.decks) == 12
    assert line(outcome).startswith("qa noise playback: FAIL on values, 8 entries, 2 flipped 5% under, 4 held 5% over, "
                                    f"2 off the table, worst flipped 5% under at {IN} noise_immunity_low at "
                                    f"{4 * 5 ** 0.9:.4g} ns")


@pytest.mark.parametrize("point", [(1.05, 0.1 * PF), (-0.05, 0.1 * PF), (0.9, 0.3 * PF), (0.5, 0.02 * PF)])
def test_a_point_off_its_table_is_an_entry_of_its_own(tmp_path, point):
    low = PLAYBACK["points"]["low"]
    setting = {"cells": [IN, INOUT], "points": {"low": low[:1] + [point] + low[1:],
                                                "high": PLAYBACK["points"]["high"]}}
    runner = PulseRunner(written())
    entries = check_playback(Library(NOISE), setting, TYP, NETLIST, runner)
    assert len(entries) == 10 and len(runner.decks) == 16
    assert [entry.passed for entry in entries] == [True, False, True, True, True] * 2
    width = WIDTH["low"](point[0])
    assert entries[1].record() == {
        "cell": IN, "table": "noise_immunity_low", "width_s": close(width, rel=1e-12), "load_f": point[1],
        "library": None, "off_table": True, "table_width_s": [0.1 * NS, 20 * NS],
        "table_load_f": [0.024 * PF, 0.24 * PF], "pass": False}

    outcome = Outcome("noise playback", entries)
    assert not outcome.passed and outcome.worst is entries[1]
    assert line(outcome) == (f"qa noise playback: FAIL, 10 entries, 2 off the table, worst off the table at {IN} "
                             f"noise_immunity_low at {width / NS:.4g} ns, {point[1] / PF:.4g} pF "
                             "(table 0.1 to 20 ns, 0.024 to 0.24 pF; not played)")

    # The row fails on the entry; it is no stop of the row
    outcomes = run_checks(NOISE, TYP, {"playback": setting}, NETLIST, PulseRunner(written()), tmp_path, out_dir=tmp_path)
    outcome = outcomes[CHECKS.index("noise playback")]
    assert outcome.problem is None and not outcome.passed and len(outcome.entries) == 10
    assert (f"| noise playback | FAIL | {IN} noise_immunity_low at {width / NS:.4g} ns, {point[1] / PF:.4g} pF | "
            "table 0.1 to 20 ns, 0.024 to 0.24 pF | not played | off the table |") in summary(outcomes, NOISE, TYP)


def test_a_height_that_flips_under_and_one_that_holds_over_have_their_own_words():
    # IOPadIn flips at 90% of its written heights, InOut30mA only at 110%
    runner = PulseRunner(lambda cell, side, width, load: written({IN: 0.9, INOUT: 1.1}[cell])(cell, side, width, load))
    outcome = Outcome("noise playback", check_playback(Library(NOISE), PLAYBACK, TYP, NETLIST, runner))
    assert [entry.wrong for entry in outcome.entries] == [["under"]] * 4 + [["over"]] * 4
    assert line(outcome).startswith("qa noise playback: FAIL on values, 8 entries, 4 flipped 5% under, 4 held 5% over, "
                                    f"worst flipped 5% under at {IN} noise_immunity_low at {WIDTH['low'](0.3) / NS:.4g} ns, 0.05 pF (")
    assert "off the table" not in line(outcome)


OFF = off_table_entry(IN, "low", Library(NOISE).noise_table(IN, "low"), 25 * NS, 0.1 * PF)
MISSED = playback_entry(INOUT, "high", 3.1, 10 * NS, 0.05 * PF, False, False)
HELD = playback_entry(INOUT, "high", 3.1, 10 * NS, 0.05 * PF, False, True)


@pytest.mark.parametrize("entries, worst", [
    ([OFF, MISSED], "held 5% over at "), ([MISSED, OFF], "held 5% over at "),
    ([OFF, HELD], "off the table at "), ([HELD, OFF], "off the table at "),
])
def test_playback_worst_in_either_order(entries, worst):
    # A height that missed ranks above a point off its table, which ranks above a height that held
    outcome = Outcome("noise playback", entries)
    assert not outcome.passed
    assert f", worst {worst}" in line(outcome)


class FailingRunner:
    def run(self, decks, label=""):
        raise SpiceError("ngspice stopped")


@pytest.mark.parametrize("runner, message", [
    (FailingRunner(), "ngspice stopped"),
    (CannedRunner(lambda deck: {"rest": 0.3, "extreme": 0.3, "end": 0.3}), "where it should rest at"),
])
def test_a_deck_that_fails_stops_the_playback_row(tmp_path, runner, message):
    outcomes = run_checks(NOISE, TYP, {"playback": PLAYBACK}, NETLIST, runner, tmp_path, out_dir=tmp_path)
    printed = line(outcomes[CHECKS.index("noise playback")])
    assert printed.startswith("qa noise playback: FAIL, can't run: ") and message in printed


# Decks

def test_noise_deck_builds_its_triangle():
    high = noise_deck(CELLS[INOUT], TYP, NETLIST, "high", 10 * NS, 3.1, 0.024 * PF, "test/high").text
    assert "Vpad pad 0 PULSE(3.3 0.2 5e-10 5e-09 5e-09 1e-13 2.9e-08)" in high
    assert "Vc2p_en c2p_en 0 0\n" in high and "Vc2p c2p 0 0\n" in high and "Cload p2c 0 2.4e-14" in high
    assert "tran 5e-12 1.45e-08 0 5e-12" in high and "extreme min v(p2c)" in high
    low = noise_deck(CELLS[IN], TYP, NETLIST, "low", 0.1 * NS, 2.1, 0.24 * PF, "test/low").text
    assert "PULSE(0.0 2.1 5e-10 5e-11 5e-11 1e-13" in low and "tran 2e-12 4.6e-09 0 2e-12" in low
    assert "extreme max v(p2c)" in low and "Vc2p" not in low


def test_noise_deck_on_a_clamped_follower(tmp_path):
    # p2c is vdd times the pad over 40% of vddio, clamped, so it passes 0.6 V at a pad of 0.66 V:
    # a low pulse flips above 0.66 V and a high one above 3.3 - 0.66 = 2.64 V.
    cell = Cell("follower", ports=PAD_PORTS, pins=(), arcs=())
    netlist = (".subckt follower c2p c2p_en iovdd iovss p2c pad vdd vss\n"
               "Bp2c p2c vss V = 1.2 * max(0, min(1, v(pad) / 1.32))\n"
               ".ends follower\n")
    runs = [("low", 0.655, False), ("low", 0.665, True), ("high", 2.635, False), ("high", 2.645, True)]
    decks = [noise_deck(cell, TYP, netlist, side, 1 * NS, height, 0.05 * PF, f"test/{side}/{height}")
             for side, height, _ in runs]
    runner = Runner(cache_dir=tmp_path / "cache", run_dir=tmp_path / "run", workers=2, log=lambda line: None)
    for (side, _, flipped), deck, values in zip(runs, decks, runner.run(decks)):
        assert measure.immunity_run(values, side, TYP.vdd, deck.name) is flipped


def test_zero_height_deck_runs_on_the_pad(tmp_path):
    # The first low-end probe of every bisection; a 1 fs flat top stopped this run
    deck = noise_deck(CELLS[INOUT], TYP, NETLIST, "low", 0.45 * NS, 0.0, 0.07 * PF, "test/zero")
    runner = Runner(cache_dir=tmp_path / "cache", run_dir=tmp_path / "run", workers=1, log=lambda line: None)
    [values] = runner.run([deck])
    assert measure.immunity_run(values, "low", TYP.vdd, deck.name) is False
