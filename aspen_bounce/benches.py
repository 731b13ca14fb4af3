"""Arc and capacitance benches: points, decks and what they measure."""

from dataclasses import dataclass

from . import measure
from .cells import driver_sum
from .spice import Deck, render, subcircuits

START = 0.1e-9
TAIL = 0.1e-9
SLEW_SPAN = 0.8
CAPACITANCE_SLEW = 0.1e-9
CAPACITANCE_SETTLE = 3e-9
CAPACITANCE_STEP = 2e-12
POINTS_PER_DECK = 6


@dataclass(frozen=True)
class Point:
    index: int
    slew: float
    load: float
    settle: float

    @property
    def ramp(self):
        return self.slew / SLEW_SPAN

    @property
    def start(self):
        return START

    @property
    def width(self):
        return self.settle

    @property
    def first_end(self):
        return self.start + self.ramp + self.width

    @property
    def second_end(self):
        return self.first_end + self.ramp + self.settle

    @property
    def stop(self):
        return self.second_end + TAIL

    @property
    def edge_end(self):
        return self.start + self.ramp + self.settle

    @property
    def edge_stop(self):
        return self.edge_end + TAIL

    @property
    def period(self):
        return 2 * self.stop

    @property
    def names(self):
        edges = [f"out_{edge}_{level}" for edge in ("rise", "fall") for level in ("lo", "mid", "hi")]
        return [f"p{self.index}_{name}" for name in ("in_rise", "in_fall", *edges, "end_first", "end_second")]


def swing(corner, pin):
    return corner.vddio if pin.domain == "pad" else corner.vdd


def rail(corner, name):
    levels = {"vdd": corner.vdd, "vss": 0.0, "vddio": corner.vddio}
    if name not in levels:
        raise ValueError(f"unknown rail {name!r}")
    return levels[name]


# Three-state edges: the table each fills, the data level that gives it, and what holds the pad.
# Disable is Liberty's 0 to Z for the rise tables and 1 to Z for the fall tables.
THREE_STATE_EDGES = {
    "three_state_enable": (
        {"name": "rise", "data": "vdd", "hold": "vss"},
        {"name": "fall", "data": "vss", "hold": "vddio"},
    ),
    "three_state_disable": (
        {"name": "rise", "data": "vss", "pull": "vddio", "driver": "nmos"},
        {"name": "fall", "data": "vdd", "pull": "vss", "driver": "pmos"},
    ),
}
TEMPLATES = {"combinational": "arc.sp.j2", "three_state_enable": "enable.sp.j2",
             "three_state_disable": "disable.sp.j2"}
NAMES = {"three_state_enable": ("in", "start", "lo", "mid", "hi", "end"),
         "three_state_disable": ("held", "start", "in", "upper", "lower", "end")}

def pull_current(cell):
    if not cell.pull_current or cell.pull_current <= 0:
        raise ValueError(f"{cell.name} has no disable pull current")
    return cell.pull_current


def point_names(arc, point):
    if arc.kind == "combinational":
        return point.names
    return [f"p{point.index}_{edge['name']}_{name}" for edge in THREE_STATE_EDGES[arc.kind] for name in NAMES[arc.kind]]


def edges(cell, arc, corner):
    found = []
    for edge in THREE_STATE_EDGES[arc.kind]:
        entry = {"name": edge["name"], "data": rail(corner, edge["data"])}
        if "hold" in edge:
            entry["hold"] = rail(corner, edge["hold"])
        if "pull" in edge:
            entry["pull"] = rail(corner, edge["pull"])
            entry["saves"] = cell.driver_vectors(edge["driver"])
            entry["driver"] = driver_sum(entry["saves"])
        found.append(entry)
    return found


def arc_decks(cell, arc, corner, netlist_text, points, label):
    """One deck per group of points; a group is one sweep whose .control block runs every point."""
    if arc.kind not in TEMPLATES:
        raise ValueError(f"{cell.name} {arc.name}: no bench for timing type {arc.kind}")
    models = subcircuits(netlist_text, [cell.name])
    in_swing = swing(corner, cell.pin(arc.related))
    out_swing = swing(corner, cell.pin(arc.pin))
    rising = arc.sense == "positive_unate"
    context = {"cell": cell.name, "related": arc.related, "pin": arc.pin, "corner": corner,
               "subcircuits": models, "ties": {name: rail(corner, level) for name, level in arc.ties},
               "ports": cell.ports, "in_swing": in_swing, "out_swing": out_swing, "step": arc.step}
    if arc.kind != "combinational":
        context.update(data=arc.data, edges=edges(cell, arc, corner), release=START,
                       in_from=0.0 if rising else in_swing, in_to=in_swing if rising else 0.0,
                       in_edge="rise" if rising else "fall")
    if arc.kind == "three_state_disable":
        context["pull_resistance"] = corner.vddio / pull_current(cell)
    decks = []
    for first in range(0, len(points), POINTS_PER_DECK):
        group = [Point(position, point.slew, point.load, arc.settle)
                 for position, point in enumerate(points[first:first + POINTS_PER_DECK])]
        text = render(TEMPLATES[arc.kind], points=group, **context)
        decks.append(Deck(f"{label}/{first // POINTS_PER_DECK}", text,
                          [name for point in group for name in point_names(arc, point)]))
    return decks


