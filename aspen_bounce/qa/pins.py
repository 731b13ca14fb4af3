"""The pad rows: driver-off pad capacitance, bidirectional input, disable and enable arcs, and
three-state logic. Each has its decks, what it reads from their runs, and its check."""

from .. import benches, measure
from ..cells import DISABLE_SETTLE, TABLES, cell as cell_definition, driver_sum, kit_grid
from ..config import header_path
from ..spice import Deck, render, subcircuits
from .entries import CAPACITANCE_PERCENT, LEVEL, LOGIC_PERCENT, Entry, arc_entries
from .library import NS, PF, QAError
from .rows import _rounded, _selected, _ties

# At 10 MHz the pad's reactance (near 80 kOhm) is far above its series resistances and far
# below its leakage resistance, so -Im(Y)/omega is the capacitance alone; 1 MHz gives the same.
AC_FREQUENCY = 10e6

SLEW_SPAN = 0.8
# The direct runs' step. Against 2 ps, 5 ps moved every delay and transition of the CI sample's QA by
# 0.27 ps at most (the 2 ps floor of the bound is the tightest) at less than half the CPU.
STEP = 5e-12

RECEIVER_START = 0.1e-9
RECEIVER_SETTLE = 5e-9
TAIL = 0.1e-9

# The run goes on 1 ns past the corner's disable window, as the characteriser waits it (3 ns, and 8 ns
# at the 125 C corners)
DISABLE_START = 1e-9
DISABLE_HELD_LEAD = 10e-12
DISABLE_MARGIN = 1e-9
HELD_NEAR_RAIL = 0.1

ENABLE_START = 0.1e-9
RELEASE = 1e-12

# Our own pull, for operating points: weak beside a driven pad's 30 to 70 Ohm, strong beside a released
# pad's leakage
LOGIC_PULL = 35e3

# 0->Z is the cell_rise edge (pad low, NMOS on), 1->Z the cell_fall edge (pad high, PMOS on)
DISABLE_EDGES = {
    "rise": {"driver": "nmos", "data": "low", "tables": ("cell_rise", "rise_transition")},
    "fall": {"driver": "pmos", "data": "high", "tables": ("cell_fall", "fall_transition")},
}

# Z->1 fills the rise tables (c2p high, pad held low), Z->0 the fall tables
ENABLE_EDGES = {
    "rise": {"data": "high", "tables": ("cell_rise", "rise_transition")},
    "fall": {"data": "low", "tables": ("cell_fall", "fall_transition")},
}

# The only function and three_state strings the logic check evaluates, as (pin, level that is true)
EXPRESSIONS = {"c2p": ("c2p", 1), "c2p_en": ("c2p_en", 1), "c2p_en'": ("c2p_en", 0), "!c2p_en": ("c2p_en", 0)}
VECTORS = [(c2p, c2p_en) for c2p in (0, 1) for c2p_en in (0, 1)]
PULLS = ("low", "high")


def capacitance_entry(cell, written, small_signal):
    return Entry(cell, "capacitance", written, small_signal, abs(small_signal) * CAPACITANCE_PERCENT / 100)


# Decks and what they print

# The written capacitance is the charge over the swing, and the pad's junctions make it depend on the
# level: InOut4mA at slow gave 0.1441 pF at 0 V, 0.1246 pF at mid-rail and 0.1498 pF at vddio. So the
# small-signal capacitance is taken at evenly spaced pad levels and its mean over the swing found by
# Simpson's rule, which needs an odd count of levels.
BIAS_LEVELS = 17


def capacitance_deck(cell, corner, netlist_text, loads, label):
    biases = [_rounded(corner.vddio * index / (BIAS_LEVELS - 1)) for index in range(BIAS_LEVELS)]
    text = render("qa_pad_ac.sp.j2", cell=cell.name, corner=corner, frequency=AC_FREQUENCY,
                  subcircuits=subcircuits(netlist_text, [cell.name]), off=_ties(cell),
                  ports=cell.ports, loads=loads, biases=biases)
    return Deck(label, text, [f"pad_capacitance_{index}" for index in range(BIAS_LEVELS)])


