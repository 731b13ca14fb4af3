"""Arc tables and pin capacitance of a list of cells at one corner."""

import copy
import json
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from . import benches, bisect, fit, measure
from .cells import TABLES, cell as cell_definition, kit_grid
from .config import KIT, kit_root

# Grid refinement: a midpoint whose linear interpolation misses ngspice by more than half the
# arc bound splits its interval. Rounds are limited by count; the last round only checks.
REFINE_SHARE = 0.5
REFINE_ROUNDS = 3
ARC_PERCENT = 5.0
ARC_FLOOR = 2e-12

# Noise immunity: the width range searched for each table's floor, and the candidate widths the
# sampler picks from, geometric from the floor to the widest
NARROWEST = 0.05e-9
WIDEST = 20e-9
CANDIDATE_WIDTHS = 12
SIDES = ("low", "high")
PROGRESS_ROUNDS = 25


@dataclass
class ArcJob:
    cell: object
    arc: object
    slews: list
    loads: list
    label: str
    values: dict = field(default_factory=dict)
    checked: dict = field(default_factory=dict)

    def between(self):
        """Worst midpoint error per table over the intervals of the final grid."""
        worst = {}
        for axis, index in (("slew", self.slews), ("load", self.loads)):
            for low, high in zip(index, index[1:]):
                for table, found in self.checked.get((axis, low, high), {}).items():
                    if table not in worst or found["share"] > worst[table]["share"]:
                        worst[table] = found
        return worst

    def missing(self):
        return [benches.Point(0, slew, load, self.arc.settle)
                for slew in self.slews for load in self.loads if (slew, load) not in self.values]


def midpoints(job):
    """Points between grid lines that have not been checked yet, each with its two neighbours."""
    found = []
    for axis, index, other in (("slew", job.slews, job.loads), ("load", job.loads, job.slews)):
        for low, high in zip(index, index[1:]):
            if (axis, low, high) in job.checked:
                continue
            middle = (low + high) / 2
            for across in other:
                point = (middle, across) if axis == "slew" else (across, middle)
                ends = ((low, across), (high, across)) if axis == "slew" else ((across, low), (across, high))
                found.append((axis, low, high, point, ends))
    return found


def run_points(runner, corner, netlist_text, jobs_points, tag, count):
    """Simulate the given points of each arc job; returns {job index: {(slew, load): tables}}."""
    decks, plan = [], []
    for number, (job, points) in enumerate(jobs_points):
        if not points:
            continue
        made = benches.arc_decks(job.cell, job.arc, corner, netlist_text, points, f"{job.label}/{tag}")
        decks += made
        plan.append((number, job, points, made))
    results = runner.run(decks, label=f"{corner.name} {tag}") if decks else []
    count["decks"] += len(decks)
    count["points"] += sum(len(points) for _, _, points, _ in plan)
    found, offset = {}, 0
    for number, job, points, made in plan:
        part = results[offset:offset + len(made)]
        offset += len(made)
        found[number] = benches.arc_results(job.cell, job.arc, corner, made, points, part)
    return found


def refine(runner, corner, netlist_text, jobs, count, log=print):
    for round_number in range(REFINE_ROUNDS + 1):
        last = round_number == REFINE_ROUNDS
        candidates = [midpoints(job) for job in jobs]
        if not any(candidates):
            return
        requests = [(job, [benches.Point(0, *entry[3], job.arc.settle) for entry in entries])
                    for job, entries in zip(jobs, candidates)]
        simulated = run_points(runner, corner, netlist_text, requests, f"between{round_number}", count)
        grown = []
        for number, (job, entries) in enumerate(zip(jobs, candidates)):
            added = {"slew": set(), "load": set()}
            for axis, low, high, point, ends in entries:
                interval = job.checked.setdefault((axis, low, high), {})
                truth = simulated[number][point]
                for table in TABLES:
                    guess = (job.values[ends[0]][table] + job.values[ends[1]][table]) / 2
                    error = abs(guess - truth[table])
                    share = error / measure.bound(truth[table], ARC_PERCENT, ARC_FLOOR)
                    if table not in interval or share > interval[table]["share"]:
                        interval[table] = {"share": share, "error_s": error, "slew": point[0],
                                           "load": point[1], "round": round_number}
                    if share > REFINE_SHARE and not last:
                        added[axis].add(point[0] if axis == "slew" else point[1])
            for axis, index in (("slew", job.slews), ("load", job.loads)):
                if added[axis]:
                    index[:] = sorted(set(index) | added[axis])
            if added["slew"] or added["load"]:
                grown.append(job)
            for entry in entries:
                job.values.setdefault(entry[3], simulated[number][entry[3]])
        if grown:
            log(f"{corner.name}: grids grew in round {round_number}: "
                + ", ".join(f"{job.label} {len(job.slews)}x{len(job.loads)}" for job in grown))
            found = run_points(runner, corner, netlist_text, [(job, job.missing()) for job in jobs], f"grid{round_number + 1}", count)
            for number, job in enumerate(jobs):
                job.values.update(found.get(number, {}))
        else:
            return


