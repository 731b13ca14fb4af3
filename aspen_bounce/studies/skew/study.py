"""python -m aspen_bounce.studies.skew: two groups of drivers launched dT apart, against the thesis's chapter 3."""

import argparse
import json
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy

from ...cells import CELLS, cell as cell_definition
from ...config import Package, read_corners, read_packages
from ...qa.report import run_record
from ...spice import WAVES_FILE, Deck, Runner, SpiceError, render, stop_on_sigterm, subcircuits
from ..ssn import bench as ssn, checks as ssn_checks
from ..ssn.bench import NS, SsnError
from .equations import NotUnderdamped, network
from .equations import best_skew as equation_skew

KINDS = ("skewed", "idle", "whole")

# Two figures within this are one level when the pick looks for a flat floor
FLOOR_TOLERANCE = 0.5e-3
# A measured ring is named for the mode whose period it lies closest to, within this share
MODE_SHARE = 0.15
# Fine skews closer than this to a coarse one are taken as already run
SAME_SKEW = 1e-12
THESIS_RISE_TIME = 0.397e-9

WAVES = (("iovss", "v(iovss_d)"), ("iovdd", "v(iovdd_d)"), ("vdd", "v(vdd_d)"), ("vss", "v(vss_d)"),
         ("i_iovss", "i(liovss)"), ("i_vss", "i(lvss)"), ("board", "v(board_d1)"), ("board_late", "v(board_d2)"))


class SkewError(SsnError):
    pass


# Settings

@dataclass(frozen=True)
class SkewTiming:
    """Every run starts from the DC state with the outputs high, launches the first group at launch and
    ends tail after the latest launch of the sweep."""
    launch: float
    largest: float
    tail: float
    slew: float
    step: float
    sample: float

    @property
    def ramp(self):
        return self.slew / ssn.SLEW_SPAN

    @property
    def stop(self):
        return math.ceil(round((self.launch + self.largest + self.ramp + self.tail) / self.sample, 6)) * self.sample

    def edge(self, skew=0.0):
        """The time c2p of a group launched skew after the first crosses 50% between the die rails."""
        return self.launch + skew + self.ramp / 2


@dataclass(frozen=True)
class Sweep:
    packages: tuple
    skews: int
    fine: bool


@dataclass(frozen=True)
class SkewSettings:
    cell: str
    count: int
    fine_step: float
    timing: SkewTiming
    full: Sweep
    sample: Sweep

    def coarse(self, sweep):
        return [float(value) for value in numpy.linspace(0.0, self.timing.largest, sweep.skews)]


def _table(data, key, where):
    found = data.get(key)
    if not isinstance(found, dict):
        raise SkewError(f"{where}: no [{key}] table")
    return found


def _flag(data, key, where):
    value = data.get(key)
    if not isinstance(value, bool):
        raise SkewError(f"{where}: {key} must be true or false, not {value!r}")
    return value


def read_settings(path, packages, cells):
    """(ssn.Settings, SkewSettings) from config/ssn.toml; the skew bench takes its board load, package
    connections, decoupling, slew and steps from the switching-noise study."""
    where = str(path)
    settings = ssn.read_settings(path, packages, cells)[0]
    data = tomllib.loads(Path(path).read_text())
    skew = _table(data, "skew", where)
    inside = f"{where} [skew]"
    cell = skew.get("cell")
    if not isinstance(cell, str) or cell not in cells:
        raise SkewError(f"{inside}: cell {cell!r} is not among {', '.join(sorted(cells))}")
    count = ssn._positive(skew, "count", inside, whole=True)
    if count % 2:
        raise SkewError(f"{inside}: count {count} must be even, since the drivers form two equal groups")
    timing = settings.timing
    skew_timing = SkewTiming(*(ssn._positive(skew, key, inside, NS) for key in ("launch_ns", "largest_ns", "tail_ns")),
                             timing.slew, timing.step, timing.sample)
    sample = _table(skew, "sample", inside)
    sweeps = []
    for table, name in ((skew, inside), (sample, f"{inside} sample")):
        skews = ssn._positive(table, "skews", name, whole=True)
        if skews < 3:
            raise SkewError(f"{name}: skews {skews} is too few; a best skew needs at least 3")
        sweeps.append(Sweep(ssn._names(table, "packages", name, packages), skews, _flag(table, "fine", name)))
    found = SkewSettings(cell, count, ssn._positive(skew, "fine_step_ns", inside, NS), skew_timing, *sweeps)
    if found.fine_step >= found.timing.largest:
        raise SkewError(f"{inside}: fine_step_ns must be finer than largest_ns")
    return settings, found


# Bench

