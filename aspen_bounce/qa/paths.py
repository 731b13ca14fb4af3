"""The timed path and readers rows: OpenSTA times a path through two pads and a board net against one
ngspice run of it, and OpenSTA and Yosys read what the timed path wrote and a design that places pads."""

import math
import os
import re
import shutil
import signal
import subprocess
from datetime import datetime, timezone
from pathlib import Path

from .. import measure
from ..cells import cell as cell_definition
from ..config import ConfigError, kit_root, read_packages
from ..spice import Deck, render, subcircuits
from .entries import ReaderEntry, RoundTripEntry, path_entry
from .library import NS, PF, QAError
from .pins import SLEW_SPAN, STEP
from .rows import _rounded

ROOT = Path(__file__).parents[2]
STA_DIR = ROOT / "sta"
YOSYS_DIR = ROOT / "yosys"
GENERATOR = "aspen_bounce.qa.paths (make qa)"

EDGES = ("rise", "fall")
DESIGN = "timed_path"
NET = "board"
GUARD_S = 300

# The SDF holds delays in ns to this many decimals, so each annotated arc is rounded by up to half a unit
# of the last one
SDF_DIGITS = 4
ARRIVAL_DIGITS = 6

PATH_START = 0.1e-9
PATH_TAIL = 0.1e-9
PATH_NAMES = ("path_rise", "path_fall", "last_rise", "last_fall", "board_rise", "board_fall", "level_start",
              "level_high", "level_end", "board_high", "board_end")

STDCELL = "libs.ref/sg13g2_stdcell/lib"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
WARNING = re.compile(r"^\s*(\S+:\s*)?(warning|error)\b", re.IGNORECASE)


# Settings

def _text_setting(entry, key, where):
    value = entry.get(key)
    if not isinstance(value, str) or not value:
        raise QAError(f"{where} {key} must be a name")
    return value


def _number_setting(entry, key, where, scale):
    value = entry.get(key)
    if (not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value)
            or value <= 0):
        raise QAError(f"{where} {key} must be a positive number")
    return value * scale


def read_timed_path(entry, where, folder):
    """Cells, package and the path's settings in SI units; the package comes from packages.toml in folder."""
    try:
        packages = read_packages(Path(folder) / "packages.toml")
    except (OSError, ConfigError) as error:
        raise QAError(f"{where}: {error}") from None
    name = _text_setting(entry, "package", where)
    if name not in packages:
        raise QAError(f"{where} package {name} is not in {Path(folder) / 'packages.toml'}")
    return {"driver": _text_setting(entry, "driver", where), "receiver": _text_setting(entry, "receiver", where),
            "package": packages[name], "board": _number_setting(entry, "board_pf", where, PF),
            "slew": _number_setting(entry, "slew_ns", where, NS), "load": _number_setting(entry, "load_pf", where, PF),
            "settle": _number_setting(entry, "settle_ns", where, NS)}


def read_readers(entry, where):
    setting = {key: _text_setting(entry, key, where) for key in ("input_pad", "output_pad", "stdcell")}
    if setting["input_pad"] == setting["output_pad"]:
        raise QAError(f"{where} names {setting['input_pad']} for both pads, so their counts can't be told apart")
    return setting


# Decks and what they print

def _nodes(cell, renamed):
    return [renamed.get(port, port) for port in cell.ports]


