"""Arc and capacitance benches: points, decks and what they measure."""

from dataclasses import dataclass

from . import measure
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
    def period(self):
        return 2 * self.stop

    @property
    def names(self):
        edges = [f"out_{edge}_{level}" for edge in ("rise", "fall") for level in ("lo", "mid", "hi")]
        return [f"p{self.index}_{name}" for name in ("in_rise", "in_fall", *edges, "end_first", "end_second")]


def swing(corner, pin):
    return corner.vddio if pin.domain == "pad" else corner.vdd


def arc_decks(cell, arc, corner, netlist_text, points, label, ties=None):
    """One deck per group of points; a group is one sweep whose .control block runs every point."""
    models = subcircuits(netlist_text, [cell.name])
    decks = []
    for first in range(0, len(points), POINTS_PER_DECK):
        group = [Point(position, point.slew, point.load, arc.settle)
                 for position, point in enumerate(points[first:first + POINTS_PER_DECK])]
        text = render("arc.sp.j2", cell=cell.name, related=arc.related, pin=arc.pin, corner=corner,
                      subcircuits=models, ties=dict(ties or cell.ties), ports=cell.ports, points=group,
                      in_swing=swing(corner, cell.pin(arc.related)), out_swing=swing(corner, cell.pin(arc.pin)),
                      step=arc.step)
        decks.append(Deck(f"{label}/{first // POINTS_PER_DECK}", text, [name for point in group for name in point.names]))
    return decks


def arc_results(cell, arc, corner, decks, points, results):
    """{(slew, load): {table: seconds}} from the decks' printed values."""
    found = {}
    out_swing = swing(corner, cell.pin(arc.pin))
    for number, (deck, values) in enumerate(zip(decks, results)):
        group = points[number * POINTS_PER_DECK:(number + 1) * POINTS_PER_DECK]
        for position, point in enumerate(group):
            timed = Point(position, point.slew, point.load, arc.settle)
            found[(point.slew, point.load)] = measure.arc_point(values, position, arc.sense, out_swing,
                                                                timed.first_end, where=deck.name)
    return found


def capacitance_deck(cell, pin, corner, netlist_text, label, loads, ties=None):
    level = swing(corner, cell.pin(pin))
    ramp = CAPACITANCE_SLEW / SLEW_SPAN
    start = START
    rise_end = start + ramp + CAPACITANCE_SETTLE
    width = rise_end - start - ramp
    fall_start = start + ramp + width
    stop = fall_start + ramp + CAPACITANCE_SETTLE
    text = render("capacitance.sp.j2", cell=cell.name, pin=pin, corner=corner,
                  subcircuits=subcircuits(netlist_text, [cell.name]), ties=dict(ties or cell.ties),
                  ports=cell.ports, swing=level, start=start, ramp=ramp, width=width, period=2 * stop,
                  rise_end=rise_end, fall_start=fall_start, stop=stop, loads=loads, step=CAPACITANCE_STEP)
    return Deck(label, text, ["charge_rise", "charge_fall"])
