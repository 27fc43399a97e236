import importlib.util
import os
import re
from pathlib import Path

import pytest

from osmira import ROOT, libread, spef
from osmira.char import CORNERS

CASES = ROOT / "tests" / "cases" / "routed_race"
SKEWED = CASES / "skewed.spef.txt"
ROUTED = ROOT / "tests" / "fixtures" / "routed_race" / "6_final.spef.txt"
SCHEMATIC = ROOT / "cells" / "osm_pufsw_2.spice"
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
KIT_NETLIST = KIT / "spice" / "sg13g2_stdcell.spice"
KIT_TYP = KIT / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
TYP = CORNERS["typ"]

spec = importlib.util.spec_from_file_location("routed_race", ROOT / "benches" / "routed_race.py")
race = importlib.util.module_from_spec(spec)
spec.loader.exec_module(race)


def skewed(old=None, new=None):
    text = SKEWED.read_text()
    if old is not None:
        assert old in text
        text = text.replace(old, new, 1)
    return spef.parse(text)


def without_net(index):
    text = re.sub(rf"\*D_NET \*{index} .*?\*END\n", "", SKEWED.read_text(), flags=re.S)
    return spef.parse(text)


# PATHS
@pytest.mark.parametrize("challenge, rail, expected", [
    ("0000", "A", [(0, "A", "A"), (1, "A", "A"), (2, "A", "A"), (3, "A", "A")]),
    ("0000", "B", [(0, "B", "B"), (1, "B", "B"), (2, "B", "B"), (3, "B", "B")]),
    ("1111", "A", [(0, "A", "B"), (1, "B", "A"), (2, "A", "B"), (3, "B", "A")]),
    ("0101", "A", [(0, "A", "A"), (1, "A", "B"), (2, "B", "B"), (3, "B", "A")]),
    ("0101", "B", [(0, "B", "B"), (1, "B", "A"), (2, "A", "A"), (3, "A", "B")]),
])
def test_path(challenge, rail, expected):
    assert race.path(challenge, rail) == expected


def test_nets_of_stage_pins():
    assert race.net_of(0, "B") == "race0"
    assert race.net_of(2, "B") == "race_b2"
    assert race.net_of(3, "Y_A") == "race_a4"


def test_earlier_in_both_orders():
    assert race.earlier(1e-12, 2e-12) == "A"
    assert race.earlier(2e-12, 1e-12) == "B"
    assert race.earlier(1e-12, 1e-12) == "tie"


# CONNECTIVITY
def test_routed_demo_pins():
    nets = race.check_pins(spef.read(ROUTED))
    assert list(nets) == ["race0", "race_a1", "race_b1", "race_a2", "race_b2", "race_a3", "race_b3", "race_a4",
                          "race_b4"]


def test_missing_race_net():
    with pytest.raises(race.BenchError, match="race_b3"):
        race.check_pins(without_net(7))


@pytest.mark.parametrize("old, new", [
    ("*I *15:B I *D osm_pufsw_2\n", ""),                                # missing receiver
    ("*I *15:B I", "*I *15:B O"),                                       # wrong direction
    ("*I *15:B I *D osm_pufsw_2\n", "*I *15:B I\n*I *16:RESET_B I\n"),  # extra pin
])
def test_race_net_pins_differ(old, new):
    with pytest.raises(race.BenchError, match="race_b3"):
        race.check_pins(skewed(old, new))


def test_pin_not_joined_by_resistors():
    nets = race.check_pins(skewed("2 *7:1 *15:B 20", "2 *7:1 *7:2 20"))
    with pytest.raises(race.BenchError, match="stage3:B not joined"):
        race.tree(nets["race_b3"])


def test_resistor_loop():
    nets = race.check_pins(skewed("2 *2:1 *13:A 20", "2 *2:1 *13:A 20\n3 *12:Y_A *13:A 5"))
    with pytest.raises(race.BenchError, match="loop"):
        race.tree(nets["race_a1"])


# ELMORE
def test_elmore_of_a_line():
    # 250 ohm to the middle node and 250 ohm on; 0.2 fF at the driver and the
    # middle, 0.1 fF plus a 4 fF pin at the end
    net = skewed().net("race_a3")
    expected = 250 * (0.2 + 0.1 + 4.0) * 1e-15 + 250 * (0.1 + 4.0) * 1e-15
    assert race.elmore(net, "stage3:A", {"stage3:A": 4e-15}) == pytest.approx(expected, rel=1e-6)


