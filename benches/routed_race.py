"""Race of the demo block's four routed osm_pufsw_2 stages, on the block's extracted parasitics.

python3 benches/routed_race.py [--spef PATH] [--corner typ,slow] [--netlist PATH]
"""
import argparse
import math
import os
import re
import shlex
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from osmira import libread, spef, spice  # noqa: E402
from osmira.char import CORNERS, DELAY_LEVEL, SLEW_HIGH, SLEW_LOW  # noqa: E402
from osmira.char.measure import MeasureError, crossing, read_wrdata, value_at  # noqa: E402

SPEF = ROOT / "build" / "block" / "results" / "ihp-sg13g2" / "osm_demo" / "base" / "6_final.spef"
NETLIST = ROOT / "build" / "extracted" / "osm_pufsw_2.spice"
KIT = Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell"
CELL, FLOP = "osm_pufsw_2", "sg13g2_dfrbp_1"
STAGES = 4
CHALLENGES = ("0000", "1111", "0101")      # c0 c1 c2 c3, stage0 first
VARIANTS = ("routed", "ideal")
WORKERS = 2

# STIMULUS
RESET_END_PS = 100
CLOCK_START_PS = 300
CLOCK_SLEW_PS = 18.6                       # 20 to 80%, the kit's first slew index
STOP_NS = {"tt": 1.5, "ss": 2.5}
STEP_PS = 0.5

# a capture D pin must be below this share of the supply when the clock rises
LOW_BEFORE = 0.1

# a coupling listed in both nets' sections may differ by this share
COUPLING_TOLERANCE = 1e-6


class BenchError(Exception):
    pass


# CONNECTIVITY
def race_pins():
    """{net: {pin: direction}} of the race as blocks/demo/osm_demo.v connects it."""
    nets = {"race0": {"launch_ff:Q": "O", "stage0:A": "I", "stage0:B": "I"}}
    for stage in range(STAGES):
        for rail in "ab":
            receiver = f"stage{stage + 1}:{rail.upper()}" if stage + 1 < STAGES else f"cap_{rail}:D"
            nets[f"race_{rail}{stage + 1}"] = {f"stage{stage}:Y_{rail.upper()}": "O", receiver: "I"}
    return nets


def check_pins(parasitics):
    """The race nets of the SPEF, each with exactly the pins of osm_demo.v."""
    nets = {}
    for name, pins in race_pins().items():
        try:
            net = parasitics.net(name)
        except spef.SpefError as err:
            raise BenchError(str(err)) from None
        found = {pin.name: pin.direction for pin in net.pins}
        if found != pins:
            raise BenchError(f"net {name} connects {sorted(found)} in the SPEF, not {sorted(pins)}")
        nets[name] = net
    return nets


def node(name):
    return re.sub(r"[^a-z0-9_]", "_", name.lower())


def path(challenge, rail):
    """[(stage, input pin, output pin)] that the edge reaching rail ('A' or 'B') of the last stage takes."""
    steps, output = [], rail
    for stage in reversed(range(STAGES)):
        crossed = challenge[stage] == "1"
        source = {"A": "B", "B": "A"}[output] if crossed else output
        steps.append((stage, source, output))
        output = source
    return steps[::-1]


def net_of(stage, pin):
    """Race net on a stage's pin."""
    if pin in ("A", "B"):
        return "race0" if stage == 0 else f"race_{pin.lower()}{stage}"
    return f"race_{pin[-1].lower()}{stage + 1}"


def earlier(t_a, t_b):
    """Rail whose edge reaches its capture flop first."""
    if t_a == t_b:
        return "tie"
    return "A" if t_a < t_b else "B"


