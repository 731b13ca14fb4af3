"""The printed line of each row, summary.md and entries.json."""

import json
import subprocess
from datetime import datetime, timezone
from pathlib import Path

from .entries import (CAPACITANCE_PERCENT, CHECKS, KIT_MEDIAN, LEVEL, LOGIC_PERCENT, PATH_PERCENT, PLAYBACK_SHARE,
                      UNSEEN_POINTS, OffTableEntry, PathEntry, PlaybackEntry, ReaderEntry, RoundTripEntry)
from .kit import MedianEntry
from .library import NS, PF

# What a failed entry did wrong, in the words that line() counts, in the order it counts them
MISSED = "missed"
WRONG = {"under": "flipped 5% under", "over": "held 5% over"}
OFF_TABLE = "off the table"
READ_PROBLEM = "read with a problem"
KINDS = (MISSED, WRONG["under"], WRONG["over"], OFF_TABLE, READ_PROBLEM)


def _noise(entry):
    return entry.table.startswith("noise_immunity_")


def _quantity(entry, value):
    if _noise(entry):
        return f"{value:.4g} V"
    if entry.table == "capacitance":
        return f"{value / PF:.4g} pF"
    if entry.table == LEVEL:
        return f"{value:.4g} V"
    return f"{value / 1e-12:.4g} ps"


def _kinds(entry):
    if isinstance(entry, OffTableEntry):
        return [OFF_TABLE]
    if isinstance(entry, PlaybackEntry):
        return [WRONG[name] for name in entry.wrong]
    if isinstance(entry, ReaderEntry):
        return [] if entry.passed else [READ_PROBLEM]
    return [] if entry.passed else [MISSED]


def _span(entry):
    return (f"table {entry.widths[0] / NS:.4g} to {entry.widths[1] / NS:.4g} ns, "
            f"{entry.loads[0] / PF:.4g} to {entry.loads[1] / PF:.4g} pF")


def _where(entry):
    if isinstance(entry, ReaderEntry):
        return f"{entry.tool} reading the {entry.file}"
    where = f"{entry.cell} {entry.table}"
    if entry.slew is not None:
        where += f" at {entry.slew / NS:.4g} ns, {entry.load / PF:.4g} pF"
    if entry.condition is not None:
        where += f" with {entry.condition}"
    return where


def _figure(entry):
    if isinstance(entry, OffTableEntry):
        return OFF_TABLE
    if isinstance(entry, PlaybackEntry):
        if entry.passed:
            return "held 5% under and flipped 5% over"
        return " and ".join(WRONG[name] for name in entry.wrong)
    if isinstance(entry, ReaderEntry):
        return "no problem" if entry.passed else f"{len(entry.problems)} problem{'s' if len(entry.problems) > 1 else ''}"
    if isinstance(entry, RoundTripEntry):
        return f"{entry.error / 1e-12:+.3f} ps, {entry.share:.2f} of the SDF rounding"
    if isinstance(entry, PathEntry):
        return f"{entry.error / entry.ngspice * 100:+.2f}% (bound {PATH_PERCENT:g}%)"
    if _noise(entry):
        return f"{entry.error * 1e3:+.1f} mV, {entry.share:.2f} of the bound"
    if entry.table == "capacitance":
        return f"{entry.error / entry.ngspice * 100:+.2f}% (bound {CAPACITANCE_PERCENT:g}%)"
    if entry.table == LEVEL:
        return f"{entry.share * LOGIC_PERCENT:.2f}% of vddio from the rail (bound {LOGIC_PERCENT:g}%)"
    return f"{entry.error / 1e-12:+.2f} ps, {entry.share:.2f} of the bound"


def _measured(entry):
    if isinstance(entry, OffTableEntry):
        return "not played"
    if isinstance(entry, PlaybackEntry):
        return ", ".join(f"{height:.4g} V {'flipped' if flipped else 'held'}" for height, flipped in (
            (entry.library * (1 - PLAYBACK_SHARE), entry.under), (entry.library * (1 + PLAYBACK_SHARE), entry.over)))
    return f"{_quantity(entry, entry.ngspice)} ngspice"


