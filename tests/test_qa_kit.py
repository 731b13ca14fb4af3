import csv
import json
from dataclasses import replace
from pathlib import Path

import pytest

from aspen_bounce.config import Corner
from aspen_bounce.qa import KIT_MEDIAN, check_kit, run_checks
from aspen_bounce.qa.kit import KitError, KitMedian, MedianEntry, check_kit_median, kit_errors
from aspen_bounce.qa.library import Library, QAError
from aspen_bounce.qa.plots import draw
from aspen_bounce.qa.entries import Outcome
from aspen_bounce.qa.report import histograms, line, summary
from tolerance import close

CASES = Path(__file__).parent / "cases" / "qa"
KIT = CASES / "kit_small.lib"
WRITTEN = CASES / "kit_written.lib"
NS, PF = 1e-9, 1e-12
TYP = Corner("typ", "tt", 1.2, 3.3, 25.0, "sg13g2_io_typ_1p2V_3p3V_25C")
IN = "sg13g2_IOPadIn"


def edited(tmp_path, source, old, new, name="edited.lib"):
    text = source.read_text()
    assert old in text
    path = tmp_path / name
    path.write_text(text.replace(old, new, 1))
    return path


def error_of(share):
    """A kit error of the given relative size, on a kit value of 1 ns."""
    return KitError(IN, "p2c", "pad", "combinational", "cell_rise", 1 * NS, 10 * PF, (1 + share) * NS, 1 * NS)


# Interpolation of the kit's table, as the row reads it

def test_kit_table_off_the_grid_in_both_axes_and_in_the_last_interval():
    # Corners 5, 11, 7, 13 at u = 0.5, v = 0.25: 0.375 * 5 + 0.375 * 11 + 0.125 * 7 + 0.125 * 13
    table = Library(KIT).table(IN, "p2c", "pad", "combinational", "cell_fall")
    assert table.at(3 * NS, 25 * PF) == close(8.5 * NS)
    # First interval of both axes, corners 1, 2, 4, 5
    assert table.at(1.5 * NS, 15 * PF) == close(3.0 * NS)
    # Off the grid in one axis at a time
    assert table.at(1.5 * NS, 25 * PF) == close(3.875 * NS)
    assert table.at(3 * NS, 15 * PF) == close(6.5 * NS)


def test_written_entries_against_a_hand_calculation():
    errors, outside = kit_errors(Library(WRITTEN), Library(KIT))
    assert outside == 4 * 2
    assert len(errors) == 4 * 4
    first = errors[:4]
    assert [(error.slew / NS, error.load / PF) for error in first] == [(1.5, 15), (1.5, 25), (3, 15), (3, 25)]
    assert [error.kit for error in first] == close([3.0 * NS, 3.875 * NS, 6.5 * NS, 8.5 * NS])
    assert [error.error for error in first] == close([0.1, -0.2, 0.3, -0.05])
    # Median of 5, 10, 20 and 30% over four equal tables
    median = KitMedian(errors, outside)
    assert median.pooled.median == close(0.15)
    assert [entry.median for entry in median.tables] == close([0.15] * 4)
    assert median.pooled.passed


# Median and its bound

@pytest.mark.parametrize("shares", [[0.1, 0.3, 0.2], [0.2, 0.3, 0.1], [0.3, 0.1, 0.2]])
def test_median_in_any_order(shares):
    assert MedianEntry(IN, "cell_rise", [error_of(share) for share in shares]).median == close(0.2)
    assert MedianEntry(IN, "cell_rise", [error_of(-share) for share in shares]).median == close(0.2)


def test_median_of_an_even_count_is_the_mean_of_the_middle_two():
    entry = MedianEntry(IN, "cell_rise", [error_of(share) for share in (0.4, -0.1, 0.05, 0.2)])
    assert entry.median == close(0.15)


@pytest.mark.parametrize("size, passes", [(0.2501, False), (-0.2501, False), (0.2499, True), (-0.2499, True)])
def test_pooled_median_just_past_and_inside_25_percent(size, passes):
    entry = MedianEntry(IN, "pooled", [error_of(size), error_of(size), error_of(0.01)])
    assert entry.passed is passes


def test_one_large_table_does_not_move_the_pooled_median_past_its_middle():
    errors = [error_of(0.05)] * 5 + [error_of(0.9)] * 4
    assert MedianEntry(IN, "pooled", errors).median == close(0.05)


# Inputs that must fail

def test_missing_kit_table_fails(tmp_path):
    kit = edited(tmp_path, KIT, "      fall_transition (delay_template_3x3)", "      fall_power (delay_template_3x3)")
    with pytest.raises(QAError, match="no kit table for sg13g2_IOPadIn p2c combinational from pad fall_transition"):
        kit_errors(Library(WRITTEN), Library(kit))


