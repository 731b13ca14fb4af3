"""Pins and arcs of the pad cells, and the kit's table grids for them."""

import copy
import math
from dataclasses import dataclass, field, replace
from functools import lru_cache
from pathlib import Path

from .config import ConfigError, header_path

SUPPLIES = {"core": ("vdd", "vss"), "pad": ("iovdd", "iovss")}
TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str
    domain: str
    three_state: str = None

    @property
    def power(self):
        return SUPPLIES[self.domain][0]

    @property
    def ground(self):
        return SUPPLIES[self.domain][1]


@dataclass(frozen=True)
class Arc:
    related: str
    pin: str
    sense: str
    settle: float
    step: float
    added_slews: tuple = ()
    added_loads: tuple = ()
    kind: str = "combinational"
    ties: tuple = ()
    data: str = None

    @property
    def name(self):
        if self.kind == "combinational":
            return f"{self.related}-{self.pin}"
        return f"{self.related}-{self.pin}-{self.kind.removeprefix('three_state_')}"


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple
    pins: tuple
    arcs: tuple
    drivers: dict = field(default_factory=dict)
    driver_current: str = "@n.xdut.{}[ids]"
    pull_current: float = None

    def driver_vectors(self, side, current=None):
        """The ngspice vectors of every device of the pad driver on one side (nmos or pmos). A 4 mA clamp
        holds two devices in parallel, each with half of the driver's current, so both are named."""
        if not self.drivers.get(side):
            raise ValueError(f"{self.name} names no {side} pad driver")
        return [(current or self.driver_current).format(path) for path in self.drivers[side]]

    def pin(self, name):
        return next(pin for pin in self.pins if pin.name == name)


# The receiver's first stage switches well below the pad's 50% point, so the pad-to-p2c rise
# delay changes sign inside the kit's 0.48 to 1.2 ns slew interval. The added slews keep
# linear interpolation within 2 ps there (typ sweep at 0.024 pF: 0 ps near 0.59 ns).
RECEIVER_SLEWS = (0.36e-9, 0.9e-9)

# p2c usually drives one or a few core gates (sg13g2_buf_1's A pin is 0.0021 to 0.0026 pF at the kit's
# corners), a tenth of the kit's least load of 0.024 pF, and the receiver's delay is not linear in load
# down there, so OpenSTA's extrapolation from the first two kit loads overstated the rise delay into one
# gate by up to 10.7 ps. The added loads put one gate and a few inside the index.
RECEIVER_LOADS = (0.001e-12, 0.006e-12)

# Three-state pads: c2p_en high drives the pad. Each arc names the level every other input
# is held at; the data pin of an enable or disable arc is set per edge by the bench.
ENABLED = (("c2p_en", "vdd"),)
RECEIVING = (("c2p_en", "vss"), ("c2p", "vss"))

# The disable arc ends when the driver's current has fallen, long before the pull moves the pad
DISABLE_SETTLE = 3e-9

# The disable bench's pull passes this current with the pad at its rail: 1 mA against the 16 and 30 mA
# drivers and 0.65 mA against the 4 mA ones. At 1 mA the 4 mA driver held the pad 0.339 V off its 3.0 V
# rail at slow, past the bench's 10% of the swing. At 0.25 mA the pad sat so near its rail that the
# gate's edge, coupled onto a 1 pF pad, cut the channel current early (1 to Z 24% shorter than at
# 10 pF at fast). At 0.65 mA the pad sits at most 8.7% of vddio off its rail (slow), and the delay moves
# at most 1.25% over 1 to 10 pF at any corner.
PULL_CURRENT = 1e-3
WEAK_PULL_CURRENT = 0.65e-3


def driver_sum(vectors):
    """The driver's current as the sum of its devices' magnitudes: a device whose drain is the rail and
    whose source is the pad reads the same current negative."""
    return " + ".join(f"abs({vector})" for vector in vectors)


def three_state_arcs(settle, step):
    return (
        Arc("c2p", "pad", "positive_unate", settle=settle, step=step, ties=ENABLED),
        Arc("c2p_en", "pad", "positive_unate", settle=settle, step=step, kind="three_state_enable", data="c2p"),
        Arc("c2p_en", "pad", "negative_unate", settle=DISABLE_SETTLE, step=step, kind="three_state_disable",
            data="c2p"),
    )


