"""Compared entries, the outcome of a row, and the bounds that the report prints."""

from dataclasses import dataclass, field

from .. import measure

CAPACITANCE_PERCENT = 5.0
ARC_PERCENT = 5.0
ARC_FLOOR = 2e-12
LOGIC_PERCENT = 10.0
PLAYBACK_SHARE = 0.05

LEVEL = "pad level"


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

    @property
    def worst(self):
        return max(self.entries, key=lambda entry: entry.share, default=None)

    @property
    def passed(self):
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