def path_deck(driver, receiver, corner, netlist_text, setting, inductance, label):
    """The whole path in one transient: c2p rises, settles, falls and settles."""
    for cell, needed in ((driver, ("c2p", "pad")), (receiver, ("pad", "p2c"))):
        missing = [name for name in needed if name not in cell.ports]
        if missing:
            raise QAError(f"{cell.name} has no {', '.join(missing)} port")
    package = setting["package"]
    ramp = setting["slew"] / SLEW_SPAN
    fall_start = PATH_START + ramp + setting["settle"]
    end = fall_start + ramp + setting["settle"]
    times = {name: _rounded(time) for name, time in (
        ("rise_start", PATH_START), ("rise_end", PATH_START + ramp), ("fall_start", fall_start),
        ("fall_end", fall_start + ramp), ("end", end), ("stop", end + PATH_TAIL))}

    # The driver is enabled; a bidirectional receiver keeps its own driver off
    ties = [("c2p_en", corner.vdd)] if "c2p_en" in driver.ports else []
    ties += [(f"receiver_{name}", 0) for name in ("c2p_en", "c2p") if name in receiver.ports]
    driver_nodes = _nodes(driver, {"pad": "die", "p2c": "driver_p2c"})
    receiver_nodes = _nodes(receiver, {"pad": "board", "c2p": "receiver_c2p", "c2p_en": "receiver_c2p_en"})

    text = render("qa_path.sp.j2", driver=driver.name, receiver=receiver.name, corner=corner,
                  package=package.name, resistance=_rounded(package.resistance),
                  capacitance=_rounded(package.capacitance), inductance=_rounded(inductance),
                  board=_rounded(setting["board"]), slew=setting["slew"], load=_rounded(setting["load"]),
                  subcircuits=subcircuits(netlist_text, [driver.name, receiver.name]), ties=ties,
                  driver_nodes=driver_nodes, receiver_nodes=receiver_nodes, step=STEP, names=PATH_NAMES, **times)
    return Deck(label, text, list(PATH_NAMES))


def path_point(values, corner, where):
    """Path delay (seconds) of each edge, c2p at vdd/2 to p2c at vdd/2, and the board node's own delay."""
    for node, name, level, swing in (
            ("p2c", "level_start", 0.0, corner.vdd), ("p2c", "level_high", corner.vdd, corner.vdd),
            ("p2c", "level_end", 0.0, corner.vdd), ("board", "board_high", corner.vddio, corner.vddio),
            ("board", "board_end", 0.0, corner.vddio)):
        found = measure.value(values, name, where)
        if abs(found - level) > measure.SETTLED * swing:
            raise measure.MeasureError(f"{where}: {node} at {found:.4g} V where it should sit at {level:.4g} V ({name})")
    found = {}
    for edge in EDGES:
        first = measure.value(values, f"path_{edge}", where)
        last = measure.value(values, f"last_{edge}", where)

        # A board that rings back through the receiver's threshold makes p2c cross more than once
        if abs(last - first) > STEP:
            raise measure.MeasureError(f"{where}: p2c crosses vdd/2 again {(last - first) / 1e-12:.4g} ps after "
                                       f"its first {edge}")
        found[edge] = first
        found[f"board_{edge}"] = measure.value(values, f"board_{edge}", where)
    return found


# Files for OpenSTA

def _number(value):
    return f"{value:.6g}"


def spef_text(design, net, driver_pin, receiver_pin, package, board):
    """SPEF of the board net: the package capacitance on the die node, its resistance to the board node,
    which the receiver's pin sits on, and the board capacitance there. Units are pF and Ohm."""
    stamp = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M:%S UTC")
    total = (package.capacitance + board) / PF
    lines = [
        f"// Generated by {GENERATOR}: board net of the timed path, {package.name} package R and C "
        "without its L, and the board capacitance",
        '*SPEF "IEEE 1481-1998"',
        f'*DESIGN "{design}"',
        f'*DATE "{stamp}"',
        '*VENDOR "aspen-bounce"',
        '*PROGRAM "aspen_bounce.qa.paths"',
        '*VERSION "1"',
        '*DESIGN_FLOW "MISSING_NETS" "PIN_CAP NONE"',
        "*DIVIDER /",
        "*DELIMITER :",
        "*BUS_DELIMITER [ ]",
        "*T_UNIT 1 NS",
        "*C_UNIT 1 PF",
        "*R_UNIT 1 OHM",
        "*L_UNIT 1 HENRY",
        "",
        f"*D_NET {net} {_number(total)}",
        "*CONN",
        f"*I {driver_pin} O",
        f"*I {receiver_pin} I",
        "*CAP",
        f"1 {driver_pin} {_number(package.capacitance / PF)}",
        f"2 {receiver_pin} {_number(board / PF)}",
        "*RES",
        f"1 {driver_pin} {receiver_pin} {_number(package.resistance)}",
        "*END",
    ]
    return "\n".join(lines) + "\n"


