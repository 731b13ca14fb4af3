"""Histograms of the kit errors and the unseen-point errors of one QA run, and its short report."""

import csv
import json
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from .entries import UNSEEN_POINTS as UNSEEN  # noqa: E402
from .library import QAError  # noqa: E402

PATH = "timed path"
RECEIVER_RISE = ("p2c", "pad", "cell_rise")
KIT_RANGE = 100.0


def read_kit_errors(path):
    """(error in percent, True for a pad-to-p2c cell_rise entry) of every row of kit_errors.csv."""
    try:
        with Path(path).open(newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise QAError(f"can't read {path}: {error.strerror}") from None
    if not rows:
        raise QAError(f"{path} holds no kit error")
    found = []
    for number, row in enumerate(rows, 2):
        try:
            error = float(row["error_pct"])
            key = (row["pin"], row["related_pin"], row["table"])
        except (KeyError, TypeError, ValueError):
            raise QAError(f"{path} line {number} is not a kit error row") from None
        found.append((error, key == RECEIVER_RISE))
    return found


def read_check(entries_path, name):
    try:
        record = json.loads(Path(entries_path).read_text())
    except (OSError, ValueError) as error:
        raise QAError(f"can't read {entries_path}: {error}") from None
    for check in record.get("checks", []):
        if check.get("check") == name:
            return check
    raise QAError(f"{entries_path} has no {name} row")


def unseen_errors(entries_path):
    """(error in ps, error as a share of its bound) of every unseen-point entry."""
    check = read_check(entries_path, UNSEEN)
    if check.get("problem") or not check.get("entries"):
        raise QAError(f"{entries_path}: the {UNSEEN} row has no entries ({check.get('problem')})")
    try:
        return [(entry["error"] / 1e-12, entry["error"] / entry["bound"]) for entry in check["entries"]]
    except (KeyError, TypeError, ZeroDivisionError):
        raise QAError(f"{entries_path}: an {UNSEEN} entry has no error and bound") from None


def draw_kit(errors, corner, path):
    figure, axes = plt.subplots(figsize=(6.4, 4.0))

    # The negative receiver delays against the kit's 83 ps floor reach -1000%, so the end bins collect them
    clipped = sum(1 for error, _ in errors if abs(error) > KIT_RANGE)
    apart = [max(-KIT_RANGE, min(KIT_RANGE, error)) for error, receiver in errors if receiver]
    rest = [max(-KIT_RANGE, min(KIT_RANGE, error)) for error, receiver in errors if not receiver]
    axes.hist([rest, apart], bins=40, range=(-KIT_RANGE, KIT_RANGE), stacked=True,
              label=["other delay and slew entries", "pad-to-p2c cell_rise (kit floors near 83 ps)"])
    axes.set_xlabel(f"library minus kit, % of the kit's value ({clipped} beyond {KIT_RANGE:g}% in the end bins)")
    axes.set_ylabel("entries")
    axes.set_title(f"Kit errors at {corner}, {len(errors)} entries")
    axes.legend(fontsize="small")
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def draw_unseen(errors, corner, path):
    figure, (left, right) = plt.subplots(1, 2, figsize=(8.0, 3.6))
    left.hist([error for error, _ in errors], bins=30)
    left.set_xlabel("library minus ngspice (ps)")
    left.set_ylabel("entries")
    right.hist([share for _, share in errors], bins=30)
    right.axvline(-1, color="black", linewidth=0.8)
    right.axvline(1, color="black", linewidth=0.8)
    right.set_xlabel("error as a share of its bound (5% or 2 ps)")
    figure.suptitle(f"Unseen points at {corner}, {len(errors)} entries")
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def draw(qa_dir, report_dir, corner, kit=True, unseen=True):
    """The histograms of a QA run, of the kit errors and the unseen points where those rows ran; returns
    their paths."""
    qa_dir, report_dir = Path(qa_dir), Path(report_dir)
    errors = read_kit_errors(qa_dir / "kit_errors.csv") if kit else None
    points = unseen_errors(qa_dir / "entries.json") if unseen else None
    report_dir.mkdir(parents=True, exist_ok=True)
    paths = []
    if kit:
        paths.append(report_dir / f"qa_kit_errors_{corner}.png")
        draw_kit(errors, corner, paths[-1])
    if unseen:
        paths.append(report_dir / f"qa_unseen_points_{corner}.png")
        draw_unseen(points, corner, paths[-1])
    return paths
