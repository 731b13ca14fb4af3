"""The driver size that gives back the plain pad's fall delay: a coarse grid, then a bisection on s."""

import math
from dataclasses import dataclass


class SearchError(ValueError):
    pass


@dataclass(frozen=True)
class Restored:
    """The outcome of one search. scale and delay are the chosen point, the one within share of the
    target, or where none is, the fastest point seen; restored says which. bracket is the pair of
    coarse sizes that held the target (None where the grid held none), steps the bisection's runs and
    rises the coarse pairs along which the delay did not fall."""
    target: float
    scale: float
    delay: float
    restored: bool
    steps: int
    bracket: tuple
    rises: tuple
    points: tuple


def _delay(value, scale):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise SearchError(f"fall delay {value!r} at s = {scale:g} is not a positive time")
    return float(value)


def restore(target, coarse, share=0.01, steps=12):
    """A flow that yields sizes one at a time, is sent the N = 1 fall delay at each, and returns a
    Restored. coarse is {s: fall delay} of the coarse grid. The bisection halves the bracket on a log
    scale and stops at the first size within share of target."""
    if not (isinstance(target, (int, float)) and math.isfinite(target) and target > 0):
        raise SearchError(f"target delay {target!r} is not a positive time")
    if len(coarse) < 2:
        raise SearchError(f"a coarse grid of {len(coarse)} size(s) can't bracket a delay")
    if isinstance(steps, bool) or not isinstance(steps, int) or steps < 0:
        raise SearchError(f"a bisection of {steps!r} steps")
    points = {}
    for scale, value in coarse.items():
        if isinstance(scale, bool) or not isinstance(scale, (int, float)) or not math.isfinite(scale) or scale <= 0:
            raise SearchError(f"size {scale!r} is not a positive number")
        points[float(scale)] = _delay(value, scale)
    sizes = sorted(points)
    rises = tuple((low, high) for low, high in zip(sizes, sizes[1:]) if points[high] >= points[low])

    def error(scale):
        return abs(points[scale] / target - 1)

    def outcome(scale, restored, taken, bracket):
        return Restored(target, scale, points[scale], restored, taken, bracket, rises,
                        tuple(sorted(points.items())))

    nearest = min(sizes, key=lambda scale: (error(scale), scale))
    if error(nearest) <= share:
        return outcome(nearest, True, 0, None)

    # The first pair of neighbours whose delays straddle the target
    bracket = next(((low, high) for low, high in zip(sizes, sizes[1:])
                    if points[low] > target > points[high]), None)
    if bracket is None:
        return outcome(min(sizes, key=lambda scale: (points[scale], scale)), False, 0, None)

    low, high = bracket
    for taken in range(1, steps + 1):
        middle = math.sqrt(low * high)
        points[middle] = _delay((yield middle), middle)
        if error(middle) <= share:
            return outcome(middle, True, taken, bracket)
        if points[middle] > target:
            low = middle
        else:
            high = middle
    raise SearchError(f"{steps} bisection steps left s between {low:.6g} ({points[low] * 1e9:.4f} ns) and "
                      f"{high:.6g} ({points[high] * 1e9:.4f} ns), none within {share:.0%} of "
                      f"{target * 1e9:.4f} ns")
