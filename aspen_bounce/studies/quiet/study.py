"""python -m aspen_bounce.studies.quiet: switching noise fed through a quiet driver (the thesis, section 2.4)."""

import argparse
import json
import math
import sys
from bisect import bisect_right
from dataclasses import dataclass, field
from pathlib import Path

from liberty.parser import LibertyParserError, parse_liberty
from liberty.types import EscapedString

from ... import benches, bisect, fit, immunity, measure
from ...cells import CELLS, cell as cell_definition, kit_grid, kit_header
from ...config import header_path, read_corners, read_packages
from ...liberty import library_value
from ...qa.report import run_record
from ...spice import Runner, SessionTask, SpiceError, stop_on_sigterm
from ..ssn import bench as ssn
from . import check as quiet_check, report as quiet_report
from .bench import (NS, PAD_SHARE, PF, RAILS, RECEIVER, SIDES, START, STEP, STEPS_PER_WIDTH, TAIL, Bench, QuietError,
                    base_deck, read_run, read_settings, step_text)

# Widths of the threshold table in the report
REPORT_WIDTHS = (0.5e-9, 1e-9, 2e-9, 5e-9, 10e-9, 20e-9)


# Searches

@dataclass(frozen=True)
class Level:
    """One full-swing pulse at one width."""
    width: float

    def process(self, full_swing):
        [flipped] = yield [full_swing]
        return flipped

    def pulse(self, probe, full_swing):
        return self.width, probe

    def where(self):
        return f"full swing at {self.width / NS:.4g} ns"


@dataclass(frozen=True)
class Threshold:
    """A full swing at one width, and where it flips, the height that first flips, searched down from it.
    None where the full swing holds."""
    width: float

    def process(self, full_swing):
        [flipped] = yield [full_swing]
        if not flipped:
            return None
        spread = max(immunity.SPAN * full_swing, immunity.SPAN_FLOOR)
        return (yield from bisect.guided(full_swing, full_swing, spread))

    def pulse(self, probe, full_swing):
        return self.width, probe

    def where(self):
        return f"threshold at {self.width / NS:.4g} ns"


@dataclass(frozen=True)
class Probe:
    width: float
    height: float
    flipped: bool
    node: float


@dataclass(frozen=True)
class Answer:
    value: object
    probes: tuple


@dataclass(frozen=True)
class Search:
    """One request run on the ngspice session of its bench. A failure names the run and ends only the
    curve it belongs to."""
    request: object
    side: str
    corner: object
    where: str

    def run(self, step):
        known, probes = {}, []

        def flipped(width, height):
            if (width, height) not in known:
                text, names = step_text(self.side, RAILS[self.side], self.corner, width, height)
                run = read_run(step(text, names), self.side, self.corner,
                               f"{self.where} {width / NS:.6g} ns {height:.6g} V")
                known[(width, height)] = run
                probes.append(Probe(width, height, run.flipped, run.node))
            return known[(width, height)].flipped

        try:
            searched = immunity.run_search(self.request, self.corner.vddio, flipped)
        except (QuietError, measure.MeasureError, immunity.ImmunityError) as error:
            raise SpiceError(f"{self.where}: {error}") from None
        return Answer(searched.value, tuple(probes))


# Curves

@dataclass
class Curve:
    side: str
    load: float
    floor: float
    widths: list
    amplitudes: list
    sampled: dict
    max_std: float
    reason: str
    runs: int
    full_swing: dict
    model: object = field(default=None, repr=False)

    def at(self, width):
        """The fit's threshold at a width from the floor to the widest, else None."""
        if self.model is None or not self.floor <= width <= immunity.WIDEST:
            return None
        mean, _ = self.model.predict([(width, self.load)])
        return float(mean[0])

    def immune(self):
        """{width: receiver pad level} of the full-swing pulses that did not flip, below the floor if any."""
        return {width: node for width, (flipped, node) in sorted(self.full_swing.items())
                if not flipped and (self.floor is None or width < self.floor)}


def _full_swing(answers, full_swing):
    return {probe.width: (probe.flipped, probe.node) for answer in answers for probe in answer.probes
            if probe.height == full_swing}


