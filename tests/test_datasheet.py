import pytest

from osmira import ROOT, datasheet, libread, verilog
from osmira.rules import kit_root

KIT_TYP = kit_root() / datasheet.KIT_LIBERTY.format(corner="typ_1p20V_25C")


def kit_mux():
    return datasheet._cell(KIT_TYP, "sg13g2_mux2_1")


def test_kit_delay_by_hand():
    # sg13g2_mux2_1 A0 to X cell_rise: slew 0.0966 ns is index point 2; load 6 fF lies
    # between 1 fF (0.112718 ns) and 23.4 fF (0.182556 ns)
    hand = 0.112718 + (0.182556 - 0.112718) * (0.006 - 0.001) / (0.0234 - 0.001)
    rise, *_ = datasheet.arc_figures(kit_mux(), "X", "A0")
    assert rise == pytest.approx(hand * 1e3, abs=0.01)


def test_area_ratio_by_hand():
    # two sg13g2_mux2_1 of 4.80 x 3.78 um, the cell nine sites, 4.32 x 7.56 um
    text = datasheet.pufsw_2()
    assert f"{4.32 * 7.56:.3f}" in text
    assert f"{2 * 4.80 * 3.78:.3f}" in text
    assert f"The ratio is {4.32 * 7.56 / (2 * 4.80 * 3.78):.3f}." in text


def test_held_state_leakage_is_shown():
    # a held input draws leakage only, which the page gives beside the idle state's
    text = datasheet.pufsw_2()
    assert "leakage, A and B held high (pW)" in text
    assert "held current" not in text


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.pufsw_2(lib_dir=tmp_path)


def test_missing_arc_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.arc_figures(kit_mux(), "X", "B")


LIBERTY = """library (t) {{
  cell (c) {{
    pin (Y) {{
      timing () {{
        related_pin : "A";
        when : "B";
        cell_rise (t) {{ index_1 ("0.0966, 1"); index_2 ("0.006, 1"); values ("{first}, 0", "0, 0"); }}
        cell_fall (t) {{ index_1 ("0.0966, 1"); index_2 ("0.006, 1"); values ("0.010, 0", "0, 0"); }}
      }}
      timing () {{
        related_pin : "A";
        when : "!B";
        cell_rise (t) {{ index_1 ("0.0966, 1"); index_2 ("0.006, 1"); values ("{second}, 0", "0, 0"); }}
        cell_fall (t) {{ index_1 ("0.0966, 1"); index_2 ("0.006, 1"); values ("0.020, 0", "0, 0"); }}
      }}
    }}
  }}
}}
"""


@pytest.mark.parametrize("first, second", [(0.030, 0.040), (0.040, 0.030)])
def test_specify_takes_the_larger_arc_in_both_orders(first, second):
    delays = verilog.path_delays(LIBERTY.format(first=first, second=second), "c")
    assert delays == {("A", "Y"): (pytest.approx(0.040), pytest.approx(0.020))}


def test_specify_without_related_pin_fails():
    text = LIBERTY.format(first=0.03, second=0.04).replace('related_pin : "A";', "", 1)
    with pytest.raises(libread.LibertyError):
        verilog.path_delays(text, "c")


def test_specify_of_the_committed_model():
    # (A => Y_A) rise is the typical table at 96.6 ps and 6 fF, a grid point of our Liberty
    cell = datasheet._cell(ROOT / "lib" / "osmira_typ_1p20V_25C.lib", "osm_pufsw_2")
    rise, fall, _, _ = datasheet.arc_figures(cell, "Y_A", "A")
    model = (ROOT / "verilog" / "osm_pufsw_2.v").read_text()
    assert f"(A => Y_A) = ({rise / 1e3:.4f}, {fall / 1e3:.4f});" in model


