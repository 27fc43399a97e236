import importlib.util

import pytest

from osmira import ROOT, spice

CASES = ROOT / "tests" / "cases" / "hold_ratio"
spec = importlib.util.spec_from_file_location("hold_ratio", ROOT / "benches" / "hold_ratio.py")
hold_ratio = importlib.util.module_from_spec(spec)
spec.loader.exec_module(hold_ratio)
spec = importlib.util.spec_from_file_location("stage_hold", ROOT / "benches" / "stage_hold.py")
stage_hold = importlib.util.module_from_spec(spec)
spec.loader.exec_module(stage_hold)

BenchError = hold_ratio.BenchError
PUFSW = hold_ratio.CELLS["osm_pufsw_2"]
SLOW_HOT = hold_ratio.Point(PUFSW, "sf", 125, 1.08)
STATIC = pytest.mark.xfail(reason="osm_pufsw_2 is static since its redraw: the held node sits at leakage level, so neither the ratioed schematic rail nor an operating point 0.5% apart is a fair second figure", strict=True)


def case(name):
    return (CASES / name).read_text()


def one_state(state):
    return tuple(hold for hold in PUFSW.holds if hold.state == state)


# OUTPUT PARSING

def test_read_good_output():
    readings = hold_ratio.read(case("good.out"), SLOW_HOT, PUFSW.holds)
    assert [reading.hold for reading in readings] == list(PUFSW.holds)
    assert [reading.fraction for reading in readings] == pytest.approx(
        [0.2785262 / 1.08, 0.2785262 / 1.08, 0.2785263 / 1.08, 0.2785263 / 1.08], rel=1e-9)
    assert readings[0].settle_volts == pytest.approx(0.3e-6, rel=1e-6)


@pytest.mark.parametrize("name, message", [
    ("missing.out", "held_2 not printed"),
    ("empty.out", "not printed"),
    ("nan.out", "not a number"),
    ("split.out", "held_1 not printed"),
    ("twice.out", "printed twice"),
    ("unsettled.out", "moved 5.00 mV"),
    ("outside.out", "outside the supply"),
])
def test_read_bad_output(name, message):
    with pytest.raises(BenchError, match=message):
        hold_ratio.read(case(name), SLOW_HOT, PUFSW.holds)


@pytest.mark.parametrize("name, above", [("just_past.out", True), ("just_inside.out", False)])
def test_figure_near_the_bound(name, above):
    # 0.1 mV either side of 0.3 VDD must stay on its side once printed.
    text = hold_ratio.report(hold_ratio.read(case(name), SLOW_HOT, PUFSW.holds))
    figure = spice.figures(text, [hold_ratio.FIGURE], name)[hold_ratio.FIGURE]
    assert (figure > 0.3) is above
    assert figure == pytest.approx((0.3 * 1.08 + (1e-4 if above else -1e-4)) / 1.08, rel=1e-9)
    assert "A & C holding n_b" in text


def test_report_prints_one_figure():
    # signoff takes every "name = value" line of the output as a figure.
    text = hold_ratio.report(hold_ratio.read(case("good.out"), SLOW_HOT, PUFSW.holds))
    assert [line for line in text.splitlines() if "=" in line] == [f"{hold_ratio.FIGURE} = {0.2785263 / 1.08!r}"]


# WORST POINT

def reading(fraction, point, hold):
    return hold_ratio.Reading(point, hold, fraction, 0.0)


@pytest.mark.parametrize("flip", [False, True])
def test_worst_point(flip):
    cold = hold_ratio.Point(PUFSW, "tt", -40, 1.20)
    readings = [reading(0.16, cold, PUFSW.holds[0]), reading(0.26, SLOW_HOT, PUFSW.holds[3])]
    if flip:
        readings.reverse()
    top = hold_ratio.worst(readings)
    assert (top.fraction, top.point, top.hold.state) == (0.26, SLOW_HOT, "B & C")
    assert "worst point: osm_pufsw_2 sf 125 C 1.08 V, B & C holding n_a" in hold_ratio.report(readings)