def test_missing_kit_cell_fails(tmp_path):
    kit = edited(tmp_path, KIT, "cell (sg13g2_IOPadIn)", "cell (sg13g2_IOPadOther)")
    with pytest.raises(QAError, match="no kit table"):
        kit_errors(Library(WRITTEN), Library(kit))


def test_garbled_libraries_fail(tmp_path):
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(KIT.read_text()[:-40])
    with pytest.raises(QAError):
        check_kit_median(Library(WRITTEN), TYP, tmp_path, kit_library=garbled)
    written = edited(tmp_path, WRITTEN, '"3.3, 3.1"', '"3.3, x"', "written.lib")
    with pytest.raises(QAError, match="is not a number"):
        check_kit_median(Library(written), TYP, tmp_path, kit_library=KIT)
    outcome = check_kit(Library(written), TYP, tmp_path, kit_library=KIT)
    assert not outcome.passed and line(outcome).startswith("qa kit median: FAIL, can't run: ")


def test_a_zero_kit_value_has_no_relative_error(tmp_path):
    kit = edited(tmp_path, KIT, '"1, 2, 3", \\\n"4, 5, 7"', '"0, 0, 3", \\\n"0, 0, 7"')
    with pytest.raises(QAError, match="is 0 at 1.5 ns, 15 pF"):
        kit_errors(Library(WRITTEN), Library(kit))


def test_no_entry_inside_the_kit_range_fails(tmp_path):
    written = edited(tmp_path, WRITTEN, 'index_1 ("1.5, 3, 5")', 'index_1 ("4.5, 5, 6")')
    text = written.read_text().replace('index_1 ("1.5, 3, 5")', 'index_1 ("4.5, 5, 6")')
    written.write_text(text)
    with pytest.raises(QAError, match="no entry of"):
        check_kit_median(Library(written), TYP, tmp_path, kit_library=KIT)


def test_row_outcome_csv_and_printed_line(tmp_path):
    outcome = check_kit(Library(WRITTEN), TYP, tmp_path, kit_library=KIT)
    assert outcome.name == KIT_MEDIAN and outcome.passed
    printed = line(outcome)
    assert printed.startswith("qa kit median: pass, pooled median 15.00% of 16 entries (bound 25.00%), "
                              "8 outside the kit's range; per-table medians 15.00% to 15.00%")
    with (tmp_path / "kit_errors.csv").open() as handle:
        rows = list(csv.DictReader(handle))
    assert len(rows) == 16
    assert rows[2]["slew_ns"] == "3" and rows[2]["load_pf"] == "15" and float(rows[2]["error_pct"]) == close(30.0)
    text = summary([outcome], WRITTEN, TYP, {"command": "python -m aspen_bounce.qa", "commit": "abc1234",
                                             "date": "2026-12-20 10:00 UTC"})
    assert "| kit median | pass | pooled median of 16 delay and slew entries | | | 15.00% (bound 25.00%) |" in text
    assert "| sg13g2_IOPadIn | p2c fall_transition (combinational from pad) | 4 | 15.00% |" in text
    assert "Run: `python -m aspen_bounce.qa` at commit abc1234, 2026-12-20 10:00 UTC." in text


@pytest.mark.parametrize("factor, passes", [(1.251, False), (0.749, False), (1.249, True), (0.751, True)])
def test_row_just_past_its_bound_fails_on_values(tmp_path, factor, passes):
    # Every written value inside the kit's range a set share above or below the kit's
    rows = [[3.0 * factor, 3.875 * factor], [6.5 * factor, 8.5 * factor]]
    text = WRITTEN.read_text().replace('"3.3, 3.1", \\\n"8.45, 8.075"',
                                       ", \\\n".join('"' + ", ".join(f"{value:.6g}" for value in row) + '"'
                                                        for row in rows))
    assert text.count(f"{3.0 * factor:.6g}") == 4
    written = tmp_path / "written.lib"
    written.write_text(text)
    outcome = check_kit(Library(written), TYP, tmp_path, kit_library=KIT)
    assert outcome.passed is passes
    result = "pass" if passes else "FAIL on values"
    assert line(outcome).startswith(f"qa kit median: {result}, pooled median {abs(factor - 1) * 100:.2f}%")


def test_run_checks_puts_the_kit_row_first(tmp_path):
    outcomes = run_checks(WRITTEN, TYP, {}, "", None, out_dir=tmp_path, kit_library=KIT)
    assert outcomes[0].name == KIT_MEDIAN and outcomes[0].passed
    assert (tmp_path / "kit_errors.csv").is_file()


# Histograms

def unseen_record(entries):
    return {"checks": [{"check": "unseen points", "pass": True, "problem": None, "entries": entries}]}


def test_histograms_are_drawn(tmp_path):
    check_kit(Library(WRITTEN), TYP, tmp_path, kit_library=KIT)
    (tmp_path / "entries.json").write_text(json.dumps(unseen_record(
        [{"error": 1e-12, "bound": 2e-12}, {"error": -3e-12, "bound": 5e-12}])))
    paths = draw(tmp_path, tmp_path / "report", "typ")
    assert [path.name for path in paths] == ["qa_kit_errors_typ.png", "qa_unseen_points_typ.png"]
    assert all(path.stat().st_size > 1000 for path in paths)