def curve(side, full_swing, load, immune_count):
    """Floor, sampling and fit of one threshold curve at one load, or its immune widths where no width
    flips. A generator: yields lists of requests and is sent an Answer for each."""
    answers = []
    [found] = yield [immunity.Floor(load, immunity.NARROWEST, immunity.WIDEST)]
    answers.append(found)
    if found.value is None:
        widths = immunity.geometric(immunity.NARROWEST, immunity.WIDEST, immune_count)
        answers += (yield [Level(width) for width in widths])
        return Curve(side, load, None, [], [], {}, None, "no width flips",
                     len({(probe.width, probe.height) for answer in answers for probe in answer.probes}),
                     _full_swing(answers, full_swing))

    floor = found.value
    sampler = fit.sample(immunity.geometric(floor, immunity.WIDEST, immunity.CANDIDATE_WIDTHS), [load],
                         batch=immunity.BATCH, least_loads=1)
    points = next(sampler)
    results = {}
    guide = immunity.Guide()
    while True:
        if points.model is None:
            # A full swing flips at the floor, so the chain starts below it and each point below the last
            guess = full_swing
            for point in sorted(points):
                [answer] = yield [immunity.Height(point[0], load, guess, max(immunity.SPAN * guess,
                                                                            immunity.SPAN_FLOOR))]
                results[point] = answer
                guess = answer.value.amplitude
        else:
            requests = guide.requests(list(points), points.model, {})
            results.update(zip(points, (yield requests)))
        answers += [results[point] for point in points]
        try:
            points = sampler.send([results[point].value.amplitude for point in points])
        except StopIteration as stop:
            sampled = stop.value
            break

    index = fit.index_widths(sampled.model, floor, immunity.WIDEST, [load], least_loads=1)
    rows = [row[0] for row in fit.table(sampled.model, index, [load])]
    runs = sum(len(answer.probes) for answer in answers)
    return Curve(side, load, floor, index, rows, {width: results[(width, load)].value for width, _ in sampled.points},
                 sampled.max_std, sampled.reason, runs, _full_swing(answers, full_swing), sampled.model)


def fixed_widths(widths):
    """Thresholds at fixed widths, no sampler: {width: Answer}, its value None where a full swing holds."""
    answers = yield [Threshold(width) for width in widths]
    return dict(zip(widths, answers))


# The receiver's own noise_immunity

@dataclass(frozen=True)
class ReceiverCurve:
    side: str
    load: float
    widths: list
    amplitudes: list


def _text(value):
    return value.value if isinstance(value, EscapedString) else str(value)


def _numbers(value, where):
    strings = value if isinstance(value, list) else [value]
    numbers = []
    for string in strings:
        for item in _text(string).replace("\\", " ").split(","):
            try:
                number = float(item.strip().strip('"'))
            except ValueError:
                raise QuietError(f"{where}: {item.strip()!r} is not a number") from None
            if not math.isfinite(number):
                raise QuietError(f"{where}: {item.strip()!r} is not a finite number")
            numbers.append(number)
    return numbers


def _one(group, key, where):
    values = group.get_attributes(key)
    if len(values) != 1:
        raise QuietError(f"{where}: {len(values)} {key} attributes, not one")
    return values[0]


def _named(groups, name):
    return [group for group in groups if group.args and _text(group.args[0]).strip('"') == name]


