"""Delays, transitions and pin capacitance from the values a deck prints, and table interpolation."""

import math
from bisect import bisect_right

SETTLED = 0.02


class MeasureError(ValueError):
    pass


def value(values, name, where):
    if name not in values:
        raise MeasureError(f"{where}: no value {name}")
    number = values[name]
    if not math.isfinite(number):
        raise MeasureError(f"{where}: {name} = {number}")
    return number


def arc_point(values, index, sense, out_swing, first_end, where=""):
    """cell_rise, rise_transition, cell_fall, fall_transition (seconds) of one point.

    The input rises first and falls at first_end. The output edge that follows the input's rise
    is a rise for a positive_unate arc and a fall for a negative_unate one.
    """
    where = f"{where} point {index}"
    get = {name: value(values, f"p{index}_{name}", where) for name in (
        "in_rise", "in_fall", "out_rise_lo", "out_rise_mid", "out_rise_hi",
        "out_fall_lo", "out_fall_mid", "out_fall_hi", "end_first", "end_second")}
    if sense not in ("positive_unate", "negative_unate"):
        raise MeasureError(f"{where}: sense {sense!r} is not measured by the arc bench")
    if not get["in_rise"] < first_end < get["in_fall"]:
        raise MeasureError(f"{where}: input edges at {get['in_rise']:.4g} s and {get['in_fall']:.4g} s "
                           f"are not on either side of {first_end:.4g} s")

    rising_first = sense == "positive_unate"
    first_level, second_level = (out_swing, 0.0) if rising_first else (0.0, out_swing)
    for name, level in (("end_first", first_level), ("end_second", second_level)):
        if abs(get[name] - level) > SETTLED * out_swing:
            raise MeasureError(f"{where}: output at {get[name]:.4g} V where it should have settled at "
                               f"{level:.4g} V ({name}); the settle time is too short")

    rise_trigger = get["in_rise"] if rising_first else get["in_fall"]
    fall_trigger = get["in_fall"] if rising_first else get["in_rise"]
    rise_half = (lambda time: time < first_end) if rising_first else (lambda time: time > first_end)
    for name in ("out_rise_lo", "out_rise_mid", "out_rise_hi"):
        if not rise_half(get[name]):
            raise MeasureError(f"{where}: the output rise ({name}) lies in the wrong half of the point")
    for name in ("out_fall_lo", "out_fall_mid", "out_fall_hi"):
        if rise_half(get[name]):
            raise MeasureError(f"{where}: the output fall ({name}) lies in the wrong half of the point")
    if not get["out_rise_lo"] < get["out_rise_mid"] < get["out_rise_hi"]:
        raise MeasureError(f"{where}: output rise crossings are out of order")
    if not get["out_fall_hi"] < get["out_fall_mid"] < get["out_fall_lo"]:
        raise MeasureError(f"{where}: output fall crossings are out of order")

    return {
        "cell_rise": get["out_rise_mid"] - rise_trigger,
        "rise_transition": get["out_rise_hi"] - get["out_rise_lo"],
        "cell_fall": get["out_fall_mid"] - fall_trigger,
        "fall_transition": get["out_fall_lo"] - get["out_fall_hi"],
    }


def _edge_values(values, index, edge, names, where):
    return {name: value(values, f"p{index}_{edge}_{name}", where) for name in names}


def enable_point(values, index, out_swing, where=""):
    """Three-state enable tables (seconds) of one point: Z to 1 for the rise tables, Z to 0 for the fall.

    The pad starts at the rail opposite its edge and must settle on the other one.
    """
    where = f"{where} point {index}"
    found = {}
    for edge, start_level, end_level in (("rise", 0.0, out_swing), ("fall", out_swing, 0.0)):
        get = _edge_values(values, index, edge, ("in", "start", "lo", "mid", "hi", "end"), where)
        if abs(get["start"] - start_level) > SETTLED * out_swing:
            raise MeasureError(f"{where}: the pad starts the {edge} at {get['start']:.4g} V, "
                               f"not held at {start_level:.4g} V")
        if abs(get["end"] - end_level) > SETTLED * out_swing:
            raise MeasureError(f"{where}: pad at {get['end']:.4g} V where it should have settled at "
                               f"{end_level:.4g} V ({edge}); the settle time is too short")
        order = ("lo", "mid", "hi") if edge == "rise" else ("hi", "mid", "lo")
        if not get[order[0]] < get[order[1]] < get[order[2]]:
            raise MeasureError(f"{where}: pad {edge} crossings are out of order")
        found[f"cell_{edge}"] = get["mid"] - get["in"]
        found[f"{edge}_transition"] = abs(get["hi"] - get["lo"])
    return found


