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


# THE SLICE AS A BLOCK
def slice_block(x, y, orient="R0", inst="block", grid=1):
    code, text = openroad("slice.tcl", SLICE_X=x, SLICE_Y=y, SLICE_ORIENT=orient, SLICE_INST=inst, SLICE_GRID=grid)
    rails = re.findall(r"^rail (VDD|VSS) (\d+) (\d+) gaps (\d+)$", text, re.M)
    return code, text, rails


def test_block_rails_joined_to_followpins():
    code, text, rails = slice_block(50.88, 52.92)
    assert code == 0, text
    assert re.search(r"^location 50880 52920 LOCKED$", text, re.M)
    # the rows are cut 2.4 um either side, and the followpins end with them
    assert sorted(rails) == [("VDD", "56480", "56920", "0"), ("VSS", "52700", "53140", "0"),
                             ("VSS", "60260", "60700", "0")]
    assert text.count("joined from 48480 to 62880") == 3


def test_block_turned_about_x_keeps_its_rails():
    code, text, rails = slice_block(66.72, 68.04, orient="MX")
    assert code == 0, text
    assert sorted(rails) == [("VDD", "71600", "72040", "0"), ("VSS", "67820", "68260", "0"),
                             ("VSS", "75380", "75820", "0")]
    assert re.search(r"^straps $", text, re.M)


def test_block_over_grid_via_is_reported_not_moved():
    # R0 puts the block's Metal3 under the TopMetal1 to TopMetal2 via at x 71.56, y 74.08 um
    code, text, rails = slice_block(66.72, 68.04)
    assert code == 0, text
    assert re.search(r"^straps block$", text, re.M)
    assert re.search(r"^after 66720 68040 LOCKED$", text, re.M)
    assert "moved" not in text


@pytest.mark.parametrize("x, y", [(50.88, 52.93), (50.89, 52.92), (50.88, 56.70)])
def test_block_off_an_osm_dh_site_fails(x, y):
    code, text, rails = slice_block(x, y)
    assert code != 0
    assert "is not a site of an osm_dh row" in text


def test_block_at_core_edge_has_no_followpin_and_fails():
    code, text, rails = slice_block(20.16, 22.68)
    assert code != 0
    assert "no VDD followpin on both sides of block" in text


def test_block_without_grid_fails():
    code, text, rails = slice_block(50.88, 52.92, grid=0)
    assert code != 0
    assert "no VDD followpin on both sides of block" in text


@pytest.mark.parametrize("inst, message", [("stage", "stage is a osm_pufsw_2, not a block"),
                                           ("slice", "no instance slice")])
def test_wrong_instance_fails(inst, message):
    code, text, rails = slice_block(50.88, 52.92, inst=inst)
    assert code != 0
    assert message in text
