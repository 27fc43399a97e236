import re
import shutil
import subprocess
import sys

import pytest

from osmira import ROOT
from osmira.circuits.pufsw import osm_pufsw_2

PATCH = ROOT / "tests" / "faults" / "pufsw_asymmetric.patch"
CELL = "osm_pufsw_2"
COMMAND = f"python -m osmira.cell {CELL}"
TOUCHED = ["cells/osm_pufsw_2.spice", "lef/osm_pufsw_2.lef", "osmira/circuits/pufsw.py", "osmira/pcells/pufsw.py"]
SWAPPED = ("A_C1", "A_C2")            # rail A's challenge gates


def touched(text):
    return sorted(set(re.findall(r"^\+\+\+ b/(\S+)", text, re.M)))


def patch(folder, *options):
    return subprocess.run(["patch", "-p1", "--batch", "--forward", *options, "-i", str(PATCH)],
                          cwd=folder, capture_output=True, text=True)


def copy(paths, folder):
    for name in paths:
        target = folder / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, target)
    return folder


def devices(spice):
    """{name: (drain, gate, source, bulk, model, w, l)} of the M lines, without the leading M."""
    found = {}
    for line in spice.splitlines():
        if line.startswith("M"):
            name, *fields = line.split()
            if name[1:] in found:
                raise ValueError(f"device {name} twice")
            found[name[1:]] = tuple(fields)
    if not found:
        raise ValueError("no device lines")
    return found


def build(folder):
    result = subprocess.run([sys.executable, "-m", "osmira.cell", CELL, "--out", "build"],
                            cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return folder


def package(folder):
    """The package and the views the patch touches, copied unpatched."""
    shutil.copytree(ROOT / "osmira", folder / "osmira", ignore=shutil.ignore_patterns("__pycache__"))
    return copy(TOUCHED, folder)


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    return build(package(tmp_path_factory.mktemp("clean")))


@pytest.fixture(scope="module")
def patched(tmp_path_factory):
    folder = package(tmp_path_factory.mktemp("fault"))
    applied = patch(folder)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    return build(folder)


# PATCH FILE

def test_first_line_says_deliberate():
    assert "deliberate test bug" in PATCH.read_text().splitlines()[0]


def test_touches_the_swap_and_its_views_only():
    assert touched(PATCH.read_text()) == TOUCHED


def test_applies_cleanly(tmp_path):
    result = patch(copy(TOUCHED, tmp_path), "--dry-run")
    assert result.returncode == 0, result.stdout + result.stderr
    assert not re.search(r"offset|fuzz|FAILED|reversed", result.stdout, re.I), result.stdout


def test_dry_run_refuses_a_changed_tree(tmp_path):
    copy(TOUCHED, tmp_path)
    schematic = tmp_path / "cells" / "osm_pufsw_2.spice"
    schematic.write_text(schematic.read_text().replace("MA_C1 N_A C_N", "MA_C1 N_A K_N"))
    assert patch(tmp_path, "--dry-run").returncode != 0


def test_devices_refuses_an_empty_netlist():
    with pytest.raises(ValueError):
        devices("* nothing\n.SUBCKT x A\n.ENDS\n")


# PATCHED SCHEMATIC

def test_rail_a_challenge_gates_swapped(patched):
    reference = devices(osm_pufsw_2().spice(COMMAND))
    fault = devices((patched / "build" / "cells" / f"{CELL}.spice").read_text())
    assert (reference["A_C1"][1], reference["A_C2"][1]) == ("C_N", "C")
    assert (fault["A_C1"][1], fault["A_C2"][1]) == ("C", "C_N")
    for name in SWAPPED:
        assert fault[name][:1] + fault[name][2:] == reference[name][:1] + reference[name][2:]


def test_rail_b_and_the_rest_untouched(patched):
    reference = devices(osm_pufsw_2().spice(COMMAND))
    fault = devices((patched / "build" / "cells" / f"{CELL}.spice").read_text())
    assert fault.keys() == reference.keys()
    assert (fault["B_C1"][1], fault["B_C2"][1]) == ("C_N", "C")
    assert {name: fault[name] for name in fault if name not in SWAPPED} == \
        {name: reference[name] for name in reference if name not in SWAPPED}


# PATCHED VIEWS

@pytest.mark.parametrize("view", ["cells/osm_pufsw_2.spice", "lef/osm_pufsw_2.lef"])
def test_patched_view_is_what_the_build_writes(patched, view):
    assert (patched / view).read_text() == (patched / "build" / view).read_text()


@pytest.mark.parametrize("view", ["verilog/osm_pufsw_2.v", "lef/osmira_sites.lef"])
def test_other_views_unchanged(clean, patched, view):
    assert (patched / "build" / view).read_text() == (clean / "build" / view).read_text()
