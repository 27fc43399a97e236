"""Arrival difference at osm_puf8's arbiter (benches/puf_chain.sp) by hand, and the routed demo chain beside it.

python3 benches/puf_chain.py [--corner typ,slow] [--netlist build/extracted/osm_puf8.spice ...] [--report PATH]
python3 benches/puf_chain.py --post      (signoff's post of bench puf_chain)
"""
import argparse
import importlib.util
import math
import os
import shlex
import subprocess
import sys
import tempfile
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from osmira import spice  # noqa: E402
from osmira.char import CORNERS  # noqa: E402

DECK = ROOT / "benches" / "puf_chain.sp"
NETLIST = ROOT / "build" / "extracted" / "osm_puf8.spice"
KIT_NETLIST = Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
WORKERS = 2

CHALLENGES = ("straight", "crossed", "alternating")
ARRIVALS = tuple(f"arrival_{rail}_{challenge}_ps" for challenge in CHALLENGES for rail in "ab")
SKEWS = tuple(f"{challenge}_skew_ps" for challenge in CHALLENGES)
WORST = "worst_skew_ps"
NAMES = ARRIVALS + SKEWS + (WORST,)

# the routed demo chain's challenges (c0 to c3) that match the slice's three
ROUTED = {"0000": "straight", "1111": "crossed", "0101": "alternating"}
ROUTED_CELLS = ("osm_pufsw_2", "osm_arb_2")
ROUTED_NAMES = tuple(f"routed_{challenge}_skew_ps" for challenge in CHALLENGES) + ("routed_worst_skew_ps",)

# ngspice echoes six significant digits by default
DIGITS = 6


class BenchError(Exception):
    pass


class NoBlock(BenchError):
    """The routed demo block has not been built."""


# DECK
def header(corner, paths, kit_root):
    lines = [spice.CORNER_LIB.format(process=corner.process)]
    lines += [f".include {Path(path).resolve()}" for path in paths]
    lines += [f".include {Path(kit_root) / KIT_NETLIST}", f".temp {corner.temp}", f".param vdd={corner.vdd}"]
    return lines


def deck(corner, paths, kit_root, extra="", text=None):
    """The deck (puf_chain.sp unless text is given) with the header that signoff adds, and extra before .control."""
    text = DECK.read_text() if text is None else text
    title, body = text.split("\n", 1)
    if body.count("\n.control\n") != 1:
        raise BenchError(f"{title}: expected one .control block")
    body = body.replace("\n.control\n", f"\n{extra}\n.control\n")
    return "\n".join([title, *header(corner, paths, kit_root), body])


# FIGURES
def read(text, label):
    """Every figure of one run of the deck; arrivals must be positive and the worst the largest difference."""
    try:
        figures = spice.figures(text, NAMES, label)
    except spice.SpiceError as err:
        raise BenchError(str(err)) from None
    for name in ARRIVALS:
        if figures[name] <= 0:
            raise BenchError(f"{label}: {name} = {figures[name]} is not a delay")
    for challenge in CHALLENGES:
        arrival_a, arrival_b = figures[f"arrival_a_{challenge}_ps"], figures[f"arrival_b_{challenge}_ps"]
        printed = figures[f"{challenge}_skew_ps"]
        if abs(arrival_a - arrival_b - printed) > unit(max(arrival_a, arrival_b)) + unit(printed):
            raise BenchError(f"{label}: {challenge}_skew_ps = {printed} but the arrivals differ by "
                             f"{arrival_a - arrival_b:.6g}")
    name, value = worst(figures)
    if abs(figures[WORST] - abs(value)) > unit(value):
        raise BenchError(f"{label}: {WORST} = {figures[WORST]} but the largest difference is {name} = {value}")
    return figures


def unit(number):
    """One unit in the last printed digit of number."""
    if number == 0:
        return 0.0
    return 10.0 ** (math.floor(math.log10(abs(number))) - DIGITS + 1)


def worst(figures, names=SKEWS):
    """(name, signed value) of the difference with the largest magnitude."""
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"no {', '.join(missing)}")
    name = max(names, key=lambda key: abs(figures[key]))
    return name, figures[name]


def snapshot(paths, folder):
    """(copies in folder, sha256 of each) of the netlists, each read once."""
    copies = [Path(folder) / f"netlist{index}.spice" for index in range(len(paths))]
    try:
        digests = [spice.snapshot(path, copy) for path, copy in zip(paths, copies)]
    except OSError as err:
        raise BenchError(f"no netlist {err.filename}; run signoff extract signoff/osmira.toml osm_puf8") from None
    return copies, digests