@dataclass(frozen=True)
class SkewBench:
    """count drivers as two groups of count/2, the second launched skew after the first (skewed) or held
    high (idle), or as one group instance of count (whole)."""
    cell: str
    package: Package
    count: int
    settings: ssn.Settings
    timing: SkewTiming
    kind: str = "skewed"
    skew: float = 0.0

    def __post_init__(self):
        if self.kind not in KINDS:
            raise SkewError(f"bench kind {self.kind!r} is not one of {', '.join(KINDS)}")
        if self.count < 2 or self.count % 2:
            raise SkewError(f"{self.count!r} drivers can't form two equal groups")
        if not math.isfinite(self.skew) or not 0 <= self.skew <= self.timing.largest * (1 + 1e-9):
            raise SkewError(f"skew {self.skew!r} lies outside 0 to {self.timing.largest:.4g} s")

    @property
    def label(self):
        form = {"skewed": f"skew_{self.skew / NS:.4g}ns", "idle": "second_idle", "whole": "one_instance"}[self.kind]
        return f"{self.cell}/{self.package.name}/n{self.count}/{form}"

    @property
    def waves(self):
        return WAVES if self.kind != "whole" else WAVES[:-1]


def _falling(start, ramp):
    return f"0 1 {ssn._number(start)} 1 {ssn._number(start + ramp)} 0"


def deck(bench, corner, group_text, ac=None):
    """The bench's deck; with ac the first group is held low, the second high, and a 1 A probe drives die
    iovss, as in the switching-noise bench's small-signal run."""
    timing = bench.timing
    first = bench.count if bench.kind == "whole" else bench.count // 2
    group = ssn.Bench(bench.cell, bench.package, first, bench.settings)
    context = {}
    if bench.kind != "whole":
        path = ssn.drivers(group)[0]
        nodes = ssn._nodes(cell_definition(bench.cell), "d2")
        if bench.kind == "skewed":
            points = _falling(timing.launch + bench.skew, timing.ramp)
            launch = f"launched {ssn._number(bench.skew)} s later"
        else:
            points, launch = f"0 1 {ssn._number(timing.stop)} 1", "held high"
        context["late"] = dict(path, name="d2", count=first, launch=launch, share_points=points,
                               nodes=["c2p_d2" if node == "c2p" else node for node in nodes])
    waves = bench.waves
    text = render("ssn.sp.j2", cell=bench.cell, count=first, package=bench.package, corner=corner,
                  loaded=True, ac=ac, ideal=False, quiet=None, share_points=_falling(timing.launch, timing.ramp),
                  subcircuits=subcircuits(group_text, [bench.cell]), supplies=ssn.supplies(group),
                  drivers=ssn.drivers(group), decoupling=ssn.decoupling(bench.settings),
                  rise_start=0, rise_end=0, fall_start=0, fall_end=0,
                  sample=ssn._number(timing.sample), stop=ssn._number(timing.stop), step=ssn._number(timing.step),
                  waves_file=WAVES_FILE, waves=[expression for _, expression in waves], **context)
    name = f"skew/{corner.name}/{bench.label}"
    if ac:
        return Deck(f"{name}/ac", text, ["peak_frequency", "peak_impedance"], ("impedance",))
    return Deck(name, text, [], tuple(wave for wave, _ in waves))


# Checks and measures of one run

def check_run(values, bench, corner, where):
    """Rest levels at the launch, the boards at their final level at the end, and the core rails' spread
    over the whole run. Returns (the spread, the largest share of its swing that a rail is off rest at the
    end), the second reported and not bounded as in the switching-noise study."""
    missing = [name for name in ("time", "iovss", "iovdd", "vss", "vdd", "board") if name not in values]
    missing += ["board_late"] if bench.kind != "whole" and "board_late" not in values else []
    if missing:
        raise SkewError(f"{where}: the run gives no {', '.join(missing)} wave")
    timing = bench.timing
    times = values["time"]
    if times[-1] < timing.stop * (1 - 1e-6):
        raise SkewError(f"{where}: the run ends at {times[-1]:.4g} s, before {timing.stop:.4g} s")
    rails = (("iovss", 0.0, corner.vddio), ("iovdd", corner.vddio, corner.vddio), ("vss", 0.0, corner.vdd),
             ("vdd", corner.vdd, corner.vdd))
    for name, rest, swing in rails:
        found = ssn._at(times, values[name], timing.launch)
        if abs(found - rest) > ssn.SETTLE_SHARE * swing:
            raise SkewError(f"{where}: die {name} at {found:.4g} V at the launch, more than "
                            f"{ssn.SETTLE_SHARE:.0%} of {swing:g} V off its rest {rest:g} V")
    boards = [("board", corner.vddio, 0.0)]
    if bench.kind != "whole":
        boards.append(("board_late", corner.vddio, corner.vddio if bench.kind == "idle" else 0.0))
    for name, before, after in boards:
        for moment, level in ((timing.launch, before), (timing.stop, after)):
            found = ssn._at(times, values[name], moment)
            if abs(found - level) > ssn.SETTLE_SHARE * corner.vddio:
                raise SkewError(f"{where}: {name} at {found:.4g} V at {moment / NS:.4g} ns, not within "
                                f"{ssn.SETTLE_SHARE:.0%} of {level:g} V")
    spread = max(abs(high - low - corner.vdd) for high, low in zip(values["vdd"], values["vss"]))
    if spread > ssn.CORE_SHARE * corner.vdd:
        raise SkewError(f"{where}: die vdd minus vss moves by {spread * 1e3:.4g} mV, more than "
                        f"{ssn.CORE_SHARE:.0%} of vdd")
    end = max(abs(ssn._at(times, values[name], timing.stop) - rest) / swing for name, rest, swing in rails)
    return spread, end


