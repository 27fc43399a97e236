import importlib.util
import re
import threading
import time

import pytest

from osmira import ROOT
from osmira.char import CORNERS

CASES = ROOT / "tests" / "cases" / "puf8_energy"
SLICE = CASES / "switch_slice.spice"
REPORT = ROOT / "reports" / "puf8_energy.txt"
TYP = CORNERS["typ"]
VDD = TYP.vdd
CAPTURE = 1.42e-15

spec = importlib.util.spec_from_file_location("puf8_energy", ROOT / "benches" / "puf8_energy.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

# A fake_ resistor against a 1k switch sets a level of R / (R + 1k) of the
# supply when it sags a high node, and 1k / (R + 1k) when it lifts a low one.
PAST = 8524                        # 0.895 and 0.105 of the supply
INSIDE = 9526                      # 0.905 and 0.095


def near(expected, rel=1e-6):
    # no absolute floor: the figures are in J, C and A, far below pytest's default of 1e-12
    return pytest.approx(expected, rel=rel, abs=0)


def spoiled(folder, *changes):
    """The switch slice with each (old, new) replaced once, written into folder."""
    text = SLICE.read_text()
    for old, new in changes:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    path = folder / "spoiled.spice"
    path.write_text(text)
    return path


def evaluate(path, folder, names=("straight",)):
    rows, _ = bench.measure([TYP], list(names), path, folder)
    return rows


# the inverter's input on VSS, so every switching net is an ideal switch's capacitor
STILL_INVERTER = [("Xinv_p xspare_out y_a3", "Xinv_p xspare_out VSS"),
                  ("Xinv_n xspare_out y_a3", "Xinv_n xspare_out VSS")]

# rail B wins: xarbiter_n_b falls with y_b7 and xarbiter_n_a stands
B_WINS = [("sup_na VDD xarbiter_n_a VSS y_a7", "sup_na VDD xarbiter_n_a VSS VSS"),
          ("sdown_na xarbiter_n_a VSS y_a7 VSS", "sdown_na xarbiter_n_a VSS VSS VSS"),
          ("sup_nb VDD xarbiter_n_b VSS VSS", "sup_nb VDD xarbiter_n_b VSS y_b7"),
          ("sdown_nb xarbiter_n_b VSS VSS VSS", "sdown_nb xarbiter_n_b VSS y_b7 VSS")]


@pytest.fixture(scope="module")
def good(tmp_path_factory):
    folder = tmp_path_factory.mktemp("good")
    row = evaluate(SLICE, folder)[0]
    return row, (folder / "energy_typ_straight.txt").read_text(), (folder / "states_typ_straight.out").read_text()


# SWITCH SLICE
def test_figures_of_the_switch_slice(good):
    row = good[0]
    assert row["winner"] == "Q"
    # L carries only its 3 fF capacitor
    assert row["l_pin"] == near(3e-15, rel=0.01)
    assert row["l_charge"] == near(3e-15 * VDD, rel=0.01)
    assert row["evaluation"] == near(row["launch"] + row["return"])
    # leakage of the kit inverter and of the open switches only
    assert 0 < row["idle"] < 1e-9 and 0 < row["held"] < 1e-9


def test_exact_energy_and_the_hand_figure(tmp_path):
    row = evaluate(spoiled(tmp_path, *STILL_INVERTER), tmp_path)[0]
    # launch: the 16 rails (4 fF each), Q (1 fF) and its capture load rise
    launch = (16 * 4e-15 + 1e-15 + CAPTURE) * VDD ** 2
    # return: xstage0_n_a and xarbiter_n_a (2 fF each) rise, and y_a0's 1 fF to VDD is charged as y_a0 falls
    back = (2e-15 + 2e-15 + 1e-15) * VDD ** 2
    assert row["launch"] == near(launch, rel=1e-3)
    assert row["return"] == near(back, rel=1e-3)
    assert row["hand"] == near(launch + back, rel=1e-6)
    assert row["evaluation"] == near(row["hand"], rel=1e-3)
    assert bench.agrees(row["evaluation"], row["hand"])
    assert not bench.agrees(2 * row["evaluation"], row["hand"])
    assert not bench.agrees(row["evaluation"] / 2, row["hand"])
    assert not bench.agrees(row["evaluation"], 2 * row["hand"])


def test_hand_figure_with_the_kit_inverter(good):
    # the inverter adds short-circuit current that the hand figure leaves out
    row = good[0]
    assert 1.0 < row["ratio"] < 1.05
    assert row["agrees"]


def test_rail_b_wins(tmp_path):
    row = evaluate(spoiled(tmp_path, *B_WINS), tmp_path)[0]
    assert row["winner"] == "QB"
    text = (tmp_path / "states_typ_straight.sp").read_text()
    assert ".ic v(xdut.xarbiter_n_a)=1.2 v(xdut.xarbiter_n_b)=0.0\n" in text


@pytest.mark.parametrize("parameter, value, message", [
    ("fake_sag_rail", PAST, r"v\(xdut.y_b3\) is not within 10% of 1.2 V at the end of the launch"),
    ("fake_lift_rail", PAST, r"v\(xdut.y_b3\) is not within 10% of 0 V at the end of the return"),
    ("fake_sag_q", PAST, "Q is not within 10% of a rail at the end of the launch"),
    ("fake_lift_q", PAST, r"v\(q\) is not within 10% of 0 V at the end of the return"),
    ("fake_lift_qb", PAST, "QB is not within 10% of a rail at the end of the launch"),
    ("fake_sag_rail", INSIDE, None),
    ("fake_lift_rail", INSIDE, None),
    ("fake_sag_q", INSIDE, None),
    ("fake_lift_q", INSIDE, None),
    ("fake_lift_qb", INSIDE, None),
])
def test_settling_limits(tmp_path, parameter, value, message):
    path = spoiled(tmp_path, (f"{parameter}=1e15", f"{parameter}={value}"))
    if message is None:
        assert evaluate(path, tmp_path)[0]["winner"] == "Q"
    else:
        with pytest.raises(bench.BenchError, match=message):
            evaluate(path, tmp_path)


@pytest.mark.parametrize("changes, message", [
    ([("sup_nb VDD xarbiter_n_b VSS VSS", "sup_nb VDD xarbiter_n_b VSS y_b7"),
      ("sdown_nb xarbiter_n_b VSS VSS VSS", "sdown_nb xarbiter_n_b VSS y_b7 VSS")], "both Q and QB high"),
    ([("sup_na VDD xarbiter_n_a VSS y_a7", "sup_na VDD xarbiter_n_a VSS VSS"),
      ("sdown_na xarbiter_n_a VSS y_a7 VSS", "sdown_na xarbiter_n_a VSS VSS VSS")], "both Q and QB low"),
    ([("sup_a5 VDD y_a5 y_a4 VSS", "sup_a5 VDD y_a5 VSS VSS")], r"v\(xdut.y_a5\) is not within 10% of 1.2 V"),
    ([("sdown_b2 y_b2 VSS VSS y_b1", "sdown_b2 y_b2 VSS VSS VDD")], r"v\(xdut.y_b2\) is not low at the launch"),
])
def test_runs_that_must_fail(tmp_path, changes, message):
    with pytest.raises(bench.BenchError, match=message):
        evaluate(spoiled(tmp_path, *changes), tmp_path)


def test_crashed_ngspice(tmp_path):
    path = spoiled(tmp_path, ("sup_a1 VDD y_a1 y_a0 VSS fake_high", "sup_a1 VDD y_a1 y_a0 VSS fake_missing"))
    with pytest.raises(bench.BenchError, match="energy_typ_straight: ngspice exited"):
        evaluate(path, tmp_path)


def test_at_most_two_runs_at_once(tmp_path, monkeypatch):
    running, most, lock = [0], [0], threading.Lock()

    def run(deck, name, folder=None):
        assert "set num_threads=1" in deck
        with lock:
            running[0] += 1
            most[0] = max(most[0], running[0])
        time.sleep(0.05)
        with lock:
            running[0] -= 1
        raise bench.spice.SpiceError(f"{name}: ngspice exited 1")

    monkeypatch.setattr(bench.spice, "run", run)
    with pytest.raises(bench.BenchError, match="exited 1"):
        bench.measure([TYP, CORNERS["slow"]], list(bench.CHALLENGES), SLICE, tmp_path)
    assert most[0] == 2


# NETLIST
def test_ports_in_the_subckt_order():
    ports, capacitors, devices = bench.read_netlist(SLICE.read_text())
    assert ports[:5] == ["VDD", "VSS", "Q", "QB", "L"]
    lines = bench.circuit_lines(TYP, "01010101", SLICE, ports, CAPTURE, "dc 0")
    assert "xdut vdd vss q qb l c0 cn0 c1 cn1 c2 cn2 c3 cn3 c4 cn4 c5 cn5 c6 cn6 c7 cn7 osm_puf8" in lines
    assert "vc1 c1 0 1.2" in lines and "vcn1 cn1 0 0.0" in lines
    assert "vc0 c0 0 0.0" in lines and "vcn0 cn0 0 1.2" in lines
    assert ("xinv_p", "sg13_lv_pmos", "xspare_out", "y_a3", "vdd") in devices
    assert ("y_a0", "vdd", 1e-15) in capacitors


def test_switching_nets_leave_out_the_held_pins():
    _, capacitors, devices = bench.read_netlist(SLICE.read_text())
    nets = bench.switching_nets(capacitors, devices)
    assert "q" in nets and "qb" in nets and "y_b7" in nets and "xspare_out" in nets
    assert not {"l", "vdd", "vss", "c0", "c7_n"} & set(nets)


@pytest.mark.parametrize("old, new, message", [
    (".ends osm_puf8", "", "no .ends"),
    (".subckt osm_puf8", ".subckt other", "0 .subckt definitions"),
    (" Q QB L C0 ", " Q L C0 ", "ports"),
    (" Q QB L C0 ", " Q QB QB L C0 ", "ports"),
    ("Cw_q Q VSS 1f", "Cw_q Q VSS", "has no value"),
    ("Cw_q Q VSS 1f", "Cw_q Q VSS 1x", "not a SPICE number"),
    ("Xinv_n xspare_out y_a3 VSS VSS sg13_lv_nmos", "Xinv_n xspare_out y_a3 VSS VSS osm_pufsw_2",
     "not a kit transistor"),
    ("Cw_b5 y_b5 VSS 4f", "Cw_b5 y_b9 VSS 4f", "no net y_b5"),
    ("Cw_nb xarbiter_n_b VSS 2f", "Cw_nb arbiter_n_b VSS 2f", "no net xarbiter_n_b"),
])
def test_garbled_netlist(old, new, message):
    text = SLICE.read_text()
    assert text.count(old) == 1
    with pytest.raises(bench.BenchError, match=message):
        bench.read_netlist(text.replace(old, new))


def test_netlist_without_capacitors_or_devices():
    text = SLICE.read_text()
    no_devices = "\n".join(line for line in text.splitlines() if not line.startswith("Xinv"))
    with pytest.raises(bench.BenchError, match="0 kit transistors"):
        bench.read_netlist(no_devices)
    no_capacitors = "\n".join(line for line in text.splitlines() if not line.startswith("Cw"))
    with pytest.raises(bench.BenchError, match="0 capacitors"):
        bench.read_netlist(no_capacitors)


def test_missing_netlist(tmp_path):
    with pytest.raises(bench.BenchError, match="signoff extract signoff/osmira.toml osm_puf8"):
        bench.measure([TYP], ["straight"], tmp_path / "osm_puf8.spice", tmp_path)
    assert bench.main(["--corner", "typ", "--netlist", str(tmp_path / "osm_puf8.spice"), "--work",
                       str(tmp_path)]) == 2


def test_arguments_that_must_fail():
    assert bench.main(["--corner", "fast"]) == 2
    assert bench.main(["--jobs", "0"]) == 2


def test_capture_load():
    assert bench.capture_load() == near(CAPTURE)
    with pytest.raises(bench.BenchError, match="no .param capture"):
        bench.capture_load("title\n* nothing\n.control\n.endc\n")


# DECKS
def test_transient_deck():
    ports, _, _ = bench.read_netlist(SLICE.read_text())
    text = bench.transient_deck(TYP, "straight", "00000000", SLICE, ports, CAPTURE)
    assert "\nset num_threads=1\n" in text
    assert "\nvlaunch l 0 dc 0 pwl(0 0 100p 0 131p 1.2 2100p 1.2 2131p 0)\n" in text
    assert "\ntran 1p 5100p 0 1p\n" in text
    assert "\ncloadq q 0 1.42e-15\n" in text and "\ncloadqb qb 0 1.42e-15\n" in text
    assert "\n.lib cornerMOSlv.lib mos_tt\n" in text and "\n.temp 25\n" in text
    slow = bench.transient_deck(CORNERS["slow"], "straight", "00000000", SLICE, ports, CAPTURE)
    assert "\ntran 1p 7600p 0 1p\n" in slow and "\nvvdd vdd 0 1.08\n" in slow
    with pytest.raises(bench.BenchError, match="not 8 bits"):
        bench.transient_deck(TYP, "straight", "0101", SLICE, ports, CAPTURE)


def test_states_deck():
    ports, capacitors, devices = bench.read_netlist(SLICE.read_text())
    nets = bench.switching_nets(capacitors, devices)
    text = bench.states_deck(TYP, "straight", "00000000", SLICE, ports, CAPTURE, "Q", nets, devices)
    assert "\nset num_threads=1\n" in text
    assert "\n.ic v(xdut.xarbiter_n_a)=0.0 v(xdut.xarbiter_n_b)=1.2\n" in text
    assert "\nprint @n.xdut.xinv_p.nsg13_lv_pmos[cjd]\n" in text
    assert "\nprint v(q)[last]\n" in text and "\nprint v(xdut.y_a0)\n" in text


# GARBLED OUTPUT
def drop_field(text, number):
    lines = text.splitlines()
    lines[number] = " ".join(lines[number].split()[:-1])
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("change, message", [
    (lambda text: "", "no data"),
    (lambda text: text.replace("v(q)", "v(qq)", 1), "columns"),
    (lambda text: text.replace("e-09 ", "x-09 ", 1), "line 2 is not numeric"),
    (lambda text: re.sub(r"\n\s*\S+", "\n nan", text, count=1), "line 2 is not finite"),
    (lambda text: "\n".join(text.splitlines()[:1000]) + "\n", "does not cover"),
    (lambda text: drop_field(text, 500), "line 501 has"),
])
def test_garbled_waves(good, change, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.evaluation(change(good[1]), TYP, "case")


def test_waves_of_the_fixture_read_again(good):
    found = bench.evaluation(good[1], TYP, "case")
    assert found["launch"] == good[0]["launch"] and found["winner"] == "Q"


def states_inputs():
    _, capacitors, devices = bench.read_netlist(SLICE.read_text())
    return bench.switching_nets(capacitors, devices), devices


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("STATE held", "STATE idle"), "not both printed"),
    (lambda text: text.replace("STATE held", ""), "not both printed"),
    (lambda text: re.sub(r"^held_current\s*=\s*\S+", "held_current = nan", text, flags=re.M), "not a number"),
    (lambda text: re.sub(r"^v\(q\)\[last\] = .*$", "", text, flags=re.M), r"v\(q\)\[last\] not printed"),
    (lambda text: re.sub(r"^(i\(vvdd\) = .*)$", r"\1\n\1", text, flags=re.M), "printed twice"),
    (lambda text: re.sub(r"^i\(vvdd\) = \S+", "i(vvdd) = 1e-9", text, flags=re.M), "idle current -1e-09 A"),
])
def test_garbled_states(good, change, message):
    nets, devices = states_inputs()
    with pytest.raises(bench.BenchError, match=message):
        bench.read_states(change(good[2]), nets, devices, "case")