def verilog_text(design, driver, receiver, enabled):
    """The two pads joined by the board net, the driver's c2p_en tied high where it has one."""
    enable = ", .c2p_en(1'b1)" if enabled else ""
    return (f"// Generated by {GENERATOR}: the timed path's two pads\n"
            f"module {design} (c2p, p2c);\n"
            "  input c2p;\n"
            "  output p2c;\n"
            f"  wire {NET};\n\n"
            f"  {driver} driver (.c2p(c2p){enable}, .pad({NET}));\n"
            f"  {receiver} receiver (.pad({NET}), .p2c(p2c));\n"
            "endmodule\n")


def _tcl_word(value):
    text = str(value)
    if any(character in text for character in "{}\\\n"):
        raise QAError(f"{text!r} can't be passed to Tcl in braces")
    return "{" + text + "}"


def tcl_preamble(script, settings):
    lines = [f"# Generated by {GENERATOR}: settings of {Path(script).name}"]
    lines += [f"set {name} {_tcl_word(value)}" for name, value in settings.items()]
    lines.append(f"source {_tcl_word(script)}")
    return "\n".join(lines) + "\n"


def _yosys_word(value):
    text = str(value)
    if not text or any(character.isspace() or character in "{}\\\"'" for character in text):
        raise QAError(f"{text!r} can't be passed to Yosys as one word")
    return text


# Tools

def run_tool(command, folder, log_path):
    """Exit status and output (stdout and stderr together) of a tool, kept in log_path. A missing tool or
    the wall-clock guard fails the row."""
    if shutil.which(command[0]) is None:
        raise QAError(f"{command[0]} is not on PATH")
    try:
        process = subprocess.Popen(command, cwd=folder, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True, errors="replace", start_new_session=True)
    except OSError as error:
        raise QAError(f"{command[0]} did not start: {error}") from None

    # Yosys runs ABC as a child, so the whole process group goes on a time-out or a stop
    try:
        output, _ = process.communicate(timeout=GUARD_S)
    except BaseException as error:
        os.killpg(process.pid, signal.SIGKILL)
        process.communicate()
        if isinstance(error, subprocess.TimeoutExpired):
            raise QAError(f"{command[0]} killed after the {GUARD_S} s wall-clock guard") from None
        raise
    Path(log_path).write_text(output)
    return process.returncode, output


def run_sta(preamble_path, log_path):
    return run_tool(["sta", "-no_init", "-no_splash", "-exit", str(preamble_path)], Path(preamble_path).parent,
                    log_path)


ARRIVAL = re.compile(rf"^arrival (rise|fall) (\S+) ({NUMBER})$")


def sta_arrivals(output, status, where):
    """Each edge's path from the arrival lines of sta/timed_path.tcl, as [(pin, seconds), ...]. Any other
    line but a blank one, a non-zero exit or a missing edge fails."""
    paths = {}
    for line in output.splitlines():
        match = ARRIVAL.match(line)
        if match:
            paths.setdefault(match[1], []).append((match[2], float(match[3]) * NS))
        elif line.strip():
            kind = "printed" if WARNING.match(line) else "printed a line the check does not know:"
            raise QAError(f"{where}: OpenSTA {kind} {line.strip()!r}")
    if status:
        raise QAError(f"{where}: OpenSTA exited with status {status}")
    for edge in EDGES:
        points = paths.get(edge)
        if not points or points[-1][0] != "p2c":
            raise QAError(f"{where}: no {edge} arrival at p2c")
    return paths


