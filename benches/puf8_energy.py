"""Energy of one evaluation of osm_puf8, its held and idle currents and L's pin capacitance, with a hand check.

python3 benches/puf8_energy.py [--corner typ,slow] [--netlist build/extracted/osm_puf8.spice] [--jobs 2]
                               [--work FOLDER] [--report reports/puf8_energy.txt]
"""
import argparse
import hashlib
import math
import os
import re
import shlex
import shutil
import sys
import tempfile
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from osmira import spice  # noqa: E402
from osmira.char import ARB_STORED, CORNERS, SLEW_HIGH, SLEW_LOW  # noqa: E402
from osmira.char.measure import TAIL, MeasureError, charge, energy, read_wrdata, value_at  # noqa: E402
from osmira.circuits.puf8 import PORTS, STAGES, rails  # noqa: E402

CELL = "osm_puf8"
NETLIST = ROOT / "build" / "extracted" / "osm_puf8.spice"
REPORT = ROOT / "reports" / "puf8_energy.txt"
RACE_DECK = ROOT / "benches" / "puf_chain.sp"
WORKERS = 2

# challenge bits c0 to c7, 1 crossing the stage
CHALLENGES = {"straight": "00000000", "crossed": "11111111", "alternating": "01010101"}

# STIMULUS
LAUNCH_PS = 100                    # start of L's rise
RAMP_SLEW_PS = 18.6                # 20 to 80%, the kit's first slew index
STEP_PS = 1

# Launch and return phases. The last output settles about 1.05 and 1.8 ns
# into them at typ and 1.72 and 2.9 ns at slow. A step of 0.5p moved the
# typ energies by less than 0.01%.
PHASE_PS = {"tt": (2000, 3000), "ss": (3000, 4500)}

# every rail, Q and QB within this share of the supply of its rail over the
# last tenth of each phase, where the standing current is taken
SETTLED = 0.1

# HELD STATE
# The operating point with L high lands on the latch's metastable point,
# because ngspice falls back to gmin stepping and drops any .nodeset. The held
# state is set by .ic on the latch nodes instead, released, and its current
# is the mean over the end of a short hold.
HOLD_PS = 200
HOLD_MEAN_PS = 100
LATCH_PREFIX = "xarbiter_"         # the arbiter instance's nets in the flat extraction

# The hand figure leaves out short-circuit current and counts every coupling
# capacitor as grounded, so a run sits somewhat above it. The evaluation
# energy over the hand figure must lie within this band, which is narrower
# than a factor of 2, so an error of 2 in either figure cannot pass.
HAND_BAND = (0.9, 1.4)

KIT_DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
DEVICE_VALUES = ("cgg", "cgsol", "cgdol", "cjd", "cjs")
FIGURE_LINE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)", re.M)

# report columns and their widths
COLUMNS = (("corner", 6), ("class", 11), ("challenge", 9), ("launch_fj", 9), ("return_fj", 9),
           ("evaluation_fj", 13), ("hand_fj", 9), ("ratio", 6), ("held_na", 8), ("idle_na", 8),
           ("l_charge_fc", 11), ("l_pin_ff", 8), ("winner", 6))


class BenchError(Exception):
    pass


# NETLIST
def rail_nets():
    """Rail nets of the slice, stage0's outputs first, in lower case as the extraction names them."""
    return [net.lower() for stage in range(1, STAGES + 1) for net in rails(stage)]


def static_nets():
    """Ports that the deck holds or drives itself: supplies, L and the challenge."""
    return {port.lower() for port in PORTS if port not in ("Q", "QB")}


