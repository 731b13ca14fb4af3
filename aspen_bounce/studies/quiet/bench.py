"""The quiet-driver bench: a DC-on output pad with a pulse on its own source rail, through the signal path
to an sg13g2_IOPadIn on clean supplies, and what one pulse shows."""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from ... import benches, immunity, measure
from ...cells import cell as cell_definition
from ...spice import Deck, render, subcircuits

NS, PF = 1e-9, 1e-12
RECEIVER = "sg13g2_IOPadIn"
SIDES = ("low", "high")
RAILS = {"low": "iovss", "high": "iovdd"}

# Bench timing. After a 20 ns full swing Out4mA in PGA1 takes 7.8 ns to bring p2c back to rest,
# so the tail after the pulse is 12 ns. The step is bounded as the immunity bench bounds it.
START = 1e-9
TAIL = 12e-9
END = 0.1e-9
STEP = benches.IMMUNITY_STEP
STEPS_PER_WIDTH = benches.IMMUNITY_STEPS_PER_WIDTH
NAMES = ("pad_rest", "rest", "extreme", "node", "end")

# The driver's pad must rest within this share of vddio of its rail before the pulse
PAD_SHARE = 0.10

class QuietError(ValueError):
    pass


# Settings

@dataclass(frozen=True)
class Study:
    curves: tuple
    immune_widths: int
    widths: tuple = ()


def _list(data, key, where, allowed):
    names = data.get(key)
    if not isinstance(names, list) or not names or not all(isinstance(name, str) for name in names):
        raise QuietError(f"{where}: {key} must list names")
    unknown = [name for name in names if name not in allowed]
    if unknown:
        raise QuietError(f"{where}: {key} names {', '.join(unknown)}, not among {', '.join(sorted(allowed))}")
    if len(set(names)) != len(names):
        raise QuietError(f"{where}: {key} names one twice")
    return names


def _keys(data, known, where):
    unknown = sorted(set(data) - set(known))
    if unknown:
        raise QuietError(f"{where}: unknown key {', '.join(unknown)}")


def _curves(entry, where, packages, drivers):
    _keys(entry, ("cells", "packages", "sides", "widths_ns"), where)
    return [(cell, package, side) for cell in _list(entry, "cells", where, drivers)
            for package in _list(entry, "packages", where, packages)
            for side in _list(entry, "sides", where, SIDES)]


def output_capable(cells):
    """Names of the cells the bench can hold on: a c2p input and a pad that drives."""
    return {name for name, cell in cells.items()
            if "c2p" in cell.ports and any(pin.name == "pad" and pin.direction in ("output", "inout")
                                           for pin in cell.pins)}


def read_settings(path, packages, cells):
    """(full Study, CI sample Study) from config/quiet.toml."""
    where = str(path)
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise QuietError(f"can't read {path}: {error}") from None
    _keys(data, ("immune_widths", "curves", "sample"), where)
    drivers = output_capable(cells)

    count = data.get("immune_widths")
    if isinstance(count, bool) or not isinstance(count, int) or count < 2:
        raise QuietError(f"{where}: immune_widths must be a whole number from 2, not {count!r}")
    entries = data.get("curves")
    if not isinstance(entries, list) or not entries or not all(isinstance(entry, dict) for entry in entries):
        raise QuietError(f"{where}: no [[curves]] table")
    curves = []
    for number, entry in enumerate(entries, 1):
        if "widths_ns" in entry:
            raise QuietError(f"{where} [[curves]] {number}: widths_ns belongs to the sample")
        curves += _curves(entry, f"{where} [[curves]] {number}", packages, drivers)
    if len(set(curves)) != len(curves):
        raise QuietError(f"{where}: a curve is listed twice")

    sample = data.get("sample")
    if not isinstance(sample, dict):
        raise QuietError(f"{where}: no [sample] table")
    widths = sample.get("widths_ns")
    if (not isinstance(widths, list) or not widths
            or not all(not isinstance(width, bool) and isinstance(width, (int, float)) for width in widths)):
        raise QuietError(f"{where} [sample]: widths_ns must list widths")
    widths = [width * NS for width in widths]
    if any(later <= earlier for earlier, later in zip(widths, widths[1:])):
        raise QuietError(f"{where} [sample]: widths_ns must rise")
    if not (immunity.NARROWEST <= widths[0] and widths[-1] <= immunity.WIDEST):
        raise QuietError(f"{where} [sample]: widths_ns must lie from {immunity.NARROWEST / NS:g} to "
                         f"{immunity.WIDEST / NS:g} ns")
    small = Study(tuple(_curves(sample, f"{where} [sample]", packages, drivers)), count, tuple(widths))
    return Study(tuple(curves), count), small


# Bench

