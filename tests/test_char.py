import subprocess
import sys

import pytest

from osmira import ROOT, libread
from osmira.char import CELLS, CONSTRAINT_SLEWS_NS, CORNERS, LOADS_PF, SLEWS_NS, Arc, liberty, runs
from osmira.char import __main__ as char
from osmira.char import measure
from osmira.char.decks import case_deck, leakage_deck, points, ramp_ns
from osmira.char.tables import collect, measure_point

NAMES = ["v(a)", "v(y)", "i(vvdd)"]
VDD = 1.2


def wave_text(rows, names=NAMES):
    lines = ["time " + " ".join(names)]
    lines += [" ".join(f"{value:.9e}" for value in row) for row in rows]
    return "\n".join(lines) + "\n"


def ramp_rows(output):
    """A rises 0 to 1 ns; the output is given as [(t, v)] corners, sampled every 10 ps to 4 ns."""
    rows = []
    for step in range(401):
        t = step * 1e-11
        a = min(max(t / 1e-9, 0.0), 1.0) * VDD
        rows.append((t, a, _interp(output, t), -1e-6))
    return rows


def _interp(corners, t):
    for (t0, v0), (t1, v1) in zip(corners, corners[1:]):
        if t0 <= t <= t1:
            return v0 + (v1 - v0) * (t - t0) / (t1 - t0)
    return corners[-1][1]


def waves(output):
    return measure.read_wrdata(wave_text(ramp_rows(output)), NAMES, "case")


# WAVEFORM READING

def test_read_good():
    found = waves([(0, 0), (4e-9, 0)])
    assert len(found.time) == 401 and found["v(a)"][-1] == VDD


@pytest.mark.parametrize("text", [
    "",
    "time v(a) v(y)\n0 0 0\n1 0 0\n2 0 0\n",                     # a column short
    "time v(a) v(y) i(vvdd)\n0 0 0 0\n1 0 x 0\n2 0 0 0\n",       # garbled number
    "time v(a) v(y) i(vvdd)\n0 0 0 0\n1 0 0\n2 0 0 0\n",         # short line
    "time v(a) v(y) i(vvdd)\n0 0 0 0\n2 0 0 0\n1 0 0 0\n",       # time runs back
    "time v(a) v(y) i(vvdd)\n0 0 0 0\n1 0 nan 0\n2 0 0 0\n",     # not finite
    "time v(a) v(y) i(vvdd)\n0 0 0 0\n",                         # too few rows
])
def test_read_bad(text):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(text, NAMES, "bad")


# CROSSINGS, DELAY AND SLEW

def test_crossing_interpolates():
    found = waves([(0, 0), (4e-9, 0)])
    assert measure.crossing(found.time, found["v(a)"], 0.6, True, 0) == pytest.approx(0.5e-9, abs=1e-15)
    assert measure.crossing(found.time, found["v(a)"], 0.6, False, 0) is None


def test_edge_delay_and_slew():
    # output rises linearly 1.0 to 2.0 ns: 50% at 1.5 ns, 20-80% in 0.6 ns
    found = waves([(0, 0), (1e-9, 0), (2e-9, VDD), (4e-9, VDD)])
    delay, slew = measure.edge(found, "v(y)", VDD, True, 0, 4e-9, 0.5e-9, "case")
    assert delay == pytest.approx(1.0e-9, abs=1e-15)
    assert slew == pytest.approx(0.6e-9, abs=1e-15)


def test_edge_wrong_sense_fails():
    found = waves([(0, 0), (1e-9, 0), (2e-9, VDD), (4e-9, VDD)])
    with pytest.raises(measure.MeasureError, match="never falls"):
        measure.edge(found, "v(y)", VDD, False, 0, 4e-9, 0.5e-9, "case")


def test_edge_glitch_fails():
    found = waves([(0, 0), (1e-9, VDD), (1.5e-9, 0), (2e-9, VDD), (4e-9, VDD)])
    with pytest.raises(measure.MeasureError, match="3 times"):
        measure.edge(found, "v(y)", VDD, True, 0, 4e-9, 0.5e-9, "case")