def sdf_tolerance(points):
    """How far the path read back from the SDF may lie from the path that wrote it: half a unit of the SDF's
    last digit for each arc of the path, and half a unit of the printed arrival for each of the two runs."""
    arcs = len(points) - 1
    return (arcs * 0.5 * 10 ** -SDF_DIGITS + 2 * 0.5 * 10 ** -ARRIVAL_DIGITS) * NS


# Timed path

def _check_inside(table, slew, load, what):
    if not (table.slews[0] <= slew <= table.slews[-1] and table.loads[0] <= load <= table.loads[-1]):
        raise QAError(f"{what} at {slew / NS:.4g} ns and {load / PF:.4g} pF lies outside its table "
                      f"({table.slews[0] / NS:.4g} to {table.slews[-1] / NS:.4g} ns, "
                      f"{table.loads[0] / PF:.4g} to {table.loads[-1] / PF:.4g} pF)")


def check_setting(library, setting):
    """Refuse a path that OpenSTA would time off the written tables."""
    driver, receiver = setting["driver"], setting["receiver"]

    # OpenSTA's load on the driver holds both pad pins besides the net's own capacitance
    pins = [library.capacitance(name, "pad") for name in (driver, receiver)
            if library.has_attribute(name, "pad", "capacitance")]
    load = setting["package"].capacitance + setting["board"] + sum(pins)
    for edge, delay, transition in (("rise", "cell_rise", "rise_transition"), ("fall", "cell_fall", "fall_transition")):
        driven = library.table(driver, "pad", "c2p", "combinational", delay)
        _check_inside(driven, setting["slew"], load, f"{driver} c2p to pad {delay}")
        pad_slew = library.table(driver, "pad", "c2p", "combinational", transition).at(setting["slew"], load)
        received = library.table(receiver, "p2c", "pad", "combinational", delay)
        _check_inside(received, pad_slew, setting["load"], f"{receiver} pad to p2c {delay}")


def _clear(folder):
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)


def _outputs(out_dir, row):
    if out_dir is None:
        raise QAError("no out folder for the row's files")
    return Path(out_dir).resolve() / row


def timed_path_files(out_dir):
    folder = _outputs(out_dir, "timed_path")
    return {"folder": folder, "verilog": folder / f"{DESIGN}.v", "spef": folder / f"{DESIGN}.spef",
            "sdf": folder / f"{DESIGN}.sdf"}


