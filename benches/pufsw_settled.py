"""osm_pufsw_2's C and C_N arcs timed from the settled state, against the committed Liberty.

python3 benches/pufsw_settled.py [--corner typ,slow] [--report FILE]

In the states A&!B and !A&B one series node of each rail's idle branch
floats while C stands at one level, and leaks to the level that the
operating point gives. Each run here starts from that operating point, so
every edge of C and C_N is timed after C has stood long enough to settle.
The figure, miss, is the largest |table - cell| / max(5% of the cell,
2 ps) over every delay and transition table of the C and C_N arcs and
every grid point: above 1 the table is off by more than the library's
bound.

As signoff's bench pufsw_settled it runs the corner $SIGNOFF_CORNER on
$SIGNOFF_NETLIST after $SIGNOFF_HEADER, in $SIGNOFF_DIR.
"""
import argparse
import os
import shlex
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from osmira import libread, spice  # noqa: E402
from osmira.char import CORNERS, DELAY_LEVEL, LOADS_PF, SLEWS_NS  # noqa: E402
from osmira.char.decks import ramp_ns, window_ns  # noqa: E402
from osmira.char.measure import MeasureError, crossing, edge, read_wrdata  # noqa: E402

CELL = "osm_pufsw_2"
NETLIST = ROOT / "build" / "extracted" / f"{CELL}.spice"
LIB = ROOT / "lib"

# the library's bound
SHARE, FLOOR = 0.05, 2e-12

# the two states in which C moves an output
STATES = ({"A": 0, "B": 1}, {"A": 1, "B": 0})
RELATED = ("C", "C_N")
OUTPUTS = ("Y_A", "Y_B")

# as in the characterisation decks
START_NS = 0.05
FINE_STEP_PS = 1.0
STEPS_A_WINDOW = 1000


class BenchError(Exception):
    pass


def when(state):
    return "&".join(("" if state[pin] else "!") + pin for pin in ("A", "B"))


def level(output, state, c):
    a, b, c_n = state["A"], state["B"], 1 - c
    if output == "Y_A":
        return int((a and c_n) or (b and c))
    return int((b and c_n) or (a and c))


# DECKS

def deck(port_order, corner, state, c_from, grid, netlist, header=None):
    """C starts at c_from from the operating point and moves once; one transient a grid point."""
    lines = [f"pufsw_settled {when(state)} C from {c_from} {corner.name}"]
    if header:
        lines.append(f".include {header}")
    else:
        lines += [f".lib cornerMOSlv.lib mos_{corner.process}", f".temp {corner.temp}"]
    lines += [
        f".include {netlist}",
        f".param vdd={corner.vdd} ramp=1n t0={START_NS}n cload=1f",
        "vvdd vdd 0 {vdd}",
        "vvss vss 0 0",
    ]
    ends = {1: "{vdd}", 0: "0"}
    for pin, start in (("C", c_from), ("C_N", 1 - c_from)):
        lines.append(f"v{pin.lower()} {pin.lower()} 0 pwl(0 {ends[start]} {{t0}} {ends[start]} "
                     f"{{t0+ramp}} {ends[1 - start]})")
    for pin in ("A", "B"):
        lines.append(f"v{pin.lower()} {pin.lower()} 0 {ends[state[pin]]}")
    nets = {"VDD": "vdd", "VSS": "vss"}
    lines.append(f"xdut {' '.join(nets.get(port.upper(), port.lower()) for port in port_order)} {CELL}")
    lines += [f"c{pin.lower()} {pin.lower()} 0 {{cload}}" for pin in OUTPUTS]
    probes = " ".join(f"v({pin.lower()})" for pin in (*RELATED, *OUTPUTS))
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option noinit"]
    for index, slew, load in grid:
        window = window_ns(corner, slew, load)
        step = max(FINE_STEP_PS * 1e-3, 2 * window / STEPS_A_WINDOW)
        lines += [
            f"alterparam ramp={ramp_ns(slew):.6g}n",
            f"alterparam cload={load * 1e3:.6g}f",
            "reset",
            f"tran {FINE_STEP_PS}p {START_NS + window + step:.6g}n 0 {step:.6g}n",
            f"wrdata p{index}.txt {probes}",
        ]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def grid_points():
    return [(i * len(LOADS_PF) + j, slew, load) for i, slew in enumerate(SLEWS_NS) for j, load in enumerate(LOADS_PF)]


