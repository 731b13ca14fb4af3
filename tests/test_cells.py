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

FIXTURE = ROOT / "tests/fixtures/sg13g2_io_typ_pins.lib"
THREE_STATE_CELLS = sorted(name for name, cell in CELLS.items() if cell.drivers)
NEW_CELLS = ("sg13g2_IOPadOut16mA", "sg13g2_IOPadTriOut4mA", "sg13g2_IOPadTriOut30mA", "sg13g2_IOPadInOut4mA",
             "sg13g2_IOPadInOut16mA")


def _text(value):
    return str(value).strip('"')


def kit_pins(name):
    """{pin: (direction, three_state, power, ground)} and {(related, pin, timing_type): sense} of one cell
    of the fixture copied from the kit's typ Liberty."""
    library = parse_liberty(FIXTURE.read_text())
    cell = next(group for group in library.get_groups("cell") if _text(group.args[0]) == name)
    pins, arcs = {}, {}
    for pin in cell.get_groups("pin"):
        pin_name = _text(pin.args[0])
        pins[pin_name] = (_text(pin["direction"]), _text(pin["three_state"]) if "three_state" in pin else None,
                          _text(pin["related_power_pin"]), _text(pin["related_ground_pin"]))
        for timing in pin.get_groups("timing"):
            arcs[(_text(timing["related_pin"]), pin_name, _text(timing["timing_type"]))] = \
                _text(timing["timing_sense"])
    pg_pins = {_text(group.args[0]) for group in cell.get_groups("pg_pin")}
    return pins, arcs, pg_pins


def test_fixture_holds_the_ten_signal_pads_and_every_cell_is_defined():
    library = parse_liberty(FIXTURE.read_text())
    names = {_text(group.args[0]) for group in library.get_groups("cell")}
    assert names == set(CELLS) and set(NEW_CELLS) <= names
    assert (ROOT / "config/cells.txt").read_text().split() == [
        "sg13g2_IOPadIn", "sg13g2_IOPadOut4mA", "sg13g2_IOPadOut16mA", "sg13g2_IOPadOut30mA",
        "sg13g2_IOPadTriOut4mA", "sg13g2_IOPadTriOut16mA", "sg13g2_IOPadTriOut30mA",
        "sg13g2_IOPadInOut4mA", "sg13g2_IOPadInOut16mA", "sg13g2_IOPadInOut30mA"]


@pytest.mark.parametrize("name", sorted(CELLS))
def test_cell_definitions_match_the_kit_pins_arcs_and_senses(name):
    cell = CELLS[name]
    pins, arcs, pg_pins = kit_pins(name)
    assert {pin.name: (pin.direction, pin.three_state, pin.power, pin.ground) for pin in cell.pins} == pins
    assert {(arc.related, arc.pin, arc.kind): arc.sense for arc in cell.arcs} == arcs
    assert set(cell.ports) == set(pins) | pg_pins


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


@pytest.mark.parametrize("name", sorted(path.stem for path in (ROOT / "liberty/typ").glob("*.lib")
                                        if path.stem in CELLS))
def test_committed_library_has_the_kit_senses(name):
    pins, arcs, _ = kit_pins(name)
    found, three_state = written_arcs(ROOT / "liberty/typ" / f"{name}.lib")
    assert found == arcs
    assert three_state == {pin: values[1] for pin, values in pins.items() if values[1]}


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


@pytest.mark.parametrize("name", THREE_STATE_CELLS)
@pytest.mark.parametrize("side", ["nmos", "pmos"])
def test_named_drivers_are_every_pad_driver_device(name, side):
    # Each path runs through one block instance, the output clamp, to a device with its drain or source
    # on the cell's pad; every such device of the clamp is named, since the 4 mA clamps hold two
    paths = CELLS[name].drivers[side]
    assert isinstance(paths, tuple) and paths
    blocks = {path.split(".")[0] for path in paths}
    assert len(blocks) == 1
    _, cell_instances = instances(name)
    block_nets, block_name = cell_instances[blocks.pop()]
    block_ports, block_instances = instances(block_name)
    on_pad = {f"{instance}.n{model}" for instance, (nets, model) in block_instances.items()
              if model == f"sg13_hv_{side}"
              and "pad" in [block_nets[block_ports.index(net)] for net in nets[:3:2] if net in block_ports]}
    named = {path.split(".", 1)[1] for path in paths}
    assert named == on_pad
    assert len(named) == (2 if "4mA" in name else 1)


