"""python -m aspen_bounce.studies.damping: the damping-resistor trade study, its checks and its report."""

import argparse
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

from ...cells import CELLS
from ...config import kit_root, read_corners, read_packages
from ...qa.report import run_record
from ...spice import Runner, SpiceError, stop_on_sigterm
from ..ssn import bench as ssn
from . import checks
from .bench import DampedBench, DampingError
from .search import SearchError, restore

UM = 1e-6

# Sheet resistance and contact heads of the kit's rsil, and its drawing rules
RESISTOR_SECTIONS = "libs.tech/ngspice/models/cornerRES.lib"
RESISTOR_MODEL = "libs.tech/ngspice/models/resistors_mod.lib"
RULES = "libs.tech/klayout/tech/drc/docs/extra_rules.md"
WIDTH_RULE, LENGTH_RULE = "Rsil.a", "Rsil.f"

# A further point whose rails ring past the gap between edges is run again with this many times
# the gap; at s = 4 and N = 32 in PGA2 die vss was still 32 mV off rest 80 ns after the rising edge
LONGER_GAP = 2

# The thesis's noise reductions at restored delay (section 3.3), for drivers of 25 pF in 2 ns
THESIS_REDUCTIONS = {50.0: 0.40, 100.0: 0.75}


@dataclass(frozen=True)
class Plan:
    cell: str
    packages: tuple
    resistances: tuple
    sizes: tuple
    share: float
    steps: int
    counts: tuple
    table_count: int
    undamped_count: int
    width: float


def _numbers(data, key, where, least, whole=False, strict=True):
    values = data.get(key)
    if not isinstance(values, list) or not values:
        raise DampingError(f"{where}: {key} must list numbers")
    for value in values:
        if (isinstance(value, bool) or not isinstance(value, int if whole else (int, float))
                or not math.isfinite(value) or (value <= least if strict else value < least)):
            raise DampingError(f"{where}: {key} holds {value!r}, not a {'whole ' if whole else ''}number "
                               f"{'above' if strict else 'from'} {least:g}")
    if len(set(values)) != len(values):
        raise DampingError(f"{where}: {key} lists a value twice")
    return tuple(sorted(int(value) if whole else float(value) for value in values))


def _one(data, key, where, least, whole=False):
    return _numbers({key: [data.get(key)]}, key, where, least, whole)[0]


def read_plan(path, packages):
    """(full Plan, CI sample Plan) from config/damping.toml."""
    where = str(path)
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DampingError(f"can't read {path}: {error}") from None
    cell = data.get("cell")
    if cell not in CELLS:
        raise DampingError(f"{where}: cell {cell!r} is not a cell of the library")
    resistor, sample = data.get("resistor"), data.get("sample")
    if not isinstance(resistor, dict) or not isinstance(sample, dict):
        raise DampingError(f"{where}: no [resistor] or [sample] table")

    def packages_of(table, at):
        names = table.get("packages")
        if not isinstance(names, list) or not names or not all(name in packages for name in names):
            raise DampingError(f"{at}: packages must list names among {', '.join(sorted(packages))}")
        return tuple(names)

    full = Plan(cell, packages_of(data, where), _numbers(data, "resistances", where, 0, strict=False),
                _numbers(data, "sizes", where, 0), _one(data, "restore_share", where, 0),
                _one(data, "bisection_steps", where, 0, whole=True), _numbers(data, "counts", where, 0, whole=True),
                _one(data, "table_count", where, 0, whole=True), _one(data, "undamped_count", where, 0, whole=True),
                _one(resistor, "width_um", f"{where} [resistor]", 0) * UM)
    at = f"{where} [sample]"
    small = replace(full, packages=packages_of(sample, at),
                    resistances=_numbers(sample, "resistances", at, 0, strict=False),
                    sizes=_numbers(sample, "sizes", at, 0), counts=_numbers(sample, "counts", at, 0, whole=True),
                    undamped_count=_one(sample, "undamped_count", at, 0, whole=True))
    for plan, at in ((full, where), (small, f"{where} [sample]")):
        if len(plan.sizes) < 2:
            raise DampingError(f"{at}: a coarse grid needs two sizes or more")
        if 1 not in plan.counts or plan.table_count not in plan.counts:
            raise DampingError(f"{at}: counts must hold 1 and the table's N = {plan.table_count}")
        if 0 not in plan.resistances:
            raise DampingError(f"{at}: resistances must hold 0 Ohm, which the reductions are taken against")
    return full, small


