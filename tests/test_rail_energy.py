import importlib.util
import math
import os
from pathlib import Path

import pytest

from osmira import datasheet, ROOT, libread
from osmira.char import CORNERS

CASES = ROOT / "tests" / "cases" / "rail_energy"
TYP = CORNERS["typ"]
KIT_ROOT = os.environ.get("PDK_ROOT", "/nonexistent")
OPERATING = {"idle_current": 1e-9, "held_current": 2e-4, "held_a": 1.2, "held_b": 1.2}
MUX_PORTS = {"sg13g2_mux2_1": ["X", "A0", "A1", "S", "VDD", "VSS"]}

spec = importlib.util.spec_from_file_location("rail_energy", ROOT / "benches" / "rail_energy.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def near(expected, rel=1e-6):
    # no absolute floor: the figures are in s, J and A, far below pytest's default of 1e-12
    return pytest.approx(expected, rel=rel, abs=0)


def case(change=None):
    """one_stage.txt, with change(rows) applied to its rows of numbers."""
    lines = (CASES / "one_stage.txt").read_text().splitlines()
    rows = [[float(word) for word in line.split()] for line in lines[1:]]
    if change:
        change(rows)
    return "\n".join([lines[0]] + [" ".join(f"{value:.8e}" for value in row) for row in rows]) + "\n"


def one_stage(text=None, operating=None, challenge=0):
    text = case() if text is None else text
    return bench.figures(text, dict(OPERATING, **(operating or {})), TYP, challenge, 1, "case")


# WAVEFORM CASE
def test_figures_of_the_case():
    found = one_stage()
    # a0 crosses 0.6 V half way up its 100 to 131 ps ramp; a1 at 160 ps, b1 at 220 ps
    assert found["launch"] == near(115.5e-12)
    assert found["arrivals"] == {(1, "a"): near(160e-12), (1, "b"): near(220e-12)}
    assert found["stage_delay"] == near((44.5e-12 + 104.5e-12) / 2)
    assert found["chain_delay"] == near(104.5e-12)
    assert found["last_rail"] == "b"

    # b1 last leaves the 24 mV band at 280 ps (1.1 V), back inside at 1.176 V
    settle = 280e-12 + 20e-12 * 0.076 / 0.1
    assert found["settle"] == near(settle)
    assert found["settle_rail"] == "b"
    end = settle + 20e-12
    assert found["end"] == near(end)
    assert found["holding"] == near((end - 160e-12) + (end - 220e-12))


def test_energy_of_the_case():
    found = one_stage()
    end = 295.2e-12 + 20e-12
    charge = (1e-9 * 31e-12 + (1e-9 + 3e-4) / 2 * 29e-12 + (3e-4 + 2e-4) / 2 * 40e-12
              + 2e-4 * (end - 200e-12))
    assert found["energy"] == near(1.2 * charge, rel=1e-6)
    assert found["tail_held"] == near(2e-4)
    assert found["quiet_idle"] == near(1e-9)
    assert found["held"] == 2e-4
    assert found["idle"] == 1e-9


def test_rails_swapped_in_the_case():
    def swap(rows):
        for row in rows:
            row[2], row[3] = row[3], row[2]

    found = one_stage(case(swap))
    assert found["last_rail"] == "a"
    assert found["settle_rail"] == "a"
    assert found["chain_delay"] == near(104.5e-12)
    assert found["energy"] == near(one_stage()["energy"])


def test_crossed_stage_measures_from_the_other_rail():
    arrivals = {(1, "a"): 10.0, (1, "b"): 30.0, (2, "a"): 100.0, (2, "b"): 60.0}
    assert bench.stage_delays(arrivals, 0.0, 2, 0) == {(1, "a"): 10.0, (1, "b"): 30.0, (2, "a"): 90.0,
                                                       (2, "b"): 30.0}
    assert bench.stage_delays(arrivals, 0.0, 2, 1) == {(1, "a"): 10.0, (1, "b"): 30.0, (2, "a"): 70.0,
                                                       (2, "b"): 50.0}


def test_mean_stage_delay_leaves_the_ends_out():
    delays = {(stage, rail): 1.0 for stage in range(1, 9) for rail in "ab"}
    delays[(1, "a")], delays[(8, "b")], delays[(4, "a")] = 50.0, 70.0, 13.0
    assert bench.mean_stage_delay(delays, 8) == (near((11 * 1.0 + 13.0) / 12), "2 to 7")
    assert bench.mean_stage_delay(delays, 2) == (near(25.5), "1")


# FAILING RUNS
def never_rises(rows):
    for row in rows:
        row[3] = 0.0


def glitch(rows):
    rows[6][3] = 0.2


def high_at_launch(rows):
    rows[0][2] = rows[1][2] = 0.1


def sags(rows):
    rows[-1][2] = rows[-2][2] = 1.1


def idle_reversed(rows):
    for row in rows[:3]:
        row[4] = 1e-9


@pytest.mark.parametrize("change, message", [
    (never_rises, "v.b1. never rises"),
    (glitch, "v.b1. crosses 50% 3 times"),
    (high_at_launch, "v.a1. is not low"),
    (sags, "v.a1. holds at"),
    (lambda rows: rows.__delitem__(slice(8, None)), "too short"),
    (lambda rows: rows[-1].__setitem__(0, 5e-10), "too near the end"),
    (idle_reversed, "quiet_idle"),
])
def test_case_that_must_fail(change, message):
    with pytest.raises(bench.BenchError, match=message):
        one_stage(case(change))


@pytest.mark.parametrize("text", [
    "",
    case().replace("1.10000000e+00", "1.1O", 1),
    case().replace("-3.00000000e-04\n", "\n", 1),
    case().replace("v(b1)", "v(b2)", 1),
    case().replace("-2.00000000e-04", "nan", 1),
])
def test_garbled_waves(text):
    with pytest.raises(bench.BenchError):
        one_stage(text)


@pytest.mark.parametrize("operating, message", [
    ({"held_b": 0.6}, "held operating point has b1"),
    ({"held_a": 1.17}, "held operating point has a1"),
    ({"held_current": -2e-4}, "held -0.0002"),
    ({"idle_current": 0.0}, "idle 0"),
])
def test_operating_point_that_must_fail(operating, message):
    with pytest.raises(bench.BenchError, match=message):
        one_stage(operating=operating)


def test_missing_output_file(tmp_path, monkeypatch):
    printed = "".join(f"{name} = {value}\n" for name, value in OPERATING.items())
    monkeypatch.setattr(bench.spice, "run", lambda deck, name, folder=None: printed)
    netlists = {"osm_pufsw_2": ".subckt osm_pufsw_2 A B C C_N Y_A Y_B VDD VSS\n.ends\n"}
    with pytest.raises(bench.BenchError, match="No such file"):
        bench.simulate(bench.CHAINS["pufsw"], TYP, 0, 1, netlists, {"osm_pufsw_2": "x.spice"}, tmp_path)


def test_missing_operating_figure(tmp_path, monkeypatch):
    def run(deck, name, folder=None):
        (Path(folder) / f"{name}.txt").write_text(case())
        return "idle_current = 1e-9\nheld_a = 1.2\nheld_b = 1.2\n"

    monkeypatch.setattr(bench.spice, "run", run)
    netlists = {"osm_pufsw_2": ".subckt osm_pufsw_2 A B C C_N Y_A Y_B VDD VSS\n.ends\n"}
    with pytest.raises(bench.BenchError, match="held_current not printed"):
        bench.simulate(bench.CHAINS["pufsw"], TYP, 0, 1, netlists, {"osm_pufsw_2": "x.spice"}, tmp_path)


def test_missing_netlist(tmp_path):
    (tmp_path / "osm_pufsw_2.spice").write_text(".subckt osm_pufsw_2 A B C C_N Y_A Y_B VDD VSS\n.ends\n")
    with pytest.raises(bench.BenchError, match="sg13g2_mux2_1.spice; run signoff extract"):
        bench.load_netlists(list(bench.CHAINS.values()), tmp_path)


def test_command_reads_the_given_folder(tmp_path, capsys):
    assert bench.main(["--stages", "1", "--corner", "typ", "--extracted", str(tmp_path)]) == 2
    assert f"no netlist {tmp_path / 'osm_pufsw_2.spice'}" in capsys.readouterr().err


def test_wrong_kit():
    path = bench.liberty_paths(TYP, "nokit")["sg13g2_mux2_1"]
    with pytest.raises(libread.LibertyError, match="nokit"):
        libread.cell(path, "sg13g2_mux2_1")


def test_failed_run_exits_non_zero(monkeypatch):
    def fails(*args, **kwargs):
        raise bench.BenchError("energy_pufsw_1_typ_c0: ngspice exited 1")

    monkeypatch.setattr(bench, "measure", fails)
    assert bench.main(["--stages", "1", "--corner", "typ"]) == 2
    assert bench.main(["--corner", "fast"]) == 2
    assert bench.main(["--challenge", "2"]) == 2


# PICKS
def test_latest_in_both_orders():
    assert bench.latest({"a": 2.0, "b": 1.0}) == ("a", 2.0)
    assert bench.latest({"a": 1.0, "b": 2.0}) == ("b", 2.0)
    assert bench.latest({"b": 2.0, "a": 1.0}) == ("b", 2.0)
    assert bench.latest({"a": 1.0, "b": 1.0}) == ("a", 1.0)
    with pytest.raises(bench.BenchError):
        bench.latest({})


def test_settled_from_above_and_below():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    assert bench.settled_at(time, [0.0, 1.0, 1.3, 1.2, 1.2], 1.2, 0.024, 0.5) == near(2 + 0.076 / 0.1)
    assert bench.settled_at(time, [0.0, 0.6, 1.1, 1.2, 1.2], 1.2, 0.024, 0.5) == near(2 + 0.076 / 0.1)
    assert bench.settled_at(time, [1.2] * 5, 1.2, 0.024, 0.5) == 0.5
    with pytest.raises(bench.BenchError, match="off its final"):
        bench.settled_at(time, [0.0, 1.2, 1.2, 1.2, 1.0], 1.2, 0.024, 0.5)


# DECK
def test_mux_stage_wiring():
    chain = bench.CHAINS["mux"]
    assert bench.stage_lines(chain, MUX_PORTS, 0, "vdd") == ["x0_0 a1 a0 b0 c vdd vss sg13g2_mux2_1",
                                                            "x0_1 b1 b0 a0 c vdd vss sg13g2_mux2_1"]
    assert bench.stage_lines(chain, MUX_PORTS, 3, "vload", load=True)[1] == \
        "xload_1 load_b1 b3 a3 c vload vss sg13g2_mux2_1"
    assert chain.receivers("a") == [("sg13g2_mux2_1", "A0"), ("sg13g2_mux2_1", "A1")]
    assert chain.driver("yb") == ("sg13g2_mux2_1", "X")


def test_ports_that_do_not_match():
    with pytest.raises(bench.BenchError, match="ports"):
        bench.stage_lines(bench.CHAINS["mux"], {"sg13g2_mux2_1": ["X", "A", "B", "S", "VDD", "VSS"]}, 0, "vdd")


def test_deck_of_two_stages():
    netlists = {"osm_pufsw_2": ".subckt osm_pufsw_2 Y_A Y_B A B C C_N VDD VSS\n.ends\n"}
    text = bench.deck(bench.CHAINS["pufsw"], TYP, 1, 2, netlists, ["x.spice"])
    assert "set num_threads=1" in text
    assert "\nx1_0 a2 b2 a1 b1 c cn vdd vss osm_pufsw_2\n" in text
    assert "\nxload_0 load_a0 load_b0 a2 b2 c cn vload vss osm_pufsw_2\n" in text
    assert "\nvc c 0 1.2\n" in text and "\nvcn cn 0 0.0\n" in text
    assert "v(a0) v(a1) v(b1) v(a2) v(b2) i(vvdd)" in text


# HAND CALCULATION
def test_hand_terms():
    held, charge = bench.hand({"held": 2e-4, "holding": 250.4e-12}, {"a": 5e-15, "b": 6e-15}, TYP, 1)
    assert held == near(1.2 * 1e-4 * 250.4e-12)
    assert charge == near(11e-15 * 1.44)
    held, charge = bench.hand({"held": 8e-4, "holding": 1e-9}, {"a": 5e-15, "b": 6e-15}, TYP, 4)
    assert held == near(1.2 * 1e-4 * 1e-9)
    assert charge == near(4 * 11e-15 * 1.44)


def test_port_wiring():
    text = ("* top\n.subckt other Y_A\nC9 Y_A 0 1f\n.ends\n"
            ".subckt osm_pufsw_2 A Y_A\nX0 Y_A A VSS VSS sg13_lv_nmos w=1u l=0.13u\nCw0 A Y_A 3.0e-17\n"
            "Cw1 Y_A\n+ VDD 2f\nCw2 A VSS 5f\nc3 n_a Y_A 0.5p\n.ends\n")
    assert bench.port_wiring(text, "osm_pufsw_2", "Y_A") == near(0.03e-15 + 2e-15 + 500e-15)
    assert bench.port_wiring(text, "osm_pufsw_2", "A") == near(0.03e-15 + 5e-15)
    with pytest.raises(bench.BenchError, match="no port"):
        bench.port_wiring(text, "osm_pufsw_2", "Y_B")
    with pytest.raises(bench.BenchError, match="not a SPICE number"):
        bench.port_wiring(text.replace("2f", "2x"), "osm_pufsw_2", "Y_A")


# SIMULATION
@pytest.fixture(scope="module")
def small(netlist, extract):
    rows = bench.measure(1, [TYP], [0], KIT_ROOT, extracted=extract("sg13g2_mux2_1").parent)
    return {row["chain"].name: row for row in rows}


def test_small_deck_figures(small):
    for row in small.values():
        for name in ("stage_delay", "chain_delay", "window", "energy", "held", "idle", "hand"):
            assert math.isfinite(row[name]) and row[name] > 0, (row["chain"].name, name)
        assert row["stage_delay"] == row["chain_delay"]


RATIOED = pytest.mark.xfail(strict=True, reason="written for the ratioed rail, whose held current made most of the "
                             "launch energy; osm_pufsw_2 is static since the rail study and holds leakage only")


@RATIOED
def test_small_deck_energy_against_the_hand(small):
    row = small["pufsw"]
    assert row["hand"] == near(row["energy"], rel=0.1)
    assert row["hand_charge"] == near(row["energy"] - row["hand_held"], rel=0.15)
    assert row["hand_held"] > row["hand_charge"] / 2
    # the mux's C V^2 leaves out its short-circuit current and stack nodes
    mux = small["mux"]
    assert 1.0 < mux["energy"] / mux["hand"] < 2.0


@RATIOED
def test_small_deck_currents_against_the_transient(small):
    row = small["pufsw"]
    assert row["held"] == near(row["tail_held"], rel=0.03)
    assert row["held"] == near(200e-6, rel=0.3)
    for row in small.values():
        assert row["idle"] == near(row["quiet_idle"], rel=0.03)


def test_small_deck_static_energy_against_the_hand(small):
    # a static stage holds nothing, so the hand sum is its outputs' C V^2, which
    # leaves out short-circuit current and inner nodes, as for the kit mux
    for row in small.values():
        assert row["hand_held"] < 1e-3 * row["energy"]
        assert 1.0 < row["energy"] / row["hand"] < 2.0


def test_small_deck_currents_against_liberty(small):
    # idle against the characterised leakage of every input low; the held figure
    # also carries the load stage's gate leakage, so it is only held to leakage level
    cell = datasheet._cell(ROOT / "lib" / "osmira_typ_1p20V_25C.lib", "osm_pufsw_2")
    idle = datasheet.leakage_states(cell)["!A&!B&!C"] * 1e-12 / 1.2
    row = small["pufsw"]
    assert row["idle"] == near(idle, rel=0.03)
    assert row["idle"] == near(row["quiet_idle"], rel=0.03)
    assert row["held"] < 1e-9


def liberty_rise(library, cell, related, output, loads):
    """cell_rise of the arc with no when, at the ramp's slew and the Liberty caps of the pins loads."""
    group = libread.cell(library, cell)
    arcs = [timing for timing in group.one("pin", output).all("timing")
            if timing.attributes.get("related_pin") == related and "when" not in timing.attributes]
    assert len(arcs) == 1
    load = sum(libread.rise_capacitance(group, pin) for pin in loads)
    return libread.table(arcs[0].one("cell_rise")).at(bench.RAMP_SLEW_PS * 1e-3, load * 1e12) * 1e-9


def test_small_deck_delay_against_liberty(small):
    libraries = bench.liberty_paths(TYP, KIT_ROOT)
    ours = liberty_rise(libraries["osm_pufsw_2"], "osm_pufsw_2", "A", "Y_A", ["A"])
    assert small["pufsw"]["stage_delay"] == near(ours, rel=0.15)
    theirs = liberty_rise(libraries["sg13g2_mux2_1"], "sg13g2_mux2_1", "A0", "X", ["A0", "A1"])
    assert small["mux"]["stage_delay"] == near(theirs, rel=0.15)