def simpson_mean(samples):
    """Mean over the whole span of samples at evenly spaced points, by Simpson's rule."""
    if len(samples) < 3 or len(samples) % 2 == 0:
        raise ValueError(f"Simpson's rule needs an odd count of three or more samples, not {len(samples)}")
    weights = [1] + [4 if index % 2 else 2 for index in range(1, len(samples) - 1)] + [1]
    return sum(weight * sample for weight, sample in zip(weights, samples)) / (3 * (len(samples) - 1))


def small_signal_capacitance(values, where):
    """The small-signal pad capacitance averaged over the swing (farads)."""
    found = [measure.value(values, f"pad_capacitance_{index}", where) for index in range(BIAS_LEVELS)]
    for index, capacitance in enumerate(found):
        if capacitance <= 0:
            raise measure.MeasureError(f"{where}: small-signal pad capacitance {capacitance:.4g} F at level "
                                       f"{index} of {BIAS_LEVELS} is not positive")
    return simpson_mean(found)


RECEIVER_NAMES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition",
                  "level_start", "level_high", "level_end")


def receiver_deck(cell, corner, netlist_text, slew, load, label, gate=None):
    """The pad ramps up and down with p2c into load, or with a gate (the core gate row's) into that gate."""
    ramp = slew / SLEW_SPAN
    fall_start = RECEIVER_START + ramp + RECEIVER_SETTLE
    end = fall_start + ramp + RECEIVER_SETTLE
    times = {name: _rounded(time) for name, time in (
        ("rise_start", RECEIVER_START), ("rise_end", RECEIVER_START + ramp), ("fall_start", fall_start),
        ("fall_end", fall_start + ramp), ("end", end), ("stop", end + TAIL))}
    blocks = subcircuits(netlist_text, [cell.name]) + (f"\n{gate.subcircuit}" if gate else "")
    text = render("qa_receiver.sp.j2", cell=cell.name, corner=corner, slew=slew,
                  load=None if gate else _rounded(load), gate=gate, subcircuits=blocks, off=_ties(cell),
                  ports=cell.ports, step=STEP, names=RECEIVER_NAMES, **times)
    return Deck(label, text, list(RECEIVER_NAMES))


def receiver_point(values, corner, where):
    """cell_rise, rise_transition, cell_fall and fall_transition (seconds) of one receiver run."""
    for name, level in (("level_start", 0.0), ("level_high", corner.vdd), ("level_end", 0.0)):
        found = measure.value(values, name, where)
        if abs(found - level) > measure.SETTLED * corner.vdd:
            raise measure.MeasureError(f"{where}: p2c at {found:.4g} V where it should sit at {level:.4g} V ({name})")
    found = {name: measure.value(values, name, where) for name in TABLES}
    for name in ("rise_transition", "fall_transition"):
        if found[name] <= 0:
            raise measure.MeasureError(f"{where}: {name} {found[name]:.4g} s is not positive")
    return found


DISABLE_NAMES = ("held", "pad_held", "delay", "transition")


def disable_deck(cell, corner, netlist_text, slew, load, edge, label, device="n", parameter="ids"):
    setting = DISABLE_EDGES[edge]
    if not cell.drivers.get(setting["driver"]):
        raise QAError(f"{cell.name} names no {setting['driver']} driver device")
    vectors = cell.driver_vectors(setting["driver"], f"@{device}.xdut.{{}}[{parameter}]")
    low = setting["data"] == "low"
    ramp = slew / SLEW_SPAN
    tail = (corner.disable_window or DISABLE_SETTLE) + DISABLE_MARGIN
    times = {name: _rounded(time) for name, time in (
        ("start", DISABLE_START), ("end", DISABLE_START + ramp), ("held_at", DISABLE_START - DISABLE_HELD_LEAD),
        ("stop", DISABLE_START + ramp + tail))}
    text = render("qa_disable.sp.j2", cell=cell.name, corner=corner, edge=edge, slew=slew, load=_rounded(load),
                  subcircuits=subcircuits(netlist_text, [cell.name]), ports=cell.ports,
                  data=0 if low else corner.vdd, pull=corner.vddio if low else 0,
                  resistance=_rounded(corner.vddio / benches.pull_current(cell)), saves=vectors, current=driver_sum(vectors),
                  step=STEP, names=DISABLE_NAMES, **times)
    return Deck(label, text, list(DISABLE_NAMES))


