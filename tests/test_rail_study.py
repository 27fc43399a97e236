import importlib.util
import os
import re
import shutil
from dataclasses import replace
from pathlib import Path

import pytest

from osmira import ROOT, spice

CASES = ROOT / "tests" / "cases" / "rail_study"

spec = importlib.util.spec_from_file_location("rail_study", ROOT / "benches" / "rail_study.py")
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)
StudyError = study.StudyError
Pulse = study.Pulse
Design = study.Design
TYPICAL = study.TYPICAL
COLUMNS = study.chain_columns(1)
WAYS = {way.name: way for way in study.WAYS}


def case(name):
    return (CASES / name).read_text()


CASE_LAUNCH = study.Launch(fall=2.6e-9, stop=6.6e-9, metered=True)


def chain_case(text, launch=CASE_LAUNCH):
    wave = study.sizing_study.read_wave(text, COLUMNS, "case", launch.stop)
    return study.chain_figures(wave, 1.2, launch, 1, "case")


def with_current(text, after, amps):
    """The case with every supply current from time `after` on replaced."""
    lines = text.splitlines()
    for index, line in enumerate(lines[1:], 1):
        words = line.split()
        if float(words[0]) > after:
            lines[index] = " ".join(words[:-1] + [f"{-amps:.8e}"])
    return "\n".join(lines) + "\n"


def ngspice():
    assert shutil.which("ngspice"), "ngspice is not on PATH, so the study cannot run"


# MEASUREMENT, ON WAVEFORMS WRITTEN APART

def test_chain_case_by_hand():
    figures = chain_case(case("chain_good.txt"))
    assert figures["rise"]["a", 0] == pytest.approx(110e-12)
    assert figures["rise"]["a", 1] == pytest.approx(160e-12)
    assert figures["rise"]["b", 1] == pytest.approx(162.5e-12)
    assert figures["fall"]["b", 1] == pytest.approx(2660e-12)
    assert figures["pulse"]["a", 1] == Pulse("ok", pytest.approx(2500e-12))
    assert "held" not in figures
    assert chain_case(case("chain_held.txt"), study.HELD)["held"] == pytest.approx(200e-6)
    assert study.valid(figures, 1) == pytest.approx(2660e-12 - 162.5e-12)
    assert study.skew(figures, 1) == pytest.approx(2.5e-12)

    # 1 mA for 100 ps, 200 uA for 2350 ps and 0.5 mA for 100 ps, at 1.2 V, the idle 1 nA taken off
    assert study.launch_energy(figures, 1e-9, 1.2) == pytest.approx(1.2 * (1e-13 + 4.7e-13 + 5e-14), rel=1e-5)


@pytest.mark.parametrize("amps, fails", [(9.9e-6, False), (10.1e-6, True)])
def test_back_at_idle(amps, fails):
    text = with_current(case("chain_good.txt"), 2.8e-9, amps)
    if fails:
        with pytest.raises(StudyError, match="not back at idle"):
            chain_case(text)
    else:
        assert chain_case(text)["charge"] > 0


def test_held_window_needs_risen_outputs():
    text = case("chain_held.txt").replace("2.60000000e-09  1.20000000e+00  1.20000000e+00  1.20000000e+00",
                                          "2.60000000e-09  1.20000000e+00  1.20000000e+00  1.00000000e+00", 1)
    with pytest.raises(StudyError, match="has not risen"):
        chain_case(text, study.HELD)


def test_output_left_high():
    text = case("chain_good.txt")
    lines = text.splitlines()
    lines[-1] = lines[-1].replace(" 0.00000000e+00 -1.00000000e-09", " 1.00000000e+00 -1.00000000e-09")
    with pytest.raises(StudyError, match="not back low"):
        chain_case("\n".join(lines) + "\n")


def test_garbled_waveform():
    with pytest.raises(StudyError, match="not numeric"):
        chain_case(case("chain_garbled.txt"))


def test_cut_waveform():
    text = "\n".join(case("chain_good.txt").splitlines()[:-2]) + "\n"
    with pytest.raises(StudyError, match="ends at"):
        chain_case(text)


