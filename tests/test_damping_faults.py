import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from aspen_bounce.config import read_corners
from aspen_bounce.spice import Runner
from aspen_bounce.studies.damping import checks

ROOT = Path(__file__).parent.parent
FAULTS = ROOT / "tests" / "faults"


def patched_group(tmp_path, patch):
    """The group netlist that the converter writes with the patch applied to a copy of the package."""
    shutil.copytree(ROOT / "aspen_bounce", tmp_path / "aspen_bounce", ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["git", "apply", str(FAULTS / patch)], cwd=tmp_path, check=True)
    out = tmp_path / "group.sp"
    subprocess.run([sys.executable, "-m", "aspen_bounce.netlist", "--group-out", str(out)], cwd=tmp_path, check=True,
                   env=dict(os.environ, PYTHONPATH=str(tmp_path)), capture_output=True)
    return out.read_text()


@pytest.mark.parametrize("patch, failing", [
    ("damping_rd_whole.patch", {"iovss source drop", "iovdd source drop"}),
    ("damping_pmos_leg_undamped.patch", {"iovdd source drop"}),
])
def test_planted_fault_fails_the_source_check(tmp_path, patch, failing):
    group = patched_group(tmp_path, patch)
    assert group != (ROOT / "netlist/sg13g2_io_group.sp").read_text()
    corner = read_corners(ROOT / "config/corners.toml", ["typ"])["typ"]
    runner = Runner(cache_dir=tmp_path / "cache", run_dir=tmp_path / "run", workers=2, log=lambda line: None)
    values = runner.run(checks.source_decks(corner, group))
    found = checks.compare_sources(values, checks.CHECK_RD, checks.SOURCE_COUNT, checks.SOURCE_CURRENT)
    assert {comparison.name for comparison in found if not comparison.passed} == failing