def check_timed_path(library, setting, corner, netlist_text, runner, out_dir):
    # Files from an earlier run must not reach the readers row
    files = timed_path_files(out_dir)
    folder = files["folder"]
    _clear(folder)

    driver = cell_definition(setting["driver"])
    receiver = cell_definition(setting["receiver"])
    check_setting(library, setting)
    package = setting["package"]
    enabled = library.has_pin(driver.name, "c2p_en")
    files["verilog"].write_text(verilog_text(DESIGN, driver.name, receiver.name, enabled))
    files["spef"].write_text(spef_text(DESIGN, NET, "driver:pad", "receiver:pad", package, setting["board"]))

    # OpenSTA with the SPEF, then with the SDF that it wrote
    common = {"liberty": Path(library.path).resolve(), "verilog": files["verilog"], "design": DESIGN,
              "slew": _number(setting["slew"] / NS), "load": _number(setting["load"] / PF)}
    runs = {"spef": {"spef": files["spef"], "sdf_out": files["sdf"], "sdf_digits": SDF_DIGITS},
            "sdf": {"sdf": files["sdf"]}}
    found = {}
    for name, settings in runs.items():
        preamble = folder / f"sta_{name}.tcl"
        preamble.write_text(tcl_preamble(STA_DIR / "timed_path.tcl", {**common, **settings}))
        log = folder / f"sta_{name}.log"
        status, output = run_sta(preamble, log)
        found[name] = sta_arrivals(output, status, f"timed path with the {name.upper()} (log {log})")
        if name == "spef" and not files["sdf"].is_file():
            raise QAError(f"OpenSTA wrote no SDF (log {log})")

    # ngspice on the full package RLC, and once without L for the figure
    labels = {inductance: f"qa/{corner.name}/timed_path/{driver.name}/{'rlc' if inductance else 'rc'}"
              for inductance in (package.inductance, 0.0)}
    decks = [path_deck(driver, receiver, corner, netlist_text, setting, inductance, label)
             for inductance, label in labels.items()]
    results = runner.run(decks, label=f"{corner.name} qa timed path")
    full, rc_only = (path_point(values, corner, deck.name) for deck, values in zip(decks, results))

    condition = f"{receiver.name}, {package.name} and {setting['board'] / PF:.4g} pF board"
    entries = []
    for edge in EDGES:
        arrivals = dict(found["spef"][edge])
        if "receiver/pad" not in arrivals:
            raise QAError(f"OpenSTA's {edge} path does not pass the receiver's pad")
        entries.append(path_entry(driver.name, edge, arrivals["p2c"], full[edge], rc_only[edge], setting["slew"],
                                  setting["load"], condition, (arrivals["receiver/pad"], full[f"board_{edge}"])))
    for edge in EDGES:
        with_spef, from_sdf = found["spef"][edge], found["sdf"][edge]
        entries.append(RoundTripEntry(driver.name, f"SDF {edge}", with_spef[-1][1], from_sdf[-1][1],
                                      sdf_tolerance(with_spef), condition))
    return entries


# Readers

REPORT_NET = [re.compile(pattern) for pattern in (
    r"^Net \S+$", rf"^ (Pin|Wire|Total) capacitance: {NUMBER}(-{NUMBER})?$", r"^ Number of (drivers|loads|pins): \d+$",
    r"^(Driver|Load) pins$", rf"^ \S+ \w+ \(\S+\)( {NUMBER}(-{NUMBER})?)?$")]
WIRE_CAPACITANCE = re.compile(rf"^ Wire capacitance: ({NUMBER})(?:-({NUMBER}))?$")
PIN_COUNT = re.compile(r"^ Number of (drivers|loads): (\d+)$")
ANNOTATED_HEADER = [re.compile(pattern) for pattern in (
    r"^\s+Not\s*$", r"^Delay type\s+Total\s+Annotated\s+Annotated\s*$", r"^-+$")]
ANNOTATED_ROW = re.compile(r"^(cell arcs|internal net arcs|net arcs from primary inputs|net arcs to primary outputs)"
                           r"\s+(\d+)\s+(\d+)\s+(\d+)\s*$")
ANNOTATED_TOTAL = re.compile(r"^\s+(\d+)\s+(\d+)\s+(\d+)\s*$")
STEP_LINE = re.compile(r"^step (spef|sdf)$")

# report_net prints capacitance to six decimals of a pF
WIRE_TOLERANCE = 1e-6