# Noise immunity

class ImmunityError(ValueError):
    pass


@dataclass(frozen=True)
class Run:
    width: float
    height: float
    load: float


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


def _as_runs(process, make):
    """Pass a search's requests on as Run records, and the answers back."""
    try:
        requests = next(process)
        while True:
            answers = yield [make(request) for request in requests]
            requests = process.send(answers)
    except StopIteration as stop:
        return stop.value


def geometric(first, last, count):
    ratio = (last / first) ** (1 / (count - 1))
    inner = [float(f"{first * ratio ** step:.4g}") for step in range(1, count - 1)]
    return [first, *inner, last]


def neighbour(point, measured):
    """Result of the measured point nearest in log width, at the nearest load."""
    if not measured:
        return None
    width, load = point
    nearest = min(measured, key=lambda other: (abs(other[1] - load), abs(math.log(other[0] / width))))
    return measured[nearest].amplitude


def _chain(points, measured, full_swing):
    """Points of one load in order of width, each search starting around its neighbour's result."""
    found = {}
    for width, load in points:
        guess = neighbour((width, load), {**measured, **found})
        result = yield from _as_runs(bisect.search(full_swing, guess),
                                     lambda height, width=width, load=load: Run(width, height, load))
        if result.immune:
            raise ImmunityError(f"a full swing does not flip the receiver at {width * 1e9:.4g} ns, "
                                f"{load * 1e12:.4g} pF, above the table's floor")
        found[(width, load)] = result
    return found


def _strip(pair):
    return pair[1]


def immunity_table(side, full_swing, loads):
    """Floor, sampling and fitted table of one side of one receiving pin."""
    ends = (loads[0], loads[-1])
    floors = yield from _as_runs(
        bisect.parallel({load: bisect.floor(NARROWEST, WIDEST) for load in ends}),
        lambda pair: Run(pair[1], full_swing, pair[0]))
    if any(width is None for width in floors.values()):
        raise ImmunityError(f"a full swing of {WIDEST * 1e9:.4g} ns does not flip the receiver "
                            f"({side} side), so no table can start")
    floor = max(floors.values())
    widths = geometric(floor, WIDEST, CANDIDATE_WIDTHS)

    sampler = fit.sample(widths, loads)
    measured = {}
    points = next(sampler)
    while True:
        chains = {}
        for point in sorted(points):
            chains.setdefault(point[1], []).append(point)
        found = yield from _as_runs(
            bisect.parallel({load: _chain(chain, measured, full_swing) for load, chain in chains.items()}), _strip)
        for part in found.values():
            measured.update(part)
        try:
            points = sampler.send([measured[point].amplitude for point in points])
        except StopIteration as stop:
            sampled = stop.value
            break

    index = fit.index_widths(sampled.model, floor, WIDEST, loads)
    return Immunity(side, floor, index, list(loads), fit.table(sampled.model, index, loads),
                    {point: measured[point] for point in sampled.points}, sampled.max_std, sampled.reason,
                    sum(result.runs for result in measured.values()))


