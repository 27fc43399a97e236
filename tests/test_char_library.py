import os
import stat
import sys
from pathlib import Path

import pytest

from osmira import ROOT, files, libread
import osmira.char.__main__ as char
from osmira.char import CELLS, CORNERS, liberty

CASES = Path(__file__).parent / "cases" / "char_library"
TYP, SLOW = CORNERS["typ"], CORNERS["slow"]
PORTS = {"osm_pufsw_2": "A B C C_N Y_A Y_B VDD VSS".split(), "osm_arb_2": "A B Q QB VDD VSS".split()}


def piece(name):
    return (CASES / f"{name}.lib").read_text()


def lib_path(folder, corner):
    return folder / f"{corner.library}.lib"


def write_library(folder, corner, names):
    folder.mkdir(parents=True, exist_ok=True)
    text = liberty.library(corner, [piece(name) for name in names])
    lib_path(folder, corner).write_text(text)
    return text


def snapshot(folder):
    """{name: (bytes, mtime)} of every file in folder."""
    return {path.name: (path.read_bytes(), path.stat().st_mtime_ns) for path in sorted(folder.iterdir())
            if path.is_file()}


@pytest.fixture
def fake(monkeypatch, tmp_path):
    """main() with the extraction, decks and simulation replaced; each corner's piece is a case file."""
    calls = {"characterised": 0}

    def characterise(spec, port_order, jobs, workers, netlist_name):
        calls["characterised"] += 1
        calls["workers"] = workers
        if "during" in calls:
            calls["during"]()
        return {corner: ({"dip": {}}, {}) for corner in CORNERS}

    def write_decks(spec, port_order, netlist, corners, folder):
        folder.mkdir(parents=True, exist_ok=True)
        return [(corners[0], None, folder / "leakage.sp")]

    monkeypatch.setattr(char, "extract", lambda cell, folder: (folder / f"{cell}.spice", PORTS[cell]))
    monkeypatch.setattr(char, "write_decks", write_decks)
    monkeypatch.setattr(char, "cell_area", lambda cell, folder: 30.0)
    monkeypatch.setattr(char, "characterise", characterise)
    monkeypatch.setattr(char, "fragment", lambda spec, tables, leakage, source: piece(calls["piece"][spec.name]))
    calls["out"] = str(tmp_path / "char")
    return calls


def run(fake, cell, lib, new=None, corner="typ,slow"):
    fake["piece"] = {cell: new or f"{cell}.new"}
    return char.main([cell, "--corner", corner, "--out", fake["out"], "--lib", str(lib)])


# MERGE

@pytest.mark.parametrize("order", [("osm_pufsw_2", "osm_arb_2"), ("osm_arb_2", "osm_pufsw_2")])
@pytest.mark.parametrize("cell", ["osm_pufsw_2", "osm_arb_2"])
def test_rerun_keeps_the_other_cell_byte_for_byte(fake, tmp_path, order, cell):
    lib = tmp_path / "lib"
    before = {corner: write_library(lib, corner, order) for corner in (TYP, SLOW)}
    assert run(fake, cell, lib) == 0
    for corner in (TYP, SLOW):
        text = lib_path(lib, corner).read_text()
        assert text == before[corner].replace(piece(cell), piece(f"{cell}.new"))
        other = next(name for name in order if name != cell)
        assert text.count(piece(other)) == 1
        names = [group.name for group in libread.parse(text).all("cell")]
        assert names == list(order)


def test_rerun_of_the_same_figures_leaves_the_file_as_it_was(fake, tmp_path):
    lib = tmp_path / "lib"
    before = write_library(lib, TYP, ["osm_pufsw_2", "osm_arb_2"])
    assert run(fake, "osm_arb_2", lib, new="osm_arb_2", corner="typ") == 0
    assert lib_path(lib, TYP).read_text() == before


@pytest.mark.parametrize("present, added", [("osm_arb_2", "osm_pufsw_2"), ("osm_pufsw_2", "osm_arb_2")])
def test_new_cell_goes_in_table_order(fake, tmp_path, present, added):
    lib = tmp_path / "lib"
    for corner in (TYP, SLOW):
        write_library(lib, corner, [present])
    assert run(fake, added, lib, new=added) == 0
    for corner in (TYP, SLOW):
        assert lib_path(lib, corner).read_text() == liberty.library(corner, [piece(name) for name in CELLS])


