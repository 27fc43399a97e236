#!/usr/bin/env python3
import argparse
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from osmira import sizing, spice  # noqa: E402

FIGURE = "worst_node_fraction"
PROCESSES = 2                     # ngspice runs at once, at most
SUPPLIES = {"VDD": "vdd", "VSS": "vss"}

# TRANSIENT
# The held input rises once from a precharged start, and the node is read at
# the end. A run fails unless the node stays within SETTLE_VOLTS over the last
# WINDOW_NS, because a held level near the drive's trip point can oscillate
# through the feedback and precharge, and an operating point would hide that.
LAUNCH_NS = 0.2
EDGE_NS = 0.05
READ_NS = 3.0
WINDOW_NS = 1.0
STEP_NS = 0.01
SETTLE_VOLTS = 1e-3


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Hold:
    node: str                     # precharge node that the tree pulls down
    rises: str                    # input stepped high and held
    high: tuple = ()              # inputs high from the start, every other input low

    @property
    def state(self):
        return " & ".join((self.rises, *self.high))


@dataclass(frozen=True)
class Cell:
    name: str
    inputs: tuple
    holds: tuple
    sensor: bool = False          # also held at sizing.SENSOR_VDD


# SRCMOS CELLS
# One row for each cell, with every product term of every tree. The sensor cells
# (osm_tdly_1, osm_tflag_1) join with sensor=True once they are drawn.
CELLS = {cell.name: cell for cell in (
    Cell("osm_pufsw_2", ("A", "B", "C", "C_N"), (
        Hold("n_a", "A", ("C_N",)),
        Hold("n_b", "B", ("C_N",)),
        Hold("n_b", "A", ("C",)),
        Hold("n_a", "B", ("C",)),
    )),
)}


@dataclass(frozen=True)
class Point:
    cell: Cell
    process: str
    temp: int
    vdd: float

    @property
    def name(self):
        return f"{self.cell.name}_{self.process}_{self.temp}C_{self.vdd:.2f}V"

    @property
    def label(self):
        return f"{self.cell.name} {self.process} {self.temp} C {self.vdd:.2f} V"


@dataclass(frozen=True)
class Reading:
    point: Point
    hold: Hold
    fraction: float
    settle_volts: float


# NETLIST

def check_cell(cell, ports, nets):
    upper = {port.upper() for port in ports}
    for port in (*SUPPLIES, *cell.inputs):
        if port not in upper:
            raise BenchError(f"{cell.name}: port {port} not in the netlist's .subckt ({' '.join(ports)})")
    for hold in cell.holds:
        for port in (hold.rises, *hold.high):
            if port not in cell.inputs:
                raise BenchError(f"{cell.name}: state {hold.state} names {port}, which is not an input")
        if hold.node.lower() not in nets:
            raise BenchError(f"{cell.name}: node {hold.node} not found in the netlist")


# DECK

