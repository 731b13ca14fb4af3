"""Gaussian process fits of noise immunity over pulse width and load, and the tables read off them."""

import math
import warnings
from dataclasses import dataclass

import numpy as np
from sklearn.exceptions import ConvergenceWarning
from sklearn.gaussian_process import GaussianProcessRegressor
from sklearn.gaussian_process.kernels import RBF, ConstantKernel, WhiteKernel
from threadpoolctl import threadpool_limits

SEED = 1
START = 4
LIMIT = 16
TARGET = 5e-3
RESTARTS = 2


class FitError(ValueError):
    pass


def check_index(name, values, positive):
    values = [float(value) for value in values]
    if len(values) < 2:
        raise FitError(f"{name} must hold two values or more, not {len(values)}")
    if not all(math.isfinite(value) for value in values):
        raise FitError(f"{name} must be finite: {values}")
    if any(b <= a for a, b in zip(values, values[1:])):
        raise FitError(f"{name} must rise strictly: {values}")
    if positive and values[0] <= 0:
        raise FitError(f"{name} must be positive: {values}")
    if values[0] < 0:
        raise FitError(f"{name} must not be negative: {values}")
    return values


def check_amplitudes(amplitudes, count):
    amplitudes = [float(amplitude) for amplitude in amplitudes]
    if len(amplitudes) != count:
        raise FitError(f"{len(amplitudes)} amplitudes for {count} points")
    bad = [amplitude for amplitude in amplitudes if not math.isfinite(amplitude)]
    if bad:
        raise FitError(f"amplitudes must be finite, got {bad}")
    return amplitudes


class Fit:
    """A fitted regressor with the scaling of its features (log width and load, each to [0, 1])."""

    def __init__(self, regressor, widths, loads, spread, points=(), amplitudes=()):
        self.regressor = regressor
        self.log_widths = (math.log(widths[0]), math.log(widths[1]))
        self.loads = loads
        self.spread = spread
        self.points = list(points)
        self.amplitudes = list(amplitudes)

    @property
    def kernel(self):
        return self.regressor.kernel_

    def features(self, points):
        points = np.asarray(points, dtype=float).reshape(-1, 2)
        if not np.all(np.isfinite(points)) or np.any(points[:, 0] <= 0):
            raise FitError("widths must be positive and points finite")
        low, high = self.log_widths
        width = (np.log(points[:, 0]) - low) / (high - low)
        load = (points[:, 1] - self.loads[0]) / (self.loads[1] - self.loads[0])
        return np.column_stack([width, load])

    def predict(self, points):
        """Mean and standard deviation (volts) of the amplitude at each (width, load)."""
        with threadpool_limits(1):
            mean, deviation = self.regressor.predict(self.features(points), return_std=True)

        # Leave the fitted white noise out of the deviation. More points at the same place
        # cannot reduce it, and with it the sampler could never reach its target.
        noise = self.regressor.kernel_.k2.noise_level * self.spread ** 2
        deviation = np.sqrt(np.maximum(deviation ** 2 - noise, 0.0))
        return mean, deviation


def fit(points, amplitudes, seed=SEED):
    """Fit the amplitudes (volts) at points (width, load); the features span the points' own range."""
    points = [(float(width), float(load)) for width, load in points]
    amplitudes = check_amplitudes(amplitudes, len(points))
    widths = sorted({width for width, _ in points})
    loads = sorted({load for _, load in points})
    if len(widths) < 2 or len(loads) < 2:
        raise FitError(f"a fit needs two widths and two loads or more, got {len(widths)} and {len(loads)}")
    if widths[0] <= 0:
        raise FitError(f"widths must be positive, got {widths[0]}")

    # Kernel bounds are in scaled units (the candidate range is 1). The width scale may not
    # drop below 0.05 to keep the fit from swinging between points, and the load scale may
    # grow to 1000 because the load barely moves the amplitude. The noise may fall to 1e-10
    # of the normalised variance, so a smooth curve is followed as closely as its points allow.
    kernel = (ConstantKernel(1.0, (1e-3, 1e3))
              * RBF(length_scale=[0.3, 3.0], length_scale_bounds=[(0.05, 10.0), (0.05, 1e3)])
              + WhiteKernel(1e-4, (1e-10, 1e-1)))
    regressor = GaussianProcessRegressor(kernel=kernel, normalize_y=True,
                                         n_restarts_optimizer=RESTARTS, random_state=seed)
    model = Fit(regressor, (widths[0], widths[-1]), (loads[0], loads[-1]), float(np.std(amplitudes)) or 1.0,
                points, amplitudes)

    # Bounds that are reached are the normal case for clean data, not a fault. One BLAS thread
    # keeps the fit the same on any number of cores, so a rebuild picks the same points.
    with warnings.catch_warnings(), threadpool_limits(1):
        warnings.simplefilter("ignore", ConvergenceWarning)
        regressor.fit(model.features(points), np.array(amplitudes))
    return model


def largest_deviation(model, candidates, taken):
    """The candidate not yet taken with the largest deviation, and that deviation; ties go to the first."""
    taken = {(float(width), float(load)) for width, load in taken}
    free = [point for point in candidates if (float(point[0]), float(point[1])) not in taken]
    if not free:
        raise FitError("every candidate is taken")
    _, deviation = model.predict(free)
    best = int(np.argmax(deviation))
    return free[best], float(deviation[best])


