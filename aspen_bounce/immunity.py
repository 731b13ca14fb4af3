"""Noise immunity tables of the receiving pads: width floor, amplitude searches, sampling and fit."""

from dataclasses import dataclass, field

import numpy as np

from . import benches, bisect, fit, measure
from .spice import SessionTask

# Floor search range, and the candidate widths the sampler picks from, geometric from the
# floor to the widest
NARROWEST = 0.05e-9
WIDEST = 20e-9
CANDIDATE_WIDTHS = 12
SIDES = benches.SIDES

# Brackets. A neighbouring width's result is good to 5% (at least 20 mV), the same width at
# the other end of the load index to 20 mV, and a fit's prediction to two of its deviations.
SPAN = 0.05
SPAN_FLOOR = 0.02
LOAD_SPREAD = 0.02
DEVIATIONS = 2.0

# Candidates taken in one round of the sampler, each with its own search
BATCH = 2


class ImmunityError(ValueError):
    pass


# Searches

@dataclass(frozen=True)
class Floor:
    """The narrowest width from narrowest up that a full-swing pulse flips at one load."""
    load: float
    narrowest: float
    widest: float
    guess: float = None

    def process(self, full_swing):
        return bisect.floor(self.narrowest, self.widest, guess=self.guess)

    def pulse(self, probe, full_swing):
        return probe, full_swing

    def where(self):
        return f"width floor at {self.load * 1e12:.4g} pF"


@dataclass(frozen=True)
class Height:
    """The pulse height that first flips p2c at one width and load, searched from a guess."""
    width: float
    load: float
    guess: float
    spread: float

    def process(self, full_swing):
        return bisect.guided(full_swing, min(max(self.guess, 0.0), full_swing), self.spread)

    def pulse(self, probe, full_swing):
        return self.width, probe

    def where(self):
        return f"{self.width * 1e9:.4g} ns, {self.load * 1e12:.4g} pF"


@dataclass(frozen=True)
class Searched:
    value: object
    probes: int


def run_search(request, full_swing, flipped):
    """Drive one request, answering each probe with flipped(width, height)."""
    probes = 0

    def answer(batch):
        nonlocal probes
        probes += len(batch)
        return [flipped(*request.pulse(probe, full_swing)) for probe in batch]

    try:
        value = bisect.drive(request.process(full_swing), answer)
    except bisect.BisectionError as error:
        raise ImmunityError(f"{request.where()}: {error}") from None
    return Searched(value, probes)


@dataclass(frozen=True)
class Search:
    """One request run on the session of its cell, side and load."""
    request: object
    output: str
    corner: object
    side: str

    def run(self, step):
        def flipped(width, height):
            text, names = benches.immunity_step(self.output, self.corner, self.side, width, height)
            return measure.immunity_run(step(text, names), self.side, self.corner.vdd,
                                        where=f"{self.side} {width * 1e9:.6g} ns {height:.6g} V")

        return run_search(self.request, self.corner.vddio, flipped)


# Tables

@dataclass
class Immunity:
    side: str
    floor: float
    widths: list
    loads: list
    rows: list
    sampled: dict
    max_std: float
    reason: str
    runs: int
    model: object = field(default=None, repr=False)


def geometric(first, last, count):
    ratio = (last / first) ** (1 / (count - 1))
    inner = [float(f"{first * ratio ** step:.4g}") for step in range(1, count - 1)]
    return [first, *inner, last]


class Guide:
    """Brackets for new points. With a table of the same receiver to start from, a point that
    table measured starts from its result, any other from its fit, each shifted by the median of
    this table's own differences from it. Without one, a point starts from this table's own fit."""

    def __init__(self, prior=None):
        self.prior = prior

    def _prior(self, points):
        mean, deviation = self.prior.model.predict(points)
        found = [self.prior.sampled.get(point) for point in points]
        return ([result.amplitude if result else float(value) for result, value in zip(found, mean)],
                [bisect.RESOLUTION if result else DEVIATIONS * float(spread) for result, spread in zip(found, deviation)])

    def requests(self, points, model, measured):
        if self.prior is None:
            mean, deviation = model.predict(points)
            return [Height(width, load, float(guess), max(DEVIATIONS * float(spread), bisect.RESOLUTION))
                    for (width, load), guess, spread in zip(points, mean, deviation)]

        offset, scatter = 0.0, 0.0
        if measured:
            own = list(measured)
            residuals = np.array([measured[point] for point in own]) - np.array(self._prior(own)[0])
            offset = float(np.median(residuals))
            scatter = float(np.max(np.abs(residuals - offset)))
        guesses, spreads = self._prior(points)
        return [Height(width, load, guess + offset, max(spread, scatter, bisect.RESOLUTION))
                for (width, load), guess, spread in zip(points, guesses, spreads)]


def _starting_requests(start, full_swing):
    """Without a table to start from: the smallest load's points as a chain from the floor up,
    each bracketed around the last result, and then the largest load's from those. Returns
    {(width, load): Searched}."""
    smallest = min(load for _, load in start)
    answers = {}

    # A full swing flips at the floor, so the first crossing lies below it
    guess = full_swing
    for width, load in sorted(point for point in start if point[1] == smallest):
        [answers[(width, load)]] = yield [Height(width, load, guess, max(SPAN * guess, SPAN_FLOOR))]
        guess = answers[(width, load)].value.amplitude
    others = sorted(point for point in start if point[1] != smallest)
    found = yield [Height(width, load, answers[(width, smallest)].value.amplitude, LOAD_SPREAD)
                   for width, load in others]
    answers.update(zip(others, found))
    return answers