def test_worst_of_nothing():
    with pytest.raises(BenchError):
        hold_ratio.worst([])


# TABLE AND NETLIST

def test_every_tree_term_is_held():
    # (C_N & straight input) | (C & crossed input) on each rail
    assert {(hold.node, hold.rises, hold.high) for hold in PUFSW.holds} == {
        ("n_a", "A", ("C_N",)), ("n_a", "B", ("C",)), ("n_b", "B", ("C_N",)), ("n_b", "A", ("C",))}


def test_corners():
    assert {(point.process, point.temp, point.vdd) for point in hold_ratio.points(PUFSW)} == {
        (process, temp, vdd) for process, vdd in
        (("tt", 1.20), ("ss", 1.08), ("ff", 1.32), ("sf", 1.08), ("fs", 1.08)) for temp in (-40, 125)}
    sensor = hold_ratio.Cell("sensor", ("A",), (hold_ratio.Hold("n", "A"),), sensor=True)
    assert sum(point.vdd == 0.99 for point in hold_ratio.points(sensor)) == 10


@pytest.mark.parametrize("name, message", [
    ("no_node.spice", "node n_a not found"),
    ("no_port.spice", "port C_N not in"),
    ("other_cell.spice", "0 .subckt definitions"),
])
def test_bad_netlist(name, message):
    with pytest.raises(BenchError, match=message):
        hold_ratio.ports_of(PUFSW, CASES / name)


def test_missing_netlist(tmp_path, capsys):
    assert hold_ratio.main(["osm_pufsw_2", "--netlist", str(tmp_path / "none.spice")]) == 1
    assert "none.spice not found" in capsys.readouterr().err


def test_missing_netlist_from_signoff(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    assert hold_ratio.main(["osm_pufsw_2"]) == 1
    assert "cells.spice not found" in capsys.readouterr().err


def test_unknown_cell(capsys):
    assert hold_ratio.main(["osm_nothing_1", "--netlist", str(CASES / "no_node.spice")]) == 1
    assert "no hold states for osm_nothing_1" in capsys.readouterr().err


# SIMULATION

def test_failed_run_fails(netlist, tmp_path):
    point = hold_ratio.Point(PUFSW, "nokit", 125, 1.08)
    ports = hold_ratio.ports_of(PUFSW, netlist)
    with pytest.raises(BenchError, match="osm_pufsw_2_nokit_125C_1.08V"):
        hold_ratio.sweep([(point, netlist, ports)], out=tmp_path)


@STATIC
def test_against_schematic(netlist):
    # doc/sizing.rst's bound corner, against the schematic rail's operating point
    ports = hold_ratio.ports_of(PUFSW, netlist)
    [extracted] = hold_ratio.run(SLOW_HOT, netlist, ports, holds=one_state("A & C_N"))
    schematic = stage_hold.run(2, "sf", 125, 1.08)["node_fraction"]
    assert extracted.hold.node == "n_a"
    assert extracted.fraction == pytest.approx(schematic, rel=0.01)
    assert extracted.fraction == pytest.approx(0.2579, abs=0.002)


@STATIC
def test_crossed_state_against_a_second_deck(netlist, tmp_path):
    # B & C at ff, -40 C, under a header of another corner, against the operating
    # point of crossed_b.sp, a deck written apart from the bench, so a swapped
    # node, a lost corner or a doubled figure shows.
    point = hold_ratio.Point(PUFSW, "ff", -40, 1.32)
    ports = hold_ratio.ports_of(PUFSW, netlist)
    [bench] = hold_ratio.run(point, netlist, ports, header=CASES / "header.spice", holds=one_state("B & C"))
    hand = spice.figures(spice.run(case("crossed_b.sp").replace("{netlist}", str(netlist)), "crossed_b", tmp_path),
                         ["fraction", "other"], "crossed_b")
    assert bench.hold.node == "n_a"
    assert hand["other"] > 0.99
    assert bench.fraction == pytest.approx(hand["fraction"], rel=0.005)