def read_netlist(text):
    """(ports, capacitors, devices) of the slice: capacitors as (net, net, F), devices as (name, model, d, g, s)."""
    try:
        ports, body = spice.subckt_body(text, CELL)
    except spice.SpiceError as err:
        raise BenchError(str(err)) from None
    if sorted(port.upper() for port in ports) != sorted(PORTS) or len(set(ports)) != len(ports):
        raise BenchError(f"{CELL}: ports {' '.join(ports)} are not {' '.join(PORTS)}")
    capacitors, devices = [], []
    for words in body:
        kind = words[0][0].lower()
        if kind == "c":
            if len(words) < 4:
                raise BenchError(f"{CELL}: capacitor line {' '.join(words)!r} has no value")
            try:
                capacitors.append((words[1].lower(), words[2].lower(), spice.value(words[3])))
            except spice.SpiceError as err:
                raise BenchError(f"{CELL}: capacitor {words[0]}: {err}") from None
        elif kind == "x":
            if len(words) < 6 or words[5].lower() not in KIT_DEVICES:
                raise BenchError(f"{CELL}: {words[0]} is not a kit transistor; the hand check needs a flat netlist")
            devices.append((words[0].lower(), words[5].lower(), words[1].lower(), words[2].lower(), words[3].lower()))
    if not capacitors or not devices:
        raise BenchError(f"{CELL}: {len(capacitors)} capacitors and {len(devices)} kit transistors; "
                         "the hand check needs both")
    nets = slice_nets(capacitors, devices)
    wanted = rail_nets() + [f"{LATCH_PREFIX}{node.lower()}" for node in ARB_STORED["Q"]]
    missing = [net for net in wanted if net not in nets]
    if missing:
        raise BenchError(f"{CELL}: no net {', '.join(missing)} in the netlist")
    return ports, capacitors, devices


def slice_nets(capacitors, devices):
    nets = {net for first, second, _ in capacitors for net in (first, second)}
    return nets | {net for device in devices for net in device[2:]}


def switching_nets(capacitors, devices):
    """Every net of the slice that the deck does not hold, sorted: the rails, inner nodes, Q and QB."""
    return sorted(slice_nets(capacitors, devices) - static_nets() - {"0", "gnd"})


def node(net):
    """Deck node of a slice net: Q and QB are ports, the rest are inside xdut."""
    return net if net in ("q", "qb") else f"xdut.{net}"


def capture_load(text=None):
    """Load on Q and on QB: the capture flop's D pin of puf_chain.sp."""
    try:
        _, circuit = spice.deck_circuit(RACE_DECK.read_text() if text is None else text, RACE_DECK.name)
    except (spice.SpiceError, OSError) as err:
        raise BenchError(str(err)) from None
    found = re.search(r"^\.param capture=(\S+)$", circuit, re.M)
    if not found:
        raise BenchError(f"{RACE_DECK.name}: no .param capture")
    try:
        return spice.value(found.group(1))
    except spice.SpiceError as err:
        raise BenchError(f"{RACE_DECK.name}: {err}") from None


# DECKS
def ramp_ps():
    return RAMP_SLEW_PS / (SLEW_HIGH - SLEW_LOW)


def windows(corner):
    """(launch start, launch stop, return stop) in s."""
    launch, back = PHASE_PS[corner.process]
    start = LAUNCH_PS * 1e-12
    return start, start + launch * 1e-12, start + (launch + back) * 1e-12


def probes():
    return [f"v({node(net)})" for net in rail_nets()] + ["v(q)", "v(qb)", "i(vvdd)", "i(vlaunch)"]


def circuit_lines(corner, bits, path, ports, capture, launch):
    """Models, the slice and its sources; launch is the L source's value."""
    if len(bits) != STAGES or set(bits) - {"0", "1"}:
        raise BenchError(f"challenge {bits!r} is not {STAGES} bits")
    vdd = corner.vdd
    lines = [spice.CORNER_LIB.format(process=corner.process), f".include {Path(path).resolve()}",
             f".temp {corner.temp}", f"vvdd vdd 0 {vdd}", "vvss vss 0 0", f"vlaunch l 0 {launch}"]
    nets = {"L": "l", "Q": "q", "QB": "qb", "VDD": "vdd", "VSS": "vss"}
    for stage, bit in enumerate(bits):
        lines += [f"vc{stage} c{stage} 0 {vdd * int(bit)}", f"vcn{stage} cn{stage} 0 {vdd * (1 - int(bit))}"]
        nets.update({f"C{stage}": f"c{stage}", f"C{stage}_N": f"cn{stage}"})
    lines += [f"xdut {' '.join(nets[port.upper()] for port in ports)} {CELL}",
              f"cloadq q 0 {capture}", f"cloadqb qb 0 {capture}"]
    return lines


def transient_deck(corner, name, bits, path, ports, capture):
    """One evaluation: L rises at LAUNCH_PS and falls at the end of the launch phase."""
    vdd = corner.vdd
    start, middle, stop = (at * 1e12 for at in windows(corner))
    ramp = ramp_ps()
    launch = (f"dc 0 pwl(0 0 {start:.6g}p 0 {start + ramp:.6g}p {vdd} {middle:.6g}p {vdd} "
              f"{middle + ramp:.6g}p 0)")
    lines = [f"osm_puf8 evaluation {corner.name} {name} {bits}, written by benches/puf8_energy.py"]
    lines += circuit_lines(corner, bits, path, ports, capture, launch)
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option noinit",
        f"tran {STEP_PS}p {stop:.6g}p 0 {STEP_PS}p",
        f"wrdata {deck_name('energy', corner, name)}.txt {' '.join(probes())}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def value_path(device, model, key):
    # each kit device is a subcircuit around one PSP instance named after the model
    return f"@n.xdut.{device}.n{model}[{key}]"


