from pathlib import Path

import pytest

from aspen_bounce.studies.ssn import bench as ssn, checks as ssn_checks
from aspen_bounce.config import Corner, Package
from tolerance import close

ROOT = Path(__file__).parents[1]
TYP = Corner("typ", "tt", 1.2, 3.3, 25.0, "sg13g2_io_typ_1p2V_3p3V_25C")
NETLIST = (ROOT / "netlist" / "sg13g2_io.sp").read_text()
PGA2 = Package("PGA2", 2e-9, 2e-12, 2e-3)
TIMING = ssn.Timing(rise=1e-9, gap=80e-9, slew=0.1e-9, step=5e-12, sample=10e-12, quiet_step=5e-12,
                    check_step=2e-12)
SETTINGS = ssn.Settings(board_load=10e-12, shared=1, decoupling_capacitance=30e-9, decoupling_resistance=0.3,
                        timing=TIMING)
STUDY = {"bounce": 0.2347, "current": 0.1031, "rise_time": 1.448e-9}


@pytest.mark.parametrize("factor, passes", [(1.051, False), (0.949, False), (1.049, True), (0.951, True)])
@pytest.mark.parametrize("key, position", [("bounce", 0), ("current", 1), ("rise_time", 2)])
def test_deck_written_apart_just_past_five_percent(factor, passes, key, position):
    hand = dict(STUDY, bounce_after=0.9e-9)
    hand[key] = STUDY[key] / factor
    comparisons = ssn_checks.compare_hand(STUDY, hand)
    assert [comparison.name for comparison in comparisons] == ["bounce", "peak return current", "rise time T"]
    assert comparisons[position].error == close(factor - 1)
    assert [comparison.passed for comparison in comparisons] == [passes if index == position else True
                                                                 for index in range(3)]


@pytest.mark.parametrize("share, passes", [(0.051, False), (-0.051, False), (0.049, True), (-0.049, True)])
def test_every_comparison_just_past_its_limit(share, passes):
    for limit in (ssn_checks.HAND_SHARE, ssn_checks.CHARGE_SHARE, ssn_checks.RING_SHARE, ssn_checks.GROUP_SHARE):
        scaled = share / 0.05 * limit
        comparison = ssn_checks.Comparison("figure", 1 + scaled, 1.0, limit)
        assert comparison.passed is passes


@pytest.mark.parametrize("bounce, after", [(0.23, -0.1e-9), (-0.23, 0.9e-9), (0.0, 0.9e-9)])
def test_a_bounce_before_the_falling_edge_or_not_positive_fails(bounce, after):
    hand = {"bounce": bounce, "bounce_after": after, "current": 0.1, "rise_time": 1.4e-9}
    with pytest.raises(ssn_checks.CheckError, match="must be positive and peak after the falling c2p edge"):
        ssn_checks.compare_hand(STUDY, hand)


def test_a_missing_value_of_the_deck_written_apart_fails():
    with pytest.raises(ValueError, match="no value rise_time"):
        ssn_checks.compare_hand(STUDY, {"bounce": 0.2, "bounce_after": 1e-9, "current": 0.1})


def test_deck_written_apart_states_the_study_bench():
    deck = ssn_checks.hand_deck(NETLIST, SETTINGS, PGA2)
    assert ".subckt sg13g2_IOPadOut30mA" in deck.text and "* subcircuits" not in deck.text
    assert deck.expected == list(ssn_checks.CHECK_NAMES)
    # Four explicit copies, none rendered from the bench's template
    assert [line.split()[0] for line in deck.text.splitlines() if line.endswith(" sg13g2_IOPadOut30mA")
            and line.startswith("x")] == ["x1", "x2", "x3", "x4"]


@pytest.mark.parametrize("change, name", [({"board_load": 20e-12}, "cboard"),
                                          ({"decoupling_resistance": 1.0}, "rdec"),
                                          ({"decoupling_capacitance": 10e-9}, "cdec")])
def test_deck_written_apart_refuses_another_bench(change, name):
    import dataclasses
    with pytest.raises(ssn_checks.CheckError, match=f"another bench .*{name}"):
        ssn_checks.hand_deck(NETLIST, dataclasses.replace(SETTINGS, **change), PGA2)
    with pytest.raises(ssn_checks.CheckError, match="another bench .*lpkg"):
        ssn_checks.hand_deck(NETLIST, SETTINGS, Package("PGA1", 5e-9, 5e-12, 2e-3))