LATCH = """library (t) {
  cell (l) {
    pin (Q) {
      timing () {
        related_pin : "B";
        timing_type : falling_edge;
        cell_rise (t) { index_1 ("0.0966, 1"); index_2 ("0.006, 1"); values ("0.050, 0", "0, 0"); }
      }
    }
    pin (A) {
      timing () {
        related_pin : "B";
        timing_type : setup_rising;
        rise_constraint (t) { index_1 ("0.0966, 1"); index_2 ("0.0966, 1"); values ("0.0002, 0", "0, 0"); }
      }
    }
  }
}
"""


def test_specify_skips_constraints_and_spreads_a_lone_edge():
    # the setup group has no delay, and B to Q rises only, so that edge serves both
    assert verilog.path_delays(LATCH, "l") == {("B", "Q"): (pytest.approx(0.050), pytest.approx(0.050))}


def test_specify_of_a_delay_arc_without_tables_fails():
    text = LATCH.replace("cell_rise", "rise_transition")
    with pytest.raises(libread.LibertyError, match="no cell_rise or cell_fall"):
        verilog.path_delays(text, "l")


# ARBITER
REPORT = datasheet.RESOLUTION_REPORT


def test_arbiter_area_ratio_by_hand():
    # eight sites of 0.48 x 7.56 um against sg13g2_dlhq_1's 8.16 x 3.78 um
    text = datasheet.arb_2()
    assert f"The ratio is {3.84 * 7.56 / (8.16 * 3.78):.3f}." in text


def test_arbiter_sheet_reads_the_committed_report():
    resolution, offsets, _ = datasheet.resolution_report()
    text = datasheet.arb_2()
    assert f"{resolution['typ', 0.5, 'A']:.1f}" in text and f"{offsets['slow']:+.3f}" in text


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("typ          10      A", "typ          10      A  extra"), "cannot read"),
    (lambda text: text.replace("0.1      A       0.0896       Q", "0.1      A       0.0896    none"), "undecided"),
    (lambda text: text.replace("typ         0.1      B", "typ         0.7      B"), "lacks skews"),
    (lambda text: text[:text.index("# offset")], "lacks an offset"),
    (lambda text: text.replace("slow       0.0156", "slow       x"), "cannot read"),
    (lambda text: text.split("\n", 1)[1], "does not say what generated it"),
])
def test_bad_resolution_report_fails(tmp_path, change, message):
    path = tmp_path / "report.txt"
    path.write_text(change(REPORT.read_text()))
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.resolution_report(path)


def test_missing_resolution_report_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="cannot read"):
        datasheet.arb_2(report=tmp_path / "none.txt")


# SLICE
def test_slice_area_ratio_by_hand():
    # 80 sites of 0.48 x 7.56 um against 16 sg13g2_mux2_1 of 4.80 x 3.78 um and sg13g2_dlhq_1 of 8.16 x 3.78 um
    text = datasheet.puf8()
    assert f"The ratio is {38.4 * 7.56 / (16 * 4.8 * 3.78 + 8.16 * 3.78):.3f}." in text


def test_slice_sheet_reads_the_committed_reports():
    figures, _ = datasheet.chain_report()
    responses = datasheet.response_report()
    energies, _ = datasheet.energy_report()
    text = datasheet.puf8()
    assert f"{figures['straight_skew_ps']['slow']:+.3f}" in text
    assert f"{figures['routed_crossed_skew_ps']['typ']:+.2f}" in text
    assert f"{responses['uniqueness']:.3f}" in text and f"{responses['sigma']:.2f}" in text
    assert f"{energies['slow', 'alternating']['evaluation_fj']:.1f}" in text