def states_deck(corner, name, bits, path, ports, capture, winner, nets, devices):
    """Idle operating point with L low, then the held state with L high and the latch set to winner."""
    vdd = corner.vdd
    latch = " ".join(f"v({node(LATCH_PREFIX + key.lower())})={vdd * level}"
                     for key, level in ARB_STORED[winner].items())
    values = [value_path(device, model, key) for device, model, *_ in devices for key in DEVICE_VALUES]
    lines = [f"osm_puf8 states {corner.name} {name} {bits}, {winner} won, written by benches/puf8_energy.py"]
    lines += circuit_lines(corner, bits, path, ports, capture, "dc 0")
    lines += [f".ic {latch}", ".control", "set num_threads=1", "option noinit", "op", 'echo "STATE idle"',
              "print i(vvdd)"]
    lines += [f"print v({node(net)})" for net in nets]
    lines += [f"print {value}" for value in values]
    lines += [
        f"alter vlaunch dc = {vdd}",
        f"tran {STEP_PS}p {HOLD_PS}p",
        'echo "STATE held"',
        f"meas tran held_current avg i(vvdd) from={HOLD_PS - HOLD_MEAN_PS}p to={HOLD_PS}p",
        "let last = length(time) - 1",
    ]
    lines += [f"print v({node(net)})[last]" for net in nets]
    lines += [f"print {value}" for value in values]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def deck_name(kind, corner, name):
    return f"{kind}_{corner.name}_{name}"


# EVALUATION
def extreme(time, volts, start, stop, target):
    """Largest distance of volts from target over [start, stop], the ends interpolated."""
    inside = [abs(v - target) for t, v in zip(time, volts) if start < t < stop]
    ends = [abs(value_at(time, volts, at) - target) for at in (start, stop)]
    return max(inside + ends)


def level(time, volts, start, stop, vdd):
    """1 or 0 when volts stays within SETTLED of VDD or of ground over [start, stop], else None."""
    if extreme(time, volts, start, stop, vdd) <= SETTLED * vdd:
        return 1
    if extreme(time, volts, start, stop, 0.0) <= SETTLED * vdd:
        return 0
    return None


def decision(q, qb, label):
    """Q or QB from the levels at the end of the launch."""
    if q == 1 and qb == 1:
        raise BenchError(f"{label}: the arbiter leaves both Q and QB high after the launch")
    if q == 0 and qb == 0:
        raise BenchError(f"{label}: the arbiter leaves both Q and QB low after the launch")
    for pin, found in (("Q", q), ("QB", qb)):
        if found is None:
            raise BenchError(f"{label}: {pin} is not within {SETTLED:.0%} of a rail at the end of the launch")
    return "Q" if q == 1 else "QB"


def evaluation(text, corner, label):
    """Energies (J), L's charge (C) and the winner of one run, from its wrdata text."""
    try:
        return _evaluation(text, corner, label)
    except MeasureError as err:
        message = str(err)
        raise BenchError(message if message.startswith(label) else f"{label}: {message}") from None


