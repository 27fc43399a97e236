import shutil

import pytest

from osmira import ROOT, datasheet, files, libread, spice, verilog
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


CLEARED = """library (t) {{
  cell (l) {{
    pin (Q) {{
      {first}
      {second}
    }}
  }}
}}
"""
TRANSPARENT = """timing () {
        related_pin : "A";
        when : "!B";
        cell_rise (t) { index_1 ("0.0966, 1"); index_2 ("0.006, 1"); values ("0.123, 0", "0, 0"); }
        cell_fall (t) { index_1 ("0.0966, 1"); index_2 ("0.006, 1"); values ("0.150, 0", "0, 0"); }
      }"""
CLEAR = """timing () {
        related_pin : "A";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (t) { index_1 ("0.0966, 1"); index_2 ("0.006, 1"); values ("0.165, 0", "0, 0"); }
      }"""


@pytest.mark.parametrize("first, second", [(TRANSPARENT, CLEAR), (CLEAR, TRANSPARENT)])
def test_specify_keeps_each_edge_of_its_own_arcs(first, second):
    # the clear falls only, so its fall must not become the rise of A to Q
    delays = verilog.path_delays(CLEARED.format(first=first, second=second), "l")
    assert delays == {("A", "Q"): (pytest.approx(0.123), pytest.approx(0.165))}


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


# ARBITER TIMING STATES
ARB_TYP = ROOT / "lib" / "osmira_typ_1p20V_25C.lib"


def arbiter():
    return datasheet._cell(ARB_TYP, "osm_arb_2")


def sheet_rows(text, label):
    """The other cells of every list-table row whose first cell is label."""
    lines, rows = text.splitlines(), []
    for k, line in enumerate(lines):
        if line == f"   * - {label}":
            cells = []
            for row in lines[k + 1:]:
                if not row.startswith("     -"):
                    break
                cells.append(row.removeprefix("     -").strip())
            rows.append(cells)
    return rows


def typ_row(text, label):
    """The typ row of the timing table, without its corner."""
    found = [cells for cells in sheet_rows(text, label) if cells[1] == "typ"]
    assert len(found) == 1, f"{len(found)} typ rows {label}"
    return [found[0][0], *found[0][2:]]


@pytest.mark.parametrize("first, second", [(0.030, 0.040), (0.040, 0.030)])
def test_arc_figures_take_the_named_state_in_both_orders(first, second):
    cell = libread.parse(LIBERTY.format(first=first, second=second)).one("cell", "c")
    assert datasheet.arc_figures(cell, "Y", "A", when="!B")[:2] == (pytest.approx(second * 1e3), pytest.approx(20))
    assert datasheet.arc_figures(cell, "Y", "A", when="B")[:2] == (pytest.approx(first * 1e3), pytest.approx(10))
    assert datasheet.arc_figures(cell, "Y", "A")[0] == pytest.approx(max(first, second) * 1e3)


def test_arbiter_clear_is_its_own_arc():
    cell = arbiter()
    arcs = {(group.attributes.get("timing_type"), group.attributes.get("when"))
            for group in cell.one("pin", "Q").all("timing") if group.attributes["related_pin"] == "A"}
    assert arcs == {("combinational", "!B"), ("clear", None)}
    open_fall = datasheet.arc_figures(cell, "Q", "A", "!B", "combinational")[1]
    clear_fall = datasheet.arc_figures(cell, "Q", "A", kind="clear")[1]
    # the clear is the slower fall, by more than the arcs check's 5%
    assert clear_fall > 1.05 * open_fall


def test_arbiter_rows_read_the_arcs_they_name():
    text = datasheet.arb_2()
    cell = arbiter()
    rise, fall, rise_slew, fall_slew = datasheet.arc_figures(cell, "Q", "A", "!B", "combinational")
    assert typ_row(text, "osm_arb_2 A to Q") == ["B low, latch open", f"{rise:.1f}", f"{fall:.1f}",
                                                 f"{rise_slew:.1f}", f"{fall_slew:.1f}"]
    _, clear_fall, _, clear_slew = datasheet.arc_figures(cell, "Q", "A", kind="clear")
    assert typ_row(text, "osm_arb_2 A falls to Q, clear") == ["B high, after A won", "", f"{clear_fall:.1f}",
                                                              "", f"{clear_slew:.1f}"]
    assert typ_row(text, "osm_arb_2 B falls to Q")[0] == "A high, after B won"