def test_missing_crossing():
    figures = chain_case(case("chain_no_rise.txt"), replace(CASE_LAUNCH, metered=False))
    assert figures["rise"]["b", 1] is None
    assert figures["pulse"]["b", 1] == Pulse("dead")
    with pytest.raises(StudyError, match="b1 never rises"):
        study.arrival(figures, 1)
    with pytest.raises(StudyError, match="b1 never rises"):
        study.skew(figures, 1)
    with pytest.raises(StudyError, match="b1 never falls"):
        study.valid(figures, 1)


def test_energy_needs_a_metered_run():
    with pytest.raises(StudyError, match="not metered"):
        study.launch_energy(chain_case(case("chain_held.txt"), study.HELD), 0.0, 1.2)


def test_delay_needs_two_stages():
    figures = chain_case(case("chain_good.txt"))
    with pytest.raises(StudyError, match="two stages"):
        study.stage_delay(figures, 1)


def test_delays_by_hand():
    rise = {(rail, index): 100e-12 * index + (2e-12 if rail == "b" else 0) for rail in "ab" for index in range(4)}
    fall = {(rail, index): 1e-9 + 60e-12 * index for rail in "ab" for index in range(4)}
    figures = {"rise": rise, "fall": fall}
    assert study.stage_delay(figures, 3) == pytest.approx(100e-12)
    assert study.fall_delay(figures, 3) == pytest.approx(60e-12)
    assert study.arrival(figures, 3) == pytest.approx(302e-12)
    rise["a", 3] = None
    with pytest.raises(StudyError, match="rail a does not rise"):
        study.stage_delay(figures, 3)


def test_energy_launch_falls_on_the_next_picosecond():
    rise = {("a", 8): 774.2e-12, ("b", 8): 775.01e-12}
    launch = study.energy_launch({"rise": rise})
    assert launch.fall == pytest.approx(776e-12)
    assert launch.stop == pytest.approx(776e-12 + study.SETTLE)


def test_hold_case_by_hand():
    figures = study.hold_figures(study.sizing_study.read_wave(case("hold_good.txt"), study.HOLD_COLUMNS, "case"),
                                 1.2, "case")
    assert figures["held"] == pytest.approx(0.31 / 1.2)
    assert figures["kept"] == pytest.approx(1.08 / 1.2)


@pytest.mark.parametrize("moved, fails", [(0.999e-3, False), (1.001e-3, True)])
def test_hold_settled(moved, fails):
    text = case("hold_good.txt").replace("9.50000000e-07  1.20000000e+00  3.10000000e-01",
                                         f"9.50000000e-07  1.20000000e+00  {0.31 + moved:.8e}")
    wave = study.sizing_study.read_wave(text, study.HOLD_COLUMNS, "case")
    if fails:
        with pytest.raises(StudyError, match="not settled"):
            study.hold_figures(wave, 1.2, "case")
    else:
        assert study.hold_figures(wave, 1.2, "case")["held"] == pytest.approx(0.31 / 1.2)


def test_hold_wrong_outputs():
    text = case("hold_good.txt").replace(" 1.20000000e+00  0.00000000e+00\n", " 1.20000000e+00  1.00000000e+00\n")
    wave = study.sizing_study.read_wave(text, study.HOLD_COLUMNS, "case")
    with pytest.raises(StudyError, match="not Y_A high and Y_B low"):
        study.hold_figures(wave, 1.2, "case")


def test_operating_point_output():
    assert study.op_figures(case("op_good.out"), 1.2, "held", "case") == pytest.approx(1.632115e-3)


@pytest.mark.parametrize("edit, message", [
    (("last_b = 1.195734e+00\n", ""), "last_b not printed"),
    (("supply_current = 1.632115e-03", "supply_current = nan"), "not a number"),
    (("supply_current = 1.632115e-03", "supply_current = 1.63x"), "not a number"),
    (("last_a = 1.195734e+00", "last_a = 0.6"), "not held"),
])
def test_bad_operating_point(edit, message):
    with pytest.raises((StudyError, spice.SpiceError), match=message):
        study.op_figures(case("op_good.out").replace(*edit), 1.2, "held", "case")


@pytest.mark.parametrize("volts, state", [
    (1.08, "ok"), (1.0799, "mid"), (0.12, "wrong"), (0.1201, "mid"),
])
def test_reading_limits(volts, state):
    assert study.reading(volts, 1, 1.2) == state


