"""The switching-noise bench: N output pads of one cell on shared die rails in one package set,
what each run shows (bounce, droop, return current, its rise time, the free ring) and the checks
that a run must pass before its figures count.

The N drivers are identical and see identical paths, so the group form is one instance of the
group netlist with mult = N, its signal path scaled to R/N, L/N, N C and N times the load. A run
with N explicit copies of the plain netlist is the same circuit and checks the group form."""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy

from ...cells import cell as cell_definition
from ...config import Package
from ...spice import WAVES_FILE, Deck, render, subcircuits
from ..skew import equations

NS, PS, PF, NF = 1e-9, 1e-12, 1e-12, 1e-9

# Rails must sit within this share of their swing before each edge and at the end
SETTLE_SHARE = 0.02
# Die vdd minus vss must stay within this share of vdd
CORE_SHARE = 0.10
# T is the 10% to 50% rise of It over 0.4, the time a straight ramp from zero to the peak takes at the slope
# of the current's leading edge. A weak driver's current climbs a slow plateau after its leading edge, where
# a 90% point can lie anywhere along the plateau (Out4mA in PGA2 read 0.30 ns at N = 23 and 2.67 ns at
# N = 27 from the 10% to 90% rise).
LOW_SHARE, HIGH_SHARE = 0.1, 0.5
# The free ring starts once It has fallen back to this share of its peak
FREE_SHARE = 0.5
# The ring is read within this many periods of the slowest mode in view (the set's quasi-period or a peak
# of the AC run at the same N), over at most RING_PERIODS of its own periods
RING_WINDOW = 4
RING_PERIODS = 3
# A ring whose half peak-to-peak in the window is under this share of the bounce is no free ring. A rising
# crossing of the level counts once the wave has been that far under it and comes as far over it, so that
# ripple riding on a slower ring adds none.
RING_FLOOR = 0.02
# A measured period is named for the mode whose period it lies within this share of
MODE_SHARE = 0.15

SLEW_SPAN = 0.8

# Small-signal run for the impedance peaks at die iovss
AC_SWEEP = {"points": 200, "start": "100meg", "stop": "20g"}

WAVES = (("iovss", "v(iovss_d)"), ("iovdd", "v(iovdd_d)"), ("vdd", "v(vdd_d)"), ("vss", "v(vss_d)"),
         ("i_iovss", "i(liovss)"), ("i_vss", "i(lvss)"), ("i_iovdd", "i(liovdd)"), ("i_vdd", "i(lvdd)"),
         ("board", "v(board_d1)"))
IDEAL_WAVES = (("board", "v(board_d1)"),)
QUIET_WAVES = (("iovss", "v(iovss_d)"), ("iovdd", "v(iovdd_d)"), ("board", "v(board_d1)"),
               ("quiet", "v(board_q)"))


class SsnError(ValueError):
    pass


class NotSettled(SsnError):
    """A rail or the board node was off its rest before an edge or at the end."""


@dataclass(frozen=True)
class Timing:
    rise: float
    gap: float
    slew: float
    step: float
    sample: float
    quiet_step: float = None
    check_step: float = None

    @property
    def ramp(self):
        return self.slew / SLEW_SPAN

    @property
    def fall(self):
        return self.rise + self.gap

    @property
    def stop(self):
        return self.fall + self.gap

    def edge(self, name):
        """The time c2p crosses 50% between the die rails on that edge."""
        return (self.rise if name == "rise" else self.fall) + self.ramp / 2


@dataclass(frozen=True)
class Settings:
    board_load: float
    shared: int
    decoupling_capacitance: float
    decoupling_resistance: float
    timing: Timing


@dataclass(frozen=True)
class Study:
    cells: tuple
    packages: tuple
    counts: tuple
    extra: int
    group_check: int
    offsets: int
    quiet_counts: tuple


def _positive(data, key, where, scale=1.0, whole=False):
    value = data.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise SsnError(f"{where}: {key} must be a positive number, not {value!r}")
    if whole and value != int(value):
        raise SsnError(f"{where}: {key} must be a whole number, not {value!r}")
    return int(value) if whole else value * scale