def test_spice_numbers():
    assert ssn_checks.spice_number("30n") == close(30e-9)
    assert ssn_checks.spice_number("2meg") == close(2e6)
    assert ssn_checks.spice_number("0.3") == close(0.3)
    with pytest.raises(ssn_checks.CheckError):
        ssn_checks.spice_number("3x")


def charge_run(charge, start, stop, sample=1e-11):
    """A return current that carries the given charge as a square pulse inside [start, stop]."""
    count = int(round(stop / sample)) + 1
    times = [index * sample for index in range(count)]
    width = 2e-9
    level = charge / width
    current = [level if start + 1e-9 <= time < start + 1e-9 + width else 0.0 for time in times]
    return {"time": times, "i_iovss": [0.75 * value for value in current], "i_vss": [0.25 * value for value in current]}


def test_return_charge_against_a_hand_calculation():
    bench = ssn.Bench("sg13g2_IOPadOut30mA", PGA2, 4, SETTINGS)
    start, stop = TIMING.edge("fall"), TIMING.stop
    # 4 pads x 3.3 V x (10 pF board + 2 pF path) = 158.4 pC, plus 20 pC with the pads open
    loaded = charge_run(178.4e-12, start, stop)
    unloaded = charge_run(20e-12, start, stop)
    comparison = ssn_checks.compare_charge(loaded, unloaded, bench, TYP)
    assert comparison.other == close(178.4e-12, rel=1e-9)
    assert comparison.study == close(178.4e-12, rel=2e-3)
    assert comparison.passed
    halved = ssn_checks.compare_charge(charge_run(89.2e-12, start, stop), unloaded, bench, TYP)
    assert not halved.passed


def test_return_charge_that_is_not_positive_fails():
    with pytest.raises(ssn_checks.CheckError, match="carries"):
        ssn_checks.carried_charge(charge_run(-1e-12, 0, 10e-9), 0, 10e-9)


def test_ring_against_the_impedance_peak():
    assert ssn_checks.compare_ring(0.36e-9, {"peak_frequency": 1 / 0.36e-9}).error == close(0.0, absolute=1e-12)
    assert not ssn_checks.compare_ring(0.36e-9, {"peak_frequency": 1 / 0.72e-9}).passed
    assert not ssn_checks.compare_ring(0.72e-9, {"peak_frequency": 1 / 0.36e-9}).passed
    with pytest.raises(ssn_checks.CheckError, match="impedance peak"):
        ssn_checks.compare_ring(0.36e-9, {"peak_frequency": 0.0})


def test_group_form_against_copies():
    copies = {"bounce": 0.2, "current": 0.1, "period": 0.36e-9}
    assert all(comparison.passed for comparison in ssn_checks.compare_group(dict(copies), copies))
    for key in copies:
        assert not all(comparison.passed for comparison in ssn_checks.compare_group(
            dict(copies, **{key: copies[key] * 1.0101}), copies))


def test_quasi_period_of_equation_3_3():
    # R = 1 mOhm, L = 5 nH, C = 1 pF: R^2 - 4L/C = -2.0e4 Ohm^2 and T_d' = 0.4443 ns
    thesis = Package("thesis", 5e-9, 1e-12, 1e-3)
    assert ssn.quasi_period(thesis) == close(0.4443e-9, rel=1e-3)
    assert ssn.quasi_period(Package("damped", 5e-9, 1e-12, 150.0)) is None
    assert ssn.quasi_period(Package("inside", 5e-9, 1e-12, 141.0)) > 0


# Pushout

IDEAL = {"switching_rise": 2.49e-9, "switching_fall": 2.09e-9, "quiet_rise": 2.49e-9, "quiet_fall": 2.09e-9}


def pushout_values(pushouts):
    """Package and ideal delays whose differences are the given pushouts."""
    return {name: IDEAL[name] + pushouts[name] for name in IDEAL}, dict(IDEAL)


def study_of(pushouts):
    return {output: {edge: pushouts[f"{output}_{edge}"] for edge in ("rise", "fall")}
            for output in ("switching", "quiet")}