def receiver_curve(path, side, load, corner):
    """noise_immunity_SIDE of the receiver's pad-to-p2c arc at exactly load, in seconds and volts, from a
    Liberty file of ours: a whole library, or one cell group as liberty/ holds them, whose units are then
    those of the kit's header at the corner, in which our cells are written."""
    where = f"{path}"
    try:
        group = parse_liberty(Path(path).read_text())
    except OSError as error:
        raise QuietError(f"can't read {path}: {error.strerror}") from None
    except LibertyParserError as error:
        raise QuietError(f"{path}: {error}") from None
    if group.group_name == "library":
        load_unit = _one(group, "capacitive_load_unit", where)
        if not isinstance(load_unit, list) or len(load_unit) != 2:
            raise QuietError(f"{where}: capacitive_load_unit is {load_unit!r}")
        units = {"time_unit": _text(_one(group, "time_unit", where)).strip('"'),
                 "voltage_unit": _text(_one(group, "voltage_unit", where)).strip('"'),
                 "capacitive_load_unit": (_numbers(load_unit[0], where)[0], _text(load_unit[1]))}
        cells = _named(group.get_groups("cell"), RECEIVER)
    elif group.group_name == "cell":
        units = kit_header(str(header_path(corner)))
        cells = _named([group], RECEIVER)
    else:
        raise QuietError(f"{where}: the top group is {group.group_name}, not a library or a cell")
    if len(cells) != 1:
        raise QuietError(f"{where}: {len(cells)} cell groups named {RECEIVER}, not one")
    pins = _named(cells[0].get_groups("pin"), "p2c")
    if len(pins) != 1:
        raise QuietError(f"{where}: {RECEIVER} has {len(pins)} pins named p2c, not one")
    timings = [timing for timing in pins[0].get_groups("timing")
               if [_text(value).strip('"') for value in timing.get_attributes("related_pin")] == ["pad"]
               and timing.get_groups(f"noise_immunity_{side}")]
    name = f"noise_immunity_{side}"
    where = f"{where}: {RECEIVER} p2c from pad {name}"
    if len(timings) != 1 or len(timings[0].get_groups(name)) != 1:
        raise QuietError(f"{where}: not one table")
    table = timings[0].get_groups(name)[0]
    try:
        second = 1 / library_value(1.0, "time", units)
        farad = 1 / library_value(1.0, "capacitance", units)
        volt = 1 / library_value(1.0, "voltage", units)
    except ValueError as error:
        raise QuietError(f"{where}: {error}") from None
    widths = [value * second for value in _numbers(_one(table, "index_1", where), f"{where} index_1")]
    loads = [value * farad for value in _numbers(_one(table, "index_2", where), f"{where} index_2")]
    flat = [value * volt for value in _numbers(_one(table, "values", where), f"{where} values")]
    if len(flat) != len(widths) * len(loads) or not widths:
        raise QuietError(f"{where}: {len(flat)} values for {len(widths)} x {len(loads)} indices")
    column = [number for number, value in enumerate(loads) if math.isclose(value, load, rel_tol=1e-6)]
    if not column:
        raise QuietError(f"{where}: no column at {load / PF:.4g} pF (loads {', '.join(f'{value / PF:.4g}' for value in loads)} pF)")
    amplitudes = [flat[row * len(loads) + column[0]] for row in range(len(widths))]
    check_index(widths, amplitudes, where)
    return ReceiverCurve(side, load, widths, amplitudes)


def check_index(widths, values, where=""):
    if len(widths) < 2 or len(values) != len(widths):
        raise QuietError(f"{where}: {len(widths)} widths and {len(values)} values; a curve needs two or more of each")
    if any(later <= earlier for earlier, later in zip(widths, widths[1:])):
        raise QuietError(f"{where}: widths must rise")


def along(widths, values, width):
    """Linear interpolation in width, as a Liberty reader interpolates inside its index; None outside it."""
    check_index(widths, values)
    for end in (widths[0], widths[-1]):
        if math.isclose(width, end, rel_tol=1e-9):
            width = end
    if not widths[0] <= width <= widths[-1]:
        return None
    number = min(bisect_right(widths, width), len(widths) - 1) - 1
    share = (width - widths[number]) / (widths[number + 1] - widths[number])
    return values[number] + share * (values[number + 1] - values[number])


def needed_level(receiver, width, corner):
    """The level the receiver's pad must pass to flip at this width: its rest level plus its own low-side
    amplitude, or minus its high-side one. None where the width lies outside its table."""
    amplitude = along(receiver.widths, receiver.amplitudes, width)
    if amplitude is None:
        return None
    return amplitude if receiver.side == "low" else corner.vddio - amplitude


def smallest_load(corner):
    """The smallest load of the kit's index for the receiver's pad-to-p2c arc."""
    receiver = cell_definition(RECEIVER)
    _, loads = kit_grid(header_path(corner), RECEIVER, benches.receiving_arc(receiver))
    return min(loads)


# Flows

def _task_name(request):
    if isinstance(request, immunity.Floor):
        return "floor"
    return f"{type(request).__name__.lower()}_{request.width / NS:.6g}ns"


def sessions(process, bench, corner, netlist_text):
    """Pass a process's requests on as session tasks on its bench, and the answers back."""
    base = base_deck(bench, corner, netlist_text)

    def task(request):
        return SessionTask(f"{base.name}/{_task_name(request)}", base, Search(request, bench.side, corner, base.name))

    return (yield from immunity.relay(process, task))


