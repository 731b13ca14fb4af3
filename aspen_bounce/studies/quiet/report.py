"""Plots and the markdown report of the quiet-driver curves, from their record."""

import math
from pathlib import Path

NS = 1e-9
SIDE_WORDS = {"low": "held low, pulse on iovss", "high": "held high, pulse on iovdd"}


def _nano(value):
    return f"{value / NS:.4g}"


def along(widths, values, width):
    """Linear interpolation inside an index, None outside it."""
    if not widths or not widths[0] <= width <= widths[-1]:
        return None
    for number in range(1, len(widths)):
        if width <= widths[number]:
            share = (width - widths[number - 1]) / (widths[number] - widths[number - 1])
            return values[number - 1] + share * (values[number] - values[number - 1])
    return values[-1]


def summary_line(entry):
    where = f"quiet {entry['cell']} {entry['package']} {entry['side']}"
    if "points" in entry:
        found = ", ".join(f"{_nano(point['width'])} ns "
                          + (f"{point['amplitude']:.4f} V" if "amplitude" in point else "immune")
                          for point in entry["points"])
        return f"{where}: {found} ({entry['runs']} runs)"
    if entry["floor"] is None:
        return f"{where}: no width up to 20 ns flips at full swing ({entry['runs']} runs)"
    at = {point["width"]: point["amplitude"] for point in entry["at"]}
    two = at.get(2e-9)
    return (f"{where}: floor {_nano(entry['floor'])} ns, "
            f"{'immune' if two is None else f'{two:.4f} V'} at 2 ns, {len(entry['sampled'])} points of "
            f"{entry['runs']} runs ({entry['reason']})")


# Plots

def _short(cell):
    return cell.removeprefix("sg13g2_IOPad")


def needed_levels(record, side):
    """(widths, levels) the receiver's pad must pass, from its own table."""
    own = record["receiver_curves"][side]
    levels = own["amplitudes"] if side == "low" else [record["vddio"] - value for value in own["amplitudes"]]
    return own["widths"], levels


def plots(record, report_dir):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    paths = []
    corner = record["corner"]
    receiver = record["receiver_curves"]
    load = record["load_f"] * 1e12
    curves = record["curves"]
    sample = record["sample"]
    first = curves[0]["package"] if curves else None

    def own(axis, side):
        axis.plot([width / NS for width in receiver[side]["widths"]], receiver[side]["amplitudes"], "k--",
                  linewidth=1.0, label=f"{record['receiver']} alone")

    def draw(axis, entry, label):
        if sample:
            points = [point for point in entry["points"] if "amplitude" in point]
            axis.plot([point["width"] / NS for point in points], [point["amplitude"] for point in points], "o-",
                      label=label)
            return
        if entry["floor"] is None:
            axis.plot([], [], " ", label=f"{label}: no width flips")
            return
        line = axis.plot([width / NS for width in entry["widths"]], entry["amplitudes"], "-", label=label)
        axis.plot([point["width"] / NS for point in entry["sampled"]], [point["amplitude"] for point in entry["sampled"]],
                  "o", color=line[0].get_color(), markersize=3)

    def axes_of(axis, ylabel, title):
        axis.set_xscale("log")
        axis.set_xlabel("pulse base W (ns)")
        axis.set_ylabel(ylabel)
        axis.set_title(title, fontsize="medium")
        axis.legend(fontsize="small")

    def save(figure, name):
        figure.tight_layout()
        path = Path(report_dir) / name
        figure.savefig(path, dpi=100)
        plt.close(figure)
        paths.append(path)

    for side in ("low", "high"):
        chosen = [entry for entry in curves if entry["side"] == side and entry["package"] == first]
        if not chosen or sample:
            continue
        figure, (left, right) = plt.subplots(1, 2, figsize=(11.0, 4.2))
        for entry in chosen:
            draw(left, entry, _short(entry["cell"]))
        own(left, side)
        axes_of(left, "threshold height A (V)", f"threshold, {first}, p2c {load:.3g} pF")
        for entry, marker in zip(chosen, "osv^<>"):
            immune = entry["immune"]
            right.plot([point["width"] / NS for point in immune], [point["node"] for point in immune], f"{marker}-",
                       markersize=4, fillstyle="none", label=_short(entry["cell"]))
        widths, levels = needed_levels(record, side)
        right.plot([width / NS for width in widths], levels, "k--", linewidth=1.0, label="level the receiver needs")
        extreme = "highest" if side == "low" else "lowest"
        axes_of(right, f"{extreme} receiver pad level (V)", "full swing at the immune widths")
        figure.suptitle(f"quiet driver {SIDE_WORDS[side]}, {corner}")
        save(figure, f"quiet_{side}_{first}_{corner}.png")

    by_cell = {}
    for entry in curves:
        by_cell.setdefault((entry["cell"], entry["side"]), []).append(entry)
    for (cell, side), entries in by_cell.items():
        if len(entries) < 2:
            continue
        figure, axis = plt.subplots(figsize=(6.4, 4.2))
        for entry in entries:
            draw(axis, entry, entry["package"])
        own(axis, side)
        axes_of(axis, "threshold height A (V)", f"{cell} {SIDE_WORDS[side]}, p2c {load:.3g} pF, {corner}")
        save(figure, f"quiet_{cell}_{side}_packages_{corner}.png")
    if sample and curves:
        figure, axis = plt.subplots(figsize=(6.4, 4.2))
        for entry in curves:
            draw(axis, entry, f"{_short(entry['cell'])} {entry['package']} {entry['side']}")
        own(axis, curves[0]["side"])
        axes_of(axis, "threshold height A (V)", f"CI sample, p2c {load:.3g} pF, {corner}")
        save(figure, f"quiet_sample_{corner}.png")
    return paths