# PARASITICS
def tree(net):
    """{node: (parent, ohms)} of a net's resistors, rooted at its driver; a loop or a loose node stops."""
    links = {}
    for index, (first, second, ohms) in enumerate(net.resistors):
        links.setdefault(first, []).append((index, second, ohms))
        links.setdefault(second, []).append((index, first, ohms))
    try:
        root = net.driver().name
    except spef.SpefError as err:
        raise BenchError(str(err)) from None
    parents, used, stack = {root: (None, 0.0)}, set(), [root]
    while stack:
        here = stack.pop()
        for index, there, ohms in links.get(here, []):
            if index in used:
                continue
            used.add(index)
            if there in parents:
                raise BenchError(f"net {net.name}: resistors close a loop at {there}")
            parents[there] = (here, ohms)
            stack.append(there)
    loose = sorted(net.nodes - set(parents))
    if loose:
        raise BenchError(f"net {net.name}: {', '.join(loose)} not joined to the driver by resistors")
    return parents


def node_caps(net, pin_caps):
    """{node: farads} with every coupling taken to ground and the pin caps added."""
    caps = {name: net.ground.get(name, 0.0) for name in net.nodes}
    for own, _, farads in net.coupling:
        caps[own] += farads
    for pin, farads in pin_caps.items():
        caps[pin] += farads
    return caps


def elmore(net, target, pin_caps):
    """Elmore delay (s) from the driver to target."""
    parents = tree(net)
    if target not in parents:
        raise BenchError(f"net {net.name}: no node {target}")
    below = node_caps(net, pin_caps)
    for name in sorted(parents, key=lambda name: -depth(parents, name)):
        parent = parents[name][0]
        if parent is not None:
            below[parent] += below[name]
    total, here = 0.0, target
    while parents[here][0] is not None:
        parent, ohms = parents[here]
        total += ohms * below[here]
        here = parent
    return total


def depth(parents, name):
    count = 0
    while parents[name][0] is not None:
        name, count = parents[name][0], count + 1
    return count


# DECK
def ports(text, cell):
    try:
        return spice.subckt(text, cell)[0]
    except spice.SpiceError as err:
        raise BenchError(str(err)) from None


def race_network(nets, parasitics, variant):
    """(SPICE lines of the race nets, {pin: deck node})."""
    if variant == "ideal":
        return [f"* {name}: pins joined" for name in nets], {pin.name: node(name) for name, net in nets.items()
                                                                for pin in net.pins}
    nodes, lines, seen = {}, [], {}
    for name, net in nets.items():
        tree(net)
        for own in net.nodes:
            nodes[own] = node(own)
    taken = {}
    for original, deck_node in nodes.items():
        if taken.setdefault(deck_node, original) != original:
            raise BenchError(f"{original} and {taken[deck_node]} both become deck node {deck_node}")
    for name, net in nets.items():
        lines.append(f"* {name}")
        for index, (first, second, ohms) in enumerate(net.resistors):
            lines.append(f"r_{node(name)}_{index} {nodes[first]} {nodes[second]} {ohms:.6g}")
        for index, (own, farads) in enumerate(sorted(net.ground.items())):
            if farads > 0:
                lines.append(f"c_{node(name)}_{index} {nodes[own]} 0 {farads:.6g}")
        for index, (own, other, farads) in enumerate(net.coupling):
            if farads == 0:
                continue
            owner = parasitics.owner(other)
            prefix = other.split(parasitics.delimiter)[0]
            if owner is None and prefix in nets:
                raise BenchError(f"net {name}: coupling to {other}, which net {prefix} does not hold")
            if owner in nets:
                key = frozenset((own, other))
                if key in seen:
                    if abs(seen[key] - farads) > COUPLING_TOLERANCE * farads:
                        raise BenchError(f"coupling {own} {other} is {seen[key]:.6g} F in one net and {farads:.6g} F "
                                         f"in the other")
                    continue
                seen[key] = farads
                lines.append(f"cc_{node(name)}_{index} {nodes[own]} {nodes[other]} {farads:.6g}")
            else:
                lines.append(f"* {owner or other} is static in the race, so its coupling is grounded")
                lines.append(f"cc_{node(name)}_{index} {nodes[own]} 0 {farads:.6g}")
    return lines, nodes


