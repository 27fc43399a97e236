import os
import re
import shutil
import subprocess

import klayout.db as db
import pytest

from osmira import cell
from osmira.lef import LefError, cell_lef, library, macro, macro_of
from osmira.rules import load

LAYERS = load().layers


class Sketch:
    """A small flat cell with its outline and both rails, drawn in um."""

    def __init__(self, width=2.4, height=3.78, origin=(0, 0)):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell("sketch")
        x, y = origin
        self.box("prBoundary", x, y, x + width, y + height)
        for name, level in (("VSS", y), ("VDD", y + height)):
            self.box("Metal1", x, level - 0.22, x + width, level + 0.22)
            self.label(name, x + 0.5, level)

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))
        return self

    def label(self, text, x, y):
        self.cell.shapes(self.layout.layer(*LAYERS["Metal1_text"])).insert(db.DText(text, x, y))
        return self

    def lef(self, directions=None):
        return macro(self.layout, self.cell, "CoreSite", directions or {})


def block(text, name):
    match = re.search(rf"^  {name}\n(.*?)^  END\b", text, re.S | re.M)
    assert match, name
    return match.group(1)


def layers(text):
    return re.findall(r"LAYER (\w+) ;", text)


def joined(sketch, label="X"):
    """Metal1 under a label, through a Via1 to a Metal2 strap."""
    return (sketch.box("Metal1", 0.5, 1.0, 1.1, 1.3).label(label, 0.6, 1.15)
            .box("Via1", 0.85, 1.055, 1.04, 1.245).box("Metal2", 0.8, 1.0, 1.1, 2.5))


# NETS
def test_pin_through_via():
    text = joined(Sketch()).lef({"X": "INPUT"})
    assert text.count("PIN X") == 1
    assert layers(block(text, "PIN X")) == ["Metal1", "Via1", "Metal2"]
    assert "OBS" not in text


def test_unlabelled_metal_is_obstruction():
    text = Sketch().box("Metal1", 1.5, 1.5, 1.8, 2.0).lef()
    obstruction = block(text, "OBS")
    assert layers(obstruction) == ["Metal1"]
    assert "RECT 1.5 1.5 1.8 2 ;" in obstruction
    assert re.findall(r"PIN (\w+)", text) == ["VDD", "VSS"]


def test_label_on_no_metal():
    with pytest.raises(LefError, match="label X"):
        Sketch().label("X", 1.2, 2.0).lef({"X": "INPUT"})


def test_two_labels_on_one_net():
    sketch = joined(Sketch()).box("Via1", 0.85, 2.2, 1.04, 2.39).box("Metal1", 0.8, 2.15, 1.6, 2.45)
    with pytest.raises(LefError, match="one net"):
        sketch.label("Y", 1.4, 2.3).lef({"X": "INPUT", "Y": "INPUT"})


@pytest.mark.parametrize("metal", ["Metal1", "Metal2"])
def test_via_on_one_metal(metal):
    sketch = Sketch().box(metal, 0.5, 1.0, 1.1, 1.3).box("Via1", 0.7, 1.055, 0.89, 1.245)
    with pytest.raises(LefError, match="Via1"):
        sketch.lef()


def test_via_beside_metal():
    sketch = Sketch().box("Metal1", 0.5, 1.0, 1.1, 1.3).box("Via1", 0.7, 1.055, 0.89, 1.245)
    with pytest.raises(LefError, match="Via1"):
        sketch.box("Metal2", 0.89, 0.9, 1.2, 2.0).lef()


# OUTLINE
def test_outline_off_origin():
    with pytest.raises(LefError, match="origin"):
        Sketch(origin=(0.48, 0)).lef()


@pytest.mark.parametrize("width, height, size", [(2.4, 3.78, "2.4 BY 3.78"), (1.445, 7.56, "1.445 BY 7.56")])
def test_size_is_outline(width, height, size):
    assert f"  SIZE {size} ;" in Sketch(width, height).lef()