def disable_point(values, corner, edge, where):
    """The edge's two tables (seconds) from one disable run."""
    rail = 0.0 if DISABLE_EDGES[edge]["data"] == "low" else corner.vddio
    held = measure.value(values, "held", where)
    pad = measure.value(values, "pad_held", where)
    if held <= 0:
        raise measure.MeasureError(f"{where}: held driver current {held:.4g} A is not positive")
    if abs(pad - rail) > HELD_NEAR_RAIL * corner.vddio:
        raise measure.MeasureError(f"{where}: pad at {pad:.4g} V before the edge, not held near {rail:.4g} V")
    transition = measure.value(values, "transition", where)
    if transition <= 0:
        raise measure.MeasureError(f"{where}: transition {transition:.4g} s is not positive")
    delay_table, transition_table = DISABLE_EDGES[edge]["tables"]
    return {delay_table: measure.value(values, "delay", where), transition_table: transition}


ENABLE_NAMES = ("pad_start", "pad_end", "delay", "transition")


# The pad must be on its rail at the end of a driven edge. We size the wait for the 4 mA drivers: at
# typ and 9.1 pF Out4mA's pad came within 2% of the rail 13.6 ns after the c2p ramp ended, and
# TriOut4mA's enabled pad stood at 3.102 V 10 ns after the c2p_en ramp, so an enabled pad waits at
# least ENABLE_SETTLE and longer at heavy loads.
DRIVER_SETTLE = 4e-9
DRIVER_SETTLE_PER_FARAD = 2.5e3
ENABLE_SETTLE = 10e-9


def driver_settle(load):
    return DRIVER_SETTLE + DRIVER_SETTLE_PER_FARAD * load


def enable_deck(cell, corner, netlist_text, slew, load, edge, label):
    rising = ENABLE_EDGES[edge]["data"] == "high"
    ramp = slew / SLEW_SPAN
    end = ENABLE_START + ramp
    settle = max(ENABLE_SETTLE, driver_settle(load))
    times = {name: _rounded(time) for name, time in (
        ("start", ENABLE_START), ("end", end), ("opened", ENABLE_START + RELEASE),
        ("settled", end + settle), ("stop", end + settle + TAIL))}
    thresholds = (0.1 * corner.vddio, 0.9 * corner.vddio)
    first, second = thresholds if rising else thresholds[::-1]
    text = render("qa_enable.sp.j2", cell=cell.name, corner=corner, edge=edge, slew=slew, load=_rounded(load),
                  subcircuits=subcircuits(netlist_text, [cell.name]), ports=cell.ports,
                  data=corner.vdd if rising else 0, held=0 if rising else corner.vddio,
                  first=_rounded(first), second=_rounded(second), step=STEP, names=ENABLE_NAMES, **times)
    return Deck(label, text, list(ENABLE_NAMES))


def enable_point(values, corner, edge, where):
    """The edge's two tables (seconds) from one enable run."""
    rising = ENABLE_EDGES[edge]["data"] == "high"
    for name, level in (("pad_start", 0.0 if rising else corner.vddio), ("pad_end", corner.vddio if rising else 0.0)):
        found = measure.value(values, name, where)
        if abs(found - level) > measure.SETTLED * corner.vddio:
            raise measure.MeasureError(f"{where}: pad at {found:.4g} V where it should sit at {level:.4g} V ({name})")
    transition = measure.value(values, "transition", where)
    if transition <= 0:
        raise measure.MeasureError(f"{where}: transition {transition:.4g} s is not positive")
    delay_table, transition_table = ENABLE_EDGES[edge]["tables"]
    return {delay_table: measure.value(values, "delay", where), transition_table: transition}