def instance(name, cell, port_order, connections):
    missing = [port for port in port_order if port not in connections]
    if missing:
        raise BenchError(f"{name}: no deck node for {', '.join(missing)}")
    return f"x{name} {' '.join(connections[port] for port in port_order)} {cell}"


def deck(nets, parasitics, corner, challenge, variant, netlist, kit_netlist):
    """ngspice deck text and the probe names (clock, cap_a D, cap_b D)."""
    if len(challenge) != STAGES or set(challenge) - {"0", "1"}:
        raise BenchError(f"challenge {challenge!r} is not {STAGES} bits")
    vdd = corner.vdd
    netlist_text, kit_text = Path(netlist).read_text(), Path(kit_netlist).read_text()
    stage_ports, flop_ports = ports(netlist_text, CELL), ports(kit_text, FLOP)
    network, pins = race_network(nets, parasitics, variant)

    def pin(name):
        if name not in pins:
            raise BenchError(f"no deck node for pin {name}")
        return pins[name]

    ramp = CLOCK_SLEW_PS / (SLEW_HIGH - SLEW_LOW)
    lines = [
        f"routed race {challenge} {corner.name} {variant}, written by benches/routed_race.py",
        f".lib cornerMOSlv.lib mos_{corner.process}",
        f".include {Path(netlist).resolve()}",
        f".include {Path(kit_netlist).resolve()}",
        f".temp {corner.temp}",
        f"vvdd vdd 0 {vdd}",
        "vvss vss 0 0",
        f"vrst rst 0 pwl(0 0 {RESET_END_PS}p 0 {RESET_END_PS + 20}p {vdd})",
        f"vclk clk 0 pwl(0 0 {CLOCK_START_PS}p 0 {CLOCK_START_PS + ramp:.4g}p {vdd})",
    ]

    # CHALLENGE
    for stage, bit in enumerate(challenge):
        lines.append(f"vc{stage} c{stage} 0 {vdd if bit == '1' else 0}")
        lines.append(f"vcn{stage} cn{stage} 0 {0 if bit == '1' else vdd}")

    # FLOPS
    lines.append(instance("launch_ff", FLOP, flop_ports, {"Q": pin("launch_ff:Q"), "Q_N": "launch_ff_qn",
                                                          "CLK": "clk", "D": "vdd", "RESET_B": "rst",
                                                          "VDD": "vdd", "VSS": "vss"}))
    # the capture clocks stay low, so each D pin is only the master latch's input load
    for rail in "ab":
        lines.append(instance(f"cap_{rail}", FLOP, flop_ports, {"Q": f"cap_{rail}_q", "Q_N": f"cap_{rail}_qn",
                                                                "CLK": "vss", "D": pin(f"cap_{rail}:D"),
                                                                "RESET_B": "rst", "VDD": "vdd", "VSS": "vss"}))

    # STAGES
    for stage in range(STAGES):
        connections = {port: pin(f"stage{stage}:{port}") for port in ("A", "B", "Y_A", "Y_B")}
        connections.update({"C": f"c{stage}", "C_N": f"cn{stage}", "VDD": "vdd", "VSS": "vss"})
        lines.append(instance(f"stage{stage}", CELL, stage_ports, connections))

    # RACE NETS
    lines += network

    probes = ["v(clk)", f"v({pin('cap_a:D')})", f"v({pin('cap_b:D')})"]
    name = f"race_{challenge}_{corner.name}_{variant}"
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option noinit",
        f"tran {STEP_PS}p {STOP_NS[corner.process]}n 0 {STEP_PS}p",
        f"wrdata {name}.txt {' '.join(probes)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", probes