def check_flow(low, high, corner, netlist_text, deck):
    """The bench's own figures at the check point and the deck written apart, side by side."""
    tasks = []
    for bench, request in ((low, Threshold(quiet_check.CHECK_WIDTH)), (high, Level(quiet_check.CHECK_WIDTH))):
        base = base_deck(bench, corner, netlist_text)
        tasks.append(SessionTask(f"{base.name}/{_task_name(request)}", base,
                                 Search(request, bench.side, corner, base.name)))
    threshold, level, values = yield [*tasks, deck]
    return {"threshold": threshold, "level": level, "values": values}


def curve_key(cell, package, side):
    return f"{cell}/{package}/{side}"


# Records

def _found(found):
    return {"amplitude": found.amplitude, "low": found.low, "high": found.high, "steps": found.steps}


def _immune(widths_nodes, receiver, corner):
    return [{"width": width, "node": node, "needed": needed_level(receiver, width, corner)}
            for width, node in widths_nodes.items()]


def curve_record(cell, package, side, found, receiver, corner):
    return {"cell": cell, "package": package, "side": side, "floor": found.floor, "widths": found.widths,
            "amplitudes": found.amplitudes, "max_std": found.max_std, "reason": found.reason, "runs": found.runs,
            "sampled": [{"width": width, **_found(value), "fit": found.at(width)}
                        for width, value in sorted(found.sampled.items())],
            "at": [{"width": width, "amplitude": found.at(width)} for width in REPORT_WIDTHS],
            "full_swing": [{"width": width, "flipped": flipped, "node": node}
                           for width, (flipped, node) in sorted(found.full_swing.items())],
            "immune": _immune(found.immune(), receiver, corner)}


def sample_record(cell, package, side, answers, receiver, corner):
    points, immune = [], {}
    for width, answer in sorted(answers.items()):
        [node] = [probe.node for probe in answer.probes if probe.height == corner.vddio]
        entry = {"width": width, "runs": len(answer.probes), "node": node}
        if answer.value is None:
            immune[width] = node
        else:
            entry.update(_found(answer.value))
        points.append(entry)
    return {"cell": cell, "package": package, "side": side, "points": points,
            "runs": sum(point["runs"] for point in points), "immune": _immune(immune, receiver, corner)}