# REAL CELL
@pytest.fixture(scope="module")
def pufsw():
    layout, top, _ = cell.draw("osm_pufsw_2")
    directions = {"A": "INPUT", "B": "INPUT", "C": "INPUT", "C_N": "INPUT", "Y_A": "OUTPUT", "Y_B": "OUTPUT"}
    return cell_lef(layout, top, "osm_dh", directions, "test")


def test_pufsw_pins(pufsw):
    assert sorted(re.findall(r"^  PIN (\w+)", pufsw, re.M)) == ["A", "B", "C", "C_N", "VDD", "VSS", "Y_A", "Y_B"]
    for pin, use in (("VDD", "POWER"), ("VSS", "GROUND")):
        text = block(pufsw, f"PIN {pin}")
        assert f"USE {use} ;" in text and "SHAPE ABUTMENT ;" in text


def test_pufsw_site_and_size(pufsw):
    site = load().site["osm_dh"]
    assert "  SITE osm_dh ;" in pufsw
    assert "  SIZE 4.32 BY 7.56 ;" in pufsw
    assert site["height"] == 7.56
    assert 9 * site["width"] == pytest.approx(4.32)


# SHIELDS
def rects(text, layer):
    """RECTs of one layer in a LEF section."""
    match = re.search(rf"LAYER {layer} ;\n((?:\s+RECT .*\n)*)", text)
    assert match, layer
    return sorted(tuple(float(value) for value in line.split()[1:5]) for line in match.group(1).splitlines())


def area(boxes):
    return sum((x2 - x1) * (y2 - y1) for x1, y1, x2, y2 in boxes)


def shielded(sketch, directions, shields):
    return macro(sketch.layout, sketch.cell, None, directions, shields=shields)


def test_shield_covers_the_outline_where_no_pin_reaches_the_edge():
    text = shielded(joined(Sketch()), {"X": "INPUT"}, ("Metal2", "Metal5"))
    obstruction = block(text, "OBS")
    assert rects(obstruction, "Metal5") == [(0, 0, 2.4, 3.78)]
    assert rects(obstruction, "Metal2") == [(0, 0, 2.4, 3.78)]


def test_shield_is_cut_back_around_a_pin_at_the_edge():
    # X's Metal2 strap runs up to the top edge; the cut is the strap grown by Mn.b (0.21 um)
    sketch = joined(Sketch()).box("Metal2", 0.8, 2.5, 1.1, 3.78)
    obstruction = block(shielded(sketch, {"X": "INPUT"}, ("Metal2",)), "OBS")
    covered = rects(obstruction, "Metal2")
    assert area(covered) == pytest.approx(2.4 * 3.78 - (1.1 - 0.8 + 0.42) * (3.78 - 1.0 + 0.21))
    assert not any(x1 < 1.0 < x2 and y1 < 3.7 < y2 for x1, y1, x2, y2 in covered)


def test_shield_covers_a_pin_one_step_short_of_the_edge():
    sketch = joined(Sketch()).box("Metal2", 0.8, 2.5, 1.1, 3.779)
    obstruction = block(shielded(sketch, {"X": "INPUT"}, ("Metal2",)), "OBS")
    assert rects(obstruction, "Metal2") == [(0, 0, 2.4, 3.78)]


def test_shield_leaves_other_layers_of_an_edge_pin_alone():
    sketch = joined(Sketch()).box("Metal2", 0.8, 2.5, 1.1, 3.78)
    obstruction = block(shielded(sketch, {"X": "INPUT"}, ("Metal3",)), "OBS")
    assert rects(obstruction, "Metal3") == [(0, 0, 2.4, 3.78)]
    assert "LAYER Metal2" not in obstruction


def test_unknown_shield_layer_fails():
    with pytest.raises(LefError, match="cannot shield TopMetal1"):
        shielded(Sketch(), {}, ("TopMetal1",))


def test_slice_lef_is_shielded_but_at_its_pins():
    text = open(cell.ROOT / "lef" / "osm_puf8.lef").read()
    obstruction = block(text, "OBS")
    for layer in ("Metal1", "Metal3", "Metal5"):
        assert rects(obstruction, layer) == [(0, 0, 38.4, 7.56)]
    # L enters at the top edge on Metal4, and no Metal4 obstruction reaches its edge shape
    assert not any(x1 < 1.92 < x2 and y2 > 7.26 for x1, y1, x2, y2 in rects(obstruction, "Metal4"))


