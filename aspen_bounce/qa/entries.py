"""Compared entries, the outcome of a row, and the bounds that the report prints."""

from dataclasses import dataclass, field

from .. import measure

CAPACITANCE_PERCENT = 5.0
ARC_PERCENT = 5.0
ARC_FLOOR = 2e-12
LOGIC_PERCENT = 10.0
PLAYBACK_SHARE = 0.05

LEVEL = "pad level"

# The rows, in the order they run and print
KIT_MEDIAN = "kit median"
UNSEEN_POINTS = "unseen points"
CHECKS = (KIT_MEDIAN, "pad capacitance", "bidirectional input", "disable arcs", "enable arcs", "three-state logic",
          UNSEEN_POINTS, "one core gate", "unseen widths", "noise playback", "timed path", "readers")


@dataclass
class Entry:
    cell: str
    table: str
    library: float
    ngspice: float
    bound: float
    slew: float = None
    load: float = None
    condition: str = None

    @property
    def error(self):
        return self.library - self.ngspice

    @property
    def share(self):
        return abs(self.error) / self.bound

    @property
    def passed(self):
        return self.share <= 1

    def record(self):
        return {"cell": self.cell, "table": self.table, "slew_s": self.slew, "load_f": self.load,
                "library": self.library, "ngspice": self.ngspice, "error": self.error,
                "bound": self.bound, "share": self.share, "pass": self.passed, "condition": self.condition}


@dataclass
class Outcome:
    name: str
    entries: list = field(default_factory=list)
    problem: str = None
    kit: object = None
    skipped: str = None

    @property
    def worst(self):
        return max(self.entries, key=lambda entry: entry.share, default=None)

    @property
    def passed(self):
        """A row that the corner has none of (skipped, with its reason) passes; one that can't run fails."""
        if self.skipped is not None:
            return self.problem is None and not self.entries
        return self.problem is None and bool(self.entries) and all(entry.passed for entry in self.entries)


def arc_entries(cell, tables, direct, points):
    """One entry per table and point; tables maps a name to its Table, direct (slew, load) to values."""
    entries = []
    for slew, load in points:
        for name, table in tables.items():
            truth = direct[(slew, load)][name]
            entries.append(Entry(cell, name, table.at(slew, load), truth,
                                 measure.bound(truth, ARC_PERCENT, ARC_FLOOR), slew, load))
    return entries


class NoiseEntry(Entry):
    """A noise table height against a direct bisection. Its slew is the pulse width."""

    def record(self):
        record = super().record()
        record["width_s"] = record.pop("slew_s")
        return record


@dataclass
class PlaybackEntry:
    """A written height played back 5% under (must hold) and 5% over (must flip)."""
    cell: str
    table: str
    library: float
    width: float
    load: float
    under: bool
    over: bool
    condition: str = None

    # _where reads the index_1 position as slew
    @property
    def slew(self):
        return self.width

    @property
    def wrong(self):
        return [name for name, flipped, wanted in (("under", self.under, False), ("over", self.over, True))
                if flipped != wanted]

    @property
    def share(self):
        return float(len(self.wrong))

    @property
    def passed(self):
        return not self.wrong

    def record(self):
        return {"cell": self.cell, "table": self.table, "width_s": self.width, "load_f": self.load,
                "library": self.library, "under_v": self.library * (1 - PLAYBACK_SHARE),
                "over_v": self.library * (1 + PLAYBACK_SHARE), "under_flipped": self.under,
                "over_flipped": self.over, "pass": self.passed}


@dataclass
class OffTableEntry:
    """A listed playback point that lies off its table, so no height was played there. It fails the row;
    as the row's worst it ranks below any height that missed and above any that held."""
    cell: str
    table: str
    width: float
    load: float
    widths: tuple
    loads: tuple
    condition: str = None

    @property
    def slew(self):
        return self.width

    @property
    def share(self):
        return 0.5

    @property
    def passed(self):
        return False

    def record(self):
        return {"cell": self.cell, "table": self.table, "width_s": self.width, "load_f": self.load,
                "library": None, "off_table": True, "table_width_s": list(self.widths),
                "table_load_f": list(self.loads), "pass": False}


PATH_PERCENT = 10.0


@dataclass
class PathEntry(Entry):
    """One edge of the timed path: OpenSTA's delay with the written library and the SPEF against the
    ngspice run of the whole path. rc_only is the same run with the package inductance left out, and the
    pad delays run from c2p to the receiver's pad, which tells the driver's share of an error from the
    receiver's."""
    rc_only: float = None
    pad_library: float = None
    pad_ngspice: float = None

    def record(self):
        record = super().record()
        record.update({"ngspice_rc_only": self.rc_only, "library_to_pad": self.pad_library,
                       "ngspice_to_pad": self.pad_ngspice})
        return record


def path_entry(driver, edge, sta, ngspice, rc_only, slew, load, condition, pads=(None, None)):
    return PathEntry(driver, f"path {edge}", sta, ngspice, abs(ngspice) * PATH_PERCENT / 100, slew, load,
                     condition, rc_only, *pads)


@dataclass
class RoundTripEntry:
    """A path delay read back from the SDF against the delay of the run that wrote it."""
    cell: str
    table: str
    library: float
    sdf: float
    tolerance: float
    condition: str = None
    slew = None

    @property
    def error(self):
        return self.sdf - self.library

    @property
    def share(self):
        return abs(self.error) / self.tolerance

    @property
    def passed(self):
        return self.share <= 1

    def record(self):
        return {"cell": self.cell, "table": self.table, "library": self.library, "sdf": self.sdf,
                "error": self.error, "bound": self.tolerance, "share": self.share, "pass": self.passed,
                "condition": self.condition}


@dataclass
class ReaderEntry:
    """What one tool made of one file. Any problem fails it, and the entry with the most ranks worst."""
    tool: str
    file: str
    problems: list
    detail: str

    @property
    def share(self):
        return 1.0 + len(self.problems) if self.problems else 0.0

    @property
    def passed(self):
        return not self.problems

    def record(self):
        return {"tool": self.tool, "file": self.file, "problems": list(self.problems), "detail": self.detail,
                "pass": self.passed}
