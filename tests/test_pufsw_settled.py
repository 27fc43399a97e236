import importlib.util
import shutil

import pytest

from osmira import ROOT, libread, spice
from osmira.char import CORNERS, measure

spec = importlib.util.spec_from_file_location("pufsw_settled", ROOT / "benches" / "pufsw_settled.py")
settled = importlib.util.module_from_spec(spec)
spec.loader.exec_module(settled)

TYP, SLOW = CORNERS["typ"], CORNERS["slow"]
NOT_A = {"A": 0, "B": 1}


# BOUND

def test_miss_just_past_five_percent():
    assert settled.miss(105.01e-12, 100e-12) > 1
    assert settled.miss(94.99e-12, 100e-12) > 1


def test_miss_just_inside_five_percent():
    assert settled.miss(104.99e-12, 100e-12) < 1
    assert settled.miss(95.01e-12, 100e-12) < 1


def test_miss_two_picosecond_floor():
    assert settled.miss(22.01e-12, 20e-12) > 1
    assert settled.miss(21.99e-12, 20e-12) < 1


@pytest.mark.parametrize("order", [1, -1])
def test_worst_takes_the_largest_miss_in_both_orders(order):
    entries = [(0.4, ("typ",)), (1.2, ("slow",))][::order]
    assert settled.worst(entries) == (1.2, ("slow",))


def test_worst_of_nothing_fails():
    with pytest.raises(settled.BenchError):
        settled.worst([])


# LIBERTY

def test_committed_tables_are_all_found():
    for corner in (TYP, SLOW):
        found = settled.tables(ROOT / "lib" / f"{corner.library}.lib", corner.name)
        assert len(found) == 16


def test_missing_library_fails(tmp_path):
    with pytest.raises(settled.BenchError):
        settled.tables(tmp_path / "none.lib", "typ")