def test_held_state_against_the_winner():
    bench.check_held({"q": 1.2, "qb": 0.0}, "Q", VDD, "case")
    bench.check_held({"q": 0.0, "qb": 1.2}, "QB", VDD, "case")
    with pytest.raises(bench.BenchError, match="held state has Q at 0"):
        bench.check_held({"q": 0.0, "qb": 1.2}, "Q", VDD, "case")
    with pytest.raises(bench.BenchError, match="held state has Q at 1.2"):
        bench.check_held({"q": 1.2, "qb": 0.0}, "QB", VDD, "case")
    with pytest.raises(bench.BenchError, match="held state has QB at 0"):
        bench.check_held({"q": 0.0, "qb": 0.0}, "QB", VDD, "case")
    with pytest.raises(bench.BenchError, match="held state has QB at 1.2"):
        bench.check_held({"q": 1.2, "qb": 1.2}, "Q", VDD, "case")


# PICKS
def test_decision_in_both_orders():
    assert bench.decision(1, 0, "case") == "Q"
    assert bench.decision(0, 1, "case") == "QB"
    with pytest.raises(bench.BenchError, match="both Q and QB high"):
        bench.decision(1, 1, "case")
    with pytest.raises(bench.BenchError, match="both Q and QB low"):
        bench.decision(0, 0, "case")
    with pytest.raises(bench.BenchError, match="Q is not within"):
        bench.decision(None, 0, "case")
    with pytest.raises(bench.BenchError, match="QB is not within"):
        bench.decision(1, None, "case")


