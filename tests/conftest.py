import os
import shutil
import subprocess
import sys

import pytest

from osmira import ROOT
from osmira.cell import CELLS


def run(command):
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, f"{' '.join(command)} exited {result.returncode}\n{result.stdout}{result.stderr}"


def place_layout(cell, folder):
    """Draw the cell into folder and put its GDS where signoff/osmira.toml reads every layout, build/gds."""
    run([sys.executable, "-m", "osmira.cell", cell, "--out", str(folder)])
    # The GDS is renamed into place, so a run reading build/gds meanwhile gets
    # the old file or the new one and never a part of either.
    target = ROOT / "build" / "gds" / f"{cell}.gds"
    target.parent.mkdir(parents=True, exist_ok=True)
    spare = target.with_name(f".{cell}.{os.getpid()}.gds")
    shutil.copy(folder / "gds" / f"{cell}.gds", spare)
    os.replace(spare, target)


@pytest.fixture(scope="session")
def extract(tmp_path_factory):
    """cell -> its netlist, drawn and extracted once a session into the session's own folder."""
    folder = tmp_path_factory.mktemp("extracted")
    netlists = {}

    def extracted(cell):
        if cell not in netlists:
            if cell in CELLS:
                place_layout(cell, folder / "build")
            run(["signoff", "extract", "signoff/osmira.toml", cell, "--to", str(folder),
                 "--out", str(folder / "log" / cell)])
            netlists[cell] = folder / f"{cell}.spice"
        return netlists[cell]

    return extracted


@pytest.fixture(scope="session")
def netlist(extract):
    return extract("osm_pufsw_2")


@pytest.fixture(scope="session")
def arbiter(extract):
    return extract("osm_arb_2")