def measure(text, corner, state, c_from, slew, load, label):
    """{(output, related, rising): (delay s, transition s)} of one point."""
    names = [f"v({pin.lower()})" for pin in (*RELATED, *OUTPUTS)]
    waves = read_wrdata(text, names, label)
    start, stop = START_NS * 1e-9, (START_NS + window_ns(corner, slew, load)) * 1e-9
    found = {}
    for related in RELATED:
        related_rises = (related == "C") != bool(c_from)
        reference = crossing(waves.time, waves[f"v({related.lower()})"], DELAY_LEVEL * corner.vdd,
                             related_rises, start, stop)
        if reference is None:
            raise MeasureError(f"{label}: {related} does not cross {DELAY_LEVEL:.0%}")
        for output in OUTPUTS:
            before, after = level(output, state, c_from), level(output, state, 1 - c_from)
            if before == after:
                raise BenchError(f"{label}: {output} does not move in state {when(state)}")
            found[output, related, after] = edge(waves, f"v({output.lower()})", corner.vdd, bool(after),
                                                 start, stop, reference, label)
    return found


def simulate(port_order, corner, state, c_from, folder, netlist, header=None, grid=None):
    """[(slew ns, load pF, {(output, related, rising): (delay, transition)})] of one deck."""
    grid = grid or grid_points()
    name = f"{'a' if state['A'] else 'na'}_{'b' if state['B'] else 'nb'}_c{c_from}_{corner.name}"
    run_folder = Path(folder) / name
    run_folder.mkdir(parents=True, exist_ok=True)
    try:
        spice.run(deck(port_order, corner, state, c_from, grid, netlist, header), name, run_folder)
    except spice.SpiceError as err:
        raise BenchError(f"{err}; see {run_folder / (name + '.out')}") from None
    rows = []
    for index, slew, load in grid:
        label = f"{name} point {index}"
        try:
            text = (run_folder / f"p{index}.txt").read_text()
        except OSError:
            raise BenchError(f"{label}: no waveform") from None
        rows.append((slew, load, measure(text, corner, state, c_from, slew, load, label)))
    return rows


# LIBERTY

def tables(path, corner_name):
    """{(output, related, when, rising): (delay table, transition table)} of the C and C_N arcs."""
    try:
        cell = libread.cell(path, CELL)
    except libread.LibertyError as err:
        raise BenchError(str(err)) from None
    found = {}
    for output in OUTPUTS:
        try:
            pin = cell.one("pin", output)
        except libread.LibertyError as err:
            raise BenchError(f"{path}: {err}") from None
        for timing in pin.all("timing"):
            related, condition = timing.attributes.get("related_pin"), timing.attributes.get("when", "")
            if related not in RELATED:
                continue
            for rising, delay, transition in ((1, "cell_rise", "rise_transition"), (0, "cell_fall", "fall_transition")):
                groups = {group.kind: group for group in timing.groups}
                if delay not in groups and transition not in groups:
                    continue
                if delay not in groups or transition not in groups:
                    raise BenchError(f"{path}: {output} from {related} when {condition!r} has one of {delay}, "
                                     f"{transition} only")
                key = (output, related, condition, rising)
                if key in found:
                    raise BenchError(f"{path}: {output} from {related} when {condition!r} twice")
                try:
                    found[key] = (libread.table(groups[delay]), libread.table(groups[transition]))
                except libread.LibertyError as err:
                    raise BenchError(f"{path}: {output} from {related}: {err}") from None
    wanted = [(output, related, when(state), rising) for state in STATES for output in OUTPUTS
              for related in RELATED for rising in (0, 1)]
    missing = [key for key in wanted if key not in found]
    if missing:
        output, related, condition, rising = missing[0]
        raise BenchError(f"{path} ({corner_name}): no {'rise' if rising else 'fall'} of {output} from {related} "
                         f"when {condition!r}")
    return found


# COMPARISON

def miss(table_s, cell_s):
    """|table - cell| over the bound, max(5% of the cell, 2 ps); above 1 is out."""
    return abs(table_s - cell_s) / max(SHARE * abs(cell_s), FLOOR)


def compare(library, results):
    """[(miss, row)] for every table entry, a row being
    (corner, when, output, related, rising, kind, slew, load, table s, cell s)."""
    found = []
    for corner_name, state, rows in results:
        condition = when(state)
        for slew, load, measured in rows:
            for (output, related, rising), pair in measured.items():
                delay_table, transition_table = library[corner_name][output, related, condition, rising]
                for kind, table, cell_s in (("delay", delay_table, pair[0]), ("transition", transition_table, pair[1])):
                    table_s = table.at(slew, load) * 1e-9
                    row = (corner_name, condition, output, related, rising, kind, slew, load, table_s, cell_s)
                    found.append((miss(table_s, cell_s), row))
    if not found:
        raise BenchError("nothing compared")
    return found


