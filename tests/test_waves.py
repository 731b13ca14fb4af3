import json
from pathlib import Path

import pytest

from aspen_bounce.spice import Deck, Runner, SpiceError, waves_from_file
from tolerance import close

CASES = Path(__file__).parent / "cases" / "spice"


def rc_waves(name="rc/waves"):
    return Deck(name, (CASES / "rc_waves.sp").read_text(), ["t50"], ("in", "out"))


def test_waves_come_back_with_the_values_and_from_the_cache(tmp_path):
    lines = []
    runner = Runner(cache_dir=tmp_path / "cache", run_dir=tmp_path / "run", workers=1, log=lines.append)
    [values] = runner.run([rc_waves()])
    assert len(values["time"]) == len(values["in"]) == len(values["out"]) == 101
    assert values["time"][10] == close(1e-9, rel=1e-6)
    # The RC output at its 50% time, read off the waves, lies near half the step
    index = min(range(101), key=lambda position: abs(values["time"][position] - values["t50"]))
    assert values["out"][index] == close(0.5, rel=0.1)
    assert runner.run([rc_waves()]) == [values]
    assert lines[-1].endswith("1 from cache: rc/waves")


def test_a_cache_entry_with_a_short_wave_runs_again(tmp_path):
    runner = Runner(cache_dir=tmp_path / "cache", run_dir=tmp_path / "run", workers=1, log=lambda line: None)
    [values] = runner.run([rc_waves()])
    [entry_path] = sorted((tmp_path / "cache").glob("*.json"))
    entry = json.loads(entry_path.read_text())
    entry["values"]["out"] = entry["values"]["out"][:-1]
    entry_path.write_text(json.dumps(entry))
    lines = []
    runner = Runner(cache_dir=tmp_path / "cache", run_dir=tmp_path / "run", workers=1, log=lines.append)
    assert runner.run([rc_waves()]) == [values]
    assert lines[-1].endswith("0 from cache: rc/waves")


@pytest.mark.parametrize("text, message", [
    ("", "0 rows"),
    ("0 0 0\n1e-9 0.5\n", "row 2 has 2 columns, not 3"),
    ("0 0 0\n1e-9 0.5 x\n", "holds 'x', not a number"),
    ("0 0 0\n1e-9 0.5 nan\n", "not a finite number"),
    ("0 0 0\n0 0.5 0.5\n", "does not rise"),
])
def test_garbled_waves_fail(tmp_path, text, message):
    path = tmp_path / "waves.dat"
    path.write_text(text)
    with pytest.raises(SpiceError, match=message):
        waves_from_file(path, ("in", "out"))


def test_missing_waves_fail(tmp_path):
    with pytest.raises(SpiceError, match="no waves written"):
        waves_from_file(tmp_path / "waves.dat", ("in",))
