"""Own QA of a written library: driver-off pad capacitance, bidirectional input, three-state arcs and logic,
and the noise immunity of the receiving pads."""

from pathlib import Path

from ..spice import SpiceError
from . import noise, paths, pins
from .entries import Entry, NoiseEntry, Outcome, PlaybackEntry
from .library import Library, QAError, Table
from .points import SECTIONS, read_points
from .report import line, summary, write_report

__all__ = ["CHECKS", "Entry", "Library", "NoiseEntry", "Outcome", "PlaybackEntry", "QAError", "Table",
           "line", "read_points", "run_checks", "summary", "write_report"]

CHECKS = ("pad capacitance", "bidirectional input", "disable arcs", "enable arcs", "three-state logic",
          "unseen widths", "noise playback", "timed path", "readers")


def run_checks(library_path, corner, points, netlist_text, runner, checks_dir=None, out_dir=None):
    """One outcome per check. The unseen row reads the fit's points from checks_dir, by default the
    checks folder next to the library. The timed path and readers rows write their files under out_dir."""
    checks_dir = Path(checks_dir) if checks_dir else Path(library_path).parent / "checks"
    try:
        library = Library(library_path)
    except QAError as error:
        return [Outcome(name, problem=str(error)) for name in CHECKS]
    outcomes = []
    checks = (pins.check_capacitance, pins.check_bidirectional, pins.check_disable, pins.check_enable,
              pins.check_logic, lambda *arguments: noise.check_unseen(*arguments, checks_dir), noise.check_playback,
              lambda *arguments: paths.check_timed_path(*arguments, out_dir),
              lambda *arguments: paths.check_readers(*arguments, out_dir))
    for name, check, section in zip(CHECKS, checks, SECTIONS):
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
