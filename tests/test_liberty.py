import json
import math
import os
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from aspen_bounce import liberty
from tolerance import close

KIT_LIB = (Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_io" / "lib"
           / "sg13g2_io_typ_1p2V_3p3V_25C.lib")
CELL_JSON = Path(__file__).parent / "cases" / "liberty_cell.json"


@pytest.fixture(scope="module")
def header():
    return liberty.read_header(KIT_LIB)


@pytest.fixture
def cell():
    return json.loads(CELL_JSON.read_text())


# Unit conversion

@pytest.mark.parametrize("unit, expected", [("1ns", 1.0), ("1ps", 1000.0), ("10ps", 100.0), ("1us", 0.001)])
def test_time_unit(unit, expected):
    assert liberty.library_value(1e-9, "time", {"time_unit": unit}) == close(expected, rel=1e-12)


@pytest.mark.parametrize("unit, expected", [("1V", 0.6), ("1mV", 600.0), ("10mV", 60.0)])
def test_voltage_unit(unit, expected):
    assert liberty.library_value(0.6, "voltage", {"voltage_unit": unit}) == close(expected, rel=1e-12)


@pytest.mark.parametrize("unit, expected", [((1, "pf"), 1.0), ((1, "ff"), 1000.0)])
def test_capacitance_unit(unit, expected):
    value = liberty.library_value(1e-12, "capacitance", {"capacitive_load_unit": unit})
    assert value == close(expected, rel=1e-12)


@pytest.mark.parametrize("quantity, header", [
    ("time", {"time_unit": "1fortnight"}),
    ("time", {"time_unit": "ns"}),
    ("capacitance", {"capacitive_load_unit": (1, "nokit")}),
    ("voltage", {"voltage_unit": "1kV"}),
    ("voltage", {"voltage_unit": "1uV"}),
    ("charge", {"time_unit": "1ns"}),
])
def test_unknown_unit_raises(quantity, header):
    with pytest.raises(ValueError):
        liberty.library_value(1.0, quantity, header)


# Header

def test_header_keeps_kit_groups(header):
    library = parse_liberty(liberty.header_text(header, "aspen_bounce_typ", "2025-01-01"))

    assert library.args == ["aspen_bounce_typ"]
    assert [entry[0] for entry in library.get_attributes("voltage_map")] == ["vdd", "iovdd", "iovss", "vss", "GND"]
    conditions = library.get_group("operating_conditions")
    assert (conditions["temperature"], conditions["voltage"]) == (25, 1.2)
    assert library["default_operating_conditions"] == conditions.args[0]
    template = library.get_group("lu_table_template", "delay_template_7x6_16")
    assert template.get_array("index_1").tolist() == [[0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5]]
    assert template.get_array("index_2").tolist() == [[1, 3, 7, 9, 12, 15]]

    assert not library.get_groups("wire_load")
    assert not library.get_groups("cell")
    assert not [attribute.name for attribute in library.attributes
                if attribute.name.startswith("default_") and attribute.name != "default_operating_conditions"]


def test_header_rejects_foreign_name(header):
    with pytest.raises(ValueError, match="aspen_bounce_CORNER"):
        liberty.header_text(header, "nokit_typ", "2025-01-01")


def test_extra_template_in_library_units(header):
    noise = {"group": "noise_lut_template", "variable_1": "input_noise_width",
             "variable_2": "total_output_net_capacitance", "index_1": [1e-9, 4e-9], "index_2": [2e-12, 6e-12]}
    library = parse_liberty(liberty.header_text(header, "aspen_bounce_typ", "2025-01-01", {"noise_2x2": noise}))
    template = library.get_group("noise_lut_template", "noise_2x2")
    assert template.get_array("index_1").tolist() == [[1, 4]]
    assert template.get_array("index_2").tolist() == [[2, 6]]

    noise["variable_1"] = "input_noise_length"
    with pytest.raises(ValueError, match="noise_2x2"):
        liberty.header_text(header, "aspen_bounce_typ", "2025-01-01", {"noise_2x2": noise})


