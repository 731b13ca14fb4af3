import re
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from aspen_bounce import benches
from aspen_bounce.cells import CELLS
from aspen_bounce.config import read_corners
from aspen_bounce.spice import Runner

ROOT = Path(__file__).parent.parent
NETLIST = ROOT / "netlist/sg13g2_io.sp"

# Senses as the pads work: c2p_en high drives the pad, and the disable edge is c2p_en falling
SENSES = {
    "sg13g2_IOPadTriOut16mA": {
        ("c2p", "pad", "combinational"): "positive_unate",
        ("c2p_en", "pad", "three_state_enable"): "positive_unate",
        ("c2p_en", "pad", "three_state_disable"): "negative_unate",
    },
    "sg13g2_IOPadInOut30mA": {
        ("c2p", "pad", "combinational"): "positive_unate",
        ("c2p_en", "pad", "three_state_enable"): "positive_unate",
        ("c2p_en", "pad", "three_state_disable"): "negative_unate",
        ("pad", "p2c", "combinational"): "positive_unate",
    },
}
THREE_STATE = {"sg13g2_IOPadTriOut16mA": "c2p_en'", "sg13g2_IOPadInOut30mA": "c2p_en'"}


@pytest.mark.parametrize("name", sorted(SENSES))
def test_cell_definitions_have_the_expected_senses(name):
    cell = CELLS[name]
    assert {(arc.related, arc.pin, arc.kind): arc.sense for arc in cell.arcs} == SENSES[name]
    assert cell.pin("pad").three_state == THREE_STATE[name]


def written_arcs(path):
    cell = parse_liberty(path.read_text())
    assert cell.group_name == "cell"
    arcs, three_state = {}, {}
    for pin in cell.get_groups("pin"):
        name = str(pin.args[0])
        if "three_state" in pin:
            three_state[name] = str(pin["three_state"]).strip('"')
        for timing in pin.get_groups("timing"):
            key = (str(timing["related_pin"]).strip('"'), name, str(timing["timing_type"]))
            arcs[key] = str(timing["timing_sense"])
    return arcs, three_state


@pytest.mark.parametrize("name", sorted(SENSES))
def test_committed_library_has_the_expected_senses(name):
    arcs, three_state = written_arcs(ROOT / "liberty/typ" / f"{name}.lib")
    assert arcs == SENSES[name]
    assert three_state == {"pad": THREE_STATE[name]}


def instances(subcircuit):
    text = NETLIST.read_text()
    body = re.search(rf"^\.subckt {subcircuit} (.*?)$(.*?)^\.ends", text, re.M | re.S)
    assert body, f"{subcircuit} is not in the netlist"
    found = {}
    for line in body.group(2).splitlines():
        fields = line.split()
        if fields and fields[0].lower().startswith("x"):
            nets = [field for field in fields[1:] if "=" not in field]
            found[fields[0].lower()] = (nets[:-1], nets[-1])
    return body.group(1).split(), found


@pytest.mark.parametrize("name", sorted(SENSES))
@pytest.mark.parametrize("side", ["nmos", "pmos"])
def test_named_drivers_are_the_pad_drivers(name, side):
    # The path runs through one block instance to the device, whose drain is the cell's pad
    block, device, model = CELLS[name].drivers[side].split(".")
    _, cell_instances = instances(name)
    block_nets, block_name = cell_instances[block]
    block_ports, block_instances = instances(block_name)
    device_nets, device_model = block_instances[device]
    assert model == f"n{device_model}" and device_model == f"sg13_hv_{side}"
    assert block_nets[block_ports.index(device_nets[0])] == "pad"


# The disable delay ends on the driver's own current, so the load barely moves it (review row 10).
# Against the kit's flat 1.148 ns, a pull of 1 kOhm through the load had added 0.13 to 1.08 ns.
@pytest.mark.parametrize("name", sorted(SENSES))
def test_disable_delay_is_flat_across_the_load_index(name, tmp_path):
    cell = CELLS[name]
    arc = next(arc for arc in cell.arcs if arc.kind == "three_state_disable")
    corner = read_corners(ROOT / "config/corners.toml", ["typ"])["typ"]
    points = [benches.Point(0, 0.02e-9, load, arc.settle) for load in (1e-12, 10e-12)]
    decks = benches.arc_decks(cell, arc, corner, NETLIST.read_text(), points, f"test/{name}")
    runner = Runner(cache_dir=tmp_path / "cache", run_dir=tmp_path / "run", workers=2, log=lambda line: None)
    found = benches.arc_results(cell, arc, corner, decks, points, runner.run(decks))
    light, heavy = found[(0.02e-9, 1e-12)], found[(0.02e-9, 10e-12)]
    for table in ("cell_rise", "cell_fall"):
        assert abs(heavy[table] - light[table]) < 0.02 * light[table], (table, light[table], heavy[table])