def _counts(data, key, where):
    counts = data.get(key)
    if not isinstance(counts, list) or not counts:
        raise SsnError(f"{where}: {key} must list the numbers of drivers")
    for count in counts:
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise SsnError(f"{where}: {key} holds {count!r}; a count of drivers is a whole number from 1")
    if len(set(counts)) != len(counts):
        raise SsnError(f"{where}: {key} lists a count twice")
    return tuple(sorted(counts))


def _names(data, key, where, known):
    names = data.get(key)
    if not isinstance(names, list) or not names or not all(isinstance(name, str) for name in names):
        raise SsnError(f"{where}: {key} must list names")
    unknown = [name for name in names if name not in known]
    if unknown:
        raise SsnError(f"{where}: {key} names {', '.join(unknown)}, not among {', '.join(sorted(known))}")
    return tuple(names)


def read_settings(path, packages, cells):
    """(Settings, full Study, CI sample Study) from config/ssn.toml."""
    where = str(path)
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SsnError(f"can't read {path}: {error}") from None
    timing = data.get("timing")
    if not isinstance(timing, dict):
        raise SsnError(f"{where}: no [timing] table")
    settings = Settings(
        board_load=_positive(data, "board_load_pf", where, PF),
        shared=_positive(data, "shared_connections", where, whole=True),
        decoupling_capacitance=_positive(data, "decoupling_nf", where, NF),
        decoupling_resistance=_positive(data, "decoupling_ohm", where),
        timing=Timing(*(_positive(timing, key, f"{where} [timing]", scale) for key, scale in (
            ("rise_ns", NS), ("gap_ns", NS), ("slew_ns", NS), ("step_ps", PS), ("sample_ps", PS),
            ("quiet_step_ps", PS), ("check_step_ps", PS)))))
    if settings.timing.sample < settings.timing.step:
        raise SsnError(f"{where}: sample_ps must not be finer than step_ps")

    check = data.get("group_check")
    sample = data.get("sample")
    pushout = data.get("pushout")
    if not isinstance(check, dict) or not isinstance(sample, dict) or not isinstance(pushout, dict):
        raise SsnError(f"{where}: no [group_check], [pushout] or [sample] table")
    full = Study(_names(data, "cells", where, cells), _names(data, "packages", where, packages),
                 _counts(data, "counts", where), _whole(data, "extra_counts", where),
                 _positive(check, "count", f"{where} [group_check]", whole=True),
                 _positive(pushout, "offsets", f"{where} [pushout]", whole=True),
                 _counts(pushout, "counts", f"{where} [pushout]"))
    small = Study(_names(sample, "cells", f"{where} [sample]", cells),
                  _names(sample, "packages", f"{where} [sample]", packages),
                  _counts(sample, "counts", f"{where} [sample]"), _whole(sample, "extra_counts", f"{where} [sample]"),
                  _positive(sample, "group_check", f"{where} [sample]", whole=True),
                  _positive(sample, "pushout_offsets", f"{where} [sample]", whole=True),
                  _counts(sample, "pushout_counts", f"{where} [sample]"))
    for study, name in ((full, "[pushout] counts"), (small, "[sample] pushout_counts")):
        if set(study.quiet_counts) - set(study.counts):
            raise SsnError(f"{where}: {name} must be among the study's counts")
    return settings, full, small


def _whole(data, key, where):
    value = data.get(key)
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise SsnError(f"{where}: {key} must be a whole number from 0, not {value!r}")
    return value


# Bench

@dataclass(frozen=True)
class Bench:
    cell: str
    package: Package
    count: int
    settings: Settings
    group: bool = True

    def __post_init__(self):
        if isinstance(self.count, bool) or not isinstance(self.count, int) or self.count < 1:
            raise SsnError(f"{self.count!r} drivers: a bench holds one driver or more")

    @property
    def label(self):
        form = "group" if self.group else "copies"
        return f"{self.cell}/{self.package.name}/n{self.count}/{form}"

    @property
    def instance(self):
        """The subcircuit that the drivers instantiate."""
        return self.cell

    @property
    def parameters(self):
        """Instance parameters after mult, with a leading space, or nothing."""
        return ""