@pytest.mark.parametrize("short, ok", [(0.019, True), (0.021, False)])
def test_edge_settled_limit(short, ok):
    end = VDD * (1 - short)
    found = waves([(0, 0), (1e-9, 0), (2e-9, end), (4e-9, end)])
    if ok:
        measure.edge(found, "v(y)", VDD, True, 0, 4e-9, 0.5e-9, "case")
    else:
        with pytest.raises(measure.MeasureError, match="not settled"):
            measure.edge(found, "v(y)", VDD, True, 0, 4e-9, 0.5e-9, "case")


@pytest.mark.parametrize("peak, ok", [(0.49, True), (0.51, False)])
def test_dip_limit(peak, ok):
    # Y stands high and dips to 1 - peak of the supply at 1 ns
    found = waves([(0, VDD), (0.9e-9, VDD), (1e-9, VDD * (1 - peak)), (1.1e-9, VDD), (4e-9, VDD)])
    if ok:
        assert measure.dip(found, "v(y)", VDD, 0, 4e-9, "case") == pytest.approx(peak)
    else:
        with pytest.raises(measure.MeasureError, match="moves by"):
            measure.dip(found, "v(y)", VDD, 0, 4e-9, "case")


def test_dip_of_an_output_that_does_not_return_fails():
    found = waves([(0, VDD), (1e-9, VDD), (1.1e-9, 0.3 * VDD), (4e-9, 0.3 * VDD)])
    with pytest.raises(measure.MeasureError, match="should stand"):
        measure.dip(found, "v(y)", VDD, 0, 4e-9, "case")


@pytest.mark.parametrize("pairs", [[(1.0, 5.0), (2.0, 3.0)], [(2.0, 3.0), (1.0, 5.0)]])
def test_slowest_in_both_orders(pairs):
    assert measure.slowest(pairs) == (2.0, 3.0)


def test_slowest_of_nothing_fails():
    with pytest.raises(measure.MeasureError):
        measure.slowest([])


# ENERGY AND CHARGE

def test_energy_hand_calculation():
    # 100 uA flows from 1 ns on, with a 1 mA, 0.1 ns pulse on top at 0.5 ns.
    # Less the standing 100 uA over 0 to 3 ns: 1.2 V x (1 mA x 0.1 ns - 100 uA x 1 ns) = 0.0 J
    # with the pulse alone 1.2 V x 1 mA x 0.1 ns = 120 fJ, so the held current
    # that starts at 1 ns takes away 1.2 V x 100 uA x 1 ns = 120 fJ.
    rows = []
    for step in range(3001):
        t = step * 1e-12
        current = (1e-4 if t >= 1e-9 else 0.0) + (1e-3 if 0.5e-9 <= t < 0.6e-9 else 0.0)
        rows.append((t, 0.0, 0.0, -current))
    found = measure.read_wrdata(wave_text(rows), NAMES, "energy")
    assert measure.energy(found, "i(vvdd)", VDD, 0, 3e-9) == pytest.approx(0.0, abs=1e-16)
    assert measure.energy(found, "i(vvdd)", VDD, 0, 0.9e-9) == pytest.approx(120e-15, rel=0.02)


def test_charge_of_a_gate():
    # 4 fF charged to 1.2 V by a 48 uA current for 0.1 ns
    rows = [(k * 1e-12, 0, 0, -(48e-6 if 100e-12 <= k * 1e-12 < 200e-12 else 0.0)) for k in range(1001)]
    found = measure.read_wrdata(wave_text(rows), NAMES, "charge")
    assert measure.charge(found, "i(vvdd)", 0, 1e-9) / VDD == pytest.approx(4e-15, rel=0.02)