def test_histograms_fail_on_missing_or_garbled_input(tmp_path):
    with pytest.raises(QAError, match="can't read"):
        draw(tmp_path, tmp_path / "report", "typ")
    check_kit(Library(WRITTEN), TYP, tmp_path, kit_library=KIT)
    with pytest.raises(QAError, match="can't read"):
        draw(tmp_path, tmp_path / "report", "typ")
    (tmp_path / "entries.json").write_text(json.dumps({"checks": []}))
    with pytest.raises(QAError, match="has no unseen points row"):
        draw(tmp_path, tmp_path / "report", "typ")
    (tmp_path / "entries.json").write_text(json.dumps(unseen_record([{"error": 1e-12}])))
    with pytest.raises(QAError, match="has no error and bound"):
        draw(tmp_path, tmp_path / "report", "typ")
    (tmp_path / "entries.json").write_text(json.dumps(unseen_record([{"error": 1e-12, "bound": 2e-12}])))
    text = (tmp_path / "kit_errors.csv").read_text().splitlines()
    (tmp_path / "kit_errors.csv").write_text("\n".join(text[:3] + ["sg13g2_IOPadIn,p2c,pad"]) + "\n")
    with pytest.raises(QAError, match="line 4 is not a kit error row"):
        draw(tmp_path, tmp_path / "report", "typ")


def test_rows_chosen_by_key_run_alone(tmp_path):
    outcomes = run_checks(WRITTEN, TYP, {}, "", None, out_dir=tmp_path, kit_library=KIT, rows=["kit"])
    assert [outcome.name for outcome in outcomes] == [KIT_MEDIAN] and outcomes[0].passed
    missing = run_checks(tmp_path / "none.lib", TYP, {}, "", None, out_dir=tmp_path, rows=["kit", "logic"])
    assert [outcome.name for outcome in missing] == [KIT_MEDIAN, "three-state logic"]
    assert all("can't read" in outcome.problem for outcome in missing)
    assert "not run: pad capacitance" in summary(outcomes, WRITTEN, TYP)


@pytest.mark.parametrize("rows", [["kit", "nokit"], []])
def test_an_unknown_or_empty_row_choice_is_refused(rows):
    with pytest.raises(ValueError, match="not among kit, capacitance"):
        run_checks(WRITTEN, TYP, {}, "", None, rows=rows)


def test_a_corner_without_a_kit_table_has_no_kit_row(tmp_path):
    skewed = replace(TYP, name="sf", process="sf", kit_liberty=None, header_from=TYP.kit_liberty)
    [outcome] = run_checks(WRITTEN, skewed, {}, "", None, out_dir=tmp_path, rows=["kit"])
    assert outcome.passed and not outcome.entries and not (tmp_path / "kit_errors.csv").exists()
    assert line(outcome) == "qa kit median: none, the kit ships no sg13g2_io Liberty at corner sf"
    assert "| kit median | none | the kit ships no sg13g2_io Liberty at corner sf |" in summary([outcome], WRITTEN, skewed)
    with pytest.raises(QAError, match="no kit median"):
        check_kit_median(Library(WRITTEN), skewed, tmp_path)


def test_histograms_of_the_kit_row_alone(tmp_path):
    check_kit(Library(WRITTEN), TYP, tmp_path, kit_library=KIT)
    paths = draw(tmp_path, tmp_path / "report", "slow", unseen=False)
    assert [path.name for path in paths] == ["qa_kit_errors_slow.png"]
    assert draw(tmp_path, tmp_path / "report", "sf", kit=False, unseen=False) == []


def test_histograms_follow_the_rows_that_ran():
    kit_row, skipped = Outcome(KIT_MEDIAN, []), Outcome(KIT_MEDIAN, skipped="no kit table")
    unseen = Outcome("unseen points", problem="no [unseen_points] settings")
    assert histograms([kit_row, unseen]) == ["kit_errors", "unseen_points"]
    assert histograms([unseen, kit_row]) == ["kit_errors", "unseen_points"]
    assert histograms([skipped, Outcome("three-state logic", [])]) == []


def test_the_command_passes_a_corner_without_a_kit_table(tmp_path):
    from aspen_bounce.qa.__main__ import main
    arguments = ["--rows", "kit", "--lib", str(WRITTEN), "--corner", "sf", "--out", str(tmp_path / "qa"),
                 "--cache", str(tmp_path / "cache"), "--runs", str(tmp_path / "run"), "--report", str(tmp_path / "report")]
    assert main(arguments) == 0
    assert [path.name for path in (tmp_path / "report").iterdir()] == ["qa_sf.md"]
    assert main([*arguments[:3], str(tmp_path / "none.lib"), *arguments[4:]]) == 1