OUTPUT_PORTS = ("c2p", "iovdd", "iovss", "pad", "vdd", "vss")
TRI_PORTS = ("c2p", "c2p_en", "iovdd", "iovss", "pad", "vdd", "vss")
INOUT_PORTS = ("c2p", "c2p_en", "iovdd", "iovss", "p2c", "pad", "vdd", "vss")
PAD_TO_P2C = Arc("pad", "p2c", "positive_unate", settle=4e-9, step=5e-12, added_slews=RECEIVER_SLEWS,
                 added_loads=RECEIVER_LOADS)


def output_cell(name, settle):
    return Cell(name, ports=OUTPUT_PORTS, pins=(Pin("c2p", "input", "core"), Pin("pad", "output", "pad")),
                arcs=(Arc("c2p", "pad", "positive_unate", settle=settle, step=20e-12),))


def tri_cell(name, settle, nmos, pmos, pull=PULL_CURRENT):
    """nmos and pmos: the paths of the driver's devices below the cell, one per device in parallel."""
    return Cell(name, ports=TRI_PORTS,
                pins=(Pin("c2p", "input", "core"), Pin("c2p_en", "input", "core"),
                      Pin("pad", "output", "pad", three_state="c2p_en'")),
                arcs=three_state_arcs(settle=settle, step=20e-12), drivers={"nmos": nmos, "pmos": pmos},
                pull_current=pull)


def inout_cell(name, settle, nmos, pmos, pull=PULL_CURRENT):
    return Cell(name, ports=INOUT_PORTS,
                pins=(Pin("c2p", "input", "core"), Pin("c2p_en", "input", "core"),
                      Pin("pad", "inout", "pad", three_state="c2p_en'"), Pin("p2c", "output", "core")),
                arcs=three_state_arcs(settle=settle, step=20e-12) + (replace(PAD_TO_P2C, ties=RECEIVING),),
                drivers={"nmos": nmos, "pmos": pmos}, pull_current=pull)


# The drivers are the output clamps of each pad in netlist/sg13g2_io.sp: Clamp_N15N15D, _N8N8D and _N2N2D
# for the 30, 16 and 4 mA NMOS, the P clamps likewise. The 4 mA clamps hold two devices each, XMN0 and
# XMN1 (XMP0 and XMP1), drain and source swapped, in parallel between the pad and the rail.
CELLS = {
    "sg13g2_IOPadIn": Cell(
        "sg13g2_IOPadIn",
        ports=("iovdd", "iovss", "p2c", "pad", "vdd", "vss"),
        pins=(Pin("pad", "input", "pad"), Pin("p2c", "output", "core")),
        arcs=(PAD_TO_P2C,),
    ),
    "sg13g2_IOPadOut4mA": output_cell("sg13g2_IOPadOut4mA", settle=30e-9),
    "sg13g2_IOPadOut16mA": output_cell("sg13g2_IOPadOut16mA", settle=15e-9),
    "sg13g2_IOPadOut30mA": output_cell("sg13g2_IOPadOut30mA", settle=15e-9),
    "sg13g2_IOPadTriOut4mA": tri_cell(
        "sg13g2_IOPadTriOut4mA", settle=30e-9,
        nmos=("xi8.xmn0.nsg13_hv_nmos", "xi8.xmn1.nsg13_hv_nmos"),
        pmos=("xi9.xmp0.nsg13_hv_pmos", "xi9.xmp1.nsg13_hv_pmos"), pull=WEAK_PULL_CURRENT),
    "sg13g2_IOPadTriOut16mA": tri_cell(
        "sg13g2_IOPadTriOut16mA", settle=15e-9, nmos=("xi9.xmn0.nsg13_hv_nmos",), pmos=("xi8.xmp0.nsg13_hv_pmos",)),
    "sg13g2_IOPadTriOut30mA": tri_cell(
        "sg13g2_IOPadTriOut30mA", settle=15e-9, nmos=("xi8.xmn0.nsg13_hv_nmos",), pmos=("xi9.xmp1.nsg13_hv_pmos",)),
    "sg13g2_IOPadInOut4mA": inout_cell(
        "sg13g2_IOPadInOut4mA", settle=30e-9,
        nmos=("xi7.xmn0.nsg13_hv_nmos", "xi7.xmn1.nsg13_hv_nmos"),
        pmos=("xi6.xmp0.nsg13_hv_pmos", "xi6.xmp1.nsg13_hv_pmos"), pull=WEAK_PULL_CURRENT),
    "sg13g2_IOPadInOut16mA": inout_cell(
        "sg13g2_IOPadInOut16mA", settle=15e-9, nmos=("xi6.xmn0.nsg13_hv_nmos",), pmos=("xi7.xmp0.nsg13_hv_pmos",)),
    "sg13g2_IOPadInOut30mA": inout_cell(
        "sg13g2_IOPadInOut30mA", settle=15e-9, nmos=("xi6.xmn0.nsg13_hv_nmos",), pmos=("xi7.xmp1.nsg13_hv_pmos",)),
}


