"""What the pad and noise rows share: the cells each row takes, and how their decks round numbers and
tie the core inputs."""


def _rounded(number):
    return float(f"{number:.6g}")


def _ties(cell):
    return [name for name in ("c2p_en", "c2p") if name in cell.ports]


def _selected(library, configured, wanted):
    """Configured cells first, then every other library cell with a pad that wanted() accepts."""
    found = list(configured)
    for name in library.cells():
        if name not in found and library.has_pin(name, "pad") and wanted(name):
            found.append(name)
    return found
