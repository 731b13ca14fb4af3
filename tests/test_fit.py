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


@pytest.mark.parametrize("limit, size", [(11, 3), (10, 2)])
def test_a_round_never_takes_the_table_past_its_limit(limit, size):
    # A target no fit reaches keeps every round full, so only the limit can cut one short
    sampler = fitting.sample(WIDTHS, LOADS, limit=limit, target=1e-9, batch=3)
    points = next(sampler)
    sizes = []
    try:
        while True:
            points = sampler.send([amplitude(*point) for point in points])
            sizes.append(len(points))
    except StopIteration as stop:
        result = stop.value
    assert sizes == [size] and len(result.points) == limit and result.reason == "limit"


# switching noise against N (equations 1.1 and 1.3)

K, VT, T, L, VIN = 0.05, 0.6, 0.5 * NS, 2e-9, 3.3
COUNTS = [1, 2, 4, 8, 16, 32]


def equation_points(counts=COUNTS, noise_factors=None, current_factors=None):
    noise_factors = noise_factors or [1.0] * len(counts)
    current_factors = current_factors or [1.0] * len(counts)
    points = []
    for n, noise_factor, current_factor in zip(counts, noise_factors, current_factors):
        a, b = VIN - VT, T / (n * K * L)
        noise = a + b - math.sqrt((a + b) ** 2 - a ** 2)
        current = n * K / 2 * (VIN - VT - noise) ** 2
        points.append((n, noise * noise_factor, current * current_factor))
    return points


def perturbed_points():
    return equation_points(noise_factors=[1.02, 0.99, 1.015, 0.98, 1.01, 0.985],
                           current_factors=[0.99, 1.02, 0.985, 1.01, 0.98, 1.015])


def moved(factors):
    return [(n, noise * factors.get(n, 1.0), current * factors.get(n, 1.0)) for n, noise, current in equation_points()]


def test_noise_fit_recovers_the_parameters():
    fitted = fitting.fit_noise(equation_points(), VIN, L)
    assert fitted.k == close(K, rel=0.01)
    assert fitted.vt == close(VT, rel=0.01)
    assert fitted.t == close(T, rel=0.01)
    assert fitted.counts == COUNTS and fitted.degrees == 9 and not fitted.bounded
    assert abs(fitted.worst[2]) < 1e-9


def test_noise_fit_errors_grow_when_a_point_is_dropped():
    points = perturbed_points()
    whole = fitting.fit_noise(points, VIN, L)
    fewer = fitting.fit_noise([point for point in points if point[0] != 8], VIN, L)
    assert 0 < whole.k_error < fewer.k_error
    assert 0 < whole.vt_error < fewer.vt_error
    assert 0 < whole.t_error < fewer.t_error


def test_noise_fit_current_is_equation_1_1():
    fitted = fitting.fit_noise(perturbed_points(), VIN, L)
    for n, noise, current in perturbed_points():
        expected = n * fitted.k / 2 * (VIN - fitted.vt - fitted.vn(n)) ** 2
        assert fitted.it(n) == close(expected, rel=1e-12)
        assert fitted.it_residuals[n] == close(expected / current - 1, rel=1e-9, absolute=1e-12)
        assert fitted.vn_residuals[n] == close(fitted.vn(n) / noise - 1, rel=1e-9, absolute=1e-12)


def test_noise_fit_reports_a_poor_fit():
    # Out30mA in DIP, explicit copies, the iovss inductor's current alone
    fitted = fitting.fit_noise([(1, 0.30, 0.028), (8, 1.10, 0.137), (32, 1.94, 0.367)], VIN, 7e-9)
    assert fitted.degrees == 3 and abs(fitted.worst[2]) > 0.1


@pytest.mark.parametrize("points, match", [
    (equation_points()[:2], "needs that many points"),
    ([(0, 0.4, 0.1)] + equation_points()[1:], "1 or more"),
    ([(2.5, 0.4, 0.1)] + equation_points()[1:], "whole number"),
    (equation_points() + [(32, 1.9, 0.48)], "once"),
    ([(1, -0.4, 0.1)] + equation_points()[1:], "positive"),
    ([(1, 0.4, 0.0)] + equation_points()[1:], "positive"),
    ([(1, math.nan, 0.1)] + equation_points()[1:], "finite"),
    ([(1, 0.4, math.inf)] + equation_points()[1:], "finite"),
    ([(1, 0.4)] + equation_points()[1:], "not"),
])
def test_noise_fit_refuses_bad_points(points, match):
    with pytest.raises(FitError, match=match):
        fitting.fit_noise(points, VIN, L)


def test_noise_fit_takes_three_points_from_n_1():
    fitted = fitting.fit_noise(equation_points([1, 2, 4]), VIN, L)
    assert fitted.k == close(K, rel=0.01) and fitted.degrees == 3


def test_noise_fit_refuses_a_fit_that_did_not_converge(monkeypatch):
    monkeypatch.setattr(fitting, "EVALUATIONS", 1)
    with pytest.raises(FitError, match="did not converge"):
        fitting.fit_noise(perturbed_points(), VIN, L)


# picking the next N

def test_next_counts_go_to_the_kink():
    picks = fitting.next_counts(fitting.fit_noise(moved({2: 1.15, 4: 1.15}), VIN, L))
    assert 1 < picks[0] < 8
    assert len(picks) == len(set(picks)) <= fitting.PICKS
    assert not set(picks) & set(COUNTS)


@pytest.mark.parametrize("factors, low, high", [({2: 1.15}, 2, 4), ({4: 1.15, 8: 1.15}, 4, 8)])
def test_next_counts_follow_the_kink_either_way(factors, low, high):
    picks = fitting.next_counts(fitting.fit_noise(moved(factors), VIN, L))
    assert low < picks[0] < high