def _nodes(cell, name):
    """Die nodes of a driver's ports; c2p_en is held high so the driver drives."""
    fixed = {"c2p": "c2p", "c2p_en": "vdd_d", "iovdd": "iovdd_d", "iovss": "iovss_d", "vdd": "vdd_d",
             "vss": "vss_d", "pad": f"pad_{name}", "p2c": f"p2c_{name}"}
    missing = [port for port in cell.ports if port not in fixed]
    if missing or "pad" not in cell.ports or "c2p" not in cell.ports:
        raise SsnError(f"{cell.name} is not an output pad the bench can drive (ports {', '.join(cell.ports)})")
    return [fixed[port] for port in cell.ports]


def _number(value):
    return f"{value:.6g}"


def drivers(bench):
    """One group instance with its path scaled, or count explicit copies with a path each."""
    cell = cell_definition(bench.cell)
    package, load = bench.package, bench.settings.board_load
    if bench.group:
        scale, names, mult = bench.count, ["d1"], bench.count
    else:
        scale, names, mult = 1, [f"d{index}" for index in range(1, bench.count + 1)], None
    return [{"name": name, "nodes": _nodes(cell, name), "mult": mult, "parameters": bench.parameters,
             "resistance": _number(package.resistance / scale), "inductance": _number(package.inductance / scale),
             "capacitance": _number(package.capacitance * scale), "load": _number(load * scale)}
            for name in names]


def supplies(bench):
    package, shared = bench.package, bench.settings.shared
    found = []
    for name, board, count in (("iovdd", "iovdd_b", shared), ("iovss", "0", shared), ("vdd", "vdd_b", 1),
                               ("vss", "0", 1)):
        found.append({"name": name, "board": board, "resistance": _number(package.resistance / count),
                      "inductance": _number(package.inductance / count),
                      "capacitance": _number(package.capacitance * count)})
    return found


def decoupling(settings):
    """The template's decoupling, or None for a bench without it (the design review's case 3 deck)."""
    if settings.decoupling_capacitance is None:
        return None
    return {"capacitance": _number(settings.decoupling_capacitance),
            "resistance": _number(settings.decoupling_resistance)}


def deck(bench, corner, netlist_text, group_text, loaded=True, ac=None, ideal=False):
    """The bench's deck; group_text is the group netlist, netlist_text the plain one. Without its load
    each pad is left open, with ac = {points, start, stop} the deck is a small-signal run with the
    outputs held low and a 1 A probe into die iovss, and with ideal the die rails are the board's."""
    timing = bench.settings.timing
    suffix = ("" if loaded else "/open") + ("/ac" if ac else "") + ("/ideal" if ideal else "")
    suffix += "" if ideal or decoupling(bench.settings) else "/no_decoupling"
    waves = IDEAL_WAVES if ideal else WAVES
    text = render("ssn.sp.j2", cell=bench.instance, count=bench.count, package=bench.package, corner=corner,
                  loaded=loaded, ac=ac, ideal=ideal, quiet=None, share_points=None,
                  subcircuits=subcircuits(group_text if bench.group else netlist_text, [bench.instance]),
                  supplies=supplies(bench), drivers=drivers(bench),
                  decoupling=decoupling(bench.settings),
                  rise_start=_number(timing.rise), rise_end=_number(timing.rise + timing.ramp),
                  fall_start=_number(timing.fall), fall_end=_number(timing.fall + timing.ramp),
                  sample=_number(timing.sample), stop=_number(timing.stop), step=_number(timing.step),
                  waves_file=WAVES_FILE, waves=[expression for _, expression in waves])
    if ac:
        return Deck(f"ssn/{corner.name}/{bench.label}{suffix}", text, ["peak_frequency", "peak_impedance"],
                    ("impedance",))
    return Deck(f"ssn/{corner.name}/{bench.label}{suffix}", text, [], tuple(name for name, _ in waves))


