import subprocess
import sys

import pytest

from osmira import ROOT


@pytest.fixture(scope="session")
def netlist():
    """osm_pufsw_2 built and extracted into build/, as signoff extracts it."""
    subprocess.run([sys.executable, "-m", "osmira.cell", "osm_pufsw_2", "--out", "build/"], cwd=ROOT, check=True,
                   capture_output=True)
    subprocess.run(["signoff", "extract", "signoff/osmira.toml", "osm_pufsw_2"], cwd=ROOT, check=True,
                   capture_output=True)
    return ROOT / "build" / "extracted" / "osm_pufsw_2.spice"
