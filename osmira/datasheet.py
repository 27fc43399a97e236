import argparse
import sys
from pathlib import Path

from . import ROOT, libread
from .area import AreaError, cell_area, kit_area
from .char import CORNERS
from .rules import RuleError, kit_root

KIT_LIBERTY = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{corner}.lib"
KIT_CORNERS = {"typ": "typ_1p20V_25C", "slow": "slow_1p08V_125C"}

# comparison point, the same for our tables and the kit's
SLEW_NS = 0.0966
LOAD_PF = 0.006
ENERGY_SLEW_NS = 0.0186


PIN_ROLES = {"A": "data input, rail A straight", "B": "data input, rail B straight", "C": "challenge, high crosses",
             "C_N": "challenge complement"}


class DatasheetError(Exception):
    pass


def _cell(path, name):
    try:
        text = Path(path).read_text()
    except OSError as err:
        raise DatasheetError(f"cannot read {path}: {err}") from None
    return libread.parse(text, str(path)).one("cell", name)


def arc_figures(cell, output, related, when=None):
    """(rise delay, fall delay, rise slew, fall slew) in ps at the comparison point; the largest over matching arcs."""
    found = []
    for timing in cell.one("pin", output).all("timing"):
        if timing.attributes.get("related_pin") != related:
            continue
        if when is not None and timing.attributes.get("when") != when:
            continue
        found.append([libread.table(timing.one(kind)).at(SLEW_NS, LOAD_PF) * 1e3
                      for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")])
    if not found:
        raise DatasheetError(f"{cell.name} has no arc from {related} to {output}")
    return tuple(max(column) for column in zip(*found))


def energy_figure(cell, output, related, slew=SLEW_NS):
    """Rise plus fall internal energy in fJ at the given slew and the comparison load."""
    for power in cell.one("pin", output).all("internal_power"):
        if power.attributes.get("related_pin") == related:
            return sum(libread.table(power.one(kind)).at(slew, LOAD_PF) for kind in ("rise_power", "fall_power")) * 1e3
    raise DatasheetError(f"{cell.name} has no internal power from {related} on {output}")


def leakage_states(cell):
    """{when: pW}."""
    states = {}
    for group in cell.all("leakage_power"):
        when = group.attributes.get("when")
        if when is None or "value" not in group.attributes:
            raise DatasheetError(f"{cell.name}: a leakage_power group lacks when or value")
        states[when] = float(group.attributes["value"])
    if not states:
        raise DatasheetError(f"{cell.name} has no state-dependent leakage")
    return states


def pufsw_2(name="osm_pufsw_2", lib_dir=None, kit=None, lef_dir=None):
    lib_dir = Path(lib_dir or ROOT / "lib")
    kit = Path(kit) if kit else kit_root()
    lef_dir = Path(lef_dir or ROOT / "lef")
    ours = {corner: _cell(lib_dir / f"{CORNERS[corner].library}.lib", name) for corner in KIT_CORNERS}
    mux = {corner: _cell(kit / KIT_LIBERTY.format(corner=suffix), "sg13g2_mux2_1") for corner, suffix in KIT_CORNERS.items()}
    area, kit_total = cell_area(name, lef_dir), kit_area(name)
    run = f"python -m osmira.char {name} --corner typ,slow"
    point = f"{SLEW_NS * 1e3:.1f} ps input slew and {LOAD_PF * 1e3:.0f} fF load"

    lines = [
        f"{name}",
        "=" * len(name),
        "",
        "osm_pufsw_2 is one stage of the arbiter PUF's switch chain. Each output is a static gate: an NMOS tree",
        "that selects the straight or the crossed input, its complement in PMOS with each data device at VDD",
        "under the challenge device that selects it, and an output inverter. With C low, Y_A follows A and Y_B",
        "follows B. With C high the paths cross. C and C_N are complements and switch together. A held input",
        "draws leakage only.",
        "",
        "Pins",
        "----",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - pin",
        "     - direction",
        "     - function",
        "     - capacitance, typ (fF)",
    ]
    for pin in ("A", "B", "C", "C_N", "Y_A", "Y_B"):
        group = ours["typ"].one("pin", pin)
        direction = group.attributes.get("direction", "")
        function = group.attributes.get("function") or PIN_ROLES[pin]
        capacitance = group.attributes.get("capacitance")
        lines += [f"   * - {pin}", f"     - {direction}", f"     - ``{function}``" if "(" in function else f"     - {function}",
                  f"     - {float(capacitance) * 1e3:.2f}" if capacitance else "     -"]
    lines += [
        "",
        "C and C_N must be complements. Inputs are characterised up to 0.6408 ns, the top of the slew grid, and",
        "``python3 benches/slew_limit.py`` gives one clean output edge up to 1.263 ns.",
        "",
        "C and C_N may change while A and B are high. A challenge swap with both data inputs high moves the",
        "outputs by at most 0.2% of the supply at typ and 0.3% at slow (``python3 benches/challenge_hazard.py``,",
        "18.6 ps challenge slew, 1 fF). In the PUF they change while A and B are low, and the Liberty gives C's",
        "own energy in that state.",
        "",
        "Area",
        "----",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - cell",
        "     - area (um2)",
        f"   * - {name}",
        f"     - {area:.3f}",
        "   * - two sg13g2_mux2_1",
        f"     - {kit_total:.3f}",
        "",
        f"The ratio is {area / kit_total:.3f}. Both areas are LEF sizes (lef/{name}.lef and the kit's LEF).",
        "",
        "Timing",
        "------",
        "",
        f"Delays are 50% to 50% and slews 20% to 80%, at {point}, from our Liberty (made by ``{run}``) and",
        "from the kit's Liberty for sg13g2_mux2_1 (A0 to X and S to X). For C to Y_A each column gives the larger of its",
        "two senses (A low and B high, A high and B low).",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - arc",
        "     - corner",
        "     - rise delay (ps)",
        "     - fall delay (ps)",
        "     - rise slew (ps)",
        "     - fall slew (ps)",
    ]
    rows = []
    for corner in KIT_CORNERS:
        rows.append((f"{name} A to Y_A", corner, arc_figures(ours[corner], "Y_A", "A")))
        rows.append((f"{name} A to Y_B", corner, arc_figures(ours[corner], "Y_B", "A")))
        rows.append((f"{name} C to Y_A", corner, arc_figures(ours[corner], "Y_A", "C")))
        rows.append(("sg13g2_mux2_1 A0 to X", corner, arc_figures(mux[corner], "X", "A0")))
        rows.append(("sg13g2_mux2_1 S to X", corner, arc_figures(mux[corner], "X", "S")))
    for label, corner, figures in rows:
        lines += [f"   * - {label}", f"     - {corner}"] + [f"     - {value:.1f}" for value in figures]
    lines += [
        "",
        "Energy and leakage",
        "------------------",
        "",
        f"Energy is the internal rise plus fall energy of one output at {LOAD_PF * 1e3:.0f} fF load, from the supply less",
        "the load's CV2 and less the leakage of each end state.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - figure",
        "     - typ",
        "     - slow",
    ]
    energy = {corner: energy_figure(ours[corner], "Y_A", "A") for corner in KIT_CORNERS}
    energy_mux = {corner: energy_figure(mux[corner], "X", "A0") for corner in KIT_CORNERS}
    fast = {corner: energy_figure(ours[corner], "Y_A", "A", ENERGY_SLEW_NS) for corner in KIT_CORNERS}
    fast_mux = {corner: energy_figure(mux[corner], "X", "A0", ENERGY_SLEW_NS) for corner in KIT_CORNERS}
    leak = {corner: leakage_states(ours[corner]) for corner in KIT_CORNERS}
    leak_mux = {corner: float(mux[corner].attributes["cell_leakage_power"]) for corner in KIT_CORNERS}
    table_rows = [
        (f"{name} energy, A to Y_A, 18.6 ps slew (fJ)", fast, "{:.2f}"),
        ("sg13g2_mux2_1 energy, A0 to X, 18.6 ps slew (fJ)", fast_mux, "{:.2f}"),
        (f"{name} energy, A to Y_A, 96.6 ps slew (fJ)", energy, "{:.2f}"),
        ("sg13g2_mux2_1 energy, A0 to X, 96.6 ps slew (fJ)", energy_mux, "{:.2f}"),
        (f"{name} leakage, inputs low (pW)", {c: leak[c]["!A&!B&!C"] for c in KIT_CORNERS}, "{:.0f}"),
        ("sg13g2_mux2_1 leakage, mean of states (pW)", leak_mux, "{:.0f}"),
        (f"{name} leakage, A and B held high (pW)", {c: leak[c]["A&B&!C"] for c in KIT_CORNERS}, "{:.0f}"),
    ]
    for label, values, form in table_rows:
        lines += [f"   * - {label}", f"     - {form.format(values['typ'])}", f"     - {form.format(values['slow'])}"]
    lines += [
        "",
        "Runs",
        "----",
        "",
        f"Every figure of {name} comes from lib/osmira_typ_1p20V_25C.lib and lib/osmira_slow_1p08V_125C.lib,",
        f"written by ``{run}`` on the netlist of ``signoff extract signoff/osmira.toml {name}``.",
        "The sg13g2_mux2_1 figures are read from the kit's Liberty files of the same corners. This page is",
        f"written by ``python -m osmira.datasheet {name}``.",
    ]
    return "\n".join(lines) + "\n"


SHEETS = {"osm_pufsw_2": pufsw_2}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m osmira.datasheet")
    parser.add_argument("cell", choices=sorted(SHEETS))
    parser.add_argument("--out", default="doc/datasheets")
    args = parser.parse_args(argv)
    try:
        text = SHEETS[args.cell](args.cell)
    except (DatasheetError, libread.LibertyError, AreaError, RuleError) as err:
        print(f"osmira.datasheet: {err}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / f"{args.cell}.rst").write_text(f".. Generated by python -m osmira.datasheet {args.cell}; do not edit.\n\n" + text)
    print(f"wrote {out / (args.cell + '.rst')}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