# Reading the waves

def _window(times, start, stop):
    return [index for index, time in enumerate(times) if start <= time <= stop]


def _at(times, wave, time):
    """Linear interpolation of a wave at one time inside it."""
    if not times[0] <= time <= times[-1]:
        raise SsnError(f"{time:.4g} s lies outside the run (0 to {times[-1]:.4g} s)")
    for index in range(1, len(times)):
        if times[index] >= time:
            share = (time - times[index - 1]) / (times[index] - times[index - 1])
            return wave[index - 1] + share * (wave[index] - wave[index - 1])
    return wave[-1]


def peak(times, wave, start, stop):
    """(value, time) of the largest value in [start, stop]; the first one where two are equal."""
    window = _window(times, start, stop)
    if not window:
        raise SsnError(f"no sample between {start:.4g} s and {stop:.4g} s")
    best = max(window, key=lambda index: (wave[index], -index))
    return wave[best], times[best]


def rising_crossings(times, wave, level, start, stop):
    """Times in [start, stop] at which the wave rises through level, interpolated."""
    found = []
    for index in range(1, len(times)):
        if times[index - 1] < start or times[index] > stop:
            continue
        before, after = wave[index - 1] - level, wave[index] - level
        if before < 0 <= after:
            found.append(times[index - 1] + (times[index] - times[index - 1]) * -before / (after - before))
    return found


def falling_crossings(times, wave, level, start, stop):
    return rising_crossings(times, [-value for value in wave], -level, start, stop)


def board_delay(times, board, edge_time, edge, vddio, where):
    """From c2p's 50% point at edge_time to the board node's first crossing of vddio/2 in the edge's sense."""
    cross = rising_crossings if edge == "rise" else falling_crossings
    found = cross(times, board, vddio / 2, edge_time, times[-1])
    if not found:
        raise SsnError(f"{where}: the board node does not {edge} through {vddio / 2:g} V after "
                       f"{edge_time / NS:.4g} ns")
    return found[0] - edge_time


def rise_time(times, current, peak_value, start, stop):
    """T of equation 1.2: (t50 - t10) / 0.4, where t50 is the first rise of the current through 50% of its
    peak and t10 its last rise through 10% before that, so a bump before the onset does not count."""
    high = rising_crossings(times, current, HIGH_SHARE * peak_value, start, stop)
    if not high:
        raise SsnError(f"the current does not rise through {HIGH_SHARE:.0%} of its peak")
    low = rising_crossings(times, current, LOW_SHARE * peak_value, start, high[0])
    if not low:
        raise SsnError(f"the current does not rise through {LOW_SHARE:.0%} of its peak before {HIGH_SHARE:.0%}")
    return (high[0] - low[-1]) / (HIGH_SHARE - LOW_SHARE)


def free_start(times, current, peak_value, peak_time, stop):
    """Where the forced part ends: the current back below FREE_SHARE of its peak after the peak, or the
    peak itself where it stays above (a weak driver's plateau, whose ripple is the ring)."""
    found = falling_crossings(times, current, FREE_SHARE * peak_value, peak_time, stop)
    return found[0] if found else peak_time


# Modes of the bench

@dataclass(frozen=True)
class Modes:
    """What a ring is named against: the impedance peaks at die iovss of the AC run of the same bench, as
    (period, ohms), and the set's quasi-period of equation 3.3 (None where the set is not underdamped)."""
    peaks: tuple
    quasi: float = None

    def __post_init__(self):
        if not self.peaks:
            raise SsnError("the AC run shows no impedance peak")
        for period, impedance in self.peaks:
            if not (math.isfinite(period) and period > 0 and math.isfinite(impedance) and impedance > 0):
                raise SsnError(f"an impedance peak of {impedance!r} Ohm at {period!r} s")
        if self.quasi is not None and not (math.isfinite(self.quasi) and self.quasi > 0):
            raise SsnError(f"a quasi-period of {self.quasi!r} s")

    @property
    def die_node(self):
        """Period of the highest impedance peak; on a tie the shorter period."""
        return max(self.peaks, key=lambda peak: (peak[1], -peak[0]))[0]

    @property
    def slowest(self):
        return max([period for period, _ in self.peaks] + ([self.quasi] if self.quasi else []))