def sweep_figures(values, bench, where):
    """The sweep's figure (peak iovss bounce from the second group's launch onward) and the whole run's
    peak from the first group's launch, each with its time from the first group's launch."""
    timing, times, bounce = bench.timing, values["time"], values["iovss"]
    try:
        after, after_time = ssn.peak(times, bounce, timing.edge(bench.skew), timing.stop)
        whole, whole_time = ssn.peak(times, bounce, timing.edge(), timing.stop)
    except (SsnError, KeyError) as error:
        raise SkewError(f"{where}: {error}") from None
    return {"after_launch": after, "after_launch_time": after_time - timing.edge(),
            "whole": whole, "whole_time": whole_time - timing.edge()}


def rise_to_peak(times, current, peak_value, peak_time, start):
    """The plain time from the current's last rise through 10% of its peak to the peak."""
    low = ssn.rising_crossings(times, current, ssn.LOW_SHARE * peak_value, start, peak_time)
    if not low:
        raise SkewError(f"the current does not rise through {ssn.LOW_SHARE:.0%} of its peak before it")
    return peak_time - low[-1]


def group_figures(values, timing, where, modes):
    """What one group shows with the other idle: T of the return current It, its plain 10%-to-peak time,
    the bounce's free ring read against modes (ssn.Modes), and the time from the bounce peak to the deepest
    trough after it."""
    times, bounce = values["time"], values["iovss"]
    start, stop = timing.edge(), timing.stop
    try:
        returned = [ground + core for ground, core in zip(values["i_iovss"], values["i_vss"])]
        current, current_time = ssn.peak(times, returned, start, stop)
        height, height_time = ssn.peak(times, bounce, start, stop)
        if current <= 0 or height <= 0:
            raise SkewError("the bounce or the return current is not positive")
        after = ssn._window(times, height_time, stop)
        deepest = min(after, key=lambda index: (bounce[index], index))
        return {"bounce": height, "bounce_time": height_time - start, "current": current,
                "rise_time": ssn.rise_time(times, returned, current, start, stop),
                "rise_to_peak": rise_to_peak(times, returned, current, current_time, start),
                "period": ring_period(times, bounce, ssn.free_start(times, returned, current, current_time, stop),
                                      modes, height),
                "trough": bounce[deepest], "peak_to_trough": times[deepest] - height_time}
    except (SsnError, KeyError) as error:
        raise SkewError(f"{where}: {error}") from None


def ring_period(times, bounce, start, modes, height):
    """The group's ringing period, which chapter 3's prediction needs, so a run without a free ring fails."""
    ring = ssn.ring_period(times, bounce, start, modes.slowest, ssn.RING_FLOOR * height)
    if ring.period is None:
        raise SkewError(f"the group shows no free ring: {ring.reason}")
    return ring.period


def name_mode(period, ac_period, quasi_period):
    """(mode, {mode: relative difference}) for a measured ring: the mode whose period lies closest to it,
    within MODE_SHARE, or "neither". quasi_period is None for a set that is not underdamped."""
    if not all(isinstance(value, (int, float)) and math.isfinite(value) and value > 0 for value in (period, ac_period)):
        raise SkewError(f"a ring period of {period!r} s against an impedance peak at {ac_period!r} s can't be named")
    candidates = {"die node's mode": ac_period}
    if quasi_period is not None:
        candidates["package LC mode"] = quasi_period
    differences = {mode: period / reference - 1 for mode, reference in candidates.items()}
    near = [(abs(difference), mode) for mode, difference in differences.items() if abs(difference) <= MODE_SHARE]
    return (min(near)[1] if near else "neither"), differences


def bench_checks(skewed, whole, idle, timing):
    """The bench against its references: at dT = 0 its bounce against one instance of all the drivers, and at
    the largest dT the first group's bounce before the second launches against the run with the second idle,
    in the same window. skewed maps dT to the run's values."""
    if 0.0 not in skewed or timing.largest not in skewed:
        raise SkewError("the sweep holds no run at dT = 0 or at the largest dT, where the bench is checked")
    together = ssn.peak(skewed[0.0]["time"], skewed[0.0]["iovss"], timing.edge(), timing.stop)[0]
    reference = ssn.peak(whole["time"], whole["iovss"], timing.edge(), timing.stop)[0]
    late = skewed[timing.largest]
    window = (timing.edge(), timing.edge(timing.largest))
    first = ssn.peak(late["time"], late["iovss"], *window)[0]
    alone = ssn.peak(idle["time"], idle["iovss"], *window)[0]
    return [ssn_checks.Comparison("bounce at dT = 0 against one instance of all drivers", together, reference,
                                  ssn_checks.GROUP_SHARE, "V"),
            ssn_checks.Comparison("first group's bounce at the largest dT against the second idle", first, alone,
                                  ssn_checks.GROUP_SHARE, "V")]