def test_arbiter_a_to_q_without_the_state_fails(tmp_path):
    # a Liberty whose A to Q arc names no state would give the slower of the latch and the clear
    for corner in ("typ_1p20V_25C", "slow_1p08V_125C"):
        text = (ROOT / "lib" / f"osmira_{corner}.lib").read_text()
        (tmp_path / f"osmira_{corner}.lib").write_text(text.replace('        when : "!B";\n', ""))
    with pytest.raises(datasheet.DatasheetError, match="no arc from A to Q"):
        datasheet.arb_2(lib_dir=tmp_path)


def test_arbiter_a_to_q_fall_against_its_own_deck(tmp_path, extract):
    # A rises and falls with B held low, 96.6 ps slew (a 161 ps ramp, 20 to 80%), 6 fF on Q and QB, typ;
    # the clear's fall with B high is about 10% slower, so 2% tells the two apart
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    netlist = extract("osm_arb_2")
    ports, _ = spice.subckt(netlist.read_text(), "osm_arb_2")
    ramp = datasheet.SLEW_NS / 0.6
    deck = "\n".join([
        "osm_arb_2 A to Q with B low",
        ".lib cornerMOSlv.lib mos_tt",
        f".include {netlist}",
        ".temp 25",
        "vvdd vdd 0 1.2",
        "vvss vss 0 0",
        f"va a 0 pwl(0 0 0.2n 0 {0.2 + ramp:.4f}n 1.2 1.5n 1.2 {1.5 + ramp:.4f}n 0)",
        "vb b 0 0",
        f"x1 {' '.join(port.lower() for port in ports)} osm_arb_2",
        "cq q 0 6f",
        "cqb qb 0 6f",
        ".control",
        "set num_threads=1",
        "tran 0.5p 3n 0 1p",
        "meas tran rise trig v(a) val=0.6 rise=1 targ v(q) val=0.6 rise=1",
        "meas tran fall trig v(a) val=0.6 fall=1 targ v(q) val=0.6 fall=1",
        "quit",
        ".endc",
        ".end",
    ]) + "\n"
    found = spice.figures(spice.run(deck, "a_to_q", tmp_path), ["rise", "fall"], "a_to_q")
    rise, fall, _, _ = datasheet.arc_figures(arbiter(), "Q", "A", "!B", "combinational")
    clear_fall = datasheet.arc_figures(arbiter(), "Q", "A", kind="clear")[1]
    assert rise == pytest.approx(found["rise"] * 1e12, rel=0.02)
    assert fall == pytest.approx(found["fall"] * 1e12, rel=0.02)
    assert clear_fall != pytest.approx(found["fall"] * 1e12, rel=0.05)


# LATCH ENERGY
KIT_SLOW = kit_root() / datasheet.KIT_LIBERTY.format(corner="slow_1p08V_125C")


def kit_latch(path=KIT_TYP):
    return datasheet._cell(path, "sg13g2_dlhq_1")