def impedance_peaks(values, where):
    """(period, ohms) of every local maximum of the AC run's impedance at die iovss, the sweep's ends
    excluded, and the highest of them held against the run's own measure of its peak."""
    frequencies, impedance = values.get("time"), values.get("impedance")
    if not frequencies or not impedance or len(frequencies) != len(impedance) or len(frequencies) < 3:
        raise SsnError(f"{where}: the AC run wrote no impedance curve")
    peaks = tuple((1 / frequencies[index], impedance[index]) for index in range(1, len(impedance) - 1)
                  if impedance[index - 1] < impedance[index] >= impedance[index + 1])
    if not peaks:
        raise SsnError(f"{where}: the impedance at die iovss has no peak inside the sweep")
    highest = max(peaks, key=lambda peak: (peak[1], -peak[0]))
    measured = values.get("peak_frequency")
    # The measure is echoed to six digits
    if not isinstance(measured, float) or not math.isclose(highest[0] * measured, 1, rel_tol=1e-5):
        raise SsnError(f"{where}: the impedance curve peaks at {1 / highest[0]:.6g} Hz, where the run's measure "
                       f"gives {measured!r} Hz")
    return peaks


def name_mode(period, modes):
    """(mode, reference period) of a measured ring: the mode whose period lies closest to it within MODE_SHARE,
    or ("not identified", None). The die node's mode is the AC run's highest impedance peak, a slower or
    faster AC peak is another local maximum, and the package LC mode is the set's quasi-period."""
    if not (isinstance(period, float) and math.isfinite(period) and period > 0):
        raise SsnError(f"a ring period of {period!r} s can't be named")
    die_node = modes.die_node
    candidates = [("die node", die_node)]
    candidates += [("slower AC peak" if other > die_node else "faster AC peak", other)
                   for other, _ in modes.peaks if other != die_node]
    if modes.quasi is not None:
        candidates.append(("package LC", modes.quasi))
    near = [(abs(period / reference - 1), index) for index, (_, reference) in enumerate(candidates)
            if abs(period / reference - 1) <= MODE_SHARE]
    return candidates[min(near)[1]] if near else ("not identified", None)


@dataclass(frozen=True)
class Ring:
    """The free ring as read: its period (None where there is no free ring), its half peak-to-peak in the
    window and why no period was read."""
    period: float
    amplitude: float
    reason: str = ""


def drift_level(times, wave, start, span):
    """The wave's mean over span around each sample, as a numpy array: centred where it can be, and shifted
    to lie after start and before the run's end near either, so that it always spans a whole period."""
    times, wave = numpy.asarray(times, dtype=float), numpy.asarray(wave, dtype=float)
    area = numpy.concatenate(([0.0], numpy.cumsum(numpy.diff(times) * (wave[1:] + wave[:-1]) / 2)))
    low = numpy.clip(times - span / 2, start, max(start, times[-1] - span))
    high = numpy.minimum(low + span, times[-1])
    with numpy.errstate(invalid="ignore", divide="ignore"):
        level = (numpy.interp(high, times, area) - numpy.interp(low, times, area)) / (high - low)
    return numpy.where(high > low, level, wave)


