"""python -m aspen_bounce.studies.ssn: the switching-noise study, its checks and its report."""

import argparse
import json
import sys
from dataclasses import replace
from pathlib import Path

from ... import fit
from ...cells import cell as cell_definition
from ...config import read_corners, read_packages
from ...qa.report import run_record
from ...spice import Deck, Runner, SpiceError, render, stop_on_sigterm, subcircuits
from . import bench as ssn, checks as ssn_checks, pushout


def saturation_deck(cell_name, corner, netlist_text):
    cell = cell_definition(cell_name)
    text = render("ssn_saturation.sp.j2", cell=cell_name, corner=corner, ports=cell.ports,
                  enabled="c2p_en" in cell.ports, subcircuits=subcircuits(netlist_text, [cell_name]))
    return Deck(f"ssn/{corner.name}/{cell_name}/saturation", text, ["saturation_current"])


def fit_curves(curves, corner, packages):
    """Equation 1.3 on the ground side (bounce with the return current) and on the supply side (droop with
    the supply current), for each (cell, package) curve of {count: figures}."""
    fitted = {}
    for (cell, package), runs in curves.items():
        inductance = packages[package].inductance
        ground = [(count, found["bounce"], found["current"]) for count, found in sorted(runs.items())]
        supply = [(count, found["droop"], found["supply_current"]) for count, found in sorted(runs.items())]
        fitted[(cell, package)] = {side: fit.fit_noise(points, corner.vddio, inductance)
                                   for side, points in (("ground", ground), ("supply", supply))}
    return fitted


def study_runs(runner, study, settings, corner, packages, netlist_text, group_text):
    """{(cell, package): {count: figures}} over the study's counts, then up to study.extra further counts a
    curve where the ground-side fit is least certain."""
    benches = [ssn.Bench(cell, packages[package], count, settings)
               for cell in study.cells for package in study.packages for count in study.counts]
    found = ssn.run_figures(runner, benches, corner, netlist_text, group_text, label="ssn")
    curves = {}
    for bench, figures in found.items():
        curves.setdefault((bench.cell, bench.package.name), {})[bench.count] = figures
    if study.extra:
        fitted = fit_curves(curves, corner, packages)
        more = []
        for (cell, package), runs in curves.items():
            for count in fit.next_counts(fitted[(cell, package)]["ground"], limit=study.extra):
                more.append(ssn.Bench(cell, packages[package], count, settings))
        for bench, figures in ssn.run_figures(runner, more, corner, netlist_text, group_text,
                                              label="ssn further counts").items():
            curves[(bench.cell, bench.package.name)][bench.count] = figures
    return curves


def value_checks(runner, study, settings, corner, packages, netlist_text, group_text, curves):
    """Every comparison of the second computations, and the figures they were made from."""
    package = packages[ssn_checks.CHECK_PACKAGE]
    point = ssn.Bench(ssn_checks.CHECK_CELL, package, ssn_checks.CHECK_COUNT, settings)
    copies = replace(point, count=study.group_check, group=False)
    group = replace(point, count=study.group_check)
    timing = settings.timing
    fine = replace(point, settings=replace(settings, timing=replace(timing, step=timing.check_step)))
    fine_deck = ssn.deck(fine, corner, netlist_text, group_text)
    decks = [ssn_checks.hand_deck(netlist_text, settings, package),
             ssn.deck(point, corner, netlist_text, group_text, loaded=False),
             ssn.deck(point, corner, netlist_text, group_text, ac=ssn.AC_SWEEP),
             ssn.deck(copies, corner, netlist_text, group_text),
             ssn.deck(group, corner, netlist_text, group_text, ac=ssn.AC_SWEEP),
             replace(fine_deck, name=f"{fine_deck.name}/step_{timing.check_step / 1e-12:g}ps")]
    known = curves.get((point.cell, package.name), {})
    wanted = {bench: None for bench in (point, group) if bench.count not in known}
    results = runner.run(decks, label="ssn checks")
    hand, unloaded, ac, explicit, ac_group, fine_values = results
    extra = ssn.run_figures(runner, list(wanted), corner, netlist_text, group_text, label="ssn check points")

    def figures_of(bench):
        return extra[bench] if bench in extra else known[bench.count]

    loaded_values = runner.run([ssn.deck(point, corner, netlist_text, group_text)], label="ssn charge")[0]
    # The open pads leave the die's common mode ringing on the package inductors with nothing to damp it,
    # so only the run's length is checked; the ring carries no net charge over the window
    if unloaded["time"][-1] < timing.stop * (1 - 1e-6):
        raise ssn.SsnError(f"{decks[1].name}: the run ends at {unloaded['time'][-1]:.4g} s, before {timing.stop:.4g} s")
    comparisons = ssn_checks.compare_hand(figures_of(point), hand)
    comparisons.append(ssn_checks.compare_charge(loaded_values, unloaded, point, corner))
    comparisons.append(ssn_checks.compare_ring(figures_of(point)["period"], ac, decks[2].name))
    point_modes = ssn.Modes(ssn.impedance_peaks(ac, decks[2].name), ssn.quasi_period(package))
    steps = ssn_checks.compare_step(figures_of(point), ssn.figures(fine_values, corner, fine.settings.timing,
                                                                   decks[5].name, point_modes))

    # The copies are the group's circuit, so the group's AC run names their ring too
    modes = ssn.Modes(ssn.impedance_peaks(ac_group, decks[4].name), ssn.quasi_period(package))
    comparisons += ssn_checks.compare_group(figures_of(group),
                                            ssn.figures(explicit, corner, timing, decks[3].name, modes))
    return comparisons, steps, {"ring_count": point.count, "group_count": study.group_check,
                                "ac_impedance": ac["peak_impedance"], "hand": hand,
                                "step": {"study": timing.step, "check": timing.check_step}}