# Best skew

@dataclass(frozen=True)
class Pick:
    """The sweep's best skew: a minimum at low (= high), a flat floor from low to high, or none (the
    figure never falls below its first point). at_end marks a minimum or floor that reaches the last dT."""
    kind: str
    low: float
    high: float
    value: float
    at_end: bool = False

    def distance(self, skew):
        return max(self.low - skew, skew - self.high, 0.0)

    def text(self):
        if self.kind == "none":
            return f"no minimum (never below {self.value * 1e3:.1f} mV at dT = {self.low / NS:.3g} ns)"
        end = ", at the end of the range" if self.at_end else ""
        if self.kind == "floor":
            return (f"flat floor of {self.value * 1e3:.1f} mV from {self.low / NS:.3g} to {self.high / NS:.3g} ns"
                    f"{end}")
        return f"minimum of {self.value * 1e3:.1f} mV at {self.low / NS:.3g} ns{end}"

    def record(self):
        return {"kind": self.kind, "low_s": self.low, "high_s": self.high, "value": self.value,
                "at_end": self.at_end, "text": self.text()}


def pick_best_skew(points, tolerance=FLOOR_TOLERANCE):
    """The best skew of a sweep of (dT, value) in rising dT. Values within tolerance of one another count as
    one level, so a contiguous run of two or more points within tolerance of the lowest is a floor."""
    if len(points) < 3:
        raise SkewError(f"{len(points)} point(s) are too few for a best skew; at least 3 are needed")
    for point in points:
        if (len(point) != 2 or not all(isinstance(value, (int, float)) and not isinstance(value, bool)
                                       and math.isfinite(value) for value in point)):
            raise SkewError(f"sweep point {point!r} is not a finite (dT, value)")
    skews = [skew for skew, _ in points]
    values = [value for _, value in points]
    if any(later <= earlier for earlier, later in zip(skews, skews[1:])):
        raise SkewError("the sweep's dT must rise from point to point, without repeats")

    lowest = min(values)
    if lowest >= values[0] - tolerance:
        return Pick("none", skews[0], skews[0], values[0])
    centre = values.index(lowest)
    first = last = centre
    while first > 0 and values[first - 1] <= lowest + tolerance:
        first -= 1
    while last < len(values) - 1 and values[last + 1] <= lowest + tolerance:
        last += 1
    kind = "floor" if last > first else "minimum"
    return Pick(kind, skews[first], skews[last], lowest, last == len(values) - 1)


def fine_skews(coarse, pick, step, largest):
    """Multiples of step within one coarse step either side of the pick, inside the range and not run yet."""
    spacing = coarse[1] - coarse[0]
    low, high = max(pick.low - spacing, 0.0), min(pick.high + spacing, largest)
    found = []
    for index in range(math.ceil(low / step - 1e-6), math.floor(high / step + 1e-6) + 1):
        skew = round(index * step / 1e-12) * 1e-12
        if low - SAME_SKEW <= skew <= high + SAME_SKEW and all(abs(skew - done) > SAME_SKEW for done in coarse):
            found.append(skew)
    return found


# Runs

PREDICTIONS = (("package", "dT_s from T and T_d' of the set's L and C"),
               ("ring", "dT_s from T and the measured ring"),
               ("trough", "peak-to-trough time"))


def _figures_of(bench, values, corner, where):
    spread, end = check_run(values, bench, corner, where)
    return {"skew": bench.skew, "core_spread": spread, "end_offset": end} | sweep_figures(values, bench, where)


def run_sets(runner, skew_settings, sweep, settings, corner, packages, group_text):
    """{package: set record} for every set of the sweep: the coarse skews and the references first, then the
    fine skews around each set's coarse best skew."""
    timing = skew_settings.timing
    coarse = skew_settings.coarse(sweep)

    def bench(package, kind, skew=0.0):
        return SkewBench(skew_settings.cell, packages[package], skew_settings.count, settings, timing, kind, skew)

    plan = []
    for package in sweep.packages:
        plan += [(package, bench(package, "skewed", skew), False) for skew in coarse]
        plan += [(package, bench(package, "idle"), False), (package, bench(package, "whole"), False),
                 (package, bench(package, "idle"), True)]
    decks = [deck(each, corner, group_text, ac=ssn.AC_SWEEP if small else None) for _, each, small in plan]
    results = runner.run(decks, label="skew")

    found = {package: {"runs": {}} for package in sweep.packages}
    for (package, each, small), each_deck, values in zip(plan, decks, results):
        entry = found[package]
        if small:
            try:
                entry["ac_peaks"] = ssn.impedance_peaks(values, each_deck.name)
            except SsnError as error:
                raise SkewError(str(error)) from None
            entry["ac_period"] = 1 / values["peak_frequency"]
        elif each.kind == "skewed":
            entry["runs"][each.skew] = (values, _figures_of(each, values, corner, each_deck.name))
        else:
            spread, end = check_run(values, each, corner, each_deck.name)
            entry[each.kind] = values
            entry[f"{each.kind}_rails"] = {"core_spread": spread, "end_offset": end}

    if sweep.fine:
        more = []
        for package, entry in found.items():
            runs = sorted(entry["runs"].items())
            pick = pick_best_skew([(skew, figures["after_launch"]) for skew, (_, figures) in runs])
            more += [(package, bench(package, "skewed", skew))
                     for skew in fine_skews(coarse, pick, skew_settings.fine_step, timing.largest)]
        decks = [deck(each, corner, group_text) for _, each in more]
        for (package, each), each_deck, values in zip(more, decks, runner.run(decks, label="skew fine steps")):
            found[package]["runs"][each.skew] = (values, _figures_of(each, values, corner, each_deck.name))

    return {package: set_record(entry, packages[package], timing, corner, skew_settings)
            for package, entry in found.items()}


