import re
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

from osmira import ROOT
from osmira.circuits.arb import osm_arb_2

from test_faults import devices

PATCH = ROOT / "tests" / "faults" / "arb_skewed.patch"
CELL = "osm_arb_2"
TOUCHED = ["osmira/circuits/arb.py", "osmira/pcells/arb.py"]


def patch(folder, *options):
    return subprocess.run(["patch", "-p1", "--batch", "--forward", *options, "-i", str(PATCH)],
                          cwd=folder, capture_output=True, text=True)


@pytest.fixture(scope="module")
def patched(tmp_path_factory):
    folder = tmp_path_factory.mktemp("fault")
    shutil.copytree(ROOT / "osmira", folder / "osmira", ignore=shutil.ignore_patterns("__pycache__"))
    applied = patch(folder)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    result = subprocess.run([sys.executable, "-m", "osmira.cell", CELL, "--out", "build"],
                            cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return folder / "build"


def pmos_active(gds):
    """PMOS Activ of each half, off the VDD rail's ties, as (lower, upper turned back onto the lower frame)."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    active = db.Region(top.begin_shapes_rec(layout.layer(1, 0)))
    nm = round(1 / layout.dbu)
    height = round(3.78 * nm)
    lower = active & db.Region(db.Box(0, round(1.75 * nm), round(3.84 * nm), round(3.55 * nm)))
    upper = active & db.Region(db.Box(0, 2 * height - round(3.55 * nm), round(3.84 * nm), 2 * height - round(1.75 * nm)))
    turn = db.Trans(db.Trans.R180, round(4.32 * nm), 2 * height)
    return lower.merged(), upper.transformed(turn).merged()


def test_first_line_says_deliberate():
    assert "deliberate test bug" in PATCH.read_text().splitlines()[0]


def test_touches_the_generators_only():
    assert sorted(set(re.findall(r"^\+\+\+ b/(\S+)", PATCH.read_text(), re.M))) == TOUCHED


def test_only_a_pi1_widened(patched):
    reference = devices(osm_arb_2().spice("x"))
    fault = devices((patched / "cells" / f"{CELL}.spice").read_text())
    assert fault.keys() == reference.keys()
    assert reference["A_PI1"][5] == "w=500n" and fault["A_PI1"][5] == "w=700n"
    assert {k: v for k, v in fault.items() if k != "A_PI1"} == {k: v for k, v in reference.items() if k != "A_PI1"}


def test_only_the_lower_half_drawn_wider(patched, tmp_path):
    lower, upper = pmos_active(patched / "gds" / f"{CELL}.gds")
    extra = lower - upper
    assert (upper - lower).is_empty()
    # 0.20 um more PMOS under A's left gate, the gate 0.13 um long and its diffusion on both sides
    assert extra.bbox().height() == pytest.approx(200, abs=1)


def test_clean_halves_alike(tmp_path):
    from osmira import cell
    layout, _, _ = cell.draw(CELL)
    layout.write(str(tmp_path / "clean.gds"))
    lower, upper = pmos_active(tmp_path / "clean.gds")
    assert not lower.is_empty() and (lower ^ upper).is_empty()
