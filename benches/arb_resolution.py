"""Resolution time of osm_arb_2 against input skew, on the extracted netlists, with a hand check of its slope.

python3 benches/arb_resolution.py [--corner typ,slow] [--netlists build/extracted] [--report reports/arb_resolution.txt]
"""
import argparse
import math
import re
import shlex
import shutil
import sys
import tempfile
import time as clock
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from osmira import spice  # noqa: E402
from osmira.char import CORNERS, DELAY_LEVEL  # noqa: E402
from osmira.char.measure import MeasureError, crossing, crossings, read_wrdata  # noqa: E402

RACE = ROOT / "benches" / "arb_race.sp"
OFFSET = ROOT / "benches" / "arb_offset.sp"
NETLISTS = ROOT / "build" / "extracted"
REPORT = ROOT / "reports" / "arb_resolution.txt"
CELLS = ("osm_pufsw_2", "osm_arb_2")
ARBITER = "osm_arb_2"
SKEWS_PS = (10, 3, 1, 0.5, 0.3, 0.2, 0.1)
SIDES = ("A", "B")
PROBES = ("v(a)", "v(b)", "v(q)", "v(qb)")
WINNERS = {"A": "Q", "B": "QB"}
WORKERS = 2

# an output is decided within this share of the supply of its rail, as in arb_race
DECIDED = 0.1

# the slope is fitted over the skews at or below this, well inside the
# logarithmic range
FIT_PS = 1.0

# the metastable operating point has N_A and N_B within this share of the supply
BALANCED = 0.02

# the hand slope must agree with the fitted one within this factor, which a
# factor of 2 in tau or in the slope cannot meet
HAND_FACTOR = 1.4

# operating-point values of each device that the hand check reads
DEVICE_VALUES = ("gm", "gds", "cgg", "cgsol", "cgdol", "cjd", "cjs")


class BenchError(Exception):
    pass


# DECKS
def race_circuit(text=None):
    """The title and the circuit of arb_race.sp, everything before its control block."""
    try:
        return spice.deck_circuit(RACE.read_text() if text is None else text, RACE.name)
    except spice.SpiceError as err:
        raise BenchError(str(err)) from None


def header(corner, paths):
    lines = [f".lib cornerMOSlv.lib mos_{corner.process}"]
    lines += [f".include {Path(path).resolve()}" for path in paths]
    lines += [f".temp {corner.temp}", f".param vdd={corner.vdd}"]
    return lines


def deck_name(corner, side):
    return f"resolution_{corner.name}_{side.lower()}"


def point_file(corner, side, index):
    return f"{deck_name(corner, side)}.p{index}.txt"


def sweep_deck(corner, side, paths, skews=SKEWS_PS, race=None):
    """One launch of arb_race's first window at each skew, side first, each written to its own file."""
    if side not in SIDES:
        raise BenchError(f"side {side!r} is not A or B")
    _, circuit = race_circuit(race)
    lines = [f"osm_arb_2 resolution {corner.name} {side} first, written by benches/arb_resolution.py"]
    lines += header(corner, paths)
    lines += [circuit.strip("\n"), ".save v(a) v(b)"]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option noinit"]
    for index, skew in enumerate(skews):
        lines += [
            f"alterparam order={1 if side == 'A' else -1}",
            f"alterparam skew={skew:g}p",
            "reset",
            "tran $&step $&end1 0 $&step",
            f"wrdata {point_file(corner, side, index)} {' '.join(PROBES)}",
        ]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def offset_deck(corner, paths, text=None):
    """arb_offset.sp as signoff runs it: the models, netlists, temperature and supply after its title line."""
    text = OFFSET.read_text() if text is None else text
    title, body = text.split("\n", 1)
    return "\n".join([title, *header(corner, paths), body])


def operating_deck(corner, paths, devices, nets):
    """The arbiter alone with A and B high, at its metastable point, with the capture load of arb_race."""
    _, circuit = race_circuit()
    capture = re.search(r"^\.param capture=(\S+)$", circuit, re.M)
    if not capture:
        raise BenchError(f"{RACE.name}: no .param capture")
    lines = [f"osm_arb_2 metastable point {corner.name}, written by benches/arb_resolution.py"]
    lines += header(corner, paths)
    lines += [
        "vdd vdd 0 {vdd}",
        "vss vss 0 0",
        "va a 0 {vdd}",
        "vb b 0 {vdd}",
        f"xdut a b q qb vdd vss {ARBITER}",
        f"cloadq q 0 {capture.group(1)}",
        f"cloadqb qb 0 {capture.group(1)}",
        ".control",
        "set num_threads=1",
        "op",
    ]
    lines += [f"print v({probe(net)})" for net in nets]
    for name, model in devices:
        lines += [f"print {value_path(name, model, key)}" for key in DEVICE_VALUES]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def probe(net):
    """Deck node of an arbiter net, with the ports as the operating deck connects them."""
    ports = {"a": "a", "b": "b", "q": "q", "qb": "qb", "vdd": "vdd", "vss": "vss"}
    return ports.get(net.lower(), f"xdut.{net.lower()}")