def set_record(entry, package, timing, corner, skew_settings):
    runs = dict(sorted(entry["runs"].items()))
    points = [figures for _, figures in runs.values()]
    where = f"skew/{corner.name}/{skew_settings.cell}/{package.name}"
    chapter = network(package)
    try:
        quasi = chapter.quasi_period
    except NotUnderdamped:
        quasi = None
    group = group_figures(entry["idle"], timing, f"{where}/second_idle", ssn.Modes(entry["ac_peaks"], quasi))
    mode, differences = name_mode(group["period"], entry["ac_period"], quasi)
    group |= {"ac_period": entry["ac_period"], "mode": mode, "mode_differences": differences}
    predictions = {"package": None if quasi is None else chapter.best_skew(group["rise_time"]),
                   "ring": equation_skew(group["rise_time"], group["period"]),
                   "trough": group["peak_to_trough"]}
    pick = pick_best_skew([(figures["skew"], figures["after_launch"]) for figures in points])
    whole_pick = pick_best_skew([(figures["skew"], figures["whole"]) for figures in points])
    distances = {name: pick.distance(value) for name, value in predictions.items() if value is not None}
    checks = bench_checks({skew: values for skew, (values, _) in runs.items()}, entry["whole"], entry["idle"], timing)
    rails = [(figures["core_spread"], figures["end_offset"]) for figures in points]
    rails += [(entry[name]["core_spread"], entry[name]["end_offset"]) for name in ("idle_rails", "whole_rails")]
    return {"package": {"l_h": package.inductance, "c_f": package.capacitance, "r_ohm": package.resistance},
            "points": points, "pick": pick.record(), "whole_pick": whole_pick.record(),
            "floor": group["bounce"], "group": group, "predictions": predictions,
            "nearest": min(distances, key=lambda name: (distances[name], name)), "distances": distances,
            "checks": [check.record() for check in checks],
            "core_spread": max(spread for spread, _ in rails), "end_offset": max(end for _, end in rails)}


# Chapter 3 table

def chapter3_rows(packages, names, sets):
    """One row a set: R, L, C, the discriminant, T_d', T_d and dT_s at the set's measured T (where the set
    was run) and at the thesis's T."""
    rows = []
    for name in names:
        chapter = network(packages[name])
        row = {"name": name, "r_ohm": chapter.resistance, "l_h": chapter.inductance, "c_f": chapter.capacitance,
               "discriminant": chapter.discriminant, "quasi_period": None, "noise_period": None,
               "measured_rise_time": sets[name]["group"]["rise_time"] if name in sets else None,
               "at_measured": None, "at_thesis": None}
        try:
            row["quasi_period"], row["noise_period"] = chapter.quasi_period, chapter.noise_period
            row["at_thesis"] = chapter.best_skew(THESIS_RISE_TIME)
            if row["measured_rise_time"] is not None:
                row["at_measured"] = chapter.best_skew(row["measured_rise_time"])
        except NotUnderdamped:
            pass
        rows.append(row)
    return rows


def _nano(value, missing="not underdamped"):
    return missing if value is None else f"{value * 1e9:.4f}"


