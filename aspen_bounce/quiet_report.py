"""Plots and the markdown report of the quiet-driver curves, from their record."""

import math
from pathlib import Path

NS = 1e-9
SIDE_WORDS = {"low": "held low, pulse on iovss", "high": "held high, pulse on iovdd"}


def _nano(value):
    return f"{value / NS:.4g}"


def _volts(value):
    return "" if value is None else f"{value:.3f}"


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

    def finish(figure, axis, title, name):
        axis.set_xscale("log")
        axis.set_xlabel("pulse base W (ns)")
        axis.set_ylabel("threshold height A (V)")
        axis.set_title(title, fontsize="medium")
        axis.legend(fontsize="small")
        figure.tight_layout()
        path = Path(report_dir) / name
        figure.savefig(path, dpi=100)
        plt.close(figure)
        paths.append(path)

    for side in ("low", "high"):
        chosen = [entry for entry in curves if entry["side"] == side and entry["package"] == first]
        if not chosen or sample:
            continue
        figure, axis = plt.subplots(figsize=(6.4, 4.2))
        for entry in chosen:
            draw(axis, entry, entry["cell"].removeprefix("sg13g2_IOPad"))
        own(axis, side)
        finish(figure, axis, f"quiet driver {SIDE_WORDS[side]}, {first}, p2c {load:.3g} pF, {corner}",
               f"quiet_{side}_{first}_{corner}.png")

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
        finish(figure, axis, f"{cell} {SIDE_WORDS[side]}, p2c {load:.3g} pF, {corner}",
               f"quiet_{cell}_{side}_packages_{corner}.png")
    if sample and curves:
        figure, axis = plt.subplots(figsize=(6.4, 4.2))
        for entry in curves:
            draw(axis, entry, f"{entry['cell'].removeprefix('sg13g2_IOPad')} {entry['package']} {entry['side']}")
        own(axis, curves[0]["side"])
        finish(figure, axis, f"CI sample, p2c {load:.3g} pF, {corner}", f"quiet_sample_{corner}.png")
    return paths


# Words

def narrow_words(curves, side):
    """Which cell needs the largest pulse at the narrowest width that any curve of the side flips."""
    flipping = [entry for entry in curves if entry["floor"] is not None]
    if len(curves) < 2 or not flipping:
        return None
    width = min(entry["floor"] for entry in flipping)
    levels = {}
    for entry in curves:
        if entry["floor"] is None or width < entry["floor"] * (1 - 1e-9):
            levels[entry["cell"]] = math.inf
        else:
            levels[entry["cell"]] = along(entry["widths"], entry["amplitudes"], width)
    ranked = sorted(levels.items(), key=lambda item: -item[1])

    def said(cell, level):
        short = cell.removeprefix("sg13g2_IOPad")
        return f"{short} (immune at full swing)" if math.isinf(level) else f"{short} ({level:.3f} V)"

    largest, other = ranked[0], ranked[1]
    answer = "does" if largest[0] == "sg13g2_IOPadOut4mA" else "does not"
    tie = " together with others" if math.isinf(largest[1]) and math.isinf(other[1]) else ""
    return (f"On the {side} side at {_nano(width)} ns, the narrowest width that any curve flips, the largest "
            f"pulse is needed by {said(*largest)}{tie}, ahead of {said(*other)}, so Out4mA {answer} need the "
            f"largest pulse at narrow widths there.")


def wide_words(curves, receiver, side):
    """How far each curve lies from the receiver's own at the widest pulse and at its own floor."""
    flipping = [entry for entry in curves if entry["floor"] is not None]
    if not flipping:
        return None
    widest = receiver["widths"][-1]
    own = receiver["amplitudes"][-1]
    parts, approaching = [], True
    for entry in flipping:
        wide = entry["amplitudes"][-1] - own
        start = along(receiver["widths"], receiver["amplitudes"], entry["floor"])
        narrow = None if start is None else entry["amplitudes"][0] - start
        if narrow is not None and abs(wide) >= abs(narrow):
            approaching = False
        parts.append(f"{entry['cell'].removeprefix('sg13g2_IOPad')} in {entry['package']} {wide * 1e3:+.0f} mV"
                     + ("" if narrow is None else f" (at its floor {narrow * 1e3:+.0f} mV)"))
    verdict = ("every curve lies closer to the receiver's own at 20 ns than at its floor"
               if approaching else "not every curve lies closer to the receiver's own at 20 ns than at its floor")
    return (f"On the {side} side at {_nano(widest)} ns the receiver alone needs {own:.3f} V, and the curves lie "
            f"from it by: {', '.join(parts)}. So {verdict}.")


# Report

def _threshold_table(record):
    widths = [point["width"] for point in record["curves"][0]["at"]] if record["curves"] else []
    lines = ["| cell | package | side | floor (ns) | " + " | ".join(f"{_nano(width)} ns (V)" for width in widths)
             + " | measured widths (ns) | runs |",
             "|---" * (6 + len(widths)) + "|"]
    for entry in record["curves"]:
        floor = "none" if entry["floor"] is None else _nano(entry["floor"])
        cells = ["immune" if point["amplitude"] is None else f"{point['amplitude']:.3f}" for point in entry["at"]]
        measured = ", ".join(_nano(point["width"]) for point in entry["sampled"]) or "none"
        lines.append(f"| {entry['cell']} | {entry['package']} | {entry['side']} | {floor} | " + " | ".join(cells)
                     + f" | {measured} | {entry['runs']} |")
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
    lines = [f"<!-- Generated by `{run['command']}` (aspen_bounce/quiet.py) at commit {run['commit']}, "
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
                  "widths, immune below the floor, and the widths that were measured.", ""]
        lines += _threshold_table(record)
        sides = sorted({entry["side"] for entry in record["curves"]}, key=["low", "high"].index)
        words = []
        first = record["curves"][0]["package"] if record["curves"] else None
        for side in sides:
            chosen = [entry for entry in record["curves"] if entry["side"] == side and entry["package"] == first]
            for sentence in (narrow_words(chosen, side), wide_words(chosen, record["receiver_curves"][side], side)):
                if sentence:
                    words.append(sentence)
        if words:
            lines += ["", "## Beside the receiver alone", "",
                      "These are comparisons without a pass mark. A curve's height is on the driver's rail, the "
                      "receiver's own on its pad, so the difference is what the driver's channel and the paths "
                      "filter out.", ""]
            lines += [" ".join(words)]

    lines += ["", "## Immune widths", "",
              "Where a full swing does not flip the receiver, the table gives the extreme level that the receiver's "
              "pad node reaches (highest on the low side, lowest on the high side) beside the level that the "
              "receiver needs at that width: its rest level plus its own noise_immunity_low height, or vddio minus "
              "its noise_immunity_high height, at the same p2c load. "
              + ("Where no width flips, the curve is reported at "
                 f"{bench['immune_widths']} geometric widths from {bench['narrowest_s'] / NS:g} to "
                 f"{bench['widest_s'] / NS:g} ns, and below a floor at the widths the floor search ran."
                 if not record["sample"] else ""), ""]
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