def immunity(cells, corner, runner, netlist_text, loads, log=print):
    """{(cell name, side): Immunity} for every receiving cell, each table sampled side by side."""
    tables = {}
    for cell in cells:
        if benches.receiving_arc(cell) is not None:
            for side in SIDES:
                tables[(cell.name, side)] = immunity_table(side, corner.vddio, loads[cell.name])
    if not tables:
        return {}
    by_name = {cell.name: cell for cell in cells}
    quiet = copy.copy(runner)
    quiet.log = lambda line: None
    count = {"runs": 0, "rounds": 0}

    def answer(requests):
        decks = []
        for (name, side), run in requests:
            label = (f"immunity/{corner.name}/{name}/{side}/"
                     f"{run.width * 1e9:.6g}ns_{run.load * 1e12:.6g}pF_{run.height:.6g}V")
            decks.append(benches.immunity_deck(by_name[name], corner, netlist_text, side,
                                               run.width, run.height, run.load, label))
        results = quiet.run(decks, label=f"{corner.name} immunity")
        count["runs"] += len(decks)
        count["rounds"] += 1
        if count["rounds"] % PROGRESS_ROUNDS == 0:
            log(f"{corner.name} immunity: {count['runs']} decks in {count['rounds']} rounds")
        return [measure.immunity_run(values, key[1], corner.vdd, where=deck.name)
                for (key, _), values, deck in zip(requests, results, decks)]

    found = bisect.drive(bisect.parallel(tables), answer)
    for (name, side), table in found.items():
        log(f"{corner.name}: {name} noise_immunity_{side}: floor {table.floor * 1e9:.4g} ns, "
            f"{len(table.sampled)} points of {table.runs} runs, largest deviation "
            f"{table.max_std * 1e3:.3g} mV ({table.reason}), {len(table.widths)}x{len(table.loads)} table")
    log(f"{corner.name}: immunity {count['runs']} decks in {count['rounds']} rounds, cached or run")
    return found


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