# Words

def _weak(entry):
    return _short(entry["cell"]).endswith("4mA")


def narrow_words(curves, side):
    """Which cell needs the largest pulse at narrow widths: one that no width flips, else the one whose
    floor lies widest, with the others' thresholds at that floor; and whether the 4 mA drivers' floors
    lie above every other's."""
    flipping = sorted((entry for entry in curves if entry["floor"] is not None), key=lambda entry: -entry["floor"])
    immune = [_short(entry["cell"]) for entry in curves if entry["floor"] is None]
    if not flipping:
        return f"On the {side} side no curve flips at any width up to 20 ns."
    widest = flipping[0]
    width = widest["floor"]
    others = [f"{_short(entry['cell'])} {along(entry['widths'], entry['amplitudes'], width):.3f} V"
              for entry in flipping[1:]]
    words = (f"On the {side} side a full swing flips {_short(widest['cell'])} only from {_nano(width)} ns up, "
             f"the widest floor of the curves that flip")
    words += f", and at that width the others need {', '.join(others)}." if others else "."
    if immune:
        words += f" No width flips {', '.join(immune)}."
    weak = [entry for entry in curves if _weak(entry)]
    if not weak or len(weak) == len(curves):
        return words

    def reach(entry):
        return math.inf if entry["floor"] is None else entry["floor"]

    answer = "do" if min(map(reach, weak)) > max(reach(entry) for entry in curves if not _weak(entry)) else "do not"
    names = [_short(entry["cell"]) for entry in weak]
    listed = names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"
    return words + f" So the 4 mA drivers ({listed}) {answer} need the largest pulses at narrow widths."


def gaps(entry, receiver, widths):
    """The curve's threshold less the receiver's own at each width, None below its floor."""
    found = []
    for width in widths:
        mine = along(entry["widths"], entry["amplitudes"], width)
        own = along(receiver["widths"], receiver["amplitudes"], width)
        found.append(None if mine is None or own is None else mine - own)
    return found


WIDE_WIDTHS = (2e-9, 5e-9, 10e-9, 20e-9)


def wide_words(curves, receiver, side):
    """Whether every curve's gap to the receiver's own shrinks as the pulse widens to 20 ns."""
    flipping = [entry for entry in curves if entry["floor"] is not None]
    if not flipping:
        return None
    parts, shrinking = [], True
    for entry in flipping:
        found = [gap for gap in gaps(entry, receiver, WIDE_WIDTHS) if gap is not None]
        shrinking &= all(later < earlier for earlier, later in zip(found, found[1:]))
        parts.append(f"{_short(entry['cell'])} {found[-1] * 1e3:.0f} mV")
    own = receiver["amplitudes"][-1]
    verdict = "every curve approaches" if shrinking else "not every curve approaches"
    return (f"At {_nano(receiver['widths'][-1])} ns the receiver alone needs {own:.3f} V on its pad, and the curves "
            f"lie above it by {', '.join(parts)}. From 2 ns to 20 ns {verdict} the receiver's own, in the sense "
            "that its gap to it shrinks at each wider width of the table below.")


# Report

