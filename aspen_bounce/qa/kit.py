"""The kit-median row: every delay and slew entry of the written library against the kit's shipped
sg13g2_io table of the same arc and corner."""

import csv
import statistics
from dataclasses import dataclass
from pathlib import Path

from ..cells import TABLES
from ..config import LIBERTY, kit_root
from .library import NS, PF, Library, QAError

MEDIAN_PERCENT = 25.0


@dataclass
class KitError:
    """One written entry against the kit's table interpolated at the same point."""
    cell: str
    pin: str
    related: str
    kind: str
    table: str
    slew: float
    load: float
    library: float
    kit: float

    @property
    def error(self):
        return (self.library - self.kit) / abs(self.kit)

    @property
    def group(self):
        return (self.cell, self.pin, self.related, self.kind, self.table)


@dataclass
class MedianEntry:
    """The median of the absolute relative errors of a set of kit errors; the pooled one gates."""
    cell: str
    table: str
    errors: list
    bound: float = MEDIAN_PERCENT / 100
    condition: str = None
    slew = None
    load = None

    @property
    def median(self):
        if not self.errors:
            raise QAError(f"{self.cell} {self.table}: no entry lies inside the kit's range")
        return statistics.median(abs(error.error) for error in self.errors)

    @property
    def share(self):
        return self.median / self.bound

    @property
    def passed(self):
        return self.share <= 1

    def record(self):
        return {"cell": self.cell, "table": self.table, "entries": len(self.errors), "median": self.median,
                "bound": self.bound, "share": self.share, "pass": self.passed}


def kit_path(corner):
    if corner.kit_liberty is None:
        raise QAError(f"the kit ships no sg13g2_io Liberty at corner {corner.name}, so there is no kit median")
    return kit_root() / LIBERTY / f"{corner.kit_liberty}.lib"


def inside(index, point):
    return index[0] <= point <= index[-1] or any(abs(point - end) <= 1e-9 * abs(end) for end in (index[0], index[-1]))


def kit_errors(library, kit):
    """Every written delay and slew entry inside the kit's index range, and the count that lies outside."""
    errors, outside = [], 0
    for cell in library.cells():
        for pin, related, kind in library.timings(cell):
            for name in TABLES:
                ours = library.table(cell, pin, related, kind, name)
                try:
                    theirs = kit.table(cell, pin, related, kind, name)
                except QAError as error:
                    raise QAError(f"no kit table for {cell} {pin} {kind} from {related} {name}: {error}") from None
                for row, slew in enumerate(ours.slews):
                    for column, load in enumerate(ours.loads):
                        if not (inside(theirs.slews, slew) and inside(theirs.loads, load)):
                            outside += 1
                            continue
                        reference = theirs.at(slew, load)
                        if reference == 0:
                            raise QAError(f"kit {cell} {pin} {kind} from {related} {name} is 0 at "
                                          f"{slew / NS:.4g} ns, {load / PF:.4g} pF, so no relative error")
                        errors.append(KitError(cell, pin, related, kind, name, slew, load,
                                               ours.values[row][column], reference))
    return errors, outside


def table_medians(errors):
    """One median per written table, in the order the tables were read."""
    groups = {}
    for error in errors:
        groups.setdefault(error.group, []).append(error)
    return [MedianEntry(cell, f"{pin} {table} ({kind} from {related})", found)
            for (cell, pin, related, kind, table), found in groups.items()]


def write_errors(errors, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cell", "pin", "related_pin", "timing_type", "table", "slew_ns", "load_pf",
                         "library_ns", "kit_ns", "error_pct"])
        for error in errors:
            writer.writerow([error.cell, error.pin, error.related, error.kind, error.table,
                             f"{error.slew / NS:.6g}", f"{error.load / PF:.6g}", f"{error.library / NS:.6g}",
                             f"{error.kit / NS:.6g}", f"{error.error * 100:.4f}"])


class KitMedian:
    """The pooled median as the row's one gating entry, with the per-table medians beside it."""

    def __init__(self, errors, outside):
        self.errors = errors
        self.outside = outside
        self.pooled = MedianEntry("all cells", "pooled delays and slews", errors,
                                  condition=f"{outside} entries outside the kit's range left out")
        self.tables = table_medians(errors)


def check_kit_median(library, corner, out_dir, kit_library=None):
    """Row entries (the pooled median) and the errors, written to out_dir/kit_errors.csv."""
    kit = Library(kit_library or kit_path(corner))
    errors, outside = kit_errors(library, kit)
    if not errors:
        raise QAError(f"no entry of {library.path} lies inside the range of {kit.path}")
    median = KitMedian(errors, outside)
    write_errors(errors, Path(out_dir) / "kit_errors.csv")
    return median