def _evaluation(text, corner, label):
    waves = read_wrdata(text, probes(), label)
    time, vdd = waves.time, corner.vdd
    start, middle, stop = windows(corner)
    if time[0] > 0 or time[-1] < stop * (1 - 1e-9):
        raise BenchError(f"{label}: run from {time[0]:.4g} to {time[-1]:.4g} s does not cover {stop:.4g} s")
    outputs = [f"v({node(net)})" for net in rail_nets()] + ["v(q)", "v(qb)"]

    # IDLE AT THE LAUNCH
    for probe in outputs:
        if abs(value_at(time, waves[probe], start)) > SETTLED * vdd:
            raise BenchError(f"{label}: {probe} is not low at the launch")

    # LAUNCH
    tail = middle - TAIL * (middle - start)
    for probe in outputs[:-2]:
        if level(time, waves[probe], tail, middle, vdd) != 1:
            raise BenchError(f"{label}: {probe} is not within {SETTLED:.0%} of {vdd:g} V at the end of the launch")
    winner = decision(level(time, waves["v(q)"], tail, middle, vdd), level(time, waves["v(qb)"], tail, middle, vdd),
                      label)

    # RETURN
    tail = stop - TAIL * (stop - middle)
    for probe in outputs:
        if level(time, waves[probe], tail, stop, vdd) != 0:
            raise BenchError(f"{label}: {probe} is not within {SETTLED:.0%} of 0 V at the end of the return")

    # ENERGY AND CHARGE
    found = {"launch": energy(waves, "i(vvdd)", vdd, start, middle),
             "return": energy(waves, "i(vvdd)", vdd, middle, stop),
             "l_charge": charge(waves, "i(vlaunch)", start, middle)}
    for name, value in found.items():
        if not math.isfinite(value) or value <= 0:
            raise BenchError(f"{label}: {name} {value:.4g} is not positive")
    found["evaluation"] = found["launch"] + found["return"]
    found["l_pin"] = found["l_charge"] / vdd
    found["winner"] = winner
    return found


# STATES
def read_states(text, nets, devices, label):
    """{state: (VDD current A, {net: V}, {(device, key): value})} for idle and held, from the states deck's output."""
    parts = re.split(r"^STATE (idle|held)\s*$", text, flags=re.M)
    if len(parts) != 5 or parts[1::2] != ["idle", "held"]:
        raise BenchError(f"{label}: the idle and held states are not both printed, once each")
    found = {}
    for state, body in zip(parts[1::2], parts[2::2]):
        printed = {}
        for key, word in FIGURE_LINE.findall(body):
            key = key.lower()
            if key in printed:
                raise BenchError(f"{label}: {key} printed twice in the {state} state")
            printed[key] = word
        suffix = "[last]" if state == "held" else ""
        wanted = [("current", "held_current" if state == "held" else "i(vvdd)")]
        wanted += [(net, f"v({node(net)}){suffix}") for net in nets]
        wanted += [((device, key), value_path(device, model, key)) for device, model, *_ in devices
                   for key in DEVICE_VALUES]
        numbers = {}
        for owner, name in wanted:
            word = printed.get(name.lower())
            if word is None:
                raise BenchError(f"{label}: {name} not printed in the {state} state")
            if not spice.NUMBER.fullmatch(word) or not math.isfinite(float(word)):
                raise BenchError(f"{label}: {name} = {word!r} in the {state} state is not a number")
            numbers[owner] = float(word)
        current = -numbers.pop("current")
        if current <= 0:
            raise BenchError(f"{label}: {state} current {current:.4g} A is not positive")
        volts = {net: numbers[net] for net in nets}
        values = {owner: number for owner, number in numbers.items() if isinstance(owner, tuple)}
        found[state] = (current, volts, values)
    return found


def check_held(volts, winner, vdd, label):
    """The held state must keep the run's winner."""
    expected = {"q": vdd if winner == "Q" else 0.0, "qb": vdd if winner == "QB" else 0.0}
    for net, target in expected.items():
        if abs(volts[net] - target) > SETTLED * vdd:
            raise BenchError(f"{label}: the held state has {net.upper()} at {volts[net]:.4g} V, "
                             f"but {winner} won the run")


# HAND CALCULATION
def fixed_levels(vdd, bits, launch):
    """{net: V} of the nets the deck holds, with L at launch."""
    levels = {"vdd": vdd, "vss": 0.0, "l": launch}
    for stage, bit in enumerate(bits):
        levels.update({f"c{stage}": vdd * int(bit), f"c{stage}_n": vdd * (1 - int(bit))})
    return levels


def physical_drain(model, drain, source, volts):
    """The channel terminal that the model takes as drain: the higher for NMOS, the lower for PMOS."""
    if volts[drain] == volts[source]:
        return drain
    higher = drain if volts[drain] > volts[source] else source
    lower = source if higher == drain else drain
    return higher if model.endswith("nmos") else lower


def device_caps(devices, volts, values, nets):
    """{net: F} of the devices in one state.

    A gate takes cgg and both overlaps. A channel terminal takes the junction
    and overlap of the side the model takes it for, by the terminal voltages.
    """
    caps = dict.fromkeys(nets, 0.0)
    for name, model, drain, gate, source in devices:
        value = {key: values[(name, key)] for key in DEVICE_VALUES}
        if gate in caps:
            caps[gate] += value["cgg"] + value["cgsol"] + value["cgdol"]
        if drain == source:
            continue
        taken = physical_drain(model, drain, source, volts)
        for terminal in (drain, source):
            if terminal in caps:
                side = "d" if terminal == taken else "s"
                caps[terminal] += value[f"cj{side}"] + value[f"cg{side}ol"]
    return caps


