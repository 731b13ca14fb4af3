import pytest

from aspen_bounce import cli, config


def test_known_cells_pass(tmp_path):
    listing = tmp_path / "cells.txt"
    listing.write_text("sg13g2_IOPadIn\n# comment\nsg13g2_IOPadOut30mA\n")
    assert config.read_cells(listing) == ["sg13g2_IOPadIn", "sg13g2_IOPadOut30mA"]


def test_unknown_cell_is_named(tmp_path):
    listing = tmp_path / "cells.txt"
    listing.write_text("sg13g2_IOPadIn\nsg13g2_IOPadOut99mA\n")
    with pytest.raises(config.ConfigError, match="sg13g2_IOPadOut99mA"):
        config.read_cells(listing)


def test_cell_listed_twice(tmp_path):
    listing = tmp_path / "cells.txt"
    listing.write_text("sg13g2_IOPadIn\nsg13g2_IOPadIn\n")
    with pytest.raises(config.ConfigError, match="twice"):
        config.read_cells(listing)


def test_empty_cell_list(tmp_path):
    listing = tmp_path / "cells.txt"
    listing.write_text("# nothing\n")
    with pytest.raises(config.ConfigError, match="no cell"):
        config.read_cells(listing)


def test_wrong_kit_is_named():
    with pytest.raises(config.ConfigError, match="'nokit'"):
        config.kit_root("nokit")


def test_missing_kit_folder_is_named(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(config.ConfigError, match=str(tmp_path / "ihp-sg13g2")):
        config.kit_root()


def test_corner_file_with_a_wrong_kit(tmp_path):
    corners = tmp_path / "corners.toml"
    corners.write_text('kit = "nokit"\n[corner.typ]\nprocess = "tt"\nvdd = 1.2\nvddio = 3.3\ntemp = 25\n'
                       'kit_liberty = "x"\n')
    with pytest.raises(config.ConfigError, match="nokit"):
        config.read_corners(corners)


def test_committed_configuration_reads():
    corners = config.read_corners("config/corners.toml", ["typ"])
    assert corners["typ"].vdd == 1.2 and corners["typ"].vddio == 3.3 and corners["typ"].temp == 25
    assert set(config.read_packages("config/packages.toml")) == {"PGA1", "PGA2", "DIP", "thesis"}
    config.read_cells("config/cells.txt")
    config.read_cells("config/ci_sample.txt")


def test_command_line_stops_on_nokit(capsys):
    assert cli.main(["check", "--kit", "nokit"]) == 2
    assert "nokit" in capsys.readouterr().err


def test_command_line_stops_on_an_unknown_cell(tmp_path, capsys):
    listing = tmp_path / "cells.txt"
    listing.write_text("sg13g2_IOPadNone\n")
    assert cli.main(["check", "--cells", str(listing)]) == 2
    assert "sg13g2_IOPadNone" in capsys.readouterr().err