def test_missing_library_starts_a_new_one(fake, tmp_path):
    lib = tmp_path / "new" / "lib"
    assert run(fake, "osm_arb_2", lib, new="osm_arb_2", corner="slow") == 0
    assert snapshot(lib).keys() == {lib_path(lib, SLOW).name}
    assert lib_path(lib, SLOW).read_text() == liberty.library(SLOW, [piece("osm_arb_2")])


def test_hand_written_group_is_found_and_its_neighbours_kept():
    text = liberty.library(TYP, [piece("osm_pufsw_2.hand"), piece("osm_arb_2")])
    start = text.index('  cell ("osm_pufsw_2")')
    end = text.index("} /* end of osm_pufsw_2 */") + 1
    merged = liberty.merge(text, TYP, "osm_pufsw_2", piece("osm_pufsw_2.new"), "hand.lib")
    assert merged == text[:start] + piece("osm_pufsw_2.new") + text[end:]
    assert "/* a comment between groups, which the merge keeps */" in merged and "/* end of osm_pufsw_2 */" in merged
    assert [group.name for group in libread.parse(merged).all("cell")] == ["osm_pufsw_2", "osm_arb_2"]


def test_a_cell_on_the_closing_line_is_merged():
    text = liberty.library(TYP, []).replace("\n}\n", "\n  cell (osm_arb_2) { area : 1; } }\n")
    merged = liberty.merge(text, TYP, "osm_pufsw_2", piece("osm_pufsw_2"), "one_line.lib")
    assert [group.name for group in libread.parse(merged).all("cell")] == ["osm_pufsw_2", "osm_arb_2"]
    merged = liberty.merge(text, TYP, "osm_arb_2", piece("osm_arb_2"), "one_line.lib")
    assert libread.parse(merged).one("cell", "osm_arb_2").attributes["area"] == "29.03"


# REFUSED LIBRARIES

def garbled(lib):
    lib_path(lib, TYP).write_text(piece("garbled"))


def empty(lib):
    lib_path(lib, TYP).write_text("")


def not_a_library(lib):
    lib_path(lib, SLOW).write_text("cell (osm_arb_2) {\n  area : 1;\n}\n")


def twice(lib):
    write_library(lib, SLOW, ["osm_arb_2", "osm_pufsw_2", "osm_arb_2"])


def other_cell_twice(lib):
    write_library(lib, TYP, ["osm_pufsw_2", "osm_arb_2", "osm_pufsw_2"])


def slow_header_in_typ(lib):
    lib_path(lib, TYP).write_text(liberty.library(SLOW, [piece("osm_pufsw_2"), piece("osm_arb_2")]))


def changed(old, new):
    def edit(lib):
        path = lib_path(lib, TYP)
        assert path.read_text().count(old) == 1
        path.write_text(path.read_text().replace(old, new))
    return edit


def directory(lib):
    lib_path(lib, TYP).unlink()
    lib_path(lib, TYP).mkdir()


def not_text(lib):
    lib_path(lib, SLOW).write_bytes(b"library (osmira_slow_1p08V_125C) {\n  \xff\xfe\n}\n")