def test_kit_latch_energy_by_hand():
    # typ at 96.6 ps, index point 2. D's own group with no when: rise 0.00350909 and fall 0.0035922 pJ.
    # Q from D, 6 fF between 1 fF and 23.4 fF: rise 0.0143994 to 0.0148312, fall 0.0151934 to 0.015702 pJ.
    share = (0.006 - 0.001) / (0.0234 - 0.001)
    own = (0.00350909 + 0.0035922) * 1e3
    arc = (0.0143994 + share * (0.0148312 - 0.0143994) + 0.0151934 + share * (0.015702 - 0.0151934)) * 1e3
    assert datasheet.pin_energy(kit_latch(), "D") == pytest.approx(own, abs=1e-4)
    assert datasheet.energy_figure(kit_latch(), "Q", "D") == pytest.approx(arc, abs=1e-4)
    text = datasheet.arb_2()
    assert sheet_rows(text, "sg13g2_dlhq_1 energy, D to Q with D's own, 96.6 ps slew (fJ)")[0][0] == f"{own + arc:.2f}"
    ours = datasheet.energy_figure(arbiter(), "Q", "A")
    assert sheet_rows(text, "osm_arb_2 energy, A to Q, 96.6 ps slew (fJ)")[0][0] == f"{ours:.2f}"
    assert sheet_rows(text, "energy ratio, osm_arb_2 to sg13g2_dlhq_1")[0][0] == f"{ours / (own + arc):.2f}"


def test_kit_latch_own_energy_at_slow_by_hand():
    # slow at 96.6 ps: rise 0.0028734 and fall 0.0028621 pJ
    assert datasheet.pin_energy(kit_latch(KIT_SLOW), "D") == pytest.approx((0.0028734 + 0.0028621) * 1e3, abs=1e-4)


def test_our_a_pin_adds_nothing_with_b_low():
    # A's own groups all name B high, so no group of A's own applies through the open latch
    assert datasheet.pin_energy(arbiter(), "A") is None
    assert all("B" in when.split("&") for when in datasheet.pin_power_states(arbiter(), "A"))


PIN_POWER = """library (t) {{
  cell (c) {{
    pin (D) {{
      internal_power () {{
        {when}
        rise_power (p) {{ index_1 ("0.0186, 0.0966, 0.174"); values ("{rise}"); }}
        fall_power (p) {{ index_1 ("0.0186, 0.0966, 0.174"); values ("0.001, 0.002, 0.003"); }}
      }}
    }}
  }}
}}
"""


def pin_cell(when="", rise="0.001, 0.002, 0.003"):
    return libread.parse(PIN_POWER.format(when=when, rise=rise)).one("cell", "c")


def test_pin_energy_between_and_past_the_index():
    # midway between 18.6 and 96.6 ps, and 77.4 ps past 174 ps, one step further on the last segment
    assert datasheet.pin_energy(pin_cell(), "D", 0.0576) == pytest.approx(2 * 1.5)
    assert datasheet.pin_energy(pin_cell(), "D", 0.2514) == pytest.approx(2 * 4.0)


def test_pin_energy_of_a_conditional_group_only_is_none():
    assert datasheet.pin_energy(pin_cell('when : "GATE";'), "D") is None


@pytest.mark.parametrize("rise", ["0.001, 0.002", "0.001, x, 0.003"])
def test_garbled_pin_energy_fails(rise):
    with pytest.raises((datasheet.DatasheetError, libread.LibertyError)):
        datasheet.pin_energy(pin_cell(rise=rise), "D")


def test_pin_energy_without_a_fall_fails():
    cell = libread.parse(PIN_POWER.format(when="", rise="0.001, 0.002, 0.003").replace("fall_power", "other_power"))
    with pytest.raises(datasheet.DatasheetError, match="lacks a rise_power or fall_power"):
        datasheet.pin_energy(cell.one("cell", "c"), "D")


def test_two_default_pin_groups_fail():
    text = PIN_POWER.format(when="", rise="0.001, 0.002, 0.003")
    group = text[text.index("      internal_power"):text.index("    }\n  }\n}")]
    cell = libread.parse(text.replace(group, group + group)).one("cell", "c")
    with pytest.raises(datasheet.DatasheetError, match="2 internal_power groups with no when"):
        datasheet.pin_energy(cell, "D")