def test_slice_bias_range_takes_the_extremes_in_either_order(tmp_path):
    text = datasheet.RESPONSE_REPORT.read_text()
    bias = datasheet.response_report()["bias"]
    low, high = min(bias, key=bias.get), max(bias, key=bias.get)
    rows = {low: f"{low:9d}    21  0.700", high: f"{high:9d}     7  0.233"}
    lines = []
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0].isdigit() and int(words[0]) in rows and words[2] in ("0.700", "0.233"):
            line = rows[int(words[0])]
        lines.append(line)
    path = tmp_path / "response.txt"
    path.write_text("\n".join(lines) + "\n")
    swapped = datasheet.response_report(path)["bias"]
    assert (swapped[low], swapped[high]) == (bias[high], bias[low])
    assert "0.233 to 0.700" in datasheet.puf8(response=path)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.split("\n", 1)[1], "does not say what generated it"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("crossed_skew_ps")),
     "lacks crossed_skew_ps"),
    (lambda text: text.replace("straight_skew_ps  ", "straight_skew_ps  x", 1), "cannot read"),
    (lambda text: "\n".join(" ".join(["crossed_skew_ps", "inf", *line.split()[2:]])
                            if line.startswith("crossed_skew_ps") else line for line in text.splitlines()),
     "cannot read"),
    (lambda text: text.replace("figure ", "figure  typ2 ", 1), "cannot read"),
    (lambda text: text + "worst_skew_ps 1 2\n", "cannot read"),
])
def test_bad_chain_report_fails(tmp_path, change, message):
    path = tmp_path / "chain.txt"
    path.write_text(change(datasheet.CHAIN_REPORT.read_text()))
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.chain_report(path)


def test_chain_report_without_slow_fails(tmp_path):
    lines = [" ".join(line.split()[:2]) if not line.startswith("#") else line
             for line in datasheet.CHAIN_REPORT.read_text().splitlines()]
    path = tmp_path / "chain.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(datasheet.DatasheetError, match="lacks a corner"):
        datasheet.chain_report(path)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.split("\n", 1)[1], "does not say what generated it"),
    (lambda text: text.replace("uniqueness from the counts of ones = 0.481466",
                               "uniqueness from the counts of ones = 0.481468"), "from the counts of ones"),
    (lambda text: text.replace("uniqueness over 435 pairs", "uniqueness over 434 pairs"), "do not come from"),
    (lambda text: text.replace("sigma 6.896 ps", "sigma x ps"), "not a number"),
    (lambda text: text.replace("sigma 6.896 ps", "sigma is 6.896 ps"), "lacks straight"),
    (lambda text: text[:text.index("challenge  ones  bias")], "lacks"),
    (lambda text: text + "uniqueness over 435 pairs of samples = 0.5\n", "a second pairs line"),
])
def test_bad_response_report_fails(tmp_path, change, message):
    path = tmp_path / "response.txt"
    path.write_text(change(datasheet.RESPONSE_REPORT.read_text()))
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.response_report(path)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.split("\n", 1)[1], "does not say what generated it"),
    (lambda text: text.replace("held_na", "held_ua", 1), "columns"),
    (lambda text: "\n".join(line for line in text.splitlines() if " slow " not in line or "crossed" not in line),
     "lacks slow crossed"),
    (lambda text: text.replace(" Q\n", " Q x\n", 1), "cannot read"),
    (lambda text: text + text.splitlines()[-1] + "\n", "cannot read"),
])
def test_bad_energy_report_fails(tmp_path, change, message):
    path = tmp_path / "energy.txt"
    path.write_text(change(datasheet.ENERGY_REPORT.read_text()))
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.energy_report(path)


def test_energy_report_with_a_word_for_a_number_fails(tmp_path):
    lines = datasheet.ENERGY_REPORT.read_text().splitlines()
    row = next(k for k, line in enumerate(lines) if line.split()[:2] == ["typ", "straight"])
    words = lines[row].split()
    words[5] = "nan"
    lines[row] = " ".join(words)
    path = tmp_path / "energy.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(datasheet.DatasheetError, match="cannot read"):
        datasheet.energy_report(path)


@pytest.mark.parametrize("report", ["chain", "response", "energy"])
def test_missing_slice_report_fails(tmp_path, report):
    with pytest.raises(datasheet.DatasheetError, match="cannot read"):
        datasheet.puf8(**{report: tmp_path / "none.txt"})
