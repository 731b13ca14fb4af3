import re
from pathlib import Path

import pytest

from aspen_bounce import liberty
from aspen_bounce.cells import cell, corner_header
from aspen_bounce.config import ConfigError, read_corners
from aspen_bounce.qa.pins import receiver_deck
from tolerance import close

ROOT = Path(__file__).parents[1]
CORNERS = read_corners(ROOT / "config" / "corners.toml")
NETLIST = (ROOT / "netlist" / "sg13g2_io.sp").read_text()
KIT_LIBERTY = Path(__import__("os").environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_io" / "lib"

def lines(mos, diode, temp, vdd, vddio):
    return [f".lib cornerMOSlv.lib {mos}", f".lib cornerMOShv.lib {mos}", ".lib cornerRES.lib res_typ",
            ".lib cornerCAP.lib cap_typ", ".lib cornerHBT.lib hbt_typ", f".lib cornerDIO.lib {diode}",
            f".temp {temp}", f".param vdd={vdd} vddio={vddio}", f"Vvdd vdd 0 {vdd}", f"Viovdd iovdd 0 {vddio}"]


LINES = {
    "slow": lines("mos_ss", "dio_ss", "125.0", "1.08", "3.0"),
    "fast": lines("mos_ff", "dio_ff", "-40.0", "1.32", "3.6"),
    "typ_1p5": lines("mos_tt", "dio_tt", "25.0", "1.5", "3.3"),
    "slow_1p35": lines("mos_ss", "dio_ss", "125.0", "1.35", "3.0"),
    "fast_1p65": lines("mos_ff", "dio_ff", "-40.0", "1.65", "3.6"),
    "sf": lines("mos_sf", "dio_tt", "25.0", "1.2", "3.3"),
    "fs": lines("mos_fs", "dio_tt", "25.0", "1.2", "3.3"),
}


@pytest.mark.parametrize("name", sorted(LINES))
def test_corner_lines_of_a_deck(name):
    text = receiver_deck(cell("sg13g2_IOPadIn"), CORNERS[name], NETLIST, 0.2e-9, 0.05e-12, "test").text
    lines = text.splitlines()
    assert [line for line in lines if line.startswith((".lib", ".temp", ".param", "Vvdd ", "Viovdd "))] == LINES[name]


def test_an_unknown_corner_is_refused():
    with pytest.raises(ConfigError, match="corners not in .*: nocorner"):
        read_corners(ROOT / "config" / "corners.toml", ["nocorner"])


def test_the_kit_name_nokit_is_refused(tmp_path):
    text = (ROOT / "config" / "corners.toml").read_text().replace('kit = "ihp-sg13g2"', 'kit = "nokit"')
    path = tmp_path / "corners.toml"
    path.write_text(text)
    with pytest.raises(ConfigError, match="nokit"):
        read_corners(path, ["slow"])


@pytest.mark.parametrize("name", ["slow", "fast", "typ_1p5", "slow_1p35", "fast_1p65"])
def test_header_of_the_corner_matches_the_kit_file(name):
    corner = CORNERS[name]
    header = liberty.read_header(KIT_LIBERTY / f"{corner.kit_liberty}.lib")
    [(conditions, values)] = header["operating_conditions"].items()
    assert conditions == corner.kit_liberty == header["default_operating_conditions"]
    assert values["voltage"] == close(corner.vdd)
    assert values["temperature"] == close(corner.temp)
    assert header["time_unit"] == "1ns" and header["capacitive_load_unit"] == (1.0, "pf")
    assert header["voltage_unit"] == "1V"
    assert dict(header["voltage_map"])["iovdd"] == close(corner.vddio)


def test_a_header_without_operating_conditions_fails(tmp_path):
    corner = CORNERS["slow"]
    text = (KIT_LIBERTY / f"{corner.kit_liberty}.lib").read_text()
    stripped = re.sub(r"\n\s*operating_conditions \(.*?\) \{.*?\}", "", text, count=1, flags=re.S)
    assert stripped != text
    path = tmp_path / "header.lib"
    path.write_text(stripped)
    with pytest.raises(ValueError, match="no operating_conditions group"):
        liberty.read_header(path)


def test_the_disable_window_follows_the_corner(monkeypatch, tmp_path):
    from aspen_bounce import characterise
    assert CORNERS["slow"].disable_window == close(8e-9)
    assert CORNERS["typ"].disable_window is None and CORNERS["fast"].disable_window is None
    seen = {}

    def flows(job, corner, netlist_text, count, log=print):
        seen[job.arc.kind] = job.arc.settle
        return iter(())

    class Stop(Exception):
        pass

    class StopRunner:
        counts = {}

        def __enter__(self):
            raise Stop

        def __exit__(self, *error):
            pass

    monkeypatch.setattr(characterise, "arc_flow", flows)
    for name, window in (("slow", 8e-9), ("typ", 3e-9)):
        seen.clear()
        with pytest.raises(Stop):
            characterise.characterise(["sg13g2_IOPadTriOut16mA"], CORNERS[name], StopRunner(), NETLIST, tmp_path,
                                      log=lambda line: None)
        assert seen["three_state_disable"] == close(window)
        assert seen["combinational"] == close(15e-9)


@pytest.mark.parametrize("name", ["sf", "fs"])
def test_the_skewed_header_is_typ_header_under_the_corner_name(name):
    corner = CORNERS[name]
    typ = liberty.read_header(KIT_LIBERTY / f"{CORNERS['typ'].kit_liberty}.lib")
    text = liberty.header_text(corner_header(corner), f"aspen_bounce_{name}", "2026-12-20")
    assert f"library (aspen_bounce_{name}) {{" in text
    for key in liberty.UNIT_ATTRIBUTES:
        assert f'  {key} : "{typ[key]}";' in text
    for key in liberty.NUMBER_ATTRIBUTES:
        assert f"  {key} : {liberty.number(typ[key])};" in text
    assert f"  operating_conditions (aspen_bounce_{name}_1p2V_3p3V_25C) {{" in text
    assert f"  default_operating_conditions : aspen_bounce_{name}_1p2V_3p3V_25C;" in text
    assert "operating_conditions (sg13g2_io_typ" not in text and "conditions : sg13g2_io_typ" not in text
    [comment] = re.findall(r'comment : "(.*)";', text)
    assert f"corner {name}" in comment and f"mos_{name} of cornerMOSlv and cornerMOShv" in comment
    assert "the kit ships no sg13g2_io Liberty at this corner" in comment
    assert "those of sg13g2_io_typ_1p2V_3p3V_25C" in comment
    for template in typ["lu_table_template"]:
        assert f"lu_table_template ({template})" in text


def test_a_kit_corner_keeps_its_own_header():
    corner = CORNERS["fast_1p65"]
    header = corner_header(corner)
    assert header["default_operating_conditions"] == corner.kit_liberty and "note" not in header


@pytest.mark.parametrize("source", ["sg13g2_io_fast_1p32V_3p6V_m40C", "sg13g2_io_typ_1p5V_3p3V_25C"])
def test_a_header_for_sf_from_another_corner_is_refused(source):
    with pytest.raises(ConfigError, match=f"{source}.lib is not a header for corner sf: voltage"):
        corner_header(CORNERS["sf"], KIT_LIBERTY / f"{source}.lib")


def test_a_header_whose_pad_supply_differs_is_refused(tmp_path):
    text = (KIT_LIBERTY / "sg13g2_io_typ_1p2V_3p3V_25C.lib").read_text()
    path = tmp_path / "typ_3p0.lib"
    path.write_text(text.replace("voltage_map (iovdd, 3.3);", "voltage_map (iovdd, 3.0);", 1))
    with pytest.raises(ConfigError, match="is not a header for corner sf: voltage_map iovdd 3.0 against 3.3$"):
        corner_header(CORNERS["sf"], path)


@pytest.mark.parametrize("entries", ['kit_liberty = "sg13g2_io_typ_1p2V_3p3V_25C"\nheader_from = "x"\n', ""])
def test_a_corner_names_either_its_kit_table_or_a_header_source(tmp_path, entries):
    path = tmp_path / "corners.toml"
    path.write_text(f'kit = "ihp-sg13g2"\n[corner.sf]\nprocess = "sf"\nvdd = 1.2\nvddio = 3.3\ntemp = 25\n{entries}')
    with pytest.raises(ConfigError, match="must name either kit_liberty"):
        read_corners(path)