def run(corner, paths, kit_root, extra="", folder=None):
    for path in paths:
        if not Path(path).is_file():
            raise BenchError(f"no netlist {path}; run signoff extract signoff/osmira.toml osm_puf8")
    try:
        text = spice.run(deck(corner, paths, kit_root, extra), f"puf_chain_{corner.name}", folder)
    except spice.SpiceError as err:
        raise BenchError(str(err)) from None
    return read(text, f"puf_chain {corner.name}")


# ROUTED CHAIN
def routed_race():
    specification = importlib.util.spec_from_file_location("routed_race", ROOT / "benches" / "routed_race.py")
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


def routed_figures(rows, corner):
    """{routed_CHALLENGE_skew_ps: t_a - t_b in ps} and the worst, from routed_race's rows of one corner."""
    found = {}
    for row in rows:
        if row["corner"] != corner or row["challenge"] not in ROUTED:
            continue
        name = f"routed_{ROUTED[row['challenge']]}_skew_ps"
        if name in found:
            raise BenchError(f"{corner}: challenge {row['challenge']} twice in the routed rows")
        if not math.isfinite(row["routed"]):
            raise BenchError(f"{corner}: routed difference of {row['challenge']} is not finite")
        found[name] = row["routed"]
    missing = [name for name in ROUTED_NAMES[:-1] if name not in found]
    if missing:
        raise BenchError(f"{corner}: no {', '.join(missing)} in the routed rows")
    found[ROUTED_NAMES[-1]] = abs(worst(found, ROUTED_NAMES[:-1])[1])
    return found


def extract(folder):
    """(stage, arbiter) netlists extracted by signoff into folder, with its log in folder/log."""
    folder = Path(folder)
    command = ["signoff", "extract", "signoff/osmira.toml", *ROUTED_CELLS, "--to", str(folder),
               "--out", str(folder / "log"), "-j", "1"]
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as err:
        raise BenchError(f"signoff extract: {err.strerror}") from None
    if result.returncode != 0:
        said = " ".join((result.stdout + result.stderr).split())
        raise BenchError(f"signoff extract exited {result.returncode}: {said[-400:]}")
    return tuple(folder / f"{cell}.spice" for cell in ROUTED_CELLS)


def routed(corner, spef=None, netlist=None, kit_root=None, arbiter=None, extract_to=None):
    """The routed demo chain's differences at one corner, from benches/routed_race.py on the block's SPEF.

    With extract_to, the stage and the arbiter are extracted there first and
    simulated from there, in place of netlist and arbiter.
    """
    race = routed_race()
    spef = Path(spef or race.SPEF)
    if not spef.is_file():
        raise NoBlock(f"no {spef}; make block builds it")
    kit_root = kit_root or os.environ.get("PDK_ROOT")
    if not kit_root:
        raise BenchError("PDK_ROOT is not set")
    if extract_to:
        began = clock.monotonic()
        netlist, arbiter = extract(extract_to)
        print(f"puf_chain: {' and '.join(ROUTED_CELLS)} extracted into {extract_to} in "
              f"{clock.monotonic() - began:.1f} s")
    try:
        rows, _ = race.measure(spef, [corner], netlist or race.NETLIST, kit_root, tuple(ROUTED),
                               arbiter or race.ARBITER_NETLIST)
    except (race.BenchError, spice.SpiceError) as err:
        raise BenchError(f"routed race: {err}") from None
    return routed_figures(rows, corner.name)


