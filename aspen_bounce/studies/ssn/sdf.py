"""python -m aspen_bounce.studies.ssn.sdf: the switching-noise pushout of one package and N as SDF for a netlist."""

import argparse
import json
import math
import re
import sys
from pathlib import Path
from typing import NamedTuple

GENERATOR = "aspen_bounce/studies/ssn/sdf.py"
EDGES = ("rise", "fall")
NS = 1e-9
CELL_NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")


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


# Structural Verilog

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<comment>//[^\n]*|/\*.*?\*/)
  | (?P<attribute>\(\*.*?\*\))
  | (?P<unclosed>/\*|\(\*)
  | (?P<directive>`[A-Za-z_]\w*[^\n]*)
  | (?P<escaped>\\\S+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<number>\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ?_]+|\d[\d_]*)
  | (?P<symbol>[()\[\]{},;.:=#~!&|^?+\-*/%<>])
""", re.VERBOSE | re.DOTALL)

DIRECTIVES = {"timescale", "default_nettype", "celldefine", "endcelldefine", "resetall"}
DECLARATIONS = {"input", "output", "inout", "wire", "tri", "tri0", "tri1", "wand", "wor", "uwire", "supply0",
                "supply1", "assign"}
BEHAVIOURAL = {"reg", "logic", "integer", "real", "time", "event", "genvar", "parameter", "localparam",
               "defparam", "always", "always_comb", "always_ff", "always_latch", "initial", "generate", "for",
               "if", "case", "function", "task", "specify", "primitive", "interface"}


def _tokens(text):
    """(kind, value, line) of each token. Escaped names come without their backslash. What can't be read
    ends the list as a "bad" token with the reason, so the parser reports the first fault in the file."""
    tokens = []
    line = 1
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            garbled = text[position:].split("\n", 1)[0][:40]
            return tokens + [("bad", f"can't read {garbled!r}", line)]
        kind, value = match.lastgroup, match.group()
        if kind == "unclosed":
            return tokens + [("bad", f"{value} is never closed", line)]
        if kind == "directive" and value[1:].split(None, 1)[0] not in DIRECTIVES:
            return tokens + [("bad", f"{value.split(None, 1)[0]} is not read", line)]
        if kind == "escaped":
            tokens.append(("name", value[1:], line))
        elif kind in ("name", "number", "symbol"):
            tokens.append((kind, value, line))
        line += value.count("\n")
        position = match.end()
    return tokens


class _Reader:
    def __init__(self, text, where):
        self.where = where
        self.tokens = _tokens(text)
        self.position = 0

    def fail(self, message, line=None):
        if line is None:
            line = self.tokens[min(self.position, len(self.tokens) - 1)][2] if self.tokens else 1
        raise PushoutError(f"{self.where} line {line}: {message}")

    def peek(self):
        if self.position == len(self.tokens):
            return ("end", "", None)
        kind, value, line = self.tokens[self.position]
        if kind == "bad":
            self.fail(value, line)
        return kind, value, line

    def take(self):
        token = self.peek()
        if token[0] == "end":
            self.fail("the netlist ends inside a module")
        self.position += 1
        return token

    def name(self, what):
        kind, value, line = self.take()
        if kind != "name":
            self.fail(f"expected {what}, found {value!r}", line)
        return value

    def symbol(self, symbol, after):
        kind, value, line = self.take()
        if kind != "symbol" or value != symbol:
            self.fail(f"expected {symbol!r} after {after}, found {value!r}", line)

    def skip_statement(self):
        while self.take()[1] != ";":
            pass

    def skip_group(self):
        """Past the closing parenthesis of a group whose opening one was taken."""
        depth = 1
        while depth:
            value = self.take()[1]
            depth += {"(": 1, ")": -1}.get(value, 0)

    def connections(self, instance):
        self.symbol("(", f"instance {instance}")
        if self.peek()[1] == ")":
            self.take()
            return
        while True:
            if self.peek()[1] != ".":
                self.fail(f"instance {instance} connects its ports by position, which is not read")
            self.take()
            port = self.name(f"a port name in instance {instance}")
            self.symbol("(", f"port {port} of instance {instance}")
            self.skip_group()
            kind, value, line = self.take()
            if value == ")":
                return
            if value != ",":
                self.fail(f"expected ',' or ')' after port {port} of instance {instance}, found {value!r}", line)

    def module(self):
        kind, value, start = self.take()
        if (kind, value) != ("name", "module"):
            self.fail(f"expected a module, found {value!r}", start)
        module = self.name("a module name")
        if self.peek()[1] == "#":
            self.fail(f"module {module} has parameters, which are not read")
        if self.peek()[1] == "(":
            self.take()
            self.skip_group()
        self.symbol(";", f"the ports of module {module}")

        instances = []
        while True:
            kind, value, line = self.peek()
            if kind == "end" or value == "module":
                self.fail(f"module {module} has no endmodule", line)
            if kind != "name":
                self.fail(f"can't read {value!r} in module {module}", line)
            if value == "endmodule":
                self.take()
                return module, start, instances
            if value in DECLARATIONS:
                self.skip_statement()
                continue
            if value in BEHAVIOURAL:
                self.fail(f"{value} is not read in a structural netlist", line)

            cell = self.name("a cell name")
            if self.peek()[1] == "#":
                self.fail(f"the {cell} instance has parameters, which are not read")
            while True:
                line = self.peek()[2]
                instance = self.name(f"an instance name after {cell}")
                if self.peek()[1] == "[":
                    self.fail(f"instance array {instance} is not read")
                self.connections(instance)
                instances.append((instance, cell, line))
                kind, value, end = self.take()
                if value == ";":
                    break
                if value != ",":
                    self.fail(f"expected ';' after instance {instance}, found {value!r}", end)


class Netlist(NamedTuple):
    where: str
    top: str
    instances: list
    modules: set


def read_netlist(text, where="netlist"):
    """The top module and every leaf instance under it as (path, cell), with each path a tuple of instance
    names from the top down. A cell that no module of the text defines is a leaf."""
    reader = _Reader(text, where)
    modules = {}
    while reader.peek()[0] != "end":
        module, line, instances = reader.module()
        if module in modules:
            reader.fail(f"module {module} is defined twice", line)
        modules[module] = instances
    if not modules:
        raise PushoutError(f"{where} holds no module")

    used = {cell for instances in modules.values() for _, cell, _ in instances}
    tops = [module for module in modules if module not in used]
    if len(tops) != 1:
        found = ", ".join(tops) if tops else "none, since every module is instantiated"
        raise PushoutError(f"{where} must have one top module, and it has {found}")

    leaves = []

    def descend(module, path, open_modules):
        for instance, cell, line in modules[module]:
            if cell in open_modules:
                raise PushoutError(f"{where} line {line}: module {cell} holds itself")
            if cell in modules:
                descend(cell, path + (instance,), open_modules + (cell,))
            else:
                leaves.append((path + (instance,), cell))

    descend(tops[0], (), (tops[0],))
    return Netlist(where, tops[0], leaves, set(modules))


# SDF

def sdf_path(path):
    """Instance path for SDF with / between levels. Every character of a name outside letters, digits and
    _ is escaped, so a / or [ inside an escaped Verilog name is not read as a level or a bus index."""
    return "/".join(re.sub(r"([^A-Za-z0-9_])", r"\\\1", name) for name in path)


def _ns(value):
    text = f"{value / NS:.6f}".rstrip("0")
    text = text + "0" if text.endswith(".") else text
    return "0.0" if text == "-0.0" else text


def sdf_text(table, netlist):
    values = {}
    for cell, edges in table["cells"].items():
        if not CELL_NAME.match(cell):
            raise PushoutError(f"{cell!r} is not a cell name")
        values[cell] = {edge: _ns(_seconds(edges.get(edge), f"{edge} pushout of {cell}")) for edge in EDGES}
    top = netlist.top
    if any(character in top for character in '"\\'):
        raise PushoutError(f"the design name {top!r} can't be written as an SDF string")

    # A module of the netlist that bears a studied cell's name would hide that cell's instances
    for cell in values:
        if cell in netlist.modules:
            raise PushoutError(f"{netlist.where} defines a module {cell}, which is a cell of the study")
    chosen = [(path, cell) for path, cell in netlist.instances if cell in values]
    if not chosen:
        raise PushoutError(f"{top} holds no instance of a cell of the study ({', '.join(values) or 'none'})")

    counts = {cell: sum(1 for _, found in chosen if found == cell) for cell in values}
    covered = ", ".join(f"{cell} {edges['rise']} {edges['fall']} ({counts[cell]} instance"
                        f"{'' if counts[cell] == 1 else 's'})" for cell, edges in values.items() if counts[cell])
    missing = [cell for cell in values if not counts[cell]]
    run = table["run"]
    lines = [f"// Generated by {GENERATOR} from the switching-noise study `{run['command']}` at commit "
             f"{run['commit']}, {run['date']}",
             f"// Pushout at {table['corner']} in {table['package']} with N = {table['count']} for {top}, "
             f"rise and fall in ns: {covered}"]
    if missing:
        lines.append(f"// Cells of the study not in {top}: {', '.join(missing)}")
    lines += ["(DELAYFILE", '  (SDFVERSION "3.0")', f'  (DESIGN "{top}")', "  (TIMESCALE 1ns)", "  (DIVIDER /)"]
    for path, cell in chosen:
        edges = values[cell]
        lines += ["  (CELL", f'    (CELLTYPE "{cell}")', f"    (INSTANCE {sdf_path(path)})",
                  "    (DELAY", "      (INCREMENT",
                  f"        (IOPATH c2p pad ({edges['rise']}) ({edges['fall']}))",
                  "      )", "    )", "  )"]
    lines.append(")")
    return "\n".join(lines) + "\n"


# What sta/pushout_path.tcl prints

DELAY = re.compile(r"^delay (before|after) (rise|fall) (\d+(?:\.\d+)?) ([-+]?\d+\.\d+)$")
WARNING = re.compile(r"^\s*(\S+:\s*)?(warning|error)\b", re.IGNORECASE)


def path_delays(output, status, loads):
    """c2p to pad delay (ns) of each edge and load (pF) before and after the pushout, as
    {(step, edge, load): ns}. Any other line but a blank one, a repeated, missing or unasked value or a
    non-zero exit fails."""
    found = {}
    for line in output.splitlines():
        match = DELAY.match(line)
        if not match:
            if WARNING.match(line):
                raise PushoutError(f"OpenSTA printed {line.strip()!r}")
            if line.strip():
                raise PushoutError(f"OpenSTA printed a line the check does not know: {line.strip()!r}")
            continue
        key = (match[1], match[2], float(match[3]))
        if key[2] not in loads:
            raise PushoutError(f"OpenSTA printed a delay at {match[3]} pF, which was not asked for")
        if key in found:
            raise PushoutError(f"OpenSTA printed the {match[2]} delay at {match[3]} pF {match[1]} the pushout twice")
        found[key] = float(match[4])
    if status:
        raise PushoutError(f"OpenSTA exited with status {status}")
    for step in ("before", "after"):
        for edge in EDGES:
            for load in loads:
                if (step, edge, load) not in found:
                    raise PushoutError(f"OpenSTA printed no {edge} delay at {load:g} pF {step} the pushout")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m aspen_bounce.studies.ssn.sdf",
                                     description="Write the pushout of one package and N as SDF for a netlist.")
    parser.add_argument("--study", type=Path, required=True)
    parser.add_argument("--package", required=True)
    parser.add_argument("--count", type=int, required=True)
    parser.add_argument("--verilog", type=Path, required=True)
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)

    try:
        record = json.loads(args.study.read_text())
        table = pushout_table(record, args.package, args.count)
        text = sdf_text(table, read_netlist(args.verilog.read_text(), str(args.verilog)))
        args.out.parent.mkdir(parents=True, exist_ok=True)
        args.out.write_text(text)
    except (OSError, ValueError) as error:
        print(f"pushout-sdf: {error}", file=sys.stderr)
        return 1
    print(f"pushout-sdf: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
