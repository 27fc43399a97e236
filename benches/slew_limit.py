"""Largest input slew at which every osm_pufsw_2 case gives one clean edge.

python3 benches/slew_limit.py [--corner typ,slow] [--slews 0.6408,0.8,1.0,1.263]
"""
import argparse
import shutil
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from osmira import spice  # noqa: E402
from osmira.char import CELLS, CORNERS, decks, tables  # noqa: E402
from osmira.char.__main__ import CharError, ports, run_deck  # noqa: E402
from osmira.char.measure import MeasureError  # noqa: E402

NETLIST = ROOT / "build" / "extracted" / "osm_pufsw_2.spice"
LIGHT, HEAVY = 0.001, 0.1
WORKERS = 2


def run_case(spec, port_order, case, corner, folder, slews):
    """[(slew, load, None or the reason the point is not clean)]."""
    grid = decks.points(corner, slews, (LIGHT, HEAVY))
    path = folder / f"{case.name}.{corner.name}.sp"
    path.write_text(decks.case_deck(spec, port_order, case, corner, NETLIST.name, grid))
    run_deck(path)
    found = []
    for point in grid:
        text = (folder / f"{case.name}.{corner.name}.p{point[0]}.txt").read_text()
        try:
            tables.measure_point(spec, case, corner, point, text)
            found.append((point[1], point[2], None))
        except MeasureError as err:
            found.append((point[1], point[2], str(err)))
    return found


def limit(rows):
    """Largest slew below the first slew with any failing point, or None if the first fails."""
    failing = sorted({slew for slew, _, reason in rows if reason})
    clean = sorted({slew for slew, _, reason in rows if not reason and (not failing or slew < failing[0])})
    return clean[-1] if clean else None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/slew_limit.py")
    parser.add_argument("--corner", default="typ,slow")
    parser.add_argument("--slews", default="0.6408,0.8,0.9,1.0,1.263")
    args = parser.parse_args(argv)
    slews = [float(value) for value in args.slews.split(",")]
    spec = CELLS["osm_pufsw_2"]
    try:
        port_order = ports(NETLIST, spec.name)
    except CharError as err:
        print(f"slew_limit: {err}; run signoff extract signoff/osmira.toml osm_pufsw_2", file=sys.stderr)
        return 2
    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(scratch)
        shutil.copy(NETLIST, folder / NETLIST.name)
        shutil.copy(spice.spiceinit(), folder / ".spiceinit")
        jobs = [(case, CORNERS[name]) for name in args.corner.split(",") for case in spec.cases]
        with ThreadPoolExecutor(WORKERS) as pool:
            results = list(pool.map(lambda job: run_case(spec, port_order, *job, folder, slews), jobs))
    rows = []
    for (case, corner), found in zip(jobs, results):
        for slew, load, reason in found:
            rows.append((slew, load, reason))
            if reason:
                print(f"{corner.name} {case.name} slew {slew} ns load {load * 1e3:g} fF: {reason}")
    print(f"clean_slew_limit_ns = {limit(rows)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
