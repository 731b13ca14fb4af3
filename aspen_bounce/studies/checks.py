"""What the studies' second computations share: a bounded comparison and the reading of decks written
apart from the templates."""

import re

SUBCIRCUITS_LINE = "* subcircuits\n"
PARAMETER = re.compile(r"^\.param\s+(.*)$", re.IGNORECASE | re.MULTILINE)
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class CheckError(ValueError):
    pass


class Bounded:
    """share is the error over the limit, and a figure passes at a share of 1 or less."""

    @property
    def share(self):
        return abs(self.error) / self.limit

    @property
    def passed(self):
        return self.share <= 1

    def record(self):
        return {"name": self.name, "study": self.study, "other": self.other, "error": self.error,
                "limit": self.limit, "share": self.share, "pass": self.passed, "unit": self.unit}


def spice_number(text):
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not found:
        raise CheckError(f"{text!r} is not a SPICE number")
    return float(found[1]) * SCALES.get(found[2] or "", 1.0)


def deck_parameters(text):
    """The .param values of a deck that are plain numbers."""
    found = {}
    for line in PARAMETER.findall(text):
        for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line):
            found[name.lower()] = spice_number(value)
    return found