# SIGNOFF POST
def post(environment):
    """Check the deck's figures in run.log, then print the routed chain's at the same corner.

    The routed chain is shown, not judged, so a routed run that cannot be
    made (no block, or a block rebuilt under it) gives a note in place of its
    figures and leaves the slice's figures standing. It is simulated without
    mismatch, so a mismatch sample gives a note too. Its stage and arbiter are
    extracted into the run's own folder, because build/extracted is rewritten
    by any signoff extract that runs meanwhile.
    """
    folder, name = environment.get("SIGNOFF_DIR"), environment.get("SIGNOFF_CORNER")
    if not folder or not name:
        raise BenchError("SIGNOFF_DIR and SIGNOFF_CORNER must be set; this mode runs as signoff's post")
    if name not in CORNERS:
        raise BenchError(f"no corner {name} in osmira.char")
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise BenchError(f"no {log}")
    figures = read(log.read_text(errors="replace"), f"puf_chain {name}")
    largest, value = worst(figures)
    print(f"puf_chain post: {WORST} {figures[WORST]:.4f} ps is {largest} ({value:+.4f} ps)")
    if environment.get("SIGNOFF_SEED"):
        print(f"puf_chain post: sample {environment['SIGNOFF_SEED']} has mismatch, so the routed chain is not run")
        return
    try:
        found = routed(CORNERS[name], extract_to=Path(folder) / "routed")
    except BenchError as err:
        print(f"puf_chain post: the routed chain is not shown: {err}")
        return
    for key, number in found.items():
        print(f"{key} = {number:.4f}")


# RUN
def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="benches/puf_chain.py")
    parser.add_argument("--corner", default="typ,slow")
    parser.add_argument("--netlist", action="append", help=f"default: {NETLIST.relative_to(ROOT)}")
    parser.add_argument("--post", action="store_true", help="check run.log in $SIGNOFF_DIR, print the routed chain")
    parser.add_argument("--report", help="also write the table here, for the datasheet")
    args = parser.parse_args(argv)
    try:
        if args.post:
            post(os.environ)
            return 0
        corners = [CORNERS[name] for name in args.corner.split(",") if name in CORNERS]
        if len(corners) != len(args.corner.split(",")):
            raise BenchError(f"corners are {', '.join(CORNERS)}, not {args.corner}")
        kit_root = os.environ.get("PDK_ROOT")
        if not kit_root:
            raise BenchError("PDK_ROOT is not set")
        paths = args.netlist or [NETLIST]
        # the corners simulate copies, so an extraction landing mid-run cannot mix two layouts
        with tempfile.TemporaryDirectory(prefix="puf_chain-") as folder:
            copies, digests = snapshot(paths, folder)
            with ThreadPoolExecutor(WORKERS) as pool:
                results = list(pool.map(lambda corner: run(corner, copies, kit_root), corners))
        try:
            chains = [routed(corner) for corner in corners]
        except NoBlock as err:
            print(f"puf_chain: {err}, so the routed chain is not run", file=sys.stderr)
            chains = []
    except BenchError as err:
        print(f"puf_chain: {err}", file=sys.stderr)
        return 2

    command = shlex.join(["python3", "benches/puf_chain.py", *argv])
    print("difference = rail A less rail B at the arbiter's inputs, so negative means A arrives first")
    print(f"{'figure (ps)':28}" + "".join(f"{corner.name:>12}" for corner in corners))
    for name in NAMES:
        print(f"{name.removesuffix('_ps'):28}" + "".join(f"{result[name]:12.4f}" for result in results))
    if chains:
        print("routed demo chain, four stages into the routed arbiter (benches/routed_race.py)")
        for name in ROUTED_NAMES:
            print(f"{name.removesuffix('_ps'):28}" + "".join(f"{chain[name]:12.4f}" for chain in chains))
    print(f"netlists: {' '.join(str(path) for path in paths)}")
    print(f"command: {command}")
    if args.report:
        if not chains:
            print("puf_chain: no report without the routed chain", file=sys.stderr)
            return 2
        Path(args.report).write_text(report(corners, results, chains, paths, digests, command))
        print(f"wrote {args.report}")
    return 0


def report(corners, results, chains, paths, digests, command):
    """The table of main() as a file, each figure under its full name."""
    lines = ["# generated by python3 benches/puf_chain.py, do not edit", f"# command: {command}"]
    for path, digest in zip(paths, digests):
        lines.append(f"# netlist {routed_race().shown(path)} (sha256 {digest[:16]})")
    lines += [
        "# arrivals from the launch clock's 50% point to each rail's 50% rise at the arbiter's inputs, in ps",
        "# difference = rail A less rail B, so negative means A arrives first",
        "# routed: the demo block's four routed stages into its routed arbiter, from benches/routed_race.py",
        f"{'figure':32}" + "".join(f"{corner.name:>12}" for corner in corners),
    ]
    for name in NAMES:
        lines.append(f"{name:32}" + "".join(f"{result[name]:12.4f}" for result in results))
    for name in ROUTED_NAMES:
        lines.append(f"{name:32}" + "".join(f"{chain[name]:12.4f}" for chain in chains))
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    sys.exit(main())