def wiring_caps(capacitors, nets):
    """{net: F} of the extracted capacitors, each counted in full on both of its nets."""
    caps = dict.fromkeys(nets, 0.0)
    for first, second, farads in capacitors:
        if first == second:
            continue
        for net in (first, second):
            if net in caps:
                caps[net] += farads
    return caps


def hand(capacitors, devices, states, capture, vdd, bits):
    """Energy of one evaluation: VDD times the sum over the nets of C times the net's swing.

    Each net is charged from VDD once in an evaluation, by its swing between
    the idle and the held state. C is the extracted capacitors on the net, the
    devices' capacitance on it as the mean of the two states, and the capture
    load on Q and QB.
    """
    _, idle, idle_values = states["idle"]
    _, held, held_values = states["held"]
    nets = sorted(idle)
    wiring = wiring_caps(capacitors, nets)
    at_idle = device_caps(devices, idle | fixed_levels(vdd, bits, 0.0), idle_values, nets)
    at_held = device_caps(devices, held | fixed_levels(vdd, bits, vdd), held_values, nets)
    total = 0.0
    for net in nets:
        load = capture if net in ("q", "qb") else 0.0
        total += (wiring[net] + (at_idle[net] + at_held[net]) / 2 + load) * abs(held[net] - idle[net])
    if not math.isfinite(total) or total <= 0:
        raise BenchError(f"hand check: switched charge {total:.4g} C is not positive")
    return vdd * total


def agrees(measured, by_hand):
    if by_hand <= 0:
        raise BenchError(f"hand figure {by_hand:.4g} J is not positive")
    low, high = HAND_BAND
    return low <= measured / by_hand <= high


