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
ARBITER = ROOT / "cells" / "osm_arb_2.spice"
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
KIT_NETLIST = KIT / "spice" / "sg13g2_stdcell.spice"
KIT_TYP = KIT / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
TYP = CORNERS["typ"]
PROBES = ["v(clk)", "v(arb_a)", "v(arb_b)", "v(arb_q)", "v(arb_qb)"]
RACE_NETS = ["race0", "race_a1", "race_b1", "race_a2", "race_b2", "race_a3", "race_b3", "race_a4", "race_b4"]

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


def test_earlier_rail_raises_its_own_output():
    assert race.expected("A") == "Q"
    assert race.expected("B") == "QB"
    assert race.expected("tie") == "either"


# CONNECTIVITY
def test_routed_demo_pins():
    parasitics = spef.read(ROUTED)
    nets = race.check_pins(parasitics)
    assert list(nets) == [*RACE_NETS, "chain_q", "chain_qb"]
    owners = {name: {pin.name: pin.cell for pin in net.pins} for name, net in nets.items()}
    assert owners["race_b4"] == {"stage3:Y_B": "osm_pufsw_2", "arb:B": "osm_arb_2"}
    assert owners["chain_qb"] == {"arb:QB": "osm_arb_2", "cap_qb:D": "sg13g2_dfrbp_1"}


def test_case_pins():
    assert list(race.check_pins(skewed())) == [*RACE_NETS, "chain_q", "chain_qb"]


@pytest.mark.parametrize("index, name", [(7, "race_b3"), (21, "chain_qb")])
def test_missing_net(index, name):
    with pytest.raises(race.BenchError, match=name):
        race.check_pins(without_net(index))


@pytest.mark.parametrize("old, new, name", [
    ("*I *15:B I *D osm_pufsw_2\n", "", "race_b3"),                                # missing receiver
    ("*I *15:B I", "*I *15:B O", "race_b3"),                                       # wrong direction
    ("*I *15:B I *D osm_pufsw_2\n", "*I *15:B I\n*I *16:RESET_B I\n", "race_b3"),  # extra pin
    ("*I *16:B I *D osm_arb_2\n", "", "race_b4"),                                  # no arbiter
    ("*I *16:A I *D osm_arb_2", "*I *16:B I *D osm_arb_2", "race_a4"),             # arbiter inputs joined
    ("*I *16:A I *D osm_arb_2", "*I *17:D I *D sg13g2_dfrbp_1", "race_a4"),        # the old capture flop
    ("*I *17:D I *D sg13g2_dfrbp_1\n", "", "chain_q"),                             # no capture flop
    ("*I *16:Q O", "*I *16:QB O", "chain_q"),                                      # outputs exchanged
])
def test_net_pins_differ(old, new, name):
    with pytest.raises(race.BenchError, match=name):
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
    caps = race.node_caps(skewed().net("race_b4"), {"arb:B": 1.4e-15})
    assert caps["race_b4:1"] == pytest.approx((0.2 + 0.2 + 0.3) * 1e-15, rel=1e-6)
    assert caps["arb:B"] == pytest.approx(1.5e-15, rel=1e-6)


# DECKS
def deck(parasitics, challenge="0101", variant="routed", arbiter=ARBITER):
    nets = race.check_pins(parasitics)
    return race.deck(nets, parasitics, TYP, challenge, variant, SCHEMATIC, arbiter, KIT_NETLIST)


def test_routed_deck():
    text, probes = deck(skewed())
    assert "set num_threads=1" in text
    assert probes == PROBES
    assert len(re.findall(r"^r_", text, re.M)) == 23
    assert re.findall(r"^cc_\S+ race_a4_1 race_b4_1 2e-16$", text, re.M) == ["cc_race_a4_0 race_a4_1 race_b4_1 2e-16"]
    assert not re.search(r"^cc_\S+ race_b4_1 race_a4_1", text, re.M)
    assert "* c3 is static in the race, so its coupling is grounded\ncc_race_b4_1 race_b4_1 0 3e-16" in text
    assert re.findall(r"^cc_\S+ chain_q\S*_1 chain_q\S*_1 2e-16$", text, re.M) == [
        "cc_chain_q_0 chain_q_1 chain_qb_1 2e-16"]
    assert f".include {ARBITER}\n" in text
    assert "xstage2 stage2_a stage2_b c2 cn2 stage2_y_a stage2_y_b vdd vss osm_pufsw_2" in text
    assert "xarb arb_a arb_b arb_q arb_qb vdd vss osm_arb_2" in text
    assert "xcap_qb cap_qb_q cap_qb_qn vss cap_qb_d rst vdd vss sg13g2_dfrbp_1" in text
    assert "r_chain_qb_1 chain_qb_1 cap_qb_d 30" in text
    assert "vc1 c1 0 1.2\nvcn1 cn1 0 0\n" in text and "vc0 c0 0 0\nvcn0 cn0 0 1.2\n" in text


