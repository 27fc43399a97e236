import subprocess
import sys

import pytest

from osmira import ROOT


def extracted(cell):
    """A cell built and extracted into build/, as signoff extracts it."""
    subprocess.run([sys.executable, "-m", "osmira.cell", cell, "--out", "build/"], cwd=ROOT, check=True,
                   capture_output=True)
    subprocess.run(["signoff", "extract", "signoff/osmira.toml", cell], cwd=ROOT, check=True, capture_output=True)
    return ROOT / "build" / "extracted" / f"{cell}.spice"


@pytest.fixture(scope="session")
def netlist():
    return extracted("osm_pufsw_2")


@pytest.fixture(scope="session")
def arbiter():
    return extracted("osm_arb_2")
