import os
from dataclasses import replace
from pathlib import Path

import pytest

from aspen_bounce.config import read_corners, read_packages
from aspen_bounce.studies.damping import study
from aspen_bounce.studies.damping.bench import DampingError
from tolerance import close

ROOT = Path(__file__).parent.parent
KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
PACKAGES = read_packages(ROOT / "config/packages.toml")
UM = 1e-6


def written(tmp_path, text):
    path = tmp_path / "damping.toml"
    path.write_text(text)
    return path


def test_committed_plan():
    full, sample = study.read_plan(ROOT / "config/damping.toml", PACKAGES)
    assert full.resistances == (0, 5, 10, 20, 50, 100) and full.packages == ("PGA1", "PGA2", "DIP")
    assert full.sizes == (0.25, 0.5, 1, 2, 4, 8) and full.steps == 12 and full.share == 0.01
    assert sample.packages == ("PGA2",) and sample.resistances == (0, 20) and sample.counts == (1, 2)
    assert sample.steps == full.steps and sample.width == full.width == 20 * UM


@pytest.mark.parametrize("old, new, message", [
    ("resistances = [0, 5, 10, 20, 50, 100]", "resistances = [5, 10]", "must hold 0 Ohm"),
    ("resistances = [0, 5, 10, 20, 50, 100]", "resistances = [0, -5]", "not a number from 0"),
    ("sizes = [0.25, 0.5, 1, 2, 4, 8]", "sizes = [0, 1]", "not a number above 0"),
    ("sizes = [0.25, 0.5, 1, 2, 4, 8]", "sizes = [1]", "two sizes"),
    ("counts = [1, 2, 4, 8, 16, 32]", "counts = [2, 4]", "must hold 1"),
    ("bisection_steps = 12", "bisection_steps = 1.5", "whole number"),
    ('packages = ["PGA1", "PGA2", "DIP"]', 'packages = ["nokit"]', "packages must list names"),
    ("width_um = 20", "width_um = 0", "not a number above 0"),
    ("[sample]", "[samples]", "no \\[resistor\\] or \\[sample\\]"),
])
def test_bad_plan_refused(tmp_path, old, new, message):
    text = (ROOT / "config/damping.toml").read_text()
    assert old in text
    with pytest.raises(DampingError, match=message):
        study.read_plan(written(tmp_path, text.replace(old, new, 1)), PACKAGES)


def test_resistor_area_by_hand():
    # 20 Ohm at 7 Ohm a square and 20 um wide: 20/7 squares, 57.14 um long, 1142.9 um^2
    found = study.resistor_areas((0, 20), 20 * UM, 7.0, 4.5e-6, 0.5 * UM, 0.5 * UM)
    assert list(found) == [20]
    assert found[20]["length"] == close(57.142857 * UM, rel=1e-6)
    assert found[20]["area"] == close(1142.857 * UM * UM, rel=1e-6)
    assert not found[20]["short"]


def test_resistor_width_and_length_rules():
    with pytest.raises(DampingError, match="Rsil.a"):
        study.resistor_areas((20,), 0.499 * UM, 7.0, 4.5e-6, 0.5 * UM, 0.5 * UM)
    assert study.resistor_areas((20,), 0.5 * UM, 7.0, 4.5e-6, 0.5 * UM, 0.5 * UM)
    # 0.17 Ohm at 20 um is 0.486 um long, just under the least length; 0.18 Ohm is 0.514 um
    assert study.resistor_areas((0.17,), 20 * UM, 7.0, 4.5e-6, 0.5 * UM, 0.5 * UM)[0.17]["short"]
    assert not study.resistor_areas((0.18,), 20 * UM, 7.0, 4.5e-6, 0.5 * UM, 0.5 * UM)[0.18]["short"]


def test_kit_sheet_resistance_and_rules():
    models = (KIT / study.RESISTOR_SECTIONS).read_text()
    assert study.sheet_resistance(models, "res_typ") == 7.0
    assert study.sheet_resistance(models, "res_wcs") != 7.0
    assert study.head_resistance((KIT / study.RESISTOR_MODEL).read_text()) == 4.5e-6
    rules = (KIT / study.RULES).read_text()
    assert study.kit_rule(rules, "Rsil.a")[0] == close(0.5 * UM, rel=1e-9)
    assert study.kit_rule(rules, "Rsil.f")[0] == close(0.5 * UM, rel=1e-9)


@pytest.mark.parametrize("text, section", [
    (".lib res_typ\n.param rsh_rppd = 260\n.endl res_typ\n", "res_typ"),
    (".lib res_typ\n.param rsh_rsil = seven\n.endl res_typ\n", "res_typ"),
    (".lib res_typ\n.param rsh_rsil = 7.0\n.endl res_typ\n", "res_bcs"),
])
def test_garbled_kit_text_fails(text, section):
    with pytest.raises(DampingError):
        study.sheet_resistance(text, section)