def deck(point, ports, holds, netlist, header=None):
    vdd = point.vdd
    lines = [f"hold_ratio {point.label}"]

    # The kit section and temperature come after signoff's header, so they replace its own.
    if header:
        lines.append(f".include {header}")
    lines += [
        f".lib cornerMOSlv.lib mos_{point.process}",
        f".temp {point.temp}",
        f".include {netlist}",
        "",
        f"vvdd vdd 0 {vdd}",
        "vvss vss 0 0",
        f"vstep step 0 pwl(0 0 {LAUNCH_NS:g}n 0 {LAUNCH_NS + EDGE_NS:g}n {vdd})",
    ]

    # ONE INSTANCE FOR EACH HELD STATE
    for index, hold in enumerate(holds):
        nets = []
        for port in ports:
            name = port.upper()
            if name in SUPPLIES:
                nets.append(SUPPLIES[name])
            elif name == hold.rises:
                nets.append("step")
            elif name in hold.high:
                nets.append("vdd")
            elif name in point.cell.inputs:
                nets.append("0")
            else:
                nets.append(f"{port.lower()}_{index}")
        lines.append(f"x{index} {' '.join(nets)} {point.cell.name}")

    # SETTLED READING
    # The run goes on 0.1 ns past the reading, because a find at the last time
    # point can fall outside the run.
    lines += [
        "",
        ".control",
        "set num_threads=1",
        f"tran {STEP_NS:g}n {READ_NS + 0.1:g}n",
    ]
    window = f"from={READ_NS - WINDOW_NS:g}n to={READ_NS:g}n"
    for index, hold in enumerate(holds):
        node = f"v(x{index}.{hold.node.lower()})"
        lines += [
            f"meas tran held_{index} find {node} at={READ_NS:g}n",
            f"meas tran low_{index} min {node} {window}",
            f"meas tran high_{index} max {node} {window}",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read(text, point, holds):
    names = [f"{kind}_{index}" for index in range(len(holds)) for kind in ("held", "low", "high")]
    try:
        figures = spice.figures(text, names, point.label)
    except spice.SpiceError as error:
        raise BenchError(str(error)) from None

    readings = []
    for index, hold in enumerate(holds):
        held = figures[f"held_{index}"]
        settle = figures[f"high_{index}"] - figures[f"low_{index}"]
        where = f"{point.label}, {hold.state}, {hold.node}"
        if not -0.01 <= held / point.vdd <= 1.01:
            raise BenchError(f"{where}: {held} V is outside the supply")
        if settle > SETTLE_VOLTS:
            raise BenchError(f"{where}: moved {settle * 1000:.2f} mV over the last {WINDOW_NS} ns, not settled")
        readings.append(Reading(point, hold, held / point.vdd, settle))
    return readings


def run(point, netlist, ports, header=None, out=None, holds=None):
    holds = point.cell.holds if holds is None else holds
    text = deck(point, ports, holds, netlist, header)
    folder = Path(out) / point.name if out else None
    try:
        output = spice.run(text, point.name, folder)
    except spice.SpiceError as error:
        where = f" (deck and log in {folder})" if folder else ""
        raise BenchError(f"{error}{where}") from None
    return read(output, point, holds)


def ports_of(cell, netlist):
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise BenchError(f"netlist {netlist}: {error.strerror}") from None
    try:
        ports, nets = spice.subckt(text, cell.name)
    except spice.SpiceError as error:
        raise BenchError(str(error)) from None
    check_cell(cell, ports, nets)
    return ports


# SWEEP

def points(cell):
    return [Point(cell, process, temp, vdd) for process, temp, vdd in sizing.hold_corners(cell.sensor)]


def jobs_for(netlists):
    """(point, netlist, ports) for every point of every cell, from {cell name: netlist}."""
    jobs = []
    for name, netlist in netlists.items():
        cell = CELLS[name]
        ports = ports_of(cell, netlist)
        jobs += [(point, netlist, ports) for point in points(cell)]
    return jobs


def sweep(jobs, header=None, out=None, processes=PROCESSES):
    """Every reading, or BenchError naming each run that failed."""
    if not jobs:
        raise BenchError("no points to run")
    with ThreadPoolExecutor(max_workers=processes) as pool:
        futures = [pool.submit(run, point, netlist, ports, header, out) for point, netlist, ports in jobs]
    readings, errors = [], []
    for future in futures:
        try:
            readings += future.result()
        except BenchError as error:
            errors.append(str(error))
    if errors:
        raise BenchError("\n".join(errors))
    return readings


def worst(readings):
    if not readings:
        raise BenchError("no readings")
    return max(readings, key=lambda reading: reading.fraction)


def report(readings):
    lines = [f"{'cell':<13}{'corner':<8}{'temp C':>7}{'vdd V':>7}  {'state':<10}{'node':<6}"
             f"{'fraction':>9}{'settle mV':>11}"]
    for reading in readings:
        point = reading.point
        lines.append(f"{point.cell.name:<13}{point.process:<8}{point.temp:>7}{point.vdd:>7.2f}  "
                     f"{reading.hold.state:<10}{reading.hold.node:<6}"
                     f"{reading.fraction:>9.4f}{reading.settle_volts * 1000:>11.3f}")
    top = worst(readings)
    lines += [
        "",
        f"worst point: {top.point.label}, {top.hold.state} holding {top.hold.node}",
        f"{FIGURE} = {top.fraction!r}",
    ]
    return "\n".join(lines)


# COMMAND LINE

def netlists(cells, given):
    if given:
        path = Path(given).resolve()
        if not path.is_file():
            raise BenchError(f"netlist {given} not found")
        return {cell: path for cell in cells}
    paths = {}
    for cell in cells:
        path = ROOT / "build" / "extracted" / f"{cell}.spice"
        if not path.is_file():
            raise BenchError(f"netlist {path} not found; run signoff extract signoff/osmira.toml {cell}")
        paths[cell] = path
    return paths


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/hold_ratio.py")
    parser.add_argument("cells", nargs="*", help="default: every cell in the table")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="one netlist with every cell (default: $SIGNOFF_NETLIST, else build/extracted/CELL.spice)")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"),
                        help="SPICE lines included first (default: $SIGNOFF_HEADER)")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"),
                        help="folder that keeps each deck and log (default: $SIGNOFF_DIR, else none)")
    parser.add_argument("--processes", type=int, choices=range(1, PROCESSES + 1), default=PROCESSES,
                        help="ngspice runs at once")
    args = parser.parse_args(argv)

    start = time.monotonic()
    try:
        unknown = [cell for cell in args.cells if cell not in CELLS]
        if unknown:
            raise BenchError(f"no hold states for {', '.join(unknown)}; known cells: {', '.join(CELLS)}")
        header = None
        if args.header:
            header = Path(args.header).resolve()
            if not header.is_file():
                raise BenchError(f"header {args.header} not found")
        jobs = jobs_for(netlists(args.cells or list(CELLS), args.netlist))
        readings = sweep(jobs, header, args.out, args.processes)
        text = report(readings)
    except BenchError as error:
        print(f"hold_ratio: {error}", file=sys.stderr)
        return 1

    print(text)
    print(f"{len(jobs)} runs, {args.processes} at once, {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