def worst(compared):
    """The entry with the largest miss; ties keep the first."""
    if not compared:
        raise BenchError("nothing compared")
    return max(compared, key=lambda entry: entry[0])


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def report(compared, command, digest, netlist, lib):
    lines = [
        "# generated by python3 benches/pufsw_settled.py, do not edit",
        f"# command: {command}",
        f"# {CELL} on {shown(netlist)} (sha256 {digest[:16]}) against {shown(lib)}/, each edge of C and C_N",
        "#   from the operating point with C at its first level; straight ramps, the same load on both outputs",
        "# miss: |table - cell| / max(5% of the cell, 2 ps); above 1 the table is out of the library's bound",
        "# each table's grid point with the largest miss",
        "corner  when  output  related  edge  kind        slew_ns  load_ff  table_ps  cell_ps  error_pct   miss",
    ]
    by_table = {}
    for entry in compared:
        by_table.setdefault(entry[1][:6], []).append(entry)
    for share, (corner, condition, output, related, rising, kind, slew, load, table_s, cell_s) in (
            worst(entries) for entries in by_table.values()):
        lines.append(f"{corner:6}  {condition:4}  {output:6}  {related:7}  {'rise' if rising else 'fall':4}  "
                     f"{kind:10}  {slew:7g}  {load * 1e3:7g}  {table_s * 1e12:8.2f}  {cell_s * 1e12:7.2f}  "
                     f"{100 * (table_s - cell_s) / cell_s:9.2f}  {share:5.2f}")
    lines += ["", "# worst of each corner"]
    for corner in dict.fromkeys(entry[1][0] for entry in compared):
        share, row = worst([entry for entry in compared if entry[1][0] == corner])
        _, condition, output, related, rising, kind, slew, load, table_s, cell_s = row
        lines.append(f"# {corner}: miss {share:.2f}, {kind} of {output} {'rise' if rising else 'fall'} from "
                     f"{related} when {condition}, {slew:g} ns, {load * 1e3:g} fF: table {table_s * 1e12:.2f} ps, "
                     f"cell {cell_s * 1e12:.2f} ps")
    return "\n".join(lines) + "\n"


# COMMAND LINE

def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="benches/pufsw_settled.py")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "typ,slow"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST", str(NETLIST)))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"),
                        help="SPICE lines in place of the kit section and temperature (default: $SIGNOFF_HEADER)")
    parser.add_argument("--lib", default=str(LIB), help="folder of the Liberty files")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"), help="folder for the decks (default: temporary)")
    parser.add_argument("--report", help="write the table here")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    args = parser.parse_args(argv)
    began = time.monotonic()
    try:
        names = args.corner.split(",")
        unknown = [name for name in names if name not in CORNERS]
        if unknown or len(set(names)) != len(names):
            raise BenchError(f"--corner takes each of {', '.join(CORNERS)} once, not {args.corner}")
        if args.header and len(names) != 1:
            raise BenchError("a header sets one corner's models and temperature; give one --corner")
        if args.header and not Path(args.header).is_file():
            raise BenchError(f"header {args.header} not found")
        corners = [CORNERS[name] for name in names]
        vdd = os.environ.get("SIGNOFF_VDD")
        if args.header and vdd is not None and abs(float(vdd) - corners[0].vdd) > 1e-9:
            raise BenchError(f"SIGNOFF_VDD {vdd} is not the {corners[0].name} corner's {corners[0].vdd} V")
        library = {corner.name: tables(Path(args.lib) / f"{corner.library}.lib", corner.name) for corner in corners}
        with tempfile.TemporaryDirectory() as scratch:
            folder = Path(args.out) if args.out else Path(scratch)
            folder.mkdir(parents=True, exist_ok=True)
            netlist = folder / "pufsw_settled.spice"
            try:
                digest = spice.snapshot(args.netlist, netlist)
            except OSError as err:
                raise BenchError(f"no netlist {args.netlist} ({err.strerror}); "
                                 f"run signoff extract signoff/osmira.toml {CELL}") from None
            try:
                port_order = spice.subckt(netlist.read_text(), CELL)[0]
            except spice.SpiceError as err:
                raise BenchError(f"{args.netlist}: {err}") from None
            header = Path(args.header).resolve() if args.header else None
            jobs = [(corner, state, c_from) for corner in corners for state in STATES for c_from in (1, 0)]
            with ThreadPoolExecutor(max(1, min(args.jobs, len(jobs)))) as pool:
                runs = list(pool.map(lambda job: (job[0].name, job[1], simulate(
                    port_order, job[0], job[1], job[2], folder, netlist.resolve(), header)), jobs))
        compared = compare(library, runs)
    except (BenchError, MeasureError, spice.SpiceError, ValueError) as err:
        print(f"pufsw_settled: {err}", file=sys.stderr)
        return 1
    text = report(compared, shlex.join(["python3", "benches/pufsw_settled.py", *argv]), digest, args.netlist, args.lib)
    if args.report:
        Path(args.report).parent.mkdir(parents=True, exist_ok=True)
        Path(args.report).write_text(text)
    print(text, end="")
    print(f"miss = {worst(compared)[0]:.4f}")
    print(f"{len(jobs)} decks, {time.monotonic() - began:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