def immunity_table(side, full_swing, loads, prior=None):
    """Floor, sampling and fitted table of one side of one receiving pin.

    A generator: yields lists of Floor and Height requests and is sent a Searched for each.
    """
    smallest, largest = loads[0], loads[-1]
    guide = Guide(prior)
    runs = 0

    # Floor at the largest load, then the smallest load from that width up
    [found] = yield [Floor(largest, NARROWEST, WIDEST, prior.floor if prior else None)]
    runs += found.probes
    if found.value is None or found.value >= WIDEST:
        raise ImmunityError(f"a full swing of {WIDEST * 1e9:.4g} ns does not flip the receiver "
                            f"({side} side), so no table can start")
    [checked] = yield [Floor(smallest, found.value, WIDEST)]
    runs += checked.probes
    if checked.value is None:
        raise ImmunityError(f"a full swing of {WIDEST * 1e9:.4g} ns does not flip the receiver at "
                            f"{smallest * 1e12:.4g} pF ({side} side), so no table can start")
    floor = checked.value
    widths = geometric(floor, WIDEST, CANDIDATE_WIDTHS)

    # Starting points, then rounds of the sampler
    sampler = fit.sample(widths, loads, batch=BATCH)
    points = next(sampler)
    results = {}
    while True:
        measured = {point: result.amplitude for point, result in results.items()}
        if points.model is None and prior is None:
            answers = yield from _starting_requests(points, full_swing)
        else:
            requests = guide.requests(list(points), points.model, measured)
            answers = yield requests
            answers = {(request.width, request.load): answer for request, answer in zip(requests, answers)}
        for point in points:
            results[point] = answers[point].value
            runs += answers[point].probes
        try:
            points = sampler.send([results[point].amplitude for point in points])
        except StopIteration as stop:
            sampled = stop.value
            break

    index = fit.index_widths(sampled.model, floor, WIDEST, loads)
    return Immunity(side, floor, index, list(loads), fit.table(sampled.model, index, loads),
                    {point: results[point] for point in sampled.points}, sampled.max_std, sampled.reason,
                    runs, sampled.model)


# Flows of a corner

def _sessions(table, cell, side, corner, netlist_text, bases):
    """Pass a table's requests on as session tasks, and the answers back."""
    output = benches.receiving_arc(cell).pin

    def task(request):
        load = request.load
        if (side, load) not in bases:
            bases[(side, load)] = benches.immunity_base(
                cell, corner, netlist_text, side, load,
                f"immunity/{corner.name}/{cell.name}/{side}/{load * 1e12:.6g}pF")
        base = bases[(side, load)]
        label = type(request).__name__.lower()
        name = (f"{base.name}/{label}_{request.width * 1e9:.6g}ns" if isinstance(request, Height)
                else f"{base.name}/{label}")
        return SessionTask(name, base, Search(request, output, corner, side))

    return (yield from relay(table, task))


def relay(process, make):
    """Pass a generator's requests on, each made into a task by make, and the answers back."""
    try:
        requests = next(process)
        while True:
            answers = yield [make(request) for request in requests]
            requests = process.send(answers)
    except StopIteration as stop:
        return stop.value


def _side_flow(cells, side, corner, netlist_text, loads, found):
    """The first cell's table alone, then every other cell's from it, side by side."""
    first, *others = cells
    bases = {name: {} for name in [cell.name for cell in cells]}
    found[(first.name, side)] = yield from _sessions(
        immunity_table(side, corner.vddio, loads[first.name]), first, side, corner, netlist_text, bases[first.name])
    prior = found[(first.name, side)]
    if not others:
        return
    tables = {cell.name: _sessions(immunity_table(side, corner.vddio, loads[cell.name], prior),
                                   cell, side, corner, netlist_text, bases[cell.name]) for cell in others}
    joined = yield from relay(bisect.parallel(tables), lambda pair: pair[1])
    for name, table in joined.items():
        found[(name, side)] = table


def flows(cells, corner, netlist_text, loads, found):
    """One flow a side over every receiving cell; the tables land in found[(cell name, side)]."""
    receiving = [cell for cell in cells if benches.receiving_arc(cell) is not None]
    if not receiving:
        return {}
    return {f"immunity {side}": _side_flow(receiving, side, corner, netlist_text, loads, found) for side in SIDES}


# Liberty entries and records

def noise_timings(arc, tables):
    """Timing entries that join the pad-to-p2c group, one per side, each with its own index."""
    entries = []
    for table in tables:
        entries.append({
            "related_pin": arc.related, "timing_sense": arc.sense, "timing_type": arc.kind,
            "template": noise_template(table), "index_1": table.widths, "index_2": table.loads,
            "tables": {f"noise_immunity_{table.side}": table.rows},
        })
    return entries


def noise_template(table):
    return f"noise_template_{len(table.widths)}x{len(table.loads)}"


def noise_templates(found):
    """Header groups for every noise table shape, indexed by the first table of that shape."""
    templates = {}
    for table in found.values():
        templates.setdefault(noise_template(table), {
            "group": "noise_lut_template", "variable_1": "input_noise_width",
            "variable_2": "total_output_net_capacitance", "index_1": table.widths, "index_2": table.loads})
    return templates


def immunity_record(table):
    return {"floor": table.floor, "widths": table.widths, "loads": table.loads,
            "max_std": table.max_std, "reason": table.reason, "runs": table.runs,
            "sampled": [{"width": width, "load": load, "amplitude": result.amplitude,
                         "low": result.low, "high": result.high, "steps": result.steps}
                        for (width, load), result in sorted(table.sampled.items())]}