# LIBRARY LEF
def committed(name):
    return (cell.ROOT / "lef" / f"{name}.lef").read_text()


def sketch_macro(site):
    sketch = Sketch()
    return macro(sketch.layout, sketch.cell, site, {})


def test_macro_of_takes_the_section():
    text = committed("osm_arb_2")
    section = macro_of(text, "osm_arb_2", "x.lef")
    assert section.startswith("MACRO osm_arb_2\n") and section.endswith("\nEND osm_arb_2\n")
    assert "END LIBRARY" not in section and "VERSION" not in section


@pytest.mark.parametrize("text, message", [
    ("", "found none"),
    ("VERSION 5.7 ;\nEND LIBRARY\n", "found none"),
    ("MACRO osm_arb_2\n  CLASS CORE ;\nEND LIBRARY\n", "no END osm_arb_2"),
    ("MACRO osm_arb_22\n  CLASS CORE ;\nEND osm_arb_22\n", "found osm_arb_22"),
    ("MACRO osm_arb_2\nEND osm_arb_2\nMACRO osm_arb_2\nEND osm_arb_2\n", "found osm_arb_2, osm_arb_2"),
])
def test_macro_of_refuses(text, message):
    with pytest.raises(LefError, match=message):
        macro_of(text, "osm_arb_2", "x.lef")


def test_library_sites_come_first():
    text = library("cmd", [sketch_macro("osm_dh"), sketch_macro(None)])
    lines = text.splitlines()
    assert lines[0] == "# Generated by cmd; do not edit."
    assert lines.index("SITE osm_dh") < lines.index("MACRO sketch")
    assert "SITE CoreSite" not in text
    assert lines[-1] == "END LIBRARY" and text.count("MACRO sketch") == 2


@pytest.mark.parametrize("site, good", [("osm_dh", True), ("CoreSite", True), ("osm_dh2", False), ("osm_d", False)])
def test_library_site_must_be_known(site, good):
    if good:
        assert f"SITE {site} ;" in library("cmd", [sketch_macro(site)])
    else:
        with pytest.raises(LefError, match=f"sketch sits on {site}"):
            library("cmd", [sketch_macro(site)])


# OPENROAD READS THE LIBRARY
READ = cell.ROOT / "tests" / "cases" / "library_lef" / "read.tcl"
MASTERS = {"osm_pufsw_2": "CORE site osm_dh", "osm_arb_2": "CORE site osm_dh", "osm_puf8": "BLOCK no site"}


def openroad(lefs):
    assert shutil.which("openroad"), "openroad is not on PATH, so the library LEF cannot be read"
    environment = os.environ | {"LEFS": " ".join(str(path) for path in lefs), "MASTERS": " ".join(MASTERS)}
    result = subprocess.run(["openroad", "-no_init", "-exit", str(READ)], cwd=cell.ROOT, env=environment,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    found = dict(re.findall(r"^master (\S+) (.*)$", result.stdout, re.M))
    problems = re.findall(r"^\[(?:WARNING|ERROR) \w+-\d+\].*$", result.stdout + result.stderr, re.M)
    return found, problems


def test_openroad_reads_the_library_lef():
    found, problems = openroad([cell.ROOT / "lef" / "osmira.lef"])
    assert problems == []
    assert found == MASTERS


def test_openroad_loses_the_site_of_cell_lefs_in_name_order():
    # the check above must be able to fail: the site LEF sorts after the cells
    lefs = sorted(path for path in (cell.ROOT / "lef").glob("*.lef") if path.name != "osmira.lef")
    assert lefs[-1].name == "osmira_sites.lef"
    found, problems = openroad(lefs)
    assert {problem.split("] ")[1] for problem in problems} == {
        "macro osm_arb_2 references unknown site osm_dh", "macro osm_pufsw_2 references unknown site osm_dh"}
    assert all(problem.startswith("[WARNING ODB-0186]") for problem in problems)
    assert found["osm_arb_2"] == "CORE no site"
