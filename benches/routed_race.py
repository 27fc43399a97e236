"""Race of the demo block's four routed osm_pufsw_2 stages into its routed osm_arb_2, on the block's parasitics.

python3 benches/routed_race.py [--spef PATH] [--corner typ,slow] [--netlist PATH] [--arbiter PATH]
"""
import argparse
import math
import os
import re
import shlex
import shutil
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
ARBITER_NETLIST = ROOT / "build" / "extracted" / "osm_arb_2.spice"
KIT = Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell"
CELL, ARBITER, FLOP = "osm_pufsw_2", "osm_arb_2", "sg13g2_dfrbp_1"
PORTS = {
    CELL: {"A", "B", "C", "C_N", "Y_A", "Y_B", "VDD", "VSS"},
    ARBITER: {"A", "B", "Q", "QB", "VDD", "VSS"},
    FLOP: {"Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"},
}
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

# an arbiter input must be below this share of the supply when the clock rises
LOW_BEFORE = 0.1

# at the end of the run the deciding output must be within this share of the
# supply from the rail and the other within it from ground
DECIDED = 0.1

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
            receiver = f"stage{stage + 1}:{rail.upper()}" if stage + 1 < STAGES else f"arb:{rail.upper()}"
            nets[f"race_{rail}{stage + 1}"] = {f"stage{stage}:Y_{rail.upper()}": "O", receiver: "I"}
    return nets


def decision_pins():
    """{net: {pin: direction}} of the arbiter's outputs into the capture flops."""
    return {"chain_q": {"arb:Q": "O", "cap_q:D": "I"}, "chain_qb": {"arb:QB": "O", "cap_qb:D": "I"}}


def check_pins(parasitics):
    """The race and decision nets of the SPEF, each with exactly the pins of osm_demo.v."""
    nets = {}
    for name, pins in (race_pins() | decision_pins()).items():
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
    """Rail whose edge reaches the arbiter first."""
    if t_a == t_b:
        return "tie"
    return "A" if t_a < t_b else "B"


def expected(first):
    """Arbiter output that the earlier rail should raise."""
    return {"A": "Q", "B": "QB"}.get(first, "either")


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
    """Port order of a .subckt, which must have exactly the ports the deck connects."""
    try:
        order = spice.subckt(text, cell)[0]
    except spice.SpiceError as err:
        raise BenchError(str(err)) from None
    if len(order) != len(set(order)) or set(order) != PORTS[cell]:
        raise BenchError(f"{cell} has ports {' '.join(order)}, not {' '.join(sorted(PORTS[cell]))}")
    return order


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


def deck(nets, parasitics, corner, challenge, variant, netlist, arbiter, kit_netlist):
    """ngspice deck text and the probe names (clock, arb A, arb B, arb Q, arb QB)."""
    if len(challenge) != STAGES or set(challenge) - {"0", "1"}:
        raise BenchError(f"challenge {challenge!r} is not {STAGES} bits")
    vdd = corner.vdd
    try:
        texts = [Path(path).read_text() for path in (netlist, arbiter, kit_netlist)]
    except OSError as err:
        raise BenchError(str(err)) from None
    stage_ports, arbiter_ports, flop_ports = (ports(text, cell) for text, cell in zip(texts, (CELL, ARBITER, FLOP)))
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
        f".include {Path(arbiter).resolve()}",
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
    for flop in ("cap_q", "cap_qb"):
        lines.append(instance(flop, FLOP, flop_ports, {"Q": f"{flop}_q", "Q_N": f"{flop}_qn", "CLK": "vss",
                                                       "D": pin(f"{flop}:D"), "RESET_B": "rst", "VDD": "vdd",
                                                       "VSS": "vss"}))

    # STAGES
    for stage in range(STAGES):
        connections = {port: pin(f"stage{stage}:{port}") for port in ("A", "B", "Y_A", "Y_B")}
        connections.update({"C": f"c{stage}", "C_N": f"cn{stage}", "VDD": "vdd", "VSS": "vss"})
        lines.append(instance(f"stage{stage}", CELL, stage_ports, connections))

    # ARBITER
    connections = {port: pin(f"arb:{port}") for port in ("A", "B", "Q", "QB")}
    lines.append(instance("arb", ARBITER, arbiter_ports, connections | {"VDD": "vdd", "VSS": "vss"}))

    # RACE AND DECISION NETS
    lines += network

    probes = ["v(clk)", *(f"v({pin(f'arb:{port}')})" for port in ("A", "B", "Q", "QB"))]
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