def test_missing_rule_fails():
    with pytest.raises(DampingError, match="Rsil.z"):
        study.kit_rule("| Rsil.a | Min. GatPoly width | 0.5 |\n", "Rsil.z")


def curve(package, rd, bounce, droop, restored=True):
    figures = {"bounce": bounce, "droop": droop, "delay_fall": 2e-9, "delay_rise": 2.5e-9, "current": 0.05,
               "rise_time": 0.5e-9}
    return {"package": package, "rd": rd, "scale": 1.0, "restored": restored, "steps": 0, "bracket": None,
            "rises": [], "target": 2e-9, "coarse": {"1": figures, "8": figures}, "searched": [],
            "counts": {"1": figures, "2": figures}, "undamped": {}}


def test_reductions_in_both_orders():
    record = {"plan": {"table_count": 2},
              "curves": [curve("PGA2", 0, 0.150, 0.090), curve("PGA2", 20, 0.090, 0.120),
                         curve("DIP", 20, 0.300, 0.050), curve("DIP", 0, 0.200, 0.100)]}
    found = study.reductions(record)
    assert found[("PGA2", 20)] == close((0.4, -1 / 3), rel=1e-9)
    assert found[("DIP", 20)] == close((-0.5, 0.5))
    assert found[("PGA2", 0)] == (0.0, 0.0)


def test_report_says_where_the_delay_is_not_restored(tmp_path):
    corner = read_corners(ROOT / "config/corners.toml", ["typ"])["typ"]
    full, _ = study.read_plan(ROOT / "config/damping.toml", PACKAGES)
    plan = replace(full, packages=("PGA2",), resistances=(0, 100), counts=(1, 2), sizes=(1, 8))
    figures = {"bounce": 0.1, "droop": 0.05, "delay_fall": 2e-9, "delay_rise": 2.5e-9}
    record = {"run": {"command": "test", "commit": "none", "date": "today"}, "corner": "typ",
              "cell": plan.cell, "plan": {"packages": ["PGA2"], "resistances": [0, 100], "sizes": [1, 8],
                                          "share": 0.01, "steps": 12, "counts": [1, 2], "table_count": 2,
                                          "undamped_count": 2},
              "bench": {"board_load_f": 10e-12, "decoupling_f": 30e-9, "decoupling_ohm": 0.3, "stop_s": 161e-9,
                        "step_s": 5e-12, "slew_s": 0.1e-9, "gap_s": 80e-9},
              "plain": {"PGA2": {"1": figures, "2": figures}},
              "curves": [curve("PGA2", 0, 0.15, 0.09), {**curve("PGA2", 100, 0.05, 0.03, restored=False),
                                                          "scale": 8.0}],
              "failures": {}, "checks": [], "resistor": study.resistor_record(plan, corner)}
    text = study.report_text(record, [])
    assert "At rd = 100 Ohm no s up to 8 gives back the plain pad's fall delay" in text
    assert "+66.7% (delay not restored)" in text


def test_unsettled_point_runs_again_with_the_longer_gap(monkeypatch):
    from aspen_bounce.cells import CELLS
    from aspen_bounce.studies.damping.bench import DampedBench
    from aspen_bounce.studies.ssn import bench as ssn

    settings = ssn.read_settings(ROOT / "config/ssn.toml", PACKAGES, CELLS)[0]
    asked = []

    def fake(benches, corner, netlist_text, group_text):
        asked.append(benches[0].settings.timing.gap)
        yield []
        if len(asked) < settle_after:
            raise ssn.NotSettled("die vss off rest")
        return [{"bounce": 0.1}]

    monkeypatch.setattr(study, "_one_figures", fake)
    bench = DampedBench("sg13g2_IOPadOut30mA", PACKAGES["PGA2"], 32, settings, rd=50.0, scale=4.0)
    gap = settings.timing.gap

    settle_after = 1
    flow = study.point_flow(bench, None, "", "")
    next(flow)
    with pytest.raises(StopIteration) as stop:
        flow.send([])
    assert stop.value.value == {"bounce": 0.1, "gap": gap} and asked == [gap]

    asked.clear()
    settle_after = 2
    flow = study.point_flow(bench, None, "", "")
    next(flow)
    flow.send([])
    with pytest.raises(StopIteration) as stop:
        flow.send([])
    assert stop.value.value["gap"] == study.LONGER_GAP * gap and asked == [gap, study.LONGER_GAP * gap]

    asked.clear()
    settle_after = 3
    flow = study.point_flow(bench, None, "", "")
    next(flow)
    flow.send([])
    with pytest.raises(ssn.NotSettled):
        flow.send([])