def test_pushout_decks_state_the_study_bench():
    package, ideal = ssn_checks.pushout_decks(NETLIST, SETTINGS, PGA2)
    assert package.name == "ssn/check/sg13g2_IOPadOut30mA/PGA2/n4/pushout/package"
    assert ideal.name == "ssn/check/sg13g2_IOPadOut30mA/PGA2/n4/pushout/ideal"
    for deck in (package, ideal):
        assert deck.text.startswith("* pushout check")
        assert ".subckt sg13g2_IOPadOut30mA" in deck.text and "* subcircuits\n" not in deck.text
        assert deck.expected == ["switching_rise", "switching_fall", "quiet_rise", "quiet_fall"]
        pads = [line.split() for line in deck.text.splitlines() if line.startswith("x_pad")]
        assert [pad[1] for pad in pads] == ["c2p_group"] * 4 + ["c2p_quiet"]
    assert "rail_pin" in package.text and "c_decouple" in package.text
    assert "rail_pin" not in ideal.text and "c_decouple" not in ideal.text


@pytest.mark.parametrize("change, name", [({"board_load": 20e-12}, "cboard"),
                                          ({"decoupling_capacitance": 10e-9}, "cdec"),
                                          ({"timing": ssn.Timing(1e-9, 40e-9, 0.1e-9, 5e-12, 10e-12)}, "tgap"),
                                          ({"timing": ssn.Timing(1e-9, 80e-9, 0.1e-9, 1e-12, 10e-12)},
                                           "largest step")])
def test_pushout_decks_refuse_another_bench(change, name):
    import dataclasses
    with pytest.raises(ssn_checks.CheckError, match=f"another bench .*{name}"):
        ssn_checks.pushout_decks(NETLIST, dataclasses.replace(SETTINGS, **change), PGA2)
    with pytest.raises(ssn_checks.CheckError, match="another bench .*lpkg"):
        ssn_checks.pushout_decks(NETLIST, SETTINGS, Package("PGA1", 5e-9, 5e-12, 2e-3))
    with pytest.raises(ssn_checks.CheckError, match="one iovdd and one iovss"):
        ssn_checks.pushout_decks(NETLIST, dataclasses.replace(SETTINGS, shared=2), PGA2)


def test_a_garbled_tran_line_is_refused():
    assert ssn_checks.transient_differences(".control\ntran 10p 161n 0 5p\n.endc\n", TIMING) == []
    assert ssn_checks.transient_differences(".control\ntran 10p 161n 0 2p\n.endc\n", TIMING)
    assert ssn_checks.transient_differences(".control\ntran 10p 161n\n.endc\n", TIMING)
    assert ssn_checks.transient_differences(".control\n.endc\n", TIMING)
    assert ssn_checks.transient_differences("tran 10p 161n 0 2p\ntran 10p 161n 0 2p\n", TIMING)


# Above 50 ps the bound is 10% of the second pushout, below it 5 ps
@pytest.mark.parametrize("other, off, passes", [(80e-12, 7.9e-12, True), (80e-12, 8.1e-12, False),
                                                (20e-12, 4.9e-12, True), (20e-12, 5.1e-12, False),
                                                (-80e-12, 7.9e-12, True), (-80e-12, 8.1e-12, False)])
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("position, name", list(enumerate(IDEAL)))
def test_pushout_just_inside_and_past_its_bound(other, off, passes, sign, position, name):
    pushouts = dict.fromkeys(IDEAL, 30e-12)
    pushouts[name] = other
    study = dict(pushouts)
    study[name] = other + sign * off
    comparisons = ssn_checks.compare_pushout(study_of(study), *pushout_values(pushouts))
    assert [comparison.name for comparison in comparisons] == [
        "switching pushout rise", "switching pushout fall", "quiet pushout rise", "quiet pushout fall"]
    assert comparisons[position].other == close(other, rel=1e-6)
    assert comparisons[position].limit == close(max(0.1 * abs(other), 5e-12), rel=1e-6)
    assert [comparison.passed for comparison in comparisons] == [passes if index == position else True
                                                                 for index in range(4)]


