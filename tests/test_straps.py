import os
import re
import shutil
import subprocess

import pytest

from osmira import ROOT

CASES = ROOT / "tests" / "cases" / "straps"
FLOW_HOME = os.environ.get("FLOW_HOME", "/opt/orfs/flow")


def openroad(script, **env):
    assert shutil.which("openroad"), "openroad is not on PATH"
    run_env = dict(os.environ, OSMIRA=str(ROOT), FLOW_HOME=FLOW_HOME)
    run_env.update({key: str(value) for key, value in env.items()})
    result = subprocess.run(["openroad", "-no_init", "-exit", str(CASES / script)],
                            capture_output=True, text=True, env=run_env)
    return result.returncode, result.stdout + result.stderr


def place(x, orient="R0", grid=1, sites=200, y=60480):
    code, text = openroad("place.tcl", STRAPS_X=x, STRAPS_Y=y, STRAPS_ORIENT=orient,
                          STRAPS_GRID=grid, STRAPS_SITES=sites)
    found = re.search(r"^location (\d+) (\d+) (\w+)$", text, re.M)
    return code, text, found


# PROCEDURES
def test_spacing_and_transforms():
    code, text = openroad("units.tcl")
    lines = dict(line.split(" ", 1) for line in text.splitlines()
                 if re.match(r"^(space|inside)_\w+ \d+$|^(R0|MX|MY|R180) \{", line))
    assert lines["space_x"] == "0" and lines["inside_x"] == "1"
    assert lines["space_left"] == "0" and lines["inside_left"] == "1"
    assert lines["space_y"] == "0" and lines["inside_y"] == "1"
    assert lines["R0"] == "{1100 2200 1300 2400}"
    assert lines["MX"] == "{1100 9160 1300 9360}"
    # the cell is 4320 dbu wide
    assert lines["MY"] == "{5020 2200 5220 2400}"
    assert lines["R180"] == "{5020 9160 5220 9360}"
    # the script ends on an orientation that rows never use
    assert code != 0 and "orientation R90 of osm_pufsw_2 is not handled" in text


# ON THE PLATFORM GRID
def test_clear_cell_stays():
    code, text, found = place(40320)
    assert code == 0, text
    assert found.groups() == ("40320", "60480", "FIRM")
    assert "moved" not in text


def test_cell_under_strap_moves_left_when_nearer():
    # the VDD strap's via stacks span x 70.46 to 72.66 um
    code, text, found = place(68640)
    assert code == 0, text
    assert re.search(r"^before stage$", text, re.M)
    assert found.groups() == ("66720", "60480", "FIRM")
    assert re.search(r"^after $", text, re.M)


def test_cell_under_strap_moves_right_when_nearer():
    # the A strap starts 1.13 um into the cell, so 72.00 um is the first site 0.21 um clear
    code, text, found = place(70080)
    assert code == 0, text
    assert found.groups() == ("72000", "60480", "FIRM")


def test_turned_cell_moves_too():
    code, text, found = place(69120, orient="MX")
    assert code == 0, text
    assert found.group(1) in ("66720", "72000")


def test_no_clear_site_fails():
    code, text, found = place(69120, sites=1)
    assert code != 0
    assert "no clear site for stage within 1 sites" in text


def test_block_without_grid_fails():
    code, text, found = place(40320, grid=0)
    assert code != 0
    assert "no power grid vias" in text