@pytest.mark.parametrize("transient, fails", [(102.0e-6 + 1.001e-6 + 2.04e-6, True),
                                              (102.0e-6 + 0.999e-6 + 2.04e-6, False)])
def test_held_agreement(transient, fails):
    if fails:
        with pytest.raises(StudyError, match="disagree|but"):
            study.check_held(transient, 102.0e-6, "case")
    else:
        study.check_held(transient, 102.0e-6, "case")


# PICKS

def rows(first, second):
    return [(first, ("sf", 125, 1.08)), (second, ("ff", -40, 1.32))]


@pytest.mark.parametrize("flip", [False, True])
def test_worst_hold_and_kept(flip):
    found = rows({"held": 0.25, "kept": 0.98}, {"held": 0.27, "kept": 0.95})
    if flip:
        found.reverse()
    assert study.worst_hold(found) == (0.27, ("ff", -40, 1.32))
    assert study.worst_kept(found) == (0.95, ("ff", -40, 1.32))


@pytest.mark.parametrize("fraction, ok", [(0.3, True), (0.3001, False)])
def test_hold_bound(fraction, ok):
    assert study.holds(fraction) is ok


def summary(held, hold=0.2, pulse=Pulse("ok", 150e-12)):
    return {"held": held, "hold": (hold, ("sf", 125, 1.08)),
            "pulses": {corner: [(pulse, pulse)] for corner in study.PULSE_CORNERS}}


@pytest.mark.parametrize("flip", [False, True])
def test_weakest(flip):
    strong = study.Way("5", "strong", Design("ratioed", 0.4))
    weak = study.Way("5", "weak", Design("ratioed", 0.2))
    dead = study.Way("5", "dead", Design("ratioed", 0.15))
    loose = study.Way("5", "loose", Design("ratioed", 0.6))
    summaries = {strong: summary(80e-6), weak: summary(40e-6), dead: summary(30e-6, pulse=Pulse("stuck")),
                 loose: summary(20e-6, hold=0.3001)}
    ways = [strong, weak, dead, loose]
    if flip:
        ways.reverse()
    assert study.weakest(ways, summaries) == weak
    with pytest.raises(StudyError, match="no ratioed design"):
        study.weakest([dead, loose], summaries)


def test_transfer_by_hand():
    way = WAYS["present"]

    def launched(skew_out_1, skew_out_8, given):
        rise = {("a", index): 100e-12 * index for index in range(9)}
        rise.update({("b", index): 100e-12 * index for index in range(9)})
        rise["b", 0] += given
        rise["b", 1] += skew_out_1
        rise["b", 8] += skew_out_8
        return {"rise": rise}

    results = {("chain", way.design, TYPICAL, study.skew_launch(way, 0.0)): launched(0.1e-12, 0.3e-12, 0.0)}
    for given in study.SKEWS:
        results[("chain", way.design, TYPICAL, study.skew_launch(way, given))] = \
            launched(0.1e-12 + 1.1 * given, 0.3e-12 + 2 * given, given)
    found = study.transfer(results, way)
    for given in study.SKEWS:
        assert found[given, 1] == pytest.approx(1.1)
        assert found[given, 8] == pytest.approx(2.0)

    results[("chain", way.design, TYPICAL, study.skew_launch(way, 5e-12))]["rise"]["b", 0] += 0.011e-12
    with pytest.raises(StudyError, match="launched with 5.011 ps"):
        study.transfer(results, way)


# SINGLE-PIN STEPS

def test_walk_takes_every_step_once():
    walk = study.step_walk()
    state, seen = 0, set()
    for bit in walk:
        seen.add((state, bit))
        state ^= 1 << bit
    assert len(walk) == len(seen) == 24
    assert state == 0


def test_function_by_hand():
    # state bits A, B, C from the lowest
    assert study.expected(0b001) == (1, 0)      # A straight to Y_A
    assert study.expected(0b010) == (0, 1)
    assert study.expected(0b101) == (0, 1)      # C crosses A to Y_B
    assert study.expected(0b110) == (1, 0)


