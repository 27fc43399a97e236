import importlib.util
import shutil

import pytest

from osmira import ROOT, sizing, spice

CASES = ROOT / "tests" / "cases" / "sizing_study"

spec = importlib.util.spec_from_file_location("sizing_study", ROOT / "benches" / "sizing_study.py")
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)
StudyError = study.StudyError
Pulse = study.Pulse
COLUMNS = study.WAVE_COLUMNS
WORST = ("sf", 125, 1.08)


def case(name):
    return (CASES / name).read_text()


def wave(name, stop=None):
    return study.read_wave(case(name), COLUMNS, name, stop)


def ngspice():
    assert shutil.which("ngspice"), "ngspice is not on PATH, so the study cannot run"


# PULSE MEASUREMENT

def test_pulse_on_written_pwl(tmp_path):
    ngspice()
    spice.run(case("pwl.sp"), "pwl", tmp_path)
    waves = study.read_wave((tmp_path / "wave.txt").read_text(), COLUMNS, "pwl", 600e-12)
    figures = study.pulse_figures(waves, 1.2)

    # crossings as written in pwl.sp
    given = study.pulse(waves["time"], waves["v(in)"], 0.6)
    assert given.state == "ok" and given.width == pytest.approx(100e-12, abs=0.01e-12)
    assert figures["first"].state == "ok"
    assert figures["first"].width == pytest.approx(160e-12, abs=0.01e-12)
    assert figures["delay"] == pytest.approx(90e-12, abs=0.01e-12)
    assert figures["last"] == Pulse("dead")


def test_dead_pulse_is_not_a_width():
    dead = wave("wave_good.txt")
    result = study.pulse(dead["time"], [0.0] * len(dead["time"]), 0.6)
    assert result.state == "dead"
    assert result.width is None
    assert not result.ok
    assert result.text() == "dead"


@pytest.mark.parametrize("peak, state", [(0.601, "ok"), (0.599, "dead")])
def test_pulse_just_past_half(peak, state):
    result = study.pulse([0.0, 100e-12, 200e-12], [0.0, peak, 0.0], 0.6)
    assert result.state == state
    if state == "ok":
        assert 0 < result.width < 1e-12


def test_pulse_states():
    waves = wave("wave_states.txt")
    times = waves["time"]
    assert study.pulse(times, waves["v(y1)"], 0.6) == Pulse("stuck")
    assert study.pulse(times, waves["v(y2)"], 0.6) == Pulse("split")
    assert study.pulse(times, waves["v(y3)"], 0.6) == Pulse("high")


def test_rise_delay():
    waves = wave("wave_good.txt")
    times = waves["time"]
    assert study.rise_delay(times, waves["v(y1)"], waves["v(y2)"], 0.6) == pytest.approx(100e-12, rel=1e-6)
    # y1 never rises after y2 does
    assert study.rise_delay(times, waves["v(y2)"], waves["v(y1)"], 0.6) is None
    assert study.rise_delay(times, waves["v(y1)"], [0.0] * len(times), 0.6) is None


# BAD WAVEFORMS

@pytest.mark.parametrize("name, message", [
    ("wave_empty.txt", "no data"),
    ("wave_no_header.txt", "header"),
    ("wave_garbled.txt", "not numeric"),
    ("wave_nan.txt", "not finite"),
    ("wave_short_row.txt", "has 4 fields"),
    ("wave_backwards.txt", "time runs back"),
    ("wave_one_point.txt", "1 rows"),
])
def test_bad_waveform(name, message):
    with pytest.raises(StudyError, match=message):
        wave(name)


def test_cut_waveform():
    assert wave("wave_cut.txt")["time"][-1] == pytest.approx(200e-12, rel=1e-6)
    with pytest.raises(StudyError, match="ends at"):
        wave("wave_cut.txt", study.TRAN_STOP)


def test_no_waveform_written(monkeypatch):
    monkeypatch.setattr(study.spice, "run", lambda deck, name, folder=None: "")
    with pytest.raises(StudyError, match="no waveform written"):
        study.chain_run(study.PRESENT.rail(2), "tt", 25, 1.2)


# BAD OPERATING POINTS

def fake_run(name):
    return lambda deck, label, folder=None: case(name)


