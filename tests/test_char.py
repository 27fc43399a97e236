import subprocess
import sys

import pytest

from osmira import ROOT, libread
from osmira.char import CELLS, CORNERS, LOADS_PF, SLEWS_NS, Arc, liberty
from osmira.char import __main__ as char
from osmira.char import measure
from osmira.char.decks import case_deck, leakage_deck, points, ramp_ns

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


def test_liberty_round_trip():
    spec = CELLS["osm_pufsw_2"]
    leakage = {tuple(state.items()): 1e-10 for state in spec.states}
    text = liberty.library(CORNERS["typ"], [(spec, tables(), leakage)], "test")
    assert text.startswith("/* Generated by test")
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
    spec = CELLS["osm_pufsw_2"]
    leakage = {tuple(state.items()): 1e-10 for state in spec.states}
    cell = libread.parse(liberty.library(CORNERS["typ"], [(spec, tables(), leakage)], "test")).one("cell", "osm_pufsw_2")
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
