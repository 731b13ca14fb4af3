import re
from pathlib import Path

import pytest

from aspen_bounce import liberty
from aspen_bounce.cells import cell
from aspen_bounce.config import ConfigError, read_corners
from aspen_bounce.qa.pins import receiver_deck
from tolerance import close

ROOT = Path(__file__).parents[1]
CORNERS = read_corners(ROOT / "config" / "corners.toml")
NETLIST = (ROOT / "netlist" / "sg13g2_io.sp").read_text()
KIT_LIBERTY = Path(__import__("os").environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_io" / "lib"

LINES = {
    "slow": [".lib cornerMOSlv.lib mos_ss", ".lib cornerMOShv.lib mos_ss", ".lib cornerRES.lib res_typ",
             ".lib cornerCAP.lib cap_typ", ".lib cornerHBT.lib hbt_typ", ".lib cornerDIO.lib dio_ss",
             ".temp 125.0", ".param vdd=1.08 vddio=3.0", "Vvdd vdd 0 1.08", "Viovdd iovdd 0 3.0"],
    "fast": [".lib cornerMOSlv.lib mos_ff", ".lib cornerMOShv.lib mos_ff", ".lib cornerRES.lib res_typ",
             ".lib cornerCAP.lib cap_typ", ".lib cornerHBT.lib hbt_typ", ".lib cornerDIO.lib dio_ff",
             ".temp -40.0", ".param vdd=1.32 vddio=3.6", "Vvdd vdd 0 1.32", "Viovdd iovdd 0 3.6"],
}


@pytest.mark.parametrize("name", ["slow", "fast"])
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


@pytest.mark.parametrize("name", ["slow", "fast"])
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
