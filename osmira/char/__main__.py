import argparse
import dataclasses
import os
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import ROOT, spice
from ..area import AreaError, cell_area
from . import CELLS, CORNERS
from .decks import case_deck, leakage_deck, points
from .liberty import library
from .measure import MeasureError
from .tables import collect, measure_point

CONFIG = "signoff/osmira.toml"


class CharError(Exception):
    pass


def extract(cell, root):
    """Run signoff extract and return the netlist's path and port order."""
    if shutil.which("signoff") is None:
        raise CharError("signoff is not on PATH")
    result = subprocess.run(["signoff", "extract", CONFIG, cell], cwd=root, capture_output=True, text=True)
    netlist = root / "build" / "extracted" / f"{cell}.spice"
    if result.returncode != 0:
        raise CharError(f"signoff extract {cell} failed:\n{result.stdout}{result.stderr}")
    return netlist, ports(netlist, cell)


def ports(netlist, cell):
    if not netlist.is_file():
        raise CharError(f"no extracted netlist {netlist}")
    try:
        return spice.subckt(netlist.read_text(), cell)[0]
    except spice.SpiceError as err:
        raise CharError(f"{netlist}: {err}") from None


def write_decks(spec, port_order, netlist, corners, folder):
    """Write every deck and the manifest; return [(corner, case or None, deck path)]."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(netlist, folder / netlist.name)
    shutil.copy(spice.spiceinit(), folder / ".spiceinit")
    jobs = []
    for corner in corners:
        for case in spec.cases:
            path = folder / f"{case.name}.{corner.name}.sp"
            path.write_text(case_deck(spec, port_order, case, corner, netlist.name))
            jobs.append((corner, case, path))
        path = folder / f"leakage.{corner.name}.sp"
        path.write_text(leakage_deck(spec, port_order, corner, netlist.name))
        jobs.append((corner, None, path))
    (folder / "manifest.txt").write_text("".join(f"{path.name} {corner.name}\n" for corner, _, path in jobs))
    return jobs


def run_deck(path):
    """Run a written deck in its folder; its log goes beside it as NAME.out."""
    try:
        return spice.run(path.read_text(), path.stem, path.parent)
    except spice.SpiceError as err:
        raise CharError(f"{err}; see {path.with_suffix('.out')}") from None


def characterise(spec, port_order, jobs, workers):
    """{corner name: (tables, leakage)} after running every deck."""
    with ThreadPoolExecutor(workers) as pool:
        logs = list(pool.map(lambda job: run_deck(job[2]), jobs))
    results = {}
    for corner in {job[0].name: job[0] for job in jobs}.values():
        measured, leakage = {}, {}
        for (job_corner, case, path), log in zip(jobs, logs):
            if job_corner is not corner:
                continue
            if case is None:
                names = [f"leak{k}" for k in range(len(spec.states))]
                try:
                    figures = spice.figures(log, names, path.name)
                except spice.SpiceError as err:
                    raise CharError(str(err)) from None
                for k, state in enumerate(spec.states):
                    if figures[f"leak{k}"] <= 0:
                        raise CharError(f"{path.name}: leakage of state {k} is {figures[f'leak{k}']}")
                    leakage[tuple(state.items())] = figures[f"leak{k}"]
                continue
            rows = []
            for point in points(corner):
                data = path.parent / f"{case.name}.{corner.name}.p{point[0]}.txt"
                try:
                    text = data.read_text()
                except OSError:
                    raise CharError(f"{path.name}: no waveform for point {point[0]}") from None
                rows.append(measure_point(spec, case, corner, point, text))
            measured[case.name] = rows
        results[corner.name] = (collect(spec, corner, measured), leakage)
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m osmira.char")
    parser.add_argument("cell", choices=sorted(CELLS))
    parser.add_argument("--corner", default="typ,slow", help="comma-separated, of " + ", ".join(CORNERS))
    parser.add_argument("--out", default="build/char")
    parser.add_argument("--lib", default="lib", help="folder for the Liberty files")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    args = parser.parse_args(argv)
    names = args.corner.split(",")
    unknown = [name for name in names if name not in CORNERS]
    if unknown or len(set(names)) != len(names):
        parser.error(f"--corner takes each of {', '.join(CORNERS)} once, not {args.corner}")
    command = f"python -m osmira.char {args.cell} --corner {args.corner}"
    started = time.monotonic()
    try:
        spec = CELLS[args.cell]
        root = ROOT
        netlist, port_order = extract(args.cell, root)
        missing = [pin for pin in (*spec.inputs, *spec.outputs, "VDD", "VSS") if pin not in port_order]
        if missing:
            raise CharError(f"{netlist} lacks ports {', '.join(missing)}")
        area = cell_area(args.cell, root / "lef")
        spec = dataclasses.replace(spec, area=area)
        corners = [CORNERS[name] for name in names]
        folder = root / args.out / args.cell
        if folder.exists():
            shutil.rmtree(folder)
        jobs = write_decks(spec, port_order, netlist, corners, folder)
        results = characterise(spec, port_order, jobs, args.jobs)
    except (CharError, MeasureError, AreaError, spice.SpiceError) as err:
        print(f"osmira.char: {err}", file=sys.stderr)
        print("osmira.char: no Liberty written", file=sys.stderr)
        return 1
    out = root / args.lib
    out.mkdir(parents=True, exist_ok=True)
    for name in names:
        corner = CORNERS[name]
        tables, leakage = results[name]
        (out / f"{corner.library}.lib").write_text(library(corner, [(spec, tables, leakage)], command))
        print(f"wrote {out / (corner.library + '.lib')}")
        for pin, (share, where) in sorted(tables["dip"].items()):
            print(f"{name}: {pin} moves by at most {share:.1%} of the supply while it should stand ({where})")
    print(f"{args.cell}: {len(jobs)} decks, {time.monotonic() - started:.1f} s on {args.jobs} workers")
    return 0


if __name__ == "__main__":
    sys.exit(main())