def test_integral_outside_the_run_fails():
    found = waves([(0, 0), (4e-9, 0)])
    with pytest.raises(measure.MeasureError):
        measure.integral(found.time, found["v(y)"], 0, 5e-9)


# DECKS

def test_deck_sets_one_thread_and_every_point():
    spec = CELLS["osm_pufsw_2"]
    ports = "A B C C_N Y_A Y_B VDD VSS".split()
    case = next(case for case in spec.cases if case.name == "C_a0_b1")
    text = case_deck(spec, ports, case, CORNERS["slow"], "osm_pufsw_2.spice")
    assert "set num_threads=1" in text and ".lib cornerMOSlv.lib mos_ss" in text and ".temp 125" in text
    assert text.count("\ntran ") == len(SLEWS_NS) * len(LOADS_PF)
    # C rises while C_N falls, on the same edges
    assert "vc c 0 pwl(0 0 " in text and "vc_n c_n 0 pwl(0 {vdd} " in text
    assert "va a 0 0" in text and "vb b 0 {vdd}" in text


def test_windows_grow_with_slew_and_load():
    grid = points(CORNERS["typ"])
    assert grid[-1][4] > grid[0][4]
    assert ramp_ns(0.6) == pytest.approx(1.0)


def test_leakage_deck_has_every_state():
    spec = CELLS["osm_pufsw_2"]
    text = leakage_deck(spec, "A B C C_N Y_A Y_B VDD VSS".split(), CORNERS["typ"], "n.spice")
    assert all(f'echo "leak{k} = ' in text for k in range(len(spec.states)))
    assert len(spec.states) == 8


# LIBERTY

def tables():
    flat = [[(i + 1) * 1e-11 + j * 1e-12 for j in range(len(LOADS_PF))] for i in range(len(SLEWS_NS))]
    arc = Arc("Y_A", "A", "positive_unate")
    return {
        "timing": {(arc, 1): (flat, flat), (arc, 0): (flat, flat)},
        "power": {("Y_A", "A", "", 1): flat, ("Y_A", "A", "", 0): flat,
                  ("C", None, "A&B", 1): flat, ("C", None, "A&B", 0): flat},
        "capacitance": {pin: (4e-15, 4.2e-15) for pin in CELLS["osm_pufsw_2"].inputs},
    }


def pufsw_library():
    spec = CELLS["osm_pufsw_2"]
    leakage = {tuple(state.items()): 1e-10 for state in spec.states}
    return liberty.library(CORNERS["typ"], [liberty.fragment(spec, tables(), leakage, "test")])


def test_liberty_round_trip():
    text = pufsw_library()
    assert text.startswith(liberty.TITLE + "\n")
    top = libread.parse(text)
    cell = top.one("cell", "osm_pufsw_2")
    pin = next(pin for pin in cell.all("pin") if pin.name == "Y_A")
    timing = pin.one("timing")
    rise = libread.table(timing.one("cell_rise"))
    # seconds to ns: row 2, column 3 is 3e-11 + 3e-12 s
    assert rise.values[2][3] == pytest.approx(0.033)
    assert float(cell.attributes["cell_leakage_power"]) == pytest.approx(100)
    a = next(pin for pin in cell.all("pin") if pin.name == "A")
    assert float(a.attributes["capacitance"]) == pytest.approx(0.0041)


def test_liberty_pin_power():
    cell = libread.parse(pufsw_library()).one("cell", "osm_pufsw_2")
    pin = next(pin for pin in cell.all("pin") if pin.name == "C")
    power = pin.one("internal_power")
    assert power.attributes["when"] == "A&B"
    # first column of the grid, in pJ: 1e-11, 2e-11, ... J
    assert libread.numbers(power.one("rise_power").attributes["values"][0]) == pytest.approx([10, 20, 30, 40, 50])


def test_table_interpolation_by_hand():
    table = libread.Table([0.0, 1.0], [0.0, 2.0], [[0.0, 2.0], [10.0, 12.0]])
    assert table.at(0.5, 1.0) == pytest.approx(6.0)
    assert table.at(2.0, 0.0) == pytest.approx(20.0)   # linear past the end