def value_path(name, model, key):
    # each kit device is a subcircuit around one PSP instance named after the model
    return f"@n.xdut.{name.lower()}.n{model.lower()}[{key}]"


# WAVEFORMS
@dataclass(frozen=True)
class Point:
    corner: str
    skew_ps: float
    first: str                     # side launched first
    pin_skew_ps: float             # later minus earlier 50% crossing at the arbiter's inputs
    winner: str                    # Q, QB, or "" when undecided
    resolution_ps: float           # nan when undecided
    loser_peak: float              # highest level of the other output, as a share of the supply

    @property
    def right(self):
        return self.winner == WINNERS[self.first]


def later_input(t_a, t_b):
    """(side, time) of the input that crosses 50% last."""
    if t_a == t_b:
        raise BenchError("A and B cross 50% at the same time")
    return ("B", t_b) if t_b > t_a else ("A", t_a)


def winner(q_end, qb_end, vdd):
    """Q or QB, whichever stands within DECIDED of VDD with the other within DECIDED of 0; "" otherwise."""
    high, low = (1 - DECIDED) * vdd, DECIDED * vdd
    if q_end > high and qb_end < low:
        return "Q"
    if qb_end > high and q_end < low:
        return "QB"
    return ""


def measure(text, vdd, corner, skew_ps, side, label):
    """One Point from the wrdata text of one launch."""
    try:
        waves = read_wrdata(text, PROBES, label)
    except MeasureError as err:
        raise BenchError(str(err)) from None
    time, level = waves.time, DELAY_LEVEL * vdd
    arrivals = {}
    for pin in "ab":
        volts = waves[f"v({pin})"]
        at = crossing(time, volts, level, True, time[0])
        if at is None:
            raise BenchError(f"{label}: {pin.upper()} never rises through {DELAY_LEVEL:.0%}")
        count = crossings(time, volts, level, time[0], math.inf)
        if count != 1:
            raise BenchError(f"{label}: {pin.upper()} crosses {DELAY_LEVEL:.0%} {count} times")
        arrivals[pin] = at
    last, later = later_input(arrivals["a"], arrivals["b"])
    if last == side:
        raise BenchError(f"{label}: {side} was launched first but reaches the arbiter last")

    # DECISION
    found = winner(waves["v(q)"][-1], waves["v(qb)"][-1], vdd)
    pin_skew = (later - min(arrivals.values())) * 1e12
    if not found:
        return Point(corner, skew_ps, side, pin_skew, "", math.nan, math.nan)
    other = "QB" if found == "Q" else "Q"
    volts = waves[f"v({found.lower()})"]
    count = crossings(time, volts, level, time[0], math.inf)
    if count != 1:
        raise BenchError(f"{label}: {found} crosses {DELAY_LEVEL:.0%} {count} times")
    at = crossing(time, volts, level, True, time[0])
    if at is None or at <= later:
        raise BenchError(f"{label}: {found} rises before the later input arrives")
    peak = max(waves[f"v({other.lower()})"]) / vdd
    return Point(corner, skew_ps, side, pin_skew, found, (at - later) * 1e12, peak)


# SLOPE
def slope(points, limit=FIT_PS):
    """Least-squares resolution time per decade of pin skew (ps, positive) over the decided points up to limit."""
    chosen = [point for point in points if point.skew_ps <= limit and point.winner]
    if len({point.skew_ps for point in chosen}) < 2:
        raise BenchError(f"fewer than two skews at or below {limit} ps were decided")
    xs = [math.log10(point.pin_skew_ps) for point in chosen]
    ys = [point.resolution_ps for point in chosen]
    mean_x, mean_y = sum(xs) / len(xs), sum(ys) / len(ys)
    spread = sum((x - mean_x) ** 2 for x in xs)
    return -sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread


