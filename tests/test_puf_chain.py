import hashlib
import importlib.util
import itertools
import math
import os
from pathlib import Path

import pytest

from osmira import ROOT
from osmira.char import CORNERS

CASES = ROOT / "tests" / "cases" / "puf_chain"
FAKE = CASES / "fake_slice.spice"
KIT_ROOT = os.environ.get("PDK_ROOT", "/nonexistent")
TYP = CORNERS["typ"]

spec = importlib.util.spec_from_file_location("puf_chain", ROOT / "benches" / "puf_chain.py")
chain = importlib.util.module_from_spec(spec)
spec.loader.exec_module(chain)


def case(name):
    return (CASES / f"{name}.out").read_text()


def fake(straight, crossed, alternating, swing=1):
    """The .param line of the fake slice: rail B's extra delay a challenge, its swing and the decision."""
    return (f".param fake_straight={straight} fake_crossed={crossed} fake_alternating={alternating} "
            f"fake_swing={swing} fake_q=1 fake_qb=0")


# PARSING
def test_read_good():
    figures = chain.read(case("good"), "good")
    assert figures["arrival_a_straight_ps"] == 948.358
    assert figures["arrival_b_alternating_ps"] == 948.379
    assert figures["crossed_skew_ps"] == 0.008
    assert figures["worst_skew_ps"] == 0.008


@pytest.mark.parametrize("name, largest, value", [
    ("worst_straight", "straight_skew_ps", -0.412),
    ("worst_crossed", "crossed_skew_ps", -0.412),
    ("worst_alternating", "alternating_skew_ps", 0.412),
])
def test_worst_of_each_challenge(name, largest, value):
    figures = chain.read(case(name), name)
    assert chain.worst(figures) == (largest, value)
    assert figures["worst_skew_ps"] == 0.412


@pytest.mark.parametrize("order", list(itertools.permutations([-0.3, 0.2, 0.1])))
def test_worst_in_every_order(order):
    figures = dict(zip(chain.SKEWS, order))
    name, value = chain.worst(figures)
    assert value == -0.3
    assert name == chain.SKEWS[order.index(-0.3)]


def test_worst_needs_all_three():
    with pytest.raises(chain.BenchError, match="alternating"):
        chain.worst({"straight_skew_ps": 0.1, "crossed_skew_ps": 0.2})


def test_printed_worst_just_inside():
    assert chain.read(case("worst_just_inside"), "inside")["worst_skew_ps"] == 0.4120009


def test_printed_difference_just_inside():
    assert chain.read(case("skew_just_inside"), "inside")["alternating_skew_ps"] == 0.0089


@pytest.mark.parametrize("name, message", [
    ("worst_just_past", "largest difference"),
    ("not_largest", "largest difference"),
    ("worst_signed", "largest difference"),
    ("skew_just_past", "arrivals differ"),
    ("missing", "worst_skew_ps not printed"),
    ("missing_arrival", "arrival_b_crossed_ps not printed"),
    ("garbled", "not a number"),
    ("nan", "not a number"),
    ("blank", "not printed"),
    ("twice", "printed twice"),
    ("negative_arrival", "not a delay"),
    ("empty", "not printed"),
])
def test_bad_output_fails(name, message):
    with pytest.raises(chain.BenchError, match=message):
        chain.read(case(name), name)


def test_unit_of_the_last_digit():
    assert chain.unit(948.387) == pytest.approx(0.001)
    assert chain.unit(-0.412) == pytest.approx(1e-6)
    assert chain.unit(0) == 0


# DECK
def test_deck_keeps_its_title_and_one_thread(tmp_path):
    text = chain.deck(CORNERS["slow"], [tmp_path / "slice.spice"], KIT_ROOT, "* extra")
    lines = text.splitlines()
    assert lines[0] == chain.DECK.read_text().splitlines()[0]
    assert lines[1] == ".lib cornerMOSlv.lib mos_ss"
    assert f".include {tmp_path / 'slice.spice'}" in lines
    assert ".param vdd=1.08" in lines and ".temp 125" in lines
    assert lines.index("* extra") < lines.index(".control")
    assert "set num_threads=1" in lines


