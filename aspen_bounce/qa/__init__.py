"""Own QA of a written library: the kit median, driver-off pad capacitance, bidirectional input, three-state
arcs and logic, every delay and slew table at off-grid points, the receiving pads into one core gate, and their
noise immunity."""

from pathlib import Path

from ..spice import SpiceError
from . import arcs, gate, kit, noise, paths, pins
from .entries import CHECKS, KIT_MEDIAN, Entry, NoiseEntry, Outcome, PlaybackEntry
from .library import Library, QAError, Table
from .points import SECTIONS, read_points
from .report import line, summary, write_report

__all__ = ["CHECKS", "ROWS", "Entry", "Library", "NoiseEntry", "Outcome", "PlaybackEntry", "QAError", "Table",
           "line", "read_points", "run_checks", "summary", "write_report"]


# Rows by the key that make and the command line use: the kit row, then one per section of qa.toml
ROWS = ("kit",) + SECTIONS


def check_kit(library, corner, out_dir, kit_library=None):
    if kit_library is None and corner.kit_liberty is None:
        return Outcome(KIT_MEDIAN, skipped=f"the kit ships no sg13g2_io Liberty at corner {corner.name}")
    try:
        median = kit.check_kit_median(library, corner, out_dir, kit_library)
    except (ValueError, OSError) as error:
        return Outcome(KIT_MEDIAN, problem=str(error))
    return Outcome(KIT_MEDIAN, [median.pooled], kit=median)


def selected_rows(rows):
    rows = list(ROWS if rows is None else rows)
    unknown = [row for row in rows if row not in ROWS]
    if unknown or not rows:
        raise ValueError(f"QA rows {', '.join(unknown) or '(none)'} are not among {', '.join(ROWS)}")
    return [row for row in ROWS if row in rows]


def run_checks(library_path, corner, points, netlist_text, runner, checks_dir=None, out_dir=None,
               kit_library=None, rows=None):
    """One outcome per selected row (every row by default, by the keys of ROWS). The unseen row reads the
    fit's points from checks_dir, by default the checks folder next to the library. The kit row writes
    kit_errors.csv, and the timed path and readers rows their files, under out_dir."""
    rows = selected_rows(rows)
    names = dict(zip(ROWS, CHECKS))
    checks_dir = Path(checks_dir) if checks_dir else Path(library_path).parent / "checks"
    out_dir = Path(out_dir) if out_dir else Path(library_path).parent / "qa"
    try:
        library = Library(library_path)
    except QAError as error:
        return [Outcome(names[row], problem=str(error)) for row in rows]
    outcomes = [check_kit(library, corner, out_dir, kit_library)] if "kit" in rows else []
    checks = (pins.check_capacitance, pins.check_bidirectional, pins.check_disable, pins.check_enable,
              pins.check_logic, arcs.check_unseen_points, gate.check_core_gate,
              lambda *arguments: noise.check_unseen(*arguments, checks_dir),
              noise.check_playback, lambda *arguments: paths.check_timed_path(*arguments, out_dir),
              lambda *arguments: paths.check_readers(*arguments, out_dir))
    for name, check, section in zip(CHECKS[1:], checks, SECTIONS):
        if section not in rows:
            continue
        if section not in points:
            outcomes.append(Outcome(name, problem=f"no [{section}] settings"))
            continue
        try:
            entries = check(library, points[section], corner, netlist_text, runner)
        except (ValueError, SpiceError) as error:
            outcomes.append(Outcome(name, problem=str(error)))
            continue
        outcomes.append(Outcome(name, entries, None if entries else "nothing was compared"))
    return outcomes