def read_written_entries(output, status, wire_capacitance):
    """One entry for the SPEF and one for the SDF from sta/read_written.tcl's output. A line before the
    first step counts against the SPEF, since reading it is the first thing that can go wrong."""
    problems = {"spef": [], "sdf": []}
    seen = {"spef": False, "sdf": False}
    step = "spef"
    wire, pins, total = None, {}, None
    for line in output.splitlines():
        match = STEP_LINE.match(line)
        if match:
            step = match[1]
            seen[step] = True
            continue
        if not line.strip():
            continue
        if WARNING.match(line):
            problems[step].append(line.strip())
            continue
        if step == "spef" and seen["spef"] and any(pattern.match(line) for pattern in REPORT_NET):
            match = WIRE_CAPACITANCE.match(line)
            if match:
                wire = float(match[2] or match[1]) * PF
            match = PIN_COUNT.match(line)
            if match:
                pins[match[1]] = int(match[2])
            continue
        if step == "sdf" and (ANNOTATED_ROW.match(line) or any(pattern.match(line) for pattern in ANNOTATED_HEADER)):
            continue
        if step == "sdf" and ANNOTATED_TOTAL.match(line):
            total = [int(number) for number in ANNOTATED_TOTAL.match(line).groups()]
            continue
        problems[step].append(f"a line the check does not know: {line.strip()!r}")

    for name in problems:
        if not seen[name]:
            problems[name].append(f"OpenSTA stopped before reading the {name.upper()} (exit status {status})")
    if status and seen["sdf"]:
        problems["sdf"].append(f"OpenSTA exited with status {status}")

    spef_detail = "no report of the net"
    if seen["spef"]:
        if wire is None:
            problems["spef"].append(f"no wire capacitance reported for the {NET} net")
        else:
            spef_detail = f"{wire / PF:.6g} pF on the {NET} net"
            if abs(wire - wire_capacitance) > WIRE_TOLERANCE * PF:
                problems["spef"].append(f"OpenSTA gives the {NET} net {wire / PF:.6g} pF of wire capacitance "
                                        f"where the SPEF holds {wire_capacitance / PF:.6g} pF")
        if pins != {"drivers": 1, "loads": 1}:
            problems["spef"].append(f"the {NET} net has {pins.get('drivers', 'no')} drivers and "
                                    f"{pins.get('loads', 'no')} loads, not one of each")
    sdf_detail = "no annotation report"
    if seen["sdf"]:
        if total is None:
            problems["sdf"].append("no total of annotated delay arcs")
        else:
            arcs, annotated, missing = total
            sdf_detail = f"{annotated} of {arcs} delay arcs annotated"
            if missing or not annotated or annotated != arcs:
                problems["sdf"].append(f"{missing} of {arcs} delay arcs not annotated from the SDF")
    return [ReaderEntry("OpenSTA", "SPEF", problems["spef"], spef_detail),
            ReaderEntry("OpenSTA", "SDF", problems["sdf"], sdf_detail)]


PORT_BITS = re.compile(r"^port bits: (\d+) input, (\d+) output$")
STATISTICS = re.compile(r"^\d+(\.\d+)*\. Printing statistics\.$")
STAT_CELLS = re.compile(r"^\s+(\d+)\s+\S+\s+cells$")
STAT_CELL = re.compile(r"^\s+(\d+)\s+(?:\S+\s+)?(\S+)$")


def yosys_entry(log_text, status, input_pad, output_pad, cells):
    """The mapped design from Yosys's log: its pads against its port bits, every cell a library cell, and no
    warning or error."""
    problems = []
    lines = log_text.splitlines()
    for line in lines:
        if WARNING.match(line):
            problems.append(line.strip())
    if status:
        problems.append(f"Yosys exited with status {status}")

    # synth prints statistics of its own, so only those after the port bit count are the mapped design's
    ports = [(index, PORT_BITS.match(line)) for index, line in enumerate(lines) if PORT_BITS.match(line)]
    if len(ports) != 1:
        problems.append(f"{len(ports)} port bit counts in the log, not one")
    starts = [index for index, line in enumerate(lines) if STATISTICS.match(line) and ports and index > ports[0][0]]
    if not starts:
        problems.append("no statistics of the mapped design in the log")
    if problems:
        return ReaderEntry("Yosys", "iopadmap design", problems, "no pad counts")

    # The cell list of the last statistics follows its cells line and ends at a blank line
    counts = {}
    listing = False
    for line in lines[starts[-1] + 1:]:
        if STAT_CELLS.match(line):
            listing = True
            continue
        if listing:
            match = STAT_CELL.match(line)
            if not match:
                break
            counts[match[2]] = counts.get(match[2], 0) + int(match[1])
    if not counts:
        problems.append("the last statistics list no cells")
    inputs, outputs = int(ports[0][1][1]), int(ports[0][1][2])
    placed = {input_pad: counts.get(input_pad, 0), output_pad: counts.get(output_pad, 0)}
    for pad, wanted, kind in ((input_pad, inputs, "input"), (output_pad, outputs, "output")):
        if placed[pad] != wanted:
            problems.append(f"{placed[pad]} {pad} for {wanted} {kind} port bits")
    strangers = sorted(name for name in counts if name not in cells)
    if strangers:
        problems.append(f"cells of neither library: {', '.join(strangers)}")
    detail = (f"{placed[input_pad]} {input_pad} and {placed[output_pad]} {output_pad} for {inputs} input and "
              f"{outputs} output port bits, {sum(counts.values())} cells")
    return ReaderEntry("Yosys", "iopadmap design", problems, detail)