def test_extreme_in_both_orders():
    time_points = [0.0, 1.0, 2.0, 3.0, 4.0]
    assert bench.extreme(time_points, [1.0, 1.1, 1.2, 1.2, 1.2], 1.0, 4.0, 1.2) == near(0.1)
    assert bench.extreme(time_points, [1.2, 1.2, 1.2, 1.1, 1.0], 1.0, 4.0, 1.2) == near(0.2)
    assert bench.extreme(time_points, [1.2, 1.2, 0.9, 1.2, 1.2], 1.0, 4.0, 1.2) == near(0.3)
    # the ends are interpolated, and the samples outside are not seen
    assert bench.extreme(time_points, [0.0, 1.2, 1.2, 1.2, 0.0], 0.5, 3.5, 1.2) == near(0.6)


def test_level_just_either_side_of_the_band():
    time_points = [0.0, 1.0, 2.0]
    assert bench.level(time_points, [1.081, 1.2, 1.2], 0.0, 2.0, VDD) == 1
    assert bench.level(time_points, [1.079, 1.2, 1.2], 0.0, 2.0, VDD) is None
    assert bench.level(time_points, [0.0, 0.0, 0.119], 0.0, 2.0, VDD) == 0
    assert bench.level(time_points, [0.0, 0.0, 0.121], 0.0, 2.0, VDD) is None