# The held driver current may differ from the pull's nominal current by the pad's offset from its rail
HELD_SHARE = 0.5


def disable_point(values, index, out_swing, pull_current, where=""):
    """Three-state disable tables (seconds) of one point: 0 to Z for the rise tables, 1 to Z for the fall.

    Delay runs from the enable's 50% point to the driver's current at 10% of its held value, and
    the transition from 90% to 10% of that current.
    """
    where = f"{where} point {index}"
    found = {}
    for edge, rail in (("rise", 0.0), ("fall", out_swing)):
        get = _edge_values(values, index, edge, ("held", "start", "in", "upper", "lower", "end"), where)
        if abs(get["held"] - pull_current) > HELD_SHARE * pull_current:
            raise MeasureError(f"{where}: the driver holds {get['held'] * 1e3:.4g} mA before the {edge}, "
                               f"not about {pull_current * 1e3:.4g} mA")
        if abs(get["start"] - rail) > 0.1 * out_swing:
            raise MeasureError(f"{where}: the pad sits at {get['start']:.4g} V before the {edge}, "
                               f"not near {rail:.4g} V")
        if not get["upper"] < get["lower"]:
            raise MeasureError(f"{where}: driver current crossings of the {edge} are out of order")
        if get["end"] > 0.1 * get["held"]:
            raise MeasureError(f"{where}: the driver still passes {get['end'] * 1e3:.4g} mA at the end "
                               f"of the {edge}")
        found[f"cell_{edge}"] = get["lower"] - get["in"]
        found[f"{edge}_transition"] = get["lower"] - get["upper"]
    return found


def capacitance(values, swing, where=""):
    """Rise, fall and mean pin capacitance (farads) from the charge the ramp source delivered.

    ngspice counts a source's current positive into its + node, so charging the pin reads negative.
    """
    rise = -value(values, "charge_rise", where) / swing
    fall = value(values, "charge_fall", where) / swing
    for name, number in (("rise", rise), ("fall", fall)):
        if number <= 0:
            raise MeasureError(f"{where}: {name} capacitance {number:.4g} F is not positive")
    return {"rise_capacitance": rise, "fall_capacitance": fall, "capacitance": (rise + fall) / 2}


def interpolate(index_1, index_2, table, x, y):
    """Bilinear interpolation inside a table, as OpenSTA reads it; rows follow index_1."""
    for axis, index, point in (("index_1", index_1, x), ("index_2", index_2, y)):
        _check_index(axis, index)
        if not index[0] <= point <= index[-1]:
            raise MeasureError(f"{point} lies outside {axis} [{index[0]}, {index[-1]}]")
    return _bilinear(index_1, index_2, table, x, y)


def lookup(index_1, index_2, table, x, y):
    """A table's value as OpenSTA reads it anywhere: bilinear inside, and outside linear along the
    first or last interval of each axis that the point lies beyond."""
    for axis, index, point in (("index_1", index_1, x), ("index_2", index_2, y)):
        _check_index(axis, index)
        if not math.isfinite(point):
            raise MeasureError(f"{point} is no point on {axis}")
    return _bilinear(index_1, index_2, table, x, y)


def _check_index(axis, index):
    if len(index) < 2 or any(b <= a for a, b in zip(index, index[1:])):
        raise MeasureError(f"{axis} must rise and hold two values or more")


def _bilinear(index_1, index_2, table, x, y):
    if len(table) != len(index_1) or any(len(row) != len(index_2) for row in table):
        raise MeasureError("table shape does not match its indices")
    i = min(max(bisect_right(index_1, x), 1), len(index_1) - 1) - 1
    j = min(max(bisect_right(index_2, y), 1), len(index_2) - 1) - 1
    u = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    v = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    return ((1 - u) * (1 - v) * table[i][j] + u * (1 - v) * table[i + 1][j]
            + (1 - u) * v * table[i][j + 1] + u * v * table[i + 1][j + 1])


def bound(reference, percent=5.0, floor=2e-12):
    """The arc bound: percent of the reference or the floor, whichever is larger."""
    return max(abs(reference) * percent / 100, floor)


def immunity_run(values, side, vdd, where=""):
    """True when the pulse flipped the receiver's output past vdd/2, False when it held.

    The output must rest at its level before the pulse and be back there at the end.
    """
    rest_level = 0.0 if side == "low" else vdd
    for name in ("rest", "end"):
        if abs(value(values, name, where) - rest_level) > SETTLED * vdd:
            raise MeasureError(f"{where}: output at {values[name]:.4g} V where it should rest at "
                               f"{rest_level:.4g} V ({name})")
    extreme = value(values, "extreme", where)
    return extreme > vdd / 2 if side == "low" else extreme < vdd / 2