def _percent(share):
    return f"{share * 100:.2f}%"


def kit_line(outcome):
    median = outcome.kit
    pooled = median.pooled
    result = "pass" if outcome.passed else "FAIL on values"
    largest = max(median.tables, key=lambda entry: entry.median)
    smallest = min(median.tables, key=lambda entry: entry.median)
    return (f"qa {outcome.name}: {result}, pooled median {_percent(pooled.median)} of {len(pooled.errors)} "
            f"entries (bound {_percent(pooled.bound)}), {median.outside} outside the kit's range; per-table "
            f"medians {_percent(smallest.median)} to {_percent(largest.median)}, largest {largest.cell} "
            f"{largest.table}")


def _columns(entry):
    """What the written and the measured column show for the timed path and readers entries."""
    if isinstance(entry, ReaderEntry):
        return entry.detail, entry.problems[0] if entry.problems else "no warning"
    if isinstance(entry, RoundTripEntry):
        return f"{entry.library / 1e-12:.4g} ps with the SPEF", f"{entry.sdf / 1e-12:.4g} ps from the SDF"
    without = "" if entry.rc_only is None else f", {entry.rc_only / 1e-12:.4g} ps without the package L"
    return f"{entry.library / 1e-12:.4g} ps OpenSTA", f"{entry.ngspice / 1e-12:.4g} ps ngspice{without}"


def line(outcome):
    if outcome.problem:
        return f"qa {outcome.name}: FAIL, can't run: {outcome.problem}"
    if outcome.skipped is not None:
        return f"qa {outcome.name}: none, {outcome.skipped}"
    if isinstance(outcome.worst, MedianEntry):
        return kit_line(outcome)
    worst = outcome.worst
    kinds = [kind for entry in outcome.entries for kind in _kinds(entry)]

    # A row that missed a value says so apart from one that only had points off its table
    result = "pass" if outcome.passed else "FAIL on values" if set(kinds) - {OFF_TABLE} else "FAIL"
    count = f"{len(outcome.entries)} entries" + "".join(
        f", {kinds.count(kind)} {kind}" for kind in KINDS if kind in kinds)
    if isinstance(worst, OffTableEntry):
        detail = f"{_span(worst)}; {_measured(worst)}"
    elif isinstance(worst, (PathEntry, ReaderEntry, RoundTripEntry)):
        detail = ", ".join(_columns(worst))
    else:
        written = "expected" if worst.table == LEVEL else "written"
        detail = f"{_quantity(worst, worst.library)} {written}, {_measured(worst)}"
    return f"qa {outcome.name}: {result}, {count}, worst {_figure(worst)} at {_where(worst)} ({detail})"


