import pytest

from aspen_bounce import bisect
from tolerance import close

FULL = 3.3


def receiver(threshold, calls=None):
    """A monotone receiver that flips once the pulse height passes the threshold."""
    def answer(requests):
        if calls is not None:
            calls.extend(requests)
        return [height > threshold for height in requests]
    return answer


def test_twelve_steps_reach_the_resolution_and_thirteen_are_past_the_limit():
    # A guess that flips and a spread down to 0 V leave a bracket of 5 mV times 2**12, which
    # twelve halvings bring to exactly 5 mV; a bracket 0.1% wider needs a thirteenth
    bracket = 5e-3 * 2 ** 12
    found = bisect.drive(bisect.guided(2 * bracket, bracket, bracket), receiver(7.0))
    assert found.steps == 12 and found.high - found.low == close(5e-3)
    with pytest.raises(bisect.BisectionError, match="12 steps left a bracket of 5 mV"):
        bisect.drive(bisect.guided(2 * bracket, bracket * 1.001, bracket * 1.001), receiver(7.0))


@pytest.mark.parametrize("answers", [[1], [True, False], "yes", [None]])
def test_garbled_answers_are_errors(answers):
    with pytest.raises(bisect.BisectionError):
        bisect.drive(bisect.guided(FULL, 1.0, 0.1), lambda requests: answers)


def widths_from(floor, calls=None):
    def answer(requests):
        if calls is not None:
            calls.extend(requests)
        return [width >= floor for width in requests]
    return answer


def test_floor_within_one_percent_above_the_narrowest_flipping_width():
    calls = []
    found = bisect.drive(bisect.floor(0.05e-9, 20e-9), widths_from(3.6e-9, calls))
    assert 3.6e-9 <= found <= 3.6e-9 * 1.01
    assert calls[:2] == [0.05e-9, 20e-9] and len(calls) <= 2 + bisect.STEPS


def test_floor_at_the_narrowest_width_and_none_past_the_widest():
    assert bisect.drive(bisect.floor(0.05e-9, 20e-9), widths_from(0.01e-9)) == 0.05e-9
    assert bisect.drive(bisect.floor(0.05e-9, 20e-9), widths_from(21e-9)) is None


def test_floor_past_its_step_limit_is_an_error():
    with pytest.raises(bisect.BisectionError, match="2 steps"):
        bisect.drive(bisect.floor(0.05e-9, 20e-9, steps=2), widths_from(3.6e-9))


def test_parallel_searches_keep_their_own_answers():
    # Keys in both orders, so neither search can borrow the other's threshold
    thresholds = {"a": 0.7, "b": 2.1}
    for order in (("a", "b"), ("b", "a")):
        process = bisect.parallel({key: bisect.guided(FULL, 1.5, 0.1) for key in order})
        found = bisect.drive(process, lambda requests: [height > thresholds[key] for key, height in requests])
        for key, threshold in thresholds.items():
            assert found[key].low <= threshold < found[key].high


def test_parallel_rejects_a_wrong_count_of_answers():
    process = bisect.parallel({"a": bisect.guided(FULL, 1.0, 0.1), "b": bisect.guided(FULL, 2.0, 0.1)})
    with pytest.raises(bisect.BisectionError, match="expected 2 answers"):
        bisect.drive(process, lambda requests: [True])


# Searches from a predicted amplitude

def test_guided_search_inside_its_first_spread_takes_two_runs_and_halvings():
    calls = []
    found = bisect.drive(bisect.guided(FULL, 1.25, 0.04), receiver(1.2345, calls))
    assert found.low <= 1.2345 < found.high <= found.low + 5e-3
    # 1.25 flips, 1.21 holds, then 40 mV halved three times to 5 mV
    assert calls[:2] == [1.25, close(1.21)] and found.steps == 3 and found.runs == 5


def test_guided_search_steps_up_from_a_guess_that_holds():
    calls = []
    found = bisect.drive(bisect.guided(FULL, 1.2, 0.02), receiver(1.2345, calls))
    assert found.low <= 1.2345 < found.high <= found.low + 5e-3
    # 1.2 holds, 1.22 holds, then 40 mV further up flips
    assert calls[:3] == [1.2, close(1.22), close(1.26)]


@pytest.mark.parametrize("guess, threshold", [(2.5, 0.61), (0.6, 2.9), (3.2, 0.004), (0.01, 3.29), (1.0, 1.0025)])
def test_guided_search_widens_until_it_holds_the_crossing(guess, threshold):
    found = bisect.drive(bisect.guided(FULL, guess, 0.005), receiver(threshold))
    assert found.low <= threshold < found.high <= found.low + 5e-3


def test_guided_search_that_reaches_the_full_swing_without_a_flip_is_an_error():
    with pytest.raises(bisect.BisectionError, match="no crossing between .* and the full swing"):
        bisect.drive(bisect.guided(FULL, 3.0, 0.1), receiver(FULL + 0.01))


def test_guided_search_that_flips_at_0_v_is_an_error():
    with pytest.raises(bisect.BisectionError, match="no pulse"):
        bisect.drive(bisect.guided(FULL, 0.3, 0.1), receiver(-0.01))


@pytest.mark.parametrize("guess, spread", [(-0.01, 0.1), (FULL + 0.01, 0.1), (float("nan"), 0.1), (1.0, 0.0),
                                           (1.0, -0.1), (1.0, float("inf"))])
def test_guided_search_refuses_a_bad_guess_or_spread(guess, spread):
    with pytest.raises(bisect.BisectionError, match="guess|spread"):
        bisect.drive(bisect.guided(FULL, guess, spread), receiver(1.0))


def test_guided_search_past_its_step_limit_is_an_error():
    # A 0.25 V bracket takes exactly three halvings to a 31.25 mV resolution, two are past the limit
    found = bisect.drive(bisect.guided(FULL, 1.0, 0.25, resolution=0.03125, steps=3), receiver(0.9))
    assert found.steps == 3 and found.high - found.low == 0.03125
    with pytest.raises(bisect.BisectionError, match="2 steps"):
        bisect.drive(bisect.guided(FULL, 1.0, 0.25, resolution=0.03125, steps=2), receiver(0.9))


def test_floor_from_a_guess_that_is_the_floor_takes_two_runs():
    calls = []
    found = bisect.drive(bisect.floor(0.05e-9, 20e-9, guess=3.6e-9), widths_from(3.6e-9, calls))
    assert found == 3.6e-9 and calls == [3.6e-9, close(3.6e-9 / 1.01)]


@pytest.mark.parametrize("guess, floor", [(3.6e-9, 1.1e-9), (3.6e-9, 9.5e-9), (0.06e-9, 19.9e-9), (19e-9, 0.052e-9)])
def test_floor_from_a_guess_in_both_directions(guess, floor):
    found = bisect.drive(bisect.floor(0.05e-9, 20e-9, guess=guess), widths_from(floor))
    assert floor <= found <= floor * 1.01 * (1 + 1e-9)


def test_floor_from_a_guess_at_the_ends_of_the_range():
    assert bisect.drive(bisect.floor(0.05e-9, 20e-9, guess=1e-9), widths_from(0.01e-9)) == 0.05e-9
    assert bisect.drive(bisect.floor(0.05e-9, 20e-9, guess=1e-9), widths_from(21e-9)) is None
    with pytest.raises(bisect.BisectionError, match="floor guess"):
        bisect.drive(bisect.floor(0.05e-9, 20e-9, guess=21e-9), widths_from(1e-9))
