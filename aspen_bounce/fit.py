"""Gaussian process fits of noise immunity and their tables, and the fit of switching noise against N."""

import math
import warnings
from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares
from sklearn.exceptions import ConvergenceWarning
from sklearn.gaussian_process import GaussianProcessRegressor
from sklearn.gaussian_process.kernels import RBF, ConstantKernel, WhiteKernel
from threadpoolctl import threadpool_limits

SEED = 1
START = 4
LIMIT = 16
TARGET = 5e-3
RESTARTS = 2
# Relative difference under which two deviations are a tie
TIE = 1e-9


class FitError(ValueError):
    pass


def check_index(name, values, positive, least=2):
    values = [float(value) for value in values]
    if len(values) < least:
        raise FitError(f"{name} must hold {least} value{'s' if least > 1 else ''} or more, not {len(values)}")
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
    """A fitted regressor with the scaling of its features (log width and load, each to [0, 1]).
    With a single load the load feature is 0 throughout."""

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
        if self.loads[1] == self.loads[0]:
            load = np.zeros(len(points))
        else:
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
    """Fit the amplitudes (volts) at points (width, load); the features span the points' own range,
    which may hold one load."""
    points = [(float(width), float(load)) for width, load in points]
    amplitudes = check_amplitudes(amplitudes, len(points))
    widths = sorted({width for width, _ in points})
    loads = sorted({load for _, load in points})
    if len(widths) < 2:
        raise FitError(f"a fit needs two widths or more, got {len(widths)}")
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
    """The candidate not yet taken with the largest deviation, and that deviation; ties go to the first.

    Deviations within TIE of the largest are ties. A fit that is symmetric in log width, or flat along the
    load, gives several candidates the same deviation but for the last bits, and which of them comes out
    largest depends on the CPU's vector code: an AVX2 and an AVX-512 machine took different points."""
    taken = {(float(width), float(load)) for width, load in taken}
    free = [point for point in candidates if (float(point[0]), float(point[1])) not in taken]
    if not free:
        raise FitError("every candidate is taken")
    _, deviation = model.predict(free)
    best = int(np.flatnonzero(deviation >= np.max(deviation) * (1 - TIE))[0])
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


def starting_points(widths, loads, start=START, least_loads=2):
    """start widths spread evenly in log width, at the smallest and the largest load (once where
    least_loads allows a single load)."""
    widths = check_index("widths", widths, positive=True)
    loads = check_index("loads", loads, positive=False, least=least_loads)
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
    return [(widths[number], load) for load in dict.fromkeys((loads[0], loads[-1])) for number in sorted(chosen)]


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


def sample(widths, loads, start=START, limit=LIMIT, target=TARGET, seed=SEED, batch=1, least_loads=2):
    """Choose points to measure among every width and load given, up to batch of them a round.

    The generator yields a list of points (width, load) and must be sent their amplitudes in the
    same order: first the starting points, then each round's picks. It returns (as
    StopIteration.value) a Sampled record whose reason is "target" when the largest deviation
    fell below target and "limit" when limit points were taken. A table needs two loads; a curve
    at one load passes least_loads=1.
    """
    widths = check_index("widths", widths, positive=True)
    loads = check_index("loads", loads, positive=False, least=least_loads)
    candidates = [(width, load) for width in widths for load in loads]
    points = starting_points(widths, loads, start, least_loads)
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


def index_widths(model, floor, top, loads, count=8, percent=5.0, floor_volts=0.02, share=0.25, limit=32,
                 least_loads=2):
    """Widths from floor to top at which linear interpolation of the table follows the fit.

    We start from count geometric widths and split an interval at its arithmetic midpoint while
    the table's interpolation there misses the fit by more than share of the bound, at any load.
    The bound is percent of the value or floor_volts, whichever is larger.
    """
    if not 0 < floor < top:
        raise FitError(f"widths need 0 < floor < top, got {floor} and {top}")
    if count < 2 or limit < count:
        raise FitError(f"count {count} must be 2 or more and at most the limit {limit}")
    loads = check_index("loads", loads, positive=False, least=least_loads)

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


# Switching noise against the number of drivers

PARAMETERS = ("k", "vt", "t")
PICKS = 3
EVALUATIONS = 200
TOLERANCE = 1e-12
NS = 1e-9


def noise_model(counts, k, vt, t, vin, inductance):
    """Noise Vn (volts) of n drivers switching together, from equation 1.3 of the thesis."""
    counts = np.asarray(counts, dtype=float)
    a = vin - vt
    b = t / (counts * k * inductance)

    # The thesis root a + b - sqrt((a + b)^2 - a^2) cancels badly where b is much larger than a
    # (few drivers, a small k). The product of the two roots is a^2, so we divide by the other one.
    return a * a / (a + b + np.sqrt(b * (b + 2 * a)))


def current_model(counts, k, vt, t, vin, inductance):
    """Peak current It (amperes) of n drivers at the noise of equation 1.3, from equation 1.1."""
    counts = np.asarray(counts, dtype=float)
    headroom = vin - vt - noise_model(counts, k, vt, t, vin, inductance)
    return counts * k / 2 * headroom ** 2