def test_latch_without_its_own_default_group_fails(tmp_path):
    kit = tmp_path / "kit"
    for corner in datasheet.KIT_CORNERS.values():
        path = kit / datasheet.KIT_LIBERTY.format(corner=corner)
        path.parent.mkdir(parents=True, exist_ok=True)
        text = (kit_root() / datasheet.KIT_LIBERTY.format(corner=corner)).read_text()
        start = text.index("cell (sg13g2_dlhq_1)")
        body = text[start:text.index("cell (", start + 10)]
        d_pin = body[body.index("pin (D)"):body.index("pin (GATE)")]
        last = d_pin.rindex("internal_power")
        path.write_text(text.replace(d_pin, d_pin[:last] + "internal_power () {\n        when : \"GATE\";" +
                                     d_pin[last + len("internal_power () {"):]))
    with pytest.raises(datasheet.DatasheetError, match="D has no internal_power group with no when"):
        datasheet.arb_2(kit=kit)


# COMMAND LINE
def stub_sheet(monkeypatch, text="sheet\n"):
    monkeypatch.setitem(datasheet.SHEETS, "osm_pufsw_2", lambda name: text)


def test_sheet_is_written(tmp_path, monkeypatch):
    stub_sheet(monkeypatch)
    assert datasheet.main(["osm_pufsw_2", "--out", str(tmp_path / "new")]) == 0
    written = (tmp_path / "new" / "osm_pufsw_2.rst").read_text()
    assert written.splitlines()[0] == ".. Generated by python -m osmira.datasheet osm_pufsw_2; do not edit."
    assert written.endswith("\nsheet\n")
    assert [path.name for path in (tmp_path / "new").iterdir()] == ["osm_pufsw_2.rst"]


@pytest.mark.parametrize("where", ["file", "file/below"])
def test_out_that_cannot_be_a_folder_fails_cleanly(tmp_path, monkeypatch, capsys, where):
    stub_sheet(monkeypatch)
    (tmp_path / "file").write_text("kept\n")
    assert datasheet.main(["osm_pufsw_2", "--out", str(tmp_path / where)]) == 1
    err = capsys.readouterr().err
    assert err.startswith("osmira.datasheet: ") and "Traceback" not in err
    assert (tmp_path / "file").read_text() == "kept\n"


def test_failed_write_leaves_the_old_sheet(tmp_path, monkeypatch, capsys):
    stub_sheet(monkeypatch, "new\n")
    (tmp_path / "osm_pufsw_2.rst").write_text("old\n")

    def refuse(source, target):
        raise OSError(28, "No space left on device")

    monkeypatch.setattr(files.os, "replace", refuse)
    assert datasheet.main(["osm_pufsw_2", "--out", str(tmp_path)]) == 1
    assert "osmira.datasheet: cannot write" in capsys.readouterr().err
    assert [path.name for path in tmp_path.iterdir()] == ["osm_pufsw_2.rst"]
    assert (tmp_path / "osm_pufsw_2.rst").read_text() == "old\n"


def test_sheet_error_fails_cleanly(monkeypatch, capsys, tmp_path):
    def broken(name):
        raise datasheet.DatasheetError("reports/slew_limit.txt: lacks clean_slew_limit_ns")

    monkeypatch.setitem(datasheet.SHEETS, "osm_pufsw_2", broken)
    assert datasheet.main(["osm_pufsw_2", "--out", str(tmp_path)]) == 1
    assert capsys.readouterr().err == "osmira.datasheet: reports/slew_limit.txt: lacks clean_slew_limit_ns\n"
    assert not list(tmp_path.iterdir())


# SWITCH STAGE REPORTS
def test_switch_sheet_reads_the_committed_reports():
    slews = datasheet.slew_limit_report()
    worst, command = datasheet.hazard_report()
    text = datasheet.pufsw_2()
    assert f"gives one clean output edge at every slew it tries up to {slews['limit']:g} ns." in text
    assert (f"at most {worst['typ']['dip_pct']:.2f}% of the supply at typ and {worst['slow']['dip_pct']:.2f}% at slow"
            in text)
    assert f"``{command}``" in text and f"``{slews['command']}``" in text


def report_lines(path):
    return path.read_text().splitlines(keepends=True)


def without(path, start):
    return "".join(line for line in report_lines(path) if not line.startswith(start))