def test_deck_sets_every_bit_of_each_challenge():
    control = chain.DECK.read_text().split("\n.control\n")[1]
    crossed = control.split("* ALL CROSSED\n")[1].split("reset")[0]
    alternating = control.split("* ALTERNATING\n")[1].split("reset")[0]
    assert crossed.split() == " ".join(f"alterparam bit{k}=1" for k in range(8)).split()
    assert alternating.split() == " ".join(f"alterparam bit{k}={k % 2}" for k in range(8)).split()
    assert ".param " + " ".join(f"bit{k}=0" for k in range(8)) in chain.DECK.read_text()


def test_deck_with_two_control_blocks(tmp_path):
    text = chain.DECK.read_text().replace(".endc\n", ".endc\n.control\n.endc\n")
    with pytest.raises(chain.BenchError, match="one .control"):
        chain.deck(TYP, [tmp_path / "slice.spice"], KIT_ROOT, text=text)


def test_missing_netlist(tmp_path):
    with pytest.raises(chain.BenchError, match="no netlist"):
        chain.run(TYP, [tmp_path / "none.spice"], KIT_ROOT)


# DECK ON THE FAKE SLICE
@pytest.mark.parametrize("delays, largest", [
    (("3p", "-1p", "2p"), "straight_skew_ps"),
    (("1p", "-3p", "2p"), "crossed_skew_ps"),
    (("1p", "-2p", "3p"), "alternating_skew_ps"),
])
def test_deck_picks_the_largest(delays, largest):
    # rail B is late by the delay, so the difference is its negative
    figures = chain.run(TYP, [FAKE], KIT_ROOT, fake(*delays))
    for name, delay in zip(chain.SKEWS, delays):
        assert figures[name] == pytest.approx(-float(delay[:-1]), abs=0.01)
    assert chain.worst(figures)[0] == largest
    assert figures["worst_skew_ps"] == pytest.approx(3, abs=0.01)
    assert figures["arrival_a_straight_ps"] == pytest.approx(figures["arrival_a_crossed_ps"], abs=0.01)


def test_deck_stops_when_a_rail_never_rises():
    with pytest.raises(chain.BenchError):
        chain.run(TYP, [FAKE], KIT_ROOT, fake("1p", "2p", "3p", swing=0.4))


def test_deck_stops_without_the_arbiter_nets(tmp_path):
    renamed = tmp_path / "renamed.spice"
    renamed.write_text(FAKE.read_text().replace("Y_A7", "RAIL_A"))
    with pytest.raises(chain.BenchError):
        chain.run(TYP, [renamed], KIT_ROOT, fake("1p", "2p", "3p"))


# ROUTED CHAIN
@pytest.mark.parametrize("order", list(itertools.permutations([("0000", -31.0), ("1111", 2.4), ("0101", -4.3)])))
def test_routed_figures_in_every_order(order):
    found = chain.routed_figures([{"corner": "typ", "challenge": key, "routed": value} for key, value in order],
                                 "typ")
    assert found == {"routed_straight_skew_ps": -31.0, "routed_crossed_skew_ps": 2.4,
                     "routed_alternating_skew_ps": -4.3, "routed_worst_skew_ps": 31.0}


def test_routed_figures_take_their_corner_only():
    both = [{"corner": corner, "challenge": key, "routed": value + (100 if corner == "slow" else 0)}
            for corner in ("typ", "slow") for key, value in (("0000", -1.0), ("1111", 2.0), ("0101", 0.5))]
    assert chain.routed_figures(both, "slow")["routed_worst_skew_ps"] == 102.0
    assert chain.routed_figures(both, "typ")["routed_worst_skew_ps"] == 2.0


@pytest.mark.parametrize("found, message", [
    ([("0000", -1.0), ("1111", 2.0)], "routed_alternating_skew_ps"),
    ([("0000", -1.0), ("1111", 2.0), ("0101", 0.5), ("0000", 1.0)], "twice"),
    ([("0000", -1.0), ("1111", math.nan), ("0101", 0.5)], "not finite"),
])
def test_routed_figures_refused(found, message):
    with pytest.raises(chain.BenchError, match=message):
        chain.routed_figures([{"corner": "typ", "challenge": key, "routed": value} for key, value in found], "typ")


def test_routed_without_the_block(tmp_path):
    with pytest.raises(chain.NoBlock, match="make block"):
        chain.routed(TYP, tmp_path / "none.spef", ROOT / "cells" / "osm_pufsw_2.spice", KIT_ROOT)