def scalar(values):
    return float(values) if np.ndim(values) == 0 else values


def check_count(value):
    try:
        count = float(value)
    except (TypeError, ValueError):
        raise FitError(f"a driver count must be a number, not {value!r}") from None
    if not math.isfinite(count) or count != int(count):
        raise FitError(f"a driver count must be a whole number, not {value!r}")
    if count < 1:
        raise FitError(f"a driver count must be 1 or more, not {value!r}")
    return int(count)


def check_points(points):
    checked = []
    for point in points:
        try:
            n, noise, current = point
            noise, current = float(noise), float(current)
        except (TypeError, ValueError):
            raise FitError(f"a point is (n, Vn, It), not {point!r}") from None
        if not (math.isfinite(noise) and math.isfinite(current)):
            raise FitError(f"Vn and It must be finite, got {point!r}")
        if noise <= 0 or current <= 0:
            raise FitError(f"Vn and It must be positive, got {point!r}")
        checked.append((check_count(n), noise, current))

    counts = [n for n, _, _ in checked]
    repeated = sorted({n for n in counts if counts.count(n) > 1})
    if repeated:
        raise FitError(f"each driver count may appear once, got {repeated} more than once")
    if len(checked) < len(PARAMETERS):
        raise FitError(f"equation 1.3 has {len(PARAMETERS)} parameters, so it needs that many points "
                       f"or more, not {len(checked)}")
    return checked


@dataclass
class NoiseFit:
    """Equation 1.3 fitted to measured noise and current, with each parameter's standard error.

    k is in A/V^2, vt in volts and t in seconds. Residuals are model / measured - 1, keyed by
    driver count. bounded names the parameters that ended on a bound (vt at 0 V or at vin),
    whose standard errors take no account of that bound.
    """
    vin: float
    inductance: float
    points: list
    k: float
    vt: float
    t: float
    k_error: float
    vt_error: float
    t_error: float
    vn_residuals: dict
    it_residuals: dict
    degrees: int
    bounded: tuple

    @property
    def counts(self):
        return [n for n, _, _ in self.points]

    @property
    def worst(self):
        """The residual of largest magnitude as (kind, n, residual), kind being "vn" or "it"."""
        entries = ([("vn", n, value) for n, value in self.vn_residuals.items()]
                   + [("it", n, value) for n, value in self.it_residuals.items()])
        return max(entries, key=lambda entry: abs(entry[2]))

    def vn(self, counts):
        return scalar(noise_model(counts, self.k, self.vt, self.t, self.vin, self.inductance))

    def it(self, counts):
        return scalar(current_model(counts, self.k, self.vt, self.t, self.vin, self.inductance))


def fit_noise(points, vin, inductance, start=None):
    """Fit equations 1.3 and 1.1 of the thesis to points (n, Vn, It) together.

    Vn is the peak noise in volts and It the peak current in amperes, either the ground bounce
    with the current returned through iovss and vss or the iovdd droop with its supply current.
    vin is the gate drive (vddio) and inductance the package L in henries. start is (k, Vt, T)
    to start from, by default an estimate from the points.

    Both kinds are weighted by relative error and solved with least_squares (trf, an analytic
    Jacobian and fixed tolerances). The covariance is s^2 (J^T J)^-1 at the solution, with s^2
    the sum of squared residuals over (residuals - parameters). Every point gives two residuals
    and three points are the least accepted, so three degrees of freedom always remain.
    """
    vin, inductance = float(vin), float(inductance)
    if not (math.isfinite(vin) and vin > 0 and math.isfinite(inductance) and inductance > 0):
        raise FitError(f"vin and inductance must be positive and finite, got {vin} and {inductance}")
    points = check_points(points)
    counts = np.array([n for n, _, _ in points], dtype=float)
    noise = np.array([value for _, value, _ in points])
    current = np.array([value for _, _, value in points])

    # Solved in ln k, Vt and ln T (ns) to keep k and T positive and the steps of one size
    def parameters(x):
        return math.exp(x[0]), float(x[1]), math.exp(x[2]) * NS

    def residuals(x):
        k, vt, t = parameters(x)
        return np.concatenate([noise_model(counts, k, vt, t, vin, inductance) / noise - 1,
                               current_model(counts, k, vt, t, vin, inductance) / current - 1])

    def jacobian(x):
        k, vt, t = parameters(x)
        a = vin - vt
        b = t / (counts * k * inductance)
        root = np.sqrt(b * (b + 2 * a))
        v = a * a / (a + b + root)

        # Implicit derivatives of equation 1.3, then It = Vn T / L, which is equation 1.2
        dv = np.column_stack([v * b / root, -(a - v) / root, -v * b / root])
        di = t / inductance * dv
        di[:, 2] += t / inductance * v
        return np.vstack([dv / noise[:, None], di / current[:, None]])

    # Start
    if start is None:
        vt = min(vin / 4, max((vin - noise.max()) / 2, vin / 100))
        headroom = np.maximum(vin - vt - noise, vin / 10)
        k = math.exp(float(np.mean(np.log(2 * current / (counts * headroom ** 2)))))
        t = inductance * float(np.median(current / noise))
    else:
        k, vt, t = (float(value) for value in start)
        if not (k > 0 and t > 0 and math.isfinite(k) and math.isfinite(t) and math.isfinite(vt)):
            raise FitError(f"start must hold a positive k and T and a finite Vt, got {start!r}")
    x0 = [math.log(k), min(max(vt, 0.0), vin), math.log(t / NS)]

    with threadpool_limits(1):
        solution = least_squares(residuals, x0, jac=jacobian, method="trf",
                                 bounds=([-np.inf, 0.0, -np.inf], [np.inf, vin, np.inf]),
                                 xtol=TOLERANCE, ftol=TOLERANCE, gtol=TOLERANCE, max_nfev=EVALUATIONS)
        if solution.status <= 0 or not np.all(np.isfinite(solution.fun)):
            raise FitError(f"equation 1.3 fit did not converge: {solution.message}")

        # Standard errors
        jac = jacobian(solution.x)
        if np.linalg.matrix_rank(jac) < len(PARAMETERS):
            raise FitError("k, Vt and T are not determined at the solution, the Jacobian is singular")
        degrees = len(solution.fun) - len(PARAMETERS)
        variance = float(solution.fun @ solution.fun) / degrees
        covariance = variance * np.linalg.inv(jac.T @ jac)

    k, vt, t = parameters(solution.x)
    k_error, vt_error, t_error = np.sqrt(np.diag(covariance)) * np.array([k, 1.0, t])
    size = len(points)
    return NoiseFit(
        vin=vin, inductance=inductance, points=points, k=k, vt=vt, t=t,
        k_error=float(k_error), vt_error=float(vt_error), t_error=float(t_error),
        vn_residuals={n: float(value) for (n, _, _), value in zip(points, solution.fun[:size])},
        it_residuals={n: float(value) for (n, _, _), value in zip(points, solution.fun[size:])},
        degrees=degrees,
        bounded=tuple(name for name, active in zip(PARAMETERS, solution.active_mask) if active))