# Resistor area

def kit_rule(text, name):
    """The value in um of a rule row '| name | description | value |' of the kit's rule document."""
    found = re.search(rf"^\|\s*{re.escape(name)}\s*\|\s*([^|]*?)\s*\|\s*([0-9.]+)\s*\|", text, re.M)
    if not found:
        raise DampingError(f"the kit's rules have no row {name}")
    return float(found[2]) * UM, found[1]


def sheet_resistance(models_text, section):
    """rsh_rsil of one section of the kit's cornerRES.lib."""
    found = re.search(rf"^\s*\.lib\s+{re.escape(section)}\s*$(.*?)^\s*\.endl", models_text, re.M | re.S | re.I)
    value = found and re.search(r"^\s*\.param\s+rsh_rsil\s*=\s*([0-9.eE+-]+)\s*$", found[1], re.M | re.I)
    if not value:
        raise DampingError(f"the kit's cornerRES.lib gives no rsh_rsil in section {section}")
    return float(value[1])


def head_resistance(model_text):
    """rzspec of the kit's rsil (Ohm m): each contact head adds rzspec / w."""
    found = re.search(r"^\+\s*rzspec\s*=\s*([0-9.eE+-]+)\s*$", model_text, re.M)
    if not found:
        raise DampingError("the kit's rsil model states no rzspec")
    return float(found[1])


def resistor_areas(resistances, width, sheet, head, least_width, least_length):
    """{rd: (length, area)} of one damping resistor drawn width wide, from the sheet resistance alone.
    A width under the kit's least width is refused, and a body under its least length is flagged."""
    if width < least_width:
        raise DampingError(f"a damping resistor {width / UM:g} um wide is under the kit's least rsil width "
                           f"{least_width / UM:g} um ({WIDTH_RULE})")
    found = {}
    for rd in resistances:
        if rd == 0:
            continue
        length = rd / sheet * width
        found[rd] = {"length": length, "area": length * width, "short": length < least_length}
    return found


def resistor_record(plan, corner):
    root = kit_root()
    section = next(line.split()[-1] for line in corner.model_lines() if "cornerRES.lib" in line)
    sheet = sheet_resistance((root / RESISTOR_SECTIONS).read_text(), section)
    head = head_resistance((root / RESISTOR_MODEL).read_text())
    rules = (root / RULES).read_text()
    least_width, width_text = kit_rule(rules, WIDTH_RULE)
    least_length, length_text = kit_rule(rules, LENGTH_RULE)
    return {"section": section, "sheet_ohm": sheet, "head_ohm_m": head, "width": plan.width,
            "rules": {WIDTH_RULE: [least_width, width_text], LENGTH_RULE: [least_length, length_text]},
            "areas": {str(rd): value for rd, value in resistor_areas(plan.resistances, plan.width, sheet, head,
                                                                     least_width, least_length).items()}}


# Runs

def _one_figures(benches, corner, netlist_text, group_text):
    found = yield from ssn.figures_flow(benches, corner, netlist_text, group_text)
    return [found[bench] for bench in benches]


def search_flow(plan, settings, package, rd, target, corner, netlist_text, group_text):
    """Coarse grid, bisection and the table's N at the chosen size of one package and rd."""
    def bench(count, scale):
        return DampedBench(plan.cell, package, count, settings, rd=rd, scale=scale)

    coarse = yield from _one_figures([bench(1, scale) for scale in plan.sizes], corner, netlist_text, group_text)
    runs = dict(zip(plan.sizes, coarse))
    search = restore(target, {scale: found["delay_fall"] for scale, found in runs.items()}, plan.share, plan.steps)
    try:
        scale = next(search)
        while True:
            [runs[scale]] = yield from _one_figures([bench(1, scale)], corner, netlist_text, group_text)
            scale = search.send(runs[scale]["delay_fall"])
    except StopIteration as stop:
        result = stop.value
    [table] = yield from _one_figures([bench(plan.table_count, result.scale)], corner, netlist_text, group_text)
    return {"search": result, "runs": runs, "table": table}