def evaluate(expression, vector, where):
    """0 or 1 for one of EXPRESSIONS at vector, a {pin: level} dict."""
    if expression not in EXPRESSIONS:
        raise QAError(f"{where}: can't evaluate {expression!r}")
    pin, level = EXPRESSIONS[expression]
    return int(vector[pin] == level)


def _run_name(vector, pull):
    return f"pad_{vector[0]}{vector[1]}_{pull}"


def logic_deck(cell, corner, netlist_text, label):
    missing = [name for name in ("c2p", "c2p_en", "pad") if name not in cell.ports]
    if missing:
        raise QAError(f"{cell.name} has no {', '.join(missing)} port")
    runs = [{"name": _run_name(vector, pull), "c2p": vector[0] * corner.vdd, "c2p_en": vector[1] * corner.vdd,
             "pull": corner.vddio if pull == "high" else 0}
            for vector in VECTORS for pull in PULLS]
    text = render("qa_logic.sp.j2", cell=cell.name, corner=corner, subcircuits=subcircuits(netlist_text, [cell.name]),
                  ports=cell.ports, resistance=LOGIC_PULL, runs=runs)
    return Deck(label, text, [run["name"] for run in runs])


def logic_entries(cell, function, three_state, values, corner, where):
    """One entry per vector and pull: the pad's operating point against the rail the Liberty gives."""
    entries = []
    for vector in VECTORS:
        pins = {"c2p": vector[0], "c2p_en": vector[1]}
        released = evaluate(three_state, pins, f"{where} three_state")
        driven = evaluate(function, pins, f"{where} function")
        for pull in PULLS:
            pulled = corner.vddio if pull == "high" else 0.0
            expected = pulled if released else corner.vddio * driven
            condition = f"c2p {vector[0]}, c2p_en {vector[1]}, pulled to {pulled:g} V"
            entries.append(Entry(cell, LEVEL, expected, measure.value(values, _run_name(vector, pull), where),
                                 LOGIC_PERCENT / 100 * corner.vddio, condition=condition))
    return entries


# Checks

def _point_label(slew, load):
    return f"{slew / NS:.4g}ns_{load / PF:.4g}pF"


def kit_load(cell, corner):
    """The least p2c load of the kit's index, which the characteriser's capacitance benches put on p2c."""
    return _rounded(kit_grid(header_path(corner), cell.name, benches.receiving_arc(cell))[1][0])


def capacitance_cells(library, configured):
    return _selected(library, configured, lambda name: library.three_state_or_inout(name, "pad"))


def check_capacitance(library, setting, corner, netlist_text, runner):
    cells = capacitance_cells(library, setting["cells"])
    decks, written = [], []
    for name in cells:
        cell = cell_definition(name)
        written.append(library.capacitance(name, "pad"))
        loads = {"p2c": kit_load(cell, corner)} if "p2c" in cell.ports else {}
        decks.append(capacitance_deck(cell, corner, netlist_text, loads, f"qa/{corner.name}/capacitance/{name}"))
    results = runner.run(decks, label=f"{corner.name} qa capacitance")
    return [capacitance_entry(name, value, small_signal_capacitance(values, deck.name))
            for name, value, deck, values in zip(cells, written, decks, results)]


def bidirectional_cells(library, configured):
    """Configured cells first, then every other cell whose pad is inout and drives p2c."""
    def receives(name):
        return library.has_pin(name, "p2c") and library.three_state_or_inout(name, "pad") and \
            _has_timing(library, name, "p2c", "pad", "combinational")

    return _selected(library, configured, receives)