def arc_results(cell, arc, corner, decks, points, results):
    """{(slew, load): {table: seconds}} from the decks' printed values."""
    found = {}
    out_swing = swing(corner, cell.pin(arc.pin))
    for number, (deck, values) in enumerate(zip(decks, results)):
        group = points[number * POINTS_PER_DECK:(number + 1) * POINTS_PER_DECK]
        for position, point in enumerate(group):
            timed = Point(position, point.slew, point.load, arc.settle)
            if arc.kind == "combinational":
                tables = measure.arc_point(values, position, arc.sense, out_swing, timed.first_end, where=deck.name)
            elif arc.kind == "three_state_enable":
                tables = measure.enable_point(values, position, out_swing, where=deck.name)
            else:
                tables = measure.disable_point(values, position, out_swing, pull_current(cell), where=deck.name)
            found[(point.slew, point.load)] = tables
    return found


def capacitance_deck(cell, pin, corner, netlist_text, label, loads):
    """Charge from a ramp on one pin; every other input is held low, so a three-state pad's driver is off."""
    level = swing(corner, cell.pin(pin))
    ties = {other.name: 0.0 for other in cell.pins if other.direction == "input" and other.name != pin}
    ramp = CAPACITANCE_SLEW / SLEW_SPAN
    start = START
    rise_end = start + ramp + CAPACITANCE_SETTLE
    width = rise_end - start - ramp
    fall_start = start + ramp + width
    stop = fall_start + ramp + CAPACITANCE_SETTLE
    text = render("capacitance.sp.j2", cell=cell.name, pin=pin, corner=corner,
                  subcircuits=subcircuits(netlist_text, [cell.name]), ties=ties,
                  ports=cell.ports, swing=level, start=start, ramp=ramp, width=width, period=2 * stop,
                  rise_end=rise_end, fall_start=fall_start, stop=stop, loads=loads, step=CAPACITANCE_STEP)
    return Deck(label, text, ["charge_rise", "charge_fall"])


# Immunity bench: a receiving pad loaded once, then one triangular pulse a step
IMMUNITY_START = 0.5e-9
IMMUNITY_TAIL = 4e-9
IMMUNITY_END = 0.1e-9
IMMUNITY_STEP = 5e-12
IMMUNITY_STEPS_PER_WIDTH = 50
IMMUNITY_NAMES = ("rest", "extreme", "end")
SIDES = ("low", "high")


def receiving_arc(cell):
    """The pad-to-p2c arc of a receiving cell, or None for an output-only pad."""
    return next((arc for arc in cell.arcs
                 if arc.kind == "combinational" and cell.pin(arc.related).domain == "pad"
                 and cell.pin(arc.pin).domain == "core"), None)


def _rest(corner, side):
    if side not in SIDES:
        raise ValueError(f"noise immunity side {side!r} is neither low nor high")
    return 0.0 if side == "low" else corner.vddio


def immunity_base(cell, corner, netlist_text, side, load, label):
    """The receiving pad at rest with its p2c load, to which immunity_step applies each pulse."""
    arc = receiving_arc(cell)
    if arc is None:
        raise ValueError(f"{cell.name} has no pad-to-core arc to measure immunity on")
    text = render("immunity.sp.j2", cell=cell.name, pin=arc.related, output=arc.pin, side=side,
                  corner=corner, subcircuits=subcircuits(netlist_text, [cell.name]),
                  ties={name: rail(corner, level) for name, level in arc.ties}, ports=cell.ports,
                  load=load, rest=_rest(corner, side))
    return Deck(label, text, [])


def immunity_step(output, corner, side, width, height):
    """Control lines of one pulse: a positive one from 0 V for noise_immunity_low, a negative one
    from vddio for _high. Returns the lines and the names they print."""
    if not width > 0:
        raise ValueError(f"pulse width {width!r} is not positive")
    rest = _rest(corner, side)
    peak = height if side == "low" else corner.vddio - height
    stop = IMMUNITY_START + width + IMMUNITY_TAIL
    text = render("immunity_step.j2", output=output, side=side, width=width, height=height, rest=rest,
                  peak=peak, start=IMMUNITY_START, step=min(IMMUNITY_STEP, width / IMMUNITY_STEPS_PER_WIDTH),
                  stop=stop, end=stop - IMMUNITY_END)
    return text, list(IMMUNITY_NAMES)