@dataclass(frozen=True)
class Bench:
    cell: str
    package: object
    side: str
    load: float
    board_load: float

    def __post_init__(self):
        if self.side not in SIDES:
            raise QuietError(f"side {self.side!r} is neither low nor high")

    def label(self, corner):
        return f"quiet/{corner.name}/{self.cell}/{self.package.name}/{self.side}"


def _number(value):
    return f"{value:.6g}"


def driver_ports(cell):
    """Nodes of the driver's ports: c2p_en high so that it drives, p2c of a bidirectional pad left open."""
    nodes = {"c2p": "c2p", "c2p_en": "vdd", "iovdd": "iovdd", "iovss": "iovss", "pad": "pad",
             "p2c": "p2c_driver", "vdd": "vdd", "vss": "vss"}
    missing = [port for port in cell.ports if port not in nodes]
    if missing or "c2p" not in cell.ports or "pad" not in cell.ports:
        raise QuietError(f"{cell.name} is not an output pad the quiet bench can hold (ports {', '.join(cell.ports)})")
    return [nodes[port] for port in cell.ports]


def receiver_ports():
    nodes = {"iovdd": "rx_iovdd", "iovss": "rx_iovss", "p2c": "p2c", "pad": "pad_rx", "vdd": "rx_vdd",
             "vss": "rx_vss"}
    return [nodes[port] for port in cell_definition(RECEIVER).ports]


def rest_level(side, corner):
    return 0.0 if side == "low" else corner.vddio


def base_deck(bench, corner, netlist_text):
    """The driver held on and the receiver at rest, to which each step applies its pulse."""
    cell = cell_definition(bench.cell)
    package = bench.package
    text = render("quiet.sp.j2", cell=bench.cell, side=bench.side, package=package, rail=RAILS[bench.side],
                  receiver=RECEIVER, load=bench.load, corner=corner,
                  subcircuits=subcircuits(netlist_text, [bench.cell, RECEIVER]),
                  rest=rest_level(bench.side, corner), c2p=0.0 if bench.side == "low" else corner.vdd,
                  driver_ports=driver_ports(cell), receiver_ports=receiver_ports(),
                  path={"resistance": _number(package.resistance), "inductance": _number(package.inductance),
                        "capacitance": _number(package.capacitance)},
                  board_load=_number(bench.board_load))
    return Deck(bench.label(corner), text, [])


def pulse(side, rail, height, corner):
    """(rest, peak) of the pulse: positive from 0 V on iovss for the low side, negative from vddio on
    iovdd for the high side."""
    if side not in SIDES:
        raise QuietError(f"side {side!r} is neither low nor high")
    if rail != RAILS[side]:
        raise QuietError(f"a {side}-side pulse goes on the driver's own source rail {RAILS[side]}, not on {rail}")
    if not (isinstance(height, (int, float)) and math.isfinite(height)) or height < 0:
        direction = "rises from 0 V" if side == "low" else "falls from vddio"
        raise QuietError(f"a {side}-side pulse {direction}, so its height must be from 0 V, not {height!r}")
    if height > corner.vddio:
        raise QuietError(f"a height of {height:.4g} V is more than the full swing {corner.vddio:g} V")
    rest = rest_level(side, corner)
    return rest, rest + height if side == "low" else rest - height


def step_text(side, rail, corner, width, height):
    """Control lines of one pulse and the names they print."""
    if not (isinstance(width, (int, float)) and math.isfinite(width)) or width <= 0:
        raise QuietError(f"pulse width {width!r} is not positive")
    rest, peak = pulse(side, rail, height, corner)
    stop = START + width + TAIL
    text = render("quiet_step.j2", side=side, rail=rail, width=width, height=height, rest=rest, peak=peak,
                  start=START, step=min(STEP, width / STEPS_PER_WIDTH), stop=stop, end=stop - END)
    return text, list(NAMES)


@dataclass(frozen=True)
class Run:
    flipped: bool
    node: float


def read_run(values, side, corner, where):
    """Whether p2c flipped past vdd/2, and the extreme level of the receiver's pad node (highest on the
    low side, lowest on the high side). Rest levels must be right before the pulse and p2c back at the end."""
    found = {name: measure.value(values, name, where) for name in NAMES}
    rail = rest_level(side, corner)
    if abs(found["pad_rest"] - rail) > PAD_SHARE * corner.vddio:
        raise QuietError(f"{where}: the driver's pad rests at {found['pad_rest']:.4g} V before the pulse, not "
                         f"within {PAD_SHARE:.0%} of vddio of {rail:g} V")
    level = 0.0 if side == "low" else corner.vdd
    for name, moment in (("rest", "before the pulse"), ("end", "at the end")):
        if abs(found[name] - level) > measure.SETTLED * corner.vdd:
            raise QuietError(f"{where}: p2c at {found[name]:.4g} V {moment}, where the pad holds it at {level:g} V")
    flipped = found["extreme"] > corner.vdd / 2 if side == "low" else found["extreme"] < corner.vdd / 2
    return Run(flipped, found["node"])