def cell(name):
    if name not in CELLS:
        raise ConfigError(f"{name} is in the kit but has no bench definition in aspen_bounce/cells.py yet")
    return CELLS[name]


@lru_cache(maxsize=8)
def kit_library(path):
    from liberty.parser import parse_liberty

    return parse_liberty(Path(path).read_text())


@lru_cache(maxsize=8)
def kit_header(path):
    from .liberty import read_header

    return read_header(Path(path))


def conditions_name(corner):
    """The kit's way of naming a corner's operating conditions, under our library's name."""
    def volts(value):
        return f"{value:g}".replace(".", "p") + "V"

    temperature = f"m{-corner.temp:g}" if corner.temp < 0 else f"{corner.temp:g}"
    return f"aspen_bounce_{corner.name}_{volts(corner.vdd)}_{volts(corner.vddio)}_{temperature}C"


def corner_header(corner, path=None):
    """The kit header that the corner's library is written with, refused unless its voltages and temperature
    are the corner's. A corner without a kit table of its own takes another file's header under operating
    conditions of its own name, with a note for the library's comment."""
    path = Path(path) if path else header_path(corner)
    header = copy.deepcopy(kit_header(str(path)))
    conditions = header["operating_conditions"][header["default_operating_conditions"]]
    supplies = dict(header["voltage_map"])
    found = {"voltage": conditions.get("voltage"), "temperature": conditions.get("temperature"),
             "nom_voltage": header["nom_voltage"], "nom_temperature": header["nom_temperature"],
             "voltage_map vdd": supplies.get("vdd"), "voltage_map iovdd": supplies.get("iovdd")}
    wanted = {"voltage": corner.vdd, "temperature": corner.temp, "nom_voltage": corner.vdd,
              "nom_temperature": corner.temp, "voltage_map vdd": corner.vdd, "voltage_map iovdd": corner.vddio}
    wrong = [f"{key} {found[key]} against {wanted[key]:g}" for key in wanted
             if found[key] is None or not math.isclose(found[key], wanted[key], rel_tol=1e-9, abs_tol=1e-9)]
    if wrong:
        raise ConfigError(f"{path.name} is not a header for corner {corner.name}: {', '.join(wrong)}")
    if corner.kit_liberty is None:
        name = conditions_name(corner)
        header["operating_conditions"] = {name: conditions}
        header["default_operating_conditions"] = name
        header["note"] = (f"mos_{corner.process} of cornerMOSlv and cornerMOShv; the kit ships no sg13g2_io "
                          f"Liberty at this corner, so units, thresholds, levels and templates are those of "
                          f"{path.stem}")
    return header


def kit_grid(kit_lib, cell_name, arc):
    """Slew and load indices (seconds, farads) of the kit's cell_rise table for this arc."""
    library = kit_library(str(kit_lib))
    try:
        group = library.get_group("cell", cell_name).get_group("pin", arc.pin)
    except (KeyError, AttributeError, IndexError):
        raise ConfigError(f"{kit_lib} has no pin {arc.pin} on {cell_name}") from None
    for timing in group.get_groups("timing"):
        kind = str(timing["timing_type"] if "timing_type" in timing else "combinational").strip('"')
        if str(timing["related_pin"]).strip('"') == arc.related and kind == arc.kind:
            from .liberty import library_value

            header = kit_header(str(kit_lib))
            table = timing.get_group("cell_rise")
            time, load = library_value(1.0, "time", header), library_value(1.0, "capacitance", header)
            slews = [float(value) / time for value in table.get_array("index_1")[0]]
            loads = [float(value) / load for value in table.get_array("index_2")[0]]
            return slews, loads
    raise ConfigError(f"{kit_lib} has no {arc.related} to {arc.pin} timing on {cell_name}")
