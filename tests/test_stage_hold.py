import importlib.util
import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "stage_hold"

spec = importlib.util.spec_from_file_location("stage_hold", ROOT / "benches" / "stage_hold.py")
stage_hold = importlib.util.module_from_spec(spec)
spec.loader.exec_module(stage_hold)
sizing = stage_hold.sizing
BenchError = stage_hold.BenchError

VDDS = sorted({vdd for _, _, vdd in sizing.hold_corners(sensor=True)})


def case(name):
    return (CASES / name).read_text()


def ngspice():
    path = shutil.which("ngspice")
    assert path, "ngspice is not on PATH, so the hold check cannot run"
    return path


# OUTPUT PARSING

def test_parse_good_output():
    figures = stage_hold.read_output(0, case("good.out"), "", "good")
    assert figures == pytest.approx(
        {"node_fraction": 0.1623316, "out_volts": 1.199995, "pre_microamps": 102.0169}, rel=1e-9)


@pytest.mark.parametrize("name, message", [
    ("missing.out", "printed 0 times"),
    ("twice.out", "printed 2 times"),
    ("nan.out", "not a number"),
    ("minus_nan.out", "not a number"),
    ("garbage.out", "not a number"),
    ("next_line.out", "not a number"),
    ("empty.out", "printed 0 times"),
    ("unsolved.out", "printed 0 times"),
])
def test_parse_bad_output(name, message):
    with pytest.raises(BenchError, match=message):
        stage_hold.read_output(0, case(name), "", name)


def test_failed_exit():
    with pytest.raises(BenchError, match="ngspice exit 1") as error:
        stage_hold.read_output(1, case("failed.out"), case("failed.err"), "failed")
    assert "mos_zz not found" in str(error.value)


def test_failed_exit_with_figures():
    # A crash after the prints must still fail the corner.
    with pytest.raises(BenchError, match="ngspice exit 1"):
        stage_hold.read_output(1, case("good.out"), "", "good")


# WORST CASE PICK

def row(fraction, out, corner):
    return {"node_fraction": fraction, "out_volts": out, "pre_microamps": 100.0}, corner


@pytest.mark.parametrize("flip", [False, True])
def test_worst_fraction(flip):
    rows = [row(0.12, 1.20, ("tt", -40, 1.20)), row(0.27, 1.20, ("sf", 125, 0.99))]
    if flip:
        rows.reverse()
    figures, corner = stage_hold.worst_fraction(rows)
    assert figures["node_fraction"] == 0.27
    assert corner == ("sf", 125, 0.99)


@pytest.mark.parametrize("flip", [False, True])
def test_worst_droop(flip):
    # The lower output is not the worse one because the supplies differ.
    rows = [row(0.2, 1.0790, ("ss", 125, 1.08)), row(0.2, 1.3150, ("ff", 125, 1.32))]
    if flip:
        rows.reverse()
    figures, corner = stage_hold.worst_droop(rows)
    assert figures["out_volts"] == 1.3150
    assert corner == ("ff", 125, 1.32)


# HOLD LIMIT

@pytest.mark.parametrize("vdd", VDDS)
@pytest.mark.parametrize("fraction, ok", [(0.3, True), (0.3001, False)])
def test_hold_limit(fraction, ok, vdd):
    figures, _ = row(fraction, vdd, ("tt", 25, vdd))
    assert stage_hold.holds(figures, vdd) is ok


def canned_results(fraction_at_worst):
    corners = sizing.hold_corners(sensor=True)
    results = {}
    for height in stage_hold.DECKS:
        for corner in corners + [stage_hold.CURRENT_CORNER]:
            results[(height, *corner)] = row(0.2, corner[2], corner)[0]
    results[(3, "sf", 125, 0.99)] = row(fraction_at_worst, 0.99, None)[0]
    return corners, results


@pytest.mark.parametrize("fraction, code", [(0.3, 0), (0.3001, 1)])
def test_main_exit(monkeypatch, capsys, fraction, code):
    monkeypatch.setattr(stage_hold, "hold_results", lambda: canned_results(fraction))
    assert stage_hold.main() == code
    failures = [line for line in capsys.readouterr().out.splitlines() if "FAIL" in line]
    assert failures == ([] if code == 0 else ["  FAIL sf 125 C 0.99 V above 0.3 VDD"])


