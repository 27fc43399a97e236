"""How far osm_pufsw_2's outputs dip when C and C_N change while A and B are high.

python3 benches/challenge_hazard.py [--corner typ,slow]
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
from osmira.char import CELLS, CORNERS, challenge_hazard_case, decks  # noqa: E402
from osmira.char.__main__ import CharError, ports, run_deck  # noqa: E402
from osmira.char.measure import MeasureError, read_wrdata, value_at  # noqa: E402
from osmira.char.tables import probe_names  # noqa: E402

NETLIST = ROOT / "build" / "extracted" / "osm_pufsw_2.spice"
WORKERS = 2


def deepest(waves, pin, vdd, start, stop):
    """Largest fall below VDD of an output that should stand high, as a share of the supply."""
    if value_at(waves.time, waves[pin], start) < 0.98 * vdd:
        raise MeasureError(f"{pin} does not start high")
    return max(vdd - v for t, v in zip(waves.time, waves[pin]) if start <= t <= stop) / vdd


def run(spec, port_order, case, corner, folder):
    """[(slew ns, load pF, output, share)] over the characterisation grid."""
    path = folder / f"{case.name}.{corner.name}.sp"
    path.write_text(decks.case_deck(spec, port_order, case, corner, NETLIST.name))
    run_deck(path)
    rows = []
    for index, slew, load, start, window in decks.points(corner):
        text = (folder / f"{case.name}.{corner.name}.p{index}.txt").read_text()
        waves = read_wrdata(text, probe_names(spec, case), f"{case.name} {corner.name} point {index}")
        begin, end = start * 1e-9, (start + 2 * window) * 1e-9
        for pin in spec.outputs:
            rows.append((slew, load, pin, deepest(waves, f"v({pin.lower()})", corner.vdd, begin, end)))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/challenge_hazard.py")
    parser.add_argument("--corner", default="typ,slow")
    args = parser.parse_args(argv)
    spec, case = CELLS["osm_pufsw_2"], challenge_hazard_case()
    try:
        port_order = ports(NETLIST, spec.name)
    except CharError as err:
        print(f"challenge_hazard: {err}; run signoff extract signoff/osmira.toml osm_pufsw_2", file=sys.stderr)
        return 2
    corners = [CORNERS[name] for name in args.corner.split(",")]
    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(scratch)
        shutil.copy(NETLIST, folder / NETLIST.name)
        shutil.copy(spice.spiceinit(), folder / ".spiceinit")
        with ThreadPoolExecutor(WORKERS) as pool:
            results = list(pool.map(lambda corner: run(spec, port_order, case, corner, folder), corners))
    print("corner  slew ns  load fF  Y_A dip  Y_B dip")
    for corner, rows in zip(corners, results):
        by_point = {}
        for slew, load, pin, share in rows:
            by_point.setdefault((slew, load), {})[pin] = share
        for (slew, load), shares in by_point.items():
            print(f"{corner.name:6}  {slew:7.4f}  {load * 1e3:7.1f}  {shares['Y_A']:7.1%}  {shares['Y_B']:7.1%}")
        worst = max(rows, key=lambda row: row[3])
        print(f"{corner.name}_worst_dip = {worst[3]:.4f} ({worst[2]}, slew {worst[0]} ns, load {worst[1] * 1e3:g} fF)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