def test_elmore_of_a_branch():
    # 40 ohm to the branch node carries both pins; 20 ohm on to A carries A only
    net = skewed().net("race0")
    pins = {"stage0:A": 4e-15, "stage0:B": 5e-15}
    expected = 40 * (0.2 + 0.1 + 0.1 + 4 + 5) * 1e-15 + 20 * (0.1 + 4) * 1e-15
    assert race.elmore(net, "stage0:A", pins) == pytest.approx(expected, rel=1e-6)
    assert race.elmore(net, "stage0:B", pins) > race.elmore(net, "stage0:A", pins)


def test_coupling_counts_as_ground_in_the_hand_load():
    caps = race.node_caps(skewed().net("race_b4"), {"cap_b:D": 1.4e-15})
    assert caps["race_b4:1"] == pytest.approx((0.2 + 0.2 + 0.3) * 1e-15, rel=1e-6)
    assert caps["cap_b:D"] == pytest.approx(1.5e-15, rel=1e-6)


# DECKS
def deck(parasitics, challenge="0101", variant="routed"):
    nets = race.check_pins(parasitics)
    return race.deck(nets, parasitics, TYP, challenge, variant, SCHEMATIC, KIT_NETLIST)


def test_routed_deck():
    text, probes = deck(skewed())
    assert "set num_threads=1" in text
    assert probes == ["v(clk)", "v(cap_a_d)", "v(cap_b_d)"]
    assert len(re.findall(r"^r_", text, re.M)) == 19
    assert re.findall(r"^cc_\S+ race_a4_1 race_b4_1 2e-16$", text, re.M) == ["cc_race_a4_0 race_a4_1 race_b4_1 2e-16"]
    assert not re.search(r"^cc_\S+ race_b4_1 race_a4_1", text, re.M)
    assert "* c3 is static in the race, so its coupling is grounded\ncc_race_b4_1 race_b4_1 0 3e-16" in text
    assert "xstage2 stage2_a stage2_b c2 cn2 stage2_y_a stage2_y_b vdd vss osm_pufsw_2" in text
    assert "xcap_b cap_b_q cap_b_qn vss cap_b_d rst vdd vss sg13g2_dfrbp_1" in text
    assert "vc1 c1 0 1.2\nvcn1 cn1 0 0\n" in text and "vc0 c0 0 0\nvcn0 cn0 0 1.2\n" in text


def test_ideal_deck():
    text, probes = deck(skewed(), variant="ideal")
    assert probes == ["v(clk)", "v(race_a4)", "v(race_b4)"]
    assert not re.search(r"^(r|c|cc)_", text, re.M)
    assert "xstage0 race0 race0 c0 cn0 race_a1 race_b1 vdd vss osm_pufsw_2" in text
    assert "xlaunch_ff race0 launch_ff_qn clk vdd rst vdd vss sg13g2_dfrbp_1" in text


@pytest.mark.parametrize("challenge", ["010", "01010", "0121"])
def test_bad_challenge(challenge):
    with pytest.raises(race.BenchError, match="challenge"):
        deck(skewed(), challenge)


def test_coupling_values_just_inside():
    deck(skewed("4 *9:1 *8:1 0.0002", "4 *9:1 *8:1 0.0002000001"))


def test_coupling_values_just_past():
    with pytest.raises(race.BenchError, match="in the other"):
        deck(skewed("4 *9:1 *8:1 0.0002", "4 *9:1 *8:1 0.0002000004"))


def test_coupling_to_a_missing_race_node():
    with pytest.raises(race.BenchError, match="race_a4:7"):
        deck(skewed("4 *9:1 *8:1 0.0002", "4 *9:1 *8:7 0.0002"))


# ARRIVALS
def arrivals(name):
    probes = ["v(clk)", "v(cap_a_d)", "v(cap_b_d)"]
    return race.arrivals((CASES / f"waves_{name}.txt").read_text(), probes, 1.2, name)


def test_arrivals_in_both_orders():
    # the clock crosses 0.6 V at 300 ps, one rail at 500 ps and the other at 600 ps
    assert arrivals("a_first") == pytest.approx((200e-12, 300e-12), rel=1e-6)
    assert arrivals("b_first") == pytest.approx((300e-12, 200e-12), rel=1e-6)