def rearm_model(walk):
    """Failing steps of a rail that, once fired, stays fired until A and B are both low."""
    state, fired, failing = 0, [False, False], set()
    for bit in walk:
        after = state ^ (1 << bit)
        a, b, c = (after >> index & 1 for index in range(3))
        trees = ((a and not c) or (b and c), (b and not c) or (a and c))
        fired = [bool(tree) or (was and (a or b)) for tree, was in zip(trees, fired)]
        if tuple(int(f) for f in fired) != study.expected(after):
            failing.add((state, study.PINS[bit]))
        state = after
    return failing


def test_precharge_statement_by_hand():
    assert study.within_precharge((0b000, "C", 0b100))
    assert study.within_precharge((0b001, "B", 0b011))
    assert not study.within_precharge((0b011, "A", 0b010))
    assert not study.within_precharge((0b001, "C", 0b101))


# SMALL RUNS, ONE STAGE AT TT

SHORT = study.Launch(fall=study.LAUNCH + 0.4e-9, stop=study.LAUNCH + 1.6e-9, metered=True)
ONE_STAGE = ["present", "rearm", "rearm split", "static", "static split", "static branch", "weak 0.15/0.50", "kit"]


@pytest.mark.parametrize("name", ONE_STAGE + ["pulse"])
def test_one_stage(name):
    ngspice()
    way = WAYS[name]
    launch = study.Launch(pulsed=True, stop=study.LAUNCH + 1.6e-9, metered=True) if way.pulsed else SHORT
    figures = study.chain_run(way.design, TYPICAL, launch, stages=1)
    for rail in "ab":
        assert 30e-12 < figures["rise"][rail, 1] - figures["rise"][rail, 0] < 150e-12
        assert figures["pulse"][rail, 1].ok
    energy = study.launch_energy(figures, 0.0, 1.2)
    # two outputs of a few fF each at 1.2 V, up to the present rail's held 204 uA for 0.35 ns
    assert 10e-15 < energy < 200e-15


def test_held_current_against_stage_hold():
    ngspice()
    held = study.op_run(study.PRESENT, TYPICAL, "held", stages=1)
    rail = study.sizing_study.stage_hold.run(2, *TYPICAL)["pre_microamps"] * 1e-6
    assert held == pytest.approx(2 * rail, rel=0.02)


def kit_leakage(when):
    lib = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
    text = lib.read_text()
    cell = text[text.index(f"cell ({study.KIT_CELL})"):]
    value = re.search(r"value : ([0-9.]+);\s*when : \"" + re.escape(when) + '"', cell).group(1)
    return float(value) * 1e-12 / 1.2


@pytest.mark.parametrize("state, when", [("idle", "!A0&!A1&!S"), ("held", "A0&A1&!S")])
def test_kit_leakage_against_liberty(state, when):
    ngspice()
    current = study.op_run(Design("kit"), TYPICAL, state, stages=1)
    assert current == pytest.approx(2 * kit_leakage(when), rel=0.15)


def test_hold_against_stage_hold():
    ngspice()
    corner = ("sf", 125, 1.08)
    figures = study.hold_run(study.PRESENT, corner)
    assert figures["held"] == pytest.approx(study.sizing_study.stage_hold.run(2, *corner)["node_fraction"], rel=0.01)
    assert figures["kept"] > 0.99


def test_stage_delay_against_sizing_study():
    ngspice()
    figures = study.chain_run(study.PRESENT, TYPICAL, study.Launch(stop=0.6e-9), stages=3)
    rail = study.sizing_study.PRESENT.rail(2)
    waves = study.sizing_study.chain_run(rail, *TYPICAL)
    other = study.sizing_study.pulse_figures(waves, 1.2)["delay"]
    assert study.stage_delay(figures, 3) == pytest.approx(other, rel=0.03)


@pytest.mark.parametrize("name, low, high", [("present", 0.99, 1.01), ("static branch", 0.99, 1.01),
                                             ("rearm", 1.1, 1.3), ("static", 1.03, 1.15)])
def test_one_stage_skew(name, low, high):
    # In the re-armed and the series static pull-up, the other rail's input gates a device beside the
    # stack's middle node, so the later rail also pulls that node's charge and the skew grows.
    ngspice()
    way = WAYS[name]
    found = []
    for given in (0.0, 5e-12):
        launch = study.Launch(skew=given, stop=0.5e-9, max_step=study.SKEW_MAX_STEP)
        found.append(study.skew(study.chain_run(way.design, TYPICAL, launch, stages=1), 1))
    assert low < (found[1] - found[0]) / 5e-12 < high