def _threshold_table(record):
    widths = [point["width"] for point in record["curves"][0]["at"]] if record["curves"] else []
    lines = ["| cell | package | side | floor (ns) | " + " | ".join(f"{_nano(width)} ns (V)" for width in widths)
             + " | measured widths (ns) | fit's largest miss (mV) | deviation left (mV) | runs |",
             "|---" * (8 + len(widths)) + "|"]
    for entry in record["curves"]:
        floor = "none" if entry["floor"] is None else _nano(entry["floor"])
        cells = ["immune" if point["amplitude"] is None else f"{point['amplitude']:.3f}" for point in entry["at"]]
        measured = ", ".join(_nano(point["width"]) for point in entry["sampled"]) or "none"
        if entry["sampled"]:
            miss = max((point["fit"] - point["amplitude"] for point in entry["sampled"]), key=abs)
            spent = "" if entry["reason"] == "target" else ", candidates spent"
            fitted = f"{miss * 1e3:+.1f} | {entry['max_std'] * 1e3:.1f}{spent}"
        else:
            fitted = " | "
        lines.append(f"| {entry['cell']} | {entry['package']} | {entry['side']} | {floor} | " + " | ".join(cells)
                     + f" | {measured} | {fitted} | {entry['runs']} |")
    return lines


def _gap_table(record, package):
    rows = [entry for entry in record["curves"] if entry["floor"] is not None and entry["package"] == package]
    lines = ["| cell | side | " + " | ".join(f"{_nano(width)} ns (mV)" for width in WIDE_WIDTHS) + " |",
             "|---" * (2 + len(WIDE_WIDTHS)) + "|"]
    for entry in rows:
        found = gaps(entry, record["receiver_curves"][entry["side"]], WIDE_WIDTHS)
        lines.append(f"| {entry['cell']} | {entry['side']} | "
                     + " | ".join("immune" if gap is None else f"{gap * 1e3:+.0f}" for gap in found) + " |")
    return lines


def _sample_table(record):
    lines = ["| cell | package | side | width (ns) | threshold (V) | bracket (V) | runs |", "|---|---|---|---|---|---|---|"]
    for entry in record["curves"]:
        for point in entry["points"]:
            if "amplitude" in point:
                found = f"{point['amplitude']:.4f} | {point['low']:.4f} to {point['high']:.4f}"
            else:
                found = "immune at full swing | "
            lines.append(f"| {entry['cell']} | {entry['package']} | {entry['side']} | {_nano(point['width'])} | "
                         f"{found} | {point['runs']} |")
    return lines


def _immune_table(record):
    rows = [(entry, point) for entry in record["curves"] for point in entry["immune"]]
    if not rows:
        return ["No width was immune at full swing."]
    lines = ["| cell | package | side | width (ns) | receiver pad at full swing (V) | level the receiver needs (V) |",
             "|---|---|---|---|---|---|"]
    for entry, point in rows:
        needed = "outside the table" if point["needed"] is None else f"{point['needed']:.3f}"
        lines.append(f"| {entry['cell']} | {entry['package']} | {entry['side']} | {_nano(point['width'])} | "
                     f"{point['node']:.3f} | {needed} |")
    return lines