def test_hold_output(monkeypatch):
    monkeypatch.setattr(study.spice, "run", fake_run("hold_good.out"))
    figures = study.hold_run(study.PRESENT.rail(2), "tt", 25, 1.2)
    assert figures == pytest.approx({"node_fraction": 0.1623316, "out_volts": 1.199995, "pre_microamps": 102.0169})


@pytest.mark.parametrize("name, message", [
    ("hold_missing.out", "pre_microamps not printed"),
    ("hold_nan.out", "not a number"),
    ("hold_garbled.out", "not a number"),
])
def test_bad_hold_output(monkeypatch, name, message):
    monkeypatch.setattr(study.spice, "run", fake_run(name))
    with pytest.raises(spice.SpiceError, match=message):
        study.hold_run(study.PRESENT.rail(2), "tt", 25, 1.2)


def test_failed_run_names_the_job(monkeypatch):
    def failed(deck, name, folder=None):
        raise spice.SpiceError(f"{name}: ngspice exited 1")
    monkeypatch.setattr(study.spice, "run", failed)
    with pytest.raises(StudyError, match="hold 3-high tree 1.35 pre 0.50 ss -40 C 1.08 V"):
        study.run_job(("hold", study.PRESENT.rail(3), "ss", -40, 1.08))


def test_fold_counts_the_tree():
    assert study.hold_deck(study.PRESENT.rail(3), *WORST).count("ng=2") == 6
    text = study.hold_deck(study.PRESENT.rail(2), *WORST)
    assert "ng=" not in text
    cut = "\n".join(line for line in text.splitlines() if not line.startswith("Xd2 "))
    with pytest.raises(StudyError, match="3 tree devices to fold, not 4"):
        study.fold(cut, 2, 2, "cut")


# WORST CASES

@pytest.mark.parametrize("flip", [False, True])
def test_worst_hold(flip):
    rows = [({"node_fraction": 0.25}, ("sf", 125, 1.08)), ({"node_fraction": 0.27}, ("ff", 125, 1.32))]
    if flip:
        rows.reverse()
    fraction, corner, margin = study.worst_hold(rows)
    assert (fraction, corner) == (0.27, ("ff", 125, 1.32))
    assert margin == pytest.approx(39.6)


@pytest.mark.parametrize("flip", [False, True])
@pytest.mark.parametrize("other, narrow, wide", [
    (Pulse("ok", 120e-12), Pulse("ok", 120e-12), Pulse("ok", 150e-12)),
    (Pulse("ok", 250e-12), Pulse("ok", 150e-12), Pulse("ok", 250e-12)),
    (Pulse("dead"), Pulse("dead"), Pulse("dead")),
    (Pulse("stuck"), Pulse("stuck"), Pulse("stuck")),
])
def test_pulse_picks(flip, other, narrow, wide):
    rows = [(Pulse("ok", 150e-12), ("tt", 25, 1.2)), (other, ("ss", 125, 1.08))]
    if flip:
        rows.reverse()
    assert study.narrowest(rows)[0] == narrow
    assert study.widest(rows)[0] == wide


# LIMITS

@pytest.mark.parametrize("fraction, flagged", [(0.3, False), (0.3001, True)])
def test_hold_flag(fraction, flagged):
    assert ("FAIL" in study.hold_text((fraction, WORST, 0.0))) is flagged


@pytest.mark.parametrize("tree, fingers", [(0.96, 1), (0.965, 2)])
def test_tree_folds_past_the_strip(tree, fingers):
    assert study.Candidate("edge", tree, 0.5).rail(2).fingers == fingers


@pytest.mark.parametrize("precharge, moves", [(0.52, False), (0.525, True)])
def test_precharge_pad(precharge, moves):
    note = study.area_note(study.Candidate("edge", 0.9, precharge).rail(2))
    assert ("precharge pad moves" in note) is moves


# HAND CALCULATIONS