def test_the_disable_bench_sums_the_devices_of_a_4ma_driver():
    cell = CELLS["sg13g2_IOPadTriOut4mA"]
    arc = next(arc for arc in cell.arcs if arc.kind == "three_state_disable")
    corner = read_corners(ROOT / "config/corners.toml", ["typ"])["typ"]
    text = benches.arc_decks(cell, arc, corner, NETLIST.read_text(),
                             [benches.Point(0, 0.02e-9, 1e-12, arc.settle)], "test/sum")[0].text
    assert ("let driver = abs(@n.xdut.xi8.xmn0.nsg13_hv_nmos[ids]) + abs(@n.xdut.xi8.xmn1.nsg13_hv_nmos[ids])"
            in text)
    assert ("let driver = abs(@n.xdut.xi9.xmp0.nsg13_hv_pmos[ids]) + abs(@n.xdut.xi9.xmp1.nsg13_hv_pmos[ids])"
            in text)
    assert f"Rpull pad pull {corner.vddio / 0.65e-3:.6g}" in text


# The disable delay ends on the driver's own current, so the load barely moves it (review row 10).
# Against the kit's flat 1.148 ns, a pull of 1 kOhm through the load had added 0.13 to 1.08 ns. At
# fast the 16 and 30 mA drivers miss: the gate's edge couples onto a 1 pF pad, which a 1 mA pull holds
# only 1.3% (TriOut16mA) and 0.7% (InOut30mA) of vddio off its rail, and the small drain-source
# voltage cuts the channel current early.
FLAT_CASES = [(name, "typ") for name in THREE_STATE_CELLS] + [
    ("sg13g2_IOPadTriOut4mA", "fast"), ("sg13g2_IOPadTriOut16mA", "fast"), ("sg13g2_IOPadInOut30mA", "fast")]
FLAT_MISSES = {("sg13g2_IOPadTriOut16mA", "fast"): "cell_fall 3.7% shorter at 10 pF than at 1 pF",
               ("sg13g2_IOPadInOut30mA", "fast"): "cell_rise 2.7% and cell_fall 3.4% shorter at 10 pF"}


@pytest.mark.parametrize("name,corner_name", FLAT_CASES)
def test_disable_delay_is_flat_across_the_load_index(name, corner_name, tmp_path):
    cell = CELLS[name]
    arc = next(arc for arc in cell.arcs if arc.kind == "three_state_disable")
    corner = read_corners(ROOT / "config/corners.toml", [corner_name])[corner_name]
    points = [benches.Point(0, 0.02e-9, load, arc.settle) for load in (1e-12, 10e-12)]
    decks = benches.arc_decks(cell, arc, corner, NETLIST.read_text(), points, f"test/{name}")
    runner = Runner(cache_dir=tmp_path / "cache", run_dir=tmp_path / "run", workers=2, log=lambda line: None)
    found = benches.arc_results(cell, arc, corner, decks, points, runner.run(decks))
    light, heavy = found[(0.02e-9, 1e-12)], found[(0.02e-9, 10e-12)]
    moved = {table: heavy[table] / light[table] - 1 for table in ("cell_rise", "cell_fall")}
    met = all(abs(share) < 0.02 for share in moved.values())
    if (name, corner_name) in FLAT_MISSES:
        print(f"listed miss: {name} at {corner_name}: {FLAT_MISSES[(name, corner_name)]}; "
              + ", ".join(f"{table} {share:+.2%}" for table, share in moved.items()))
        assert not met, "the listed miss now passes: take it off FLAT_MISSES and signoff/pending"
    else:
        assert met, moved
