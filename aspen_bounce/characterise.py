"""Arc tables and pin capacitance of a list of cells at one corner."""

import json
import re
from dataclasses import dataclass, field, replace
from pathlib import Path

from . import benches, immunity, measure
from .spice import SpiceError
from .cells import TABLES, cell as cell_definition, kit_grid
from .config import KIT, header_path, kit_root

# Grid refinement: a midpoint whose linear interpolation misses ngspice by more than half the
# arc bound splits its interval. Rounds are limited by count; the last round only checks.
REFINE_SHARE = 0.5
REFINE_ROUNDS = 3
ARC_PERCENT = 5.0
ARC_FLOOR = 2e-12
GRIDS = ("full", "reduced")


@dataclass
class ArcJob:
    cell: object
    arc: object
    slews: list
    loads: list
    label: str
    values: dict = field(default_factory=dict)
    checked: dict = field(default_factory=dict)
    centres: bool = False

    def between(self):
        """Worst midpoint error per table over the intervals (and cell centres) of the final grid."""
        worst = {}
        keys = [(axis, low, high) for axis, index in (("slew", self.slews), ("load", self.loads))
                for low, high in zip(index, index[1:])]
        keys += [("centre", (slew_low, load_low), (slew_high, load_high))
                 for slew_low, slew_high in zip(self.slews, self.slews[1:])
                 for load_low, load_high in zip(self.loads, self.loads[1:])]
        for key in keys:
            for table, found in self.checked.get(key, {}).items():
                if table not in worst or found["share"] > worst[table]["share"]:
                    worst[table] = found
        return worst

    def missing(self):
        return [benches.Point(0, slew, load, self.arc.settle)
                for slew in self.slews for load in self.loads if (slew, load) not in self.values]


def midpoints(job):
    """Points between grid lines that have not been checked yet, each with its two neighbours, and with
    job.centres the centre of every grid cell with its four corners."""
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
    if job.centres:
        for slew_low, slew_high in zip(job.slews, job.slews[1:]):
            for load_low, load_high in zip(job.loads, job.loads[1:]):
                low, high = (slew_low, load_low), (slew_high, load_high)
                if ("centre", low, high) in job.checked:
                    continue
                point = ((slew_low + slew_high) / 2, (load_low + load_high) / 2)
                ends = ((slew_low, load_low), (slew_high, load_low), (slew_low, load_high), (slew_high, load_high))
                found.append(("centre", low, high, point, ends))
    return found


def simulate(job, corner, netlist_text, points, tag, count):
    """Simulate points of one arc job; a generator that yields its decks, returns {(slew, load): tables}."""
    if not points:
        return {}
    decks = benches.arc_decks(job.cell, job.arc, corner, netlist_text, points, f"{job.label}/{tag}")
    results = yield decks
    count["decks"] += len(decks)
    count["points"] += len(points)
    return benches.arc_results(job.cell, job.arc, corner, decks, points, results)


def arc_flow(job, corner, netlist_text, count, log=print):
    """The grid of one arc job, then rounds of midpoint checks that split intervals where
    interpolation misses. Each job goes on as soon as its own decks are done."""
    job.values.update((yield from simulate(job, corner, netlist_text, job.missing(), "grid0", count)))
    for round_number in range(REFINE_ROUNDS + 1):
        last = round_number == REFINE_ROUNDS
        entries = midpoints(job)
        if not entries:
            return
        points = [benches.Point(0, *entry[3], job.arc.settle) for entry in entries]
        simulated = yield from simulate(job, corner, netlist_text, points, f"between{round_number}", count)
        added = {"slew": set(), "load": set()}
        for axis, low, high, point, ends in entries:
            interval = job.checked.setdefault((axis, low, high), {})
            truth = simulated[point]
            for table in TABLES:
                # Linear along an edge, bilinear at a cell's centre: the mean of its ends either way
                guess = sum(job.values[end][table] for end in ends) / len(ends)
                error = abs(guess - truth[table])
                share = error / measure.bound(truth[table], ARC_PERCENT, ARC_FLOOR)
                if table not in interval or share > interval[table]["share"]:
                    interval[table] = {"share": share, "error_s": error, "slew": point[0],
                                       "load": point[1], "round": round_number}
                if share > REFINE_SHARE and not last:
                    if axis in ("slew", "centre"):
                        added["slew"].add(point[0])
                    if axis in ("load", "centre"):
                        added["load"].add(point[1])
        for axis, index in (("slew", job.slews), ("load", job.loads)):
            if added[axis]:
                index[:] = sorted(set(index) | added[axis])
        for entry in entries:
            job.values.setdefault(entry[3], simulated[entry[3]])
        if not (added["slew"] or added["load"]):
            return
        log(f"{corner.name}: {job.label} grew to {len(job.slews)}x{len(job.loads)} in round {round_number}")
        job.values.update((yield from simulate(job, corner, netlist_text, job.missing(),
                                               f"grid{round_number + 1}", count)))