# HAND CHECK
def arbiter_devices(text):
    """[(name, model, drain, gate, source)] of the kit transistors in the arbiter's netlist."""
    try:
        _, body = spice.subckt_body(text, ARBITER)
    except spice.SpiceError as err:
        raise BenchError(str(err)) from None
    devices = []
    for words in body:
        if words[0][0] in "xX" and len(words) >= 6 and words[5].lower() in ("sg13_lv_nmos", "sg13_lv_pmos"):
            devices.append((words[0], words[5].lower(), words[1].lower(), words[2].lower(), words[3].lower()))
        elif words[0][0] in "mM":
            raise BenchError(f"{ARBITER}: {words[0]} is an M line; the kit transistors are X subcircuits")
    if not devices:
        raise BenchError(f"{ARBITER}: no kit transistors in the netlist")
    return devices


def capacitors(text):
    """[(node, node, F)] of the C lines of the arbiter's netlist."""
    try:
        _, body = spice.subckt_body(text, ARBITER)
        return [(words[1].lower(), words[2].lower(), spice.value(words[3])) for words in body
                if words[0][0] in "cC" and len(words) >= 4]
    except spice.SpiceError as err:
        raise BenchError(str(err)) from None


def read_operating(text, devices, nets):
    """({net: V}, {(device, value): number}) from the printed operating point."""
    found = {}
    for name, number in re.findall(r"^(\S+) = (\S+)$", text, re.M):
        found[name.lower()] = number
    volts, values = {}, {}
    wanted = [(f"v({probe(net)})", net, None) for net in nets]
    wanted += [(value_path(name, model, key), name, key) for name, model, *_ in devices for key in DEVICE_VALUES]
    for printed, owner, key in wanted:
        word = found.get(printed.lower())
        if word is None:
            raise BenchError(f"operating point: {printed} not printed")
        if not spice.NUMBER.fullmatch(word) or not math.isfinite(float(word)):
            raise BenchError(f"operating point: {printed} = {word!r} is not a number")
        if key is None:
            volts[owner] = float(word)
        else:
            values[(owner, key)] = float(word)
    return volts, values


def node_terms(node, far, devices, caps, volts, values):
    """(capacitance, conductance) of one latch node at the metastable point.

    The conductance is the transconductance of the devices that the far node
    gates, less the output conductance on the node. Every capacitance between
    the two nodes counts twice, because they move in opposite directions.
    A channel terminal takes the junction and overlap of the side the model
    takes as drain or source, by the terminal voltages.
    """
    capacitance, conductance = 0.0, 0.0
    for name, model, drain, gate, source in devices:
        value = {key: values[(name, key)] for key in DEVICE_VALUES}
        if gate == node:
            capacitance += value["cgg"] + value["cgsol"] + value["cgdol"]
            if far in (drain, source):
                far_is_drain = physical_drain(model, drain, source, volts) == far
                capacitance += value["cgdol"] if far_is_drain else value["cgsol"]
        if node in (drain, source) and drain != source:
            is_drain = physical_drain(model, drain, source, volts) == node
            overlap = value["cgdol"] if is_drain else value["cgsol"]
            capacitance += (value["cjd"] if is_drain else value["cjs"]) + overlap
            if gate == far:
                capacitance += overlap
                conductance += abs(value["gm"])
            conductance -= value["gds"]
    for first, second, farads in caps:
        if node in (first, second) and first != second:
            capacitance += 2 * farads if far in (first, second) else farads
    return capacitance, conductance


def physical_drain(model, drain, source, volts):
    """The channel terminal that the model treats as drain: the higher for NMOS, the lower for PMOS."""
    higher = drain if volts[drain] >= volts[source] else source
    lower = source if higher == drain else drain
    return higher if model.endswith("nmos") else lower


def hand_tau(devices, caps, volts, values, vdd):
    """(tau s, C F, G S) of the latch, the mean of its two nodes."""
    if abs(volts["n_a"] - volts["n_b"]) > BALANCED * vdd:
        raise BenchError(f"the operating point is not metastable: N_A {volts['n_a']:.4g} V, N_B {volts['n_b']:.4g} V")
    terms = [node_terms("n_a", "n_b", devices, caps, volts, values),
             node_terms("n_b", "n_a", devices, caps, volts, values)]
    capacitance = sum(term[0] for term in terms) / 2
    conductance = sum(term[1] for term in terms) / 2
    if capacitance <= 0 or conductance <= 0:
        raise BenchError(f"hand check: C {capacitance:.4g} F and G {conductance:.4g} S must be positive")
    return capacitance / conductance, capacitance, conductance