def test_physical_drain_in_both_orders():
    volts = {"a": 1.2, "b": 0.0, "c": 0.0}
    assert bench.physical_drain("sg13_lv_nmos", "a", "b", volts) == "a"
    assert bench.physical_drain("sg13_lv_nmos", "b", "a", volts) == "a"
    assert bench.physical_drain("sg13_lv_pmos", "a", "b", volts) == "b"
    assert bench.physical_drain("sg13_lv_pmos", "b", "a", volts) == "b"
    assert bench.physical_drain("sg13_lv_pmos", "c", "b", volts) == "c"


# HAND CALCULATION
def test_hand_terms():
    capacitors = [("y_a0", "vss", 2e-15), ("y_a0", "q", 1e-15), ("q", "vdd", 0.5e-15), ("y_a0", "y_a0", 9e-15)]
    devices = [("x1", "sg13_lv_nmos", "q", "y_a0", "vss")]
    values = {"cgg": 1e-15, "cgsol": 0.1e-15, "cgdol": 0.2e-15, "cjd": 0.3e-15, "cjs": 0.4e-15}
    held_values = {("x1", key): 2 * value for key, value in values.items()}
    states = {"idle": (1e-9, {"y_a0": 0.0, "q": 1.2}, {("x1", key): value for key, value in values.items()}),
              "held": (1e-9, {"y_a0": 1.2, "q": 0.3}, held_values)}
    by_hand = bench.hand(capacitors, devices, states, CAPTURE, VDD, "00000000")
    # y_a0: 2 + 1 fF of wiring and the gate (1.3 fF idle, 2.6 held); it swings 1.2 V
    y_a0 = (3e-15 + (1.3e-15 + 2.6e-15) / 2) * 1.2
    # q: 1 + 0.5 fF, the capture load and the physical drain's side at both states
    # (cjd + cgdol: 0.5 fF idle, 1 fF held); it swings 0.9 V
    q = (1.5e-15 + CAPTURE + (0.5e-15 + 1e-15) / 2) * 0.9
    assert by_hand == near(VDD * (y_a0 + q))


