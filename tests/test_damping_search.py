import math

import pytest

from aspen_bounce.studies.damping.search import SearchError, restore

SIZES = (0.25, 0.5, 1, 2, 4, 8)


def falling(scale):
    """A fake N = 1 fall delay in seconds that falls as the driver grows."""
    return 1.5e-9 + 1.0e-9 / scale


def run(target, curve=falling, sizes=SIZES, share=0.01, steps=12):
    """(outcome, the sizes the bisection asked for)."""
    asked = []
    search = restore(target, {scale: curve(scale) for scale in sizes}, share, steps)
    try:
        scale = next(search)
        while True:
            asked.append(scale)
            scale = search.send(curve(scale))
    except StopIteration as stop:
        return stop.value, asked


def test_bracket_that_holds():
    target = falling(1.37)
    found, asked = run(target)
    assert found.restored and found.bracket == (1.0, 2.0)
    assert abs(found.delay / target - 1) <= 0.01
    assert found.steps == len(asked) >= 1
    assert all(1 < scale < 2 for scale in asked)
    assert found.rises == ()


def test_coarse_point_within_share_needs_no_bisection():
    found, asked = run(falling(2) * 1.009)
    assert found.restored and found.scale == 2 and found.steps == 0 and asked == []


def test_bracket_that_never_holds_gives_the_fastest_size():
    # rd so large that even s = 8 stays 10% slow
    found, asked = run(falling(8) / 1.1)
    assert not found.restored and asked == []
    assert found.scale == 8 and found.delay == falling(8)


def test_fastest_size_is_the_least_delay_in_either_order():
    # the delay rises again past s = 4, so the fastest is 4, not the largest size
    def turning(scale):
        return 2e-9 + abs(math.log2(scale / 4)) * 1e-10
    found, _ = run(1e-9, curve=turning)
    assert not found.restored and found.scale == 4
    assert found.rises == ((4.0, 8.0),)

    def turning_early(scale):
        return 2e-9 + abs(math.log2(scale / 0.5)) * 1e-10
    found, _ = run(1e-9, curve=turning_early)
    assert found.scale == 0.5


def test_rising_pair_is_reported():
    def bumpy(scale):
        return falling(scale) + (6e-10 if scale == 2 else 0)
    found, _ = run(falling(3), curve=bumpy)
    assert found.rises == ((1.0, 2.0),)
    assert found.restored


def test_step_limit_is_a_count():
    # a tight share that needs many halvings: the count that suffices, then one fewer
    target = falling(1.2345)
    found, asked = run(target, share=1e-5, steps=40)
    needed = found.steps
    assert needed > 3
    found, _ = run(target, share=1e-5, steps=needed)
    assert found.restored and found.steps == needed
    with pytest.raises(SearchError, match=f"{needed - 1} bisection steps"):
        run(target, share=1e-5, steps=needed - 1)


@pytest.mark.parametrize("value", [0.0, -1e-9, math.nan, None, True, "2n"])
def test_garbled_delay_fails(value):
    search = restore(falling(1.37), {scale: falling(scale) for scale in SIZES})
    next(search)
    with pytest.raises(SearchError, match="not a positive time"):
        search.send(value)


@pytest.mark.parametrize("coarse, message", [
    ({1: 2e-9}, "can't bracket"),
    ({0: 2e-9, 1: 1e-9}, "not a positive number"),
    ({1: 2e-9, 2: math.inf}, "not a positive time"),
])
def test_bad_coarse_grid_fails(coarse, message):
    with pytest.raises(SearchError, match=message):
        next(restore(1.5e-9, coarse))


def test_bad_target_fails():
    with pytest.raises(SearchError, match="target"):
        next(restore(0.0, {1: 2e-9, 2: 1e-9}))
