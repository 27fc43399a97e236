import argparse
import math
import re
import sys
from bisect import bisect_right
from pathlib import Path

from . import ROOT, libread
from .area import AreaError, cell_area, kit_area
from .char import CORNERS, SLEWS_NS
from .files import write_all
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


def arc_figures(cell, output, related, when=None, kind=None):
    """(rise delay, fall delay, rise slew, fall slew) in ps at the comparison point; the largest over matching
    arcs, None for an edge that no arc has."""
    found = []
    for timing in cell.one("pin", output).all("timing"):
        if timing.attributes.get("related_pin") != related:
            continue
        if when is not None and timing.attributes.get("when") != when:
            continue
        if kind is not None and timing.attributes.get("timing_type", "combinational") != kind:
            continue
        found.append([libread.table(tables[0]).at(SLEW_NS, LOAD_PF) * 1e3 if (tables := timing.all(name)) else None
                      for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")])
    if not found:
        raise DatasheetError(f"{cell.name} has no arc from {related} to {output}")
    return tuple(max(values) if (values := [v for v in column if v is not None]) else None for column in zip(*found))


def energy_figure(cell, output, related, slew=SLEW_NS):
    """Rise plus fall internal energy in fJ at the given slew and the comparison load."""
    for power in cell.one("pin", output).all("internal_power"):
        if power.attributes.get("related_pin") == related:
            tables = [table for kind in ("rise_power", "fall_power") for table in power.all(kind)]
            return sum(libread.table(table).at(slew, LOAD_PF) for table in tables) * 1e3
    raise DatasheetError(f"{cell.name} has no internal power from {related} on {output}")


def _row_at(group, slew):
    """A one-index power table at slew: linear within the index, linear past its ends."""
    try:
        index = libread.numbers(group.attributes["index_1"][0])
        values = libread.numbers(" ".join(group.attributes["values"]))
    except KeyError as missing:
        raise DatasheetError(f"{group.kind}: no {missing}") from None
    if len(index) < 2 or len(values) != len(index) or any(b <= a for a, b in zip(index, index[1:])):
        raise DatasheetError(f"{group.kind}: index_1 and values do not make one rising row")
    k = min(max(bisect_right(index, slew) - 1, 0), len(index) - 2)
    share = (slew - index[k]) / (index[k + 1] - index[k])
    return values[k] + share * (values[k + 1] - values[k])


def pin_energy(cell, pin, slew=SLEW_NS):
    """Rise plus fall energy in fJ of an input pin's own internal_power group with no when, the one that
    applies in every state that no conditional group names; None if the pin has no such group."""
    groups = [group for group in cell.one("pin", pin).all("internal_power")
              if "when" not in group.attributes and "related_pin" not in group.attributes]
    if not groups:
        return None
    if len(groups) > 1:
        raise DatasheetError(f"{cell.name}: {pin} has {len(groups)} internal_power groups with no when")
    tables = [table for kind in ("rise_power", "fall_power") for table in groups[0].all(kind)]
    if len(tables) != 2:
        raise DatasheetError(f"{cell.name}: {pin}'s own internal_power lacks a rise_power or fall_power")
    return sum(_row_at(table, slew) for table in tables) * 1e3


def pin_power_states(cell, pin):
    """The when of each of an input pin's own internal_power groups."""
    return [group.attributes.get("when", "") for group in cell.one("pin", pin).all("internal_power")
            if "related_pin" not in group.attributes]


def constraint_figure(cell, pin, related, kind, slew=SLEW_NS):
    """A rising constraint in ps with both pins at one slew."""
    for timing in cell.one("pin", pin).all("timing"):
        if timing.attributes.get("related_pin") == related and timing.attributes.get("timing_type") == kind:
            return libread.table(timing.one("rise_constraint")).at(slew, slew) * 1e3
    raise DatasheetError(f"{cell.name} has no {kind} of {pin} against {related}")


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


# REPORTS
def _report_lines(path):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as err:
        raise DatasheetError(f"cannot read {path}: {err}") from None
    if not lines or "generated by" not in lines[0]:
        raise DatasheetError(f"{path} does not say what generated it")
    return lines


def table_rows(path, lines, headers):
    """(line number, line, header, words) of each row of a report's tables, under the last header line (one
    that starts with "corner", which must be one of headers); None before the first."""
    header = None
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if not words or line.startswith("#"):
            continue
        if words[0] == "corner":
            header = tuple(words)
            if header not in headers:
                raise DatasheetError(f"{path}:{number}: columns {' '.join(words)}")
            continue
        yield number, line, header, words


def _command(first_line):
    """The command named in a report's first line."""
    return first_line.lstrip("# ").removeprefix("generated by ").split(",")[0]


def number_of(word):
    """A finite float; ValueError for anything else."""
    value = float(word)
    if not math.isfinite(value):
        raise ValueError(word)
    return value


# SWITCH STAGE
SLEW_REPORT = ROOT / "reports" / "slew_limit.txt"
HAZARD_REPORT = ROOT / "reports" / "challenge_hazard.txt"


def slew_limit_report(path=SLEW_REPORT):
    """{"limit": ns, "largest": ns, "command": ...} from benches/slew_limit.py's report; the limit is checked
    against the failing points of every slew."""
    lines = _report_lines(path)
    failing, limit, header = {}, None, None
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if not words or line.startswith("#"):
            continue
        try:
            if words[0] == "corner":
                header = tuple(words)
                if header != ("corner", "slew_ns", "points", "failing"):
                    raise DatasheetError(f"{path}:{number}: columns {' '.join(words)}")
            elif words[0] == "clean_slew_limit_ns" and len(words) == 2 and limit is None:
                limit = words[1] if words[1] == "none" else number_of(words[1])
            elif header and len(words) == 4 and (words[0], number_of(words[1])) not in failing:
                if int(words[2]) < 1 or not 0 <= int(words[3]) <= int(words[2]):
                    raise ValueError(line)
                failing[words[0], number_of(words[1])] = int(words[3])
            else:
                raise ValueError(line)
        except ValueError:
            raise DatasheetError(f"{path}:{number}: cannot read {line!r}") from None
    slews = sorted({slew for _, slew in failing})
    missing = [f"{corner} {slew:g} ns" for corner in KIT_CORNERS for slew in slews if (corner, slew) not in failing]
    if not slews or missing or limit is None:
        raise DatasheetError(f"{path}: lacks " + (", ".join(missing) if missing else
                                                  "clean_slew_limit_ns" if slews else "the table of slews"))
    bad = [slew for slew in slews if any(count for (_, at), count in failing.items() if at == slew)]
    clean = [slew for slew in slews if not bad or slew < bad[0]]
    if limit != (clean[-1] if clean else "none"):
        raise DatasheetError(f"{path}: clean_slew_limit_ns {limit} does not follow from its failing points")
    if limit == "none":
        raise DatasheetError(f"{path}: no clean edge at {slews[0]:g} ns, the least slew tried")
    return {"limit": limit, "largest": slews[-1], "command": _command(lines[0])}


HAZARD_GRID = ("corner", "slew_ns", "load_ff", "y_a_dip_pct", "y_b_dip_pct")
HAZARD_WORST = ("corner", "dip_pct", "output", "slew_ns", "load_ff")


def hazard_report(path=HAZARD_REPORT):
    """({corner: {"dip_pct", "output", "slew_ns", "load_ff"}}, command) from benches/challenge_hazard.py's report;
    each corner's worst is checked against its grid."""
    lines = _report_lines(path)
    grid, worst = {}, {}
    for number, line, header, words in table_rows(path, lines, (HAZARD_GRID, HAZARD_WORST)):
        try:
            if header is None or len(words) != len(header):
                raise ValueError(line)
            if header == HAZARD_GRID:
                key = (words[0], number_of(words[1]), number_of(words[2]))
                if key in grid:
                    raise ValueError(line)
                grid[key] = {"Y_A": number_of(words[3]), "Y_B": number_of(words[4])}
            else:
                if words[0] in worst or words[2] not in ("Y_A", "Y_B"):
                    raise ValueError(line)
                worst[words[0]] = {"dip_pct": number_of(words[1]), "output": words[2],
                                   "slew_ns": number_of(words[3]), "load_ff": number_of(words[4])}
        except ValueError:
            raise DatasheetError(f"{path}:{number}: cannot read {line!r}") from None
    for corner in KIT_CORNERS:
        dips = [dip for (at, _, _), shares in grid.items() if at == corner for dip in shares.values()]
        if not dips or corner not in worst:
            raise DatasheetError(f"{path}: lacks " + (f"the {corner} grid" if not dips else f"the {corner} worst"))
        stated = worst[corner]
        point = grid.get((corner, stated["slew_ns"], stated["load_ff"]), {})
        if abs(stated["dip_pct"] - max(dips)) > 1e-3 or abs(point.get(stated["output"], math.inf) - max(dips)) > 1e-3:
            raise DatasheetError(f"{path}: the {corner} worst is not the deepest dip of its grid")
    return worst, _command(lines[0])


def pufsw_2(name="osm_pufsw_2", lib_dir=None, kit=None, lef_dir=None, slew_report=SLEW_REPORT,
            hazard=HAZARD_REPORT):
    lib_dir = Path(lib_dir or ROOT / "lib")
    kit = Path(kit) if kit else kit_root()
    lef_dir = Path(lef_dir or ROOT / "lef")
    ours = {corner: _cell(lib_dir / f"{CORNERS[corner].library}.lib", name) for corner in KIT_CORNERS}
    mux = {corner: _cell(kit / KIT_LIBERTY.format(corner=suffix), "sg13g2_mux2_1") for corner, suffix in KIT_CORNERS.items()}
    area, kit_total = cell_area(name, lef_dir), kit_area(name)
    slews = slew_limit_report(slew_report)
    dips, hazard_run = hazard_report(hazard)
    run = f"python -m osmira.char {name} --corner typ,slow"
    point = f"{SLEW_NS * 1e3:.1f} ps input slew and {LOAD_PF * 1e3:.0f} fF load"
    reach = (f"at every slew it tries up to {slews['limit']:g} ns" if slews["limit"] == slews["largest"]
             else f"up to {slews['limit']:g} ns, and not at the next slew it tries")
    places = {corner: f"{dips[corner]['slew_ns'] * 1e3:.1f} ps challenge slew and {dips[corner]['load_ff']:g} fF"
              for corner in KIT_CORNERS}
    where = (places["typ"] if len(set(places.values())) == 1
             else "; ".join(f"{corner} at {place}" for corner, place in places.items()))

    lines = [
        f"{name}",
        "=" * len(name),
        "",
        "osm_pufsw_2 is one stage of the arbiter PUF's switch chain. Each output is a static gate: an NMOS tree",
        "that selects the straight or the crossed input, its complement in PMOS with each data device at VDD",
        "under the challenge device that selects it, and an output inverter. With C low, Y_A follows A and Y_B",
        "follows B. With C high the paths cross. C and C_N are complements and switch together. A held input",
        "draws leakage only.",
        *layout_figure(name, "two device rows either side of the shared VDD rail, wired on Metal1 to Metal3, inside "
                             "the prBoundary outline"),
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
        f"C and C_N must be complements. Inputs are characterised up to {SLEWS_NS[-1]:g} ns, the top of the slew grid,",
        f"and ``{slews['command']}`` gives one clean output edge {reach}.",
        "",
        "C and C_N may change while A and B are high. A challenge swap with both data inputs high moves the",
        f"outputs by at most {dips['typ']['dip_pct']:.2f}% of the supply at typ and {dips['slow']['dip_pct']:.2f}% "
        f"at slow (``{hazard_run}``,",
        f"{where}). In the PUF they change while A and B are low, and the Liberty gives C's",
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
    quick, usual = f"{ENERGY_SLEW_NS * 1e3:.1f} ps slew", f"{SLEW_NS * 1e3:.1f} ps slew"
    table_rows = [
        (f"{name} energy, A to Y_A, {quick} (fJ)", fast, "{:.2f}"),
        (f"sg13g2_mux2_1 energy, A0 to X, {quick} (fJ)", fast_mux, "{:.2f}"),
        (f"{name} energy, A to Y_A, {usual} (fJ)", energy, "{:.2f}"),
        (f"sg13g2_mux2_1 energy, A0 to X, {usual} (fJ)", energy_mux, "{:.2f}"),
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
        "The slew limit comes from reports/slew_limit.txt, written by",
        f"``{slews['command']}``, and the challenge dips from reports/challenge_hazard.txt, written by",
        f"``{hazard_run}``, both on the same netlist. The sg13g2_mux2_1 figures are read from the kit's Liberty",
        f"files of the same corners. This page is written by ``python -m osmira.datasheet {name}``.",
    ]
    return "\n".join(lines) + "\n"


def layout_figure(name, content):
    """RST lines of a cell's layout picture, written by osmira.figures into img/."""
    return [
        "",
        f".. figure:: img/{name}.svg",
        f"   :alt: Layout of {name}, drawn from its GDS: {content}.",
        "",
        f"   Layout of {name}, drawn from its GDS by ``python -m osmira.figures layout {name}``.",
        "",
    ]


# ARBITER
RESOLUTION_REPORT = ROOT / "reports" / "arb_resolution.txt"
RESOLUTION_SKEWS_PS = (10, 1, 0.5, 0.1)


def resolution_report(path=RESOLUTION_REPORT):
    """({(corner, skew ps, first input): resolution ps}, {corner: offset ps}, its first line) from the bench's report."""
    lines = _report_lines(path)
    resolution, offsets, table = {}, {}, None
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or line.startswith("#"):
            continue
        if words[0] == "corner":
            table = tuple(words[1:])
            continue
        try:
            if table and table[:2] == ("skew_ps", "first") and len(words) == 7:
                if words[4] == "none":
                    raise DatasheetError(f"{path}:{number}: undecided race")
                resolution[words[0], float(words[1]), words[2]] = float(words[5])
            elif table == ("offset_ps",) and len(words) == 2:
                offsets[words[0]] = float(words[1])
            elif table and table[0] != "slope_ps":
                raise DatasheetError(f"{path}:{number}: cannot read {line!r}")
        except ValueError:
            raise DatasheetError(f"{path}:{number}: cannot read {line!r}") from None
    for corner in KIT_CORNERS:
        missing = [skew for skew in RESOLUTION_SKEWS_PS for first in "AB" if (corner, skew, first) not in resolution]
        if missing or corner not in offsets:
            raise DatasheetError(f"{path}: {corner} lacks " + (f"skews {missing}" if missing else "an offset"))
    return resolution, offsets, lines[0].lstrip("# ")


def arb_2(name="osm_arb_2", lib_dir=None, kit=None, lef_dir=None, report=RESOLUTION_REPORT):
    lib_dir = Path(lib_dir or ROOT / "lib")
    kit = Path(kit) if kit else kit_root()
    lef_dir = Path(lef_dir or ROOT / "lef")
    ours = {corner: _cell(lib_dir / f"{CORNERS[corner].library}.lib", name) for corner in KIT_CORNERS}
    latch = {corner: _cell(kit / KIT_LIBERTY.format(corner=suffix), "sg13g2_dlhq_1") for corner, suffix in KIT_CORNERS.items()}
    resolution, offsets, generated = resolution_report(report)
    area, kit_total = cell_area(name, lef_dir), kit_area(name)
    run = f"python -m osmira.char {name} --corner typ,slow"
    point = f"{SLEW_NS * 1e3:.1f} ps input slew and {LOAD_PF * 1e3:.0f} fF load"

    def table(header, rows):
        block = ["", ".. list-table::", "   :header-rows: 1", ""]
        for row in (header, *rows):
            block += [f"   {'* -' if k == 0 else '  -'} {cell}".rstrip() for k, cell in enumerate(row)]
        return block + [""]

    def ps(value):
        return "" if value is None else f"{value:.1f}"

    lines = [
        name,
        "=" * len(name),
        "",
        "osm_arb_2 is the arbiter at the end of the PUF's switch chain. A cross-coupled NAND latch takes the two",
        "racing edges on A and B, and the side whose edge came first pulls its node low. A symmetric filter then",
        "passes the other node's high level to the winner's output through a PMOS gated by the winner's node, so Q",
        "rises if A rose first and QB if B did. An output rises only once the nodes are a PMOS threshold apart, so",
        "neither output moves while the latch is undecided. The decision stands while A and B are high, and both",
        "outputs fall when A and B fall.",
        "",
        "The switch chain is static and the launch flop holds both rails high until it returns them, so the arbiter",
        "holds its decision until the next launch and needs no reset of its own. The Liberty model is therefore a",
        "latch, open while B is low and cleared while A is low, and the capture flops may sample Q and QB any time",
        "after the resolution time given below and before the return.",
        *layout_figure(name, "the latch and filter devices in two rows either side of the shared VDD rail, wired on "
                             "Metal1 and Metal2"),
    ]
    lines += ["Pins", "----"]
    roles = {"A": "racing input, side A", "B": "racing input, side B"}
    rows = []
    for pin in ("A", "B", "Q", "QB"):
        group = ours["typ"].one("pin", pin)
        function = group.attributes.get("function")
        capacitance = group.attributes.get("capacitance")
        rows.append((pin, group.attributes.get("direction", ""), f"``{function}``" if function else roles[pin],
                     f"{float(capacitance) * 1e3:.2f}" if capacitance else ""))
    lines += table(("pin", "direction", "function", "capacitance, typ (fF)"), rows)
    lines += [
        "IQ is the latch's state: enable ``!B``, data ``A``, clear ``!A``. A and B each present the gate load of a",
        "switch stage's data input (1.8 um of NMOS and 1.0 um of PMOS), so the last stage of a chain drives the same",
        "gates as every other.",
        "",
        "Area",
        "----",
    ]
    lines += table(("cell", "area (um2)"), [(name, f"{area:.3f}"), ("sg13g2_dlhq_1", f"{kit_total:.3f}")])
    lines += [
        f"The ratio is {area / kit_total:.3f}. Both areas are LEF sizes (lef/{name}.lef and the kit's LEF). The cell is",
        "eight sites wide because its inputs must sit at the switch stage's strap offsets, 1.23 and 3.09 um.",
        "",
        "Timing",
        "------",
        "",
        f"Delays are 50% to 50% and slews 20% to 80%, at {point}, from our Liberty (made by ``{run}``) and from",
        "the kit's Liberty for sg13g2_dlhq_1 (D to Q through the open latch, GATE to Q on opening). The state is what",
        "the other input holds while the arc's edge is measured. An arc with no ``when`` in the Liberty covers every",
        "state in which its edge happens, and its table is the slowest of them. An empty cell is an edge the arc",
        "does not have.",
        "",
        "A falling while B is high is the latch's clear, not its open path, and has its own arc. The A to Q arc is",
        "therefore measured with B low only, and carries ``when : \"!B\"``. B falling with A high lowers QB through",
        "QB's own function, so B to QB covers both states.",
    ]
    arcs = (
        (f"{name} A to Q", ours, "Q", "A", "!B", "combinational", "B low, latch open"),
        (f"{name} A falls to Q, clear", ours, "Q", "A", None, "clear", "B high, after A won"),
        (f"{name} B to QB", ours, "QB", "B", None, "combinational", "rise A low, fall the slower of A low and A high"),
        (f"{name} B falls to Q", ours, "Q", "B", None, "falling_edge", "A high, after B won"),
        (f"{name} A falls to QB, preset", ours, "QB", "A", None, "preset", "B high, after A won"),
        ("sg13g2_dlhq_1 D to Q", latch, "Q", "D", None, "combinational", "GATE high, latch open"),
        ("sg13g2_dlhq_1 GATE to Q", latch, "Q", "GATE", None, "rising_edge", "D held"))
    rows = []
    for corner in KIT_CORNERS:
        for label, cell, output, related, when, kind, state in arcs:
            figures = arc_figures(cell[corner], output, related, when, kind)
            rows.append((label, state, corner, *(ps(value) for value in figures)))
    lines += table(("arc", "state", "corner", "rise delay (ps)", "fall delay (ps)", "rise slew (ps)", "fall slew (ps)"),
                   rows)
    setup = {corner: constraint_figure(ours[corner], "A", "B", "setup_rising", ENERGY_SLEW_NS) for corner in KIT_CORNERS}
    hold = {corner: constraint_figure(ours[corner], "A", "B", "hold_rising", ENERGY_SLEW_NS) for corner in KIT_CORNERS}
    lines += [
        "Setup and hold of A against B's rising edge are the race itself. With both edges at "
        f"{ENERGY_SLEW_NS * 1e3:.1f} ps the Liberty",
        f"gives setup {setup['typ']:.1f} ps and hold {hold['typ']:.1f} ps at typ, {setup['slow']:.1f} and "
        f"{hold['slow']:.1f} ps at slow: each is the",
        "passing end of a window bisected to 0.5 ps. With unequal slews the faster edge wins a race that is even at",
        "the 50% points, and the tables give the lead that this costs.",
        "",
        "Race",
        "----",
        "",
        "The offset is the skew between the two launch edges at which Q and QB swap, with A and B driven by the",
        "two rails of an extracted osm_pufsw_2 and one cell width of wire each, as in the slice. It is positive when",
        "A must lead. The resolution time runs from the later input's 50% crossing to the winner's 50% crossing, with each",
        "output loaded by a kit flop's D pin. It grows by a fixed time for every decade that the skew shrinks, which",
        "is the latch's metastability.",
    ]
    rows = [("offset (ps)", *(f"{offsets[corner]:+.3f}" for corner in KIT_CORNERS))]
    for skew in RESOLUTION_SKEWS_PS:
        for first in "AB":
            rows.append((f"resolution, {first} first by {skew:g} ps (ps)",
                         *(f"{resolution[corner, skew, first]:.1f}" for corner in KIT_CORNERS)))
    lines += table(("figure", "typ", "slow"), rows)
    lines += [
        ".. figure:: img/osm_arb_2_resolution.svg",
        "   :alt: Resolution time of osm_arb_2 against skew from 0.1 to 10 ps on a log axis, typ and slow, A first and "
        "B first.",
        "",
        "   Resolution time against skew, from reports/arb_resolution.txt, drawn by "
        "``python -m osmira.figures resolution``.",
        "",
    ]
    lines += [
        "Energy and leakage",
        "------------------",
        "",
        f"Energy is the internal rise plus fall energy of one output at {LOAD_PF * 1e3:.0f} fF load, from the supply less",
        "the load's CV2 and less the leakage of each end state.",
    ]
    arc_energy = {corner: energy_figure(ours[corner], "Q", "A") for corner in KIT_CORNERS}
    own = {corner: pin_energy(ours[corner], "A") or 0.0 for corner in KIT_CORNERS}
    latch_arc = {corner: energy_figure(latch[corner], "Q", "D") for corner in KIT_CORNERS}
    latch_own = {corner: pin_energy(latch[corner], "D") for corner in KIT_CORNERS}
    if None in latch_own.values():
        raise DatasheetError("sg13g2_dlhq_1: D has no internal_power group with no when")
    ours_total = {corner: arc_energy[corner] + own[corner] for corner in KIT_CORNERS}
    latch_total = {corner: latch_arc[corner] + latch_own[corner] for corner in KIT_CORNERS}
    kit_states = " and ".join(f"``{when}``" for when in pin_power_states(latch["typ"], "D") if when)
    our_states = " and ".join(f"``{when}``" for when in pin_power_states(ours["typ"], "A") if when) or "no state"
    slew = f"{SLEW_NS * 1e3:.1f} ps slew"
    lines += [
        "",
        "A power tool counts an input pin's own internal_power on every edge of the pin in the state that the group",
        "names, beside the output's group. The kit's D pin has such groups for " + kit_states + ",",
        "and one with no ``when`` for every other state, so with the latch open a D edge costs the D to Q group and",
        "that last group of D's own.",
        "",
    ]
    if any(own.values()):
        lines += ["Our A pin has an own group with no ``when`` as well, and it is added to our figure likewise."]
    else:
        lines += [
            f"Our A pin's own groups name {our_states}, A moving after B won, which never holds with B low. There",
            "an A edge costs Q's group from A alone, which holds the whole energy that the supply gives the cell",
            "over the edge, so nothing is added to our figure.",
        ]
    lines += [
        "Both figures thus count what a power tool charges to a D or A edge through the open latch. Note that",
        "our Liberty has one group for Q from A, so its fall is the mean of A's fall with B low and Q's half of",
        "the clear with B high, whose energy is shared with QB's rise.",
    ]
    leak = {corner: leakage_states(ours[corner]) for corner in KIT_CORNERS}
    leak_latch = {corner: float(latch[corner].attributes["cell_leakage_power"]) for corner in KIT_CORNERS}
    rows = [
        (f"{name} energy, A to Q, {slew} (fJ)", *(f"{ours_total[c]:.2f}" for c in KIT_CORNERS)),
        (f"sg13g2_dlhq_1 energy, D to Q with D's own, {slew} (fJ)", *(f"{latch_total[c]:.2f}" for c in KIT_CORNERS)),
        ("of which D to Q (fJ)", *(f"{latch_arc[c]:.2f}" for c in KIT_CORNERS)),
        ("of which D's own, no when (fJ)", *(f"{latch_own[c]:.2f}" for c in KIT_CORNERS)),
        (f"energy ratio, {name} to sg13g2_dlhq_1", *(f"{ours_total[c] / latch_total[c]:.2f}" for c in KIT_CORNERS)),
        (f"{name} leakage, inputs low (pW)", *(f"{leak[c]['!A&!B&!Q&!QB']:.0f}" for c in KIT_CORNERS)),
        (f"{name} leakage, A and B high, decided (pW)", *(f"{leak[c]['A&B&Q&!QB']:.0f}" for c in KIT_CORNERS)),
        ("sg13g2_dlhq_1 leakage, mean of states (pW)", *(f"{leak_latch[c]:.0f}" for c in KIT_CORNERS)),
    ]
    lines += table(("figure", "typ", "slow"), rows)
    lines += [
        "Runs",
        "----",
        "",
        f"The timing, energy and leakage of {name} come from lib/osmira_typ_1p20V_25C.lib and",
        f"lib/osmira_slow_1p08V_125C.lib, written by ``{run}`` on the netlist of",
        f"``signoff extract signoff/osmira.toml {name}``. The offset and resolution times come from",
        f"reports/arb_resolution.txt, written by ``{generated.removeprefix('generated by ').split(',')[0]}``. The",
        "sg13g2_dlhq_1 figures are read from the kit's Liberty files of the same corners. This page is written by",
        f"``python -m osmira.datasheet {name}``.",
    ]
    return "\n".join(lines) + "\n"


# SLICE
CHAIN_REPORT = ROOT / "reports" / "puf_chain.txt"
RESPONSE_REPORT = ROOT / "reports" / "puf_response.txt"
ENERGY_REPORT = ROOT / "reports" / "puf8_energy.txt"
CHAIN_FIGURES = ("arrival_a_straight_ps", "arrival_b_straight_ps", "arrival_a_crossed_ps", "arrival_b_crossed_ps",
                 "arrival_a_alternating_ps", "arrival_b_alternating_ps", "straight_skew_ps", "crossed_skew_ps",
                 "alternating_skew_ps", "worst_skew_ps", "routed_straight_skew_ps", "routed_crossed_skew_ps",
                 "routed_alternating_skew_ps", "routed_worst_skew_ps")
SLICE_PIN_ROLES = {"L": "launch, forks to both rails inside the slice", "Q": "high when rail A won",
                   "QB": "high when rail B won"}


def chain_report(path=CHAIN_REPORT):
    """({figure: {corner: value}}, command) from benches/puf_chain.py's report."""
    lines = _report_lines(path)
    figures, corners = {}, None
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if not words or line.startswith("#"):
            continue
        if words[0] == "figure":
            corners = tuple(words[1:])
            continue
        if corners is None or len(words) != len(corners) + 1 or words[0] in figures:
            raise DatasheetError(f"{path}:{number}: cannot read {line!r}")
        try:
            figures[words[0]] = dict(zip(corners, (number_of(word) for word in words[1:])))
        except ValueError:
            raise DatasheetError(f"{path}:{number}: cannot read {line!r}") from None
    missing = [name for name in CHAIN_FIGURES if name not in figures]
    if missing or corners is None or set(KIT_CORNERS) - set(corners):
        raise DatasheetError(f"{path}: lacks " + (", ".join(missing) if missing else "a corner"))
    return figures, _command(lines[0])


def response_report(path=RESPONSE_REPORT):
    """Figures of benches/puf_response.py's report: samples, pairs, uniqueness (twice), bias by challenge, the
    all-straight mean and sigma, and the command."""
    lines = _report_lines(path)
    found, bias, in_bias = {}, {}, False
    patterns = {
        "straight": re.compile(r"^all-straight difference over (\d+) samples: mean (\S+) ps, sigma (\S+) ps$"),
        "pairs": re.compile(r"^uniqueness over (\d+) pairs of samples = (\S+)$"),
        "counts": re.compile(r"^uniqueness from the counts of ones = (\S+)$"),
        "against": re.compile(r"^bits against the side that arrived first: (\d+)$"),
    }
    try:
        for number, line in enumerate(lines, 1):
            words = line.split()
            if words[:3] == ["challenge", "ones", "bias"]:
                in_bias = True
                continue
            if in_bias and len(words) == 3:
                bias[int(words[0])] = number_of(words[2])
                continue
            in_bias = False
            for key, pattern in patterns.items():
                if match := pattern.match(line.strip()):
                    if key in found:
                        raise DatasheetError(f"{path}:{number}: a second {key} line")
                    found[key] = match.groups()
    except ValueError:
        raise DatasheetError(f"{path}:{number}: cannot read {line!r}") from None
    missing = [key for key in patterns if key not in found]
    if missing or not bias:
        raise DatasheetError(f"{path}: lacks " + (", ".join(missing) if missing else "the bias table"))
    try:
        samples, mean, sigma = int(found["straight"][0]), number_of(found["straight"][1]), number_of(found["straight"][2])
        pairs, uniqueness = int(found["pairs"][0]), number_of(found["pairs"][1])
        counted, against = number_of(found["counts"][0]), int(found["against"][0])
    except ValueError:
        raise DatasheetError(f"{path}: a figure is not a number") from None
    if pairs != samples * (samples - 1) // 2:
        raise DatasheetError(f"{path}: {pairs} pairs do not come from {samples} samples")
    if abs(uniqueness - counted) > 1e-6:
        raise DatasheetError(f"{path}: uniqueness {uniqueness} over pairs but {counted} from the counts of ones")
    return {"samples": samples, "pairs": pairs, "uniqueness": uniqueness, "bias": bias, "mean": mean,
            "sigma": sigma, "against": against, "command": _command(lines[0])}


ENERGY_COLUMNS = ("corner", "class", "challenge", "launch_fj", "return_fj", "evaluation_fj", "hand_fj", "ratio",
                  "held_na", "idle_na", "l_charge_fc", "l_pin_ff", "winner")
ENERGY_CLASSES = ("straight", "crossed", "alternating")


def energy_report(path=ENERGY_REPORT):
    """({(corner, class): {column: value}}, command) from benches/puf8_energy.py's report."""
    lines = _report_lines(path)
    rows = {}
    for number, line, header, words in table_rows(path, lines, (ENERGY_COLUMNS,)):
        if header is None or len(words) != len(header) or (words[0], words[1]) in rows:
            raise DatasheetError(f"{path}:{number}: cannot read {line!r}")
        row = dict(zip(header, words))
        try:
            for column in header[3:-1]:
                row[column] = number_of(row[column])
        except ValueError:
            raise DatasheetError(f"{path}:{number}: cannot read {line!r}") from None
        rows[words[0], words[1]] = row
    missing = [f"{corner} {kind}" for corner in KIT_CORNERS for kind in ENERGY_CLASSES if (corner, kind) not in rows]
    if missing:
        raise DatasheetError(f"{path}: lacks {', '.join(missing)}")
    return rows, _command(lines[0])


def puf8(name="osm_puf8", lef_dir=None, chain=CHAIN_REPORT, response=RESPONSE_REPORT, energy=ENERGY_REPORT):
    lef_dir = Path(lef_dir or ROOT / "lef")
    figures, chain_run = chain_report(chain)
    responses = response_report(response)
    energies, energy_run = energy_report(energy)
    area, kit_total = cell_area(name, lef_dir), kit_area(name)

    def table(header, rows):
        block = ["", ".. list-table::", "   :header-rows: 1", ""]
        for row in (header, *rows):
            block += [f"   {'* -' if k == 0 else '  -'} {cell}".rstrip() for k, cell in enumerate(row)]
        return block + [""]

    def by_corner(label, values, form):
        return (label, *(form.format(values[corner]) for corner in KIT_CORNERS))

    lines = [
        name,
        "=" * len(name),
        "",
        "osm_puf8 is an arbiter PUF slice: eight osm_pufsw_2 stages and osm_arb_2, abutted on the osm_dh site and",
        "wired by one PCell, so that no routed wire enters the race. One rising edge on L forks inside the slice on",
        "a drawn, point-symmetric wire into both rails of stage0. Each stage passes its rails straight or crossed",
        "by its challenge bit, and the arbiter raises Q if rail A reached it first and QB if rail B did. The",
        "stage-to-stage wires are drawn on Metal4, one cell width each, and balanced in extraction. A launch is a",
        "return-to-zero step: the challenge is set with L low, L rises, Q or QB is read while L is high, and L",
        "returns low before the challenge changes.",
        "",
        "The slice is a LEF block (``CLASS BLOCK``), placed as one instance with its lower left corner on a site",
        "of an osm_dh row, so that its outer VSS rails and middle VDD rail lie on the row's rails. Its LEF",
        "obstructs Metal1 to Metal5 over the whole outline but at the pins' edge shapes, so no route of the block",
        "runs over or through it.",
        *layout_figure(name, "eight osm_pufsw_2 stages abutted left to right and osm_arb_2 at the right end, with "
                             "the race wires on Metal4"),
        "Pins",
        "----",
    ]
    rows = [("L", "input", SLICE_PIN_ROLES["L"])]
    for stage in range(8):
        rows.append((f"C{stage}", "input", f"challenge of stage {stage}, high crosses"))
        rows.append((f"C{stage}_N", "input", f"complement of C{stage}"))
    rows += [("Q", "output", SLICE_PIN_ROLES["Q"]), ("QB", "output", SLICE_PIN_ROLES["QB"])]
    lines += table(("pin", "direction", "function"), rows)
    pin_load = {corner: energies[corner, "straight"]["l_pin_ff"] for corner in KIT_CORNERS}
    lines += [
        "Every C and C_N pair must be complements while L is high. L presents "
        f"{pin_load['typ']:.2f} fF at typ and {pin_load['slow']:.2f} fF at slow",
        "(its charge over the launch, divided by the supply). A challenge line must be driven strongly, because",
        "the race kicks C and C_N through the stages' gates. The demo block drives each with one sg13g2_inv_4.",
        "",
        "Area",
        "----",
    ]
    lines += table(("cell", "area (um2)"), [(name, f"{area:.3f}"),
                                            ("16 x sg13g2_mux2_1 + sg13g2_dlhq_1", f"{kit_total:.3f}")])
    lines += [
        f"The ratio is {area / kit_total:.3f}. Both areas are LEF sizes (lef/{name}.lef and the kit's LEF). The",
        "slice is eight switch stages of nine sites and the arbiter of eight side by side, 38.40 by 7.56 um.",
        "",
        "Race",
        "----",
        "",
        "Arrivals run from the launch flop's clock at 50% to each rail's 50% rise at the arbiter's inputs, with",
        "L driven by a kit sg13g2_dfrbp_1 and Q and QB each loaded by a kit flop's D pin. The difference is rail",
        "A less rail B, so a negative difference means A arrives first. Without mismatch it is the slice's",
        "systematic offset, held to at most 0.5 ps by the specification. The routed rows give the same",
        "difference for the demo block's four routed switch stages into its routed osm_arb_2, for comparison.",
    ]
    rows = [by_corner(f"arrival, {kind}, rail {rail.upper()} (ps)", figures[f"arrival_{rail}_{kind}_ps"], "{:.1f}")
            for kind in ENERGY_CLASSES for rail in "ab"]
    rows += [by_corner(f"difference, {kind} (ps)", figures[f"{kind}_skew_ps"], "{:+.3f}") for kind in ENERGY_CLASSES]
    rows += [by_corner(f"routed chain difference, {kind} (ps)", figures[f"routed_{kind}_skew_ps"], "{:+.2f}")
             for kind in ENERGY_CLASSES]
    lines += table(("figure", "typ", "slow"), rows)
    bias = responses["bias"]
    lines += [
        "Response",
        "--------",
        "",
        f"The same race was run at typ on {responses['samples']} mismatch samples of the kit's models, each with",
        f"{len(bias)} fixed challenges. Over the samples the all-straight difference has a mean of "
        f"{responses['mean']:+.2f} ps and a",
        f"standard deviation of {responses['sigma']:.2f} ps, the spread that the specification's stretch row asks "
        "to be at least 3 ps.",
        "Uniqueness is the mean fraction of response bits that differ between two samples, over all",
        f"{responses['pairs']} pairs, and bias is the fraction of samples that answer 1 (Q) to one challenge.",
    ]
    lines += table(("figure", "typ"), [
        ("all-straight difference, standard deviation (ps)", f"{responses['sigma']:.2f}"),
        ("all-straight difference, mean (ps)", f"{responses['mean']:+.2f}"),
        ("uniqueness", f"{responses['uniqueness']:.3f}"),
        ("bias, lowest and highest challenge", f"{min(bias.values()):.3f} to {max(bias.values()):.3f}"),
        ("responses against the side that arrived first at 50%",
         f"{responses['against']} of {responses['samples'] * len(bias)}"),
    ])
    lines += [
        "The ideal uniqueness is 0.5 and the ideal bias 0.5. With 30 samples one challenge's bias has a",
        "standard error of about 0.09. The last row counts responses that went to the rail whose edge crossed 50%",
        "later. The arbiter does not decide at the 50% crossings, and mismatch gives the two edges different",
        "shapes, so a difference of a few ps at 50% does not fix the response.",
        "",
        "Energy",
        "------",
        "",
        "One evaluation is the launch and the return. Energy is taken from VDD over each phase, less the standing",
        "current of its end state, with L driven by an ideal 18.6 ps ramp on its own source so that the launch",
        "flop's energy is not counted, and Q and QB each loaded by a kit flop's D pin. The held current flows with",
        "L high after the decision, and the idle current with L low.",
    ]
    rows = []
    for kind in ENERGY_CLASSES:
        rows.append(by_corner(f"energy, one evaluation, {kind} (fJ)",
                              {c: energies[c, kind]["evaluation_fj"] for c in KIT_CORNERS}, "{:.1f}"))
    rows += [
        by_corner("of which the launch, straight (fJ)", {c: energies[c, "straight"]["launch_fj"] for c in KIT_CORNERS},
                  "{:.1f}"),
        by_corner("held current, L high (nA)", {c: energies[c, "straight"]["held_na"] for c in KIT_CORNERS}, "{:.2f}"),
        by_corner("idle current, L low (nA)", {c: energies[c, "straight"]["idle_na"] for c in KIT_CORNERS}, "{:.2f}"),
    ]
    lines += table(("figure", "typ", "slow"), rows)
    ratios = [energies[c, kind]["ratio"] for c in KIT_CORNERS for kind in ENERGY_CLASSES]
    lines += [
        "Each evaluation energy is checked against a hand figure, the supply times the switched charge of every",
        f"net between the idle and held states, and lies at {min(ratios):.2f} to {max(ratios):.2f} times it. The",
        "excess is the short-circuit current and the coupling between each gate's input and output.",
        "",
        "Runs",
        "----",
        "",
        f"The race figures come from reports/puf_chain.txt, written by ``{chain_run} --report reports/puf_chain.txt``",
        "on the netlist of ``signoff extract signoff/osmira.toml osm_puf8`` and, for the routed rows, the demo",
        f"block's SPEF of ``make block``. The response figures come from reports/puf_response.txt, written by",
        f"``{responses['command']}``, and the energy figures from reports/puf8_energy.txt, written by",
        f"``{energy_run}``. The kit's areas are read from its LEF. This page is written by",
        f"``python -m osmira.datasheet {name}``.",
    ]
    return "\n".join(lines) + "\n"


SHEETS = {"osm_pufsw_2": pufsw_2, "osm_arb_2": arb_2, "osm_puf8": puf8}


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
    target = out / f"{args.cell}.rst"
    if out.exists() and not out.is_dir():
        print(f"osmira.datasheet: --out {out} is a file, not a folder", file=sys.stderr)
        return 1
    try:
        write_all(out, {target.name: f".. Generated by python -m osmira.datasheet {args.cell}; do not edit.\n\n" + text})
    except OSError as err:
        print(f"osmira.datasheet: cannot write {target}: {err}", file=sys.stderr)
        return 1
    print(f"wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
