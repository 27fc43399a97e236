import argparse
import json
import re
import sys
import time
import tomllib
from pathlib import Path

from . import CELLS, ROOT
from .rules import RuleError, kit_root

LIMITS = ROOT / "signoff" / "osmira.limits.toml"
REPORT = ROOT / "build" / "signoff" / "osmira" / "report.json"
KIT_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"

# nearest kit cells, as counts
NEAREST = {
    "osm_pufsw_2": {"sg13g2_mux2_1": 2},
    "osm_arb_2": {"sg13g2_dlhq_1": 1},
    "osm_wlatch_1": {"sg13g2_dlhq_1": 1},
    "osm_tdly_1": {"sg13g2_dlygate4sd3_1": 1},
    "osm_tflag_1": {"sg13g2_dfrbpq_1": 1},
    "osm_xor3sr_1": {"sg13g2_xor2_1": 2, "sg13g2_inv_1": 1},
    "osm_ro_1": {"sg13g2_nand2_1": 1, "sg13g2_inv_1": 4},
    "osm_rsmp_1": {"sg13g2_dfrbpq_1": 1},
    "osm_dcap_1": {"sg13g2_decap_4": 1},
    "osm_pufsw_1": {"sg13g2_mux2_1": 2},
    "osm_puf8": {"sg13g2_mux2_1": 16, "sg13g2_dlhq_1": 1},
}

SIZE = re.compile(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", re.M)


class AreaError(Exception):
    pass


def lef_sizes(text, where):
    """{macro: (width, height)} of every MACRO in a LEF text."""
    sizes = {}
    for block in re.finditer(r"^MACRO\s+(\S+)(.*?)^END\s+\1\s*$", text, re.M | re.S):
        found = SIZE.findall(block.group(2))
        if len(found) != 1:
            raise AreaError(f"{where}: MACRO {block.group(1)} has {len(found)} SIZE lines")
        try:
            width, height = (float(value) for value in found[0])
        except ValueError:
            raise AreaError(f"{where}: MACRO {block.group(1)} has a garbled SIZE {found[0]}") from None
        if width <= 0 or height <= 0:
            raise AreaError(f"{where}: MACRO {block.group(1)} has SIZE {width} BY {height}")
        sizes[block.group(1)] = (width, height)
    return sizes


def cell_area(cell, lef_dir):
    path = Path(lef_dir) / f"{cell}.lef"
    try:
        text = path.read_text()
    except OSError as err:
        raise AreaError(f"no LEF for {cell}: {err}") from None
    sizes = lef_sizes(text, path)
    if cell not in sizes:
        raise AreaError(f"{path} has no MACRO {cell}")
    width, height = sizes[cell]
    return round(width * height, 6)


def kit_area(cell, kit_lef=None):
    path = Path(kit_lef) if kit_lef else kit_root() / KIT_LEF
    sizes = lef_sizes(path.read_text(), path)
    total = 0.0
    for name, count in NEAREST[cell].items():
        if name not in sizes:
            raise AreaError(f"the kit LEF has no {name}")
        width, height = sizes[name]
        total += count * width * height
    return round(total, 6)


def area_rows(limits=LIMITS):
    """{cell: {"max": bound, "stretch": bound}} from the specification's area rows."""
    try:
        table = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as err:
        raise AreaError(f"cannot read {limits}: {err}") from None
    rows = {}
    for row in table.get("spec", []):
        match = re.fullmatch(r"(\w+)\.area_um2", row.get("figure", ""))
        if not match or "max" not in row:
            continue
        kind = "stretch" if row.get("stretch") else "max"
        rows.setdefault(match.group(1), {})[kind] = row["max"]
    if not rows:
        raise AreaError(f"{limits} has no area rows")
    return rows


def signoff_figures(report):
    path = Path(report)
    if not path.exists():
        return None, None
    try:
        data = json.loads(path.read_text())
        figures = data["figures"]
    except (ValueError, KeyError) as err:
        raise AreaError(f"garbled signoff report {path}: {err}") from None
    stamp = time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime(path.stat().st_mtime))
    run = f"signoff {data.get('version', '?')} run of {stamp}, verdict {data.get('verdict', '?')}"
    return figures, run


def table(cells, lef_dir, limits=LIMITS, report=REPORT, kit_lef=None):
    """Rows of the area table and the list of binding misses."""
    rows = area_rows(limits)
    figures, run = signoff_figures(report)
    lines, misses = [], []
    for cell in cells:
        if cell not in rows or "max" not in rows[cell]:
            raise AreaError(f"no binding area row for {cell}")
        area = cell_area(cell, lef_dir)
        kit = kit_area(cell, kit_lef)
        bound = rows[cell]["max"]
        stretch = rows[cell].get("stretch")
        verdict = "within" if area <= bound else "OVER"
        if area > bound:
            misses.append(f"{cell}: {area} um2 over its budget of {bound} um2")
        kit_cells = " + ".join(f"{n} x {name}" if n > 1 else name for name, n in NEAREST[cell].items())
        signed = figures.get(f"{cell}.area_um2") if figures else None
        lines.append(
            f"{cell}: {area:.3f} um2 (LEF size), {kit_cells} {kit:.3f} um2, ratio {area / kit:.3f}, "
            f"budget {bound} {verdict}"
            + (f", stretch {stretch} {'met' if area <= stretch else 'missed'}" if stretch else "")
            + (f", signoff figure {signed} um2" if signed is not None else ", no signoff figure yet")
        )
    lines.append(f"run: {run}" if run else "run: no signoff report yet")
    return lines, misses


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m osmira.area")
    parser.add_argument("--lef", default=str(ROOT / "lef"))
    parser.add_argument("--report", default=str(REPORT))
    args = parser.parse_args(argv)
    try:
        lines, misses = table(CELLS, args.lef, report=args.report)
    except (AreaError, RuleError) as err:
        print(f"osmira.area: {err}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    for miss in misses:
        print(f"osmira.area: {miss}", file=sys.stderr)
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