def test_hand_takes_the_side_the_model_takes():
    devices = [("x1", "sg13_lv_pmos", "vdd", "vss", "q")]
    values = {("x1", "cgg"): 0.0, ("x1", "cgsol"): 0.1e-15, ("x1", "cgdol"): 0.2e-15,
              ("x1", "cjd"): 0.3e-15, ("x1", "cjs"): 0.5e-15}
    states = {"idle": (1e-9, {"q": 0.0}, values), "held": (1e-9, {"q": 1.2}, values)}
    # at idle q is below VDD, so the PMOS takes q for its drain (0.5 fF); held,
    # the two are level and q stays the source (0.6 fF)
    by_hand = bench.hand([("q", "vss", 1e-15)], devices, states, 0.0, VDD, "00000000")
    assert by_hand == near(VDD * 1.2 * (1e-15 + (0.5e-15 + 0.6e-15) / 2))


def test_hand_that_must_fail():
    states = {"idle": (1e-9, {"q": 0.0}, {}), "held": (1e-9, {"q": 0.0}, {})}
    with pytest.raises(bench.BenchError, match="not positive"):
        bench.hand([("q", "vss", 1e-15)], [], states, CAPTURE, VDD, "00000000")
    with pytest.raises(bench.BenchError, match="not positive"):
        bench.agrees(1e-15, 0.0)