def test_next_counts_limit_and_candidates():
    fitted = fitting.fit_noise(moved({2: 1.15, 4: 1.15}), VIN, L)
    assert len(fitting.next_counts(fitted, limit=1)) == 1
    assert fitting.next_counts(fitted, candidates=[3, 32]) == [3]
    assert 3 not in fitting.next_counts(fitted, taken=[3])
    assert fitting.next_counts(fitted) == fitting.next_counts(fitted)
    with pytest.raises(FitError, match="1 or more"):
        fitting.next_counts(fitted, limit=0)
    with pytest.raises(FitError, match="outside"):
        fitting.next_counts(fitted, candidates=[33])


def test_next_counts_need_four_points():
    with pytest.raises(FitError, match="4 points or more"):
        fitting.next_counts(fitting.fit_noise(equation_points([1, 8, 32]), VIN, L))


# one load

CURVE_LOAD = 0.024 * PF


def test_one_load_is_refused_unless_asked_for():
    with pytest.raises(FitError, match="loads must hold 2 values or more"):
        fitting.starting_points(WIDTHS, [CURVE_LOAD])
    with pytest.raises(FitError, match="loads must hold 1 value or more"):
        next(fitting.sample(WIDTHS, [], least_loads=1))


def test_one_load_starting_points_are_not_repeated():
    points = fitting.starting_points(WIDTHS, [CURVE_LOAD], least_loads=1)
    assert len(points) == 4 and len(set(points)) == 4
    assert points[0] == (WIDTHS[0], CURVE_LOAD) and points[-1] == (WIDTHS[-1], CURVE_LOAD)


def test_one_load_curve_is_sampled_fitted_and_indexed():
    result = run(fitting.sample(WIDTHS, [CURVE_LOAD], batch=2, least_loads=1))
    assert {load for _, load in result.points} == {CURVE_LOAD}
    assert len(set(result.points)) == len(result.points) <= len(WIDTHS)
    between = [float(width) for width in np.geomspace(0.13 * NS, 17 * NS, 9)]
    mean, _ = result.model.predict([(width, CURVE_LOAD) for width in between])
    for width, value in zip(between, mean):
        assert abs(value - amplitude(width, CURVE_LOAD)) < 0.02, width
    assert np.all(result.model.features([(1 * NS, CURVE_LOAD)])[:, 1] == 0)

    widths = fitting.index_widths(result.model, FLOOR, 20 * NS, [CURVE_LOAD], least_loads=1)
    assert widths[0] == FLOOR and widths[-1] == 20 * NS
    rows = fitting.table(result.model, widths, [CURVE_LOAD])
    assert all(len(row) == 1 for row in rows) and len(rows) == len(widths)
    for left, right, low, high in zip(widths, widths[1:], rows, rows[1:]):
        middle = (left + right) / 2
        assert abs((low[0] + high[0]) / 2 - amplitude(middle, CURVE_LOAD)) < 0.03, middle


# The two-load sampler on the same curve, recorded when ties between deviations became ties within fitting.TIE;
# an AVX2 machine (NPY_DISABLE_CPU_FEATURES=X86_V4 OPENBLAS_CORETYPE=Haswell) and an AVX-512 one take these
# points alike, and their fits differ by 3.5e-6 in the deviation left
TWO_LOAD_POINTS = [(1e-10, 2.4e-14), (5.84804e-10, 2.4e-14), (3.41995e-09, 2.4e-14), (2e-08, 2.4e-14),
                   (1e-10, 2.4e-13), (5.84804e-10, 2.4e-13), (3.41995e-09, 2.4e-13), (2e-08, 2.4e-13),
                   (2.02677e-10, 2.4e-14), (9.86793e-09, 2.4e-13), (1.18526e-09, 2.4e-13), (6.93145e-09, 2.4e-14),
                   (1.42365e-10, 2.4e-13), (1.40484e-08, 2.4e-14), (4.10779e-10, 2.4e-14), (2.8854e-10, 2.4e-13)]


def test_two_load_sampling_is_unchanged():
    result = run(fitting.sample(WIDTHS, LOADS, batch=2))
    assert [(float(f"{width:.6g}"), float(f"{load:.6g}")) for width, load in result.points] == TWO_LOAD_POINTS
    assert result.max_std == close(0.00382054, rel=1e-5) and result.reason == "target"
    mean, deviation = result.model.predict([(0.5e-9, 0.1e-12), (7e-9, 0.2e-12)])
    assert list(mean) == close([0.84717010, 0.61377959], rel=1e-6)
    assert list(deviation) == close([0.0013324834, 0.0021445397], rel=1e-5)
    assert len(fitting.index_widths(result.model, FLOOR, 20 * NS, LOADS)) == 20


class GivenDeviation:
    """A fit whose deviation is given, for the tie rule."""

    def __init__(self, deviation):
        self.deviation = deviation

    def predict(self, points):
        return None, np.array([self.deviation[point] for point in points])


@pytest.mark.parametrize("second, first_wins", [(1.0 + 0.5e-9, True), (1.0 - 0.5e-9, True), (1.0 + 2e-9, False)])
def test_deviations_within_the_tie_go_to_the_first_candidate(second, first_wins):
    candidates = [(1e-9, 1e-13), (2e-9, 1e-13)]
    for order in (candidates, candidates[::-1]):
        deviation = {order[0]: 1.0, order[1]: second}
        point, _ = fitting.largest_deviation(GivenDeviation(deviation), order, [])
        assert point == (order[0] if first_wins else order[1])