def run_record(arguments, program="python -m aspen_bounce.qa"):
    """The command, commit and date of a run, for its report to name."""
    command = " ".join([program, *map(str, arguments)])
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                                check=True, timeout=30).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                                 text=True, check=True, timeout=30).stdout.strip()
    except (OSError, subprocess.SubprocessError):
        commit, changed = "not a git checkout", ""
    if changed:
        commit += " with uncommitted changes"
    return {"command": command, "commit": commit, "date": datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")}


def histograms(outcomes):
    """The histograms that a run's rows give: kit_errors from a kit row that compared, unseen_points from the
    unseen-points row."""
    ran = {outcome.name for outcome in outcomes if outcome.skipped is None}
    return [name for name, row in (("kit_errors", KIT_MEDIAN), ("unseen_points", UNSEEN_POINTS)) if row in ran]


def summary(outcomes, library_path, corner, run=None):
    lines = ["<!-- Generated by python -m aspen_bounce.qa (aspen_bounce/qa/report.py). -->",
             f"# QA of {Path(library_path).name}, corner {corner.name}", ""]
    if run:
        lines += [f"Run: `{run['command']}` at commit {run['commit']}, {run['date']}.", ""]
    lines += [
             "The kit median compares the written library with the kit's shipped tables of the same corner, "
             "and every other check with direct ngspice runs of its own decks. "
             "For three-state logic the written column holds the rail that the pad's function and "
             "three_state give, and the error is the distance from it. "
             "Noise playback runs each written height 5% under and 5% over, and the ngspice column "
             "gives what p2c did. The timed path compares OpenSTA's delay through two pads and the board "
             "net with one ngspice run of the path, and readers lists what OpenSTA and Yosys made of the "
             "SPEF, the SDF and a mapped design. Every compared entry is listed in entries.json.", "",
             "| check | result | worst entry | written | ngspice | error |",
             "|---|---|---|---|---|---|"]
    problems = []
    for outcome in outcomes:
        if outcome.problem:
            lines.append(f"| {outcome.name} | can't run | | | | |")
            problems.append(f"The {outcome.name} check could not run: {outcome.problem}")
            continue
        if outcome.skipped is not None:
            lines.append(f"| {outcome.name} | none | {outcome.skipped} | | | |")
            continue
        worst = outcome.worst
        if isinstance(worst, MedianEntry):
            lines.append(f"| {outcome.name} | {'pass' if outcome.passed else 'FAIL'} | pooled median of "
                         f"{len(worst.errors)} delay and slew entries | | | {_percent(worst.median)} "
                         f"(bound {_percent(worst.bound)}) |")
            continue
        if isinstance(worst, OffTableEntry):
            written, measured = _span(worst), _measured(worst)
        elif isinstance(worst, (PathEntry, ReaderEntry, RoundTripEntry)):
            written, measured = _columns(worst)
        elif isinstance(worst, PlaybackEntry):
            written, measured = _quantity(worst, worst.library), _measured(worst)
        else:
            written, measured = _quantity(worst, worst.library), _quantity(worst, worst.ngspice)
        lines.append(f"| {outcome.name} | {'pass' if outcome.passed else 'FAIL'} | {_where(worst)} | "
                     f"{written} | {measured} | {_figure(worst)} |")
    if problems:
        lines += [""] + problems
    drawn = [f"qa_{name}_{corner.name}.png" for name in histograms(outcomes)]
    if drawn:
        lines += ["", f"The same run draws {' and '.join(drawn)} beside the copy of this summary in the report "
                  "folder."]
    left = [name for name in CHECKS if name not in {outcome.name for outcome in outcomes}]
    if left:
        lines += ["", f"This run was asked for some rows only, so these were not run: {', '.join(left)}."]
    for outcome in outcomes:
        if outcome.kit:
            lines += ["", *kit_tables(outcome.kit)]
    return "\n".join(lines) + "\n"


def kit_tables(median):
    """Per-table medians beside the pooled one; only the pooled median is bounded."""
    lines = ["## Kit median per table", "",
             f"The pooled median is {_percent(median.pooled.median)} over {len(median.pooled.errors)} entries. "
             "Each written delay and slew entry is compared with the kit's table of the same arc, interpolated "
             "at the entry's slew and load, and the error is taken relative to the kit's value. "
             f"{median.outside} entries lie outside the kit's index range and are left out. "
             "The per-table medians are reported and not bounded. The pad-to-p2c cell_rise tables stand apart, "
             "because the kit floors them near 83 ps where the receiver's delay goes negative at large slews. "
             "So do the three_state_disable transitions, because ours is the 90% to 10% time of the driver's "
             "current, not an edge of the pad's voltage.", "",
             "| cell | table | entries | median |", "|---|---|---|---|"]
    for entry in median.tables:
        lines.append(f"| {entry.cell} | {entry.table} | {len(entry.errors)} | {_percent(entry.median)} |")
    return lines


def write_report(outcomes, out_dir, library_path, corner, run=None):
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    record = {"library": str(library_path), "corner": corner.name, "run": run,
              "checks": [{"check": outcome.name, "pass": outcome.passed, "problem": outcome.problem,
                          "entries": [entry.record() for entry in outcome.entries]} for outcome in outcomes]}
    for outcome in outcomes:
        if outcome.kit:
            record["kit_tables"] = [entry.record() for entry in outcome.kit.tables]
    (out_dir / "entries.json").write_text(json.dumps(record, indent=1) + "\n")
    (out_dir / "summary.md").write_text(summary(outcomes, library_path, corner, run))