def test_pushout_speed_up_beside_slow_down():
    pushouts = {"switching_rise": 69e-12, "switching_fall": 44e-12, "quiet_rise": -60e-12, "quiet_fall": 61e-12}
    comparisons = ssn_checks.compare_pushout(study_of(pushouts), *pushout_values(pushouts))
    assert [comparison.limit for comparison in comparisons] == [close(6.9e-12, rel=1e-6), close(5e-12, rel=1e-6),
                                                                close(6e-12, rel=1e-6), close(6.1e-12, rel=1e-6)]
    assert all(comparison.passed for comparison in comparisons)
    # A slow-down where the decks show the same speed-up is off by twice the pushout
    flipped = ssn_checks.compare_pushout(study_of(dict(pushouts, quiet_rise=60e-12)), *pushout_values(pushouts))
    assert [comparison.passed for comparison in flipped] == [True, True, False, True]
    assert flipped[2].share == close(20.0, rel=1e-6)
    assert set(flipped[2].record()) == set(ssn_checks.Comparison("x", 1.0, 1.0, 0.1).record())


def test_a_missing_or_garbled_pushout_value_fails():
    pushouts = dict.fromkeys(IDEAL, 30e-12)
    package, ideal = pushout_values(pushouts)
    study = study_of(pushouts)
    with pytest.raises(ValueError, match="pushout_check_pga2_n4.sp: no value quiet_fall"):
        ssn_checks.compare_pushout(study, {name: package[name] for name in IDEAL if name != "quiet_fall"}, ideal)
    with pytest.raises(ValueError, match="pushout_check_ideal_n4.sp: switching_rise = nan"):
        ssn_checks.compare_pushout(study, package, dict(ideal, switching_rise=float("nan")))
    with pytest.raises(ssn_checks.CheckError, match="no finite quiet pushout on the rise"):
        ssn_checks.compare_pushout({"switching": study["switching"], "quiet": {"fall": 30e-12}}, package, ideal)
    with pytest.raises(ssn_checks.CheckError, match="no finite switching pushout on the fall"):
        ssn_checks.compare_pushout(dict(study, switching={"rise": 30e-12, "fall": float("inf")}), package, ideal)


@pytest.mark.parametrize("delay", [0.0, -1e-9])
def test_a_delay_that_is_not_positive_fails(delay):
    pushouts = dict.fromkeys(IDEAL, 30e-12)
    package, ideal = pushout_values(pushouts)
    with pytest.raises(ssn_checks.CheckError, match="ideal_n4.sp: the quiet delay on the fall .* not positive"):
        ssn_checks.compare_pushout(study_of(pushouts), package, dict(ideal, quiet_fall=delay))


def test_the_u_suffix_is_micro():
    assert ssn_checks.spice_number("4.7u") == close(4.7e-6)
    assert ssn_checks.spice_number("1U") == close(1e-6)


# The check point at the study's step bound against the fine one

def step_figures(scale=1.0, shift=0.0):
    return {"bounce": 0.2345 * scale, "current": 0.1031 * scale, "rise_time": 0.7249e-9 * scale,
            "period": 0.3658e-9 * scale, "delay_rise": 2.5615e-9 + shift, "delay_fall": 2.1587e-9 + shift}


@pytest.mark.parametrize("scale, shift, passed", [(1.0099, 0.0, True), (0.9901, 0.0, True), (1.0101, 0.0, False),
                                                  (0.9899, 0.0, False), (1.0, 0.99e-12, True), (1.0, -0.99e-12, True),
                                                  (1.0, 1.01e-12, False), (1.0, -1.01e-12, False)])
def test_step_check_just_inside_and_past_its_bounds(scale, shift, passed):
    for study, fine in ((step_figures(scale, shift), step_figures()), (step_figures(), step_figures(1 / scale, -shift))):
        found = ssn_checks.compare_step(study, fine)
        assert [check.name for check in found] == ["bounce", "peak return current", "rise time T", "ringing period",
                                                   "board delay rise", "board delay fall"]
        assert all(check.passed for check in found) == passed


def test_step_check_and_ring_check_need_a_ring():
    with pytest.raises(ssn_checks.CheckError, match="no free ring"):
        ssn_checks.compare_step(step_figures() | {"period": None}, step_figures())
    with pytest.raises(ssn_checks.CheckError, match="no free ring"):
        ssn_checks.compare_ring(None, {"peak_frequency": 2.6e9})
    ringing = {"bounce": 0.2, "current": 0.1, "period": 0.36e-9, "ring_reason": ""}
    with pytest.raises(ssn_checks.CheckError, match="explicit copies run shows no free ring"):
        ssn_checks.compare_group(ringing, ringing | {"period": None, "ring_reason": "a ring of 0.1 mV"})
    with pytest.raises(KeyError):
        ssn_checks.compare_step({"bounce": 0.2}, step_figures())