# REPORT
def report_rows(text):
    lines = [line.split() for line in text.splitlines() if line and not line.startswith("#")]
    header, rows = lines[0], lines[1:]
    return header, [dict(zip(header, row)) for row in rows if len(row) == len(header)], rows


def test_report_format(good):
    row = dict(good[0], corner=TYP)
    lines = bench.report([row, dict(row, corner=CORNERS["slow"])], "x.spice", "0123456789abcdef" * 4, "python3 b")
    assert lines[0] == "# generated by python3 benches/puf8_energy.py, do not edit"
    assert lines[1] == "# command: python3 b"
    assert "x.spice (sha256 0123456789abcdef)" in lines[2]
    header, rows, raw = report_rows("\n".join(lines))
    assert header == [name for name, _ in bench.COLUMNS]
    assert len(rows) == len(raw) == 2
    assert rows[0]["corner"] == "typ" and rows[1]["corner"] == "slow"
    assert float(rows[0]["evaluation_fj"]) == pytest.approx(row["evaluation"] * 1e15, abs=0.005)


def test_the_written_report():
    text = REPORT.read_text()
    assert text.splitlines()[0] == "# generated by python3 benches/puf8_energy.py, do not edit"
    assert re.search(r"\(sha256 [0-9a-f]{16}\)", text)
    header, rows, raw = report_rows(text)
    assert header == [name for name, _ in bench.COLUMNS]
    assert len(rows) == len(raw) == 6
    assert {(row["corner"], row["challenge"]) for row in rows} == {
        (corner, bits) for corner in ("typ", "slow") for bits in bench.CHALLENGES.values()}
    for row in rows:
        launch, back, total, by_hand = (float(row[name]) for name in ("launch_fj", "return_fj", "evaluation_fj",
                                                                       "hand_fj"))
        assert total == pytest.approx(launch + back, abs=0.011)
        assert total / by_hand == pytest.approx(float(row["ratio"]), abs=0.001)
        assert bench.HAND_BAND[0] <= total / by_hand <= bench.HAND_BAND[1]
        assert float(row["held_na"]) > 0 and float(row["idle_na"]) > 0
        assert row["winner"] in ("Q", "QB")