# Cell group

def test_cell_read_back_in_library_units(header, cell):
    text = liberty.merge(liberty.header_text(header, "aspen_bounce_typ", "2025-01-01"),
                         [liberty.cell_text(cell, header)])
    written = parse_liberty(text).get_group("cell", "sg13g2_IOPadOut4mA")

    c2p = written.get_group("pin", "c2p")
    assert c2p["capacitance"] == close(0.039)
    assert c2p["max_transition"] == close(2.5)
    assert written.get_group("pin", "pad")["max_capacitance"] == close(30)

    table = written.get_group("pin", "pad").get_group("timing").get_group("cell_rise")
    assert table.get_array("index_1").tolist() == [[0.02, 0.1]]
    assert table.get_array("index_2").tolist() == [[2, 6, 14]]
    values = table.get_array("values")
    assert values.shape == (2, 3)
    assert values[0, 2] == close(2.79)
    assert values[1, 0] == close(1.86)


def values_rows(text):
    """Row lines of every values group, one list per table."""
    tables, rows = [], None
    for line in text.splitlines():
        if line.strip() == "values ( \\":
            rows = []
        elif rows is not None and line.strip() == ");":
            tables.append(rows)
            rows = None
        elif rows is not None:
            rows.append(line.strip())
    return tables


@pytest.mark.parametrize("count", [1, 2, 3])
def test_last_row_of_values_ends_without_a_comma(header, cell, count):
    timing = cell["pins"][1]["timing"][0]
    timing["index_1"] = [0.02e-9, 0.1e-9, 0.3e-9][:count]
    for table in timing["tables"]:
        timing["tables"][table] = [[1e-9, 2e-9, 3e-9]] * count
    tables = values_rows(liberty.cell_text(cell, header))
    assert len(tables) == len(timing["tables"])
    for rows in tables:
        assert len(rows) == count
        assert all(row.endswith('", \\') for row in rows[:-1])
        assert rows[-1].endswith('" \\')


def add_noise_table(cell):
    arc = cell["pins"][1]["timing"][0]
    noise = {key: arc[key] for key in ("related_pin", "timing_sense", "timing_type", "index_2")}
    noise.update(template="noise_template_2x3", index_1=[1e-9, 4e-9],
                 tables={"noise_immunity_low": [[1.1, 0.9, 0.8], [0.7, 0.6, 0.5]]})
    cell["pins"][1]["timing"].append(noise)


def test_noise_table_joins_its_arc_in_volts(header, cell):
    add_noise_table(cell)

    pad = parse_liberty(liberty.merge(liberty.header_text(header, "aspen_bounce_typ", "2025-01-01"),
                                      [liberty.cell_text(cell, header)])).get_group("cell").get_group("pin", "pad")
    timing = pad.get_group("timing")
    table = timing.get_group("noise_immunity_low")
    assert table.args == ["noise_template_2x3"]
    assert table.get_array("index_1").tolist() == [[1, 4]]
    assert table.get_array("values")[0, 0] == close(1.1)
    assert timing.get_group("cell_rise").get_array("index_1").tolist() == [[0.02, 0.1]]


def test_cell_in_microseconds_and_millivolts(header, cell):
    scaled = dict(header, time_unit="1us", voltage_unit="1mV")
    add_noise_table(cell)

    text = liberty.merge(liberty.header_text(scaled, "aspen_bounce_typ", "2025-01-01"),
                         [liberty.cell_text(cell, scaled)])
    library = parse_liberty(text)
    assert library["time_unit"] == "1us" and library["voltage_unit"] == "1mV"
    timing = library.get_group("cell").get_group("pin", "pad").get_group("timing")
    delay = timing.get_group("cell_rise")
    assert delay.get_array("index_1").tolist() == [[2e-5, 1e-4]]
    assert delay.get_array("values")[0, 2] == close(2.79e-3)
    noise_table = timing.get_group("noise_immunity_low")
    assert noise_table.get_array("index_1").tolist() == [[1e-3, 4e-3]]
    assert noise_table.get_array("values")[1, 2] == close(500.0)