def test_ideal_deck():
    text, probes = deck(skewed(), variant="ideal")
    assert probes == ["v(clk)", "v(race_a4)", "v(race_b4)", "v(chain_q)", "v(chain_qb)"]
    assert not re.search(r"^(r|c|cc)_", text, re.M)
    assert "xstage0 race0 race0 c0 cn0 race_a1 race_b1 vdd vss osm_pufsw_2" in text
    assert "xlaunch_ff race0 launch_ff_qn clk vdd rst vdd vss sg13g2_dfrbp_1" in text
    assert "xarb race_a4 race_b4 chain_q chain_qb vdd vss osm_arb_2" in text
    assert "xcap_q cap_q_q cap_q_qn vss chain_q rst vdd vss sg13g2_dfrbp_1" in text


def test_arbiter_port_order_from_its_subckt(tmp_path):
    shuffled = tmp_path / "osm_arb_2.spice"
    shuffled.write_text(".subckt osm_arb_2 QB VSS B Q VDD A\nr1 A Q 1k\n.ends\n")
    text, _ = deck(skewed(), arbiter=shuffled)
    assert "xarb arb_qb vss arb_b arb_q vdd arb_a osm_arb_2" in text


@pytest.mark.parametrize("header", [
    ".subckt osm_arb_2 A B Q VDD VSS",              # no QB
    ".subckt osm_arb_2 A B Q QN VDD VSS",           # QB named otherwise
    ".subckt osm_arb_2 A B Q QB EN VDD VSS",        # a port the deck does not drive
    ".subckt osm_arb_2 A B Q QB QB VDD VSS",        # a port twice
])
def test_arbiter_with_wrong_ports(tmp_path, header):
    wrong = tmp_path / "osm_arb_2.spice"
    wrong.write_text(f"{header}\nr1 A Q 1k\n.ends\n")
    with pytest.raises(race.BenchError, match="osm_arb_2 has ports"):
        deck(skewed(), arbiter=wrong)


def test_arbiter_subckt_missing():
    with pytest.raises(race.BenchError, match="osm_arb_2: 0 .subckt"):
        deck(skewed(), arbiter=CASES / "broken_cell.spice")


def test_arbiter_file_missing(tmp_path):
    with pytest.raises(race.BenchError, match="none.spice"):
        deck(skewed(), arbiter=tmp_path / "none.spice")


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
def waves(name):
    return race.waves((CASES / f"waves_{name}.txt").read_text(), PROBES, name)


def arrivals(name):
    return race.arrivals(waves(name), PROBES, 1.2, name)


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


def test_waves_without_the_arbiter_outputs():
    text = (CASES / "waves_a_first.txt").read_text()
    with pytest.raises(race.BenchError, match="columns"):
        race.waves(text, PROBES[:3], "three columns")


# DECISION
def ends(q, qb):
    """waves_a_first with Q and QB set to q and qb volts on its last sample."""
    lines = (CASES / "waves_a_first.txt").read_text().splitlines()
    lines[-1] = " ".join([*lines[-1].split()[:4], str(q), str(qb)])
    return race.waves("\n".join(lines), PROBES, "ends")


def test_decision_in_both_orders():
    assert race.decision(waves("a_first"), PROBES, 1.2) == "Q"
    assert race.decision(waves("b_first"), PROBES, 1.2) == "QB"


@pytest.mark.parametrize("q, qb, side", [
    (1.081, 0, "Q"),             # Q just inside 10% of the rail
    (1.079, 0, "undecided"),     # Q just past
    (0, 1.081, "QB"),
    (0, 1.079, "undecided"),
    (1.2, 0.119, "Q"),           # QB just inside 10% of ground
    (1.2, 0.121, "undecided"),   # QB just past
    (0.119, 1.2, "QB"),
    (0.121, 1.2, "undecided"),
    (1.2, 1.2, "undecided"),     # both high
    (0, 0, "undecided"),         # both low
    (0.6, 0.6, "undecided"),     # still resolving
])
def test_decision_at_the_end(q, qb, side):
    assert race.decision(ends(q, qb), PROBES, 1.2) == side