@pytest.mark.parametrize("name", ["rearm", "static", "static branch", "kit"])
def test_steps(name):
    ngspice()
    steps = study.steps_run(WAYS[name].design, TYPICAL, step_time=2e-9)
    failing = {(before, pin) for before, pin, *_ in study.failed_steps(steps)}
    expected = rearm_model(study.step_walk()) if name == "rearm" else set()
    assert failing == expected
    if name == "rearm":
        assert all(not study.within_precharge(step) for step in study.failed_steps(steps))


def test_area_by_hand():
    present = study.area(study.PRESENT)
    # per rail: tree 4 x 0.90, drive 0.45, feedback 0.30, two end dummies 0.30 and 0.45
    assert present["devices"] == 28
    assert present["nmos_um"] == pytest.approx(2 * (4 * 0.90 + 0.45 + 0.30 + 0.30 + 0.45))
    # per rail: precharge 0.50, keeper 0.15, drive 0.90, feedback 0.30, dummies 0.30 and 0.90
    assert present["pmos_um"] == pytest.approx(2 * (0.50 + 0.15 + 0.90 + 0.30 + 0.30 + 0.90))
    assert present["gate_um2"] == pytest.approx(0.13 * (10.2 + 6.1 - 0.30) + 0.25 * 0.30)
    assert present["load_um"] == pytest.approx(1.80)
    static = study.area(WAYS["static"].design)
    assert static["devices"] == 24
    assert static["nmos"] == 12
    assert static["load_um"] == pytest.approx(1.80 + 2 * 0.50)
    branch = study.area(WAYS["static branch"].design)
    assert (branch["devices"], branch["pmos_um"]) == (static["devices"], static["pmos_um"])
    assert branch["load_um"] == pytest.approx(static["load_um"])
    kit = study.area(Design("kit"))
    assert kit["devices"] == 24
    assert kit["load_um"] == pytest.approx(1.00 + 0.74 + 1.00 + 0.74)


def test_bad_length():
    text = ".subckt cell a y vdd vss\nX1 y a vss vss sg13_lv_nmos w=0.9x l=0.13u\n.ends\n"
    with pytest.raises(spice.SpiceError, match="not a SPICE number"):
        study.devices(text, "cell")


def test_deck_names_every_stage():
    deck = study.chain_deck(study.PRESENT, TYPICAL, study.HELD, stages=3)
    assert "set num_threads=1" in deck
    assert ".lib cornerMOSlv.lib mos_tt" in deck
    assert re.search(r"^X3 a2 b2 c cn a3 b3 vdd vss stage$", deck, re.M)
    assert re.search(r"^Xend a3 b3 c cn ea eb vend vss stage$", deck, re.M)
    assert not re.search(r"^M", deck, re.M)


def test_no_waveform_written(monkeypatch):
    monkeypatch.setattr(study.spice, "run", lambda deck, name, folder=None: "")
    with pytest.raises(StudyError, match="no waveform written"):
        study.chain_run(study.PRESENT, TYPICAL, study.HELD, stages=1)


def test_failed_run_names_the_job(monkeypatch):
    def failed(deck, name, folder=None):
        raise spice.SpiceError(f"{name}: ngspice exited 1")
    monkeypatch.setattr(study.spice, "run", failed)
    with pytest.raises(StudyError, match="hold ratioed 0.50 ss -40 C 1.08 V"):
        study.run_all([("hold", study.PRESENT, ("ss", -40, 1.08))])


def test_main_fails_on_a_study_error(monkeypatch, capsys):
    def broken(ways):
        raise StudyError("chain ratioed 0.50 tt 25 C 1.20 V: no waveform written")
    monkeypatch.setattr(study, "sweep", broken)
    assert study.main([]) == 1
    assert "no waveform written" in capsys.readouterr().err
    assert study.main(["--ways", "nokit"]) == 2


# TABLE