def point_flow(bench, corner, netlist_text, group_text):
    """One further point. A run whose rails have not settled before an edge is made once more with
    LONGER_GAP times the gap between the edges, and fails if they still have not."""
    try:
        [found] = yield from _one_figures([bench], corner, netlist_text, group_text)
        return found | {"gap": bench.settings.timing.gap}
    except ssn.NotSettled:
        timing = bench.settings.timing
        longer = replace(bench, settings=replace(bench.settings, timing=replace(timing, gap=LONGER_GAP * timing.gap)))
    [found] = yield from _one_figures([longer], corner, netlist_text, group_text)
    return found | {"gap": longer.settings.timing.gap}


def run_study(runner, plan, settings, corner, packages, netlist_text, group_text):
    """(targets, searches, points, failures): the plain pad's runs, each (package, rd) search, the further
    points {(package, rd, count, scale): figures} and {what: reason} of the points that failed."""
    plain = {(name, count): ssn.Bench(plan.cell, packages[name], count, settings)
             for name in plan.packages for count in (1, plan.table_count)}
    found = ssn.run_figures(runner, list(plain.values()), corner, netlist_text, group_text, label="damping plain")
    targets = {key: found[bench] for key, bench in plain.items()}

    flows = {(name, rd): search_flow(plan, settings, packages[name], rd, targets[(name, 1)]["delay_fall"], corner,
                                     netlist_text, group_text)
             for name in plan.packages for rd in plan.resistances}
    searches, failures = runner.drive(flows, "damping search", isolate=True)

    # The study's N at the chosen size, and the undamped trade-off over the coarse grid
    points = {}
    for (name, rd), done in searches.items():
        scale = done["search"].scale
        for count in plan.counts:
            if count not in (1, plan.table_count):
                points[(name, rd, count, scale)] = DampedBench(plan.cell, packages[name], count, settings, rd=rd,
                                                               scale=scale)
        if rd == 0:
            for size in plan.sizes:
                points.setdefault((name, rd, plan.undamped_count, size),
                                  DampedBench(plan.cell, packages[name], plan.undamped_count, settings, rd=rd,
                                              scale=size))
    flows = {key: point_flow(bench, corner, netlist_text, group_text) for key, bench in points.items()}
    done, ended = runner.drive(flows, "damping points", isolate=True)
    failures = {f"{name}, rd {rd:g} Ohm": reason for (name, rd), reason in failures.items()}
    failures |= {f"{name}, rd {rd:g} Ohm, N = {count}, s = {scale:.4g}": reason
                 for (name, rd, count, scale), reason in ended.items()}
    return targets, searches, done, failures


def value_checks(runner, plan, settings, corner, packages, netlist_text, group_text, targets, searches):
    """The rd = 0, s = 1 variant against the plain pad in each package at N = 1 and the table's N, the deck
    written apart at its one point, and the source nodes' drops."""
    key = (checks.CHECK_PACKAGE, checks.CHECK_RD)
    if key not in searches or plan.table_count != checks.CHECK_COUNT:
        raise checks.CheckError(f"the study holds no search at {checks.CHECK_PACKAGE}, rd {checks.CHECK_RD:g} Ohm "
                                f"with N = {checks.CHECK_COUNT} in its table, where the deck written apart lies")
    undamped = {(name, count): DampedBench(plan.cell, packages[name], count, settings)
                for name in plan.packages for count in (1, plan.table_count)}
    found = ssn.run_figures(runner, list(undamped.values()), corner, netlist_text, group_text,
                            label="damping check, rd 0")
    comparisons = []
    for (name, count), bench in undamped.items():
        for comparison in checks.compare_plain(targets[(name, count)], found[bench]):
            comparisons.append(replace(comparison, name=f"rd 0, s 1 against the plain pad, {name}, N = {count}, "
                                                        f"{comparison.name}"))

    point = searches[key]
    scale = point["search"].scale
    hand = checks.hand_deck(group_text, settings, packages[checks.CHECK_PACKAGE], scale)
    sources = checks.source_decks(corner, group_text)
    results = runner.run([hand, *sources], label="damping checks")
    for comparison in checks.compare_hand(point["table"], results[0]):
        comparisons.append(replace(comparison, name=f"deck written apart, {checks.CHECK_PACKAGE}, rd "
                                                    f"{checks.CHECK_RD:g} Ohm, N = {checks.CHECK_COUNT}, s = "
                                                    f"{scale:.4g}, {comparison.name}"))
    comparisons += checks.compare_sources(results[1:], checks.CHECK_RD, checks.SOURCE_COUNT, checks.SOURCE_CURRENT)
    return comparisons