LIBERTY_CELL = re.compile(r"^\s*cell\s*\(\s*\"?([^\s\")]+)\"?\s*\)", re.MULTILINE)


def stdcell_liberty(name):
    try:
        path = kit_root() / STDCELL / f"{name}.lib"
    except ConfigError as error:
        raise QAError(str(error)) from None
    if not path.is_file():
        raise QAError(f"no sg13g2_stdcell Liberty {path}")
    return path


def check_readers(library, setting, corner, netlist_text, runner, out_dir):
    files = timed_path_files(out_dir)
    missing = [name for name in ("verilog", "spef", "sdf") if not files[name].is_file()]
    if missing:
        raise QAError(f"the timed path wrote no {', '.join(name.upper() for name in missing)} "
                      f"in {files['folder']}")
    folder = _outputs(out_dir, "readers")
    _clear(folder)

    # OpenSTA
    spef_total = spef_capacitance(files["spef"])
    preamble = folder / "sta_read.tcl"
    preamble.write_text(tcl_preamble(STA_DIR / "read_written.tcl", {
        "liberty": Path(library.path).resolve(), "verilog": files["verilog"], "design": DESIGN, "net": NET,
        "spef": files["spef"], "sdf": files["sdf"]}))
    status, output = run_sta(preamble, folder / "sta_read.log")
    entries = read_written_entries(output, status, spef_total)

    # Yosys
    input_pad, output_pad = setting["input_pad"], setting["output_pad"]
    for name, pins in ((input_pad, ("pad", "p2c")), (output_pad, ("c2p", "c2p_en", "pad"))):
        absent = [pin for pin in pins if not library.has_pin(name, pin)]
        if absent:
            raise QAError(f"{name} has no {', '.join(absent)} pin for iopadmap")
    if not library.has_attribute(output_pad, "pad", "three_state"):
        raise QAError(f"{output_pad} pad has no three_state, and the design's outputs are three-state")
    stdcell = stdcell_liberty(setting["stdcell"])
    log = folder / "yosys.log"
    arguments = " ".join(_yosys_word(value) for value in (
        Path(library.path).resolve(), stdcell, input_pad, "p2c:pad", output_pad, "c2p_en:c2p:pad"))
    status, _ = run_tool(["yosys", "-q", "-l", str(log), "-p", f"tcl {YOSYS_DIR / 'pads.tcl'} {arguments}"],
                         folder, folder / "yosys.out")
    try:
        log_text = log.read_text(errors="replace")
    except OSError as error:
        raise QAError(f"Yosys left no log: {error.strerror}") from None
    cells = set(library.cells()) | set(LIBERTY_CELL.findall(stdcell.read_text(errors="replace")))
    entries.append(yosys_entry(log_text, status, input_pad, output_pad, cells))
    return entries


def spef_capacitance(spef_path):
    """Total capacitance of the board net as the SPEF gives it, in farads."""
    match = re.search(rf"^\*D_NET {NET} ({NUMBER})$", spef_path.read_text(), re.MULTILINE)
    if not match:
        raise QAError(f"{spef_path} has no *D_NET {NET}")
    return float(match[1]) * PF
