"""Noise amplitude and width-floor searches, as generators that a caller answers run by run."""

import math
from dataclasses import dataclass

RESOLUTION = 5e-3
STEPS = 12

# Width floor: the narrowest width known to flip lies within 1% of one that holds
FLOOR_RATIO = 1.01


class BisectionError(ValueError):
    pass


@dataclass(frozen=True)
class Found:
    """Amplitude in volts, the midpoint of a bracket whose low end held and whose high end flipped."""
    amplitude: float
    low: float
    high: float
    steps: int
    runs: int


def _answer(results, count):
    if not isinstance(results, (list, tuple)) or len(results) != count:
        raise BisectionError(f"expected {count} answers, received {results!r}")
    for result in results:
        if not isinstance(result, bool):
            raise BisectionError(f"answer {result!r} is neither flipped (True) nor held (False)")
    return list(results)


def _probe(known, amplitude):
    if amplitude not in known:
        [known[amplitude]] = _answer((yield [amplitude]), 1)
    return known[amplitude]


def _halve(known, low, high, resolution, steps):
    """Halve a bracket whose low end holds and whose high end flips down to the resolution."""
    taken = 0
    while high - low > resolution:
        if taken == steps:
            raise BisectionError(f"{steps} steps left a bracket of {(high - low) * 1e3:.3g} mV "
                                 f"({low:.4g} V to {high:.4g} V), wider than {resolution * 1e3:.3g} mV")
        middle = (low + high) / 2
        if (yield from _probe(known, middle)):
            high = middle
        else:
            low = middle
        taken += 1
    return low, high, taken


def guided(full_swing, guess, spread, resolution=RESOLUTION, steps=STEPS):
    """Start at a predicted amplitude and step out from it, rather than bracketing both sides.

    The first run at the guess tells on which side the crossing lies. The far end of the bracket
    is spread away on that side and doubles its distance until it holds the crossing, up to 0 V
    and the full swing, and the bracket is then halved down to the resolution.
    """
    if not full_swing > 0:
        raise BisectionError(f"full swing {full_swing!r} is not positive")
    if not (math.isfinite(guess) and 0 <= guess <= full_swing):
        raise BisectionError(f"guess {guess!r} lies outside 0 V to the full swing {full_swing} V")
    if not (math.isfinite(spread) and spread > 0):
        raise BisectionError(f"spread {spread!r} is not positive")
    known = {}
    if (yield from _probe(known, guess)):
        high, step = guess, spread
        low = max(0.0, high - step)
        while (yield from _probe(known, low)):
            if low <= 0:
                raise BisectionError(f"the receiver flips with no pulse (0 V to {high:.4g} V holds no crossing)")
            high, step = low, 2 * step
            low = max(0.0, high - step)
    else:
        low, step = guess, spread
        high = min(full_swing, low + step)
        while not (yield from _probe(known, high)):
            if high >= full_swing:
                raise BisectionError(f"no crossing between {low:.4g} V and the full swing {full_swing:.4g} V")
            low, step = high, 2 * step
            high = min(full_swing, low + step)

    low, high, taken = yield from _halve(known, low, high, resolution, steps)
    return Found((low + high) / 2, low, high, taken, len(known))


def floor(narrowest, widest, ratio=FLOOR_RATIO, steps=STEPS, guess=None):
    """Narrowest width (seconds) that a full-swing pulse flips, halving the interval in log width.

    Without a guess both ends of the range are run first. With one, the guess is run and the
    bracket steps out from it by ratio on the side it points to, doubling in log width up to the
    ends of the range. Returns None where even the widest pulse holds.
    """
    if not 0 < narrowest < widest:
        raise BisectionError(f"width range {narrowest!r} to {widest!r} is empty")
    known = {}
    if guess is None:
        if (yield from _probe(known, narrowest)):
            return narrowest
        if not (yield from _probe(known, widest)):
            return None
        low, high = narrowest, widest
    else:
        if not narrowest <= guess <= widest:
            raise BisectionError(f"floor guess {guess!r} lies outside {narrowest!r} to {widest!r}")
        factor = ratio
        if (yield from _probe(known, guess)):
            high = guess
            low = max(narrowest, high / factor)
            while (yield from _probe(known, low)):
                if low <= narrowest:
                    return narrowest
                high, factor = low, factor * factor
                low = max(narrowest, high / factor)
        else:
            low = guess
            high = min(widest, low * factor)
            while not (yield from _probe(known, high)):
                if high >= widest:
                    return None
                low, factor = high, factor * factor
                high = min(widest, low * factor)

    taken = 0
    while high / low > ratio * (1 + 1e-9):
        if taken == steps:
            raise BisectionError(f"{steps} steps left the width floor between {low:.4g} s and {high:.4g} s")
        middle = float(f"{math.sqrt(low * high):.6g}")
        if (yield from _probe(known, middle)):
            high = middle
        else:
            low = middle
        taken += 1
    return high


def parallel(processes):
    """Run searches side by side.

    Yields [(key, request), ...] over every search still running and is sent the answers in the
    same order. Returns {key: result}.
    """
    pending, done = {}, {}
    for key, process in processes.items():
        try:
            pending[key] = next(process)
        except StopIteration as stop:
            done[key] = stop.value
    while pending:
        requests = [(key, request) for key, batch in pending.items() for request in batch]
        results = yield requests
        if not isinstance(results, (list, tuple)) or len(results) != len(requests):
            raise BisectionError(f"expected {len(requests)} answers, received {results!r}")
        offset = 0
        for key in list(pending):
            count = len(pending[key])
            part = list(results[offset:offset + count])
            offset += count
            try:
                pending[key] = processes[key].send(part)
            except StopIteration as stop:
                del pending[key]
                done[key] = stop.value
    return done


def drive(process, answer):
    """Run a search to its end, answering each list of requests with answer(requests)."""
    try:
        requests = next(process)
        while True:
            requests = process.send(answer(requests))
    except StopIteration as stop:
        return stop.value