def ring_period(times, wave, start, slowest, least):
    """The free ring of a wave after start (the end of the return current's forced part), read within
    RING_WINDOW times slowest (the longest period of the bench's modes) against a level that follows slower
    drift: the wave's mean over one period of slowest around each sample. The period is the mean spacing of
    up to RING_PERIODS + 1 rising crossings of that level, each counted once the wave has been least (volts)
    under the level and comes least over it. A ring whose half peak-to-peak is under least, or that completes
    no period in the window, gives no period. Maxima before start (a bump before the current's onset, the forced hump while
    it rises) never enter."""
    if not (math.isfinite(slowest) and slowest > 0 and math.isfinite(least) and least > 0):
        raise SsnError(f"a ring window of {slowest!r} s periods and a least amplitude of {least!r} V")
    stop = min(start + RING_WINDOW * slowest, times[-1])
    window = _window(times, start, stop)
    if len(window) < 3:
        raise SsnError(f"no samples of the free ring between {start:.4g} s and {stop:.4g} s")
    first, last = window[0], window[-1] + 1
    level = drift_level(times, wave, start, slowest)[first:last]
    offset = numpy.asarray(wave[first:last], dtype=float) - level
    amplitude = float(offset.max() - offset.min()) / 2
    if amplitude < least:
        return Ring(None, amplitude, f"a ring of {amplitude * 1e3:.3g} mV, under the least {least * 1e3:.3g} mV")

    band = least
    crossings, armed = [], False
    moments = times[first:last]
    for index in range(1, len(offset)):
        if offset[index] <= -band:
            armed = True
        elif armed and offset[index] >= band:
            armed = False
            back = index
            while back > 0 and offset[back - 1] >= 0:
                back -= 1
            before, after = offset[back - 1], offset[back]
            crossings.append(float(moments[back - 1] + (moments[back] - moments[back - 1]) * -before / (after - before)))
            if len(crossings) > RING_PERIODS:
                break
    if len(crossings) < 2:
        return Ring(None, amplitude, f"{len(crossings)} rising crossing(s) within {(stop - start) / NS:.3g} ns, so no full "
                                     "period")
    return Ring((crossings[-1] - crossings[0]) / (len(crossings) - 1), amplitude)


def check_rails(values, corner, timing, where):
    """Rest levels before each edge, the board node at rest at the end, and the core rails' spread over
    the whole run. Returns (the spread, the largest share of its swing that a rail is off rest at the end);
    no edge follows the end, so the rails' state there is reported, not bounded."""
    times = values["time"]
    if times[-1] < timing.stop * (1 - 1e-6):
        raise SsnError(f"{where}: the run ends at {times[-1]:.4g} s, before {timing.stop:.4g} s")
    rails = (("iovss", 0.0, corner.vddio), ("iovdd", corner.vddio, corner.vddio), ("vss", 0.0, corner.vdd),
             ("vdd", corner.vdd, corner.vdd))
    for moment, board in ((timing.rise, 0.0), (timing.fall, corner.vddio), (timing.stop, 0.0)):
        for name, rest, swing in rails:
            found = _at(times, values[name], moment)
            if moment < timing.stop and abs(found - rest) > SETTLE_SHARE * swing:
                raise NotSettled(f"{where}: die {name} at {found:.4g} V at {moment / NS:.4g} ns, more than "
                                 f"{SETTLE_SHARE:.0%} of {swing:g} V off its rest {rest:g} V")
        found = _at(times, values["board"], moment)
        if abs(found - board) > SETTLE_SHARE * corner.vddio:
            raise NotSettled(f"{where}: the board node at {found:.4g} V at {moment / NS:.4g} ns, not settled "
                             f"within {SETTLE_SHARE:.0%} of {board:g} V")
    spread = max(abs(high - low - corner.vdd) for high, low in zip(values["vdd"], values["vss"]))
    if spread > CORE_SHARE * corner.vdd:
        raise SsnError(f"{where}: die vdd minus vss moves by {spread * 1e3:.4g} mV, more than "
                       f"{CORE_SHARE:.0%} of vdd")
    end = max(abs(_at(times, values[name], timing.stop) - rest) / swing for name, rest, swing in rails)
    return spread, end