def replaced(path, start, words):
    return "".join(" ".join(words) + "\n" if line.startswith(start) else line for line in report_lines(path))


@pytest.mark.parametrize("change, message", [
    (lambda path: path.read_text().split("\n", 1)[1], "does not say what generated it"),
    (lambda path: without(path, "clean_slew_limit_ns"), "lacks clean_slew_limit_ns"),
    (lambda path: replaced(path, "clean_slew_limit_ns", ["clean_slew_limit_ns", "x"]), "cannot read"),
    (lambda path: replaced(path, "clean_slew_limit_ns", ["clean_slew_limit_ns", "1.0"]), "does not follow"),
    (lambda path: without(path, "slow        0.8"), "lacks slow 0.8 ns"),
    # a case just past the limit: the top slew fails at one point, but the stated limit stays
    (lambda path: replaced(path, "typ       1.263", ["typ", "1.263", "22", "1"]), "does not follow"),
    (lambda path: replaced(path, "typ       1.263", ["typ", "1.263", "22", "23"]), "cannot read"),
    (lambda path: replaced(path, "typ       1.263", ["typ", "1.263", "22"]), "cannot read"),
    (lambda path: path.read_text() + "typ 0.8 22 0\n", "cannot read"),
    (lambda path: path.read_text().replace("points  failing", "points  bad"), "columns"),
    (lambda path: "".join(line for line in report_lines(path) if line.startswith("#")), "lacks the table of slews"),
])
def test_bad_slew_report_fails(tmp_path, change, message):
    path = tmp_path / "slew_limit.txt"
    path.write_text(change(datasheet.SLEW_REPORT))
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.slew_limit_report(path)


def test_slew_report_just_past_the_limit_reads_back(tmp_path):
    # the top slew failing at one point, with the limit the bench then writes
    text = replaced(datasheet.SLEW_REPORT, "typ       1.263", ["typ", "1.263", "22", "1"])
    path = tmp_path / "slew_limit.txt"
    path.write_text(text.replace("clean_slew_limit_ns  1.263", "clean_slew_limit_ns  1"))
    assert datasheet.slew_limit_report(path)["limit"] == 1.0
    assert "gives one clean output edge up to 1 ns, and not at the next slew it tries." in datasheet.pufsw_2(slew_report=path)


@pytest.mark.parametrize("change, message", [
    (lambda path: path.read_text().split("\n", 1)[1], "does not say what generated it"),
    (lambda path: replaced(path, "typ      0.0966        1", ["typ", "0.0966", "1", "0.300", "0.048"]),
     "the typ worst is not the deepest"),
    (lambda path: replaced(path, "slow      0.302", ["slow", "0.302", "Y_A", "0.0966", "1"]),
     "the slow worst is not the deepest"),
    (lambda path: replaced(path, "slow      0.302", ["slow", "0.302", "Y_C", "0.0186", "1"]), "cannot read"),
    (lambda path: without(path, "slow      0.302"), "lacks the slow worst"),
    (lambda path: without(path, "slow  "), "lacks the slow grid"),
    (lambda path: replaced(path, "typ      0.0186        1", ["typ", "0.0186", "1", "x", "0.237"]), "cannot read"),
    (lambda path: replaced(path, "typ      0.0186        1", ["typ", "0.0186", "1", "nan", "0.237"]), "cannot read"),
    (lambda path: path.read_text().replace("y_b_dip_pct", "y_c_dip_pct"), "columns"),
    (lambda path: path.read_text().replace("typ      0.0186        6", "typ      0.0186        1"), "cannot read"),
])
def test_bad_hazard_report_fails(tmp_path, change, message):
    path = tmp_path / "challenge_hazard.txt"
    path.write_text(change(datasheet.HAZARD_REPORT))
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.hazard_report(path)


@pytest.mark.parametrize("report", ["slew_report", "hazard"])
def test_missing_switch_report_fails(tmp_path, report):
    with pytest.raises(datasheet.DatasheetError, match="cannot read"):
        datasheet.pufsw_2(**{report: tmp_path / "none.txt"})