@pytest.mark.parametrize("spoil, message", [
    (garbled, "ends inside a group"),
    (empty, "ends inside a group"),
    (not_a_library, "not a library"),
    (twice, "holds cell osm_arb_2 2 times"),
    (other_cell_twice, "holds cell osm_pufsw_2 2 times"),
    (slow_header_in_typ, "is library osmira_slow_1p08V_125C"),
    (changed('time_unit : "1ns"', 'time_unit : "1ps"'), "time_unit is 1ps"),
    (changed("nom_voltage : 1.2;", "nom_voltage : 1.21;"), "nom_voltage is 1.21"),
    (changed("    temperature : 25;", "    temperature : 26;"), "operating_conditions"),
    (changed("  lu_table_template (constraint_3x3)", "  lu_table_template (constraint_2x2)"), "constraint_2x2"),
    (changed("  default_fanout_load : 1;\n", ""), "has no default_fanout_load"),
    (changed("  default_fanout_load : 1;\n", "  default_fanout_load : 1;\n  default_wire_load : small;\n"),
     "has default_wire_load, which the typ corner does not write"),
    (changed("  /* osm_pufsw_2:", "  wire_load (small) {\n    resistance : 0;\n  }\n  /* osm_pufsw_2:"),
     "groups besides its cells"),
    (directory, "cannot read"),
    (not_text, "cannot read"),
])
def test_refused_library_stops_before_simulating_and_writes_nothing(fake, tmp_path, capsys, spoil, message):
    lib = tmp_path / "lib"
    for corner in (TYP, SLOW):
        write_library(lib, corner, ["osm_pufsw_2", "osm_arb_2"])
    spoil(lib)
    before = snapshot(lib)
    assert run(fake, "osm_arb_2", lib) == 1
    error = capsys.readouterr().err
    assert error.startswith("osmira.char: ") and message in error
    assert "no Liberty written" in error
    assert fake["characterised"] == 0
    assert snapshot(lib) == before
    assert sorted(path.name for path in lib.iterdir()) == sorted(lib_path(lib, corner).name for corner in (TYP, SLOW))


@pytest.mark.parametrize("corner", [TYP, SLOW])
def test_library_spoiled_during_the_run_writes_neither_corner(fake, tmp_path, capsys, corner):
    lib = tmp_path / "lib"
    for each in (TYP, SLOW):
        write_library(lib, each, ["osm_pufsw_2", "osm_arb_2"])
    before = {}

    def spoil_and_record():
        lib_path(lib, corner).write_text(piece("garbled"))
        before.update(snapshot(lib))

    fake["during"] = spoil_and_record
    assert run(fake, "osm_arb_2", lib) == 1
    assert "ends inside a group" in capsys.readouterr().err
    assert fake["characterised"] == 1
    assert snapshot(lib) == before


def test_folder_under_a_file_fails(fake, tmp_path, capsys):
    (tmp_path / "plain").write_text("not a folder\n")
    assert run(fake, "osm_arb_2", tmp_path / "plain" / "lib") == 1
    assert "cannot write into" in capsys.readouterr().err
    assert fake["characterised"] == 0
    assert (tmp_path / "plain").read_text() == "not a folder\n"


def test_folder_the_kernel_refuses_fails(fake, capsys):
    # /proc takes no new files, even from root, which chmod cannot stop
    assert run(fake, "osm_arb_2", Path("/proc")) == 1
    assert "cannot write into /proc" in capsys.readouterr().err
    assert fake["characterised"] == 0


@pytest.mark.skipif(os.geteuid() == 0, reason="root writes into a read-only folder")
def test_read_only_folder_fails(fake, tmp_path, capsys):
    lib = tmp_path / "lib"
    for corner in (TYP, SLOW):
        write_library(lib, corner, ["osm_pufsw_2", "osm_arb_2"])
    before = snapshot(lib)
    lib.chmod(stat.S_IRUSR | stat.S_IXUSR)
    try:
        assert run(fake, "osm_arb_2", lib) == 1
    finally:
        lib.chmod(stat.S_IRWXU)
    assert "cannot write into" in capsys.readouterr().err
    assert snapshot(lib) == before


@pytest.mark.parametrize("blocked", [TYP, SLOW])
def test_failed_move_of_one_corner_writes_neither(fake, tmp_path, capsys, monkeypatch, blocked):
    # the libraries are moved in typ first; a failure on slow must put typ's old file back
    lib = tmp_path / "lib"
    for corner in (TYP, SLOW):
        write_library(lib, corner, ["osm_pufsw_2", "osm_arb_2"])
    before = snapshot(lib)
    replace = files.os.replace

    def failing(source, target):
        if Path(target) == lib_path(lib, blocked):
            raise OSError(28, "No space left on device")
        replace(source, target)

    monkeypatch.setattr(files.os, "replace", failing)
    assert run(fake, "osm_arb_2", lib) == 1
    assert f"cannot write the libraries in {lib}" in capsys.readouterr().err
    assert snapshot(lib) == before
    assert sorted(path.name for path in lib.iterdir()) == sorted(before)


# OPTIONS

