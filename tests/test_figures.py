import re
import xml.etree.ElementTree as ET

import klayout.db as db
import pytest

from osmira import ROOT, figures
from osmira.rules import TABLE, load

SVG = "{http://www.w3.org/2000/svg}"
LAYERS = load().layers

# fill and frame differ so that a swapped pair shows
COLOURS = {
    "NWell": ("#101010", "#111111"), "pSD": ("#202020", "#212121"), "Activ": ("#303030", "#313131"),
    "GatPoly": ("#404040", "#414141"), "Cont": ("#505050", "#515151"), "Metal1": ("#606060", "#616161"),
    "Via1": ("#707070", "#717171"), "Metal2": ("#808080", "#818181"), "Via2": ("#909090", "#919191"),
    "Metal3": ("#a0a0a0", "#a1a1a1"), "Via3": ("#b0b0b0", "#b1b1b1"), "Metal4": ("#c0c0c0", "#c1c1c1"),
    "prBoundary": ("#d0d0d0", "#d1d1d1"),
}


def lyp_text(colours=COLOURS, numbers=LAYERS):
    entries = []
    for name, (fill, frame) in colours.items():
        layer, datatype = numbers[name]
        entries.append(f"  <properties>\n    <frame-color>{frame}</frame-color>\n    <fill-color>{fill}</fill-color>\n"
                       f"    <name>{name}.drawing</name>\n    <source>{layer}/{datatype}</source>\n  </properties>")
    return "<?xml version='1.0' encoding='UTF-8'?>\n<layer-properties>\n" + "\n".join(entries) + "\n</layer-properties>\n"


@pytest.fixture
def lyp(tmp_path):
    path = tmp_path / "small.lyp"
    path.write_text(lyp_text())
    return path


# HAND-DRAWN CELL
# Metal1: two overlapping boxes that merge into an L, and a box apart
# Metal2: a ring, one polygon with a hole
# GatPoly: one finger in a child cell placed twice
# Metal1 pin and an unlisted layer are not drawn
OUTLINE = (0, 0, 3000, 2000)
SHAPES = [
    ("NWell", (-240, 1000, 3240, 2240)),
    ("Metal1", (0, 0, 1000, 200)),
    ("Metal1", (800, 0, 1000, 1000)),
    ("Metal1", (2000, 0, 2200, 200)),
    ("Cont", (100, 20, 260, 180)),
    ("Cont", (2020, 20, 2180, 180)),
    ("Metal1_pin", (0, 0, 1000, 200)),
]
EXPECTED = {
    "NWell": [[(-240, 1000), (3240, 1000), (3240, 2240), (-240, 2240)]],
    "GatPoly": [[(300, 100), (430, 100), (430, 1100), (300, 1100)], [(600, 100), (730, 100), (730, 1100), (600, 1100)]],
    "Cont": [[(100, 20), (260, 20), (260, 180), (100, 180)], [(2020, 20), (2180, 20), (2180, 180), (2020, 180)]],
    "Metal1": [[(0, 0), (1000, 0), (1000, 1000), (800, 1000), (800, 200), (0, 200)],
               [(2000, 0), (2200, 0), (2200, 200), (2000, 200)]],
    "Metal2": [[(1500, 500), (2500, 500), (2500, 1500), (1500, 1500)], [(1700, 700), (2300, 700), (2300, 1300), (1700, 1300)]],
}