def canned(way, energy, hold=0.2):
    found = {
        "energy": energy, "held": None if way.pulsed else 1.632e-3, "idle": 2.0e-9, "delay": 85e-12,
        "slow_delay": 136e-12, "fall_delay": 82e-12, "valid": 677e-12, "area": study.area(way.design),
        "transfer": {(given, index): 1.0 for given in study.SKEWS for index in (1, study.STAGES)},
        "steps": {corner: [(0, "A", 1, "ok", "ok")] for corner in (TYPICAL, study.SLOW)},
    }
    if way.design.kind != "kit":
        found["hold"] = (hold, ("sf", 125, 1.08))
        found["kept"] = (0.9997, ("ss", -40, 1.08))
    return found


def test_comparison_table():
    ways = [WAYS["present"], WAYS["pulse"], WAYS["kit"]]
    summaries = {ways[0]: canned(ways[0], 1.459e-12, hold=0.3001), ways[1]: canned(ways[1], 0.42e-12),
                 ways[2]: canned(ways[2], 0.413e-12)}
    lines = study.comparison(ways, summaries).splitlines()
    assert len(lines) == 4
    assert "1.459   3.53     1632" in lines[1] and "0.3001 sf125 FAIL" in lines[1]
    assert "pulse" in lines[2] and "FAIL" not in lines[2]
    assert "1.00" in lines[3] and "12+12" in lines[3]


@pytest.mark.parametrize("later", ["a", "b"])
def test_last_arrival_and_first_fall(later):
    rise = {("a", 8): 700e-12, ("b", 8): 700e-12}
    fall = {("a", 8): 1500e-12, ("b", 8): 1500e-12}
    rise[later, 8] += 3e-12
    fall[later, 8] -= 7e-12
    figures = {"rise": rise, "fall": fall}
    assert study.arrival(figures) == pytest.approx(703e-12)
    assert study.valid(figures) == pytest.approx(1493e-12 - 703e-12)


@pytest.mark.parametrize("flip", [False, True])
def test_capture_window_by_hand(flip):
    # the slow corner opens the window, the fast one closes it
    corners = study.PULSE_CORNERS[::-1] if flip else study.PULSE_CORNERS
    results = {}
    for corner in corners:
        risen, fallen = {"ss": (1100e-12, 1350e-12), "ff": (460e-12, 580e-12)}.get(corner[0], (700e-12, 900e-12))
        results[("chain", study.PRESENT, corner, study.PULSE)] = {
            "rise": {("a", 8): risen, ("b", 8): risen - 1e-12},
            "fall": {("a", 8): fallen, ("b", 8): fallen + 1e-12}}
    text = study.capture_table(results, study.PRESENT)
    opens, closes = (1100e-12 - study.LAUNCH) * 1e12, (580e-12 - study.LAUNCH) * 1e12
    assert f"between {opens:.1f} and {closes:.1f} ps (no such time)" in text


def test_energy_against_ngspice_integral(tmp_path):
    # ngspice integrates its own supply current over the same run, so a sign, unit or window slip shows
    ngspice()
    launch = study.Launch(fall=study.LAUNCH + 0.4e-9, stop=study.LAUNCH + 1.6e-9, metered=True)
    deck = study.chain_deck(WAYS["static branch"].design, TYPICAL, launch, stages=2)
    deck = deck.replace("wrdata", f"meas tran supply_charge integ i(vvdd) from=0 to={launch.stop:.6g}\nwrdata")
    output = spice.run(deck, "deck", tmp_path)
    ngspice_charge = -spice.figures(output, ["supply_charge"], "integral")["supply_charge"]
    wave = study.sizing_study.read_wave((tmp_path / "wave.txt").read_text(), study.chain_columns(2), "integral")
    figures = study.chain_figures(wave, 1.2, launch, 2, "integral")
    assert figures["charge"] == pytest.approx(ngspice_charge, rel=0.01)
    assert 20e-15 < study.launch_energy(figures, 0.0, 1.2) < 200e-15


def test_branch_way_is_the_drawn_switch():
    # the chosen way must be the circuit that osm_pufsw_2 now draws, end dummies aside
    from osmira.circuits import pufsw

    def active(built):
        return sorted((d.model, d.gate, frozenset((d.drain, d.source)), d.width, d.length)
                      for d in built.devices if "VSS" != d.gate != "VDD")

    way = next(way for way in study.WAYS if way.number == "4c")
    assert active(study.circuit(way.design)) == active(pufsw.osm_pufsw_2())
