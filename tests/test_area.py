import json

import pytest

from osmira import area, cell

LEF = """MACRO osm_pufsw_2
  CLASS CORE ;
  SIZE {width} BY 7.56 ;
  SITE osm_dh ;
END osm_pufsw_2
"""


def write_lef(folder, width):
    (folder / "osm_pufsw_2.lef").write_text(LEF.format(width=width))
    return folder


def test_two_mux2_by_hand():
    assert area.kit_area("osm_pufsw_2") == pytest.approx(2 * 4.8 * 3.78)


def test_budget_edge(tmp_path):
    lines, misses = area.table(["osm_pufsw_2"], write_lef(tmp_path, "4.8"), report=tmp_path / "none.json")
    assert not misses and "within" in lines[0]
    lines, misses = area.table(["osm_pufsw_2"], write_lef(tmp_path, "4.805"), report=tmp_path / "none.json")
    assert misses and "OVER" in lines[0]


@pytest.mark.parametrize("name", ["osm_pufsw_2", "osm_arb_2"])
def test_committed_lef_is_the_drawn_outline(name):
    layout, top, _ = cell.draw(name)
    outline = top.bbox_per_layer(layout.layer(189, 4))
    assert area.cell_area(name, area.ROOT / "lef") == pytest.approx(outline.width() * outline.height() / 1e6)


def test_arbiter_within_its_budget():
    # eight sites of 0.48 by 7.56 um against sg13g2_dlhq_1's 8.16 by 3.78 um
    assert area.kit_area("osm_arb_2") == pytest.approx(8.16 * 3.78)
    lines, misses = area.table(["osm_arb_2"], area.ROOT / "lef", report="/nonexistent/report.json")
    assert not misses and f"{8 * 0.48 * 7.56:.2f}" in lines[0] and "within" in lines[0]


@pytest.mark.parametrize("text", [
    "MACRO osm_pufsw_2\n  SIZE 4.8 BY x ;\nEND osm_pufsw_2\n",
    "MACRO osm_pufsw_2\n  SIZE 4.8 BY 7.56 ;\n  SIZE 4.8 BY 7.56 ;\nEND osm_pufsw_2\n",
    "MACRO osm_pufsw_2\n  SIZE 0 BY 7.56 ;\nEND osm_pufsw_2\n",
    "MACRO other\n  SIZE 4.8 BY 7.56 ;\nEND other\n",
])
def test_garbled_lef(tmp_path, text):
    (tmp_path / "osm_pufsw_2.lef").write_text(text)
    with pytest.raises(area.AreaError):
        area.cell_area("osm_pufsw_2", tmp_path)


def test_missing_lef(tmp_path):
    with pytest.raises(area.AreaError):
        area.cell_area("osm_pufsw_2", tmp_path)


def test_limits_rows():
    rows = area.area_rows()
    assert rows["osm_pufsw_2"] == {"max": 36.29, "stretch": 29.03}


@pytest.mark.parametrize("text", ["", "[[spec]\nname = 1", "[[spec]]\nname = 'x'\nfigure = 'x.gain'\nmax = 1\n"])
def test_bad_limits(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(area.AreaError):
        area.area_rows(path)


def test_report(tmp_path):
    assert area.signoff_figures(tmp_path / "none.json") == (None, None)
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"version": "1", "verdict": "OPEN", "figures": {"osm_pufsw_2.area_um2": 36.288}}))
    figures, run = area.signoff_figures(path)
    assert figures["osm_pufsw_2.area_um2"] == 36.288 and "OPEN" in run
    path.write_text("{not json")
    with pytest.raises(area.AreaError):
        area.signoff_figures(path)