# Record

FIGURES = ("bounce", "droop", "current", "rise_time", "supply_current", "delay_fall", "delay_rise", "core_spread",
           "end_offset")


def _figures(found):
    return {name: found[name] for name in FIGURES + (("gap",) if "gap" in found else ())}


def study_record(plan, settings, corner, packages, targets, searches, points, failures, comparisons, resistor, run):
    record = {"run": run, "corner": corner.name, "cell": plan.cell, "vddio": corner.vddio,
              "plan": {"packages": list(plan.packages), "resistances": list(plan.resistances),
                       "sizes": list(plan.sizes), "share": plan.share, "steps": plan.steps,
                       "counts": list(plan.counts), "table_count": plan.table_count,
                       "undamped_count": plan.undamped_count},
              "bench": {"board_load_f": settings.board_load, "decoupling_f": settings.decoupling_capacitance,
                        "decoupling_ohm": settings.decoupling_resistance, "stop_s": settings.timing.stop,
                        "step_s": settings.timing.step, "slew_s": settings.timing.slew,
                        "gap_s": settings.timing.gap},
              "packages": {name: {"l_h": packages[name].inductance, "c_f": packages[name].capacitance,
                                  "r_ohm": packages[name].resistance} for name in plan.packages},
              "plain": {name: {str(count): _figures(targets[(name, count)]) for count in (1, plan.table_count)}
                        for name in plan.packages},
              "curves": [], "failures": failures, "resistor": resistor,
              "checks": [comparison.record() for comparison in comparisons]}
    for (name, rd), done in sorted(searches.items()):
        result = done["search"]
        counts = {str(1): _figures(done["runs"][result.scale]), str(plan.table_count): _figures(done["table"])}
        for (package, resistance, count, scale), found in points.items():
            if (package, resistance, scale) == (name, rd, result.scale):
                counts[str(count)] = _figures(found)
        undamped = {}
        if rd == 0:
            undamped = {str(scale): {"delay_fall": done["runs"][scale]["delay_fall"],
                                     "bounce": points[(name, rd, plan.undamped_count, scale)]["bounce"]}
                        for scale in plan.sizes if (name, rd, plan.undamped_count, scale) in points}
        record["curves"].append({
            "package": name, "rd": rd, "scale": result.scale, "restored": result.restored, "steps": result.steps,
            "bracket": result.bracket, "rises": [list(pair) for pair in result.rises], "target": result.target,
            "coarse": {str(scale): {"delay_fall": done["runs"][scale]["delay_fall"],
                                    "delay_rise": done["runs"][scale]["delay_rise"],
                                    "bounce": done["runs"][scale]["bounce"]} for scale in plan.sizes},
            "searched": [[scale, delay] for scale, delay in result.points if scale not in plan.sizes],
            "counts": dict(sorted(counts.items(), key=lambda item: int(item[0]))), "undamped": undamped})
    return record


def reductions(record):
    """{(package, rd): (bounce reduction, droop reduction)} at the table's N against rd = 0 of the same
    package, each 1 - damped / undamped."""
    table = str(record["plan"]["table_count"])
    base = {curve["package"]: curve["counts"][table] for curve in record["curves"] if curve["rd"] == 0}
    found = {}
    for curve in record["curves"]:
        if curve["package"] in base:
            figures = curve["counts"][table]
            found[(curve["package"], curve["rd"])] = tuple(
                checks.reduction(figures[name], base[curve["package"]][name]) for name in ("bounce", "droop"))
    return found


# Report

def _nano(value):
    return f"{value * 1e9:.3f}"


def _milli(value):
    return f"{value * 1e3:.1f}"


def _count_cell(found, gap):
    if found is None:
        return "failed"
    return _milli(found["bounce"]) + ("*" if found.get("gap", gap) != gap else "")