@pytest.mark.parametrize("text", ["library (x) {", "library (x) { a : 1 }", "cell x { }", "library (x) { } extra"])
def test_garbled_liberty_fails(text):
    with pytest.raises(libread.LibertyError):
        libread.parse(text)


# THE COMMAND

def test_unknown_cell_is_refused():
    result = subprocess.run([sys.executable, "-m", "osmira.char", "osm_nocell"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0


def test_corner_of_another_kit_is_refused():
    result = subprocess.run([sys.executable, "-m", "osmira.char", "osm_pufsw_2", "--corner", "nokit"], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode != 0 and "--corner" in result.stderr


def test_missing_extraction_fails(tmp_path):
    with pytest.raises(char.CharError, match="no extracted netlist"):
        char.ports(tmp_path / "osm_pufsw_2.spice", "osm_pufsw_2")


def test_failed_ngspice_run_fails(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("broken\nv1 a 0 1\nr1 a 0 {undefined_parameter}\n.control\nset num_threads=1\nop\nquit\n.endc\n.end\n")
    with pytest.raises(char.CharError):
        char.run_deck(deck)


def test_no_liberty_after_a_failure(tmp_path, monkeypatch):
    def broken(cell, root):
        raise char.CharError("signoff extract osm_pufsw_2 failed")
    monkeypatch.setattr(char, "extract", broken)
    assert char.main(["osm_pufsw_2", "--lib", str(tmp_path)]) == 1
    assert not list(tmp_path.iterdir())


# LATCH ARCS

@pytest.mark.parametrize("kind, sense, edges", [
    ("combinational", "positive_unate", (1, 0)),
    ("clear", "positive_unate", (0,)),
    ("preset", "negative_unate", (1,)),
    ("falling_edge", "negative_unate", (1,)),
    ("falling_edge", "positive_unate", (0,)),
    ("rising_edge", "positive_unate", (1,)),
])
def test_arc_edges(kind, sense, edges):
    assert Arc("Q", "B", sense, kind=kind).edges == edges


def arb_case(name):
    return next(case for case in CELLS["osm_arb_2"].cases if case.name == name)


def test_deck_sets_the_stored_state():
    text = case_deck(CELLS["osm_arb_2"], "A B Q QB VDD VSS".split(), arb_case("B_a1_won"), CORNERS["slow"], "n.spice")
    assert ".ic v(xdut.n_a)=1.08 v(xdut.n_b)=0" in text
    assert "vb b 0 pwl(0 {vdd} " in text and "va a 0 {vdd}" in text
    plain = case_deck(CELLS["osm_arb_2"], "A B Q QB VDD VSS".split(), arb_case("A_b0"), CORNERS["typ"], "n.spice")
    assert ".ic" not in plain


def edges(t, times, length, start_high=False):
    """A level that changes with a straight edge of the given length at each of times."""
    level = 1.0 if start_high else 0.0
    for at in times:
        share = min(max((t - at) / length, 0.0), 1.0)
        level = level + (1 - 2 * level) * share if share < 1 else 1 - level
        if share < 1:
            break
    return level


def test_latch_opening_is_measured_in_its_window_only():
    # B falls after it won with A high: Q rises and QB falls 100 ps later; B rises again and nothing moves
    spec, case, corner = CELLS["osm_arb_2"], arb_case("B_a1_won"), CORNERS["typ"]
    point = points(corner)[0]
    start, window, ramp = point[3] * 1e-9, point[4] * 1e-9, ramp_ns(point[1]) * 1e-9
    names = ["v(b)", "v(q)", "v(qb)", "i(vvdd)", "i(vb)"]
    rows = []
    for step in range(int((start + 2 * window + ramp) / 1e-12)):
        t = step * 1e-12
        b = edges(t, (start, start + window), ramp, start_high=True)
        q = edges(t, (start + ramp / 2 + 0.09e-9,), 0.02e-9)
        qb = edges(t, (start + ramp / 2 + 0.09e-9,), 0.02e-9, start_high=True)
        rows.append((t, b * 1.2, q * 1.2, qb * 1.2, -1e-9, 0.0))
    found = measure_point(spec, case, corner, point, wave_text(rows, names))
    opened, follows = case.arcs
    assert set(found["timing"]) == {(opened, 1), (follows, 0)}
    for delay, _ in found["timing"].values():
        assert delay == pytest.approx(0.1e-9, abs=1e-12)
    assert set(found["dip"]) == {("Q", 0), ("QB", 0)}
    # the edge's energy is shared by the two outputs that switched
    assert set(found["energy"]) == {("Q", "B", "", 1), ("QB", "B", "", 0)}


def test_latch_opening_that_stays_shut_fails():
    spec, case, corner = CELLS["osm_arb_2"], arb_case("B_a1_won"), CORNERS["typ"]
    point = points(corner)[0]
    start, window, ramp = point[3] * 1e-9, point[4] * 1e-9, ramp_ns(point[1]) * 1e-9
    rows = [(k * 1e-12, edges(k * 1e-12, (start, start + window), ramp, True) * 1.2, 0.0, 1.2, -1e-9, 0.0)
            for k in range(int((start + 2 * window + ramp) / 1e-12))]
    with pytest.raises(measure.MeasureError, match="never rises"):
        measure_point(spec, case, corner, point, wave_text(rows, ["v(b)", "v(q)", "v(qb)", "i(vvdd)", "i(vb)"]))



# SETTLED RUNS

def test_every_case_timed_on_both_edges_has_a_settled_run():
    spec = CELLS["osm_pufsw_2"]
    extra = {case.name: case for case in runs(spec) if case.settled}
    assert set(extra) == {f"{case.name}_settled" for case in spec.cases if case.arcs}
    run = extra["C_a0_b1_settled"]
    assert (run.toggled, run.inverse, run.measured, run.energy, run.quiet) == (("C_N",), ("C",), (0,), (), "")
    # the arbiter's cases from a stored state, or with no edge timed, have none
    assert {case.name for case in runs(CELLS["osm_arb_2"]) if case.settled} == {"A_b0_settled", "B_a0_settled"}


def settled_case():
    return next(case for case in runs(CELLS["osm_pufsw_2"]) if case.name == "C_a0_b1_settled")


def test_settled_deck_starts_at_the_other_level_and_runs_one_window():
    corner = CORNERS["typ"]
    text = case_deck(CELLS["osm_pufsw_2"], "A B C C_N Y_A Y_B VDD VSS".split(), settled_case(), corner, "n.spice")
    assert "vc c 0 pwl(0 {vdd} " in text and "vc_n c_n 0 pwl(0 0 " in text
    _, slew, load, start, window = points(corner)[0]
    step = max(1e-3, 2 * window / 1000)
    assert f"tran 1.0p {start + window + step:.6g}n 0 {step:.6g}n" in text


def test_settled_point_gives_the_timing_of_its_edge_only():
    # C falls and C_N rises with A low and B high: Y_A falls and Y_B rises 120 ps after the middle of the ramp
    spec, case, corner = CELLS["osm_pufsw_2"], settled_case(), CORNERS["typ"]
    point = points(corner)[0]
    start, window, ramp = point[3] * 1e-9, point[4] * 1e-9, ramp_ns(point[1]) * 1e-9
    names = ["v(c_n)", "v(c)", "v(y_a)", "v(y_b)", "i(vvdd)", "i(vc_n)", "i(vc)"]
    rows = []
    for step in range(int((start + window) / 1e-12) + 2):
        t = step * 1e-12
        c_n = edges(t, (start,), ramp)
        y_b = edges(t, (start + ramp / 2 + 0.11e-9,), 0.02e-9)
        rows.append((t, c_n * 1.2, (1 - c_n) * 1.2, (1 - y_b) * 1.2, y_b * 1.2, -1e-9, 0.0, 0.0))
    found = measure_point(spec, case, corner, point, wave_text(rows, names))
    assert {(arc.output, arc.related, rising) for arc, rising in found["timing"]} == {
        ("Y_A", "C", 0), ("Y_A", "C_N", 0), ("Y_B", "C", 1), ("Y_B", "C_N", 1)}
    for delay, _ in found["timing"].values():
        assert delay == pytest.approx(0.12e-9, abs=1e-12)
    assert found["energy"] == {} and found["charge"] == {}


def measured_rows(spec, corner, fresh, settled):
    """Rows of every run at every point: each arc's fall at fresh s in the case and at settled s in its
    settled run, every other edge at 50 ps; a charge on each toggled pin."""
    found = {}
    for case in runs(spec):
        timing, charge = {}, {}
        for arc in case.arcs:
            for rising in arc.edges:
                if rising == 0:
                    timing[arc, rising] = (settled if case.settled else fresh, 30e-12)
                elif not case.settled:
                    timing[arc, rising] = (50e-12, 30e-12)
        if not case.settled:
            charge = {(pin, rises): 4e-15 * corner.vdd for pin in (*case.toggled, *case.inverse) for rises in (0, 1)}
        found[case.name] = [{"timing": timing, "energy": {}, "charge": charge, "dip": {}} for _ in points(corner)]
    return found


@pytest.mark.parametrize("fresh, settled", [(100e-12, 120e-12), (120e-12, 100e-12)])
def test_tables_take_the_slower_history_in_both_orders(fresh, settled):
    spec, corner = CELLS["osm_pufsw_2"], CORNERS["typ"]
    tables = collect(spec, corner, measured_rows(spec, corner, fresh, settled))
    arc = Arc("Y_A", "C", "positive_unate", "!A&B")
    delays, _ = tables["timing"][arc, 0]
    assert delays[0][0] == pytest.approx(max(fresh, settled))


def test_tables_without_a_settled_run_fail():
    spec, corner = CELLS["osm_pufsw_2"], CORNERS["typ"]
    rows = measured_rows(spec, corner, 100e-12, 120e-12)
    del rows["C_a0_b1_settled"]
    with pytest.raises(measure.MeasureError, match="C_a0_b1_settled"):
        collect(spec, corner, rows)


# LATCH LEAKAGE

def test_leakage_deck_sets_and_prints_each_stored_state():
    spec = CELLS["osm_arb_2"]
    text = leakage_deck(spec, "A B Q QB VDD VSS".split(), CORNERS["typ"], "n.spice")
    assert "x3 vdd3 vdd3 q3 qb3 vdd3 0 osm_arb_2" in text
    assert ".nodeset v(x3.n_a)=0 v(x3.n_b)=1.2" in text and ".nodeset v(x4.n_a)=1.2 v(x4.n_b)=0" in text
    assert all(f'echo "q{k} = $&v(q{k})"' in text for k in range(len(spec.states)))


def leakage_log(q3):
    spec = CELLS["osm_arb_2"]
    lines = []
    for k, state in enumerate(spec.states):
        lines.append(f"leak{k} = 3e-10")
        for pin in spec.outputs:
            lines.append(f"{pin.lower()}{k} = {q3 if (k, pin) == (3, 'Q') else state[pin] * 1.2}")
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("share, ok", [(0.019, True), (0.021, False)])
def test_leakage_state_held_to_its_rails(share, ok):
    spec = CELLS["osm_arb_2"]
    log = leakage_log(1.2 * (1 - share))
    if ok:
        assert len(char.leakage_figures(spec, CORNERS["typ"], log, "leak")) == len(spec.states)
    else:
        with pytest.raises(char.CharError, match="state 3 should hold Q"):
            char.leakage_figures(spec, CORNERS["typ"], log, "leak")


def test_leakage_with_a_missing_output_fails():
    log = "\n".join(line for line in leakage_log(1.2).splitlines() if not line.startswith("qb4"))
    with pytest.raises(char.CharError, match="qb4"):
        char.leakage_figures(CELLS["osm_arb_2"], CORNERS["typ"], log, "leak")


# LATCH LIBERTY

def arb_tables(scale=1.0):
    spec = CELLS["osm_arb_2"]
    flat = [[scale * ((i + 1) * 1e-11 + j * 1e-12) for j in range(len(LOADS_PF))] for i in range(len(SLEWS_NS))]
    timing, power = {}, {}
    for case in spec.cases:
        for arc in case.arcs:
            for rising in arc.edges:
                timing[arc, rising] = (flat, flat)
                power[arc.output, arc.related, "", rising] = flat
    for pin, when in (("A", "B&QB"), ("B", "A&Q")):
        power[pin, None, when, 1] = power[pin, None, when, 0] = flat
    square = [[scale * (row * 3 + column - 4) * 1e-12 for column in range(3)] for row in range(3)]
    return {"timing": timing, "power": power, "capacitance": {pin: (5e-15, 5e-15) for pin in spec.inputs},
            "constraint": {constraint: square for constraint in spec.constraints}}


def arb_fragment(scale=1.0):
    spec = CELLS["osm_arb_2"]
    leakage = {tuple(state.items()): scale * 3e-10 for state in spec.states}
    return liberty.fragment(spec, arb_tables(scale), leakage, "test")


def test_latch_liberty():
    cell = libread.parse(liberty.library(CORNERS["typ"], [arb_fragment()])).one("cell", "osm_arb_2")
    latch = cell.one("latch")
    assert latch.name == "IQ IQN"
    assert (latch.attributes["enable"], latch.attributes["data_in"], latch.attributes["clear"]) == ("!B", "A", "!A")
    assert cell.one("pin", "QB").attributes["function"] == "B & !IQ"
    assert cell.one("pin", "B").attributes["clock"] == "true"
    opened = next(group for group in cell.one("pin", "Q").all("timing") if group.attributes["related_pin"] == "B")
    assert opened.attributes["timing_type"] == "falling_edge"
    assert opened.all("cell_rise") and not opened.all("cell_fall")
    whens = {group.attributes["when"] for group in cell.all("leakage_power")}
    assert {"A&B&Q&!QB", "A&B&!Q&QB"} <= whens


@pytest.mark.parametrize("kind", ["setup_rising", "hold_rising"])
def test_latch_constraint_tables(kind):
    cell = libread.parse(liberty.library(CORNERS["typ"], [arb_fragment()])).one("cell", "osm_arb_2")
    group = next(group for group in cell.one("pin", "A").all("timing") if group.attributes["timing_type"] == kind)
    assert group.attributes["related_pin"] == "B"
    table = libread.table(group.one("rise_constraint"))
    assert table.index_1 == list(CONSTRAINT_SLEWS_NS) and table.index_2 == list(CONSTRAINT_SLEWS_NS)
    # negative values stay: row 0 is -4, -3, -2 ps
    assert table.values[0] == pytest.approx([-0.004, -0.003, -0.002])
    assert table.values[2][1] == pytest.approx(0.003)
    # A falling is the clear, which no timing against B disturbs
    assert libread.table(group.one("fall_constraint")).values == [[0.0] * 3] * 3


# MULTI-CELL LIBERTY

def pufsw_fragment():
    spec = CELLS["osm_pufsw_2"]
    return liberty.fragment(spec, tables(), {tuple(state.items()): 1e-10 for state in spec.states}, "test")


def fake_run(monkeypatch, scale):
    spec = CELLS["osm_arb_2"]

    def characterise(spec, port_order, jobs, workers, netlist_name=None):
        leakage = {tuple(state.items()): scale * 3e-10 for state in spec.states}
        return {name: (dict(arb_tables(scale), dip={}), leakage) for name in ("typ", "slow")}

    monkeypatch.setattr(char, "extract", lambda cell, root: (root / "n.spice", list("A B Q QB VDD VSS".split())))
    def write_decks(spec, port_order, netlist, corners, folder):
        folder.mkdir(parents=True, exist_ok=True)
        return [(CORNERS["typ"], None, None)]

    monkeypatch.setattr(char, "write_decks", write_decks)
    monkeypatch.setattr(char, "cell_area", lambda cell, folder: 21.0)
    monkeypatch.setattr(char, "characterise", characterise)
    return spec


def test_rerun_replaces_only_its_own_groups(tmp_path, monkeypatch):
    out, lib = tmp_path / "char", tmp_path / "lib"
    lib.mkdir()
    (lib / "osmira_typ_1p20V_25C.lib").write_text(liberty.library(CORNERS["typ"], [pufsw_fragment()]))
    fake_run(monkeypatch, 1.0)
    assert char.main(["osm_arb_2", "--corner", "typ", "--out", str(out), "--lib", str(lib)]) == 0
    first = libread.parse((lib / "osmira_typ_1p20V_25C.lib").read_text())
    fake_run(monkeypatch, 2.0)
    assert char.main(["osm_arb_2", "--corner", "typ", "--out", str(out), "--lib", str(lib)]) == 0
    text = (lib / "osmira_typ_1p20V_25C.lib").read_text()
    second = libread.parse(text)
    assert [cell.name for cell in second.all("cell")] == ["osm_pufsw_2", "osm_arb_2"]
    assert second.one("cell", "osm_pufsw_2") == first.one("cell", "osm_pufsw_2")
    leakage = [float(top.one("cell", "osm_arb_2").attributes["cell_leakage_power"]) for top in (first, second)]
    assert leakage == [pytest.approx(300), pytest.approx(600)]
    assert text.count("cell (osm_arb_2)") == 1
    # only the corner run is written
    assert not (lib / "osmira_slow_1p08V_125C.lib").exists()


# NETLIST OPTION

def test_netlist_keeps_out_of_the_committed_liberty(tmp_path):
    netlist = tmp_path / "arb.spice"
    netlist.write_text(".subckt osm_arb_2 A B Q QB VDD VSS\n.ends\n")
    with pytest.raises(SystemExit) as stop:
        char.main(["osm_arb_2", "--netlist", str(netlist)])
    assert stop.value.code == 2


def test_netlist_ports_in_its_own_order(tmp_path):
    netlist = tmp_path / "arb.spice"
    netlist.write_text("* study\n.subckt osm_arb_2 B A QB Q VSS VDD\nXn1 Q A VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n")
    assert char.netlist_ports(netlist, "osm_arb_2") == "B A QB Q VSS VDD".split()


@pytest.mark.parametrize("text", [None, "* no subcircuit\n", ".subckt osm_arb_2 A B Q QB VDD VSS\n",
                                  ".subckt osm_arb_2 A B Q QB VDD VSS\nMn1 Q A VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n"])
def test_missing_or_garbled_netlist_fails(tmp_path, text):
    netlist = tmp_path / "arb.spice"
    if text is not None:
        netlist.write_text(text)
    with pytest.raises(char.CharError):
        char.netlist_ports(netlist, "osm_arb_2")


def test_netlist_run_names_its_source(tmp_path, monkeypatch):
    fake_run(monkeypatch, 1.0)
    netlist = tmp_path / "arb.spice"
    netlist.write_text(".subckt osm_arb_2 A B Q QB VDD VSS\n.ends\n")
    out, lib = tmp_path / "char", tmp_path / "lib"
    assert char.main(["osm_arb_2", "--corner", "typ", "--netlist", str(netlist), "--out", str(out),
                      "--lib", str(lib)]) == 0
    assert f"--netlist {netlist} */" in (out / "osm_arb_2" / "typ.lib").read_text()
