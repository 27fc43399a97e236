import pytest

from osmira import sizing
from osmira.sizing import hold_corners, held_fraction_ok, tree_width

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TEMPS = (-40, 125)


@pytest.mark.parametrize("height, factor", [(3, 1.5), (4, 2)])
def test_tree_widened_by_half_the_height(height, factor):
    assert tree_width(height) == pytest.approx(factor * tree_width(2))


@pytest.mark.parametrize("height", [0, -1, 2.5, "2"])
def test_bad_height(height):
    with pytest.raises(ValueError):
        tree_width(height)


def test_hold_corners():
    corners = hold_corners()
    assert sorted(corners) == sorted((p, t, sizing.CORNER_VDD[p]) for p in PROCESSES for t in TEMPS)


def test_hold_corners_sensor():
    added = [(p, t, 0.99) for p in PROCESSES for t in TEMPS]
    assert sorted(hold_corners(sensor=True)) == sorted(hold_corners() + added)


@pytest.mark.parametrize("past, ok", [(0.0, True), (1e-6, False)])
@pytest.mark.parametrize("flip", [False, True])
def test_held_fraction(past, ok, flip):
    vdd = 1.2
    nodes = [0.3 * vdd + past, 0.1]    # pick the worst of two nodes
    if flip:
        nodes.reverse()
    assert held_fraction_ok(max(nodes), vdd) is ok


def test_switch_keeps_the_ratioed_tree_and_drive():
    ratioed, static = sizing.stage(2), sizing.switch(2)
    assert static.tree == ratioed.tree == tree_width(2)
    assert (static.drive_n, static.drive_p) == (ratioed.drive_n, ratioed.drive_p)
    assert static.pullup == sizing.PULLUP_WIDTH == 0.50
