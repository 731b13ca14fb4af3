"""Own QA of a written library: the kit median, driver-off pad capacitance, bidirectional input, three-state
arcs and logic, every delay and slew table at off-grid points, and the noise immunity of the receiving pads."""

from pathlib import Path

from ..spice import SpiceError
from . import arcs, kit, noise, paths, pins
from .entries import Entry, NoiseEntry, Outcome, PlaybackEntry
from .library import Library, QAError, Table
from .points import SECTIONS, read_points
from .report import line, summary, write_report

__all__ = ["CHECKS", "Entry", "Library", "NoiseEntry", "Outcome", "PlaybackEntry", "QAError", "Table",
           "line", "read_points", "run_checks", "summary", "write_report"]

KIT_MEDIAN = "kit median"
CHECKS = (KIT_MEDIAN, "pad capacitance", "bidirectional input", "disable arcs", "enable arcs", "three-state logic",
          "unseen points", "unseen widths", "noise playback", "timed path", "readers")


def check_kit(library, corner, out_dir, kit_library=None):
    try:
        median = kit.check_kit_median(library, corner, out_dir, kit_library)
    except (ValueError, OSError) as error:
        return Outcome(KIT_MEDIAN, problem=str(error))
    return Outcome(KIT_MEDIAN, [median.pooled], kit=median)


def run_checks(library_path, corner, points, netlist_text, runner, checks_dir=None, out_dir=None,
               kit_library=None, kit_only=False):
    """One outcome per check, or the kit row's alone with kit_only. The unseen row reads the fit's points
    from checks_dir, by default the checks folder next to the library. The kit row writes kit_errors.csv,
    and the timed path and readers rows their files, under out_dir."""
    checks_dir = Path(checks_dir) if checks_dir else Path(library_path).parent / "checks"
    out_dir = Path(out_dir) if out_dir else Path(library_path).parent / "qa"
    try:
        library = Library(library_path)
    except QAError as error:
        return [Outcome(name, problem=str(error)) for name in (CHECKS[:1] if kit_only else CHECKS)]
    outcomes = [check_kit(library, corner, out_dir, kit_library)]
    if kit_only:
        return outcomes
    checks = (pins.check_capacitance, pins.check_bidirectional, pins.check_disable, pins.check_enable,
              pins.check_logic, arcs.check_unseen_points, lambda *arguments: noise.check_unseen(*arguments, checks_dir),
              noise.check_playback, lambda *arguments: paths.check_timed_path(*arguments, out_dir),
              lambda *arguments: paths.check_readers(*arguments, out_dir))
    for name, check, section in zip(CHECKS[1:], checks, SECTIONS):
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