def test_routed_on_a_garbled_spef(tmp_path):
    garbled = tmp_path / "garbled.spef"
    garbled.write_text("*SPEF garbled\n*D_NET\n")
    with pytest.raises(chain.BenchError, match="routed race") as caught:
        chain.routed(TYP, garbled, ROOT / "cells" / "osm_pufsw_2.spice", KIT_ROOT)
    assert not isinstance(caught.value, chain.NoBlock)


# OWN EXTRACTION
class Race:
    """Stands in for benches/routed_race.py and keeps the netlists that measure was given."""
    BenchError = chain.BenchError
    NETLIST = Path("build/extracted/osm_pufsw_2.spice")
    ARBITER_NETLIST = Path("build/extracted/osm_arb_2.spice")

    def __init__(self, spef):
        self.SPEF, self.given = spef, []

    def measure(self, spef, corners, netlist, kit_root, challenges, arbiter):
        self.given.append((netlist, arbiter))
        return [{"corner": corners[0].name, "challenge": key, "routed": 1.0} for key in challenges], None


@pytest.fixture
def block(tmp_path, monkeypatch):
    spef = tmp_path / "6_final.spef"
    spef.write_text("*SPEF\n")
    race = Race(spef)
    monkeypatch.setattr(chain, "routed_race", lambda: race)
    return race


def test_routed_simulates_its_own_extraction(tmp_path, monkeypatch, block):
    own = (tmp_path / "routed" / "osm_pufsw_2.spice", tmp_path / "routed" / "osm_arb_2.spice")
    monkeypatch.setattr(chain, "extract", lambda folder: own if folder == tmp_path / "routed" else None)
    found = chain.routed(TYP, kit_root=KIT_ROOT, extract_to=tmp_path / "routed")
    assert block.given == [own]
    assert found["routed_worst_skew_ps"] == 1.0


def test_routed_without_extraction_reads_build(monkeypatch, block):
    monkeypatch.setattr(chain, "extract", None)
    chain.routed(TYP, kit_root=KIT_ROOT)
    assert block.given == [(Race.NETLIST, Race.ARBITER_NETLIST)]


def test_no_extraction_without_the_block(tmp_path, monkeypatch):
    def never(folder):
        raise AssertionError("extracted with no block to race")

    monkeypatch.setattr(chain, "routed_race", lambda: Race(tmp_path / "none.spef"))
    monkeypatch.setattr(chain, "extract", never)
    with pytest.raises(chain.NoBlock, match="make block"):
        chain.routed(TYP, kit_root=KIT_ROOT, extract_to=tmp_path / "routed")


def test_failed_extraction_stops_the_routed_run(tmp_path, monkeypatch, block):
    def fails(folder):
        raise chain.BenchError("signoff extract exited 1: FAIL osm_arb_2")

    monkeypatch.setattr(chain, "extract", fails)
    with pytest.raises(chain.BenchError, match="signoff extract exited 1") as caught:
        chain.routed(TYP, kit_root=KIT_ROOT, extract_to=tmp_path / "routed")
    assert not isinstance(caught.value, chain.NoBlock)
    assert block.given == []


def test_extract_into_its_folder(tmp_path, netlist, arbiter):
    # netlist and arbiter put the session's layouts in build/gds, which the extraction reads
    stage, latch = chain.extract(tmp_path / "routed")
    assert (stage, latch) == (tmp_path / "routed" / "osm_pufsw_2.spice", tmp_path / "routed" / "osm_arb_2.spice")
    assert stage.read_text() == netlist.read_text()
    assert latch.read_text() == arbiter.read_text()
    assert (tmp_path / "routed" / "log" / ".signoff").is_file()


def test_extract_into_a_file_fails(tmp_path):
    (tmp_path / "routed").write_text("")
    with pytest.raises(chain.BenchError, match="signoff extract exited 1: .*Not a directory"):
        chain.extract(tmp_path / "routed")