def agrees(fitted, hand):
    """True when the fitted and hand slopes are within HAND_FACTOR of each other."""
    if fitted <= 0 or hand <= 0:
        raise BenchError(f"slopes {fitted:.4g} and {hand:.4g} ps a decade must be positive")
    ratio = fitted / hand
    return 1 / HAND_FACTOR <= ratio <= HAND_FACTOR


# RUN
def netlist_paths(folder):
    paths = {cell: Path(folder) / f"{cell}.spice" for cell in CELLS}
    for cell, path in paths.items():
        if not path.is_file():
            raise BenchError(f"no netlist {path}; run signoff extract signoff/osmira.toml {' '.join(CELLS)}")
    return paths


def sweep(corner, side, paths, folder):
    text = sweep_deck(corner, side, list(paths.values()))
    try:
        spice.run(text, deck_name(corner, side), folder)
    except spice.SpiceError as err:
        raise BenchError(str(err)) from None
    points = []
    for index, skew in enumerate(SKEWS_PS):
        path = Path(folder) / point_file(corner, side, index)
        if not path.is_file():
            raise BenchError(f"{path.name} was not written")
        label = f"{corner.name} {side} first {skew:g} ps"
        points.append(measure(path.read_text(), corner.vdd, corner.name, skew, side, label))
    return points


def hand(corner, paths, folder):
    text = paths[ARBITER].read_text()
    devices, caps = arbiter_devices(text), capacitors(text)
    devices = [device for device in devices if {"n_a", "n_b"} & set(device[2:])]
    nets = sorted({net for device in devices for net in device[2:]})
    if not {"n_a", "n_b"} <= set(nets):
        raise BenchError(f"{ARBITER}: no devices on n_a and n_b")
    name = f"metastable_{corner.name}"
    try:
        output = spice.run(operating_deck(corner, list(paths.values()), [device[:2] for device in devices], nets),
                           name, folder)
    except spice.SpiceError as err:
        raise BenchError(str(err)) from None
    volts, values = read_operating(output, devices, nets)
    return hand_tau(devices, caps, volts, values, corner.vdd)


def offset(corner, paths, folder):
    name = f"offset_{corner.name}"
    try:
        output = spice.run(offset_deck(corner, list(paths.values())), name, folder)
        return spice.figures(output, ["offset_ps"], name)["offset_ps"]
    except spice.SpiceError as err:
        raise BenchError(str(err)) from None


def run(corners, netlists):
    paths = netlist_paths(netlists)
    jobs = [(corner, side) for corner in corners for side in SIDES]
    with tempfile.TemporaryDirectory(prefix="arb_resolution-") as folder:
        # every deck includes these copies, so an extraction landing mid-run cannot mix two layouts
        try:
            paths = {cell: Path(shutil.copy(path, Path(folder) / f"{cell}.spice")) for cell, path in paths.items()}
        except OSError as err:
            raise BenchError(str(err)) from None
        with ThreadPoolExecutor(WORKERS) as pool:
            sweeps = list(pool.map(lambda job: sweep(*job, paths, folder), jobs))
            hands = list(pool.map(lambda corner: hand(corner, paths, folder), corners))
            offsets = list(pool.map(lambda corner: offset(corner, paths, folder), corners))
    points = {corner.name: [] for corner in corners}
    for (corner, _), found in zip(jobs, sweeps):
        points[corner.name] += found
    summary = {}
    for corner, (tau, capacitance, conductance) in zip(corners, hands):
        fitted = slope(points[corner.name])
        expected = tau * math.log(10) * 1e12
        summary[corner.name] = {"decade": fitted, "tau": tau, "capacitance": capacitance,
                                "conductance": conductance, "hand_decade": expected,
                                "ratio": fitted / expected, "agrees": agrees(fitted, expected)}
    for corner, found in zip(corners, offsets):
        summary[corner.name]["offset"] = found
    return points, summary