def ring_figures(ring, modes):
    """The ring's figures for the record: its period and mode, or no period with the reason."""
    found = {"period": ring.period, "ring_amplitude": ring.amplitude, "ac_period": modes.die_node,
             "ac_peaks": [list(peak) for peak in modes.peaks], "quasi_period": modes.quasi}
    if ring.period is None:
        return found | {"mode": "no free ring", "mode_period": None, "ring_reason": ring.reason}
    mode, reference = name_mode(ring.period, modes)
    return found | {"mode": mode, "mode_period": reference, "ring_reason": ""}


def ground_side(times, iovss, returned, fall, stop, modes):
    """The falling edge's bounce, return current It, its T and the free ring of die iovss after it, the ring
    named against modes."""
    bounce, bounce_time = peak(times, iovss, fall, stop)
    current, current_time = peak(times, returned, fall, stop)
    if bounce <= 0 or current <= 0:
        raise SsnError("the bounce or the return current is not positive")
    ring = ring_period(times, iovss, free_start(times, returned, current, current_time, stop), modes.slowest,
                       RING_FLOOR * bounce)
    return {"bounce": bounce, "bounce_time": bounce_time - fall, "current": current, "current_time": current_time,
            "rise_time": rise_time(times, returned, current, fall, stop), **ring_figures(ring, modes)}


def figures(values, corner, timing, where, modes):
    """What one run shows: the ground side on the falling output edge, the supply side on the rising. The
    free ring is read and named against modes, the bench's Modes."""
    spread, end = check_rails(values, corner, timing, where)
    times = values["time"]
    fall, rise = timing.edge("fall"), timing.edge("rise")
    try:
        returned = [ground + core for ground, core in zip(values["i_iovss"], values["i_vss"])]
        ground = ground_side(times, values["iovss"], returned, fall, timing.stop, modes)
        current_time = ground.pop("current_time")
        droop, droop_time = peak(times, [corner.vddio - value for value in values["iovdd"]], rise, timing.fall)
        supplied = [-(pad + core) for pad, core in zip(values["i_iovdd"], values["i_vdd"])]
        supply, supply_time = peak(times, supplied, rise, timing.fall)
        if droop <= 0 or supply <= 0:
            raise SsnError("the droop or the supply current is not positive")
        return {
            **ground, "droop": droop, "droop_time": droop_time - rise,
            "iovss_share": _at(times, values["i_iovss"], current_time) / ground["current"],
            "current_iovss": peak(times, values["i_iovss"], fall, timing.stop)[0],
            "current_vss": peak(times, values["i_vss"], fall, timing.stop)[0],
            "supply_current": supply, "supply_rise_time": rise_time(times, supplied, supply, rise, timing.fall),
            "core_spread": spread, "end_offset": end,
            "delay_rise": board_delay(times, values["board"], rise, "rise", corner.vddio, where),
            "delay_fall": board_delay(times, values["board"], fall, "fall", corner.vddio, where),
        }
    except (SsnError, KeyError) as error:
        raise SsnError(f"{where}: {error}") from None


def quasi_period(package):
    """Equation 3.3's quasi-period of a series R, L with C, or None when the network is not underdamped."""
    try:
        return equations.network(package).quasi_period
    except equations.NotUnderdamped:
        return None


def figures_flow(benches, corner, netlist_text, group_text):
    """A flow for Runner.drive that runs the benches with the AC run of each, which names its ring's mode,
    and returns {bench: figures}."""
    decks = [deck(bench, corner, netlist_text, group_text) for bench in benches]
    small = [deck(bench, corner, netlist_text, group_text, ac=AC_SWEEP) for bench in benches]
    results = yield decks + small
    found = {}
    for bench, each, values, ac, ac_values in zip(benches, decks, results, small, results[len(decks):]):
        modes = Modes(impedance_peaks(ac_values, ac.name), quasi_period(bench.package))
        found[bench] = figures(values, corner, bench.settings.timing, each.name, modes)
    return found


def run_figures(runner, benches, corner, netlist_text, group_text, label="ssn"):
    """{bench: figures} for every bench."""
    flow = figures_flow(benches, corner, netlist_text, group_text)
    return runner.drive({"run": flow}, label, total=2 * len(benches))["run"]
