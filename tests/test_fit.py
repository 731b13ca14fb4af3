import math

import numpy as np
import pytest

from aspen_bounce import fit as fitting
from aspen_bounce.fit import FitError
from aspen_bounce.measure import interpolate
from tolerance import close

NS, PF = 1e-9, 1e-12
FLOOR = 0.1 * NS
WIDTHS = [float(width) for width in np.geomspace(0.1 * NS, 20 * NS, 16)]
LOADS = [0.024 * PF, 0.06 * PF, 0.12 * PF, 0.24 * PF]


def amplitude(width, load):
    return 0.6 + 2.7 * (FLOOR / width) ** 1.5 + 0.05 * load / PF


def run(sampler, measure=amplitude):
    """Drive a sampler to its end, measuring every point it asks for."""
    points = next(sampler)
    while True:
        try:
            points = sampler.send([measure(*point) for point in points])
        except StopIteration as stop:
            return stop.value


@pytest.fixture(scope="module")
def sampled():
    return run(fitting.sample(WIDTHS, LOADS))


class Stub:
    def __init__(self, deviations):
        self.deviations = deviations

    def predict(self, points):
        return np.zeros(len(points)), np.array([self.deviations[point] for point in points], dtype=float)


# largest deviation

@pytest.mark.parametrize("deviations, best", [([1, 3, 2], 1), ([2, 3, 1], 1), ([3, 2, 1], 0), ([1, 2, 3], 2)])
def test_largest_deviation_picks_the_largest(deviations, best):
    candidates = [(1e-9, 0.0), (2e-9, 0.0), (3e-9, 0.0)]
    model = Stub(dict(zip(candidates, deviations)))
    assert fitting.largest_deviation(model, candidates, []) == (candidates[best], max(deviations))


def test_largest_deviation_skips_taken_points():
    candidates = [(1e-9, 0.0), (2e-9, 0.0), (3e-9, 0.0)]
    model = Stub(dict(zip(candidates, [1, 3, 2])))
    assert fitting.largest_deviation(model, candidates, [candidates[1]]) == (candidates[2], 2.0)
    with pytest.raises(FitError):
        fitting.largest_deviation(model, candidates, candidates)


def test_largest_deviation_tie_goes_to_the_first():
    candidates = [(1e-9, 0.0), (2e-9, 0.0), (3e-9, 0.0)]
    model = Stub(dict(zip(candidates, [1, 3, 3])))
    assert fitting.largest_deviation(model, candidates, [])[0] == candidates[1]


# starting points

def test_starting_points_cover_both_ends():
    points = fitting.starting_points(WIDTHS, LOADS)
    widths = sorted({width for width, _ in points})
    assert len(points) == 8 and len(widths) == 4
    assert widths[0] == WIDTHS[0] and widths[-1] == WIDTHS[-1]
    assert {load for _, load in points} == {LOADS[0], LOADS[-1]}


# sampling

def test_sample_follows_the_curve(sampled):
    candidates = {(width, load) for width in WIDTHS for load in LOADS}
    assert sampled.reason in ("target", "limit")
    assert len(sampled.points) <= fitting.LIMIT
    assert len(set(sampled.points)) == len(sampled.points)
    assert set(sampled.points) <= candidates
    if sampled.reason == "target":
        assert sampled.max_std < fitting.TARGET

    # off the grid in both width and load
    middles = [math.sqrt(a * b) for a, b in zip(WIDTHS, WIDTHS[1:])]
    unseen = [(width, load) for width in middles for load in (0.04 * PF, 0.18 * PF)]
    mean, _ = sampled.model.predict(unseen)
    truth = np.array([amplitude(*point) for point in unseen])
    assert np.all(np.abs(mean - truth) <= np.maximum(0.05 * truth, 0.02))


def test_sample_stops_at_the_limit():
    result = run(fitting.sample(WIDTHS, LOADS, limit=9))
    assert result.reason == "limit"
    assert len(result.points) == 9 and len(result.amplitudes) == 9
    assert result.max_std >= fitting.TARGET


@pytest.mark.parametrize("garble", [lambda values: values[:-1], lambda values: values[:-1] + [math.nan]])
def test_sample_refuses_garbled_amplitudes(garble):
    sampler = fitting.sample(WIDTHS, LOADS)
    points = next(sampler)
    with pytest.raises(FitError):
        sampler.send(garble([amplitude(*point) for point in points]))


@pytest.mark.parametrize("widths, loads", [
    ([1e-9], LOADS),
    (WIDTHS, [1e-13]),
    ([2e-9, 1e-9, 3e-9], LOADS),
    ([0.0, 1e-9, 2e-9], LOADS),
    (WIDTHS, [2e-13, 1e-13]),
])
def test_sample_refuses_bad_indices(widths, loads):
    with pytest.raises(FitError):
        next(fitting.sample(widths, loads))


# tables