def capacitance_flow(decks):
    return (yield [deck for _, _, deck in decks])


def reduced(index):
    """First, middle and last point of a kit index."""
    return sorted({index[0], index[len(index) // 2], index[-1]})


def characterise(names, corner, runner, netlist_text, out_dir, log=print, grid="full", noise_tables=True):
    """Write out_dir/cells/CELL.json for each cell and out_dir/misses.json; returns the misses.

    grid="reduced" starts every arc but the pad-to-p2c one from three points of each kit index, and noise_tables=False
    leaves out the noise_immunity flows and tables. Added slews and refinement work as on the full grid.
    """
    if grid not in GRIDS:
        raise ValueError(f"grid {grid!r} is not one of {', '.join(GRIDS)}")
    kit_lib = header_path(corner)
    cells = [cell_definition(name) for name in names]
    jobs, immunity_loads = [], {}
    for cell in cells:
        for arc in cell.arcs:
            if arc.kind == "three_state_disable" and corner.disable_window is not None:
                arc = replace(arc, settle=corner.disable_window)
            slews, loads = kit_grid(kit_lib, cell.name, arc)

            # The receiver's delay changes sign along the slew index, so from three points per axis its
            # cell centres miss and the refinement grew it past the kit's own grid (12x16 at slow and
            # 15x17 at sf against 11x6 to 13x6), so the pad-to-p2c arc keeps the kit grid
            shrink = grid == "reduced" and arc is not benches.receiving_arc(cell)
            if shrink:
                slews, loads = reduced(slews), reduced(loads)
            kit_loads = list(loads)
            slews = sorted(set(slews) | set(arc.added_slews))
            loads = sorted(set(loads) | set(arc.added_loads))

            # A reduced grid's cells are large, so their centres are checked as well; the kit's full grids
            # interpolate within 1.1% between points apart from the receiver's sign change
            jobs.append(ArcJob(cell, arc, slews, loads, f"arc/{corner.name}/{cell.name}/{arc.name}",
                               centres=shrink))

            # The noise tables keep the kit's loads, which their fit samples
            if arc is benches.receiving_arc(cell):
                immunity_loads[cell.name] = kit_loads

    # The pin capacitance benches load each output with the least load of its kit index. With p2c at the
    # receiver's added 0.001 pF, the transient operating point of InOut16mA's c2p and c2p_en benches at sf
    # failed with "timestep too small", its pad released.
    capacitance_decks = []
    for cell in cells:
        for pin in cell.pins:
            if pin.direction != "input" and not pin.three_state:
                continue
            loads = {other.name: min(min(set(job.loads) - set(job.arc.added_loads))
                                     for job in jobs if job.cell is cell and job.arc.pin == other.name)
                     for other in cell.pins if other.direction in ("output", "inout") and other is not pin}
            capacitance_decks.append((cell, pin, benches.capacitance_deck(
                cell, pin.name, corner, netlist_text, f"capacitance/{corner.name}/{cell.name}/{pin.name}", loads)))

    # Every arc job, the capacitance decks and the noise tables share the runner's workers
    count = {"decks": len(capacitance_decks), "points": len(capacitance_decks)}
    noise = {}
    flows = {job.label: arc_flow(job, corner, netlist_text, count, log) for job in jobs}
    flows["capacitance"] = capacitance_flow(capacitance_decks)
    noise_flows = immunity.flows(cells, corner, netlist_text, immunity_loads, noise) if noise_tables else {}
    flows.update(noise_flows)
    # A run that fails (no convergence, a measure that can't be read) ends its own table only, which is
    # then left out of the library and listed; nothing is defaulted
    with runner:
        done, failed = runner.drive(flows, label=corner.name, first=set(noise_flows), isolate=True)
    if "capacitance" in failed:
        raise SpiceError(f"{corner.name}: pin capacitance could not be measured: {failed['capacitance']}")
    capacitance_results = done["capacitance"]
    Path(out_dir).mkdir(parents=True, exist_ok=True)
    (Path(out_dir) / "templates.json").write_text(json.dumps(immunity.noise_templates(noise), indent=1) + "\n")

    log(f"{corner.name}: {count['decks']} arc and capacitance decks of {count['points']} points, cached or run")
    runs = run_counts(count, noise, runner)
    log_immunity(corner, noise, runs["immunity"], log)
    (Path(out_dir) / "runs.json").write_text(json.dumps(runs, indent=1) + "\n")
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
                entry["max_capacitance"] = max(entry.get("max_capacitance", 0.0), job.loads[-1])
                if job.label in failed:
                    misses.append((job.label, {"failed": failed[job.label]}))
                    report["arcs"][job.arc.name] = {"failed": failed[job.label]}
                    continue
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
                if noise_tables and job.arc is benches.receiving_arc(cell):
                    for side in immunity.SIDES:
                        if (cell.name, side) not in noise:
                            misses.append((f"{cell.name} noise_immunity_{side}",
                                           {"failed": failed.get(f"immunity {side}", "no table was written")}))
                    tables = [noise[(cell.name, side)] for side in immunity.SIDES if (cell.name, side) in noise]
                    timings += immunity.noise_timings(job.arc, tables)
                    report["immunity"] = {table.side: immunity.immunity_record(table) for table in tables}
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
                                     f"arcs run to the driver's current at 10% of its held "
                                     f"{cell.pull_current * 1e3:g} mA")
        (out / f"{cell.name}.json").write_text(json.dumps(record, indent=1) + "\n")
        checks = Path(out_dir) / "checks"
        checks.mkdir(parents=True, exist_ok=True)
        (checks / f"{cell.name}.json").write_text(json.dumps(report, indent=1) + "\n")
        log(f"{corner.name}: wrote {out / cell.name}.json")
    listing = [{"arc": label, **worst} for label, worst in misses]
    (Path(out_dir) / "misses.json").write_text(json.dumps(listing, indent=1) + "\n")
    return misses


def run_counts(count, noise, runner):
    """What a build ran: arc decks, and the immunity searches with their steps and model loads."""
    counts = dict(runner.counts)
    return {"arc_decks": count["decks"], "arc_points": count["points"],
            "immunity": {"points": sum(len(table.sampled) for table in noise.values()),
                         "runs": sum(table.runs for table in noise.values()),
                         "searches": counts.get("sessions", 0), "model_loads": counts.get("loads", 0),
                         "steps_simulated": counts.get("steps", 0) - counts.get("step_hits", 0)}}


def log_immunity(corner, noise, counts, log):
    for (name, side), table in noise.items():
        log(f"{corner.name}: {name} noise_immunity_{side}: floor {table.floor * 1e9:.4g} ns, "
            f"{len(table.sampled)} points of {table.runs} runs, largest deviation "
            f"{table.max_std * 1e3:.3g} mV ({table.reason}), {len(table.widths)}x{len(table.loads)} table")
    if noise:
        log(f"{corner.name}: immunity {counts['runs']} runs for {counts['points']} points "
            f"({counts['runs'] / counts['points']:.2f} a point), {counts['searches']} searches, "
            f"{counts['model_loads']} model loads, {counts['steps_simulated']} steps simulated")


def kit_area(name):
    """Cell area in um2 from the kit's LEF SIZE, which the kit's Liberty also uses."""
    text = (kit_root(KIT) / "libs.ref/sg13g2_io/lef/sg13g2_io.lef").read_text()
    found = re.search(rf"^MACRO {re.escape(name)}\s*$(.*?)^END {re.escape(name)}", text, re.M | re.S)
    size = found and re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", found.group(1))
    if not size:
        raise ValueError(f"the kit's LEF has no SIZE for {name}")
    return float(size.group(1)) * float(size.group(2))