def test_capture_pin_low_just_inside():
    # rail A stands at 0.119 V and ramps to 1.2 V from 490 to 510 ps
    expected = 490e-12 + 20e-12 * (0.6 - 0.119) / (1.2 - 0.119) - 300e-12
    assert arrivals("a_high_just_inside")[0] == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("name, message", [
    ("a_high_just_past", "not low"),
    ("b_never_rises", "never rises"),
    ("no_clock", "clock never rises"),
    ("garbled", "not numeric"),
])
def test_arrivals_refused(name, message):
    with pytest.raises(race.BenchError, match=message):
        arrivals(name)


# HAND CALCULATION
def test_arc_with_a_when_only_is_refused():
    cell = libread.cell(ROOT / "lib" / "osmira_typ_1p20V_25C.lib", "osm_pufsw_2")
    race.arc(cell, "Y_A", "B")
    with pytest.raises(race.BenchError, match="0 arcs"):
        race.arc(cell, "Y_A", "C")


def test_hand_follows_the_heavy_net():
    nets = race.check_pins(skewed())
    lib = ROOT / "lib" / "osmira_typ_1p20V_25C.lib"
    ideal = race.hand(nets, TYP, "0000", "ideal", lib, KIT_TYP)
    assert ideal[0] == ideal[1]
    straight = race.hand(nets, TYP, "0000", "routed", lib, KIT_TYP)
    crossed = race.hand(nets, TYP, "1111", "routed", lib, KIT_TYP)
    assert straight[0] < straight[1] and crossed[0] > crossed[1]


def test_row_in_picoseconds():
    line = race.row(TYP, "0101", (500e-12, 510e-12), (505e-12, 504e-12), (498e-12, 509e-12), (503e-12, 503e-12))
    assert line["routed"] == pytest.approx(-10) and line["ideal"] == pytest.approx(1)
    assert line["adds"] == pytest.approx(-11) and line["hand_adds"] == pytest.approx(-11)
    assert line["t_b"] == pytest.approx(510) and line["first"] == "A"


# COMMAND
@pytest.mark.parametrize("arguments, message", [
    (["--spef", "tests/cases/routed_race/none.spef.txt"], "none.spef.txt"),
    (["--corner", "nokit"], "no corner"),
    (["--netlist", "build/none.spice"], "no netlist"),
])
def test_command_stops(arguments, message, capsys):
    if "--netlist" not in arguments:
        arguments = [*arguments, "--netlist", str(SCHEMATIC)]
    assert race.main(arguments) == 2
    out, err = capsys.readouterr()
    assert message in err and out == ""


def test_command_stops_on_a_missing_race_net(tmp_path, capsys):
    text = re.sub(r"\*D_NET \*7 .*?\*END\n", "", SKEWED.read_text(), flags=re.S)
    (tmp_path / "cut.spef").write_text(text)
    assert race.main(["--spef", str(tmp_path / "cut.spef"), "--netlist", str(SCHEMATIC)]) == 2
    out, err = capsys.readouterr()
    assert "race_b3" in err and out == ""


def test_command_needs_the_kit(monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT")
    assert race.main(["--spef", str(SKEWED), "--netlist", str(SCHEMATIC)]) == 2
    assert "PDK_ROOT" in capsys.readouterr().err


# SIMULATION
def test_hand_holds_the_simulation(netlist):
    # race_b1 is 3 fF heavier and race_a3 460 ohm longer: the straight race
    # takes both onto their own rails and the crossed race swaps them, so a
    # swapped sign or a doubled figure shows.
    rows, parasitics = race.measure(SKEWED, [TYP], netlist, os.environ["PDK_ROOT"], ("0000", "1111"))
    assert parasitics.date == '"skewed case"'
    straight, crossed = rows
    assert straight["adds"] < -10 and straight["first"] == "A"
    assert crossed["adds"] > 10 and crossed["first"] == "B"
    for row in rows:
        assert abs(row["ideal"]) < 0.01
        assert row["hand_adds"] == pytest.approx(row["adds"], rel=0.1)
        assert row["hand_t_a"] == pytest.approx(row["t_a"], rel=0.05)
        assert row["hand_t_b"] == pytest.approx(row["t_b"], rel=0.05)


def test_failed_run_stops(tmp_path):
    parasitics = skewed()
    nets = race.check_pins(parasitics)
    with pytest.raises(race.BenchError, match="ngspice"):
        race.simulate(nets, parasitics, TYP, "0000", "ideal", CASES / "broken_cell.spice", KIT_NETLIST, tmp_path)
