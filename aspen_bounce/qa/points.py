"""The fixed points of config/qa.toml and the points the noise fit sampled."""

import json
import math
import tomllib
from pathlib import Path

from .library import NS, PF, QAError, _number
from .gate import read_core_gate
from .paths import read_readers, read_timed_path

SECTIONS = ("capacitance", "bidirectional", "disable", "enable", "logic", "unseen_points", "core_gate", "unseen",
            "playback", "timed_path", "readers")
NOISE_SECTIONS = ("unseen", "playback")
SIDES = ("low", "high")
GRIDS = ("pad", "core")
SAMPLED_TOLERANCE = 1e-6


def _pairs(listed, where, form, placed=False):
    points = []
    for point in listed:
        numbers = (isinstance(point, list) and len(point) == 2
                   and all(isinstance(number, (int, float)) and not isinstance(number, bool)
                           and math.isfinite(number) for number in point))

        # A place off its table passes here, because the noise rows refuse it against the table they read
        if not numbers or point[1] <= 0 or (point[0] <= 0 and not placed):
            raise QAError(f"{where} point {point!r} is not [{form}]")
        points.append((point[0] if placed else point[0] * NS, point[1] * PF))
    return points


def _grid_points(entry, where):
    """A (slew, load) list per table grid, and any cell's own lists under its name."""
    found = {"cells": {}}
    lists = {None: {grid: entry.get(grid) for grid in GRIDS}}
    for name, own in entry.items():
        if name not in GRIDS:
            if not isinstance(own, dict) or not own or set(own) - set(GRIDS):
                raise QAError(f"{where} {name} must be a table of {' or '.join(GRIDS)} lists")
            lists[name] = own
    for name, own in lists.items():
        points = found["cells"].setdefault(name, {}) if name else found
        for grid, listed in own.items():
            label = f"{where} {name + ' ' if name else ''}{grid}"
            if not isinstance(listed, list) or not listed:
                raise QAError(f"{label} lists no points")
            points[grid] = _pairs(listed, label, "slew_ns, load_pf")
    return found


def read_points(path):
    """Cells and (slew, load) points in seconds and farads for each check.

    The noise sections hold (place, load) points for each side instead of one list, and
    unseen_points one list per table grid.
    """
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise QAError(f"can't read {path}: {error}") from None
    found = {}
    for section in SECTIONS:
        entry = data.get(section)
        if not isinstance(entry, dict):
            raise QAError(f"{path}: no [{section}] table")
        if section == "unseen_points":
            found[section] = _grid_points(entry, f"{path}: [{section}]")
            continue
        if section == "timed_path":
            found[section] = read_timed_path(entry, f"{path}: [{section}]", Path(path).parent)
            continue
        if section == "readers":
            found[section] = read_readers(entry, f"{path}: [{section}]")
            continue
        if section == "core_gate":
            found[section] = read_core_gate(entry, f"{path}: [{section}]")
            continue
        cells = entry.get("cells")
        if not isinstance(cells, list) or not cells or not all(isinstance(name, str) for name in cells):
            raise QAError(f"{path}: [{section}] cells must list cell names")
        if section in NOISE_SECTIONS:
            points = {}
            for side in SIDES:
                points[side] = _pairs(entry.get(side, []), f"{path}: [{section}] {side}", "place, load_pf",
                                      placed=True)
                if not points[side]:
                    raise QAError(f"{path}: [{section}] lists no {side} points")
            found[section] = {"cells": cells, "points": points}
            continue
        points = _pairs(entry.get("points", []), f"{path}: [{section}]", "slew_ns, load_pf")
        if section not in ("capacitance", "logic") and not points:
            raise QAError(f"{path}: [{section}] lists no points")
        found[section] = {"cells": cells, "points": points}
    return found


def sampled_points(checks_dir, cell, side):
    """(width, load) points of the fit behind one noise table, from the characteriser's checks JSON."""
    path = Path(checks_dir) / f"{cell}.json"
    try:
        data = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise QAError(f"can't read {path}: {error}") from None
    try:
        records = data["immunity"][side]["sampled"]
    except (KeyError, TypeError):
        raise QAError(f"{path}: no immunity {side} sampled points") from None
    if not isinstance(records, list) or not records:
        raise QAError(f"{path}: immunity {side} sampled is empty or not a list")
    points = []
    for record in records:
        where = f"{path}: immunity {side} sampled point {record!r}"
        if not isinstance(record, dict) or "width" not in record or "load" not in record:
            raise QAError(f"{where} has no width and load")
        points.append((_number(record["width"], where), _number(record["load"], where)))
    return points


def seen(point, sampled):
    return any(math.isclose(point[0], width, rel_tol=SAMPLED_TOLERANCE, abs_tol=0)
               and math.isclose(point[1], load, rel_tol=SAMPLED_TOLERANCE, abs_tol=0)
               for width, load in sampled)
