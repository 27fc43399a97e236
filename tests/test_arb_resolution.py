import importlib.util
import math
from pathlib import Path

import pytest

from osmira import ROOT, spice
from osmira.char import CORNERS

CASES = ROOT / "tests" / "cases" / "arb_resolution"
TYP = CORNERS["typ"]
VDD = 1.2

spec = importlib.util.spec_from_file_location("arb_resolution", ROOT / "benches" / "arb_resolution.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def near(expected, rel=1e-6):
    return pytest.approx(expected, rel=rel, abs=0)


def case(name, change=None):
    """A waveform case, with change(rows) applied to its rows of numbers."""
    lines = (CASES / name).read_text().splitlines()
    if change is None:
        return "\n".join(lines) + "\n"
    rows = [[float(word) for word in line.split()] for line in lines[1:]]
    change(rows)
    return "\n".join([lines[0]] + [" ".join(f"{value:.10g}" for value in row) for row in rows]) + "\n"


def measure(text, side="A", skew=0.5):
    return bench.measure(text, VDD, "typ", skew, side, "case")


# WAVEFORMS
def test_a_first():
    # A crosses 0.6 V at 115 ps and B at 115.5 ps; Q at 320 ps, while QB peaks at 0.06 V
    point = measure(case("a_first.txt"))
    assert point.winner == "Q" and point.right
    assert point.pin_skew_ps == near(0.5)
    assert point.resolution_ps == near(204.5)
    assert point.loser_peak == near(0.05)


def test_b_first():
    point = measure(case("b_first.txt"), side="B")
    assert point.winner == "QB" and point.right
    assert point.pin_skew_ps == near(0.5)
    assert point.resolution_ps == near(204.5)


def test_wrong_winner_is_kept():
    def swap(rows):
        for row in rows:
            row[3], row[4] = row[4], row[3]
    point = measure(case("a_first.txt", swap))
    assert point.winner == "QB" and not point.right
    assert bench.failures({"typ": [point]}, {}) == ["typ A first 0.5 ps: QB won"]


@pytest.mark.parametrize("q_end, qb_end, decided", [
    (1.081, 0.0, True),             # Q just inside 10% of VDD
    (1.079, 0.0, False),            # just past
    (1.2, 0.119, True),             # QB just inside 10% of 0
    (1.2, 0.121, False),
])
def test_decision_limit(q_end, qb_end, decided):
    def end(rows):
        rows[-1][3], rows[-1][4] = q_end, qb_end
    point = measure(case("a_first.txt", end))
    assert bool(point.winner) is decided
    if not decided:
        assert math.isnan(point.resolution_ps)
        assert bench.failures({"typ": [point]}, {}) == ["typ A first 0.5 ps: undecided at the end of the window"]


def test_launched_side_must_reach_first():
    with pytest.raises(bench.BenchError, match="reaches the arbiter last"):
        measure(case("a_first.txt"), side="B")


def glitch(rows):
    rows[-2][3] = 0.5               # Q falls back through 50% before it settles


def no_b(rows):
    for row in rows:
        row[2] = 0.0


def early_q(rows):
    for row in rows[2:]:            # Q through 50% at 115 ps, before B at 115.5 ps
        row[3] = 1.2


@pytest.mark.parametrize("change, message", [
    (glitch, "Q crosses 50% 3 times"),
    (no_b, "B never rises"),
    (early_q, "before the later input"),
])
def test_bad_waveform(change, message):
    with pytest.raises(bench.BenchError, match=message):
        measure(case("a_first.txt", change))


@pytest.mark.parametrize("text", [
    "",
    " time v(a) v(b) v(q)\n0 0 0 0\n1e-10 0 0 0\n2e-10 1 1 1\n",        # a missing output
    case("a_first.txt").replace("3.2e-10 1.2 1.2 0.6 0.06", "3.2e-10 1.2 1.2 0.6 x"),
    case("a_first.txt").replace("3.2e-10 1.2 1.2 0.6 0.06", "3.2e-10 1.2 1.2 0.6"),
    case("a_first.txt").replace("3.2e-10 1.2 1.2 0.6 0.06", "3.2e-10 1.2 1.2 nan 0.06"),
])
def test_missing_or_garbled_output(text):
    with pytest.raises(bench.BenchError):
        measure(text)


# PICKS
def test_later_input_in_both_orders():
    assert bench.later_input(1e-12, 2e-12) == ("B", 2e-12)
    assert bench.later_input(2e-12, 1e-12) == ("A", 2e-12)
    with pytest.raises(bench.BenchError):
        bench.later_input(1e-12, 1e-12)


def test_winner_in_both_orders():
    assert bench.winner(1.2, 0.0, VDD) == "Q"
    assert bench.winner(0.0, 1.2, VDD) == "QB"
    assert bench.winner(1.2, 1.2, VDD) == ""
    assert bench.winner(0.6, 0.6, VDD) == ""


def point(skew, resolution, first="A", winner="Q"):
    return bench.Point("typ", skew, first, skew, winner, resolution, 0.01)


def test_slope_of_a_log_line():
    # 100 ps a decade, given in both orders, and with points the fit must leave out
    line = [point(skew, 300 - 100 * math.log10(skew)) for skew in (1, 0.5, 0.3, 0.2, 0.1)]
    others = [point(10, 1.0), point(0.05, math.nan, winner="")]
    assert bench.slope(line + others) == near(100)
    assert bench.slope(others + line[::-1]) == near(100)


def test_slope_needs_two_skews():
    with pytest.raises(bench.BenchError):
        bench.slope([point(0.5, 250), point(0.5, 251, first="B", winner="QB"), point(3, 180)])


@pytest.mark.parametrize("fitted, hand, ok", [
    (139, 100, True), (141, 100, False),        # fitted above hand
    (100, 139, True), (100, 141, False),        # hand above fitted
    (100, 200, False), (200, 100, False),       # a factor of 2
])
def test_hand_agreement_limit(fitted, hand, ok):
    assert bench.agrees(fitted, hand) is ok


# HAND CHECK
# A symmetric latch: NMOS from each node to its foot, PMOS from VDD, each
# gated by the other node, 1 fF between the nodes and 2 fF to ground. XPA is
# written with VDD as drain, which the model still takes as source.
LATCH = """\
.subckt osm_arb_2 A B Q QB VDD VSS
XNA n_a n_b m_a VSS sg13_lv_nmos w=0.9u l=0.13u
XPA VDD n_b n_a VDD sg13_lv_pmos w=0.5u l=0.13u
XNB n_b n_a m_b VSS sg13_lv_nmos w=0.9u l=0.13u
XPB n_b n_a VDD VDD sg13_lv_pmos w=0.5u l=0.13u
C1 n_a n_b 1f
C2 n_a VSS 2f
C3 n_b VSS 2f
.ends
"""
VOLTS = {"n_a": 0.6, "n_b": 0.6, "m_a": 0.01, "m_b": 0.01, "vdd": 1.2, "vss": 0.0}
NMOS = {"gm": 100e-6, "gds": 5e-6, "cgg": 0.3e-15, "cgsol": 0.5e-15, "cgdol": 0.4e-15, "cjd": 0.2e-15, "cjs": 0.25e-15}
PMOS = {"gm": 50e-6, "gds": 3e-6, "cgg": 0.2e-15, "cgsol": 0.3e-15, "cgdol": 0.25e-15, "cjd": 0.15e-15,
        "cjs": 0.18e-15}


def values():
    found = {}
    for name, table in (("XNA", NMOS), ("XNB", NMOS), ("XPA", PMOS), ("XPB", PMOS)):
        found.update({(name, key): value for key, value in table.items()})
    return found


def printed(devices):
    """The operating deck's output for LATCH, written apart from ngspice."""
    lines = [f"v({bench.probe(net)}) = {volt:.6e}" for net, volt in VOLTS.items()]
    lines += [f"{bench.value_path(name, model, key)} = {value:.6e}" for name, model, *_ in devices
              for key, value in (NMOS if model.endswith("nmos") else PMOS).items()]
    return "\n".join(lines) + "\n"


def test_hand_tau_of_a_latch():
    # each node: NMOS drain 0.2 + 0.4 + 0.4 (Miller), PMOS drain 0.15 + 0.25
    # + 0.25, far NMOS gate 1.2 + 0.4, far PMOS gate 0.75 + 0.25, capacitors
    # 2 x 1 + 2, so 8.25 fF; G = 100 + 50 - 5 - 3 = 142 uS
    devices, caps = bench.arbiter_devices(LATCH), bench.capacitors(LATCH)
    tau, capacitance, conductance = bench.hand_tau(devices, caps, VOLTS, values(), VDD)
    assert capacitance == near(8.25e-15)
    assert conductance == near(142e-6)
    assert tau == near(8.25e-15 / 142e-6)


def test_hand_tau_ignores_how_drain_and_source_are_written():
    flipped = LATCH.replace("XPA VDD n_b n_a VDD", "XPA n_a n_b VDD VDD")
    devices = bench.arbiter_devices(flipped)
    assert bench.hand_tau(devices, bench.capacitors(flipped), VOLTS, values(), VDD)[0] == near(8.25e-15 / 142e-6)


def test_stable_point_is_refused():
    volts = dict(VOLTS, n_a=0.1, n_b=1.1)
    devices = bench.arbiter_devices(LATCH)
    with pytest.raises(bench.BenchError, match="not metastable"):
        bench.hand_tau(devices, bench.capacitors(LATCH), volts, values(), VDD)


def test_operating_point_read():
    devices = bench.arbiter_devices(LATCH)
    volts, found = bench.read_operating(printed(devices), devices, list(VOLTS))
    assert volts == VOLTS
    assert found == values()


@pytest.mark.parametrize("old, new", [
    ("@n.xdut.xpb.nsg13_lv_pmos[gds] = 3.000000e-06\n", ""),
    ("@n.xdut.xpb.nsg13_lv_pmos[gds] = 3.000000e-06", "@n.xdut.xpb.nsg13_lv_pmos[gds] = nan"),
    ("v(xdut.n_b) = 6.000000e-01\n", ""),
])
def test_operating_point_missing_or_garbled(old, new):
    devices = bench.arbiter_devices(LATCH)
    text = printed(devices)
    assert old in text
    with pytest.raises(bench.BenchError):
        bench.read_operating(text.replace(old, new), devices, list(VOLTS))


@pytest.mark.parametrize("text", ["* no arbiter\n", LATCH.replace("XNA", "MNA").replace("XNB", "MNB")])
def test_netlist_without_kit_transistors(text):
    with pytest.raises(bench.BenchError):
        bench.arbiter_devices(text)


# DECKS
def test_sweep_deck():
    text = bench.sweep_deck(TYP, "B", ["/x/osm_pufsw_2.spice", "/x/osm_arb_2.spice"])
    lines = text.splitlines()
    assert lines[0] == "osm_arb_2 resolution typ B first, written by benches/arb_resolution.py"
    assert lines[1:6] == [".lib cornerMOSlv.lib mos_tt", ".include /x/osm_pufsw_2.spice", ".include /x/osm_arb_2.spice",
                          ".temp 25", ".param vdd=1.2"]
    assert "xdut a b q qb vdd vss osm_arb_2" in lines and ".save v(a) v(b)" in lines
    assert "set num_threads=1" in lines
    assert [line for line in lines if line.startswith("alterparam skew")] == [
        f"alterparam skew={skew:g}p" for skew in bench.SKEWS_PS]
    assert set(line for line in lines if line.startswith("alterparam order")) == {"alterparam order=-1"}
    assert lines.count("reset") == len(bench.SKEWS_PS)


def test_sweep_deck_refuses_a_third_side():
    with pytest.raises(bench.BenchError):
        bench.sweep_deck(TYP, "C", [])


def test_race_deck_needs_its_control_block():
    with pytest.raises(bench.BenchError):
        bench.race_circuit("title\nxdut a b q qb vdd vss osm_arb_2\n")


def test_report_first_line_names_the_command():
    text = bench.report({"typ": [point(0.5, 250.0)]},
                        {"typ": {"decade": 100.0, "tau": 40e-12, "capacitance": 14e-15, "conductance": 0.35e-3,
                                 "hand_decade": 92.1, "ratio": 1.086, "agrees": True, "offset": 0.0156}},
                        "python3 benches/arb_resolution.py --corner typ",
                        {"osm_pufsw_2": ROOT / "build/extracted/osm_pufsw_2.spice",
                         "osm_arb_2": ROOT / "build/extracted/osm_arb_2.spice"})
    lines = text.splitlines()
    assert lines[0] == "# generated by python3 benches/arb_resolution.py --corner typ, do not edit"
    assert "typ         0.5      A       0.5000       Q          250.0            1.00" in lines
    assert "typ        100.0    40.0  14.00  0.350           92.1   1.09" in lines
    assert lines[-1] == "typ        0.0156"


def test_offset_deck_is_the_bench_with_signoffs_header():
    deck = bench.offset_deck(TYP, ["/x/osm_pufsw_2.spice", "/x/osm_arb_2.spice"], "title\nbody\n")
    assert deck.splitlines() == ["title", ".lib cornerMOSlv.lib mos_tt", ".include /x/osm_pufsw_2.spice",
                                 ".include /x/osm_arb_2.spice", ".temp 25", ".param vdd=1.2", "body"]


# RACE AND OFFSET DECKS
# The decks run on behavioural cells: an ideal follower for the stage, so
# the arbiter sees the 31 ps source ramps, and a latch whose A threshold
# sits fake_lag above half the supply, which A must make up by leading
# fake_lag * 31 ps / 1.2 V.
def run_deck(name, arbiter, folder, lag=0.0):
    title, body = (ROOT / "benches" / name).read_text().split("\n", 1)
    head = [title, f".param vdd={VDD}", f".param fake_lag={lag}", ".temp 25",
            f".include {CASES / 'fake_stage.spice'}", f".include {CASES / arbiter}"]
    return spice.run("\n".join(head) + "\n" + body, name.removesuffix(".sp"), folder)


def lead_ps(lag):
    return lag * 31 / VDD


@pytest.mark.parametrize("arbiter, lag, decisions, wrong", [
    ("fake_latch.spice", 0.0, 4, 0),
    ("fake_latch.spice", 0.03, 4, 2),       # needs 0.78 ps, so the A-first launches go to B
    ("fake_stuck.spice", 0.0, 4, 2),        # Q stays with A, so the B-first launches are wrong
    ("fake_undecided.spice", 0.0, 0, 4),
])
def test_race_deck_counts(tmp_path, arbiter, lag, decisions, wrong):
    found = spice.figures(run_deck("arb_race.sp", arbiter, tmp_path, lag), ("decisions", "wrong_decisions"))
    assert found == {"decisions": decisions, "wrong_decisions": wrong}


@pytest.mark.parametrize("lag", [0.02, -0.02, 0.5])
def test_offset_deck_finds_the_lead(tmp_path, lag):
    # 0.5 V needs 12.9 ps, past the first window, so the ends are widened
    found = spice.figures(run_deck("arb_offset.sp", "fake_latch.spice", tmp_path, lag), ("offset_ps",))
    assert abs(found["offset_ps"] - lead_ps(lag)) <= 0.05


def test_offset_deck_without_a_swap_prints_no_offset(tmp_path):
    text = run_deck("arb_offset.sp", "fake_stuck.spice", tmp_path)
    assert "do not swap between -16 and 16 ps" in text
    with pytest.raises(spice.SpiceError, match="offset_ps not printed"):
        spice.figures(text, ("offset_ps",))


# RUN FOLDER
def test_decks_include_copies_in_the_run_folder(tmp_path, monkeypatch):
    for cell in bench.CELLS:
        (tmp_path / f"{cell}.spice").write_text(f"* {cell}\n")
    seen = []

    def sweep(corner, side, paths, folder):
        seen.append((paths, {cell: path.read_text() for cell, path in paths.items()}, Path(folder)))
        (tmp_path / "osm_arb_2.spice").write_text("* an extraction that lands mid-run\n")
        raise bench.BenchError("stopped after the copies were read")

    monkeypatch.setattr(bench, "sweep", sweep)
    with pytest.raises(bench.BenchError, match="stopped"):
        bench.run([TYP], tmp_path)
    assert len(seen) == 2
    for paths, texts, folder in seen:
        assert list(paths) == list(bench.CELLS)
        assert paths == {cell: folder / f"{cell}.spice" for cell in bench.CELLS}
        assert texts == {cell: f"* {cell}\n" for cell in bench.CELLS}


def test_missing_netlist_folder(tmp_path):
    with pytest.raises(bench.BenchError, match="no netlist .*osm_pufsw_2.spice; run signoff extract"):
        bench.run([TYP], tmp_path)
