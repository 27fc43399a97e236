import argparse
import dataclasses
import os
import shutil
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import ROOT, spice
from ..area import AreaError, cell_area
from ..files import write_all
from . import CELLS, CORNERS, SETTLED, runs
from .constraints import SearchError, constraint_table
from .decks import case_deck, leakage_deck, points
from .liberty import LibraryError, check, fragment, library, merge
from .measure import MeasureError
from .tables import collect, measure_point

CONFIG = "signoff/osmira.toml"
COMMITTED_LIB = "lib"
BUILT_LIB = "build/lib"


class CharError(Exception):
    pass


def extract(cell, folder):
    """Extract the cell into a folder of this run and return the netlist's path and port order.

    signoff's own defaults, build/extracted and build/signoff/osmira, are
    shared with the benches and with a signoff run that may be going on.
    """
    if shutil.which("signoff") is None:
        raise CharError("signoff is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{cell}.spice"
    netlist.unlink(missing_ok=True)
    result = subprocess.run(["signoff", "extract", CONFIG, cell, "--out", str(folder / "log"), "--to", str(folder)],
                            cwd=ROOT, capture_output=True, text=True)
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


def netlist_ports(netlist, cell):
    """Port order of a netlist given in place of the extraction."""
    try:
        text = netlist.read_text()
    except OSError as err:
        raise CharError(f"cannot read {netlist}: {err}") from None
    try:
        ports, body = spice.subckt_body(text, cell)
    except spice.SpiceError as err:
        raise CharError(f"{netlist}: {err}") from None
    # the kit's MOS models are subcircuits, which an M line cannot reach
    devices = [words[0] for words in body if words[0][0] in "Mm"]
    if devices:
        raise CharError(f"{netlist}: {devices[0]} is an M device; write the transistors as X instances")
    return ports


def write_decks(spec, port_order, netlist, corners, folder):
    """Write every deck and the manifest; return [(corner, case or None, deck path)].

    Constraint searches write their decks as they go, so the manifest lists
    only the grid and leakage decks. The cell's Liberty fragments stay until
    a run that succeeds replaces them.
    """
    text = netlist.read_text()
    folder.mkdir(parents=True, exist_ok=True)
    for path in folder.iterdir():
        if path == netlist.parent:
            continue
        if path.is_dir():
            shutil.rmtree(path)
        elif path.suffix != ".lib":
            path.unlink()
    (folder / netlist.name).write_text(text)
    shutil.copy(spice.spiceinit(), folder / ".spiceinit")
    jobs = []
    for corner in corners:
        for case in runs(spec):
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


def leakage_figures(spec, corner, log, name):
    """{state: watts} from a leakage run, each state's stored outputs held to their rails."""
    names = [f"leak{k}" for k in range(len(spec.states))]
    names += [f"{pin.lower()}{k}" for k, state in enumerate(spec.states) for pin in spec.outputs if pin in state]
    try:
        figures = spice.figures(log, names, name)
    except spice.SpiceError as err:
        raise CharError(str(err)) from None
    leakage = {}
    for k, state in enumerate(spec.states):
        if figures[f"leak{k}"] <= 0:
            raise CharError(f"{name}: leakage of state {k} is {figures[f'leak{k}']}")
        for pin in spec.outputs:
            if pin in state and abs(figures[f"{pin.lower()}{k}"] - state[pin] * corner.vdd) > SETTLED * corner.vdd:
                raise CharError(f"{name}: state {k} should hold {pin} at {state[pin] * corner.vdd:g} V, "
                                f"not {figures[f'{pin.lower()}{k}']:.4g} V")
        leakage[tuple(state.items())] = figures[f"leak{k}"]
    return leakage


def search_table(spec, port_order, constraint, corner, netlist_name, folder):
    values, log = constraint_table(spec, port_order, constraint, corner, netlist_name, folder, run_deck)
    (folder / f"{constraint.kind}.{corner.name}.log").write_text("\n".join(log) + "\n")
    return values


def characterise(spec, port_order, jobs, workers, netlist_name):
    """{corner name: (tables, leakage)} after running every deck and constraint search."""
    corners = list({job[0].name: job[0] for job in jobs}.values())
    folder = jobs[0][2].parent
    with ThreadPoolExecutor(workers) as pool:
        searches = {(constraint, corner.name): pool.submit(search_table, spec, port_order, constraint, corner,
                                                           netlist_name, folder)
                    for corner in corners for constraint in spec.constraints}
        try:
            logs = list(pool.map(lambda job: run_deck(job[2]), jobs))
            found = {key: future.result() for key, future in searches.items()}
        except Exception:
            pool.shutdown(cancel_futures=True)
            raise
    results = {}
    for corner in corners:
        measured, leakage = {}, {}
        for (job_corner, case, path), log in zip(jobs, logs):
            if job_corner is not corner:
                continue
            if case is None:
                leakage = leakage_figures(spec, corner, log, path.name)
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
        tables = collect(spec, corner, measured)
        tables["constraint"] = {constraint: found[constraint, corner.name] for constraint in spec.constraints}
        results[corner.name] = (tables, leakage)
    return results


# LIBRARIES

def read_library(path, corner):
    """The checked text of a corner's library, or None where there is no file."""
    try:
        text = path.read_text()
    except FileNotFoundError:
        return None
    except (OSError, UnicodeDecodeError) as err:
        raise CharError(f"cannot read {path}: {err}") from None
    try:
        check(text, corner, str(path))
    except LibraryError as err:
        raise CharError(str(err)) from None
    return text


def writable(folder):
    try:
        folder.mkdir(parents=True, exist_ok=True)
        with tempfile.TemporaryFile(dir=folder):
            pass
    except OSError as err:
        raise CharError(f"cannot write into {folder}: {err}") from None


def write_libraries(folder, cell, pieces):
    """Merge each corner's piece into its library in folder; return the paths written.

    Every library is read, merged and staged beside its file before the
    first one is replaced, so a library that fails leaves the others of the
    run as they were.
    """
    writable(folder)
    texts = {}
    for corner, piece in pieces:
        path = folder / f"{corner.library}.lib"
        text = read_library(path, corner)
        try:
            texts[path] = library(corner, [piece]) if text is None else merge(text, corner, cell, piece, str(path))
        except LibraryError as err:
            raise CharError(str(err)) from None

    try:
        write_all(folder, {path.name: text for path, text in texts.items()})
    except OSError as err:
        raise CharError(f"cannot write the libraries in {folder}: {err}") from None
    return list(texts)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m osmira.char")
    parser.add_argument("cell", choices=sorted(CELLS))
    parser.add_argument("--corner", default="typ,slow", help="comma-separated, of " + ", ".join(CORNERS))
    parser.add_argument("--out", default="build/char")
    parser.add_argument("--lib", default=BUILT_LIB, help="folder of the Liberty files that the cell is merged into")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--netlist", help="a .subckt of the cell to characterise in place of the extracted layout")
    args = parser.parse_args(argv)
    names = args.corner.split(",")
    unknown = [name for name in names if name not in CORNERS]
    if unknown or len(set(names)) != len(names):
        parser.error(f"--corner takes each of {', '.join(CORNERS)} once, not {args.corner}")
    root = ROOT
    out = root / args.lib
    # The committed Liberty is signed off against the extraction, and make views
    # copies build/lib into it, so a study's netlist stays out of both.
    if args.netlist and out.resolve() in ((root / COMMITTED_LIB).resolve(), (root / BUILT_LIB).resolve()):
        parser.error(f"--netlist writes no Liberty into {COMMITTED_LIB}/ or {BUILT_LIB}/; give --lib another folder")
    command = f"python -m osmira.char {args.cell} --corner {args.corner}"
    if args.netlist:
        command += f" --netlist {args.netlist}"
    corners = [CORNERS[name] for name in names]
    folder = root / args.out / args.cell
    started = time.monotonic()
    try:
        # a library that cannot take the cell stops the run before any simulation
        writable(out)
        for corner in corners:
            read_library(out / f"{corner.library}.lib", corner)

        spec = CELLS[args.cell]
        if args.netlist:
            netlist = Path(args.netlist)
            port_order = netlist_ports(netlist, args.cell)
        else:
            netlist, port_order = extract(args.cell, folder / "extraction")
        missing = [pin for pin in (*spec.inputs, *spec.outputs, "VDD", "VSS") if pin not in port_order]
        if missing:
            raise CharError(f"{netlist} lacks ports {', '.join(missing)}")
        try:
            area = cell_area(args.cell, root / "lef")
        except AreaError:
            # a study may run before the LEF is committed, and takes the one just built
            if not args.netlist:
                raise
            area = cell_area(args.cell, root / "build" / "lef")
        spec = dataclasses.replace(spec, area=area)
        jobs = write_decks(spec, port_order, netlist, corners, folder)
        results = characterise(spec, port_order, jobs, args.jobs, netlist.name)

        pieces = []
        for corner in corners:
            tables, leakage = results[corner.name]
            pieces.append((corner, fragment(spec, tables, leakage, command)))
            (folder / f"{corner.name}.lib").write_text(pieces[-1][1])
        written = write_libraries(out, args.cell, pieces)
    except (CharError, MeasureError, SearchError, AreaError, spice.SpiceError) as err:
        print(f"osmira.char: {err}", file=sys.stderr)
        print("osmira.char: no Liberty written", file=sys.stderr)
        return 1
    for path in written:
        print(f"wrote {path}")
    for name in names:
        for pin, (share, where) in sorted(results[name][0]["dip"].items()):
            print(f"{name}: {pin} moves by at most {share:.1%} of the supply while it should stand ({where})")
    print(f"{args.cell}: {len(jobs)} decks and {len(spec.constraints) * len(names)} constraint tables, "
          f"{time.monotonic() - started:.1f} s on {args.jobs} workers")
    return 0


if __name__ == "__main__":
    sys.exit(main())