def chapter3_lines(rows):
    lines = ["| set | R (mOhm) | L (nH) | C (pF) | R^2 - 4L/C (Ohm^2) | T_d' (ns) | T_d (ns) | measured T (ns) | "
             "dT_s at measured T (ns) | dT_s at T = 0.397 ns (ns) |", "|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        measured = "not run" if row["measured_rise_time"] is None else _nano(row["measured_rise_time"])
        at_measured = ("not run" if row["measured_rise_time"] is None
                       else _nano(row["at_measured"]))
        lines.append(f"| {row['name']} | {row['r_ohm'] * 1e3:g} | {row['l_h'] * 1e9:g} | {row['c_f'] * 1e12:g} | "
                     f"{row['discriminant']:.4g} | {_nano(row['quasi_period'])} | {_nano(row['noise_period'])} | "
                     f"{measured} | {at_measured} | {_nano(row['at_thesis'])} |")
    return lines


# Report

def _milli(value):
    return f"{value * 1e3:.1f}"


def _time(value):
    return f"{value * 1e9:.3f}"


def _plots(record, report_dir, corner):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    paths = []
    styles = {"package": ":", "ring": "--", "trough": "-."}
    for name, found in record["sets"].items():
        skews = [point["skew"] * 1e9 for point in found["points"]]
        figure, axis = plt.subplots(figsize=(7.0, 4.2))
        axis.plot(skews, [point["after_launch"] * 1e3 for point in found["points"]], "o-", markersize=3,
                  label="peak from the second group's launch")
        axis.plot(skews, [point["whole"] * 1e3 for point in found["points"]], "s-", markersize=3,
                  label="peak over the whole run")
        axis.axhline(found["floor"] * 1e3, color="grey", linewidth=0.8, label="one group's own peak")
        for key, text in PREDICTIONS:
            value = found["predictions"][key]
            if value is not None:
                axis.axvline(value * 1e9, color="black", linestyle=styles[key], linewidth=1.0,
                             label=f"{text} ({value * 1e9:.2f} ns)")
        pick = found["pick"]
        axis.axvspan(pick["low_s"] * 1e9 - 0.02, pick["high_s"] * 1e9 + 0.02, color="tab:green", alpha=0.25,
                     label="simulated best skew")
        axis.set_xlabel("skew dT of the second group (ns)")
        axis.set_ylabel("iovss bounce (mV)")
        axis.set_title(f"{record['cell']}, {record['count']} as two groups, {name} at {corner.name}")
        axis.legend(fontsize="x-small")
        figure.tight_layout()
        path = Path(report_dir) / f"skew_{name}_{corner.name}.png"
        figure.savefig(path, dpi=100)
        plt.close(figure)
        paths.append(path)
    return paths


def _span(values):
    low, high = min(values) / NS, max(values) / NS
    return f"{low:.2f} ns" if round(low, 2) == round(high, 2) else f"{low:.2f} to {high:.2f} ns"


def tracking_text(record):
    """Which figure lies nearest to the simulated best skew, in words."""
    titles = dict(PREDICTIONS)
    sets = record["sets"]
    nearest = {}
    for name, found in sets.items():
        nearest.setdefault(found["nearest"], []).append(name)
    sentences = []
    for key, names in nearest.items():
        where = "every set" if len(names) == len(sets) > 1 else " and ".join(names)
        sentences.append(f"In {where} the {titles[key]} lies nearest to the simulated best skew "
                         f"({_span([sets[name]['distances'][key] for name in names])} from it).")
    package = [found["distances"]["package"] for found in sets.values() if "package" in found["distances"]]
    if package and "package" not in nearest:
        sentences.append(f"The {titles['package']} lies {_span(package)} from it.")
    return " ".join(sentences)


def report_text(record, plots):
    run, bench = record["run"], record["bench"]
    lines = ["<!-- Generated by python -m aspen_bounce.studies.skew (aspen_bounce/studies/skew/study.py). -->",
             f"# Skewing two groups of output drivers at {record['corner']}", "",
             f"Run: `{run['command']}` at commit {run['commit']}, {run['date']}.", "",
             f"{record['count']} {record['cell']} drivers share the die rails of the switching-noise bench as two "
             f"group instances of {record['count'] // 2}, each with its own c2p source on the die rails and its "
             "own scaled signal path and board load. The second group is launched dT after the first on the "
             "falling output edge. Every run starts from the DC state with the outputs high, so only this edge "
             "happens in it. The sweep's figure is the peak iovss bounce from the second group's c2p 50% point "
             "to the end of the run. The peak over the whole run, from the first group's launch, is kept as a "
             "second curve. Every run held die vdd minus vss "
             "within 10% of vdd and had its rails within 2% of their swing at the launch and its boards at "
             "their final level at the end.", "",
             "| setting | value |", "|---|---|",
             f"| board load a pad | {bench['board_load_f'] * 1e12:g} pF |",
             f"| core decoupling between die vdd and vss | {bench['decoupling_f'] * 1e9:g} nF in series with "
             f"{bench['decoupling_ohm']:g} Ohm |",
             f"| first launch | {bench['launch_s'] * 1e9:g} ns, c2p {bench['slew_s'] * 1e9:g} ns 10-90% |",
             f"| transient | {bench['stop_s'] * 1e9:g} ns ({bench['tail_s'] * 1e9:g} ns after the latest launch), "
             f"step at most {bench['step_s'] * 1e12:g} ps, waves on a {bench['sample_s'] * 1e12:g} ps grid |",
             f"| dT | {bench['skews']} values from 0 to {bench['largest_s'] * 1e9:g} ns"
             + (f", then {bench['fine_step_s'] * 1e9:g} ns multiples within one step either side of the best "
                "skew" if bench["fine"] else "") + " |",
             f"| largest rail offset at the end of a run (reported, not bounded) | "
             f"{max(found['end_offset'] for found in record['sets'].values()):.1%} of its swing |", ""]

    lines += ["## Equations 3.2 to 3.5", "",
              "For a series R and L with C the current rings when R^2 - 4L/C < 0 (equation 3.2), with the "
              "quasi-period T_d' = 2 pi sqrt(LC / (1 - R^2 C / 4L)) (equation 3.3). The bounce is the current's "
              "derivative, so its quasi-period is T_d = T_d'/2 (equation 3.4), and the best skew is "
              "dT_s = (T + T_d'/2)/2 for a current rise time T (equation 3.5). The thesis's own network gives "
              "dT_s = 0.78 T at T = 0.397 ns. The measured T is that of one group below.", ""]
    lines += chapter3_lines(record["chapter3"])

    lines += ["", "## Best skew", "",
              "The simulated best skew is the lowest point of the sweep's figure. Points within "
              f"{FLOOR_TOLERANCE * 1e3:g} mV of the lowest that adjoin it form a flat floor, which is given as a "
              "range. Beside it are three figures measured on one group with the other held high: dT_s from "
              "the group's T and T_d' of the set's own L and C, dT_s from T with the measured ring period in "
              "place of T_d', and the time from the group's bounce peak to its deepest trough. Equation 3.5 "
              "assumes that the bounce rings in one package LC mode, which our bench need not do, so this is a "
              "comparison without a pass mark.", "",
              "| set | simulated best skew | dT_s from T and T_d' (ns) | dT_s from T and the ring (ns) | "
              "peak-to-trough (ns) | nearest |", "|---|---|---|---|---|---|"]
    titles = dict(PREDICTIONS)
    for name, found in record["sets"].items():
        predictions = found["predictions"]
        package = "not underdamped" if predictions["package"] is None else _time(predictions["package"])
        lines.append(f"| {name} | {found['pick']['text']} | {package} | {_time(predictions['ring'])} "
                     f"({found['group']['mode']}) | {_time(predictions['trough'])} | {titles[found['nearest']]} |")
    lines += ["", tracking_text(record)]

    lines += ["", "## One group with the other idle", "",
              "T is the 10% to 90% rise of the return current It (iovss and vss connections) over 0.8, the "
              "switching-noise study's figure, and the plain time from its last rise through 10% to its peak is "
              "given beside it. The ring period is read from the bounce's free ring once It has fallen back to "
              "half its peak. A ring within "
              f"{MODE_SHARE:.0%} of the period of the impedance peak at die iovss (a small-signal run of the same "
              "bench, first group low, second high) is named the die node's mode, one within "
              f"{MODE_SHARE:.0%} of T_d' the package LC mode, the closer one where both are, and neither "
              "otherwise. The trough is the lowest iovss after the bounce peak, to the end of the run.", "",
              "| set | bounce (mV) | It (mA) | T (ns) | 10% to peak (ns) | ring (ns) | impedance peak (ns) | "
              "T_d' (ns) | mode | trough (mV) | peak-to-trough (ns) |", "|---|---|---|---|---|---|---|---|---|---|---|"]
    for name, found in record["sets"].items():
        group = found["group"]
        quasi = next(row["quasi_period"] for row in record["chapter3"] if row["name"] == name)
        lines.append(f"| {name} | {_milli(group['bounce'])} | {_milli(group['current'])} | "
                     f"{_time(group['rise_time'])} | {_time(group['rise_to_peak'])} | {_time(group['period'])} | "
                     f"{_time(group['ac_period'])} | {_nano(quasi)} | {group['mode']} | {_milli(group['trough'])} | "
                     f"{_time(group['peak_to_trough'])} |")

    lines += ["", "## Peak over the whole run", "",
              "The floor is the peak of the run with the second group idle. Once the second group launches "
              "after the first group's peak, the whole run's peak is that peak and sits on the floor, so its "
              "lowest dT is a tie that says nothing about the best skew. A second edge that lands shortly "
              "before the first group's peak can lower that peak a little, and the curve then dips below the "
              "floor.", "",
              "| set | floor (mV) | whole-run peak | lowest against the floor |", "|---|---|---|---|"]
    for name, found in record["sets"].items():
        lowest = min(found["points"], key=lambda point: (point["whole"], point["skew"]))
        lines.append(f"| {name} | {_milli(found['floor'])} | {found['whole_pick']['text']} | "
                     f"{lowest['whole'] / found['floor'] - 1:+.1%} at {lowest['skew'] / NS:.3g} ns |")

    lines += ["", "## Bench checks", "",
              "At dT = 0 the two groups are held against one group instance of all the drivers, and at the "
              "largest dT the first group's peak before the second launches against the run with the second "
              "group idle, over the same window.", "",
              "| set | check | skew bench (mV) | reference (mV) | difference | bound |", "|---|---|---|---|---|---|"]
    for name, found in record["sets"].items():
        for check in found["checks"]:
            lines.append(f"| {name} | {check['name']} | {check['study'] * 1e3:.2f} | {check['other'] * 1e3:.2f} | "
                         f"{check['error']:+.2%} | {check['limit']:.0%} |")

    lines += ["", "## Sweeps", ""]
    for name, found in record["sets"].items():
        lines += [f"{name}:", "", "| dT (ns) | peak from the second launch (mV) | whole-run peak (mV) |",
                  "|---|---|---|"]
        lines += [f"| {point['skew'] * 1e9:.3f} | {_milli(point['after_launch'])} | {_milli(point['whole'])} |"
                  for point in found["points"]]
        lines.append("")
    lines += ["Plots: " + ", ".join(path.name for path in plots) + "."]
    return "\n".join(lines) + "\n"


def sweep_record(sets, skew_settings, sweep, settings, corner, chapter3, run):
    timing = skew_settings.timing
    return {"run": run, "corner": corner.name, "cell": skew_settings.cell, "count": skew_settings.count,
            "bench": {"board_load_f": settings.board_load, "decoupling_f": settings.decoupling_capacitance,
                      "decoupling_ohm": settings.decoupling_resistance, "launch_s": timing.launch,
                      "largest_s": timing.largest, "tail_s": timing.tail, "stop_s": timing.stop,
                      "step_s": timing.step, "sample_s": timing.sample, "slew_s": timing.slew,
                      "skews": sweep.skews, "fine": sweep.fine, "fine_step_s": skew_settings.fine_step},
            "chapter3": chapter3, "sets": sets}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m aspen_bounce.studies.skew",
                                     description="Run the skew sweep and write its report.")
    parser.add_argument("--config", type=Path, default=Path("config/ssn.toml"))
    parser.add_argument("--packages", type=Path, default=Path("config/packages.toml"))
    parser.add_argument("--corners", type=Path, default=Path("config/corners.toml"))
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--sample", action="store_true", help="the CI sample instead of the full sweep")
    parser.add_argument("--netlist", type=Path, default=Path("netlist/sg13g2_io.sp"),
                        help="the plain netlist; the skew bench runs the group form only")
    parser.add_argument("--group-netlist", type=Path, default=Path("netlist/sg13g2_io_group.sp"))
    parser.add_argument("--out", type=Path, default=Path("build/skew"))
    parser.add_argument("--report", type=Path, default=Path("build/report"))
    parser.add_argument("--cache", type=Path, default=Path("build/cache"))
    parser.add_argument("--runs", type=Path, default=Path("build/run/skew"))
    parser.add_argument("--workers", type=int, default=None)
    args = parser.parse_args(argv)

    try:
        corner = read_corners(args.corners, [args.corner])[args.corner]
        packages = read_packages(args.packages)
        settings, skew_settings = read_settings(args.config, packages, CELLS)
        group_text = args.group_netlist.read_text()
    except (ValueError, OSError) as error:
        print(f"skew: {error}", file=sys.stderr)
        return 2
    sweep = skew_settings.sample if args.sample else skew_settings.full

    names = list(dict.fromkeys([*skew_settings.full.packages, *sweep.packages]))
    for line in chapter3_lines(chapter3_rows(packages, names, {})):
        print(f"skew chapter 3 {line}")

    stop_on_sigterm()
    runner = Runner(cache_dir=args.cache, run_dir=args.runs, workers=args.workers,
                    log=lambda text: print(text, file=sys.stderr))
    try:
        with runner:
            sets = run_sets(runner, skew_settings, sweep, settings, corner, packages, group_text)
    except KeyboardInterrupt:
        print("skew: stopped; finished runs are cached", file=sys.stderr)
        return 130
    except (ValueError, SpiceError) as error:
        print(f"skew: FAIL, can't run: {error}")
        return 1

    record = sweep_record(sets, skew_settings, sweep, settings, corner, chapter3_rows(packages, names, sets),
                          run_record(sys.argv[1:] if argv is None else argv, "python -m aspen_bounce.studies.skew"))
    args.out.mkdir(parents=True, exist_ok=True)
    args.report.mkdir(parents=True, exist_ok=True)
    (args.out / f"skew_{corner.name}.json").write_text(json.dumps(record, indent=1) + "\n")
    plots = _plots(record, args.report, corner)
    (args.report / "skew.md").write_text(report_text(record, plots))

    for name, found in sets.items():
        predictions = found["predictions"]
        package = "not underdamped" if predictions["package"] is None else f"{predictions['package'] * 1e9:.3f} ns"
        print(f"skew {name}: {found['pick']['text']}; dT_s from T and T_d' {package}, from T and the ring "
              f"{predictions['ring'] * 1e9:.3f} ns ({found['group']['mode']}), peak-to-trough "
              f"{predictions['trough'] * 1e9:.3f} ns; whole-run peak: {found['whole_pick']['text']}, floor "
              f"{found['floor'] * 1e3:.1f} mV")
        for check in found["checks"]:
            result = "pass" if check["pass"] else "FAIL on values"
            print(f"skew check {name} {check['name']}: {result}, {check['error']:+.2%} (bound {check['limit']:.0%})")
    print(f"skew: wrote {args.report / 'skew.md'}")
    return 0 if all(check["pass"] for found in sets.values() for check in found["checks"]) else 1