def arrivals(text, probes, vdd, label):
    """(t_a, t_b) in seconds from the launch clock's 50% to each capture D pin's first 50% rise."""
    try:
        waves = read_wrdata(text, probes, label)
    except MeasureError as err:
        raise BenchError(str(err)) from None
    level = DELAY_LEVEL * vdd
    clock = crossing(waves.time, waves[probes[0]], level, True, 0.0)
    if clock is None:
        raise BenchError(f"{label}: the launch clock never rises")
    found = []
    for probe in probes[1:]:
        if value_at(waves.time, waves[probe], clock) >= LOW_BEFORE * vdd:
            raise BenchError(f"{label}: {probe} is not low when the clock rises")
        at = crossing(waves.time, waves[probe], level, True, clock)
        if at is None:
            raise BenchError(f"{label}: {probe} never rises through {DELAY_LEVEL:.0%}")
        found.append(at - clock)
    return tuple(found)


def simulate(nets, parasitics, corner, challenge, variant, netlist, kit_netlist, folder):
    text, probes = deck(nets, parasitics, corner, challenge, variant, netlist, kit_netlist)
    name = f"race_{challenge}_{corner.name}_{variant}"
    try:
        spice.run(text, name, folder)
        data = (Path(folder) / f"{name}.txt").read_text()
    except (spice.SpiceError, OSError) as err:
        raise BenchError(str(err)) from None
    return arrivals(data, probes, corner.vdd, name)


# HAND CALCULATION
def arc(cell, output, related):
    """(cell_rise, rise_transition) tables of one arc that has no when."""
    found = [timing for timing in cell.one("pin", output).all("timing")
             if timing.attributes.get("related_pin") == related and "when" not in timing.attributes]
    if len(found) != 1:
        raise BenchError(f"{cell.name}: {len(found)} arcs {related} to {output}")
    try:
        return libread.table(found[0].one("cell_rise")), libread.table(found[0].one("rise_transition"))
    except libread.LibertyError as err:
        raise BenchError(str(err)) from None


def hand(nets, corner, challenge, variant, stage_lib, flop_lib):
    """(t_a, t_b) in seconds from Liberty tables along each path, plus Elmore delays of the routed wires."""
    cell, flop = libread.cell(stage_lib, CELL), libread.cell(flop_lib, FLOP)
    pin_caps = {pin: libread.rise_capacitance(group, pin) for group, pin in ((cell, "A"), (cell, "B"), (flop, "D"))}

    def receivers(net):
        return {pin.name: pin_caps[pin.name.split(":")[1]] for pin in net.pins if pin.direction == "I"}

    def load(net):
        wire = net.total if variant == "routed" else 0.0
        return wire + sum(receivers(net).values())

    def wire(net, target):
        return elmore(net, target, receivers(net)) if variant == "routed" else 0.0

    result = []
    for rail in "AB":
        steps = path(challenge, rail)
        race0 = nets["race0"]
        delay, slew = arc(flop, "Q", "CLK")
        at = delay.at(CLOCK_SLEW_PS * 1e-3, load(race0) * 1e12) * 1e-9
        slew_ns = slew.at(CLOCK_SLEW_PS * 1e-3, load(race0) * 1e12)
        at += wire(race0, f"stage0:{steps[0][1]}")
        for stage, source, output in steps:
            out_net = nets[net_of(stage, f"Y_{output}")]
            delay, slew = arc(cell, f"Y_{output}", source)
            at += delay.at(slew_ns, load(out_net) * 1e12) * 1e-9
            slew_ns = slew.at(slew_ns, load(out_net) * 1e12)
            receiver = [pin.name for pin in out_net.pins if pin.direction == "I"][0]
            at += wire(out_net, receiver)
        result.append(at)
    return tuple(result)