def test_decision_reads_the_last_sample_only():
    # Q stands high from 510 ps in waves_a_first, so only the last sample
    # decides here
    assert race.decision(ends(0, 1.2), PROBES, 1.2) == "QB"


@pytest.mark.parametrize("first, decision, note", [
    ("A", "Q", None),
    ("B", "QB", None),
    ("tie", "QB", None),
    ("A", "QB", "typ 0101: rail A is first but the routed arbiter raised QB"),
    ("B", "Q", "typ 0101: rail B is first but the routed arbiter raised Q"),
    ("A", "undecided", "typ 0101: the routed arbiter is undecided at the end of the run"),
    ("tie", "undecided", "typ 0101: the routed arbiter is undecided at the end of the run"),
])
def test_stray_decisions_noted(first, decision, note):
    assert race.stray({"corner": "typ", "challenge": "0101", "first": first, "decision": decision}) == note


# HAND CALCULATION
@pytest.mark.parametrize("library, arb_a, arb_b", [
    ("osmira_typ_1p20V_25C", 0.00584616e-12, 0.00584395e-12),
    ("osmira_slow_1p08V_125C", 0.00566497e-12, 0.00566276e-12),
])
def test_arbiter_inputs_load_the_last_nets(library, arb_a, arb_b):
    caps = race.receiver_caps(ROOT / "lib" / f"{library}.lib")
    stage = libread.cell(ROOT / "lib" / f"{library}.lib", "osm_pufsw_2")
    assert caps["arb:A"] == pytest.approx(arb_a, rel=1e-9)
    assert caps["arb:B"] == pytest.approx(arb_b, rel=1e-9)
    assert caps["stage3:B"] == libread.rise_capacitance(stage, "B")
    assert len(caps) == 2 * race.STAGES + 2


def test_arc_with_a_when_only_is_refused():
    cell = libread.cell(ROOT / "lib" / "osmira_typ_1p20V_25C.lib", "osm_pufsw_2")
    race.arc(cell, "Y_A", "B")
    with pytest.raises(race.BenchError, match="0 arcs"):
        race.arc(cell, "Y_A", "C")


def test_hand_follows_the_heavy_net():
    nets = race.check_pins(skewed())
    lib = ROOT / "lib" / "osmira_typ_1p20V_25C.lib"
    ideal = race.hand(nets, TYP, "0000", "ideal", lib, KIT_TYP)
    # the arbiter's B input is 2.2 aF lighter than A in the Liberty
    assert 0 < ideal[0] - ideal[1] < 0.02e-12
    straight = race.hand(nets, TYP, "0000", "routed", lib, KIT_TYP)
    crossed = race.hand(nets, TYP, "1111", "routed", lib, KIT_TYP)
    assert straight[0] < straight[1] and crossed[0] > crossed[1]


def test_row_in_picoseconds():
    line = race.row(TYP, "0101", (500e-12, 510e-12, "Q"), (505e-12, 504e-12, "undecided"), (498e-12, 509e-12),
                    (503e-12, 503e-12))
    assert line["routed"] == pytest.approx(-10) and line["ideal"] == pytest.approx(1)
    assert line["adds"] == pytest.approx(-11) and line["hand_adds"] == pytest.approx(-11)
    assert line["t_b"] == pytest.approx(510) and line["first"] == "A"
    assert line["decision"] == "Q" and line["ideal_decision"] == "undecided"


# COMMAND
def cells(arguments):
    """arguments with the schematics as netlists unless they name their own."""
    for option, path in (("--netlist", SCHEMATIC), ("--arbiter", ARBITER)):
        if option not in arguments:
            arguments = [*arguments, option, str(path)]
    return arguments


@pytest.mark.parametrize("arguments, message", [
    (["--spef", "tests/cases/routed_race/none.spef.txt"], "none.spef.txt"),
    (["--corner", "nokit"], "no corner"),
    (["--netlist", "build/none.spice"], "no netlist build/none.spice"),
    (["--arbiter", "build/none.spice"], "no netlist build/none.spice; run signoff extract signoff/osmira.toml "
                                        "osm_arb_2"),
])
def test_command_stops(arguments, message, capsys):
    assert race.main(cells(arguments)) == 2
    out, err = capsys.readouterr()
    assert message in err and out == ""