# RUN
def load(path):
    """(bytes, ports, capacitors, devices) of the netlist."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no netlist {path}; run signoff extract signoff/osmira.toml {CELL}")
    data = path.read_bytes()
    return (data, *read_netlist(data.decode(errors="replace")))


def run_point(corner, name, netlist, ports, capacitors, devices, capture, folder):
    bits = CHALLENGES[name]
    label = deck_name("energy", corner, name)
    try:
        spice.run(transient_deck(corner, name, bits, netlist, ports, capture), label, folder)
        data = (Path(folder) / f"{label}.txt").read_text()
    except (spice.SpiceError, OSError) as err:
        raise BenchError(str(err)) from None
    found = evaluation(data, corner, label)

    nets = switching_nets(capacitors, devices)
    label = deck_name("states", corner, name)
    try:
        text = spice.run(states_deck(corner, name, bits, netlist, ports, capture, found["winner"], nets, devices),
                         label, folder)
    except spice.SpiceError as err:
        raise BenchError(str(err)) from None
    states = read_states(text, nets, devices, label)
    check_held(states["held"][1], found["winner"], corner.vdd, label)
    by_hand = hand(capacitors, devices, states, capture, corner.vdd, bits)
    return {"corner": corner, "class": name, "challenge": bits, **found, "held": states["held"][0],
            "idle": states["idle"][0], "hand": by_hand,
            "ratio": found["evaluation"] / by_hand, "agrees": agrees(found["evaluation"], by_hand)}


def measure(corners, names, netlist, folder, jobs=WORKERS):
    """Rows of every corner and challenge class, and the netlist's sha256.

    The netlist is copied into the run folder first, so an extraction that
    lands during the run cannot mix two layouts.
    """
    data, ports, capacitors, devices = load(netlist)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / f"{CELL}.spice"
    copy.write_bytes(data)
    capture = capture_load()
    points = [(corner, name) for corner in corners for name in names]
    with ThreadPoolExecutor(jobs) as pool:
        rows = list(pool.map(lambda point: run_point(*point, copy, ports, capacitors, devices, capture, folder),
                             points))
    return rows, hashlib.sha256(data).hexdigest()


# REPORT
def report(rows, shown, digest, command):
    lines = [
        "# generated by python3 benches/puf8_energy.py, do not edit",
        f"# command: {command}",
        f"# {CELL} on {shown} (sha256 {digest[:16]}), Q and QB each loaded with the capture pin of "
        "benches/puf_chain.sp",
        "# corners: " + ", ".join(f"{corner.name} ({corner.process}, {corner.vdd:.2f} V, {corner.temp:g} C)"
                                  for corner in dict.fromkeys(row["corner"] for row in rows)),
        f"# L: its own source, ramps of {RAMP_SLEW_PS} ps 20 to 80%; launch and return phases of "
        + ", ".join(f"{launch} and {back} ps at {process}" for process, (launch, back) in PHASE_PS.items()),
        "# launch, return: energy from VDD over each phase, less its standing current (the mean over the phase's last",
        "#   tenth) times the phase; evaluation = launch + return",
        "# hand: VDD times the sum over the nets of C times the net's swing between the idle and held states, C being",
        "#   the extracted capacitors, the devices' operating-point capacitance (mean of the two states) and the load;",
        f"#   ratio = evaluation / hand, which must lie within {HAND_BAND[0]} to {HAND_BAND[1]}",
        "# idle: VDD current at the operating point with L low; held: mean VDD current over the last "
        f"{HOLD_MEAN_PS} ps of a {HOLD_PS} ps",
        "#   hold with L high, started from the operating point with the latch set to the winner by .ic",
        "# l_charge: charge from L's source over the launch phase, less its standing current; l_pin = l_charge / VDD",
        "# winner: Q when rail A arrived first",
        "  ".join(f"{name:>{width}}" for name, width in COLUMNS),
    ]
    for row in rows:
        values = [row["corner"].name, row["class"], row["challenge"], f"{row['launch'] * 1e15:.2f}",
                  f"{row['return'] * 1e15:.2f}", f"{row['evaluation'] * 1e15:.2f}", f"{row['hand'] * 1e15:.2f}",
                  f"{row['ratio']:.3f}", f"{row['held'] * 1e9:.4g}", f"{row['idle'] * 1e9:.4g}",
                  f"{row['l_charge'] * 1e15:.3f}", f"{row['l_pin'] * 1e15:.3f}", row["winner"]]
        lines.append("  ".join(f"{value:>{width}}" for value, (_, width) in zip(values, COLUMNS)))
    return lines


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="benches/puf8_energy.py")
    parser.add_argument("--corner", default="typ,slow")
    parser.add_argument("--netlist", default=str(NETLIST))
    parser.add_argument("--jobs", type=int, default=WORKERS, help="ngspice runs at once")
    parser.add_argument("--work", help="folder for the decks and their output (default: a new temporary folder)")
    parser.add_argument("--report", default=str(REPORT))
    args = parser.parse_args(argv)
    try:
        corners = [CORNERS[name] for name in args.corner.split(",")]
    except KeyError as err:
        print(f"puf8_energy: no corner {err}", file=sys.stderr)
        return 2
    if args.jobs < 1:
        print("puf8_energy: --jobs must be 1 or more", file=sys.stderr)
        return 2
    if not os.environ.get("PDK_ROOT"):
        print("puf8_energy: PDK_ROOT is not set", file=sys.stderr)
        return 2
    began = clock.monotonic()
    folder = Path(args.work) if args.work else Path(tempfile.mkdtemp(prefix="puf8_energy-"))
    path = Path(args.netlist)
    shown = path.resolve().relative_to(ROOT) if path.resolve().is_relative_to(ROOT) else path
    try:
        rows, digest = measure(corners, list(CHALLENGES), path, folder, args.jobs)
    except BenchError as err:
        print(f"puf8_energy: {err}", file=sys.stderr)
        print(f"puf8_energy: decks and output are in {folder}", file=sys.stderr)
        return 2
    lines = report(rows, shown, digest, shlex.join(["python3", "benches/puf8_energy.py", *argv]))
    Path(args.report).parent.mkdir(parents=True, exist_ok=True)
    Path(args.report).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    print(f"wrote {args.report} in {clock.monotonic() - began:.0f} s")
    found = [row for row in rows if not row["agrees"]]
    for row in found:
        print(f"FAIL {row['corner'].name} {row['class']}: evaluation {row['evaluation'] * 1e15:.2f} fJ against "
              f"{row['hand'] * 1e15:.2f} fJ by hand, ratio {row['ratio']:.3f} outside {HAND_BAND[0]} to "
              f"{HAND_BAND[1]}")
    if args.work:
        print(f"decks and output are in {folder}")
    else:
        shutil.rmtree(folder, ignore_errors=True)
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