def test_default_library_folder_is_build_lib(fake, tmp_path, monkeypatch):
    monkeypatch.setattr(char, "ROOT", tmp_path)
    fake["piece"] = {"osm_arb_2": "osm_arb_2"}
    assert char.main(["osm_arb_2", "--corner", "typ", "--out", fake["out"]]) == 0
    assert lib_path(tmp_path / "build" / "lib", TYP).is_file()
    assert not (tmp_path / "lib").exists()
    assert char.BUILT_LIB != char.COMMITTED_LIB


@pytest.mark.parametrize("lib", [None, "build/lib", "lib", str(ROOT / "lib"), "build/../lib"])
def test_netlist_stays_out_of_built_and_committed_liberty(fake, tmp_path, lib):
    netlist = tmp_path / "arb.spice"
    netlist.write_text(".subckt osm_arb_2 A B Q QB VDD VSS\n.ends\n")
    options = ["--lib", lib] if lib else []
    with pytest.raises(SystemExit) as stop:
        char.main(["osm_arb_2", "--netlist", str(netlist), "--out", fake["out"], *options])
    assert stop.value.code == 2


def test_jobs_default_to_the_cores_this_process_may_use(fake, tmp_path, monkeypatch):
    monkeypatch.setattr(char.os, "sched_getaffinity", lambda pid: {2, 3, 5})
    monkeypatch.setattr(char.os, "cpu_count", lambda: 64)
    assert run(fake, "osm_arb_2", tmp_path / "lib", new="osm_arb_2", corner="typ") == 0
    assert fake["workers"] == 3


# EXTRACTION

def fake_signoff(tmp_path, monkeypatch, status=0, writes=True):
    """A signoff on PATH that logs its arguments and writes a netlist into --to."""
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    script = bin_folder / "signoff"
    script.write_text(f"""#!{sys.executable}
import sys
from pathlib import Path
arguments = sys.argv[1:]
Path({str(tmp_path / "arguments")!r}).write_text(" ".join(arguments))
folder = Path(arguments[arguments.index("--to") + 1])
if {writes}:
    (folder / "osm_arb_2.spice").write_text(".subckt osm_arb_2 A B Q QB VDD VSS\\n.ends\\n")
sys.exit({status})
""")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")
    return tmp_path / "arguments"


def test_extraction_goes_to_its_own_run_folder(tmp_path, monkeypatch):
    arguments = fake_signoff(tmp_path, monkeypatch)
    folder = tmp_path / "char" / "osm_arb_2" / "extraction"
    netlist, ports = char.extract("osm_arb_2", folder)
    assert netlist == folder / "osm_arb_2.spice"
    assert ports == PORTS["osm_arb_2"]
    assert arguments.read_text().split() == ["extract", char.CONFIG, "osm_arb_2", "--out", str(folder / "log"),
                                             "--to", str(folder)]


@pytest.mark.parametrize("status, writes, message", [(1, True, "signoff extract osm_arb_2 failed"),
                                                     (0, False, "no extracted netlist")])
def test_failed_extraction_does_not_take_an_old_netlist(tmp_path, monkeypatch, status, writes, message):
    fake_signoff(tmp_path, monkeypatch, status, writes)
    folder = tmp_path / "extraction"
    folder.mkdir()
    (folder / "osm_arb_2.spice").write_text(".subckt osm_arb_2 A B Q QB VDD VSS\n.ends\n")
    with pytest.raises(char.CharError, match=message):
        char.extract("osm_arb_2", folder)


def test_decks_keep_the_extraction_of_their_run(tmp_path):
    folder = tmp_path / "osm_arb_2"
    extraction = folder / "extraction"
    extraction.mkdir(parents=True)
    netlist = extraction / "osm_arb_2.spice"
    netlist.write_text(".subckt osm_arb_2 A B Q QB VDD VSS\n.ends\n")
    (folder / "old").mkdir()
    (folder / "A_b0.typ.sp").write_text("* old deck\n")
    (folder / "typ.lib").write_text("  /* osm_arb_2: old */\n")
    spec = CELLS["osm_arb_2"]
    char.write_decks(spec, PORTS["osm_arb_2"], netlist, [TYP], folder)
    assert netlist.is_file()
    assert not (folder / "old").exists()
    assert (folder / "typ.lib").read_text() == "  /* osm_arb_2: old */\n"
    assert (folder / "osm_arb_2.spice").read_text() == netlist.read_text()
