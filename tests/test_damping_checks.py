import dataclasses
import math
from pathlib import Path

import pytest

from aspen_bounce.config import Package, read_corners
from aspen_bounce.spice import DECKS, Runner
from aspen_bounce.studies.damping import checks
from aspen_bounce.studies.ssn import bench as ssn
from tolerance import close

ROOT = Path(__file__).parents[1]
GROUP = (ROOT / "netlist" / "sg13g2_io_group.sp").read_text()
PGA2 = Package("PGA2", 2e-9, 2e-12, 2e-3)
TIMING = ssn.Timing(rise=1e-9, gap=80e-9, slew=0.1e-9, step=5e-12, sample=10e-12, quiet_step=5e-12,
                    check_step=2e-12)
SETTINGS = ssn.Settings(board_load=10e-12, shared=1, decoupling_capacitance=30e-9, decoupling_resistance=0.3,
                        timing=TIMING)
HAND = {"bounce": 0.1462, "delay_rise": 2.31e-9, "delay_fall": 2.05e-9}
PLAIN = {"bounce": 0.2347, "droop": 0.2211, "current": 0.1031, "supply_current": 0.0987, "rise_time": 1.448e-9,
         "delay_rise": 2.21e-9, "delay_fall": 1.93e-9}
DROP = checks.SOURCE_CURRENT * checks.CHECK_RD
FORCED = checks.SOURCE_COUNT * checks.SOURCE_CURRENT


def passes(comparisons):
    return [comparison.passed for comparison in comparisons]


# Deck written apart

@pytest.mark.parametrize("factor, passed", [(1.051, False), (0.949, False), (1.049, True), (0.951, True)])
@pytest.mark.parametrize("position, name", list(enumerate(checks.HAND_NAMES)))
def test_hand_comparison_at_five_percent(factor, passed, position, name):
    study = dict(HAND, **{name: HAND[name] * factor})
    comparisons = checks.compare_hand(study, HAND)
    assert [comparison.name for comparison in comparisons] == list(checks.HAND_NAMES)
    assert comparisons[position].error == close(factor - 1)
    assert passes(comparisons) == [passed if index == position else True for index in range(3)]


@pytest.mark.parametrize("change", [{"delay_fall": None}, {"bounce": math.nan}, {"delay_rise": math.inf},
                                    {"bounce": "0.14"}, {"bounce": 0.0}, {"delay_rise": -2e-9}])
def test_hand_comparison_refuses_missing_garbled_or_non_positive(change):
    values = {**HAND, **change}
    values = {name: value for name, value in values.items() if value is not None}
    with pytest.raises(checks.CheckError):
        checks.compare_hand(HAND, values)
    with pytest.raises(checks.CheckError):
        checks.compare_hand(values, HAND)


def test_hand_deck_states_the_study_bench():
    deck = checks.hand_deck(GROUP, SETTINGS, PGA2, 1.5)
    assert deck.name == "damping/check/sg13g2_IOPadOut30mA/PGA2/rd20/s1.5/n2/apart"
    assert deck.expected == ["bounce", "delay_rise", "delay_fall"]
    assert "* subcircuits\n" not in deck.text
    assert ".subckt sg13g2_GateLevelUpInv" in deck.text and ".subckt sg13g2_LevelUpInv" in deck.text
    # Written apart from the converter's damped variant
    assert "_damped" not in deck.text
    lines = deck.text.splitlines()
    assert ".param size=1.5" in lines and ".param size=1" not in lines
    assert [line.split()[0] for line in lines if line.startswith("x") and line.endswith(" damped_pad")] == ["x1", "x2"]


def copied_deck(tmp_path, monkeypatch, old, new):
    text = (DECKS / checks.CHECK_DECK).read_text()
    assert old in text
    (tmp_path / checks.CHECK_DECK).write_text(text.replace(old, new))
    monkeypatch.setattr(checks, "DECKS", tmp_path)


@pytest.mark.parametrize("old, new, name", [(".param rd=20 count=2", ".param rd=10 count=2", "rd"),
                                            (".param rd=20 count=2", ".param rd=20 count=4", "count"),
                                            ("cboard=10p", "cboard=20p", "cboard"),
                                            ("tgap=80n", "tgap=40n", "tgap"),
                                            ("tran 10p 161n 0 5p", "tran 10p 161n 0 2p", "largest step")])
def test_hand_deck_refuses_a_changed_statement(tmp_path, monkeypatch, old, new, name):
    copied_deck(tmp_path, monkeypatch, old, new)
    with pytest.raises(checks.CheckError, match=f"another bench .*{name}"):
        checks.hand_deck(GROUP, SETTINGS, PGA2, 1.0)


@pytest.mark.parametrize("settings, package, name", [
    (dataclasses.replace(SETTINGS, decoupling_resistance=1.0), PGA2, "rdec"),
    (dataclasses.replace(SETTINGS, timing=dataclasses.replace(TIMING, gap=40e-9)), PGA2, "end"),
    (SETTINGS, Package("PGA1", 5e-9, 5e-12, 2e-3), "lpkg")])
def test_hand_deck_refuses_another_config(settings, package, name):
    with pytest.raises(checks.CheckError, match=f"another bench .*{name}"):
        checks.hand_deck(GROUP, settings, package, 1.0)


def test_hand_deck_refuses_shared_connections():
    with pytest.raises(checks.CheckError, match="not 2"):
        checks.hand_deck(GROUP, dataclasses.replace(SETTINGS, shared=2), PGA2, 1.0)