def test_command_stops_on_a_missing_race_net(tmp_path, capsys):
    text = re.sub(r"\*D_NET \*7 .*?\*END\n", "", SKEWED.read_text(), flags=re.S)
    (tmp_path / "cut.spef").write_text(text)
    assert race.main(cells(["--spef", str(tmp_path / "cut.spef")])) == 2
    out, err = capsys.readouterr()
    assert "race_b3" in err and out == ""


def test_command_stops_on_an_arbiter_without_its_subckt(capsys):
    arguments = ["--spef", str(SKEWED), "--corner", "typ", "--arbiter", str(CASES / "broken_cell.spice")]
    assert race.main(cells(arguments)) == 2
    out, err = capsys.readouterr()
    assert "osm_arb_2: 0 .subckt" in err and out == ""


def test_command_needs_the_kit(monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT")
    assert race.main(["--spef", str(SKEWED), "--netlist", str(SCHEMATIC)]) == 2
    assert "PDK_ROOT" in capsys.readouterr().err


# SIMULATION
@pytest.fixture(scope="module")
def simulated(netlist, arbiter):
    # race_b1 is 3 fF heavier and race_a3 460 ohm longer: the straight race
    # takes both onto their own rails and the crossed race swaps them, so a
    # swapped sign or a doubled figure shows.
    return race.measure(SKEWED, [TYP], netlist, os.environ["PDK_ROOT"], ("0000", "1111"), arbiter)


def test_hand_holds_the_simulation(simulated):
    rows, parasitics = simulated
    assert parasitics.date == '"skewed case"'
    straight, crossed = rows
    assert straight["adds"] < -10 and straight["first"] == "A" and straight["decision"] == "Q"
    assert crossed["adds"] > 10 and crossed["first"] == "B" and crossed["decision"] == "QB"
    for row in rows:
        assert abs(row["ideal"]) < 0.01
        # a halved or doubled wire term, or a swapped rail, falls outside 20%
        assert row["hand_adds"] == pytest.approx(row["adds"], rel=0.2)
        assert row["hand_t_a"] == pytest.approx(row["t_a"], rel=0.05)
        assert row["hand_t_b"] == pytest.approx(row["t_b"], rel=0.05)


@pytest.mark.xfail(strict=True, reason="with osm_arb_2 as the load the walk gives -14.09 ps against -15.99 ps of "
                                       "routing on the straight race (11.9%); with the flops' D pins it was 9.9%")
def test_hand_adds_within_ten_percent(simulated):
    for row in simulated[0]:
        assert row["hand_adds"] == pytest.approx(row["adds"], rel=0.1)


def test_failed_run_stops(tmp_path):
    parasitics = skewed()
    nets = race.check_pins(parasitics)
    with pytest.raises(race.BenchError, match="ngspice"):
        race.simulate(nets, parasitics, TYP, "0000", "ideal", CASES / "broken_cell.spice", ARBITER, KIT_NETLIST,
                      tmp_path)


# RUN FOLDER
def test_decks_include_copies_in_the_run_folder(tmp_path, monkeypatch):
    stage, arbiter = tmp_path / "stage.spice", tmp_path / "arbiter.spice"
    stage.write_text(SCHEMATIC.read_text())
    arbiter.write_text(ARBITER.read_text())
    seen = []

    def simulate(nets, parasitics, corner, challenge, variant, netlist, arbiter_copy, kit_netlist, folder):
        seen.append((Path(netlist), Path(arbiter_copy), Path(netlist).read_text(), Path(folder)))
        stage.write_text("* an extraction that lands mid-run\n")
        return 500e-12, 510e-12, "Q"

    monkeypatch.setattr(race, "simulate", simulate)
    rows, _ = race.measure(SKEWED, [TYP], stage, os.environ["PDK_ROOT"], ("0000", "1111"), arbiter)
    assert len(rows) == 2 and len(seen) == 4
    for netlist, arbiter_copy, text, folder in seen:
        assert netlist == folder / "osm_pufsw_2.spice" and arbiter_copy == folder / "osm_arb_2.spice"
        assert text == SCHEMATIC.read_text()


def test_netlist_gone_before_the_copy(tmp_path, monkeypatch):
    def gone(source, target):
        raise FileNotFoundError(2, "No such file or directory", str(source))

    monkeypatch.setattr(race.shutil, "copy", gone)
    with pytest.raises(race.BenchError, match="No such file"):
        race.measure(SKEWED, [TYP], SCHEMATIC, os.environ["PDK_ROOT"], ("0000",), ARBITER)
