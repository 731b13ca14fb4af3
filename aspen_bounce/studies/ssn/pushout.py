"""Delay pushout: what the package's supply bounce adds to an output's delay from c2p (50% between the die
rails) to its board node (50% of vddio), against the same bench on ideal supplies.

The switching output is one driver of the group and its delays come from the study's runs. The quiet
output is one more driver on the same die rails, launched on its own at offsets from the group's edge in
short runs that start from the DC state, so only the edge under study happens in them."""

import math
from dataclasses import dataclass

from ...cells import cell as cell_definition
from ...config import Package
from ...spice import WAVES_FILE, Deck, render, subcircuits
from .bench import (NS, QUIET_WAVES, SETTLE_SHARE, Bench, Settings, SsnError, _nodes, _number, board_delay, decoupling,
                  drivers, peak, supplies)

EDGES = ("rise", "fall")
DIRECTIONS = ("same", "opposite")
LEVELS = ("low", "high")

# The group's c2p edge of a quiet run starts here, from the DC state
LAUNCH = 1e-9


class PushoutError(SsnError):
    pass


class NotSettled(PushoutError):
    pass


def other(edge):
    return "fall" if edge == "rise" else "rise"


def switching_delays(values, timing, corner, where):
    """Rise and fall delays of the group's first board node in a run with both edges."""
    return {edge: board_delay(values["time"], values["board"], timing.edge(edge), edge, corner.vddio, where)
            for edge in EDGES}


@dataclass(frozen=True)
class Baseline:
    """Delays of one driver of a cell through a package's signal path on ideal supplies."""
    cell: str
    package: str
    rise: float
    fall: float

    def of(self, edge):
        return self.rise if edge == "rise" else self.fall


def pushout(delays, cell, package, baseline):
    """{edge: delay - baseline} for delays measured on cell through package's signal path."""
    if (baseline.cell, baseline.package) != (cell, package):
        raise PushoutError(f"the baseline of {baseline.cell} in {baseline.package} can't serve {cell} in {package}")
    return {edge: delays[edge] - baseline.of(edge) for edge in delays}


@dataclass
class Difference:
    """A pushout against a figure to hold it to, within an absolute bound."""
    name: str
    study: float
    other: float
    bound: float

    @property
    def share(self):
        return abs(self.study - self.other) / self.bound

    @property
    def passed(self):
        return self.share <= 1

    def record(self):
        return {"name": self.name, "study": self.study, "other": self.other, "bound": self.bound,
                "share": self.share, "pass": self.passed}


def worst(pushouts):
    """(offset, pushout) of the largest pushout in size over {offset: pushout}; on a tie the smaller offset."""
    if not pushouts:
        raise PushoutError("no pushout to pick the worst from")
    return max(sorted(pushouts.items()), key=lambda item: abs(item[1]))


# Quiet output

@dataclass(frozen=True)
class QuietBench:
    """A group of count drivers with its edge, and one more driver that switches offset later (quiet_edge)
    or is held at a level (held) while the group switches."""
    cell: str
    package: Package
    count: int
    settings: Settings
    group_edge: str
    quiet_edge: str = None
    offset: float = 0.0
    held: str = None
    tail: float = None

    def __post_init__(self):
        if self.group_edge not in EDGES:
            raise PushoutError(f"group edge {self.group_edge!r} is not rise or fall")
        if (self.quiet_edge is None) == (self.held is None):
            raise PushoutError("a quiet output either switches (quiet_edge) or is held (held), not both or neither")
        if self.quiet_edge is not None and self.quiet_edge not in EDGES:
            raise PushoutError(f"quiet edge {self.quiet_edge!r} is not rise or fall")
        if self.held is not None and self.held not in LEVELS:
            raise PushoutError(f"held level {self.held!r} is not low or high")
        if not math.isfinite(self.offset) or self.offset < 0:
            raise PushoutError(f"offset {self.offset!r} must be a finite time from 0")
        Bench(self.cell, self.package, self.count, self.settings)

    @property
    def quiet_start(self):
        return LAUNCH + self.offset

    @property
    def stop(self):
        # On the waves' grid, so the last sample lies at the stop time
        sample = self.settings.timing.sample
        tail = self.tail if self.tail is not None else settle(self.cell)
        return math.ceil(round((self.quiet_start + self.settings.timing.ramp + tail) / sample, 6)) * sample

    @property
    def label(self):
        quiet = f"{self.quiet_edge}_{self.offset / NS:.4g}ns" if self.quiet_edge else f"held_{self.held}"
        longer = "" if self.tail is None else f"/tail_{self.tail / NS:.4g}ns"
        return f"{self.cell}/{self.package.name}/n{self.count}/quiet/{self.group_edge}/{quiet}{longer}"