def report_text(record, plots):
    plan, bench, run = record["plan"], record["bench"], record["run"]
    table = plan["table_count"]
    share = plan["share"]
    resistor = record["resistor"]
    rules = resistor["rules"]
    lines = ["<!-- Generated by python -m aspen_bounce.studies.damping (aspen_bounce/studies/damping/study.py). -->",
             f"# Damping resistors at {record['corner']}", "",
             f"Run: `{run['command']}` at commit {run['commit']}, {run['date']}.", "",
             f"The driver is {record['cell']}_damped, which the converter writes beside the group form. Its output "
             "NMOS source reaches iovss and its output PMOS source reaches iovdd each through a resistor rd, with "
             "the bodies on their rails, and its output clamps and their GateLevelUpInv gate drive are s times "
             "the pad's. It runs on the switching-noise bench (package set, board load, core decoupling, the same "
             "settle checks), N pads as one group instance.", "",
             "| setting | value |", "|---|---|",
             f"| board load a pad | {bench['board_load_f'] * 1e12:g} pF |",
             f"| core decoupling | {bench['decoupling_f'] * 1e9:g} nF in series with {bench['decoupling_ohm']:g} Ohm |",
             f"| transient | {bench['stop_s'] * 1e9:g} ns, step at most {bench['step_s'] * 1e12:g} ps, c2p edges "
             f"{bench['slew_s'] * 1e9:g} ns |",
             f"| coarse grid of s | {', '.join(f'{size:g}' for size in plan['sizes'])} |",
             f"| restored | N = 1 fall delay within {share:.0%} of the plain pad's, bisection on log s from the "
             f"coarse pair that brackets it, at most {plan['steps']} runs |",
             f"| N at the chosen s | {', '.join(map(str, plan['counts']))} |", "",
             "The delay runs from c2p's 50% point between the die core rails to the board node's 50% of vddio. "
             f"The bounce is the peak of die iovss after the falling edge, the droop the peak drop of die iovdd "
             "after the rising edge. A reduction is 1 - damped / undamped at the same N, against rd = 0 in the "
             "same package, so a negative reduction is a rise.", ""]

    for name in plan["packages"]:
        plain = record["plain"][name]
        lines += [f"## {name}", "",
                  f"The plain pad gives {_nano(plain['1']['delay_fall'])} ns fall and {_nano(plain['1']['delay_rise'])} "
                  f"ns rise at N = 1, and {_milli(plain[str(table)]['bounce'])} mV bounce and "
                  f"{_milli(plain[str(table)]['droop'])} mV droop at N = {table}.", "",
                  f"| rd (Ohm) | s | delay restored | fall at N = 1 (ns) | rise at N = 1 (ns) | bounce at N = {table} "
                  f"(mV) | bounce reduction | droop at N = {table} (mV) | droop reduction | It at N = {table} (mA) | "
                  f"T at N = {table} (ns) | area of each resistor (um^2) |",
                  "|---|---|---|---|---|---|---|---|---|---|---|---|"]
        found = reductions(record)
        for curve in (curve for curve in record["curves"] if curve["package"] == name):
            first, at_table = curve["counts"]["1"], curve["counts"][str(table)]
            bounce, droop = found.get((name, curve["rd"]), (math.nan, math.nan))
            area = resistor["areas"].get(str(curve["rd"]))
            restored = (f"yes, {curve['steps']} bisection runs" if curve["restored"] and curve["steps"]
                        else "yes, on the coarse grid" if curve["restored"] else "no, fastest s given")
            if curve["rd"] == 0:
                bounce = droop = "reference"
            else:
                bounce, droop = f"{bounce:+.1%}", f"{droop:+.1%}"
            lines.append(f"| {curve['rd']:g} | {curve['scale']:.4g} | {restored} | {_nano(first['delay_fall'])} | "
                         f"{_nano(first['delay_rise'])} | {_milli(at_table['bounce'])} | {bounce} | "
                         f"{_milli(at_table['droop'])} | {droop} | {_milli(at_table['current'])} | "
                         f"{_nano(at_table['rise_time'])} | "
                         f"{'-' if area is None else format(area['area'] / 1e-12, '.0f')} |")
        unrestored = [curve for curve in record["curves"] if curve["package"] == name and not curve["restored"]]
        for curve in unrestored:
            lines += ["", f"At rd = {curve['rd']:g} Ohm no s up to {max(plan['sizes']):g} gives back the plain pad's "
                      f"fall delay: the fastest is s = {curve['scale']:g} at {_nano(curve['counts']['1']['delay_fall'])} "
                      f"ns against {_nano(curve['target'])} ns, so no figure of this rd is a figure at restored delay."]
        rises = [curve for curve in record["curves"] if curve["package"] == name and curve["rises"]]
        if rises:
            where = "; ".join(f"at {curve['rd']:g} Ohm from s = "
                              + " and ".join(f"{low:g} to {high:g}" for low, high in curve["rises"]) for curve in rises)
            lines += ["", f"On the coarse grid the N = 1 fall delay does not fall as s grows {where}."]
        else:
            lines += ["", "On the coarse grid the N = 1 fall delay falls as s grows at every rd."]
        lines += [""]

    lines += ["## Coarse grid", "", "The N = 1 fall delay (ns) on the coarse grid, and the sizes the bisection ran.", "",
              "| package | rd (Ohm) | " + " | ".join(f"s = {size:g}" for size in plan["sizes"]) + " | bisection |",
              "|---|---|" + "---|" * len(plan["sizes"]) + "---|"]
    for curve in record["curves"]:
        searched = ", ".join(f"{scale:.4g} ({_nano(delay)})" for scale, delay in curve["searched"]) or "-"
        lines.append(f"| {curve['package']} | {curve['rd']:g} | "
                     + " | ".join(_nano(curve["coarse"][str(size)]["delay_fall"]) for size in plan["sizes"])
                     + f" | {searched} |")

    gap = bench["gap_s"]
    lines += ["", "## Noise against N", "", "Bounce (mV) at the chosen s of each rd. A point marked * had its rails "
              f"still off rest before the falling edge at the study's {gap * 1e9:g} ns between edges and was run again "
              f"with {LONGER_GAP * gap * 1e9:g} ns. A point that failed is listed under Failed runs.", "",
              "| package | rd (Ohm) | s | " + " | ".join(f"N = {count}" for count in plan["counts"]) + " |",
              "|---|---|---|" + "---|" * len(plan["counts"])]
    for curve in record["curves"]:
        lines.append(f"| {curve['package']} | {curve['rd']:g} | {curve['scale']:.4g} | "
                     + " | ".join(_count_cell(curve["counts"].get(str(count)), gap) for count in plan["counts"]) + " |")

    undamped = plan["undamped_count"]
    lines += ["", "## Undamped trade-off", "",
              f"At rd = 0 a larger driver is faster and bounces more: the N = {undamped} bounce against the N = 1 fall "
              "delay over the coarse grid.", "",
              f"| package | s | fall at N = 1 (ns) | bounce at N = {undamped} (mV) |", "|---|---|---|---|"]
    for curve in (curve for curve in record["curves"] if curve["rd"] == 0):
        for scale, point in curve["undamped"].items():
            lines.append(f"| {curve['package']} | {float(scale):g} | {_nano(point['delay_fall'])} | "
                         f"{_milli(point['bounce'])} |")

    found = reductions(record)
    lines += ["", "## Against the thesis", "",
              "The thesis found 40% less noise at 50 Ohm and 75% at 100 Ohm at restored delay, for drivers of 25 pF "
              "in 2 ns. Our bounce reductions at N = " f"{table} are given beside them without a pass mark.", "",
              "| rd (Ohm) | thesis | " + " | ".join(plan["packages"]) + " |", "|---|---|" + "---|" * len(plan["packages"])]
    for rd, thesis in THESIS_REDUCTIONS.items():
        cells = []
        for name in plan["packages"]:
            curve = next((curve for curve in record["curves"] if curve["package"] == name and curve["rd"] == rd), None)
            if curve is None:
                cells.append("not run")
            else:
                value = found.get((name, rd), (math.nan,))[0]
                cells.append(f"{value:+.1%}" + ("" if curve["restored"] else " (delay not restored)"))
        lines.append(f"| {rd:g} | {thesis:.0%} | " + " | ".join(cells) + " |")

    lines += ["", "## Resistor", "",
              f"Each leg's resistor is drawn in the kit's rsil at {resistor['width'] / UM:g} um, with the "
              f"{resistor['sheet_ohm']:g} Ohm a square of the kit's {resistor['section']} section. The width is over "
              f"the kit's {WIDTH_RULE} ({rules[WIDTH_RULE][1]}, {rules[WIDTH_RULE][0] / UM:g} um). The area is the "
              "body's, rd / sheet resistance squares of the width, and each pad has two such resistors. The contact "
              f"heads add {resistor['head_ohm_m'] / UM:g} Ohm um each, {2 * resistor['head_ohm_m'] / resistor['width']:.3g} "
              "Ohm for the two heads of one resistor at this width, which the area leaves out.", "",
              f"| rd (Ohm) | length (um) | area (um^2) | over {LENGTH_RULE} ({rules[LENGTH_RULE][0] / UM:g} um) |",
              "|---|---|---|---|"]
    for rd, area in resistor["areas"].items():
        lines.append(f"| {float(rd):g} | {area['length'] / UM:.2f} | {area['area'] / 1e-12:.0f} | "
                     f"{'no' if area['short'] else 'yes'} |")

    lines += ["", "## Value checks", "",
              "| check | study | second computation | difference | bound |", "|---|---|---|---|---|"]
    for check in record["checks"]:
        scale, unit = {"V": (1e3, "mV"), "A": (1e3, "mA"), "s": (1e9, "ns")}.get(check["unit"], (1, check["unit"]))
        lines.append(f"| {check['name']} | {check['study'] * scale:.5g} {unit} | {check['other'] * scale:.5g} {unit} | "
                     f"{check['error']:+.3%} | {check['limit']:.1%} |")

    if record["failures"]:
        lines += ["", "## Failed runs", "", "| point | reason |", "|---|---|"]
        lines += [f"| {point} | {reason.splitlines()[0]} |" for point, reason in record["failures"].items()]
    lines += ["", "Plots: " + ", ".join(path.name for path in plots) + "."]
    return "\n".join(lines) + "\n"