def hand_gds(path, shapes=SHAPES, outline=OUTLINE, reverse=False, name="top"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    child = layout.create_cell("finger")
    child.shapes(layout.layer(*LAYERS["GatPoly"])).insert(db.Box(0, 0, 130, 1000))
    ring = db.Region(db.Box(1500, 500, 2500, 1500)) - db.Region(db.Box(1700, 700, 2300, 1300))
    placed = [(layer, db.Box(*box)) for layer, box in shapes] + [("Metal2", polygon) for polygon in ring.each()]
    if outline:
        placed.append(("prBoundary", db.Box(*outline)))
    for layer, shape in reversed(placed) if reverse else placed:
        top.shapes(layout.layer(*LAYERS[layer])).insert(shape)
    top.shapes(layout.layer(63, 0)).insert(db.Box(0, 0, 5000, 5000))
    for x in ((600, 300) if reverse else (300, 600)):
        top.insert(db.CellInstArray(child.cell_index(), db.Trans(x, 100)))
    layout.write(str(path))
    return path


def contours(data):
    """Absolute contours of path data as figures.path_data writes it."""
    found, start, at = [], (0, 0), (0, 0)
    for command, numbers in re.findall(r"([MmhvlzZ])([-\d ]*)", data):
        values = [int(word) for word in numbers.split()]
        if command == "M":
            start = at = tuple(values)
            found.append([at])
        elif command == "m":
            start = at = (start[0] + values[0], start[1] + values[1])
            found.append([at])
        elif command == "h":
            at = (at[0] + values[0], at[1])
            found[-1].append(at)
        elif command == "v":
            at = (at[0], at[1] + values[0])
            found[-1].append(at)
        elif command == "l":
            at = (at[0] + values[0], at[1] + values[1])
            found[-1].append(at)
        else:
            at = start
    return found


def same_contours(found, expected):
    return sorted(sorted(points) for points in found) == sorted(sorted(points) for points in expected)


def paths(text):
    root = ET.fromstring(text)
    return {element.get("id"): element for element in root.iter(SVG + "path") if element.get("id")}


# LAYOUT
def test_hand_cell_polygons(tmp_path, lyp):
    text = figures.layout_svg("top", hand_gds(tmp_path / "top.gds"), lyp)
    drawn = paths(text)
    assert [key for key in drawn if key in figures.STACK] == ["NWell", "GatPoly", "Cont", "Metal1", "Metal2"]
    for layer, expected in EXPECTED.items():
        assert same_contours(contours(drawn[layer].get("d")), expected), layer
        assert (drawn[layer].get("fill"), drawn[layer].get("stroke")) == COLOURS[layer]
    outline = drawn["prBoundary"]
    assert same_contours(contours(outline.get("d")), [[(0, 0), (3000, 0), (3000, 2000), (0, 2000)]])
    assert outline.get("stroke") == COLOURS["prBoundary"][1] and outline.get("fill") == "none"
    legend = [element.text for element in ET.fromstring(text).iter(SVG + "text")]
    assert ["NWell", "GatPoly", "Cont", "Metal1", "Metal2"] == [word for word in legend if word in figures.STACK]


def test_outline_drawn_last_and_hole_kept(tmp_path, lyp):
    text = figures.layout_svg("top", hand_gds(tmp_path / "top.gds"), lyp)
    order = list(paths(text))
    assert order.index("prBoundary") > order.index("Metal2")
    assert paths(text)["Metal2"].get("fill-rule") == "evenodd"


def test_first_line_names_generator(tmp_path, lyp):
    text = figures.layout_svg("top", hand_gds(tmp_path / "top.gds"), lyp)
    assert text.splitlines()[0] == "<!-- generated by python -m osmira.figures layout top, do not edit -->"
    assert not text.startswith("<?xml")


def test_same_gds_same_bytes(tmp_path, lyp):
    gds = hand_gds(tmp_path / "top.gds")
    assert figures.layout_svg("top", gds, lyp) == figures.layout_svg("top", gds, lyp)


def test_shape_order_does_not_matter(tmp_path, lyp):
    forward = figures.layout_svg("top", hand_gds(tmp_path / "forward.gds"), lyp)
    backward = figures.layout_svg("top", hand_gds(tmp_path / "backward.gds", reverse=True), lyp)
    assert forward == backward


@pytest.mark.parametrize("box, corner", [
    ((-500, 0, 200, 200), "left"), ((2800, 0, 3500, 200), "right"),
    ((0, -500, 200, 200), "bottom"), ((0, 1800, 200, 2500), "top"),
])
def test_shape_past_outline_is_in_view(tmp_path, lyp, box, corner):
    text = figures.layout_svg("top", hand_gds(tmp_path / "top.gds", shapes=[("Metal3", box)]), lyp)
    x, y, width, height = (int(word) for word in ET.fromstring(text).get("viewBox").split())
    # the layout is drawn with y negated
    assert x < box[0] and box[2] < x + width, corner
    assert y < -box[3] and -box[1] < y + height, corner


@pytest.mark.parametrize("width, pixels", [(2000, figures.PIXELS_PER_UM), (40000, None)])
def test_figure_width(tmp_path, lyp, width, pixels):
    text = figures.layout_svg("top", hand_gds(tmp_path / "top.gds", shapes=[], outline=(0, 0, width, 2000)), lyp)
    root = ET.fromstring(text)
    assert int(root.get("width")) <= figures.MOST_PIXELS + figures.FONT_PIXELS * 2
    if pixels:
        # a small cell is drawn at the full scale
        assert int(root.get("viewBox").split()[2]) * pixels // 1000 == int(root.get("width"))


@pytest.mark.parametrize("width, length", [(4000, 1000), (3999, 500), (40000, 10000), (39999, 5000), (800, 200)])
def test_bar_length(width, length):
    assert figures.bar_length(width) == length


def test_scale_bar(tmp_path, lyp):
    # the hand cell spans 3480 nm with the NWell, so the bar is 500 nm
    root = ET.fromstring(figures.layout_svg("top", hand_gds(tmp_path / "top.gds"), lyp))
    scale = next(group for group in root.iter(SVG + "g") if group.get("id") == "scale")
    assert "h500v" in scale.find(SVG + "path").get("d")
    assert scale.findtext(SVG + "text") == "0.5 \u00b5m"


@pytest.mark.parametrize("dbu, steps", [(0.005, 5), (0.001, 1)])
def test_database_unit_in_nm(tmp_path, lyp, dbu, steps):
    # a 5 nm database unit is scaled to nm; the drawn box is 32 by 40 units
    layout = db.Layout()
    layout.dbu = dbu
    top = layout.create_cell("top")
    top.shapes(layout.layer(*LAYERS["prBoundary"])).insert(db.Box(0, 0, 200, 400))
    top.shapes(layout.layer(*LAYERS["Metal1"])).insert(db.Box(0, 0, 32, 40))
    layout.write(str(tmp_path / "top.gds"))
    drawn = paths(figures.layout_svg("top", tmp_path / "top.gds", lyp))
    assert same_contours(contours(drawn["Metal1"].get("d")),
                         [[(0, 0), (32 * steps, 0), (32 * steps, 40 * steps), (0, 40 * steps)]])


def test_database_unit_below_nm(tmp_path, lyp):
    layout = db.Layout()
    layout.dbu = 0.0005
    top = layout.create_cell("top")
    top.shapes(layout.layer(*LAYERS["prBoundary"])).insert(db.Box(0, 0, 200, 400))
    layout.write(str(tmp_path / "top.gds"))
    with pytest.raises(figures.FigureError, match="database unit"):
        figures.layout_svg("top", tmp_path / "top.gds", lyp)


def test_kit_colours(tmp_path):
    # Metal1.drawing is #39bfff in the kit's sg13g2.lyp
    text = figures.layout_svg("top", hand_gds(tmp_path / "top.gds"))
    assert paths(text)["Metal1"].get("fill") == "#39bfff"


def test_command_writes_figure(tmp_path, lyp):
    gds = hand_gds(tmp_path / "top.gds")
    assert figures.main(["layout", "top", "--gds", str(gds), "--lyp", str(lyp), "--out", str(tmp_path / "img")]) == 0
    assert (tmp_path / "img" / "top.svg").read_text() == figures.layout_svg("top", gds, lyp)


# LAYOUT FAILURES
def test_layer_absent_from_lyp(tmp_path):
    path = tmp_path / "short.lyp"
    path.write_text(lyp_text({name: value for name, value in COLOURS.items() if name != "Via2"}))
    with pytest.raises(figures.FigureError, match="Via2"):
        figures.layout_svg("top", hand_gds(tmp_path / "top.gds"), path)


def test_missing_gds(tmp_path, lyp, capsys):
    with pytest.raises(figures.FigureError, match="no GDS"):
        figures.layout_svg("top", tmp_path / "absent.gds", lyp)
    assert figures.main(["layout", "top", "--gds", str(tmp_path / "absent.gds"), "--lyp", str(lyp),
                         "--out", str(tmp_path)]) == 1
    assert "no GDS" in capsys.readouterr().err
    assert not (tmp_path / "top.svg").exists()


def test_garbled_gds(tmp_path, lyp):
    gds = tmp_path / "top.gds"
    gds.write_bytes(b"not a stream file")
    with pytest.raises(figures.FigureError, match="cannot read"):
        figures.layout_svg("top", gds, lyp)


def test_gds_without_outline(tmp_path, lyp):
    with pytest.raises(figures.FigureError, match="prBoundary"):
        figures.layout_svg("top", hand_gds(tmp_path / "top.gds", outline=None), lyp)


def test_outline_only_in_child_is_not_the_cell_outline(tmp_path, lyp):
    gds = hand_gds(tmp_path / "top.gds", outline=None)
    layout = db.Layout()
    layout.read(str(gds))
    layout.cell("finger").shapes(layout.layer(*LAYERS["prBoundary"])).insert(db.Box(0, 0, 130, 1000))
    layout.write(str(gds))
    with pytest.raises(figures.FigureError, match="of its own"):
        figures.layout_svg("top", gds, lyp)


def test_cell_not_in_gds(tmp_path, lyp):
    with pytest.raises(figures.FigureError, match="no cell other"):
        figures.layout_svg("other", hand_gds(tmp_path / "top.gds"), lyp)


@pytest.mark.parametrize("text, message", [
    (lyp_text()[:-40], "garbled"),
    ("<layer-list/>", "not a KLayout"),
    ("<layer-properties></layer-properties>", "no entry"),
    (lyp_text().replace("#606060", "#60606g"), "garbled"),
    (lyp_text().replace("<fill-color>#606060</fill-color>", ""), "garbled"),
])
def test_garbled_lyp(tmp_path, text, message):
    path = tmp_path / "bad.lyp"
    path.write_text(text)
    with pytest.raises(figures.FigureError, match=message):
        figures.layout_svg("top", hand_gds(tmp_path / "top.gds"), path)


def test_missing_lyp(tmp_path):
    with pytest.raises(figures.FigureError, match="cannot read"):
        figures.layout_svg("top", hand_gds(tmp_path / "top.gds"), tmp_path / "absent.lyp")


def test_layer_absent_from_rules(tmp_path, lyp):
    rules = tmp_path / "rules.toml"
    rules.write_text(re.sub(r"^Via3 = .*$", "", TABLE.read_text(), flags=re.M))
    with pytest.raises(figures.FigureError, match="Via3"):
        figures.layout_svg("top", hand_gds(tmp_path / "top.gds"), lyp, rules)


# RESOLUTION PLOT
HEADER = """# generated by python3 benches/arb_resolution.py, do not edit
corner  skew_ps  first  pin_skew_ps  winner  resolution_ps  loser_peak_pct
"""
OFFSETS = """
corner  offset_ps
typ        0.0156
slow       0.0156
"""
VALUES = {
    ("typ", "A"): {10: 100.0, 1: 150.0, 0.5: 170.0, 0.3: 200.0, 0.1: 250.0},
    ("typ", "B"): {10: 101.0, 1: 151.0, 0.5: 171.0, 0.3: 199.0, 0.1: 245.0},
    ("slow", "A"): {10: 200.0, 1: 300.0, 0.5: 330.0, 0.3: 350.0, 0.1: 390.0},
    ("slow", "B"): {10: 201.0, 1: 301.0, 0.5: 329.0, 0.3: 348.0, 0.1: 385.0},
}


def report_text(values=VALUES, reverse=False, drop=None):
    rows = [f"{corner} {skew:g} {first} {skew:g} {'Q' if first == 'A' else 'QB'} {value:.1f} 0.5"
            for (corner, first), points in values.items() if corner != drop for skew, value in points.items()]
    return HEADER + "\n".join(reversed(rows) if reverse else rows) + "\n" + OFFSETS


def plot(tmp_path, text):
    path = tmp_path / "arb_resolution.txt"
    path.write_text(text)
    return figures.resolution_svg(path)


def markers(text):
    """{(series id, title): (x, y)} of every marker."""
    found = {}
    for group in ET.fromstring(text).iter(SVG + "g"):
        for element in group:
            title = element.findtext(SVG + "title")
            if title is None:
                continue
            if element.tag == SVG + "circle":
                found[group.get("id"), title] = (float(element.get("cx")), float(element.get("cy")))
            elif element.tag == SVG + "rect":
                found[group.get("id"), title] = (float(element.get("x")) + 3.5, float(element.get("y")) + 3.5)
    return found


def frame(text):
    rect = next(r for r in ET.fromstring(text).iter(SVG + "rect") if r.get("id") == "frame")
    return tuple(float(rect.get(key)) for key in ("x", "y", "width", "height"))


def test_point_by_hand(tmp_path):
    # The axes run 0.1 to 10 ps (two decades) and 0 to 400 ps, the largest time being 390 ps.
    # typ, A first, 0.3 ps, 200 ps: log10(0.3 / 0.1) = 0.4771 of two decades is 0.2386 of the
    # width; 200 of 400 ps is half the height, up from the bottom.
    text = plot(tmp_path, report_text())
    x, y, width, height = frame(text)
    assert markers(text)["typ-A", "typ, A first, 0.3 ps: 200 ps"] == pytest.approx(
        (x + 0.2386 * width, y + height - 0.5 * height), abs=0.1)
    # the ends of the skew axis are the frame's sides, 0 ps is its bottom
    assert markers(text)["slow-B", "slow, B first, 10 ps: 201 ps"][0] == pytest.approx(x + width, abs=0.05)
    assert markers(text)["slow-A", "slow, A first, 0.1 ps: 390 ps"] == pytest.approx(
        (x, y + height - 390 / 400 * height), abs=0.1)


def test_every_point_plotted(tmp_path):
    found = markers(plot(tmp_path, report_text()))
    assert len(found) == 20
    assert {key[0] for key in found} == {"typ-A", "typ-B", "slow-A", "slow-B"}


def test_axis_labels(tmp_path):
    text = plot(tmp_path, report_text())
    words = [element.text for element in ET.fromstring(text).iter(SVG + "text")]
    for label in ("0.1", "1", "10", "0", "400", "skew between the launch edges (ps)", "resolution time (ps)"):
        assert label in words
    assert "450" not in words and "0.01" not in words and "100" in words


def test_greatest_time_in_either_corner(tmp_path):
    # the largest time sets the axis whether typ or slow holds it
    swapped = {("typ" if c == "slow" else "slow", f): v for (c, f), v in VALUES.items()}
    assert frame(plot(tmp_path, report_text(swapped))) == frame(plot(tmp_path, report_text()))
    for values in (VALUES, swapped):
        words = [element.text for element in ET.fromstring(plot(tmp_path, report_text(values))).iter(SVG + "text")]
        assert "400" in words and "450" not in words


def test_row_order_does_not_matter(tmp_path):
    assert plot(tmp_path, report_text()) == plot(tmp_path, report_text(reverse=True))


def test_plot_first_line(tmp_path):
    first = plot(tmp_path, report_text()).splitlines()[0]
    assert first == ("<!-- generated by python -m osmira.figures resolution from the report of "
                     "python3 benches/arb_resolution.py, do not edit -->")


@pytest.mark.parametrize("skews, decades", [
    ([0.1, 10], (-1, 1)), ([10, 0.1], (-1, 1)), ([0.099, 10], (-2, 1)), ([0.1, 10.01], (-1, 2)),
    ([1, 2], (-1, 1)),
])
def test_skew_decades(skews, decades):
    assert figures.skew_decades(skews) == decades


@pytest.mark.parametrize("skews", [[0, 1], [-0.1, 1]])
def test_skew_not_positive(skews):
    with pytest.raises(figures.FigureError, match="positive"):
        figures.skew_decades(skews)


@pytest.mark.parametrize("most, axis", [(390, (400, 50)), (400, (450, 50)), (400.1, (500, 100)), (620, (700, 100)),
                                         (801, (1000, 200))])
def test_time_axis(most, axis):
    assert figures.time_axis(most) == pytest.approx(axis)


def test_skew_past_axis_widens_it(tmp_path):
    values = {key: dict(points) for key, points in VALUES.items()}
    values["typ", "A"][0.05] = 260.0
    words = [element.text for element in ET.fromstring(plot(tmp_path, report_text(values))).iter(SVG + "text")]
    assert "0.01" in words


# RESOLUTION FAILURES
def test_missing_corner(tmp_path):
    with pytest.raises(figures.FigureError, match="slow"):
        plot(tmp_path, report_text(drop="slow"))


def test_missing_report(tmp_path, capsys):
    with pytest.raises(figures.FigureError, match="cannot read"):
        figures.resolution_svg(tmp_path / "absent.txt")
    assert figures.main(["resolution", "--report", str(tmp_path / "absent.txt"), "--out", str(tmp_path)]) == 1
    assert "cannot read" in capsys.readouterr().err


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("typ 0.3 A 0.3 Q 200.0", "typ 0.3 A 0.3 Q 2OO.0"), "cannot read"),
    (lambda text: text.replace("typ 0.3 A 0.3 Q 200.0 0.5", "typ 0.3 A 0.3 Q 200.0"), "cannot read"),
    (lambda text: text.replace("# generated by", "# written by"), "generated"),
    (lambda text: text.replace("typ 1 A 1 Q 150.0", "typ 1 A 1 none 150.0"), "undecided"),
    (lambda text: "", "generated"),
])
def test_garbled_report(tmp_path, change, message):
    with pytest.raises(figures.FigureError, match=message):
        plot(tmp_path, change(report_text()))


def test_negative_skew_in_report(tmp_path):
    values = {key: dict(points) for key, points in VALUES.items()}
    values["typ", "A"][-0.2] = 260.0
    with pytest.raises(figures.FigureError, match="positive"):
        plot(tmp_path, report_text(values))


# COMMITTED FIGURES
@pytest.mark.parametrize("name", ["osm_pufsw_2", "osm_arb_2", "osm_puf8", "osm_arb_2_resolution"])
def test_committed_figure(name):
    text = (ROOT / "doc" / "datasheets" / "img" / f"{name}.svg").read_text()
    assert re.fullmatch(r"<!-- generated by python -m osmira\.figures .*, do not edit -->", text.splitlines()[0])
    assert ET.fromstring(text).tag == SVG + "svg"


def test_committed_plot_matches_report():
    committed = (ROOT / "doc" / "datasheets" / "img" / "osm_arb_2_resolution.svg").read_text()
    assert committed == figures.resolution_svg()