def test_extract_without_signoff(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(chain.BenchError, match="signoff extract: No such file"):
        chain.extract(tmp_path / "routed")


# SIGNOFF POST
def post_folder(tmp_path, name="good"):
    (tmp_path / "run.log").write_text(case(name))
    return {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "typ", "SIGNOFF_SEED": ""}


def test_post_prints_the_routed_figures(tmp_path, monkeypatch, capsys):
    def found(corner, extract_to):
        assert corner is TYP and extract_to == tmp_path / "routed"
        return {"routed_straight_skew_ps": -31.0524, "routed_worst_skew_ps": 31.0524}

    monkeypatch.setattr(chain, "routed", found)
    chain.post(post_folder(tmp_path, "worst_crossed"))
    printed = capsys.readouterr().out
    assert "worst_skew_ps 0.4120 ps is crossed_skew_ps (-0.4120 ps)" in printed
    assert "routed_straight_skew_ps = -31.0524\n" in printed
    assert "routed_worst_skew_ps = 31.0524\n" in printed


def test_post_leaves_the_routed_chain_out_of_a_sample(tmp_path, monkeypatch, capsys):
    def never(corner, extract_to):
        raise AssertionError("the routed chain ran for a mismatch sample")

    monkeypatch.setattr(chain, "routed", never)
    chain.post(post_folder(tmp_path) | {"SIGNOFF_SEED": "3"})
    printed = capsys.readouterr().out
    assert "sample 3 has mismatch" in printed
    assert "routed_" not in printed


def test_post_notes_a_missing_block(tmp_path, monkeypatch, capsys):
    def no_block(corner, extract_to):
        raise chain.NoBlock("no build/block/6_final.spef; make block builds it")

    monkeypatch.setattr(chain, "routed", no_block)
    chain.post(post_folder(tmp_path))
    printed = capsys.readouterr().out
    assert "the routed chain is not shown: no build/block/6_final.spef; make block builds it" in printed
    assert "routed_" not in printed


def test_post_notes_a_broken_routed_run(tmp_path, monkeypatch, capsys):
    def broken(corner, extract_to):
        raise chain.BenchError("routed race: race_0101_typ_routed: ngspice exited 1")

    monkeypatch.setattr(chain, "routed", broken)
    chain.post(post_folder(tmp_path))
    printed = capsys.readouterr().out
    assert "the routed chain is not shown: routed race: race_0101_typ_routed: ngspice exited 1" in printed
    assert "routed_" not in printed.replace("race_0101_typ_routed", "")


def test_post_notes_a_failed_extraction(tmp_path, monkeypatch, capsys, block):
    def fails(folder):
        raise chain.BenchError("signoff extract exited 1: FAIL  osm_arb_2: the layout does not match the schematic")

    monkeypatch.setattr(chain, "extract", fails)
    chain.post(post_folder(tmp_path))
    printed = capsys.readouterr().out
    assert "the routed chain is not shown: signoff extract exited 1: FAIL  osm_arb_2" in printed
    assert "routed_" not in printed


@pytest.fixture
def slice_netlist(tmp_path):
    """A stand-in for the slice's netlist, which the stubbed runs never simulate."""
    path = tmp_path / "slice.spice"
    path.write_text("* a netlist\n")
    return path


def test_command_stops_on_a_broken_routed_run(slice_netlist, monkeypatch, capsys):
    def broken(corner):
        raise chain.BenchError("routed race: ngspice exited 1")

    monkeypatch.setattr(chain, "run", lambda corner, paths, kit_root: chain.read(case("good"), "good"))
    monkeypatch.setattr(chain, "routed", broken)
    assert chain.main(["--corner", "typ", "--netlist", str(slice_netlist)]) == 2
    assert "ngspice exited 1" in capsys.readouterr().err


def test_command_notes_a_missing_block(slice_netlist, monkeypatch, capsys):
    def no_block(corner):
        raise chain.NoBlock("no 6_final.spef; make block builds it")

    monkeypatch.setattr(chain, "run", lambda corner, paths, kit_root: chain.read(case("good"), "good"))
    monkeypatch.setattr(chain, "routed", no_block)
    assert chain.main(["--corner", "typ,slow", "--netlist", str(slice_netlist)]) == 0
    captured = capsys.readouterr()
    assert "so the routed chain is not run" in captured.err
    assert "worst_skew                        0.0080      0.0080" in captured.out
    assert "routed_" not in captured.out


@pytest.mark.parametrize("change, message", [
    ({"SIGNOFF_DIR": ""}, "must be set"),
    ({"SIGNOFF_CORNER": "nokit"}, "no corner nokit"),
])
def test_post_refuses_its_surroundings(tmp_path, change, message):
    with pytest.raises(chain.BenchError, match=message):
        chain.post(post_folder(tmp_path) | change)


def test_post_refuses_a_bad_log(tmp_path):
    with pytest.raises(chain.BenchError, match="largest difference"):
        chain.post(post_folder(tmp_path, "not_largest"))


def test_post_without_a_log(tmp_path):
    with pytest.raises(chain.BenchError, match="no .*run.log"):
        chain.post({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "typ"})


def test_command_with_an_unknown_corner(capsys):
    assert chain.main(["--corner", "typ,nokit"]) == 2
    assert "nokit" in capsys.readouterr().err


def test_command_post_fails_outside_signoff(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert chain.main(["--post"]) == 2
    assert "must be set" in capsys.readouterr().err


# REPORT
def routed_rows(straight, crossed, alternating):
    return {"routed_straight_skew_ps": straight, "routed_crossed_skew_ps": crossed,
            "routed_alternating_skew_ps": alternating, "routed_worst_skew_ps": max(map(abs, (straight, crossed,
                                                                                               alternating)))}


def test_report_is_read_back_by_the_datasheet(tmp_path, slice_netlist, monkeypatch, capsys):
    from osmira import datasheet

    monkeypatch.setattr(chain, "run", lambda corner, paths, kit_root: chain.read(case("good"), "good"))
    chains = {"typ": routed_rows(-10.5, 6.7, 17.1), "slow": routed_rows(-16.1, 10.2, 27.2)}
    monkeypatch.setattr(chain, "routed", lambda corner: chains[corner.name])
    path = tmp_path / "puf_chain.txt"
    assert chain.main(["--corner", "typ,slow", "--netlist", str(slice_netlist), "--report", str(path)]) == 0
    figures, command = datasheet.chain_report(path)
    assert command == "python3 benches/puf_chain.py"
    assert figures["arrival_b_alternating_ps"] == {"typ": 948.379, "slow": 948.379}
    assert figures["routed_straight_skew_ps"] == {"typ": -10.5, "slow": -16.1}
    assert figures["routed_worst_skew_ps"] == {"typ": 17.1, "slow": 27.2}
    assert "sha256 " in path.read_text()


def test_report_needs_the_routed_chain(tmp_path, slice_netlist, monkeypatch, capsys):
    def no_block(corner):
        raise chain.NoBlock("no 6_final.spef; make block builds it")

    monkeypatch.setattr(chain, "run", lambda corner, paths, kit_root: chain.read(case("good"), "good"))
    monkeypatch.setattr(chain, "routed", no_block)
    path = tmp_path / "puf_chain.txt"
    assert chain.main(["--corner", "typ", "--netlist", str(slice_netlist), "--report", str(path)]) == 2
    assert "no report without the routed chain" in capsys.readouterr().err
    assert not path.exists()


# RUN FOLDER
def test_command_simulates_copies_and_reports_their_digest(tmp_path, slice_netlist, monkeypatch):
    simulated = []

    def run(corner, paths, kit_root):
        simulated.append([(Path(path), Path(path).read_text()) for path in paths])
        slice_netlist.write_text("* an extraction that lands mid-run\n")
        return chain.read(case("good"), "good")

    monkeypatch.setattr(chain, "run", run)
    monkeypatch.setattr(chain, "routed", lambda corner: routed_rows(-10.5, 6.7, 17.1))
    path = tmp_path / "puf_chain.txt"
    assert chain.main(["--corner", "typ,slow", "--netlist", str(slice_netlist), "--report", str(path)]) == 0
    assert len(simulated) == 2
    for [(copy, text)] in simulated:
        assert copy != slice_netlist and copy.name == "netlist0.spice"
        assert text == "* a netlist\n"
    digest = hashlib.sha256(b"* a netlist\n").hexdigest()[:16]
    assert f"# netlist {slice_netlist} (sha256 {digest})" in path.read_text().splitlines()


def test_command_with_a_missing_netlist(tmp_path, capsys):
    assert chain.main(["--corner", "typ", "--netlist", str(tmp_path / "none.spice")]) == 2
    assert f"no netlist {tmp_path / 'none.spice'}; run signoff extract" in capsys.readouterr().err