# REPORT
def report(points, summary, command, paths):
    shown = [str(Path(path).resolve().relative_to(ROOT)) if Path(path).resolve().is_relative_to(ROOT) else str(path)
             for path in paths.values()]
    lines = [
        f"# generated by {command}, do not edit",
        f"# osm_arb_2 on {shown[1]}, driven by {shown[0]} and loaded as in benches/arb_race.sp",
        "# skew: between the two source edges; pin skew: between the 50% crossings of A and B at the arbiter",
        "# resolution: from the later input's 50% crossing to the winning output's 50% crossing",
        "# loser peak: highest level of the other output, in % of the supply",
        f"{'corner':6}  {'skew_ps':>7}  {'first':>5}  {'pin_skew_ps':>11}  {'winner':>6}  {'resolution_ps':>13}  "
        f"{'loser_peak_pct':>14}",
    ]
    for corner, found in points.items():
        for point in sorted(found, key=lambda point: (-point.skew_ps, point.first)):
            lines.append(f"{corner:6}  {point.skew_ps:7g}  {point.first:>5}  {point.pin_skew_ps:11.4f}  "
                         f"{point.winner or 'none':>6}  {point.resolution_ps:13.1f}  {100 * point.loser_peak:14.2f}")
    lines += [
        "",
        f"# slope: least-squares resolution time a decade of pin skew, both sides, skews up to {FIT_PS:g} ps",
        "# hand: tau = C / G at the metastable point (A and B high), C the node capacitance from the operating",
        "# point and the extracted capacitors with N_A to N_B counted twice, G the transconductance of the",
        "# cross-coupled pairs less the node's output conductance; hand slope = tau ln 10",
        f"{'corner':6}  {'slope_ps':>8}  {'tau_ps':>6}  {'c_ff':>5}  {'g_ms':>5}  {'hand_slope_ps':>13}  {'ratio':>5}",
    ]
    for corner, values in summary.items():
        lines.append(f"{corner:6}  {values['decade']:8.1f}  {values['tau'] * 1e12:6.1f}  "
                     f"{values['capacitance'] * 1e15:5.2f}  {values['conductance'] * 1e3:5.3f}  "
                     f"{values['hand_decade']:13.1f}  {values['ratio']:5.2f}")
    lines += [
        "",
        "# offset: source skew at which Q and QB swap, by benches/arb_offset.sp (bisected to 0.05 ps; positive when A",
        "# must lead)",
        f"{'corner':6}  {'offset_ps':>9}",
    ]
    lines += [f"{corner:6}  {values['offset']:9.4f}" for corner, values in summary.items()]
    return "\n".join(lines) + "\n"


def failures(points, summary):
    found = []
    for corner, rows in points.items():
        for point in rows:
            if not point.winner:
                found.append(f"{corner} {point.first} first {point.skew_ps:g} ps: undecided at the end of the window")
            elif not point.right:
                found.append(f"{corner} {point.first} first {point.skew_ps:g} ps: {point.winner} won")
    for corner, values in summary.items():
        if not values["agrees"]:
            found.append(f"{corner}: slope {values['decade']:.1f} ps a decade against {values['hand_decade']:.1f} "
                         f"by hand, more than a factor {HAND_FACTOR} apart")
    return found


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="benches/arb_resolution.py")
    parser.add_argument("--corner", default="typ,slow")
    parser.add_argument("--netlists", default=str(NETLISTS), help="folder with osm_arb_2.spice and osm_pufsw_2.spice")
    parser.add_argument("--report", default=str(REPORT))
    args = parser.parse_args(argv)
    try:
        corners = [CORNERS[name] for name in args.corner.split(",")]
    except KeyError as err:
        print(f"arb_resolution: no corner {err}", file=sys.stderr)
        return 2
    began = clock.monotonic()
    try:
        paths = netlist_paths(args.netlists)
        points, summary = run(corners, args.netlists)
    except BenchError as err:
        print(f"arb_resolution: {err}", file=sys.stderr)
        return 2
    command = shlex.join(["python3", "benches/arb_resolution.py", *argv])
    text = report(points, summary, command, paths)
    Path(args.report).parent.mkdir(parents=True, exist_ok=True)
    Path(args.report).write_text(text)
    print(text, end="")
    for corner, values in summary.items():
        print(f"hand check {corner}: tau = {values['capacitance'] * 1e15:.2f} fF / "
              f"{values['conductance'] * 1e3:.3f} mS = {values['tau'] * 1e12:.1f} ps, "
              f"{values['hand_decade']:.1f} ps a decade against "
              f"{values['decade']:.1f} fitted (ratio {values['ratio']:.2f}, within {HAND_FACTOR}: "
              f"{'yes' if values['agrees'] else 'no'})")
    print(f"wrote {args.report} in {clock.monotonic() - began:.0f} s")
    found = failures(points, summary)
    for line in found:
        print(f"FAIL {line}")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
