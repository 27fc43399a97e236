import shutil
from pathlib import Path

import pytest

from osmira import ROOT, datasheet, libread, spice, verilog
from osmira.char import CELLS, CORNERS, LOADS_PF, SLEWS_NS, liberty, measure
from osmira.char.decks import leakage_deck, points
from osmira.char.tables import measure_point

CASES = Path(__file__).parent / "cases" / "char_probe"
TYP = ROOT / "lib" / "osmira_typ_1p20V_25C.lib"
SLOW = ROOT / "lib" / "osmira_slow_1p08V_125C.lib"
NAMES = ["v(a)", "v(y)", "i(vvdd)"]


def cell_of(path):
    return libread.parse(path.read_text(), str(path)).one("cell", "osm_pufsw_2")


def arc(cell, output, related):
    found = [group for group in cell.one("pin", output).all("timing") if group.attributes["related_pin"] == related]
    assert len(found) == 1
    return found[0]


def power(cell, output, related):
    found = [group for group in cell.one("pin", output).all("internal_power")
             if group.attributes["related_pin"] == related]
    assert len(found) == 1
    return found[0]


def wave_text(rows, names=NAMES):
    return "\n".join(["time " + " ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]) + "\n"


# SECOND SIMULATION

def test_second_deck_against_the_slow_liberty(netlist, tmp_path):
    # our own deck measures with .meas, drives both side states and reads pin A by AC and by charge
    shutil.copy(netlist, tmp_path / netlist.name)
    names = [f"{edge}_{kind}_{side}" for side in (1, 2) for edge in ("rise", "fall") for kind in ("delay", "slew")]
    names += [f"{edge}_charge_{k}" for k in (3, 4) for edge in ("rise", "fall")] + ["low_cap", "high_cap"]
    out = spice.run((CASES / "a_to_y_a_slow.sp").read_text(), "a_to_y_a_slow", tmp_path)
    found = spice.figures(out, names, "a_to_y_a_slow")
    cell = cell_of(SLOW)

    # grid point 329.4 ps, 6 fF, off the diagonal so that a transposed table shows
    assert SLEWS_NS[3] == 0.3294 and LOADS_PF[1] == 0.006
    timing = arc(cell, "Y_A", "A")
    for kind, table in (("rise_delay", "cell_rise"), ("rise_slew", "rise_transition"),
                        ("fall_delay", "cell_fall"), ("fall_slew", "fall_transition")):
        ours = max(found[f"{kind}_1"], found[f"{kind}_2"]) * 1e9
        listed = libread.table(timing.one(table)).values[3][1]
        assert ours == pytest.approx(listed, rel=0.02, abs=0.002), kind

    pin = cell.one("pin", "A").attributes
    small_signal = (found["low_cap"] + found["high_cap"]) / 2 * 1e12
    assert small_signal == pytest.approx(float(pin["capacitance"]), rel=0.15)
    rise = -(found["rise_charge_3"] + found["rise_charge_4"]) / 2 / 1.08 * 1e12
    fall = (found["fall_charge_3"] + found["fall_charge_4"]) / 2 / 1.08 * 1e12
    assert rise > fall and float(pin["rise_capacitance"]) > float(pin["fall_capacitance"])
    assert rise == pytest.approx(float(pin["rise_capacitance"]), rel=0.03)
    assert fall == pytest.approx(float(pin["fall_capacitance"]), rel=0.03)


# ENERGY

def test_energy_of_a_ringing_tail():
    # 1 mA for 0.1 ns at 0.5 ns and 100 uA held from 1 ns, then the same with +-0.5 uA of ringing from 2 ns
    def supply(ring):
        rows = []
        for step in range(301):
            current = (1e-4 if step >= 100 else 0.0) + (1e-3 if 50 <= step < 60 else 0.0)
            if step >= 200:
                current += ring if step % 2 else -ring
            rows.append((step * 1e-11, 0.0, 0.0, -current))
        found = measure.read_wrdata(wave_text(rows), NAMES, "ringing")
        return measure.energy(found, "i(vvdd)", 1.2, 0, 3e-9)

    # 1.2 V x 100 uA x 5 ps, the trapezoid's half step where the held current starts
    assert supply(0.0) == pytest.approx(0.6e-15, abs=0.01e-15)
    assert supply(0.5e-6) == pytest.approx(supply(0.0), abs=0.2e-15)


def test_rise_energy_of_the_slow_heavy_point():
    text = (CASES / "a_rise_slow_100ff.txt").read_text().split("\n", 1)[1]
    found = measure.read_wrdata(text, ["v(a)", "v(y_a)", "v(y_b)", "i(vvdd)", "i(va)"], "a_rise_slow_100ff")
    internal = measure.energy(found, "i(vvdd)", 1.08, 0.05e-9, 7.921e-9) - 100e-15 * 1.08 ** 2 / 2
    # energy_window_slow.sp gives 9.45 fJ with the window 1.5 and 2 times as long
    assert internal == pytest.approx(9.45e-15, abs=0.5e-15)


# CROSSINGS

def test_slew_of_an_edge_after_a_bump():
    def output(t):
        if 0.3e-9 <= t < 0.6e-9:
            return 0.36 * (1 - abs(t - 0.45e-9) / 0.15e-9)
        return min(max((t - 1e-9) / 1e-9, 0.0), 1.0) * 1.2
    rows = [(k * 1e-11, 0.0, output(k * 1e-11), 0.0) for k in range(401)]
    found = measure.read_wrdata(wave_text(rows), NAMES, "bump")
    delay, slew = measure.edge(found, "v(y)", 1.2, True, 0, 4e-9, 0.5e-9, "bump")
    assert delay == pytest.approx(1.0e-9, abs=1e-15)
    assert slew == pytest.approx(0.6e-9, abs=1e-14)


def test_delay_follows_the_recorded_input():
    # A and Y_A as they would come out if the ramp had not moved with alterparam
    spec = CELLS["osm_pufsw_2"]
    case = next(case for case in spec.cases if case.name == "A_c0_b0")
    corner = CORNERS["typ"]
    point = points(corner)[0]
    start, window, ramp = point[3] * 1e-9, point[4] * 1e-9, 0.031e-9
    late = 0.2e-9

    def level(t, rise, fall, length):
        up = min(max((t - rise) / length, 0.0), 1.0)
        down = min(max((t - fall) / length, 0.0), 1.0)
        return (up - down) * 1.2

    rows = []
    for step in range(int((start + 2 * window + ramp) / 1e-12)):
        t = step * 1e-12
        a = level(t, start + late, start + window + late, ramp)
        y = level(t, start + late + ramp / 2 + 0.09e-9, start + window + late + ramp / 2 + 0.09e-9, 0.02e-9)
        rows.append((t, a, y, 0.0, -1e-9, 0.0))
    names = ["v(a)", "v(y_a)", "v(y_b)", "i(vvdd)", "i(va)"]
    try:
        found = measure_point(spec, case, corner, point, wave_text(rows, names))
    except measure.MeasureError:
        return
    for delay, _ in found["timing"].values():
        assert delay == pytest.approx(0.1e-9, abs=1e-12)


# LIBERTY READER

def one_table(index_1, values):
    text = ("library (t) { cell (c) { pin (Y) { timing () { related_pin : \"A\";\n"
            f'cell_rise (t) {{ index_1 ("{index_1}"); index_2 ("0.001, 0.1"); values ({values}); }}\n'
            "} } } }\n")
    return libread.table(libread.parse(text).one("cell").one("pin").one("timing").one("cell_rise"))


def test_descending_index_is_refused():
    with pytest.raises(libread.LibertyError):
        # read as it stands, 0.2 gives 2.33 where the table says 2.5
        one_table("0.6, 0.3, 0.1", '"1, 1", "2, 2", "3, 3"').at(0.2, 0.001)


def test_ragged_rows_are_refused():
    with pytest.raises(libread.LibertyError):
        one_table("0.1, 0.6", '"1, 2, 3", "4"')


# SPECIFY

def test_every_specify_entry_is_its_grid_point():
    # 96.6 ps is index_1 point 1 and 6 fF index_2 point 1; each entry is the larger of the pair's arcs there
    assert SLEWS_NS[1] == verilog.SPECIFY_SLEW_NS and LOADS_PF[1] == verilog.SPECIFY_LOAD_PF
    cell = cell_of(TYP)
    expected = {}
    for pin in cell.all("pin"):
        for timing in pin.all("timing"):
            pair = tuple(libread.table(timing.one(kind)).values[1][1] for kind in ("cell_rise", "cell_fall"))
            key = (timing.attributes["related_pin"], pin.name)
            expected[key] = tuple(map(max, expected.get(key, pair), pair))
    model = (ROOT / "verilog" / "osm_pufsw_2.v").read_text()
    assert len(expected) == 8
    for (source, target), (rise, fall) in expected.items():
        assert f"({source} => {target}) = ({rise:.4f}, {fall:.4f});" in model


def test_specify_of_a_missing_cell_fails():
    with pytest.raises(libread.LibertyError):
        verilog.path_delays(TYP.read_text(), "osm_nocell", str(TYP))


# LEAKAGE

def test_leakage_deck_ties_what_the_when_says():
    # a port order unlike the spec's, so a label taken from position would show
    spec = CELLS["osm_pufsw_2"]
    ports = "C_N Y_B B VSS A Y_A C VDD".split()
    deck = leakage_deck(spec, ports, CORNERS["typ"], "n.spice")
    leakage = {tuple(state.items()): 1e-9 * (k + 1) for k, state in enumerate(spec.states)}
    text = "\n".join(liberty.cell_group(spec, {"timing": {}, "power": {}, "capacitance": {
        pin: (1e-15, 1e-15) for pin in spec.inputs}}, leakage))
    whens = {round(float(group.attributes["value"])): group.attributes["when"]
             for group in libread.parse("library (t) {\n" + text + "\n}\n").one("cell").all("leakage_power")}
    for k in range(len(spec.states)):
        nets = next(line for line in deck.splitlines() if line.startswith(f"x{k} ")).split()[1:-1]
        tied = {port: net for port, net in zip(ports, nets)}
        high = f"vdd{k}"
        assert tied["VDD"] == high
        expected = "&".join(("" if tied[pin] == high else "!") + pin for pin in ("A", "B", "C"))
        assert tied["C_N"] == ("0" if tied["C"] == high else high)
        assert whens[1000 * (k + 1)] == expected


# DATASHEET

def test_held_current_stays_out_of_switching_energy():
    cell = cell_of(TYP)
    held = [float(group.attributes["value"]) for group in cell.all("leakage_power")
            if group.attributes["when"] == "A&!B&!C"][0] * 1e-12
    group = power(cell, "Y_A", "A")
    rise, fall = (libread.table(group.one(kind)) for kind in ("rise_power", "fall_power"))
    gap = [(fall.values[i][1] - rise.values[i][1]) * 1e-12 for i in (0, 4)]
    ramps = [SLEWS_NS[i] / 0.6 * 1e-9 for i in (0, 4)]
    slope = (gap[1] - gap[0]) / (ramps[1] - ramps[0])
    claimed = "does not appear as switching energy" in datasheet.pufsw_2()
    assert not claimed or abs(slope) < 0.1 * held


# POWER OF A TOGGLE WITHOUT AN OUTPUT CHANGE

def test_challenge_has_power_when_no_output_changes():
    assert cell_of(TYP).one("pin", "C").all("internal_power")