@pytest.mark.parametrize("units", [{"time_unit": "1min"}, {"voltage_unit": "1uV"}])
def test_cell_in_a_unit_the_writer_does_not_know(header, cell, units):
    add_noise_table(cell)
    with pytest.raises(ValueError, match="unknown"):
        liberty.cell_text(cell, dict(header, **units))


def without(record, path):
    *parents, last = path
    for key in parents:
        record = record[key]
    del record[last]


@pytest.mark.parametrize("path, words", [
    (["cell"], ["cell", "cell"]),
    (["area"], ["sg13g2_IOPadOut4mA", "area"]),
    (["pins"], ["sg13g2_IOPadOut4mA", "pins"]),
    (["pins", 0, "direction"], ["sg13g2_IOPadOut4mA", "pin c2p", "direction"]),
    (["pins", 1, "ground"], ["sg13g2_IOPadOut4mA", "pin pad", "ground"]),
    (["pins", 1, "timing", 0, "index_2"], ["sg13g2_IOPadOut4mA", "pin pad", "index_2"]),
])
def test_missing_field_raises(header, cell, path, words):
    without(cell, path)
    with pytest.raises(ValueError) as error:
        liberty.cell_text(cell, header)
    for word in words:
        assert word in str(error.value)


def test_missing_rows_raise(header, cell):
    cell["pins"][1]["timing"][0]["tables"]["cell_fall"] = None
    with pytest.raises(ValueError, match="pin pad.*cell_fall"):
        liberty.cell_text(cell, header)


@pytest.mark.parametrize("rows", [
    [[1e-9, 2e-9], [3e-9, 4e-9], [5e-9, 6e-9]],
    [[1e-9, 2e-9, 3e-9]],
    [[1e-9, 2e-9, 3e-9], [4e-9, 5e-9]],
])
def test_wrong_shape_raises(header, cell, rows):
    cell["pins"][1]["timing"][0]["tables"]["cell_rise"] = rows
    with pytest.raises(ValueError, match="pin pad.*cell_rise"):
        liberty.cell_text(cell, header)


@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_non_finite_raises(header, cell, value):
    cell["pins"][0]["capacitance"] = value
    with pytest.raises(ValueError, match="pin c2p: capacitance"):
        liberty.cell_text(cell, header)


def test_index_collapsing_on_write_raises(header, cell):
    cell["pins"][1]["timing"][0]["index_2"] = [2e-12, 2.0000001e-12, 1.4e-11]
    with pytest.raises(ValueError, match="index_2 is not strictly increasing"):
        liberty.cell_text(cell, header)


# Command line

def test_cli_writes_header_cell_and_library(tmp_path):
    assert liberty.main(["header", "--kit-lib", str(KIT_LIB), "--name", "aspen_bounce_typ",
                         "--date", "2025-01-01", "--out", str(tmp_path / "header.lib")]) == 0
    assert liberty.main(["cell", "--kit-lib", str(KIT_LIB), str(CELL_JSON),
                         "--out", str(tmp_path / "cells" / "sg13g2_IOPadOut4mA.lib")]) == 0
    assert liberty.main(["merge", "--header", str(tmp_path / "header.lib"), "--out", str(tmp_path / "merged.lib"),
                         str(tmp_path / "cells" / "sg13g2_IOPadOut4mA.lib")]) == 0
    library = parse_liberty((tmp_path / "merged.lib").read_text())
    assert library.args == ["aspen_bounce_typ"]
    assert [cell.args for cell in library.get_groups("cell")] == [["sg13g2_IOPadOut4mA"]]


def test_cli_fails_on_garbled_json(tmp_path):
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"cell": "sg13g2_IOPadIn", "area": ')
    status = liberty.main(["cell", "--kit-lib", str(KIT_LIB), str(garbled), "--out", str(tmp_path / "out.lib")])
    assert status == 1
    assert not (tmp_path / "out.lib").exists()