def waves(text, probes, label):
    try:
        return read_wrdata(text, probes, label)
    except MeasureError as err:
        raise BenchError(str(err)) from None


def arrivals(found, probes, vdd, label):
    """(t_a, t_b) in seconds from the launch clock's 50% to the first 50% rise at arb A and arb B."""
    level = DELAY_LEVEL * vdd
    clock = crossing(found.time, found[probes[0]], level, True, 0.0)
    if clock is None:
        raise BenchError(f"{label}: the launch clock never rises")
    times = []
    for probe in probes[1:3]:
        if value_at(found.time, found[probe], clock) >= LOW_BEFORE * vdd:
            raise BenchError(f"{label}: {probe} is not low when the clock rises")
        at = crossing(found.time, found[probe], level, True, clock)
        if at is None:
            raise BenchError(f"{label}: {probe} never rises through {DELAY_LEVEL:.0%}")
        times.append(at - clock)
    return tuple(times)


def decision(found, probes, vdd):
    """'Q' or 'QB', whichever stands high with the other low at the end of the run, else 'undecided'."""
    q, qb = (found[probe][-1] for probe in probes[3:5])

    def high(volts):
        return volts >= (1 - DECIDED) * vdd

    def low(volts):
        return volts <= DECIDED * vdd

    if high(q) and low(qb):
        return "Q"
    if high(qb) and low(q):
        return "QB"
    return "undecided"


def simulate(nets, parasitics, corner, challenge, variant, netlist, arbiter, kit_netlist, folder):
    """(t_a, t_b, decision) of one deck."""
    text, probes = deck(nets, parasitics, corner, challenge, variant, netlist, arbiter, kit_netlist)
    name = f"race_{challenge}_{corner.name}_{variant}"
    try:
        spice.run(text, name, folder)
        data = (Path(folder) / f"{name}.txt").read_text()
    except (spice.SpiceError, OSError) as err:
        raise BenchError(str(err)) from None
    found = waves(data, probes, name)
    return (*arrivals(found, probes, corner.vdd, name), decision(found, probes, corner.vdd))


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


def receiver_caps(library):
    """{instance:pin: farads} of every receiver on the race nets, from the Liberty file of our cells."""
    groups = {"stage": libread.cell(library, CELL), "arb": libread.cell(library, ARBITER)}
    caps = {}
    for pins in race_pins().values():
        for name, direction in pins.items():
            if direction == "I":
                owner, port = name.split(":")
                caps[name] = libread.rise_capacitance(groups[owner.rstrip("0123456789")], port)
    return caps


def hand(nets, corner, challenge, variant, library, flop_lib):
    """(t_a, t_b) in seconds from Liberty tables along each path, plus Elmore delays of the routed wires."""
    cell, flop = libread.cell(library, CELL), libread.cell(flop_lib, FLOP)
    pin_caps = receiver_caps(library)

    def receivers(net):
        return {pin.name: pin_caps[pin.name] for pin in net.pins if pin.direction == "I"}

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
def measure(spef_path, corners, netlist, kit_root, challenges=CHALLENGES, arbiter=ARBITER_NETLIST):
    """Rows of the table and the SPEF read, for each corner and challenge."""
    netlist, arbiter = Path(netlist), Path(arbiter)
    for path, cell in ((netlist, CELL), (arbiter, ARBITER)):
        if not path.is_file():
            raise BenchError(f"no netlist {path}; run signoff extract signoff/osmira.toml {cell}")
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
        library = ROOT / "lib" / f"{corner.library}.lib"
        flop_lib = Path(kit_root) / KIT / "lib" / f"{corner.library.replace('osmira', 'sg13g2_stdcell')}.lib"
        for challenge in challenges:
            for variant in VARIANTS:
                hands[(corner, challenge, variant)] = hand(nets, corner, challenge, variant, library, flop_lib)
    points = list(hands)
    with tempfile.TemporaryDirectory(prefix="routed_race-") as folder:
        # every deck includes these copies, so an extraction landing mid-run cannot mix two layouts
        try:
            netlist, arbiter = (shutil.copy(path, Path(folder) / f"{cell}.spice")
                                for path, cell in ((netlist, CELL), (arbiter, ARBITER)))
        except OSError as err:
            raise BenchError(str(err)) from None
        with ThreadPoolExecutor(WORKERS) as pool:
            times = list(pool.map(lambda point: simulate(nets, parasitics, *point, netlist, arbiter, kit_netlist,
                                                         folder), points))
    found = dict(zip(points, times))
    rows = []
    for corner in corners:
        for challenge in challenges:
            routed, ideal = (corner, challenge, "routed"), (corner, challenge, "ideal")
            rows.append(row(corner, challenge, found[routed], found[ideal], hands[routed], hands[ideal]))
    return rows, parasitics