def plots(record, report_dir):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    corner, plan = record["corner"], record["plan"]
    table = str(plan["table_count"])
    paths = []

    # Figure 3.4: undamped trade-off
    figure, axis = plt.subplots(figsize=(5.5, 4.0))
    for curve in (curve for curve in record["curves"] if curve["rd"] == 0):
        points = sorted((float(scale), point) for scale, point in curve["undamped"].items())
        axis.plot([point["delay_fall"] * 1e9 for _, point in points], [point["bounce"] * 1e3 for _, point in points],
                  "o-", label=curve["package"])
        for scale, point in points:
            axis.annotate(f"s={scale:g}", (point["delay_fall"] * 1e9, point["bounce"] * 1e3), fontsize="x-small",
                          textcoords="offset points", xytext=(4, 2))
    axis.set_xlabel("fall delay at the board, N = 1 (ns)")
    axis.set_ylabel(f"iovss bounce, N = {plan['undamped_count']} (mV)")
    axis.set_title(f"{record['cell']} at rd = 0, {corner}")
    axis.legend(fontsize="small")
    figure.tight_layout()
    paths.append(Path(report_dir) / f"damping_tradeoff_{corner}.png")
    figure.savefig(paths[-1], dpi=100)
    plt.close(figure)

    # Figure 3.5: bounce at the table's N against rd
    figure, axis = plt.subplots(figsize=(5.5, 4.0))
    for name in plan["packages"]:
        curves = [curve for curve in record["curves"] if curve["package"] == name]
        line = axis.plot([curve["rd"] for curve in curves], [curve["counts"][table]["bounce"] * 1e3 for curve in curves],
                         "-", label=name)[0]
        for curve in curves:
            axis.plot(curve["rd"], curve["counts"][table]["bounce"] * 1e3, "o", color=line.get_color(),
                      markerfacecolor=line.get_color() if curve["restored"] else "white")
    axis.set_xlabel("rd (Ohm)")
    axis.set_ylabel(f"iovss bounce, N = {table} (mV)")
    axis.set_title("at the chosen s (open: delay not restored)")
    axis.legend(fontsize="small")
    figure.tight_layout()
    paths.append(Path(report_dir) / f"damping_rd_{corner}.png")
    figure.savefig(paths[-1], dpi=100)
    plt.close(figure)

    # Figure 3.6: bounce against N for each rd
    figure, axes = plt.subplots(1, len(plan["packages"]), figsize=(4.0 * len(plan["packages"]), 3.8), sharey=True,
                                squeeze=False)
    for axis, name in zip(axes[0], plan["packages"]):
        for curve in (curve for curve in record["curves"] if curve["package"] == name):
            counts = sorted(int(count) for count in curve["counts"])
            axis.plot(counts, [curve["counts"][str(count)]["bounce"] * 1e3 for count in counts],
                      "o-" if curve["restored"] else "o--", label=f"rd {curve['rd']:g}, s {curve['scale']:.3g}")
        axis.set_xscale("log", base=2)
        axis.set_xlabel("drivers switching together, N")
        axis.set_title(name)
        axis.legend(fontsize="x-small")
    axes[0][0].set_ylabel("iovss bounce (mV)")
    figure.tight_layout()
    paths.append(Path(report_dir) / f"damping_counts_{corner}.png")
    figure.savefig(paths[-1], dpi=100)
    plt.close(figure)
    return paths


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m aspen_bounce.studies.damping",
                                     description="Run the damping-resistor trade study and write its report.")
    parser.add_argument("--config", type=Path, default=Path("config/damping.toml"))
    parser.add_argument("--ssn-config", type=Path, default=Path("config/ssn.toml"))
    parser.add_argument("--packages", type=Path, default=Path("config/packages.toml"))
    parser.add_argument("--corners", type=Path, default=Path("config/corners.toml"))
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--sample", action="store_true", help="the CI sample instead of the full study")
    parser.add_argument("--netlist", type=Path, default=Path("netlist/sg13g2_io.sp"))
    parser.add_argument("--group-netlist", type=Path, default=Path("netlist/sg13g2_io_group.sp"))
    parser.add_argument("--out", type=Path, default=Path("build/damping"))
    parser.add_argument("--report", type=Path, default=Path("build/report"))
    parser.add_argument("--cache", type=Path, default=Path("build/cache"))
    parser.add_argument("--runs", type=Path, default=Path("build/run/damping"))
    parser.add_argument("--workers", type=int, default=None)
    args = parser.parse_args(argv)

    try:
        corner = read_corners(args.corners, [args.corner])[args.corner]
        packages = read_packages(args.packages)
        settings = ssn.read_settings(args.ssn_config, packages, CELLS)[0]
        full, sample = read_plan(args.config, packages)
        plan = sample if args.sample else full
        resistor = resistor_record(plan, corner)
        netlist_text, group_text = args.netlist.read_text(), args.group_netlist.read_text()
    except (ValueError, OSError) as error:
        print(f"damping: {error}", file=sys.stderr)
        return 2

    stop_on_sigterm()
    runner = Runner(cache_dir=args.cache, run_dir=args.runs, workers=args.workers,
                    log=lambda text: print(text, file=sys.stderr))
    try:
        with runner:
            targets, searches, points, failures = run_study(runner, plan, settings, corner, packages, netlist_text,
                                                            group_text)
            comparisons = value_checks(runner, plan, settings, corner, packages, netlist_text, group_text, targets,
                                       searches)
    except KeyboardInterrupt:
        print("damping: stopped; finished runs are cached", file=sys.stderr)
        return 130
    except (ValueError, SpiceError) as error:
        print(f"damping: FAIL, can't run: {error}")
        return 1

    missing = [f"{name}, rd {rd:g} Ohm" for name in plan.packages for rd in plan.resistances
               if (name, rd) not in searches]
    record = study_record(plan, settings, corner, packages, targets, searches, points, failures, comparisons,
                          resistor, run_record(sys.argv[1:] if argv is None else argv,
                                               "python -m aspen_bounce.studies.damping"))
    args.out.mkdir(parents=True, exist_ok=True)
    args.report.mkdir(parents=True, exist_ok=True)
    (args.out / f"damping_{corner.name}.json").write_text(json.dumps(record, indent=1) + "\n")
    written = plots(record, args.report) if not missing else []
    (args.report / "damping.md").write_text(report_text(record, written))

    for comparison in comparisons:
        result = "pass" if comparison.passed else "FAIL on values"
        print(f"damping check {comparison.name}: {result}, {comparison.error:+.3%} (bound {comparison.limit:.1%})")
    for curve in record["curves"]:
        state = "restored" if curve["restored"] else "NOT restored, fastest"
        print(f"damping {curve['package']} rd {curve['rd']:g} Ohm: {state} at s = {curve['scale']:.4g}, "
              f"fall {curve['counts']['1']['delay_fall'] * 1e9:.4f} ns against {curve['target'] * 1e9:.4f} ns, "
              f"bounce at N = {plan.table_count} {curve['counts'][str(plan.table_count)]['bounce'] * 1e3:.1f} mV")
    for point, reason in failures.items():
        print(f"damping: FAIL, {point}: {reason}")
    print(f"damping: wrote {args.report / 'damping.md'}")
    return 0 if all(check.passed for check in comparisons) and not failures and not missing else 1