def check_bidirectional(library, setting, corner, netlist_text, runner):
    entries = []
    for name in bidirectional_cells(library, setting["cells"]):
        cell = cell_definition(name)
        tables = {table: library.table(name, "p2c", "pad", "combinational", table) for table in TABLES}
        for slew, load in setting["points"]:
            for table in tables.values():
                table.at(slew, load)
        decks = [receiver_deck(cell, corner, netlist_text, slew, load,
                               f"qa/{corner.name}/bidirectional/{name}/{_point_label(slew, load)}")
                 for slew, load in setting["points"]]
        results = runner.run(decks, label=f"{corner.name} qa bidirectional {name}")
        direct = {point: receiver_point(values, corner, deck.name)
                  for point, deck, values in zip(setting["points"], decks, results)}
        entries += arc_entries(name, tables, direct, setting["points"])
    return entries


def _has_timing(library, name, pin, related, kind):
    try:
        library.timing(name, pin, related, kind)
    except QAError:
        return False
    return True


def disable_cells(library, configured):
    return _selected(library, configured, lambda name: _has_timing(library, name, "pad", "c2p_en",
                                                                   "three_state_disable"))


def enable_cells(library, configured):
    """The inout pads: signoff's arcs check drives the enable arcs of the output-only three-state pads."""
    return _selected(library, configured, lambda name: library.text(name, "pad", "direction") == "inout"
                     and _has_timing(library, name, "pad", "c2p_en", "three_state_enable"))


def _check_three_state(library, kind, cells, points, corner, netlist_text, runner):
    edges, make_deck, read_point = {"three_state_disable": (DISABLE_EDGES, disable_deck, disable_point),
                                    "three_state_enable": (ENABLE_EDGES, enable_deck, enable_point)}[kind]
    label = kind.removeprefix("three_state_")
    entries = []
    for name in cells:
        cell = cell_definition(name)
        tables = {table: library.table(name, "pad", "c2p_en", kind, table) for table in TABLES}
        for slew, load in points:
            for table in tables.values():
                table.at(slew, load)
        runs = [(point, edge) for point in points for edge in edges]
        decks = [make_deck(cell, corner, netlist_text, slew, load, edge,
                           f"qa/{corner.name}/{label}/{name}/{edge}/{_point_label(slew, load)}")
                 for (slew, load), edge in runs]
        results = runner.run(decks, label=f"{corner.name} qa {label} {name}")
        direct = {}
        for (point, edge), deck, values in zip(runs, decks, results):
            direct.setdefault(point, {}).update(read_point(values, corner, edge, deck.name))
        entries += arc_entries(name, tables, direct, points)
    return entries


def check_disable(library, setting, corner, netlist_text, runner):
    return _check_three_state(library, "three_state_disable", disable_cells(library, setting["cells"]),
                              setting["points"], corner, netlist_text, runner)


def check_enable(library, setting, corner, netlist_text, runner):
    return _check_three_state(library, "three_state_enable", enable_cells(library, setting["cells"]),
                              setting["points"], corner, netlist_text, runner)


def logic_cells(library, configured):
    return _selected(library, configured, lambda name: library.has_pin(name, "c2p_en")
                     or library.has_attribute(name, "pad", "three_state"))


def check_logic(library, setting, corner, netlist_text, runner):
    cells = logic_cells(library, setting["cells"])
    decks, expressions = [], []
    for name in cells:
        function = library.text(name, "pad", "function")
        three_state = library.text(name, "pad", "three_state")
        for vector in VECTORS:
            pins = {"c2p": vector[0], "c2p_en": vector[1]}
            evaluate(function, pins, f"{name} pad function")
            evaluate(three_state, pins, f"{name} pad three_state")
        expressions.append((function, three_state))
        decks.append(logic_deck(cell_definition(name), corner, netlist_text, f"qa/{corner.name}/logic/{name}"))
    results = runner.run(decks, label=f"{corner.name} qa logic")
    entries = []
    for name, (function, three_state), deck, values in zip(cells, expressions, decks, results):
        entries += logic_entries(name, function, three_state, values, corner, deck.name)
    return entries
