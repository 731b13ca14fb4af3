"""The noise rows: unseen widths and noise playback of the receiving pads."""

import math

from .. import bisect, measure
from ..cells import cell as cell_definition
from ..spice import Deck, render, subcircuits
from .entries import PLAYBACK_SHARE, NoiseEntry, OffTableEntry, PlaybackEntry
from .library import NS, PF, QAError, _snap
from .points import SIDES, sampled_points, seen
from .rows import _rounded, _selected, _ties

NOISE_START = 0.5e-9
NOISE_TAIL = 4e-9
NOISE_END = 50e-12
NOISE_STEP = 5e-12
NOISE_STEPS_PER_WIDTH = 50
NOISE_NAMES = ("rest", "extreme", "end")

# ngspice takes a PULSE width of 0 as the whole run, so the triangle keeps a flat top. With a
# 1 fs top the zero-height run of a bisection stopped on "timestep too small" at the top's end;
# 0.1 ps runs and shifts the height found by well under the 5 mV resolution.
NOISE_TOP = 0.1e-12
UNSEEN_PERCENT = 5.0
UNSEEN_FLOOR = 20e-3

# A direct search starts at the written height and steps out by this much, doubling until it
# holds a crossing, so a height the table gives well costs few runs and a wrong one more
UNSEEN_SPREAD = 10e-3


def unseen_entry(cell, side, written, direct, width, load):
    return NoiseEntry(cell, f"noise_immunity_{side}", written, direct,
                      measure.bound(direct, UNSEEN_PERCENT, UNSEEN_FLOOR), width, load)


def playback_entry(cell, side, written, width, load, under, over):
    return PlaybackEntry(cell, f"noise_immunity_{side}", written, width, load, under, over)


def off_table_entry(cell, side, table, width, load):
    return OffTableEntry(cell, f"noise_immunity_{side}", width, load, (table.slews[0], table.slews[-1]),
                         (table.loads[0], table.loads[-1]))


# Decks and what they print

def noise_deck(cell, corner, netlist_text, side, width, height, load, label):
    missing = [name for name in ("pad", "p2c") if name not in cell.ports]
    if missing:
        raise QAError(f"{cell.name} has no {', '.join(missing)} port")
    if side not in SIDES:
        raise QAError(f"noise side {side!r} is neither low nor high")
    rest = 0.0 if side == "low" else corner.vddio
    peak = height if side == "low" else corner.vddio - height
    stop = NOISE_START + width + NOISE_TAIL
    step = min(NOISE_STEP, width / NOISE_STEPS_PER_WIDTH)
    text = render("qa_immunity.sp.j2", cell=cell.name, corner=corner, side=side, width=width, height=height,
                  load=_rounded(load), subcircuits=subcircuits(netlist_text, [cell.name]), off=_ties(cell),
                  ports=cell.ports, rest=rest, peak=_rounded(peak), start=NOISE_START, half=_rounded(width / 2),
                  top=NOISE_TOP, period=_rounded(2 * stop), step=_rounded(step), stop=_rounded(stop),
                  end=_rounded(stop - NOISE_END), names=NOISE_NAMES)
    return Deck(label, text, list(NOISE_NAMES))


def _noise_label(corner, cell, side, width, load, height):
    return f"qa/{corner.name}/noise/{cell}/{side}/{width / NS:.6g}ns_{load / PF:.6g}pF_{height:.6g}V"


def run_noise(processes, corner, netlist_text, runner, label):
    """Run searches keyed (cell, side, width, load) side by side, each request a pulse height."""
    def answer(requests):
        decks = [noise_deck(cell_definition(cell), corner, netlist_text, side, width, height, load,
                            _noise_label(corner, cell, side, width, load, height))
                 for (cell, side, width, load), height in requests]
        results = runner.run(decks, label=label)
        return [measure.immunity_run(values, key[1], corner.vdd, deck.name)
                for (key, _), deck, values in zip(requests, decks, results)]

    return bisect.drive(bisect.parallel(processes), answer)


def played(height):
    under, over = yield [height * (1 - PLAYBACK_SHARE), height * (1 + PLAYBACK_SHARE)]
    return under, over


# Checks

def noise_cells(library, configured):
    return _selected(library, configured, lambda name: library.has_pin(name, "p2c"))


class OffTable(QAError):
    def __init__(self, message, width, load):
        super().__init__(message)
        self.width = width
        self.load = load


def placed(table, point, where):
    """(width, load) of a (place, load) point, the place running on a log scale from the table's first
    width at 0 to its last at 1."""
    place, load = point
    first, last = table.slews[0], table.slews[-1]
    try:
        width = _snap(first * (last / first) ** place, table.slews)
    except OverflowError:
        width = math.inf
    if not 0 <= place <= 1 or not table.loads[0] <= _snap(load, table.loads) <= table.loads[-1]:
        raise OffTable(f"{where}: place {place:.4g} ({width / NS:.4g} ns), {load / PF:.4g} pF lies outside the "
                       f"table ({first / NS:.4g} to {last / NS:.4g} ns, {table.loads[0] / PF:.4g} to "
                       f"{table.loads[-1] / PF:.4g} pF)", width, load)
    return width, load


def check_unseen(library, setting, corner, netlist_text, runner, checks_dir):
    written, searches = {}, {}
    for name in noise_cells(library, setting["cells"]):
        cell_definition(name)
        for side in SIDES:
            table = library.noise_table(name, side)
            sampled = sampled_points(checks_dir, name, side)
            where = f"{name} noise_immunity_{side}"
            points = [placed(table, point, where) for point in setting["points"][side]]
            for width, load in points:
                if seen((width, load), sampled):
                    raise QAError(f"{where}: {width / NS:.4g} ns, {load / PF:.4g} pF is a point the fit saw")
            if not any(width > table.slews[-2] and load > table.loads[-2] for width, load in points):
                raise QAError(f"{where}: no listed point lies in the last interval of both axes "
                              f"(above {table.slews[-2] / NS:.4g} ns and {table.loads[-2] / PF:.4g} pF)")
            for width, load in points:
                key = (name, side, width, load)
                written[key] = table.at(width, load)
                searches[key] = bisect.guided(corner.vddio, min(max(written[key], 0.0), corner.vddio), UNSEEN_SPREAD)
    found = run_noise(searches, corner, netlist_text, runner, f"{corner.name} qa unseen widths")
    entries = []
    for key in searches:
        name, side, width, load = key
        entries.append(unseen_entry(name, side, written[key], found[key].amplitude, width, load))
    return entries


def check_playback(library, setting, corner, netlist_text, runner):
    """Each written height at every listed point that lies on its table, played 5% under and 5% over. A
    point off its table is an entry of its own, which fails the row; the other points still run."""
    tables, heights = {}, {}
    for name in noise_cells(library, setting["cells"]):
        cell_definition(name)
        for side in SIDES:
            table = library.noise_table(name, side)
            for point in setting["points"][side]:
                try:
                    width, load = placed(table, point, f"{name} noise_immunity_{side}")
                except OffTable as off:
                    width, load = off.width, off.load
                else:
                    heights[(name, side, width, load)] = table.at(width, load)
                tables[(name, side, width, load)] = table
    runs = {key: played(height) for key, height in heights.items()}
    found = run_noise(runs, corner, netlist_text, runner, f"{corner.name} qa noise playback")
    entries = []
    for key, table in tables.items():
        name, side, width, load = key
        if key in heights:
            entries.append(playback_entry(name, side, heights[key], width, load, *found[key]))
        else:
            entries.append(off_table_entry(name, side, table, width, load))
    return entries
