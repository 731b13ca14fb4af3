"""Cell list, corners and packages, checked against the kit before anything runs."""

import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

KIT = "ihp-sg13g2"
CDL = "libs.ref/sg13g2_io/cdl/sg13g2_io.cdl"
LIBERTY = "libs.ref/sg13g2_io/lib"
MODELS = "libs.tech/ngspice/models"
SPICEINIT = "libs.tech/ngspice/.spiceinit"


class ConfigError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    vddio: float
    temp: float
    kit_liberty: str | None
    disable_window: float = None
    header_from: str = None

    @property
    def header_liberty(self):
        """The kit Liberty whose header and index grids this corner's library takes."""
        return self.kit_liberty or self.header_from

    def model_lines(self):
        """The kit's model sections, as signoff loads them for this kit."""
        diode = self.process if self.process in ("ss", "ff") else "tt"
        return [
            f".lib cornerMOSlv.lib mos_{self.process}",
            f".lib cornerMOShv.lib mos_{self.process}",
            ".lib cornerRES.lib res_typ",
            ".lib cornerCAP.lib cap_typ",
            ".lib cornerHBT.lib hbt_typ",
            f".lib cornerDIO.lib dio_{diode}",
        ]


@dataclass(frozen=True)
class Package:
    name: str
    inductance: float
    capacitance: float
    resistance: float


def kit_root(kit=KIT):
    if kit != KIT:
        raise ConfigError(f"kit {kit!r} is not supported; aspen-bounce characterises {KIT} only")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ConfigError("PDK_ROOT is not set")
    path = Path(root) / kit
    if not (path / CDL).is_file():
        raise ConfigError(f"kit folder {path} has no sg13g2_io CDL ({CDL})")
    return path


def kit_cells(kit=KIT):
    text = (kit_root(kit) / CDL).read_text()
    return set(re.findall(r"^\.SUBCKT\s+(\S+)", text, re.M | re.I))


def read_cells(path, kit=KIT):
    lines = Path(path).read_text().splitlines()
    names = [line.split("#", 1)[0].strip() for line in lines]
    names = [name for name in names if name]
    if not names:
        raise ConfigError(f"{path} lists no cell")
    check_cells(names, kit)
    return names


def check_cells(names, kit=KIT):
    known = kit_cells(kit)
    unknown = [name for name in names if name not in known]
    if unknown:
        raise ConfigError(f"cells not in the {kit} sg13g2_io CDL: {', '.join(unknown)}")
    doubled = sorted({name for name in names if names.count(name) > 1})
    if doubled:
        raise ConfigError(f"cells listed twice: {', '.join(doubled)}")


def read_corners(path, wanted=None):
    data = tomllib.loads(Path(path).read_text())
    kit_root(data.get("kit", ""))
    corners = {}
    for name, entry in data.get("corner", {}).items():
        try:
            window = entry.get("disable_window_ns")
            corners[name] = Corner(name, entry["process"], float(entry["vdd"]), float(entry["vddio"]),
                                   float(entry["temp"]), entry.get("kit_liberty"),
                                   None if window is None else float(window) * 1e-9, entry.get("header_from"))
        except KeyError as missing:
            raise ConfigError(f"corner {name} in {path} has no {missing.args[0]}") from None
        if (corners[name].kit_liberty is None) == (corners[name].header_from is None):
            raise ConfigError(f"corner {name} in {path} must name either kit_liberty, the kit's table at the "
                              "corner, or header_from, the kit file whose header it takes where the kit has none")
        if corners[name].process not in ("tt", "ss", "ff", "sf", "fs"):
            raise ConfigError(f"corner {name}: process {corners[name].process!r} is not a kit MOS section")
    if wanted is None:
        return corners
    unknown = [name for name in wanted if name not in corners]
    if unknown:
        raise ConfigError(f"corners not in {path}: {', '.join(unknown)}")
    return {name: corners[name] for name in wanted}


def header_path(corner, kit=KIT):
    return kit_root(kit) / LIBERTY / f"{corner.header_liberty}.lib"


def read_packages(path):
    data = tomllib.loads(Path(path).read_text())
    packages = {}
    for name, entry in data.get("package", {}).items():
        try:
            packages[name] = Package(name, entry["l_nh"] * 1e-9, entry["c_pf"] * 1e-12, entry["r_mohm"] * 1e-3)
        except KeyError as missing:
            raise ConfigError(f"package {name} in {path} has no {missing.args[0]}") from None
    if not packages:
        raise ConfigError(f"{path} lists no package")
    return packages