def test_garbled_library_fails(tmp_path):
    text = (ROOT / "lib" / f"{TYP.library}.lib").read_text()
    path = tmp_path / "cut.lib"
    path.write_text(text[: len(text) // 2])
    with pytest.raises(settled.BenchError):
        settled.tables(path, "typ")


def without(text, start):
    """text with the group that starts at index start cut out, up to its closing brace."""
    depth, k = 0, text.index("{", start)
    while True:
        depth += {"{": 1, "}": -1}.get(text[k], 0)
        k += 1
        if depth == 0:
            return text[:start] + text[k:]


def test_library_without_an_arc_fails(tmp_path):
    text = (ROOT / "lib" / f"{TYP.library}.lib").read_text()
    cell = text.index("cell (osm_pufsw_2)")
    marker = text.index('related_pin : "C_N";', cell)
    path = tmp_path / "arcless.lib"
    path.write_text(without(text, text.rindex("timing ()", cell, marker)))
    with pytest.raises(settled.BenchError, match="no fall|no rise"):
        settled.tables(path, "typ")


def test_delay_table_without_its_transition_fails(tmp_path):
    text = (ROOT / "lib" / f"{TYP.library}.lib").read_text()
    marker = text.index('related_pin : "C";', text.index("cell (osm_pufsw_2)"))
    path = tmp_path / "half.lib"
    path.write_text(without(text, text.index("fall_transition", marker)))
    with pytest.raises(settled.BenchError, match="one of"):
        settled.tables(path, "typ")


# WAVEFORMS

def test_garbled_waveform_fails():
    with pytest.raises(measure.MeasureError):
        settled.measure("time v(c) v(c_n)\n1 2\n", TYP, NOT_A, 1, 0.0186, 0.001, "garbled")


def test_missing_waveform_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(settled.spice, "run", lambda *args, **kwargs: "")
    with pytest.raises(settled.BenchError, match="no waveform"):
        settled.simulate(["A", "B", "C", "C_N", "Y_A", "Y_B", "VDD", "VSS"], TYP, NOT_A, 1, tmp_path,
                         tmp_path / "none.spice", grid=[(0, 0.0186, 0.001)])


# COMMAND LINE

def test_unknown_corner_fails(capsys):
    assert settled.main(["--corner", "nokit"]) == 1
    assert "--corner" in capsys.readouterr().err


def test_missing_netlist_fails(tmp_path, capsys):
    assert settled.main(["--corner", "typ", "--netlist", str(tmp_path / "none.spice")]) == 1
    assert "no netlist" in capsys.readouterr().err


def test_header_with_two_corners_fails(tmp_path, capsys):
    header = tmp_path / "header.sp"
    header.write_text("* header\n")
    assert settled.main(["--corner", "typ,slow", "--header", str(header)]) == 1
    assert "one --corner" in capsys.readouterr().err


# SECOND SIMULATION
# The operating point stands for a C that has been high for a long time. A
# transient that holds C high for HOLD before it falls gives the same edge,
# and one that holds it for half a nanosecond gives the fresh node's edge.
HOLD_S = 100e-6
RAMP_S = 0.031e-9


def held_delay(netlist, port_order, hold_s, folder):
    """Y_A's fall from C's fall at slow, 18.6 ps, 1 fF, with C high for hold_s after a C-low operating point."""
    vdd = SLOW.vdd
    rise, fall = 50e-12, 50e-12 + RAMP_S + hold_s
    # breakpoints every 2 ps through the edge keep the step fine where it is timed
    marks = " ".join(f"{fall + k * 2e-12:.12e} 0" for k in range(500))
    nets = {"VDD": "vdd", "VSS": "0"}
    deck = "\n".join([
        "pufsw_settled second simulation",
        f".lib cornerMOSlv.lib mos_{SLOW.process}",
        f".temp {SLOW.temp}",
        f".include {netlist}",
        f"vvdd vdd 0 {vdd}",
        "va a 0 0",
        f"vb b 0 {vdd}",
        f"vc c 0 pwl(0 0 {rise:.12e} 0 {rise + RAMP_S:.12e} {vdd} {fall:.12e} {vdd} {fall + RAMP_S:.12e} 0)",
        f"vcn c_n 0 pwl(0 {vdd} {rise:.12e} {vdd} {rise + RAMP_S:.12e} 0 {fall:.12e} 0 {fall + RAMP_S:.12e} {vdd})",
        f"vmark mark 0 pwl(0 0 {marks})",
        f"xdut {' '.join(nets.get(port.upper(), port.lower()) for port in port_order)} osm_pufsw_2",
        "cya y_a 0 1f",
        "cyb y_b 0 1f",
        ".control",
        "set num_threads=1",
        f"tran 1p {fall + 1e-9:.12e} 0 {max(1e-12, hold_s / 2000):.6e}",
        f"meas tran delay trig v(c) val={vdd / 2} fall=1 targ v(y_a) val={vdd / 2} fall=1",
        "quit",
        ".endc",
        ".end",
    ]) + "\n"
    return spice.figures(spice.run(deck, "held", folder), ["delay"], "held")["delay"]


@pytest.fixture(scope="module")
def slow_point(netlist, tmp_path_factory):
    folder = tmp_path_factory.mktemp("settled")
    shutil.copy(netlist, folder / "cell.spice")
    port_order = spice.subckt((folder / "cell.spice").read_text(), "osm_pufsw_2")[0]
    rows = settled.simulate(port_order, SLOW, NOT_A, 1, folder, folder / "cell.spice", grid=[(0, 0.0186, 0.001)])
    return folder, port_order, rows


def test_operating_point_is_the_long_held_node(slow_point):
    folder, port_order, rows = slow_point
    bench = rows[0][2]["Y_A", "C", 0][0]
    held = held_delay(folder / "cell.spice", port_order, HOLD_S, folder)
    fresh = held_delay(folder / "cell.spice", port_order, 0.5e-9, folder)
    assert held == pytest.approx(bench, rel=0.01)
    # the two histories are told apart
    assert bench > 1.05 * fresh


def test_table_with_the_fresh_node_is_caught(slow_point):
    """A table holding the fresh node's edge at this point is out of the bound."""
    folder, port_order, rows = slow_point
    fresh = held_delay(folder / "cell.spice", port_order, 0.5e-9, folder)
    library = settled.tables(ROOT / "lib" / f"{SLOW.library}.lib", "slow")
    delay, transition = library["Y_A", "C", "!A&B", 0]
    values = [row[:] for row in delay.values]
    values[0][0] = fresh * 1e9
    library["Y_A", "C", "!A&B", 0] = (libread.Table(delay.index_1, delay.index_2, values), transition)
    compared = settled.compare({"slow": library}, [("slow", NOT_A, rows)])
    planted = [share for share, row in compared if row[2:6] == ("Y_A", "C", 0, "delay")]
    assert len(planted) == 1 and planted[0] > 1


def test_committed_library_holds_at_the_point(slow_point):
    folder, port_order, rows = slow_point
    library = settled.tables(ROOT / "lib" / f"{SLOW.library}.lib", "slow")
    share, row = settled.worst(settled.compare({"slow": library}, [("slow", NOT_A, rows)]))
    assert share <= 1, row


# REPORT

def entry(share, slew, kind="delay"):
    return (share, ("typ", "!A&B", "Y_A", "C", 0, kind, slew, 0.001, 100e-12 * (1 + share / 20), 100e-12))


@pytest.mark.parametrize("order", [1, -1])
def test_report_gives_each_table_its_worst_point(order):
    compared = [entry(0.2, 0.0186), entry(1.5, 0.174), entry(0.1, 0.0186, "transition")][::order]
    text = settled.report(compared, "python3 benches/pufsw_settled.py", "0" * 64, ROOT / "n.spice", ROOT / "lib")
    rows = [line for line in text.splitlines() if line.startswith("typ ")]
    assert len(rows) == 2
    delay = next(line for line in rows if " delay " in line).split()
    assert (delay[6], delay[-1]) == ("0.174", "1.50")
    assert "# typ: miss 1.50, delay of Y_A fall from C when !A&B, 0.174 ns" in text
    assert "on n.spice " in text and "against lib/" in text