@pytest.mark.parametrize("new", ["", ".param size=1\n.param size=1\n"])
def test_hand_deck_needs_exactly_one_size_line(tmp_path, monkeypatch, new):
    copied_deck(tmp_path, monkeypatch, ".param size=1\n", new)
    with pytest.raises(checks.CheckError, match="size=1"):
        checks.hand_deck(GROUP, SETTINGS, PGA2, 1.0)


@pytest.mark.parametrize("scale", [0.0, -1.0, math.nan, math.inf, True, "1.5"])
def test_hand_deck_refuses_a_bad_size(scale):
    with pytest.raises(checks.CheckError, match="size"):
        checks.hand_deck(GROUP, SETTINGS, PGA2, scale)


# Damped pad at rd = 0 against the plain pad

@pytest.mark.parametrize("factor, passed", [(1.00101, False), (0.99899, False), (1.00099, True), (0.99901, True)])
@pytest.mark.parametrize("position, name", list(enumerate(checks.PLAIN_FIGURES)))
def test_plain_comparison_at_a_tenth_of_a_percent(factor, passed, position, name):
    comparisons = checks.compare_plain(PLAIN, dict(PLAIN, **{name: PLAIN[name] * factor}))
    assert comparisons[position].other == PLAIN[name]
    assert passes(comparisons) == [passed if index == position else True for index in range(len(PLAIN))]


@pytest.mark.parametrize("side", ["plain", "damped"])
@pytest.mark.parametrize("name", ["droop", "delay_fall"])
def test_plain_comparison_refuses_a_missing_figure(side, name):
    short = {key: value for key, value in PLAIN.items() if key != name}
    with pytest.raises(checks.CheckError, match=f"no value {name}"):
        checks.compare_plain(short, PLAIN) if side == "plain" else checks.compare_plain(PLAIN, short)
    with pytest.raises(checks.CheckError, match="not a finite number"):
        checks.compare_plain(PLAIN, dict(PLAIN, **{name: math.nan}))


# Source drop

def legs(drops=(DROP, DROP), currents=(FORCED, FORCED)):
    return [{"source_drop": drop, "pad_current": current} for drop, current in zip(drops, currents)]


@pytest.mark.parametrize("factor, passed", [(1.0201, False), (0.9799, False), (1.0199, True), (0.9801, True)])
@pytest.mark.parametrize("position", [0, 1])
def test_source_drop_at_two_percent(factor, passed, position):
    drops = [DROP, DROP]
    drops[position] *= factor
    comparisons = checks.compare_sources(legs(drops), checks.CHECK_RD, checks.SOURCE_COUNT, checks.SOURCE_CURRENT)
    assert [comparison.name for comparison in comparisons] == ["iovss source drop", "iovdd source drop"]
    assert passes(comparisons) == [passed if index == position else True for index in range(2)]


def test_a_resistor_of_rd_instead_of_rd_over_mult_or_in_the_wrong_leg_fails():
    doubled = checks.compare_sources(legs((2 * DROP, DROP)), checks.CHECK_RD, checks.SOURCE_COUNT,
                                     checks.SOURCE_CURRENT)
    moved = checks.compare_sources(legs((DROP, 0.0)), checks.CHECK_RD, checks.SOURCE_COUNT, checks.SOURCE_CURRENT)
    assert passes(doubled) == [False, True] and passes(moved) == [True, False]


@pytest.mark.parametrize("factor, passed", [(1 + 2e-6, False), (1 - 2e-6, False), (1 + 0.5e-6, True)])
def test_forced_current_within_a_millionth(factor, passed):
    values = legs(currents=(FORCED, FORCED * factor))
    if passed:
        checks.compare_sources(values, checks.CHECK_RD, checks.SOURCE_COUNT, checks.SOURCE_CURRENT)
    else:
        with pytest.raises(checks.CheckError, match="forced"):
            checks.compare_sources(values, checks.CHECK_RD, checks.SOURCE_COUNT, checks.SOURCE_CURRENT)


@pytest.mark.parametrize("values", [legs()[:1], [legs()[0], {"pad_current": FORCED}],
                                    [legs()[0], {"source_drop": DROP}], legs((DROP, math.nan)),
                                    legs(currents=(FORCED, "0.02")), [legs()[0], None]])
def test_source_comparison_refuses_missing_or_garbled_values(values):
    with pytest.raises(checks.CheckError):
        checks.compare_sources(values, checks.CHECK_RD, checks.SOURCE_COUNT, checks.SOURCE_CURRENT)


def test_source_decks_in_ngspice(tmp_path):
    corner = read_corners(Path("config/corners.toml"), ["typ"])["typ"]
    decks = checks.source_decks(corner, GROUP) + checks.source_decks(corner, GROUP, scale=2.0)
    runner = Runner(cache_dir=tmp_path / "cache", run_dir=tmp_path / "run", workers=2, log=lambda line: None)
    results = runner.run(decks)
    for first in (0, 2):
        comparisons = checks.compare_sources(results[first:first + 2], checks.CHECK_RD, checks.SOURCE_COUNT,
                                             checks.SOURCE_CURRENT)
        assert all(passes(comparisons))


# Bounce reduction

def test_reduction():
    assert checks.reduction(0.15, 0.25) == close(0.4)
    assert checks.reduction(0.25, 0.15) == close(-2 / 3)


@pytest.mark.parametrize("damped, undamped", [(0.0, 0.25), (0.15, -0.25), (math.nan, 0.25), (0.15, math.inf)])
def test_reduction_refuses_non_positive_or_non_finite_bounces(damped, undamped):
    with pytest.raises(checks.CheckError):
        checks.reduction(damped, undamped)