# Pushout

# The review's deck bounds the solver's step at 2 ps (.tran 2p 65n), so its bench here does too
REVIEW_CASE = {"cell": "sg13g2_IOPadOut30mA", "package": "DIP", "rise": 69e-12, "fall": 44e-12, "step": 2e-12}
REVIEW_BOUND = 5e-12


def baselines(runner, cells, package_names, settings, corner, packages, netlist_text, group_text):
    """{(cell, package): Baseline}: one driver through the package's signal path on ideal supplies."""
    pairs = [(cell, package) for cell in cells for package in package_names]
    benches = [ssn.Bench(cell, packages[package], 1, settings) for cell, package in pairs]
    decks = [ssn.deck(bench, corner, netlist_text, group_text, ideal=True) for bench in benches]
    results = runner.run(decks, label="ssn baselines")
    found = {}
    for (cell, package), deck, values in zip(pairs, decks, results):
        delays = pushout.switching_delays(values, settings.timing, corner, deck.name)
        found[(cell, package)] = pushout.Baseline(cell, package, delays["rise"], delays["fall"])
    return found


def switching_pushouts(curves, bases):
    for (cell, package), runs in curves.items():
        for figures in runs.values():
            figures["pushout"] = pushout.pushout({"rise": figures["delay_rise"], "fall": figures["delay_fall"]},
                                                 cell, package, bases[(cell, package)])


def offset_period(figures):
    """The span the quiet output's offsets spread over: the group's ringing period, or where the run shows
    no free ring, the period of the AC run's die node peak."""
    return figures["period"] if figures["period"] is not None else figures["ac_period"]


def quiet_benches(study, settings, packages, curves):
    benches = []
    for (cell, package), runs in curves.items():
        for count in study.quiet_counts:
            period = offset_period(runs[count])
            offsets = [index * period / study.offsets for index in range(study.offsets)]
            for quiet_edge in pushout.EDGES:
                for direction in pushout.DIRECTIONS:
                    group_edge = quiet_edge if direction == "same" else pushout.other(quiet_edge)
                    benches += [pushout.QuietBench(cell, packages[package], count, settings, group_edge, quiet_edge,
                                                   offset) for offset in offsets]
            for held in pushout.LEVELS:
                benches += [pushout.QuietBench(cell, packages[package], count, settings, group_edge, held=held)
                            for group_edge in pushout.EDGES]
    return benches