def test_main_bench_error(monkeypatch):
    def broken():
        raise BenchError("two-high tt 25 C 1.2 V: node_fraction printed 0 times")
    monkeypatch.setattr(stage_hold, "hold_results", broken)
    assert stage_hold.main() == 1


# SECOND METHOD

def tree_lines(height, width):
    # The held branch has every gate at VDD and the other branch every gate at VSS.
    lines = []
    for branch, gate in (("on", "vdd"), ("off", "0")):
        nodes = ["n"] + [f"{branch}{index}" for index in range(1, height)] + ["0"]
        for index in range(height):
            lines.append(f"X{branch}{index} {nodes[index]} {gate} {nodes[index + 1]} 0 "
                         f"sg13_lv_nmos w={width}u l={sizing.LENGTH}u")
    return lines


def crossing_deck(height, vdd, temp):
    stage = sizing.stage(height)
    return "\n".join([
        "Held node by DC sweep, tree against precharge",
        ".lib cornerMOSlv.lib mos_tt",
        f".temp {temp}",
        f"Vvdd vdd 0 {vdd}",
        "Vn n 0 0",
        *tree_lines(height, stage.tree),
        "Vpre vdd pre_src 0",
        f"Xpre n 0 pre_src vdd sg13_lv_pmos w={stage.precharge}u l={sizing.LENGTH}u",
        f"Xkeep n vdd vdd vdd sg13_lv_pmos w={stage.keeper}u l={stage.keeper_length}u",
        ".control",
        "set num_threads=1",
        f"dc Vn 0 {vdd} 1m",
        "wrdata sweep.txt i(vn) i(vpre)",
        ".endc",
        ".end",
        "",
    ])


def held_by_crossing(height, vdd, temp, folder):
    shutil.copy(stage_hold.spiceinit(), folder / ".spiceinit")
    (folder / "deck.sp").write_text(crossing_deck(height, vdd, temp))
    result = subprocess.run(
        [ngspice(), "-b", "deck.sp"],
        cwd=folder,
        env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"),
        capture_output=True,
        text=True,
    )
    assert result.returncode == 0, result.stdout + result.stderr

    # Net current leaves n through Vn while the precharge wins and enters once the tree wins.
    points = [[float(value) for value in line.split()]
              for line in (folder / "sweep.txt").read_text().splitlines() if line.strip()]
    assert len(points) == round(vdd / 1e-3) + 1
    crossings = []
    for (v0, net0, _, pre0), (v1, net1, _, pre1) in zip(points, points[1:]):
        if net0 > 0 >= net1:
            share = net0 / (net0 - net1)
            crossings.append((v0 + share * (v1 - v0), pre0 + share * (pre1 - pre0)))
    assert len(crossings) == 1, f"{len(crossings)} crossings in the sweep"
    node, precharge = crossings[0]
    return node / vdd, precharge * 1e6


@pytest.mark.parametrize("height", sorted(stage_hold.DECKS))
def test_held_node_by_dc_sweep(height, tmp_path):
    ngspice()
    process, temp, vdd = stage_hold.CURRENT_CORNER
    figures = stage_hold.run(height, process, temp, vdd)
    fraction, precharge = held_by_crossing(height, vdd, temp, tmp_path)
    assert 0.05 < fraction < sizing.HOLD_FRACTION
    assert figures["node_fraction"] == pytest.approx(fraction, rel=0.05)
    assert figures["pre_microamps"] == pytest.approx(precharge, rel=0.05)


# WHOLE BENCH

def test_bench_holds_every_corner():
    ngspice()
    corners, results = stage_hold.hold_results()
    assert len(corners) == 20
    assert len(results) == len(stage_hold.DECKS) * (len(corners) + 1)
    failures = [
        f"{stage_hold.HEIGHT_NAMES[height]} {process} {temp} C {vdd} V: "
        f"{results[(height, process, temp, vdd)]['node_fraction']:.4f}"
        for height in stage_hold.DECKS
        for process, temp, vdd in corners
        if not stage_hold.holds(results[(height, process, temp, vdd)], vdd)
    ]
    assert failures == []