def check_record(found, comparisons):
    threshold = found["threshold"].value
    [node] = [probe.node for probe in found["level"].probes]
    return {"cell": quiet_check.CHECK_CELL, "package": quiet_check.CHECK_PACKAGE, "width": quiet_check.CHECK_WIDTH,
            "threshold": None if threshold is None else _found(threshold), "high_node": node,
            "runs": len(found["threshold"].probes) + len(found["level"].probes),
            "deck": {name: found["values"][name] for name in quiet_check.CHECK_NAMES if name in found["values"]},
            "comparisons": [comparison.record() for comparison in comparisons]}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m aspen_bounce.studies.quiet",
                                     description="Run the quiet-driver feed-through curves and write their report.")
    parser.add_argument("--config", type=Path, default=Path("config/quiet.toml"))
    parser.add_argument("--ssn-config", type=Path, default=Path("config/ssn.toml"),
                        help="the switching-noise settings, for the board load")
    parser.add_argument("--packages", type=Path, default=Path("config/packages.toml"))
    parser.add_argument("--corners", type=Path, default=Path("config/corners.toml"))
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--sample", action="store_true", help="the CI sample instead of the whole set of curves")
    parser.add_argument("--netlist", type=Path, default=Path("netlist/sg13g2_io.sp"))
    parser.add_argument("--receiver-lib", type=Path, default=Path("liberty/typ/sg13g2_IOPadIn.lib"),
                        help="a Liberty file of ours holding the receiver's noise_immunity tables")
    parser.add_argument("--out", type=Path, default=Path("build/quiet"))
    parser.add_argument("--report", type=Path, default=Path("build/report"))
    parser.add_argument("--cache", type=Path, default=Path("build/cache"))
    parser.add_argument("--runs", type=Path, default=Path("build/run/quiet"))
    parser.add_argument("--workers", type=int, default=None)
    args = parser.parse_args(argv)

    try:
        corner = read_corners(args.corners, [args.corner])[args.corner]
        packages = read_packages(args.packages)
        full, sample = read_settings(args.config, packages, CELLS)
        board_load = ssn.read_settings(args.ssn_config, packages, CELLS)[0].board_load
        netlist_text = args.netlist.read_text()
        load = smallest_load(corner)
        receivers = {side: receiver_curve(args.receiver_lib, side, load, corner) for side in SIDES}
        check_package = packages[quiet_check.CHECK_PACKAGE]
        low = Bench(quiet_check.CHECK_CELL, check_package, "low", load, board_load)
        high = Bench(quiet_check.CHECK_CELL, check_package, "high", load, board_load)
        deck = quiet_check.check_deck(netlist_text, low, corner)
    except (ValueError, OSError) as error:
        print(f"quiet: {error}", file=sys.stderr)
        return 2
    study = sample if args.sample else full

    flows = {}
    for cell, package, side in study.curves:
        bench = Bench(cell, packages[package], side, load, board_load)
        process = (fixed_widths(list(study.widths)) if args.sample
                   else curve(side, corner.vddio, load, study.immune_widths))
        flows[curve_key(cell, package, side)] = sessions(process, bench, corner, netlist_text)
    flows["check"] = check_flow(low, high, corner, netlist_text, deck)

    stop_on_sigterm()
    runner = Runner(cache_dir=args.cache, run_dir=args.runs, workers=args.workers,
                    log=lambda text: print(text, file=sys.stderr))
    try:
        with runner:
            done, failed = runner.drive(flows, label="quiet", isolate=True)
    except KeyboardInterrupt:
        print("quiet: stopped; finished runs are cached", file=sys.stderr)
        return 130
    except (ValueError, SpiceError) as error:
        print(f"quiet: FAIL, can't run: {error}")
        return 1

    comparisons = []
    if "check" in done:
        found = done["check"]
        try:
            threshold = found["threshold"].value
            [node] = [probe.node for probe in found["level"].probes]
            comparisons = quiet_check.compare(None if threshold is None else threshold.amplitude, node,
                                              found["values"], corner, deck.name)
        except ValueError as error:
            failed["check"] = str(error)
            del done["check"]

    record = {"run": run_record(sys.argv[1:] if argv is None else argv, "python -m aspen_bounce.studies.quiet"),
              "corner": corner.name, "vdd": corner.vdd, "vddio": corner.vddio, "sample": args.sample, "receiver": RECEIVER,
              "receiver_lib": str(args.receiver_lib), "load_f": load,
              "bench": {"board_load_f": board_load, "start_s": START, "tail_s": TAIL, "step_s": STEP,
                        "steps_per_width": STEPS_PER_WIDTH, "pad_share": PAD_SHARE, "settled_share": measure.SETTLED,
                        "narrowest_s": immunity.NARROWEST, "widest_s": immunity.WIDEST,
                        "immune_widths": study.immune_widths, "sample_widths": list(study.widths)},
              "packages": {name: {"l_h": package.inductance, "c_f": package.capacitance, "r_ohm": package.resistance}
                           for name, package in packages.items()
                           if name in {package for _, package, _ in study.curves} | {quiet_check.CHECK_PACKAGE}},
              "receiver_curves": {side: {"widths": curve.widths, "amplitudes": curve.amplitudes}
                                  for side, curve in receivers.items()},
              "curves": [], "failed": {}}
    for cell, package, side in study.curves:
        key = curve_key(cell, package, side)
        if key not in done:
            record["failed"][key] = failed.get(key, "did not finish")
            continue
        make = sample_record if args.sample else curve_record
        record["curves"].append(make(cell, package, side, done[key], receivers[side], corner))
    if "check" in done:
        record["check"] = check_record(done["check"], comparisons)
    else:
        record["failed"]["check"] = failed.get("check", "did not finish")

    args.out.mkdir(parents=True, exist_ok=True)
    args.report.mkdir(parents=True, exist_ok=True)
    (args.out / f"quiet_{corner.name}.json").write_text(json.dumps(record, indent=1) + "\n")
    plots = quiet_report.plots(record, args.report)
    (args.report / "quiet.md").write_text(quiet_report.text(record, plots))

    for entry in record["curves"]:
        print(quiet_report.summary_line(entry))
    for comparison in comparisons:
        result = "pass" if comparison.passed else "FAIL on values"
        print(f"quiet check {comparison.name}: {result}, {comparison.study:.4f} V against {comparison.other:.4f} V "
              f"(bound {comparison.limit * 1e3:g} mV)")
    for key, error in record["failed"].items():
        print(f"quiet: FAIL, {key}: {error}")
    print(f"quiet: wrote {args.report / 'quiet.md'}")
    passed = not record["failed"] and comparisons and all(comparison.passed for comparison in comparisons)
    return 0 if passed else 1