def quiet_outputs(runner, study, settings, corner, packages, group_text, curves, bases):
    """Adds to each quiet count's figures the worst quiet pushout in each direction (over both quiet edges
    and every offset, with the edge and offset where it lies) and the largest glitch held low and high."""
    benches = quiet_benches(study, settings, packages, curves)
    decks = [pushout.quiet_deck(bench, corner, group_text) for bench in benches]
    results = runner.run(decks, label="ssn quiet output")

    # A large group can leave the quiet output ringing past its cell's settle time; such a run is made
    # once more with the study's gap between edges as its tail, and fails if it still has not settled
    unsettled = []
    for position, (bench, deck, values) in enumerate(zip(benches, decks, results)):
        try:
            if bench.held:
                pushout.glitch(values, bench, corner, deck.name)
            else:
                pushout.quiet_delay(values, bench, corner, deck.name)
        except pushout.NotSettled:
            unsettled.append(position)
    longer = [replace(benches[position], tail=settings.timing.gap) for position in unsettled]
    again = [pushout.quiet_deck(bench, corner, group_text) for bench in longer]
    for position, bench, deck, values in zip(unsettled, longer, again,
                                             runner.run(again, label="ssn quiet output, longer tail")):
        benches[position], decks[position], results[position] = bench, deck, values

    found = {}
    for bench, deck, values in zip(benches, decks, results):
        key = (bench.cell, bench.package.name, bench.count)
        entry = found.setdefault(key, {"same": {}, "opposite": {}, "glitch_low": 0.0, "glitch_high": 0.0})
        if bench.held:
            entry[f"glitch_{bench.held}"] = max(entry[f"glitch_{bench.held}"],
                                                pushout.glitch(values, bench, corner, deck.name))
            continue
        direction = "same" if bench.group_edge == bench.quiet_edge else "opposite"
        delay = pushout.quiet_delay(values, bench, corner, deck.name)
        base = bases[(bench.cell, bench.package.name)]
        entry[direction][(bench.offset, bench.quiet_edge)] = pushout.pushout(
            {bench.quiet_edge: delay}, bench.cell, bench.package.name, base)[bench.quiet_edge]

        # The group's own delay beside a quiet output launched with it the other way
        if direction == "opposite" and bench.offset == 0:
            group = ssn.board_delay(values["time"], values["board"], pushout.LAUNCH + settings.timing.ramp / 2,
                                    bench.group_edge, corner.vddio, deck.name)
            entry.setdefault("group_beside", {})[bench.group_edge] = pushout.pushout(
                {bench.group_edge: group}, bench.cell, bench.package.name, base)[bench.group_edge]
    for (cell, package, count), entry in found.items():
        quiet = {"glitch_low": entry["glitch_low"], "glitch_high": entry["glitch_high"]}
        for direction in pushout.DIRECTIONS:
            (offset, edge), value = pushout.worst(entry[direction])
            quiet[direction] = {"pushout": value, "edge": edge, "offset": offset,
                                "zero_offset": {quiet_edge: entry[direction][(0.0, quiet_edge)]
                                                for quiet_edge in pushout.EDGES}}
        quiet["group_beside"] = entry["group_beside"]
        curves[(cell, package)][count]["quiet"] = quiet


def pushout_checks(runner, settings, corner, packages, netlist_text, curves):
    """The pushouts at the check point against the decks written apart: the group's beside a quiet output
    launched the other way with it, and that quiet output's own."""
    package = packages[ssn_checks.CHECK_PACKAGE]
    point = curves[(ssn_checks.CHECK_CELL, package.name)][ssn_checks.CHECK_COUNT]
    if "quiet" not in point:
        raise pushout.PushoutError(f"the quiet output was not run at {ssn_checks.CHECK_CELL}, {package.name}, "
                                   f"N = {ssn_checks.CHECK_COUNT}, where its value check lies")
    decks = ssn_checks.pushout_decks(netlist_text, settings, package)
    package_values, ideal_values = runner.run(list(decks), label="ssn pushout checks")
    study = {"switching": point["quiet"]["group_beside"], "quiet": point["quiet"]["opposite"]["zero_offset"]}
    return ssn_checks.compare_pushout(study, package_values, ideal_values)


def review_case(runner, settings, corner, packages, netlist_text, group_text):
    """The design review's case 3 bench (one Out30mA in DIP, no core decoupling) against its +69 ps and +44 ps."""
    plain = replace(settings, decoupling_capacitance=None, decoupling_resistance=None,
                    timing=replace(settings.timing, step=REVIEW_CASE["step"]))
    bench = ssn.Bench(REVIEW_CASE["cell"], packages[REVIEW_CASE["package"]], 1, plain)
    decks = [ssn.deck(bench, corner, netlist_text, group_text),
             ssn.deck(bench, corner, netlist_text, group_text, ideal=True)]
    package_values, ideal_values = runner.run(decks, label="ssn review case 3")
    measured = pushout.switching_delays(package_values, plain.timing, corner, decks[0].name)
    ideal = pushout.switching_delays(ideal_values, plain.timing, corner, decks[1].name)
    return [pushout.Difference(f"review case 3 pushout {edge}", measured[edge] - ideal[edge], REVIEW_CASE[edge],
                               REVIEW_BOUND) for edge in pushout.EDGES]


def saturation_currents(runner, cells, corner, netlist_text):
    decks = [saturation_deck(cell, corner, netlist_text) for cell in cells]
    results = runner.run(decks, label="ssn saturation")
    found = {}
    for cell, deck, values in zip(cells, decks, results):
        current = values["saturation_current"]
        if current <= 0:
            raise ssn.SsnError(f"{deck.name}: saturation current {current:.4g} A is not positive")
        found[cell] = current
    return found


# Report

def _fit_record(result):
    kind, count, residual = result.worst
    return {"k": result.k, "k_error": result.k_error, "vt": result.vt, "vt_error": result.vt_error,
            "rise_time": result.t, "rise_time_error": result.t_error,
            "vn_residuals": {str(count): value for count, value in result.vn_residuals.items()},
            "it_residuals": {str(count): value for count, value in result.it_residuals.items()},
            "worst": {"kind": kind, "count": count, "residual": residual}, "bounded": list(result.bounded),
            "vn_worst": max(result.vn_residuals.values(), key=abs),
            "it_worst": max(result.it_residuals.values(), key=abs)}