def test_table_follows_the_fit_between_widths(sampled):
    share, top = 0.25, 20 * NS
    widths = fitting.index_widths(sampled.model, FLOOR, top, LOADS, share=share)
    assert widths[0] == FLOOR and widths[-1] == top and len(widths) <= 32
    assert all(b > a for a, b in zip(widths, widths[1:]))

    values = fitting.table(sampled.model, widths, LOADS)
    assert len(values) == len(widths) and all(len(row) == len(LOADS) for row in values)
    middles = [((a + b) / 2, load) for a, b in zip(widths, widths[1:]) for load in LOADS]
    mean, _ = sampled.model.predict(middles)
    for (width, load), expected in zip(middles, mean):
        miss = abs(interpolate(widths, LOADS, values, width, load) - expected)
        assert miss <= share * max(0.05 * abs(expected), 0.02)


def test_index_widths_limit_raises(sampled):
    with pytest.raises(FitError, match="more than 9 widths"):
        fitting.index_widths(sampled.model, FLOOR, 20 * NS, LOADS, limit=9)


class Flat:
    def predict(self, points):
        return np.full(len(points), 1.0), np.zeros(len(points))


@pytest.mark.parametrize("floor, top", [(0.0, 20 * NS), (-1e-30, 20 * NS), (20 * NS, 20 * NS)])
def test_index_widths_refuse_a_floor_outside_the_range(floor, top):
    with pytest.raises(FitError, match="0 < floor < top"):
        fitting.index_widths(Flat(), floor, top, LOADS)


def test_index_widths_take_a_floor_just_above_zero():
    widths = fitting.index_widths(Flat(), 1e-30, 20 * NS, LOADS)
    assert widths[0] == 1e-30 and widths[-1] == 20 * NS and len(widths) == 8


# determinism

def test_fits_repeat_exactly(sampled):
    points = [(width, load) for width in WIDTHS[::3] for load in LOADS]
    first = fitting.fit(sampled.points, sampled.amplitudes).predict(points)
    second = fitting.fit(sampled.points, sampled.amplitudes).predict(points)
    assert np.array_equal(first[0], second[0]) and np.array_equal(first[1], second[1])


# rounds of several picks

def test_round_starts_with_the_largest_deviation_and_spreads_out(sampled):
    candidates = [(width, load) for width in WIDTHS for load in LOADS]
    start = fitting.starting_points(WIDTHS, LOADS)
    model = fitting.fit(start, [amplitude(*point) for point in start])
    picks = fitting.pick_round(model, candidates, start, 3)
    first, _ = fitting.largest_deviation(model, candidates, start)
    # Two picks bring this smooth curve's deviation below the target, so the round ends there
    assert picks[0] == first and len(picks) == len(set(picks)) == 2
    assert not set(picks) & set(start)

    # Held at its prediction, a pick no longer has the largest deviation
    held = fitting.believed(model, picks[:1])
    mean, deviation = held.predict([picks[0]])
    assert mean[0] == close(model.predict([picks[0]])[0][0], rel=1e-6)
    assert deviation[0] < model.predict([picks[0]])[1][0] / 2


def test_round_stops_once_the_deviation_left_is_below_target(sampled):
    candidates = [(width, load) for width in WIDTHS for load in LOADS]
    # A target above every deviation leaves only the first pick
    assert len(fitting.pick_round(sampled.model, candidates, sampled.points, 4, target=10.0)) == 1
    with pytest.raises(FitError, match="one candidate or more"):
        fitting.pick_round(sampled.model, candidates, sampled.points, 0)


def test_sample_in_rounds_of_two_follows_the_curve():
    sampler = fitting.sample(WIDTHS, LOADS, batch=2)
    points = next(sampler)
    assert points.model is None
    rounds = []
    try:
        while True:
            points = sampler.send([amplitude(*point) for point in points])
            rounds.append(len(points))
            assert points.model is not None
    except StopIteration as stop:
        result = stop.value
    assert all(count <= 2 for count in rounds) and len(result.points) <= fitting.LIMIT
    middles = [math.sqrt(a * b) for a, b in zip(WIDTHS, WIDTHS[1:])]
    unseen = [(width, load) for width in middles for load in (0.04 * PF, 0.18 * PF)]
    mean, _ = result.model.predict(unseen)
    truth = np.array([amplitude(*point) for point in unseen])
    assert np.all(np.abs(mean - truth) <= np.maximum(0.05 * truth, 0.02))


def test_sample_in_rounds_stops_at_the_limit_mid_round():
    # 8 starting points and rounds of 3 reach a limit of 10 with a round of 2
    sampler = fitting.sample(WIDTHS, LOADS, limit=10, batch=3)
    points = next(sampler)
    sizes = []
    try:
        while True:
            points = sampler.send([amplitude(*point) for point in points])
            sizes.append(len(points))
    except StopIteration as stop:
        assert len(stop.value.points) == 10 and stop.value.reason == "limit"
    assert sizes == [2]