def text(record, plot_paths):
    run = record["run"]
    bench = record["bench"]
    load = record["load_f"] * 1e12
    lines = [f"<!-- Generated by `{run['command']}` (aspen_bounce/studies/quiet/study.py) at commit {run['commit']}, "
             f"{run['date']}. -->",
             f"# Quiet-driver feed-through at {record['corner']}" + (", CI sample" if record["sample"] else ""), "",
             "An output pad is held on at DC, with c2p at die vss so that its NMOS holds the pad low, or at die vdd "
             "so that its PMOS holds it high, and c2p_en at vdd. A triangular pulse of height A and base W is put "
             "on the driver's own source rail: positive from 0 V on iovss for the low side, negative from vddio on "
             "iovdd for the high side. The other io rail and die vdd and vss are ideal, as in the thesis's circuit "
             "of section 2.4. The pad drives the package set's signal path (series R and L to the board, C from the "
             "pad to ground) into the board load, and the board node reaches an "
             f"{record['receiver']} on ideal supplies through a second signal path of the same set. Its p2c carries "
             "the kit's smallest load for that arc. The receiver flips when p2c crosses vdd/2.", "",
             "Every run must start with the driver's pad within "
             f"{bench['pad_share']:.0%} of vddio of its rail and p2c at the level that the pad gives (within "
             f"{bench['settled_share']:.0%} of vdd), and p2c must be back there at the end. A run that misses "
             "fails and ends its curve.", "",
             "| setting | value |", "|---|---|",
             f"| board load | {bench['board_load_f'] * 1e12:g} pF |",
             f"| receiver's p2c load | {load:.3g} pF |",
             f"| pulse start, tail after the pulse | {bench['start_s'] / NS:g} ns, {bench['tail_s'] / NS:g} ns |",
             f"| largest step | W/{bench['steps_per_width']}, at most {bench['step_s'] * 1e12:g} ps |",
             f"| receiver's own tables | {record['receiver_lib']} |", "",
             "| package | L (nH) | C (pF) | R (mOhm) |", "|---|---|---|---|"]
    for name, package in record["packages"].items():
        lines.append(f"| {name} | {package['l_h'] * 1e9:g} | {package['c_f'] * 1e12:g} | {package['r_ohm'] * 1e3:g} |")

    if record["sample"]:
        lines += ["", "## Thresholds", "",
                  "Each threshold is the smallest height that flips the receiver at one width, bisected to 5 mV down "
                  "from a full swing. The sample runs no sampler.", ""]
        lines += _sample_table(record)
    else:
        lines += ["", "## Threshold curves", "",
                  "Each curve runs from the narrowest width that a full swing flips (the floor) to "
                  f"{bench['widest_s'] / NS:g} ns. Its thresholds are bisected to 5 mV and sampled and fitted over "
                  "log width as the noise_immunity tables are, at the one p2c load. The table gives the fit at a few "
                  "widths, immune below the floor, and the widths that were measured. The sampler stops once the fit's "
                  "deviation is below 5 mV everywhere or every candidate width is measured, and the fit's largest "
                  "miss at a measured width is given beside the deviation left.", ""]
        lines += _threshold_table(record)
        sides = sorted({entry["side"] for entry in record["curves"]}, key=["low", "high"].index)
        first = record["curves"][0]["package"] if record["curves"] else None
        lines += ["", "## Beside the receiver alone", "",
                  "These are comparisons without a pass mark. A curve's height is on the driver's rail and the "
                  "receiver's own on its pad, so the difference is what the driver's channel and the paths filter "
                  f"out. The curves in {first}:", ""]
        for side in sides:
            chosen = [entry for entry in record["curves"] if entry["side"] == side and entry["package"] == first]
            words = [narrow_words(chosen, side), wide_words(chosen, record["receiver_curves"][side], side)]
            lines += [" ".join(sentence for sentence in words if sentence), ""]
        if any(entry["floor"] is not None and entry["package"] == first for entry in record["curves"]):
            lines += [f"The threshold less the receiver's own at the same width, in {first}:", ""]
            lines += _gap_table(record, first)

    lines += ["", "## Immune widths", "",
              "Where a full swing does not flip the receiver, the table gives the extreme level that the receiver's "
              "pad node reaches (highest on the low side, lowest on the high side) beside the level that the "
              "receiver needs at that width: its rest level plus its own noise_immunity_low height, or vddio minus "
              "its noise_immunity_high height, at the same p2c load. "
              + ("Where no width flips, the curve is reported at "
                 f"{bench['immune_widths']} geometric widths from {bench['narrowest_s'] / NS:g} to "
                 f"{bench['widest_s'] / NS:g} ns, and below a floor at the widths the floor search ran."
                 if not record["sample"] else "")
              + " The receiver's own tables start at the narrowest width that a full swing on its pad flips it ("
              + ", ".join(f"{_nano(curve['widths'][0])} ns on the {side} side"
                          for side, curve in record["receiver_curves"].items())
              + "), and below that the level needed is outside the table. The pad node's waveform is not a "
              "triangle of the pulse's width, because the driver's channel and the paths lower and widen it, so the "
              "level needed is a guide rather than a bound: near a floor the pad node can flip the receiver while "
              "it stays below the level that a triangle of the same width needs.", ""]
    lines += _immune_table(record)

    lines += ["", "## Value check", ""]
    check = record.get("check")
    if check:
        lines += [f"At {check['cell']} in {check['package']} with W = {_nano(check['width'])} ns a deck written apart "
                  "from the template sweeps A on the low side in 100 mV steps to the first flip and then in 5 mV "
                  "steps over the last 100 mV, and runs one high-side point at full swing.", "",
                  "| figure | bench (V) | deck written apart (V) | difference (mV) | bound (mV) | result |",
                  "|---|---|---|---|---|---|"]
        for comparison in check["comparisons"]:
            lines.append(f"| {comparison['name']} | {comparison['study']:.4f} | {comparison['other']:.4f} | "
                         f"{comparison['error'] * 1e3:+.1f} | {comparison['limit'] * 1e3:g} | "
                         f"{'pass' if comparison['pass'] else 'FAIL'} |")
    else:
        lines += ["The value check did not run."]

    if record["failed"]:
        lines += ["", "## Failed", "", "| curve | error |", "|---|---|"]
        for key, error in record["failed"].items():
            lines.append(f"| {key} | {error.splitlines()[0]} |")
    if plot_paths:
        lines += ["", "Plots: " + ", ".join(path.name for path in plot_paths) + "."]
        lines += [""] + [f"![{path.stem}]({path.name})" for path in plot_paths]
    return "\n".join(lines) + "\n"