def study_record(curves, fitted, saturation, comparisons, checks, settings, packages, corner, run):
    record = {"run": run, "corner": corner.name,
              "bench": {"board_load_f": settings.board_load, "shared_connections": settings.shared,
                        "decoupling_f": settings.decoupling_capacitance,
                        "decoupling_ohm": settings.decoupling_resistance,
                        "stop_s": settings.timing.stop, "step_s": settings.timing.step,
                        "sample_s": settings.timing.sample, "slew_s": settings.timing.slew,
                        "gap_s": settings.timing.gap},
              "packages": {name: {"l_h": package.inductance, "c_f": package.capacitance, "r_ohm": package.resistance,
                                  "quasi_period_s": ssn.quasi_period(package)}
                           for name, package in packages.items()},
              "curves": [], "saturation_current": saturation,
              "checks": [comparison.record() for comparison in comparisons],
              "check_runs": {key: value for key, value in checks.items() if key != "hand"}}
    for (cell, package), runs in curves.items():
        record["curves"].append({"cell": cell, "package": package,
                                 "runs": {str(count): figures for count, figures in sorted(runs.items())},
                                 "fits": {side: _fit_record(result) for side, result in fitted[(cell, package)].items()}})
    return record


def _plots(record, report_dir, corner):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    paths = []
    cells = list(dict.fromkeys(curve["cell"] for curve in record["curves"]))
    for cell in cells:
        figure, axes = plt.subplots(1, 2, figsize=(9.0, 3.8))
        for curve in (curve for curve in record["curves"] if curve["cell"] == cell):
            counts = sorted(int(count) for count in curve["runs"])
            for axis, key, side in ((axes[0], "bounce", "ground"), (axes[1], "droop", "supply")):
                fitted = curve["fits"][side]
                points = axis.plot(counts, [curve["runs"][str(count)][key] * 1e3 for count in counts], "o",
                                   label=curve["package"])
                dense = [1 + step * (max(counts) - 1) / 100 for step in range(101)]
                model = fit.noise_model(dense, fitted["k"], fitted["vt"], fitted["rise_time"], corner.vddio,
                                        record["packages"][curve["package"]]["l_h"]) * 1e3
                axis.plot(dense, model, "-", color=points[0].get_color(), linewidth=0.8)
        for axis, title in ((axes[0], "iovss bounce"), (axes[1], "iovdd droop")):
            axis.set_xscale("log", base=2)
            axis.set_xlabel("drivers switching together, N")
            axis.set_ylabel("mV")
            axis.set_title(title)
            axis.legend(fontsize="small")
        figure.suptitle(f"{cell} at {corner.name}: points and equation 1.3 fit")
        figure.tight_layout()
        path = Path(report_dir) / f"ssn_{cell}_{corner.name}.png"
        figure.savefig(path, dpi=100)
        plt.close(figure)
        paths.append(path)

        # pushout of the switching output against N
        figure, axes = plt.subplots(1, 2, figsize=(9.0, 3.8), sharey=True)
        for curve in (curve for curve in record["curves"] if curve["cell"] == cell):
            counts = sorted(int(count) for count in curve["runs"])
            for axis, edge in zip(axes, ("rise", "fall")):
                axis.plot(counts, [curve["runs"][str(count)]["pushout"][edge] * 1e12 for count in counts], "o-",
                          label=curve["package"])
        for axis, edge in zip(axes, ("rising", "falling")):
            axis.set_xscale("log", base=2)
            axis.set_xlabel("drivers switching together, N")
            axis.set_title(f"switching output, {edge} edge")
            axis.legend(fontsize="small")
        axes[0].set_ylabel("pushout against ideal supplies (ps)")
        figure.suptitle(f"{cell} at {corner.name}: delay pushout at the board")
        figure.tight_layout()
        path = Path(report_dir) / f"pushout_{cell}_{corner.name}.png"
        figure.savefig(path, dpi=100)
        plt.close(figure)
        paths.append(path)
    return paths


def _milli(value):
    return f"{value * 1e3:.1f}"


def _nano(value):
    return f"{value * 1e9:.3f}"


