import hashlib

import pytest

from osmira import spice


def test_figures_good():
    assert spice.figures("leak0 = 1.5e-10\nleak1 = 2\n", ["leak0", "leak1"]) == {"leak0": 1.5e-10, "leak1": 2.0}


@pytest.mark.parametrize("text", [
    "leak0 = 1\n",                      # leak1 missing
    "leak0 = 1\nleak1 = 2\nleak1 = 3\n",  # printed twice
    "leak0 = 1\nleak1 = nan\n",         # not finite
    "leak0 = 1\nleak1 = 2x\n",          # garbled
    "leak0 = 1\nleak1 =\n5\n",          # no value: the next line must not stand in
])
def test_figures_bad(text):
    with pytest.raises(spice.SpiceError):
        spice.figures(text, ["leak0", "leak1"])


def test_run_refuses_a_deck_without_one_thread():
    with pytest.raises(spice.SpiceError, match="num_threads"):
        spice.run("title\n.end\n")


def test_run_reports_an_ngspice_error():
    deck = "broken\nr1 a 0 {nothing}\n.control\nset num_threads=1\nop\nquit\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError):
        spice.run(deck, "broken")


def test_spiceinit_in_place_is_left_alone(tmp_path):
    spice.place_spiceinit(tmp_path)
    target = tmp_path / ".spiceinit"
    inode = target.stat().st_ino
    spice.place_spiceinit(tmp_path)
    assert target.stat().st_ino == inode


def test_stale_spiceinit_is_replaced(tmp_path):
    (tmp_path / ".spiceinit").write_text("set ngbehavior=nokit\n")
    spice.place_spiceinit(tmp_path)
    assert (tmp_path / ".spiceinit").read_bytes() == spice.spiceinit().read_bytes()
    assert [path.name for path in tmp_path.iterdir()] == [".spiceinit"]


def test_subckt_ports_and_nets():
    text = ".subckt cell A B\n+ Y VDD\nm1 Y A n1 VSS nmos w=1u\n.ends\n"
    ports, nets = spice.subckt(text, "cell")
    assert ports == ["A", "B", "Y", "VDD"] and "n1" in nets


@pytest.mark.parametrize("text", [".subckt other A\n.ends\n", ".subckt cell A\n.ends\n.subckt cell A\n.ends\n",
                                  ".subckt cell A\nm1 A A A A nmos\n"])
def test_subckt_missing_twice_or_open_fails(text):
    with pytest.raises(spice.SpiceError):
        spice.subckt(text, "cell")


@pytest.mark.parametrize("word, expected", [
    ("0.9u", 0.9e-6), ("130n", 130e-9), ("2f", 2e-15), ("1.5e-15", 1.5e-15), ("3meg", 3e6), ("4MEG", 4e6), ("-1m", -1e-3),
])
def test_value_with_scale(word, expected):
    assert spice.value(word) == pytest.approx(expected, rel=1e-12, abs=0)


@pytest.mark.parametrize("word", ["0.9x", "u", "", "1..2f", "2ff"])
def test_value_garbled_fails(word):
    with pytest.raises(spice.SpiceError, match="not a SPICE number"):
        spice.value(word)


def test_subckt_body_skips_comments_and_joins_lines():
    text = ".subckt cell a y\n* note\nC1 a 0\n+ 2f\n.ends\n"
    ports, body = spice.subckt_body(text, "cell")
    assert ports == ["a", "y"] and body == [["C1", "a", "0", "2f"]]



def test_deck_circuit_stops_at_the_control_block():
    assert spice.deck_circuit("title\nv1 a 0 1\n.control\nrun\n.endc\n.end\n") == ("title", "v1 a 0 1")


@pytest.mark.parametrize("text", ["title\nv1 a 0 1\n.end\n", "title\nv1 a 0 1\n.control\n.endc\n.control\n.endc\n"])
def test_deck_circuit_needs_one_control_block(text):
    with pytest.raises(spice.SpiceError, match="one .control block"):
        spice.deck_circuit(text, "t")


# SNAPSHOT
def test_snapshot_copies_and_names_the_bytes_it_read(tmp_path):
    source = tmp_path / "cell.spice"
    source.write_bytes(b".subckt c a b\n.ends\n")
    digest = spice.snapshot(source, tmp_path / "copy.spice")
    assert (tmp_path / "copy.spice").read_bytes() == source.read_bytes()
    assert digest == hashlib.sha256(b".subckt c a b\n.ends\n").hexdigest()


def test_snapshot_of_a_missing_netlist_fails(tmp_path):
    with pytest.raises(OSError):
        spice.snapshot(tmp_path / "none.spice", tmp_path / "copy.spice")
    assert not (tmp_path / "copy.spice").exists()