def leave_one_out(fitted):
    """The prediction error at each count of a fit, from the fit repeated without that count.

    The error is the larger of |model / measured - 1| for Vn and It. Each refit starts from the
    whole fit's parameters.
    """
    if len(fitted.points) <= len(PARAMETERS):
        raise FitError(f"leave-one-out needs {len(PARAMETERS) + 1} points or more, "
                       f"the fit holds {len(fitted.points)}")
    errors = {}
    for index, (n, noise, current) in enumerate(fitted.points):
        rest = fitted.points[:index] + fitted.points[index + 1:]
        refit = fit_noise(rest, fitted.vin, fitted.inductance, start=(fitted.k, fitted.vt, fitted.t))
        errors[n] = max(abs(refit.vn(n) / noise - 1), abs(refit.it(n) / current - 1))
    return errors


def next_counts(fitted, limit=PICKS, candidates=None, taken=()):
    """Up to limit driver counts not yet run, where equation 1.3 is least certain first.

    We rank by model error rather than parameter error. The propagated error of Vn is largest
    at N = 32 and would send every pick next to it, even when the misfit lies at small N. The
    leave-one-out errors are drawn as a line over log n through the run counts, and each gap
    between neighbouring counts is scored by the area under that line. The gap with the largest
    score gets the free count nearest its middle in log n (ties to the smaller count). A pick
    splits its gap and takes the line's value, so the halves come back with about half the score
    and the next pick can go to another gap.

    candidates default to every integer from the smallest to the largest run count and must lie
    in that range. taken holds counts that were run but are not in the fit.
    """
    if limit < 1:
        raise FitError(f"limit must be 1 or more, not {limit}")
    errors = leave_one_out(fitted)
    low, high = min(errors), max(errors)
    if candidates is None:
        candidates = range(low, high + 1)
    free = set()
    for candidate in candidates:
        count = check_count(candidate)
        if not low <= count <= high:
            raise FitError(f"candidate n = {count} lies outside the run counts {low} to {high}")
        free.add(count)
    free -= set(errors) | {check_count(count) for count in taken}

    nodes = dict(errors)
    picks = []
    while len(picks) < limit:
        gaps = []
        ordered = sorted(nodes)
        for left, right in zip(ordered, ordered[1:]):
            inside = [count for count in free if left < count < right]
            if not inside:
                continue
            score = math.log(right / left) * (nodes[left] + nodes[right]) / 2
            middle = math.log(left * right) / 2
            best = min(inside, key=lambda count: (abs(math.log(count) - middle), count))
            gaps.append((-score, left, right, best))
        if not gaps:
            break

        _, left, right, best = min(gaps)
        share = math.log(best / left) / math.log(right / left)
        nodes[best] = nodes[left] + share * (nodes[right] - nodes[left])
        free.discard(best)
        picks.append(best)
    return picks