def report_text(record, plots):
    bench = record["bench"]
    run = record["run"]
    lines = ["<!-- Generated by python -m aspen_bounce.studies.ssn (aspen_bounce/studies/ssn/study.py). -->",
             f"# Simultaneous switching noise at {record['corner']}", "",
             f"Run: `{run['command']}` at commit {run['commit']}, {run['date']}.", "",
             "N identical output pads switch together on one die iovss and one die iovdd node, each rail reaching "
             "the board through its package connection (series R and L, C from the die node to board ground). "
             "Die vdd and vss have their own connection of the same set, and each pad drives its own signal path "
             "of the set into a board load. c2p comes from a source on the die rails, and times are taken at its "
             "50% point between them. The group of N is one instance of the group netlist with its path scaled, "
             "held against explicit copies below.", "",
             "| setting | value |", "|---|---|",
             f"| board load a pad | {bench['board_load_f'] * 1e12:g} pF |",
             f"| iovdd and iovss connections shared by the group | {bench['shared_connections']} |",
             f"| core decoupling between die vdd and vss | {bench['decoupling_f'] * 1e9:g} nF in series with "
             f"{bench['decoupling_ohm']:g} Ohm |",
             f"| transient | {bench['stop_s'] * 1e9:g} ns, step at most {bench['step_s'] * 1e12:g} ps, waves on a "
             f"{bench['sample_s'] * 1e12:g} ps grid |",
             f"| c2p edges | {bench['slew_s'] * 1e9:g} ns 10-90%, rising then falling {bench['gap_s'] * 1e9:g} ns later |",
             "", "| package | L (nH) | C (pF) | R (mOhm) | quasi-period of equation 3.3 (ns) |", "|---|---|---|---|---|"]
    for name, package in record["packages"].items():
        period = package["quasi_period_s"]
        lines.append(f"| {name} | {package['l_h'] * 1e9:g} | {package['c_f'] * 1e12:g} | {package['r_ohm'] * 1e3:g} | "
                     f"{'not underdamped' if period is None else _nano(period)} |")

    lines += ["", "## Bounce, droop and return current", "",
              "The bounce is the peak of die iovss against board ground after the falling output edge, the droop "
              "the peak drop of die iovdd after the rising one. It is the return current summed over the iovss "
              "and vss package inductors, since die vss, tied to iovss through each pad's substrate taps, is a "
              "second return, and the iovss share is taken at its peak. T is the 10% to 50% rise of It over 0.4, "
              "the time a straight ramp from zero to the peak takes at the slope of the current's leading edge. "
              "A weak driver's current climbs a slow plateau after that edge, where a 90% point can fall anywhere "
              "along the plateau. Every run held die vdd minus vss within 10% of vdd and had its rails back within "
              "2% of their swing before each edge.", "",
              "| cell | package | N | bounce (mV) | droop (mV) | It (mA) | iovss share | T (ns) | "
              "vdd - vss spread (mV) |", "|---|---|---|---|---|---|---|---|---|"]
    for curve in record["curves"]:
        for count, found in curve["runs"].items():
            lines.append(f"| {curve['cell']} | {curve['package']} | {count} | {_milli(found['bounce'])} | "
                         f"{_milli(found['droop'])} | {_milli(found['current'])} | {found['iovss_share']:.0%} | "
                         f"{_nano(found['rise_time'])} | {_milli(found['core_spread'])} |")

    ends = [(found["end_offset"], curve["cell"], curve["package"], count)
            for curve in record["curves"] for count, found in curve["runs"].items()]
    share, cell, package, count = max(ends)
    lines += ["", f"No edge follows the end of a run, so the rails there are reported and not bounded: the "
              f"largest offset from rest was {share:.1%} of a rail's swing, at {cell} in {package} with N = {count}."]

    lines += ring_lines(record)

    lines += ["", "## Equation 1.3", "",
              "Vn = a + b - sqrt((a + b)^2 - a^2) with a = Vin - Vt and b = T / (n k L), fitted together with "
              "It = n k/2 (Vin - Vt - Vn)^2 by least squares on relative errors, with Vin = vddio and L the "
              "package's. Equation 1.3 is written for the ground side. The supply side is fitted with the same "
              "form on the droop and the supply current, as a description only. The measured T is given beside "
              "the fitted one, and the saturation current of one driver's output NMOS (pad at vddio, DC) beside "
              "k/2 (Vin - Vt)^2. Neither comparison has a pass mark.", "",
              "| cell | package | side | k (mA/V^2) | Vt (V) | T (ns) | measured T (ns) | worst residual "
              "(Vn, It) | k/2 (Vin - Vt)^2 (mA) | DC saturation current (mA) |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    for curve in record["curves"]:
        for side, result in curve["fits"].items():
            measured = [found["rise_time" if side == "ground" else "supply_rise_time"]
                        for found in curve["runs"].values()]
            worst = (result["vn_worst"], result["it_worst"])
            model_current = result["k"] / 2 * (record["vin"] - result["vt"]) ** 2
            lines.append(f"| {curve['cell']} | {curve['package']} | {side} | {result['k'] * 1e3:.2f} ± "
                         f"{result['k_error'] * 1e3:.2f} | {result['vt']:.3f} ± {result['vt_error']:.3f}"
                         f"{' (on its bound)' if 'vt' in result['bounded'] else ''} | "
                         f"{_nano(result['rise_time'])} ± {_nano(result['rise_time_error'])} | "
                         f"{_nano(min(measured))} to {_nano(max(measured))} | {worst[0]:+.1%}, {worst[1]:+.1%} | "
                         f"{_milli(model_current)} | {_milli(record['saturation_current'][curve['cell']])} |")

    lines += pushout_lines(record)

    lines += ["", "## Second computations", "",
              f"At {ssn_checks.CHECK_CELL} in {ssn_checks.CHECK_PACKAGE}: bounce, peak return current and T against "
              f"a deck of {ssn_checks.CHECK_COUNT} explicit copies written apart from the template (its measures "
              "select the falling c2p edge), the return charge of the falling edge against N vddio times the board "
              "load and path capacitance plus the charge of the same edge with the pads left open, the ringing "
              f"period at N = {record['check_runs']['ring_count']} against the impedance peak at die iovss of a "
              "small-signal run with the outputs held low, and the group form against "
              f"{record['check_runs']['group_count']} explicit copies.", "",
              "| check | study | second computation | difference | bound |", "|---|---|---|---|---|"]
    for check in record["checks"]:
        scale, unit = {"V": (1e3, "mV"), "A": (1e3, "mA"), "s": (1e9, "ns"), "C": (1e12, "pC")}[check["unit"]]
        lines.append(f"| {check['name']} | {check['study'] * scale:.4g} {unit} | {check['other'] * scale:.4g} {unit} | "
                     f"{check['error']:+.2%} | {check['limit']:.0%} |")
    step = record["check_runs"]["step"]
    lines += ["", f"The runs bound the solver's step at {step['study'] * 1e12:g} ps. The same point run once more at "
              f"{step['check'] * 1e12:g} ps gives:", "",
              f"| figure | {step['study'] * 1e12:g} ps | {step['check'] * 1e12:g} ps | difference | bound |",
              "|---|---|---|---|---|"]
    for check in record["step_checks"]:
        scale, unit = {"V": (1e3, "mV"), "A": (1e3, "mA"), "s": (1e9, "ns")}[check["unit"]]
        if check["name"].startswith("board delay"):
            difference, bound = f"{check['error'] * 1e12:+.2f} ps", f"{check['limit'] * 1e12:g} ps"
        else:
            difference, bound = f"{check['error']:+.2%}", f"{check['limit']:.0%}"
        lines.append(f"| {check['name']} | {check['study'] * scale:.5g} {unit} | {check['other'] * scale:.5g} {unit} | "
                     f"{difference} | {bound} |")
    quasi = record["packages"].get(ssn_checks.CHECK_PACKAGE, {}).get("quasi_period_s")
    ring = next((check for check in record["checks"] if check["name"] == "ringing period"), None)
    if quasi is not None and ring is not None:
        lines += ["", f"Equation 3.3's quasi-period with {ssn_checks.CHECK_PACKAGE}'s own L and C is {_nano(quasi)} ns, "
                  f"beside the {_nano(ring['study'])} ns ring and the {_nano(ring['other'])} ns of the impedance peak, "
                  "as a comparison without a pass mark."]
    lines += ["", "Plots: " + ", ".join(path.name for path in plots) + "."]
    return "\n".join(lines) + "\n"


def ring_lines(record):
    floor, window = ssn.RING_FLOOR, ssn.RING_WINDOW
    lines = ["", "## Ringing", "",
             "The ring is read on die iovss once It has fallen back to half its peak, within "
             f"{window} periods of the slowest mode in view (the set's quasi-period or a peak of the AC run below), "
             "against a level that follows slower drift (the wave's mean over one such period). The period is the "
             f"mean spacing of up to {ssn.RING_PERIODS + 1} rising crossings of that level, each counted once the "
             f"wave has been {floor:.0%} of the bounce below the level and comes as far above it. Where the ring's "
             f"half peak-to-peak in the window is under {floor:.0%} of the bounce, or it completes no period "
             "there, the run has no free ring and no period is given.", "",
             "Every run has a small-signal run of the same bench at the same N beside it, the outputs held low and "
             "1 A into die iovss. Its highest impedance peak is the die node's mode, and other local peaks are "
             "named slower or faster AC peaks. A period is named for the mode that it lies within "
             f"{ssn.MODE_SHARE:.0%} of (the package LC mode is equation 3.3's quasi-period), the closest where "
             "several do, and is not identified where none does. With many 16 mA and 30 mA drivers the slower "
             "AC peak grows near the square root of N, as N board loads ringing through the return inductance "
             "would.", "",
             "| cell | package | N | period (ns) | ring (mV) | die node peak (ns) | other AC peaks (ns) | mode |",
             "|---|---|---|---|---|---|---|---|"]
    for curve in record["curves"]:
        for count, found in curve["runs"].items():
            others = [f"{_nano(period)}" for period, _ in found["ac_peaks"] if period != found["ac_period"]]
            if found["period"] is None:
                period, mode = "no free ring", found["ring_reason"]
            else:
                period = _nano(found["period"])
                mode = found["mode"] if found["mode"] in ("die node", "not identified") else \
                    f"{found['mode']} ({_nano(found['mode_period'])} ns)"
            lines.append(f"| {curve['cell']} | {curve['package']} | {count} | {period} | "
                         f"{_milli(found['ring_amplitude'])} | {_nano(found['ac_period'])} | {', '.join(others) or '-'} | "
                         f"{mode} |")
    runs = [found for curve in record["curves"] for found in curve["runs"].values()]
    unnamed = sum(found["mode"] == "not identified" for found in runs)
    lines += ["", f"Of the {len(runs)} runs, {unnamed} give a period that lies within {ssn.MODE_SHARE:.0%} of no mode "
              f"and {sum(found['period'] is None for found in runs)} show no free ring. A period that is not identified "
              "comes where the die node and a slower mode ring with similar size, and the crossings then fall between "
              "their periods, so it describes no single mode."]
    return lines


def _pico(value):
    return f"{value * 1e12:+.1f}"


def pushout_lines(record):
    lines = ["", "## Pushout", "",
             "Pushout is the delay from c2p (50% between the die rails) to the board node (50% of vddio) with the "
             "package, less the same delay of one driver through the same signal path and load on ideal supplies. "
             "So the library's c2p-to-pad delay, plus the signal path's delay, plus the pushout is the delay at "
             "the board, and N = 1 has a pushout of its own. The switching output is one driver of the group. The "
             "quiet output is one more driver on the same die rails, launched at offsets spread over one ringing "
             "period of the group's bounce (one period of its die node peak where the group shows no free ring), "
             "in the same direction as the group's edge and in the opposite one; "
             "each column gives its largest pushout in size over both of its edges and every offset, with the "
             "edge and the offset from the group's c2p edge where it lies. Each glitch is the largest excursion "
             "of the quiet output's board node toward the other rail (above 0 V while held low, below vddio "
             "while held high) while the group switches either way, which is what a pad that does not toggle "
             "shows; the overshoot beyond the rail is not reported.", "",
             "| package | cell | N | switching rise (ps) | switching fall (ps) | quiet same direction (ps, edge, "
             "offset ns) | quiet opposite direction (ps, edge, offset ns) | glitch held low (mV) | glitch held "
             "high (mV) |", "|---|---|---|---|---|---|---|---|---|"]
    for curve in record["curves"]:
        for count, found in curve["runs"].items():
            quiet = found.get("quiet")
            if quiet:
                same, opposite = quiet["same"], quiet["opposite"]
                extra = (f"{_pico(same['pushout'])}, {same['edge']}, {same['offset'] * 1e9:.3f} | "
                         f"{_pico(opposite['pushout'])}, {opposite['edge']}, {opposite['offset'] * 1e9:.3f} | "
                         f"{_milli(quiet['glitch_low'])} | {_milli(quiet['glitch_high'])}")
            else:
                extra = "not run | not run | | "
            lines.append(f"| {curve['package']} | {curve['cell']} | {count} | {_pico(found['pushout']['rise'])} | "
                         f"{_pico(found['pushout']['fall'])} | {extra} |")
    lines += ["", f"At {ssn_checks.CHECK_CELL} in {ssn_checks.CHECK_PACKAGE} with N = {ssn_checks.CHECK_COUNT}, decks "
              "written apart from the template (one with the package, one on ideal supplies) give the group's "
              "pushout beside a quiet output launched the other way with it, and that quiet output's own:", "",
              "| pushout | study (ps) | decks written apart (ps) | difference (ps) | bound (ps) |",
              "|---|---|---|---|---|"]
    for check in record["pushout_checks"]:
        lines.append(f"| {check['name']} | {_pico(check['study'])} | {_pico(check['other'])} | "
                     f"{_pico(check['error'])} | {check['limit'] * 1e12:.1f} |")
    lines += ["", "The bench set as the design review's case 3 deck (one Out30mA in DIP, no core decoupling) gives:", "",
              "| edge | pushout (ps) | review deck (ps) | bound (ps) |", "|---|---|---|---|"]
    for difference in record["review_case"]:
        lines.append(f"| {difference['name'].rsplit(' ', 1)[1]} | {_pico(difference['study'])} | "
                     f"{_pico(difference['other'])} | {difference['bound'] * 1e12:g} |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m aspen_bounce.studies.ssn",
                                     description="Run the switching-noise study and write its report.")
    parser.add_argument("--config", type=Path, default=Path("config/ssn.toml"))
    parser.add_argument("--packages", type=Path, default=Path("config/packages.toml"))
    parser.add_argument("--corners", type=Path, default=Path("config/corners.toml"))
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--sample", action="store_true", help="the CI sample instead of the full study")
    parser.add_argument("--netlist", type=Path, default=Path("netlist/sg13g2_io.sp"))
    parser.add_argument("--group-netlist", type=Path, default=Path("netlist/sg13g2_io_group.sp"))
    parser.add_argument("--out", type=Path, default=Path("build/ssn"))
    parser.add_argument("--report", type=Path, default=Path("build/report"))
    parser.add_argument("--cache", type=Path, default=Path("build/cache"))
    parser.add_argument("--runs", type=Path, default=Path("build/run/ssn"))
    parser.add_argument("--workers", type=int, default=None)
    args = parser.parse_args(argv)

    try:
        corner = read_corners(args.corners, [args.corner])[args.corner]
        packages = read_packages(args.packages)
        from ...cells import CELLS
        settings, full, sample = ssn.read_settings(args.config, packages, CELLS)
        netlist_text, group_text = args.netlist.read_text(), args.group_netlist.read_text()
    except (ValueError, OSError) as error:
        print(f"ssn: {error}", file=sys.stderr)
        return 2
    study = sample if args.sample else full

    stop_on_sigterm()
    runner = Runner(cache_dir=args.cache, run_dir=args.runs, workers=args.workers,
                    log=lambda text: print(text, file=sys.stderr))
    try:
        with runner:
            curves = study_runs(runner, study, settings, corner, packages, netlist_text, group_text)
            fitted = fit_curves(curves, corner, packages)
            saturation = saturation_currents(runner, study.cells, corner, netlist_text)
            comparisons, steps, checks = value_checks(runner, study, settings, corner, packages, netlist_text,
                                               group_text, curves)
            bases = baselines(runner, study.cells, study.packages, settings, corner, packages, netlist_text,
                              group_text)
            switching_pushouts(curves, bases)
            quiet_outputs(runner, study, settings, corner, packages, group_text, curves, bases)
            review = review_case(runner, settings, corner, packages, netlist_text, group_text)
            pushout_comparisons = pushout_checks(runner, settings, corner, packages, netlist_text, curves)
    except KeyboardInterrupt:
        print("ssn: stopped; finished runs are cached", file=sys.stderr)
        return 130
    except (ValueError, SpiceError) as error:
        print(f"ssn: FAIL, can't run: {error}")
        return 1

    record = study_record(curves, fitted, saturation, comparisons, checks, settings,
                          {name: packages[name] for name in study.packages}, corner,
                          run_record(sys.argv[1:] if argv is None else argv, "python -m aspen_bounce.studies.ssn"))
    record["vin"] = corner.vddio
    record["baselines"] = {f"{cell}/{package}": {"rise": base.rise, "fall": base.fall}
                           for (cell, package), base in bases.items()}
    record["review_case"] = [difference.record() for difference in review]
    record["pushout_checks"] = [comparison.record() for comparison in pushout_comparisons]
    record["step_checks"] = [comparison.record() for comparison in steps]
    args.out.mkdir(parents=True, exist_ok=True)
    args.report.mkdir(parents=True, exist_ok=True)
    (args.out / f"ssn_{corner.name}.json").write_text(json.dumps(record, indent=1) + "\n")
    plots = _plots(record, args.report, corner)
    (args.report / "ssn.md").write_text(report_text(record, plots))

    for comparison in comparisons:
        result = "pass" if comparison.passed else "FAIL on values"
        print(f"ssn check {comparison.name}: {result}, {comparison.error:+.2%} (bound {comparison.limit:.0%})")
    for comparison in pushout_comparisons:
        result = "pass" if comparison.passed else "FAIL on values"
        print(f"ssn check {comparison.name}: {result}, {comparison.study * 1e12:+.1f} ps against "
              f"{comparison.other * 1e12:+.1f} ps (bound {comparison.limit * 1e12:.1f} ps)")
    for comparison in steps:
        result = "pass" if comparison.passed else "FAIL on values"
        shown = (f"{comparison.error * 1e12:+.2f} ps (bound {comparison.limit * 1e12:g} ps)"
                 if isinstance(comparison, ssn_checks.Shift) else f"{comparison.error:+.2%} (bound {comparison.limit:.0%})")
        print(f"ssn step check {comparison.name}: {result}, {shown}")
    for difference in review:
        result = "pass" if difference.passed else "FAIL on values"
        print(f"ssn check {difference.name}: {result}, {difference.study * 1e12:+.1f} ps against "
              f"{difference.other * 1e12:+.1f} ps (bound {difference.bound * 1e12:g} ps)")
    for (cell, package), sides in fitted.items():
        ground = sides["ground"]
        kind, count, residual = ground.worst
        print(f"ssn fit {cell} {package}: k {ground.k * 1e3:.2f} mA/V^2, Vt {ground.vt:.3f} V, "
              f"T {ground.t * 1e9:.3f} ns, worst residual {residual:+.1%} on {kind} at N = {count}")
    print(f"ssn: wrote {args.report / 'ssn.md'}")
    return 0 if all(check.passed for check in [*comparisons, *steps, *review, *pushout_comparisons]) else 1