def believed(model, pending):
    """The fit with pending points held at its own prediction, its kernel kept as fitted.

    The mean does not move at those points, but the deviation around them shrinks as if they
    were measured, so the next pick of a round goes elsewhere.
    """
    if not pending:
        return model
    mean, _ = model.predict(pending)
    points = model.points + [(float(width), float(load)) for width, load in pending]
    amplitudes = model.amplitudes + [float(value) for value in mean]
    regressor = GaussianProcessRegressor(kernel=model.regressor.kernel_, optimizer=None, normalize_y=True)
    held = Fit(regressor, (math.exp(model.log_widths[0]), math.exp(model.log_widths[1])), model.loads,
               model.spread, points, amplitudes)
    with threadpool_limits(1):
        regressor.fit(held.features(points), np.array(amplitudes))
    return held


def pick_round(model, candidates, taken, count, target=TARGET):
    """Up to count candidates not yet taken, each of the largest deviation once the ones before it
    are held at their predicted values; the first is the plain largest-deviation pick. Fewer are
    taken when the deviation left falls below target."""
    if count < 1:
        raise FitError(f"a round must take one candidate or more, not {count}")
    picks = []
    current = model
    for _ in range(count):
        point, deviation = largest_deviation(current, candidates, list(taken) + picks)
        if picks and deviation < target:
            break
        picks.append(point)
        if len(list(taken)) + len(picks) == len(candidates):
            break
        current = believed(model, picks)
    return picks


def starting_points(widths, loads, start=START):
    """start widths spread evenly in log width, at the smallest and the largest load."""
    widths = check_index("widths", widths, positive=True)
    loads = check_index("loads", loads, positive=False)
    if start < 2:
        raise FitError(f"start must be 2 or more, not {start}")

    # Candidate widths are often geometric, so the nearest in log width is the nearest by index
    # in that case. We pick by log width to cover uneven lists as well.
    logs = np.log(widths)
    chosen = []
    for aim in np.linspace(logs[0], logs[-1], start):
        nearest = int(np.argmin(np.abs(logs - aim)))
        if nearest not in chosen:
            chosen.append(nearest)
    return [(widths[number], load) for load in (loads[0], loads[-1]) for number in sorted(chosen)]


@dataclass
class Sampled:
    model: Fit
    points: list
    amplitudes: list
    max_std: float
    reason: str


class Round(list):
    """Points the sampler asks for, with the fit that chose them (None for the starting points)."""

    def __init__(self, points, model=None):
        super().__init__(points)
        self.model = model


def sample(widths, loads, start=START, limit=LIMIT, target=TARGET, seed=SEED, batch=1):
    """Choose points to measure among every width and load given, up to batch of them a round.

    The generator yields a list of points (width, load) and must be sent their amplitudes in the
    same order: first the starting points, then each round's picks. It returns (as
    StopIteration.value) a Sampled record whose reason is "target" when the largest deviation
    fell below target and "limit" when limit points were taken.
    """
    widths = check_index("widths", widths, positive=True)
    loads = check_index("loads", loads, positive=False)
    candidates = [(width, load) for width in widths for load in loads]
    points = starting_points(widths, loads, start)
    if limit < len(points):
        raise FitError(f"limit {limit} is below the {len(points)} starting points")
    if not target > 0:
        raise FitError(f"target must be positive, not {target}")
    if batch < 1:
        raise FitError(f"batch must be 1 or more, not {batch}")

    amplitudes = check_amplitudes((yield Round(points)), len(points))
    while True:
        model = fit(points, amplitudes, seed)
        _, deviation = model.predict(candidates)
        max_std = float(np.max(deviation))
        if max_std < target:
            return Sampled(model, points, amplitudes, max_std, "target")
        if len(points) >= limit or len(points) == len(candidates):
            return Sampled(model, points, amplitudes, max_std, "limit")

        picks = Round(pick_round(model, candidates, points, min(batch, limit - len(points)), target), model)
        amplitudes += check_amplitudes((yield picks), len(picks))
        points += picks


def table(model, widths, loads):
    """The fit's mean at every width (rows) and load (columns), in volts."""
    mean, _ = model.predict([(width, load) for width in widths for load in loads])
    return mean.reshape(len(widths), len(loads)).tolist()


def index_widths(model, floor, top, loads, count=8, percent=5.0, floor_volts=0.02, share=0.25, limit=32):
    """Widths from floor to top at which linear interpolation of the table follows the fit.

    We start from count geometric widths and split an interval at its arithmetic midpoint while
    the table's interpolation there misses the fit by more than share of the bound, at any load.
    The bound is percent of the value or floor_volts, whichever is larger.
    """
    if not 0 < floor < top:
        raise FitError(f"widths need 0 < floor < top, got {floor} and {top}")
    if count < 2 or limit < count:
        raise FitError(f"count {count} must be 2 or more and at most the limit {limit}")
    loads = check_index("loads", loads, positive=False)

    widths = [float(width) for width in np.geomspace(floor, top, count)]
    widths[0], widths[-1] = float(floor), float(top)
    while True:
        values = np.array(table(model, widths, loads))
        middles = [(a + b) / 2 for a, b in zip(widths, widths[1:])]
        truth = np.array(table(model, middles, loads))

        # At an index load, bilinear interpolation at the middle of a width interval is the mean of its ends.
        guess = (values[:-1] + values[1:]) / 2
        allowed = share * np.maximum(np.abs(truth) * percent / 100, floor_volts)
        split = [middle for middle, miss in zip(middles, np.any(np.abs(guess - truth) > allowed, axis=1)) if miss]
        if not split:
            return widths
        if len(widths) + len(split) > limit:
            raise FitError(f"the table needs more than {limit} widths between {floor:.4g} s and {top:.4g} s")
        widths = sorted(widths + split)
