"""python -m aspen_bounce.studies.ssn.pushout_tcl: the switching-noise pushout of one package and N as OpenSTA Tcl."""

import argparse
import json
import math
import re
import sys
from pathlib import Path

GENERATOR = "aspen_bounce/studies/ssn/pushout_tcl.py"
EDGES = ("rise", "fall")
NS = 1e-9
CELL_NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")

# OpenSTA 3.1.0 has set_assigned_delay but no incremental form of it, so the proc reads each c2p to pad
# arc's own delay (seconds) and assigns that plus the pushout. The sum goes through the tool's own
# time_sta_ui into the command units, so the user's set_cmd_units is left alone.
PROC = """\
namespace eval aspen_bounce_pushout {
  variable applied
  if {![info exists applied]} {
    set applied {}
  }
}

proc aspen_bounce_pushout::add {cell edge pushout_ns} {
  variable applied
  if {[lsearch -exact $applied "$cell $edge"] >= 0} {
    error "the $edge pushout of $cell is applied already"
  }
  lappend applied "$cell $edge"

  set scene [sta::cmd_scene]
  foreach instance [get_cells -hierarchical -quiet -filter "ref_name == $cell" *] {
    set from [get_pins -of_objects $instance -filter "lib_pin_name == c2p"]
    set to [get_pins -of_objects $instance -filter "lib_pin_name == pad"]
    set found {}
    foreach timing_edge [get_timing_edges -from $from -to $to] {
      foreach arc [$timing_edge timing_arcs] {
        if {[$arc to_edge_name] eq $edge} {
          lappend found $timing_edge $arc
        }
      }
    }

    # One assigned value per edge can't carry two arcs of different delay
    if {[llength $found] != 2} {
      error "[get_full_name $instance] has [expr {[llength $found] / 2}] $edge arcs from c2p to pad"
    }
    lassign $found timing_edge arc
    foreach min_max {min max} {
      set delay [expr {[$timing_edge arc_delay $arc $scene $min_max] + $pushout_ns * 1e-9}]
      set_assigned_delay -cell -$edge -$min_max -from $from -to $to [sta::time_sta_ui $delay]
    }
  }
}
"""


class PushoutError(ValueError):
    pass


def _seconds(value, where):
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise PushoutError(f"{where} is {value!r}, not a finite number of seconds")
    return float(value)


def _run(record):
    run = record.get("run")
    if not isinstance(run, dict):
        raise PushoutError("the study record has no run")
    for key in ("command", "commit", "date"):
        value = run.get(key)
        if not isinstance(value, str) or not value or "\n" in value:
            raise PushoutError(f"the study record's run has no {key}")
    return run


def pushout_table(record, package, count):
    """Rise and fall pushout (seconds) of every cell of the study at one package and N."""
    if not isinstance(record, dict) or not isinstance(record.get("curves"), list):
        raise PushoutError("the study record has no curves")
    run = _run(record)
    corner = record.get("corner")
    if not isinstance(corner, str) or not corner:
        raise PushoutError("the study record has no corner")
    curves = [curve for curve in record["curves"] if isinstance(curve, dict) and curve.get("package") == package]
    if not curves:
        known = sorted({str(curve.get("package")) for curve in record["curves"] if isinstance(curve, dict)})
        raise PushoutError(f"package {package} is not in the study (it holds {', '.join(known) or 'none'})")
    for curve in curves:
        if not isinstance(curve.get("runs"), dict):
            raise PushoutError(f"curve of {curve.get('cell')} in {package} has no runs")
    if not any(str(count) in curve["runs"] for curve in curves):
        raise PushoutError(f"N = {count} was not run in {package}")

    cells = {}
    for curve in curves:
        cell = curve.get("cell")
        if not isinstance(cell, str) or not CELL_NAME.match(cell):
            raise PushoutError(f"curve in {package} has the cell name {cell!r}")
        if cell in cells:
            raise PushoutError(f"{cell} has two curves in {package}")
        found = curve["runs"].get(str(count))
        if not isinstance(found, dict):
            raise PushoutError(f"{cell} in {package} has no run at N = {count}")
        pushout = found.get("pushout")
        if not isinstance(pushout, dict):
            raise PushoutError(f"{cell} in {package} at N = {count} has no pushout")
        cells[cell] = {edge: _seconds(pushout.get(edge), f"{edge} pushout of {cell} in {package} at N = {count}")
                       for edge in EDGES}
    return {"corner": corner, "package": package, "count": count, "run": run, "cells": cells}


def _ns(value):
    return f"{value / NS:.6g}"


def tcl_text(table):
    values = {}
    for cell, edges in table["cells"].items():
        if not CELL_NAME.match(cell):
            raise PushoutError(f"{cell!r} can't be passed to Tcl as one word")
        values[cell] = {edge: _ns(_seconds(edges.get(edge), f"{edge} pushout of {cell}")) for edge in EDGES}

    run = table["run"]
    held = ", ".join(f"{cell} rise {edges['rise']} fall {edges['fall']}" for cell, edges in values.items())
    lines = [f"# Generated by {GENERATOR} from the switching-noise study `{run['command']}` at commit "
             f"{run['commit']}, {run['date']}",
             f"# Pushout at {table['corner']} in {table['package']} with N = {table['count']}, in ns: {held or 'none'}",
             "# Source this after the parasitics, SDF, input transitions and loads, because the assigned delays "
             "no longer follow them",
             "", PROC]
    lines += [f"aspen_bounce_pushout::add {cell} {edge} {edges[edge]}" for cell, edges in values.items() for edge in EDGES]
    return "\n".join(lines) + "\n"


# What sta/pushout_path.tcl prints

DELAY = re.compile(r"^delay (before|after) (rise|fall) ([-+]?\d+\.\d+)$")
WARNING = re.compile(r"^\s*(\S+:\s*)?(warning|error)\b", re.IGNORECASE)


def path_delays(output, status):
    """c2p to pad delay (ns) of each edge before and after the pushout, as {(step, edge): ns}. Any other
    line but a blank one, a repeated or missing value or a non-zero exit fails."""
    found = {}
    for line in output.splitlines():
        match = DELAY.match(line)
        if not match:
            if WARNING.match(line):
                raise PushoutError(f"OpenSTA printed {line.strip()!r}")
            if line.strip():
                raise PushoutError(f"OpenSTA printed a line the check does not know: {line.strip()!r}")
            continue
        key = (match[1], match[2])
        if key in found:
            raise PushoutError(f"OpenSTA printed the {match[2]} delay {match[1]} the pushout twice")
        found[key] = float(match[3])
    if status:
        raise PushoutError(f"OpenSTA exited with status {status}")
    for step in ("before", "after"):
        for edge in EDGES:
            if (step, edge) not in found:
                raise PushoutError(f"OpenSTA printed no {edge} delay {step} the pushout")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m aspen_bounce.studies.ssn.pushout_tcl",
                                     description="Write the pushout of one package and N as OpenSTA Tcl.")
    parser.add_argument("--study", type=Path, required=True)
    parser.add_argument("--package", required=True)
    parser.add_argument("--count", type=int, required=True)
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)

    try:
        record = json.loads(args.study.read_text())
        text = tcl_text(pushout_table(record, args.package, args.count))
        args.out.parent.mkdir(parents=True, exist_ok=True)
        args.out.write_text(text)
    except (OSError, ValueError) as error:
        print(f"pushout-tcl: {error}", file=sys.stderr)
        return 1
    print(f"pushout-tcl: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