# RUN
def measure(spef_path, corners, netlist, kit_root, challenges=CHALLENGES):
    """Rows of the table and the SPEF read, for each corner and challenge."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise BenchError(f"no netlist {netlist}; run signoff extract signoff/osmira.toml {CELL}")
    kit_netlist = Path(kit_root) / KIT / "spice" / "sg13g2_stdcell.spice"
    if not kit_netlist.is_file():
        raise BenchError(f"no kit netlist {kit_netlist}")
    try:
        parasitics = spef.read(spef_path)
    except (OSError, spef.SpefError) as err:
        raise BenchError(str(err)) from None
    nets = check_pins(parasitics)
    hands = {}
    for corner in corners:
        stage_lib = ROOT / "lib" / f"{corner.library}.lib"
        flop_lib = Path(kit_root) / KIT / "lib" / f"{corner.library.replace('osmira', 'sg13g2_stdcell')}.lib"
        for challenge in challenges:
            for variant in VARIANTS:
                hands[(corner, challenge, variant)] = hand(nets, corner, challenge, variant, stage_lib, flop_lib)
    points = list(hands)
    with tempfile.TemporaryDirectory(prefix="routed_race-") as folder:
        with ThreadPoolExecutor(WORKERS) as pool:
            times = list(pool.map(lambda point: simulate(nets, parasitics, *point, netlist, kit_netlist, folder),
                                  points))
    found = dict(zip(points, times))
    rows = []
    for corner in corners:
        for challenge in challenges:
            routed, ideal = (corner, challenge, "routed"), (corner, challenge, "ideal")
            rows.append(row(corner, challenge, found[routed], found[ideal], hands[routed], hands[ideal]))
    return rows, parasitics


def row(corner, challenge, routed, ideal, hand_routed, hand_ideal):
    """One line of the table, in ps."""
    values = {"t_a": routed[0], "t_b": routed[1], "routed": routed[0] - routed[1], "ideal": ideal[0] - ideal[1],
              "hand_t_a": hand_routed[0], "hand_t_b": hand_routed[1]}
    values["adds"] = values["routed"] - values["ideal"]
    values["hand_adds"] = (hand_routed[0] - hand_routed[1]) - (hand_ideal[0] - hand_ideal[1])
    values = {key: value * 1e12 for key, value in values.items()}
    if not all(math.isfinite(value) for value in values.values()):
        raise BenchError(f"{corner.name} {challenge}: a figure is not finite")
    return {"corner": corner.name, "challenge": challenge, "first": earlier(routed[0], routed[1]), **values}


def shown(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="benches/routed_race.py")
    parser.add_argument("--spef", default=str(SPEF))
    parser.add_argument("--corner", default="typ,slow")
    parser.add_argument("--netlist", default=str(NETLIST))
    args = parser.parse_args(argv)
    try:
        corners = [CORNERS[name] for name in args.corner.split(",")]
    except KeyError as err:
        print(f"routed_race: no corner {err}", file=sys.stderr)
        return 2
    kit_root = os.environ.get("PDK_ROOT")
    if not kit_root:
        print("routed_race: PDK_ROOT is not set", file=sys.stderr)
        return 2
    try:
        rows, parasitics = measure(args.spef, corners, args.netlist, kit_root)
    except (BenchError, libread.LibertyError) as err:
        print(f"routed_race: {err}", file=sys.stderr)
        return 2

    print("challenge bits are c0 c1 c2 c3, stage0 first, and C = 1 crosses")
    print("t_a, t_b: launch clock 50% to the 50% rise at cap_a D and cap_b D, routed")
    print("difference = t_a - t_b, so a negative difference means rail A arrives first")
    print("hand: Liberty delay and slew tables along each path with the SPEF loads, plus Elmore wire delays")
    for corner in corners:
        print(f"\ncorner {corner.name} ({corner.process}, {corner.vdd:.2f} V, {corner.temp:g} C)")
        print("challenge  t_a (ps)  t_b (ps)  routed (ps)  ideal (ps)  routing adds (ps)  hand adds (ps)  first")
        for line in (line for line in rows if line["corner"] == corner.name):
            print(f"{line['challenge']:9}  {line['t_a']:8.2f}  {line['t_b']:8.2f}  {line['routed']:+11.3f}  "
                  f"{line['ideal']:+10.3f}  {line['adds']:+17.3f}  {line['hand_adds']:+14.3f}  {line['first']}")
    print(f"\nspef: {shown(args.spef)}")
    print(f"*DESIGN {parasitics.design}")
    print(f"*DATE {parasitics.date}")
    print(f"command: {shlex.join(['python3', 'benches/routed_race.py', *argv])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