def test_area_by_hand():
    # strip 1.44 - 0.48, PMOS 3.30 - 2.06, pad 3.30 - 2.56 - 0.08 - 0.14
    assert study.nmos_strip() == pytest.approx(0.96)
    assert study.pmos_strip() == pytest.approx(1.24)
    assert study.precharge_pad_limit() == pytest.approx(0.52)
    # 2 x (0.08 + 0.11) + 2 x 0.13 + 0.18, the node contact of the ratioed osm_pufsw_2
    assert study.stack_span(2) == pytest.approx(0.82)
    assert study.stack_span(3) == pytest.approx(0.82 + 0.13 + 0.18)
    assert study.area_note(study.PRESENT.rail(2)) == "1 finger, +0 gates, +0 sites"
    # 4 x 1.13 - 1.64 = 2.88 um, 6 sites; 4 x 0.82 - 1.64 = 1.64 um, 3.4 sites
    assert study.area_note(study.PRESENT.rail(3)) == "2 fingers, +8 gates, +6 sites"
    assert study.area_note(study.Candidate("wide", 1.2, 0.5).rail(2)) == "2 fingers, +4 gates, +4 sites"


def test_ratios_by_hand():
    ratios = list(study.PRESENT.ratios().values())
    assert ratios == pytest.approx([0.90 / 1.35, 1.35 / 2.55, 0.60 / 0.50, 0.50 / 1.35])


# SECOND SIMULATION

def test_present_hold_against_stage_hold():
    ngspice()
    figures = study.hold_run(study.PRESENT.rail(2), *WORST)
    reference = study.stage_hold.run(2, *WORST)
    assert figures == pytest.approx(reference, rel=1e-6)
    assert figures["node_fraction"] == pytest.approx(0.2579, abs=1e-4)


@pytest.mark.parametrize("height", study.HEIGHTS)
def test_held_chain_against_operating_point(height):
    # With the input held every rail of the chain holds, so the supply carries three precharge currents.
    ngspice()
    process, temp, vdd = WORST
    figures = study.hold_run(study.PRESENT.rail(height), *WORST)
    waves = study.chain_run(study.PRESENT.rail(height), process, temp, vdd, held=True)
    assert waves["v(n1)"][-1] / vdd == pytest.approx(figures["node_fraction"], rel=0.02)
    assert -waves["i(vvdd)"][-1] / study.STAGES * 1e6 == pytest.approx(figures["pre_microamps"], rel=0.05)


def test_stage_delay_repeats():
    ngspice()
    waves = study.chain_run(study.PRESENT.rail(2), *study.DELAY_CORNER)
    level = study.DELAY_CORNER[2] / 2
    first = study.rise_delay(waves["time"], waves["v(y1)"], waves["v(y2)"], level)
    second = study.rise_delay(waves["time"], waves["v(y2)"], waves["v(y3)"], level)
    assert 30e-12 < first < 200e-12
    assert second == pytest.approx(first, rel=0.05)


# TABLE AND EXIT

def test_jobs_run_each_rail_once():
    wide = study.Candidate("wide", sizing.TREE_WIDTH, study.PRESENT.precharge, three_high=1.5)
    per_rail = len(sizing.hold_corners(sensor=True)) + 1 + len(study.pulse_corners())
    found = study.jobs([study.PRESENT, wide])
    assert len(found) == len(set(found)) == 3 * per_rail
    assert {job[1] for job in found} == {study.PRESENT.rail(2), study.PRESENT.rail(3), wide.rail(3)}


def canned(fraction_at_sensor):
    results = {}
    for job in study.jobs([study.PRESENT]):
        kind, rail, *corner = job
        if kind == "hold":
            results[job] = {"node_fraction": 0.2, "out_volts": corner[2], "pre_microamps": 100.0}
        else:
            results[job] = {"first": Pulse("ok", 150e-12), "last": Pulse("ok", 160e-12), "delay": 85e-12}
    results[("hold", study.PRESENT.rail(3), "sf", 125, sizing.SENSOR_VDD)]["node_fraction"] = fraction_at_sensor
    results[("pulse", study.PRESENT.rail(3), "ss", 125, 1.08)]["last"] = Pulse("dead")
    return results


def test_table():
    lines = study.table(canned(0.3001), [study.PRESENT]).splitlines()
    assert len(lines) == 3
    assert "FAIL" not in lines[1] and "dead" not in lines[1]
    assert "0.3001 sf125" in lines[2] and "FAIL" in lines[2]
    assert "  dead ss125" in lines[2]


def test_main_fails_on_a_study_error(monkeypatch, capsys):
    def broken(candidates):
        raise StudyError("chain present 2-high ss 125 C 1.08 V: no waveform written")
    monkeypatch.setattr(study, "sweep", broken)
    assert study.main() == 1
    assert "no waveform written" in capsys.readouterr().err