def settle(cell_name):
    """Time after a c2p edge that the cell's characterisation gives its pad to settle."""
    return max(arc.settle for arc in cell_definition(cell_name).arcs if arc.related == "c2p")


def _ramp(start_level, start, ramp):
    end_level = 1 - start_level
    return f"0 {start_level} {_number(start)} {start_level} {_number(start + ramp)} {end_level}"


def quiet_deck(bench, corner, group_text):
    timing = bench.settings.timing
    group_start = 1 if bench.group_edge == "fall" else 0
    if bench.quiet_edge is not None:
        quiet_points = _ramp(1 if bench.quiet_edge == "fall" else 0, bench.quiet_start, timing.ramp)
    else:
        level = 1 if bench.held == "high" else 0
        quiet_points = f"0 {level} {_number(bench.stop)} {level}"
    group = Bench(bench.cell, bench.package, bench.count, bench.settings)
    path = drivers(Bench(bench.cell, bench.package, 1, bench.settings))[0]
    quiet = dict(path, nodes=[node.replace("_d1", "_q") for node in _nodes(cell_definition(bench.cell), "d1")],
                 share_points=quiet_points)
    quiet["nodes"] = ["c2p_q" if node == "c2p" else node for node in quiet["nodes"]]
    text = render("ssn.sp.j2", cell=bench.cell, count=bench.count, package=bench.package, corner=corner,
                  loaded=True, ac=None, ideal=False, quiet=quiet,
                  share_points=_ramp(group_start, LAUNCH, timing.ramp),
                  subcircuits=subcircuits(group_text, [bench.cell]), supplies=supplies(group),
                  drivers=drivers(group), decoupling=decoupling(bench.settings),
                  rise_start=0, rise_end=0, fall_start=0, fall_end=0,
                  sample=_number(timing.sample), stop=_number(bench.stop),
                  step=_number(timing.quiet_step or timing.step),
                  waves_file=WAVES_FILE, waves=[expression for _, expression in QUIET_WAVES])
    return Deck(f"ssn/{corner.name}/{bench.label}", text, [], tuple(name for name, _ in QUIET_WAVES))


def _settled(values, level, corner, where, moment="the end"):
    found = values["quiet"][-1]
    if abs(found - level) > SETTLE_SHARE * corner.vddio:
        raise NotSettled(f"{where}: the quiet output never settles; its board node is at {found:.4g} V at "
                           f"{moment}, not within {SETTLE_SHARE:.0%} of {level:g} V")


def quiet_delay(values, bench, corner, where):
    """Delay of the quiet output's edge, which must settle on its new rail by the end of the run."""
    edge = bench.quiet_edge
    if values["time"][-1] < bench.stop * (1 - 1e-6):
        raise PushoutError(f"{where}: the run ends at {values['time'][-1]:.4g} s, before {bench.stop:.4g} s")
    _settled(values, corner.vddio if edge == "rise" else 0.0, corner, where)
    return board_delay(values["time"], values["quiet"], bench.quiet_start + bench.settings.timing.ramp / 2, edge,
                       corner.vddio, where)


def glitch(values, bench, corner, where):
    """Largest excursion of a held quiet output's board node toward the other rail while the group switches."""
    rail = corner.vddio if bench.held == "high" else 0.0
    _settled(values, rail, corner, where)
    times, wave = values["time"], values["quiet"]
    if bench.held == "low":
        return peak(times, wave, times[0], times[-1])[0] - rail
    return rail - min(wave)