def characterise(names, corner, runner, netlist_text, out_dir, log=print):
    """Write out_dir/cells/CELL.json for each cell and out_dir/misses.json; returns the misses."""
    kit_lib = kit_root(KIT) / "libs.ref/sg13g2_io/lib" / f"{corner.kit_liberty}.lib"
    cells = [cell_definition(name) for name in names]
    jobs, immunity_loads = [], {}
    for cell in cells:
        for arc in cell.arcs:
            slews, loads = kit_grid(kit_lib, cell.name, arc)
            slews = sorted(set(slews) | set(arc.added_slews))
            jobs.append(ArcJob(cell, arc, slews, list(loads), f"arc/{corner.name}/{cell.name}/{arc.name}"))
            if arc is benches.receiving_arc(cell):
                immunity_loads[cell.name] = list(loads)

    capacitance_decks = []
    for cell in cells:
        for pin in cell.pins:
            if pin.direction != "input" and not pin.three_state:
                continue
            loads = {other.name: min(job.loads[0] for job in jobs if job.cell is cell and job.arc.pin == other.name)
                     for other in cell.pins if other.direction in ("output", "inout") and other is not pin}
            capacitance_decks.append((cell, pin, benches.capacitance_deck(
                cell, pin.name, corner, netlist_text, f"capacitance/{corner.name}/{cell.name}/{pin.name}", loads)))

    count = {"decks": len(capacitance_decks), "points": len(capacitance_decks)}
    found = run_points(runner, corner, netlist_text, [(job, job.missing()) for job in jobs], "grid0", count)
    for number, job in enumerate(jobs):
        job.values.update(found.get(number, {}))
    capacitance_results = runner.run([deck for _, _, deck in capacitance_decks], label=f"{corner.name} capacitance")
    refine(runner, corner, netlist_text, jobs, count, log)
    noise = immunity(cells, corner, runner, netlist_text, immunity_loads, log)
    Path(out_dir).mkdir(parents=True, exist_ok=True)
    (Path(out_dir) / "templates.json").write_text(json.dumps(noise_templates(noise), indent=1) + "\n")

    log(f"{corner.name}: {count['decks']} ngspice decks of {count['points']} points, cached or run")
    misses = []
    out = Path(out_dir) / "cells"
    out.mkdir(parents=True, exist_ok=True)
    for cell in cells:
        record = {"cell": cell.name, "corner": corner.name, "area": kit_area(cell.name),
                  "comment": [], "pins": []}
        report = {"cell": cell.name, "corner": corner.name, "arcs": {}}
        for pin in cell.pins:
            entry = {"name": pin.name, "direction": pin.direction, "voltage": pin.domain,
                     "power": pin.power, "ground": pin.ground}
            if pin.domain == "pad":
                entry["is_pad"] = True
            if pin.three_state:
                entry["three_state"] = pin.three_state
            for (owner, capacitance_pin, deck), values in zip(capacitance_decks, capacitance_results):
                if owner is cell and capacitance_pin is pin:
                    entry.update(measure.capacitance(values, benches.swing(corner, pin), where=deck.name))
            related = [job for job in jobs if job.cell is cell and job.arc.related == pin.name]
            if related:
                entry["max_transition"] = max(job.slews[-1] for job in related)
            timings = []
            for job in jobs:
                if job.cell is not cell or job.arc.pin != pin.name:
                    continue
                if job.arc.kind == "combinational":
                    entry["function"] = job.arc.related
                entry["max_capacitance"] = job.loads[-1]
                between = job.between()
                worst = max(between.values(), key=lambda item: item["share"], default=None)
                report["arcs"][job.arc.name] = {"slews": job.slews, "loads": job.loads, "between": between}
                if worst is not None and worst["share"] > 1:
                    misses.append((job.label, worst))
                    continue
                timings.append({
                    "related_pin": job.arc.related, "timing_sense": job.arc.sense,
                    "timing_type": job.arc.kind, "template": "delay_template_7x6_16",
                    "index_1": job.slews, "index_2": job.loads,
                    "tables": {table: [[job.values[(slew, load)][table] for load in job.loads] for slew in job.slews]
                               for table in TABLES},
                })
                if job.arc is benches.receiving_arc(cell):
                    tables = [noise[(cell.name, side)] for side in SIDES]
                    timings += noise_timings(job.arc, tables)
                    report["immunity"] = {table.side: immunity_record(table) for table in tables}
                    record["comment"] += [
                        f"noise_immunity_{table.side} starts at {table.floor * 1e9:.4g} ns, the narrowest width "
                        f"that a full-swing pulse on {job.arc.related} flips at every load" for table in tables]
            if timings:
                entry["timing"] = timings
            record["pins"].append(entry)
        if cell.name == "sg13g2_IOPadIn":
            record["comment"].append("pad capacitance is that of the plain CDL netlist; the kit's figure "
                                     "seems to hold layout parasitics")
        if any(pin.three_state for pin in cell.pins):
            record["comment"].append("pad capacitance is measured with c2p_en low (driver off); the disable "
                                     "arcs run to the driver's current at 10% of its held 1 mA")
        (out / f"{cell.name}.json").write_text(json.dumps(record, indent=1) + "\n")
        checks = Path(out_dir) / "checks"
        checks.mkdir(parents=True, exist_ok=True)
        (checks / f"{cell.name}.json").write_text(json.dumps(report, indent=1) + "\n")
        log(f"{corner.name}: wrote {out / cell.name}.json")
    listing = [{"arc": label, **worst} for label, worst in misses]
    (Path(out_dir) / "misses.json").write_text(json.dumps(listing, indent=1) + "\n")
    return misses


def kit_area(name):
    """Cell area in um2 from the kit's LEF SIZE, which the kit's Liberty also uses."""
    text = (kit_root(KIT) / "libs.ref/sg13g2_io/lef/sg13g2_io.lef").read_text()
    found = re.search(rf"^MACRO {re.escape(name)}\s*$(.*?)^END {re.escape(name)}", text, re.M | re.S)
    size = found and re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", found.group(1))
    if not size:
        raise ValueError(f"the kit's LEF has no SIZE for {name}")
    return float(size.group(1)) * float(size.group(2))