def row(corner, challenge, routed, ideal, hand_routed, hand_ideal):
    """One line of the table, in ps; routed and ideal are (t_a, t_b, decision)."""
    values = {"t_a": routed[0], "t_b": routed[1], "routed": routed[0] - routed[1], "ideal": ideal[0] - ideal[1],
              "hand_t_a": hand_routed[0], "hand_t_b": hand_routed[1]}
    values["adds"] = values["routed"] - values["ideal"]
    values["hand_adds"] = (hand_routed[0] - hand_routed[1]) - (hand_ideal[0] - hand_ideal[1])
    values = {key: value * 1e12 for key, value in values.items()}
    if not all(math.isfinite(value) for value in values.values()):
        raise BenchError(f"{corner.name} {challenge}: a figure is not finite")
    return {"corner": corner.name, "challenge": challenge, "first": earlier(routed[0], routed[1]), **values,
            "decision": routed[2], "ideal_decision": ideal[2]}


def stray(line):
    """A note if the routed arbiter did not raise the output of the earlier rail, else None."""
    if line["decision"] == "undecided":
        return f"{line['corner']} {line['challenge']}: the routed arbiter is undecided at the end of the run"
    if line["first"] != "tie" and line["decision"] != expected(line["first"]):
        return (f"{line['corner']} {line['challenge']}: rail {line['first']} is first but the routed arbiter "
                f"raised {line['decision']}")
    return None


def shown(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="benches/routed_race.py")
    parser.add_argument("--spef", default=str(SPEF))
    parser.add_argument("--corner", default="typ,slow")
    parser.add_argument("--netlist", default=str(NETLIST))
    parser.add_argument("--arbiter", default=str(ARBITER_NETLIST))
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
        rows, parasitics = measure(args.spef, corners, args.netlist, kit_root, arbiter=args.arbiter)
    except (BenchError, libread.LibertyError) as err:
        print(f"routed_race: {err}", file=sys.stderr)
        return 2

    print("challenge bits are c0 c1 c2 c3, stage0 first, and C = 1 crosses")
    print("t_a, t_b: launch clock 50% to the 50% rise at arb A and arb B, routed")
    print("difference = t_a - t_b, so a negative difference means rail A arrives first and should give Q")
    print("hand: Liberty delay and slew tables along each path with the SPEF loads, plus Elmore wire delays")
    print(f"decision: Q or QB within {DECIDED:.0%} of the supply and the other within {DECIDED:.0%} of ground "
          "at the end of the run, else undecided")
    for corner in corners:
        print(f"\ncorner {corner.name} ({corner.process}, {corner.vdd:.2f} V, {corner.temp:g} C)")
        print("challenge  t_a (ps)  t_b (ps)  routed (ps)  ideal (ps)  routing adds (ps)  hand adds (ps)  first  "
              "routed decides  ideal decides")
        for line in (line for line in rows if line["corner"] == corner.name):
            print(f"{line['challenge']:9}  {line['t_a']:8.2f}  {line['t_b']:8.2f}  {line['routed']:+11.3f}  "
                  f"{line['ideal']:+10.3f}  {line['adds']:+17.3f}  {line['hand_adds']:+14.3f}  {line['first']:5}  "
                  f"{line['decision']:14}  {line['ideal_decision']}")
    notes = [note for note in map(stray, rows) if note]
    print()
    for note in notes:
        print(f"note: {note}")
    if not notes:
        print("every routed decision follows the earlier rail")
    print(f"spef: {shown(args.spef)}")
    print(f"*DESIGN {parasitics.design}")
    print(f"*DATE {parasitics.date}")
    print(f"command: {shlex.join(['python3', 'benches/routed_race.py', *argv])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
