import klayout.db as db
import pytest

from osmira import rules
from osmira.rules import RuleError, check_against_kit, layout_check, load

TEXT = rules.TABLE.read_text()


def variant(tmp_path, old, new):
    """A copy of the table with `old` (found once) replaced by `new`."""
    assert TEXT.count(old) == 1, old
    path = tmp_path / "rules.toml"
    path.write_text(TEXT.replace(old, new))
    return path


# KIT
def test_table_agrees_with_kit():
    assert check_against_kit(load()) == []


@pytest.mark.parametrize("old, new, name", [
    ("width = 0.44", "width = 0.43", "rail.width"),
    ("nwell_bottom = 1.75", "nwell_bottom = 1.76", "edges.nwell_bottom"),
    ("psd_pmos_top = 3.60", "psd_pmos_top = 3.59", "edges.psd_pmos_top"),
    ("[site.CoreSite]\nwidth = 0.48", "[site.CoreSite]\nwidth = 0.49", "site.CoreSite.width"),
    ("metal1_pitch = 0.42", "metal1_pitch = 0.48", "tracks.metal1_pitch"),
    ("cnt_act_to_gat = 0.11", "cnt_act_to_gat = 0.10", "drc.cnt_act_to_gat"),
    ("v1_space = 0.22", "v1_space = 0.21", "drc.v1_space"),
    ("NWell = [31, 0]", "NWell = [32, 0]", "layers.NWell"),
    ("prBoundary = [189, 4]", "prBoundary = [189, 0]", "layers.prBoundary"),
    ("Via3 = [49, 0]", "Via3 = [29, 0]", "layers.Via3"),
    ("Metal4 = [50, 0]", "Metal4 = [50, 2]", "layers.Metal4"),
    ("[drc]\n", "[drc]\nact_fancy = 0.2\n", "drc.act_fancy"),
])
def test_kit_disagreement_is_named(tmp_path, old, new, name):
    messages = check_against_kit(load(variant(tmp_path, old, new)))
    assert any(message.startswith(name) for message in messages), messages


def test_no_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(RuleError):
        check_against_kit(load())


# LOAD
@pytest.mark.parametrize("text", [
    None,
    "",
    "[site\nwidth = ",
    TEXT[:TEXT.index("[layers]")],
    TEXT.replace("act_width = 0.15", "act_width = -0.15"),
    TEXT.replace("act_width = 0.15", 'act_width = "0.15"'),
])
def test_bad_table(tmp_path, text):
    path = tmp_path / "rules.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(RuleError):
        load(path)


# LAYOUT
def draw(r, rows=1, width=1.44, rail=None, shift=0.0, nwell_bottom=None):
    """A cell drawn from the table: outline, rails, NWell and pSD strips."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("test")
    e, h = r.edges, r.row_height()

    def box(key, x1, y1, x2, y2):
        cell.shapes(layout.layer(*r.layers[key])).insert(db.DBox(x1, y1, x2, y2))

    box("prBoundary", 0, 0, width, rows * h)
    half = (rail or r.rail["width"]) / 2
    for k in range(rows + 1):
        y = k * h + (shift if k == 1 else 0)
        box("Metal1", 0, y - half, width, y + half)
        if k % 2 == 0:
            box("pSD", -e["psd_side"], y - e["psd_tie_half"], width + e["psd_side"], y + e["psd_tie_half"])
    for k in range(rows):
        def place(y, k=k):                # odd rows are flipped about their top
            return (k + 1) * h - y if k % 2 else k * h + y
        bottom = nwell_bottom if nwell_bottom and k == 0 else e["nwell_bottom"]
        low, high = sorted((place(bottom), place(e["nwell_top"])))
        box("NWell", -e["nwell_side"], low, width + e["nwell_side"], high)
        low, high = sorted((place(e["psd_pmos_bottom"]), place(e["psd_pmos_top"])))
        box("pSD", -e["psd_side"], low, width + e["psd_side"], high)
    return layout, cell


@pytest.mark.parametrize("rows", [1, 2])
def test_good_layout(rows):
    r = load()
    assert layout_check(*draw(r, rows), r, rows) == []


@pytest.mark.parametrize("rows", [1, 2])
@pytest.mark.parametrize("change, words", [
    ({"rail": 0.43}, "rail.width: the rail at y 0.000 is 0.430 wide"),
    ({"shift": 0.01}, "rail at y 3.780 is centred at 3.790"),
    ({"nwell_bottom": 1.76}, "edges.nwell_bottom: NWell bottom edge at 1.760"),
    ({"width": 1.45}, ".width: cell width 1.450 is not a multiple of 0.48"),
])
def test_bad_layout(rows, change, words):
    r = load()
    messages = layout_check(*draw(r, rows, **change), r, rows)
    assert any(words in message for message in messages), messages


def test_drawn_cell_keeps_the_table():
    from osmira import cell

    layout, top, _ = cell.draw("osm_pufsw_2")
    assert layout_check(layout, top, load(), 2) == []


def test_drawn_cell_with_a_narrow_rail(tmp_path):
    from osmira import cell

    layout, top, _ = cell.draw("osm_pufsw_2")
    metal1 = layout.layer(8, 0)
    shapes = top.shapes(metal1)
    narrowed = db.Region(shapes) - db.Region(db.Box(0, 210, 4800, 230))
    shapes.clear()
    shapes.insert(narrowed)
    assert any("rail" in message for message in layout_check(layout, top, load(), 2))
