"""Launch energy of an osm_pufsw_2 chain against a chain of two kit sg13g2_mux2_1 a stage.

python3 benches/rail_energy.py [--stages 8] [--corner typ,slow] [--challenge 0,1] [--extracted build/extracted]
"""
import argparse
import math
import os
import re
import shlex
import sys
import tempfile
import time as clock
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from osmira import libread, spice  # noqa: E402
from osmira.char import CORNERS, DELAY_LEVEL, SETTLED, SLEW_HIGH, SLEW_LOW  # noqa: E402
from osmira.char.measure import MeasureError, crossing, crossings, integral, mean, read_wrdata, value_at  # noqa: E402

EXTRACTED = ROOT / "build" / "extracted"
KIT = Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell"
WORKERS = 2

# STIMULUS
LAUNCH_PS = 100                    # start of the ramp into A and B of stage 1
RAMP_SLEW_PS = 18.6                # 20 to 80%, the kit's first slew index
STEP_PS = 0.5

# run length: a budget for each stage, then for the last outputs' slow tail
STAGE_PS = {"tt": 130, "ss": 210}
TAIL_PS = {"tt": 300, "ss": 500}

# the window closes this long after the last output settles
MARGIN_PS = 20

# the held level of the outputs is their mean over the end of the run;
# the quiet current before the launch is the mean over IDLE_PS
HOLD_PS = 200
IDLE_PS = 50

# printed by the deck from its operating points, with A and B low and then high
OPERATING = ("idle_current", "held_current", "held_a", "held_b")


class BenchError(Exception):
    pass


# CHAINS
@dataclass(frozen=True)
class Chain:
    """Cells of one stage, each as (cell, {pin: role}).

    Roles are a and b (the stage inputs), ya and yb (its outputs) and c and
    cn (the challenge). VDD and VSS are joined by name.
    """

    name: str
    label: str
    cells: tuple

    @property
    def cell(self):
        return self.cells[0][0]

    def receivers(self, role):
        """(cell, pin) of every stage input on the net of role a or b."""
        return [(cell, pin) for cell, pins in self.cells for pin, own in pins.items() if own == role]

    def driver(self, role):
        """(cell, pin) that drives output role ya or yb."""
        found = self.receivers(role)
        if len(found) != 1:
            raise BenchError(f"{self.name}: {len(found)} drivers of {role}")
        return found[0]

    @staticmethod
    def source(rail, challenge):
        """Input rail that output rail a or b follows."""
        return rail if challenge == 0 else {"a": "b", "b": "a"}[rail]


CHAINS = {
    "pufsw": Chain("pufsw", "osm_pufsw_2", (
        ("osm_pufsw_2", {"A": "a", "B": "b", "C": "c", "C_N": "cn", "Y_A": "ya", "Y_B": "yb"}),
    )),
    # X = S ? A1 : A0, so mux_a gives Y_A = C ? B : A and mux_b gives Y_B = C ? A : B
    "mux": Chain("mux", "2 x sg13g2_mux2_1", (
        ("sg13g2_mux2_1", {"A0": "a", "A1": "b", "S": "c", "X": "ya"}),
        ("sg13g2_mux2_1", {"A0": "b", "A1": "a", "S": "c", "X": "yb"}),
    )),
}


def node(rail, stage):
    """Deck node of rail a or b at the input of stage (0 is the launch)."""
    return f"{rail}{stage}"


def read_ports(chain, netlists):
    found = {}
    for cell, _ in chain.cells:
        try:
            found[cell] = spice.subckt(netlists[cell], cell)[0]
        except spice.SpiceError as err:
            raise BenchError(str(err)) from None
    return found


def stage_lines(chain, ports, stage, supply, load=False):
    """Instances of one stage, with inputs on rail nodes stage and outputs on stage + 1."""
    lines = []
    for index, (cell, pins) in enumerate(chain.cells):
        roles = {"a": node("a", stage), "b": node("b", stage), "c": "c", "cn": "cn",
                 "ya": f"load_a{index}" if load else node("a", stage + 1),
                 "yb": f"load_b{index}" if load else node("b", stage + 1)}
        connections = {pin: roles[role] for pin, role in pins.items()}
        connections.update({"VDD": supply, "VSS": "vss"})
        order = ports[cell]
        if sorted(order) != sorted(connections):
            raise BenchError(f"{cell}: ports {' '.join(order)} are not the pins {' '.join(connections)}")
        name = f"x{'load' if load else stage}_{index}"
        lines.append(f"{name} {' '.join(connections[port] for port in order)} {cell}")
    return lines


# DECK
def run_stop_ps(corner, stages):
    ramp = RAMP_SLEW_PS / (SLEW_HIGH - SLEW_LOW)
    return LAUNCH_PS + ramp + stages * STAGE_PS[corner.process] + TAIL_PS[corner.process] + MARGIN_PS + HOLD_PS


def probes(stages):
    return ["v(a0)"] + [f"v({node(rail, stage)})" for stage in range(1, stages + 1) for rail in "ab"] + ["i(vvdd)"]


def deck_name(chain, corner, challenge, stages):
    return f"energy_{chain.name}_{stages}_{corner.name}_c{challenge}"


def deck(chain, corner, challenge, stages, netlists, paths):
    """Deck text of one chain.

    The last stage drives one more stage on its own supply (vload), so the
    chain end sees a stage's input pins and that stage's energy is left out.
    """
    if stages < 1:
        raise BenchError(f"{stages} stages")
    if challenge not in (0, 1):
        raise BenchError(f"challenge {challenge!r} is not 0 or 1")
    ports = read_ports(chain, netlists)
    vdd = corner.vdd
    ramp = RAMP_SLEW_PS / (SLEW_HIGH - SLEW_LOW)
    lines = [
        f"rail energy {chain.name} {stages} stages {corner.name} C={challenge}, written by benches/rail_energy.py",
        f".lib cornerMOSlv.lib mos_{corner.process}",
    ]
    lines += [f".include {Path(path).resolve()}" for path in paths]
    lines += [
        f".temp {corner.temp}",
        f"vvdd vdd 0 {vdd}",
        f"vvload vload 0 {vdd}",
        "vvss vss 0 0",
        f"vc c 0 {challenge * vdd}",
        f"vcn cn 0 {(1 - challenge) * vdd}",
        f"vlaunch a0 0 dc 0 pwl(0 0 {LAUNCH_PS}p 0 {LAUNCH_PS + ramp:.4g}p {vdd})",
        "vlink b0 a0 0",
    ]

    # STAGES
    for stage in range(stages):
        lines += stage_lines(chain, ports, stage, "vdd")
    lines += stage_lines(chain, ports, stages, "vload", load=True)

    # ANALYSES
    # The operating points follow the transient. Their currents are the ones
    # reported, because a kit mux's isolated stack nodes are still settling
    # at the end of the run and hold its VDD current tens of nA above leakage.
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option noinit",
        f"tran {STEP_PS}p {run_stop_ps(corner, stages):.4g}p 0 {STEP_PS}p",
        f"wrdata {deck_name(chain, corner, challenge, stages)}.txt {' '.join(probes(stages))}",
        "op",
        "let idle_current = -i(vvdd)",
        "print idle_current",
        f"alter vlaunch dc = {vdd}",
        "op",
        "let held_current = -i(vvdd)",
        f"let held_a = v({node('a', stages)})",
        f"let held_b = v({node('b', stages)})",
        "print held_current held_a held_b",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# MEASURES
def settled_at(time, volts, final, band, after):
    """Time after which volts stays within band of final to the end of the run, and not before after."""
    if abs(volts[-1] - final) > band:
        raise BenchError(f"ends at {volts[-1]:.4g} V, off its final {final:.4g} V")
    for k in range(len(time) - 1, 0, -1):
        if abs(volts[k - 1] - final) > band:
            low, high = volts[k - 1] - final, volts[k] - final
            edge = band if low > 0 else -band
            return max(time[k - 1] + (time[k] - time[k - 1]) * (edge - low) / (high - low), after)
    return after


def latest(times):
    """(key, time) of the latest entry of {key: time}; a tie keeps the first key."""
    if not times:
        raise BenchError("no outputs")
    best = None
    for key, at in times.items():
        if best is None or at > best[1]:
            best = (key, at)
    return best


def stage_delays(arrivals, launch, stages, challenge):
    """{(stage, rail): delay} from the 50% of the input that each output follows."""
    delays = {}
    for stage in range(1, stages + 1):
        for rail in "ab":
            start = launch if stage == 1 else arrivals[(stage - 1, Chain.source(rail, challenge))]
            delays[(stage, rail)] = arrivals[(stage, rail)] - start
    return delays


def mean_stage_delay(delays, stages):
    """(delay, stages used): the mean over both rails of stages 2 to N - 1,
    or of stage 1 in a chain of fewer than three."""
    chosen = list(range(2, stages)) if stages >= 3 else [1]
    values = [delays[(stage, rail)] for stage in chosen for rail in "ab"]
    used = f"{chosen[0]} to {chosen[-1]}" if len(chosen) > 1 else f"{chosen[0]}"
    return sum(values) / len(values), used


def figures(text, operating, corner, challenge, stages, label):
    """Figures of one run from its wrdata text and its operating points; s, J and A."""
    try:
        return _figures(text, operating, corner, challenge, stages, label)
    except MeasureError as err:
        message = str(err)
        raise BenchError(message if message.startswith(label) else f"{label}: {message}") from None


def _figures(text, operating, corner, challenge, stages, label):
    waves = read_wrdata(text, probes(stages), label)
    time, vdd = waves.time, corner.vdd
    delivered = [-value for value in waves["i(vvdd)"]]
    level = DELAY_LEVEL * vdd
    start, stop = LAUNCH_PS * 1e-12, time[-1]
    hold = stop - HOLD_PS * 1e-12
    if time[0] > 0 or hold <= start:
        raise BenchError(f"{label}: run from {time[0]:.4g} to {stop:.4g} s is too short")

    launch = crossing(time, waves["v(a0)"], level, True, 0.0)
    if launch is None:
        raise BenchError(f"{label}: the launch never rises")

    # ARRIVALS
    arrivals = {}
    for stage in range(1, stages + 1):
        for rail in "ab":
            probe = f"v({node(rail, stage)})"
            if value_at(time, waves[probe], start) > SETTLED * vdd:
                raise BenchError(f"{label}: {probe} is not low at the launch")
            at = crossing(time, waves[probe], level, True, start)
            if at is None:
                raise BenchError(f"{label}: {probe} never rises through {DELAY_LEVEL:.0%}")
            count = crossings(time, waves[probe], level, start, stop)
            if count != 1:
                raise BenchError(f"{label}: {probe} crosses {DELAY_LEVEL:.0%} {count} times")
            arrivals[(stage, rail)] = at
    stage_delay, used = mean_stage_delay(stage_delays(arrivals, launch, stages, challenge), stages)
    last_rail, last_arrival = latest({rail: arrivals[(stages, rail)] for rail in "ab"})

    # WINDOW
    settles = {}
    for rail in "ab":
        probe = f"v({node(rail, stages)})"
        final = mean(time, waves[probe], hold, stop)
        if final < (1 - SETTLED) * vdd:
            raise BenchError(f"{label}: {probe} holds at {final:.4g} V, not within {SETTLED:.0%} of {vdd:g} V")
        try:
            settles[rail] = settled_at(time, waves[probe], final, SETTLED * vdd, arrivals[(stages, rail)])
        except BenchError as err:
            raise BenchError(f"{label}: {probe} {err}") from None
    settle_rail, settle = latest(settles)
    end = settle + MARGIN_PS * 1e-12
    if end > hold:
        raise BenchError(f"{label}: the last output settles at {settle * 1e12:.1f} ps, too near the end of the run")

    # OPERATING POINTS
    for rail in "ab":
        if operating[f"held_{rail}"] < (1 - SETTLED) * vdd:
            raise BenchError(f"{label}: the held operating point has {node(rail, stages)} at "
                             f"{operating[f'held_{rail}']:.4g} V")

    # ENERGY AND CURRENTS
    result = {"energy": vdd * integral(time, delivered, start, end),
              "held": operating["held_current"], "idle": operating["idle_current"],
              "tail_held": mean(time, delivered, hold, stop),
              "quiet_idle": mean(time, delivered, start - IDLE_PS * 1e-12, start)}
    for name, value in result.items():
        if not math.isfinite(value) or value <= 0:
            raise BenchError(f"{label}: {name} {value:.4g} is not positive")
    result.update({"launch": launch, "stage_delay": stage_delay, "stages_used": used,
                   "chain_delay": last_arrival - launch, "last_rail": last_rail, "settle": settle,
                   "settle_rail": settle_rail, "end": end, "window": end - start,
                   "holding": sum(end - at for at in arrivals.values()), "arrivals": arrivals})
    return result


# HAND CALCULATION
def port_wiring(text, cell, port):
    """Sum of the capacitors (C lines) on one port of a .subckt."""
    try:
        ports, body = spice.subckt_body(text, cell)
        if port not in ports:
            raise BenchError(f"{cell}: no port {port}")
        total = 0.0
        for words in body:
            if words[0][0] in "cC" and port in words[1:3]:
                if len(words) < 4:
                    raise BenchError(f"{cell}: capacitor line {' '.join(words)!r} has no value")
                total += spice.value(words[3])
        return total
    except spice.SpiceError as err:
        raise BenchError(str(err)) from None


def output_caps(chain, cells, netlists):
    """{rail: F} on each output: the next stage's pins from Liberty plus the capacitors on the driving pin."""
    caps = {}
    for rail in "ab":
        cell, pin = chain.driver(f"y{rail}")
        load = sum(libread.rise_capacitance(cells[receiver], name) for receiver, name in chain.receivers(rail))
        caps[rail] = load + port_wiring(netlists[cell], cell, pin)
    return caps


def hand(found, caps, corner, stages):
    """(held part, C V^2 part) in J.

    The held current is shared evenly by the 2 N rails and flows in each from
    its 50% rise to the window end; every output is charged once from VDD.
    """
    vdd = corner.vdd
    held = vdd * found["held"] / (2 * stages) * found["holding"]
    return held, stages * sum(caps.values()) * vdd ** 2


# RUN
def liberty_paths(corner, kit_root):
    kit_library = corner.library.replace("osmira", "sg13g2_stdcell")
    return {"osm_pufsw_2": ROOT / "lib" / f"{corner.library}.lib",
            "sg13g2_mux2_1": Path(kit_root) / KIT / "lib" / f"{kit_library}.lib"}


def load_netlists(chains, folder=EXTRACTED):
    texts = {}
    for chain in chains:
        path = Path(folder) / f"{chain.cell}.spice"
        if not path.is_file():
            raise BenchError(f"no netlist {path}; run signoff extract signoff/osmira.toml {chain.cell}")
        texts[chain.cell] = path.read_text()
    return texts


def simulate(chain, corner, challenge, stages, netlists, paths, folder):
    name = deck_name(chain, corner, challenge, stages)
    text = deck(chain, corner, challenge, stages, netlists, [paths[chain.cell]])
    try:
        output = spice.run(text, name, folder)
        operating = spice.figures(output, OPERATING, name)
        data = (Path(folder) / f"{name}.txt").read_text()
    except (spice.SpiceError, OSError) as err:
        raise BenchError(str(err)) from None
    return figures(data, operating, corner, challenge, stages, name)


def measure(stages, corners, challenges, kit_root, chains=None, extracted=EXTRACTED):
    chains = list(CHAINS.values()) if chains is None else chains
    netlists = load_netlists(chains, extracted)
    libraries = {corner: liberty_paths(corner, kit_root) for corner in corners}
    cells = {(corner, chain.cell): libread.cell(libraries[corner][chain.cell], chain.cell)
             for corner in corners for chain in chains}
    points = [(chain, corner, challenge) for corner in corners for challenge in challenges for chain in chains]
    with tempfile.TemporaryDirectory(prefix="rail_energy-") as folder:
        # the decks include copies, so an extraction landing mid-run cannot mix two layouts
        paths = {cell: Path(folder) / f"{cell}.spice" for cell in netlists}
        for cell, text in netlists.items():
            paths[cell].write_text(text)
        with ThreadPoolExecutor(WORKERS) as pool:
            results = list(pool.map(lambda point: simulate(*point, stages, netlists, paths, folder), points))
    rows = []
    for (chain, corner, challenge), found in zip(points, results):
        caps = output_caps(chain, {chain.cell: cells[(corner, chain.cell)]}, netlists)
        held, charge = hand(found, caps, corner, stages)
        rows.append({"chain": chain, "corner": corner, "challenge": challenge, **found, "caps": caps,
                     "hand_held": held, "hand_charge": charge, "hand": held + charge})
    return rows


# REPORT
def report(rows, stages):
    print(f"{stages} stages, launched by one ramp into A and B of stage 1 ({RAMP_SLEW_PS} ps 20 to 80%); "
          "C is the challenge bit of every stage, 1 crossing the rails")
    print(f"stage: mean 50% to 50% delay of stage {rows[0]['stages_used']}, both rails; "
          "chain: launch 50% to the later 50% of the last stage's outputs")
    print(f"window: from the start of the ramp to {MARGIN_PS} ps after the later of the last stage's outputs "
          f"stays within {SETTLED:.0%} of VDD of its held level")
    print("energy: VDD times the VDD current over the window, with the C V^2 of every output and of the load "
          "stage's pins in it, and not the ramp's charge into stage 1")
    print("held part: held current / 2N times the sum over the outputs of the time from their 50% rise to the "
          "window end; rest = energy - held part")
    print("hand: held part + C V^2, where C is the Liberty rise_capacitance of the pins each output drives plus "
          "the extracted capacitors on the driving pin")
    print("held and idle: VDD current at the operating point with A and B high and with A and B low")
    for corner in dict.fromkeys(row["corner"] for row in rows):
        print(f"\ncorner {corner.name} ({corner.process}, {corner.vdd:.2f} V, {corner.temp:g} C)")
        print("chain               C  stage (ps)  chain (ps)  window (ps)  energy (fJ)  held part (fJ)  rest (fJ)  "
              "C V^2 (fJ)  hand (fJ)  hand/sim  held (uA)  idle (nA)")
        for row in (row for row in rows if row["corner"] is corner):
            print(f"{row['chain'].label:18}  {row['challenge']}  {row['stage_delay'] * 1e12:10.2f}  "
                  f"{row['chain_delay'] * 1e12:10.2f}  {row['window'] * 1e12:11.1f}  {row['energy'] * 1e15:11.2f}  "
                  f"{row['hand_held'] * 1e15:14.2f}  {(row['energy'] - row['hand_held']) * 1e15:9.2f}  "
                  f"{row['hand_charge'] * 1e15:10.2f}  {row['hand'] * 1e15:9.2f}  {row['hand'] / row['energy']:8.3f}  "
                  f"{row['held'] * 1e6:9.4g}  {row['idle'] * 1e9:9.3f}")
        for challenge in dict.fromkeys(row["challenge"] for row in rows if row["corner"] is corner):
            pair = {row["chain"].name: row for row in rows if row["corner"] is corner and row["challenge"] == challenge}
            if len(pair) == 2:
                print(f"C={challenge}: {CHAINS['pufsw'].label} / {CHAINS['mux'].label}: energy "
                      f"{pair['pufsw']['energy'] / pair['mux']['energy']:.2f}, chain delay "
                      f"{pair['pufsw']['chain_delay'] / pair['mux']['chain_delay']:.2f}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="benches/rail_energy.py")
    parser.add_argument("--stages", type=int, default=8)
    parser.add_argument("--corner", default="typ,slow")
    parser.add_argument("--challenge", default="0,1", help="C of every stage, 0 straight and 1 crossed")
    parser.add_argument("--extracted", default=str(EXTRACTED),
                        help="folder that holds osm_pufsw_2.spice and sg13g2_mux2_1.spice")
    args = parser.parse_args(argv)
    try:
        corners = [CORNERS[name] for name in args.corner.split(",")]
    except KeyError as err:
        print(f"rail_energy: no corner {err}", file=sys.stderr)
        return 2
    if args.stages < 1 or not set(args.challenge.split(",")) <= {"0", "1"}:
        print("rail_energy: --stages must be 1 or more and --challenge a list of 0 and 1", file=sys.stderr)
        return 2
    challenges = [int(bit) for bit in dict.fromkeys(args.challenge.split(","))]
    kit_root = os.environ.get("PDK_ROOT")
    if not kit_root:
        print("rail_energy: PDK_ROOT is not set", file=sys.stderr)
        return 2
    began = clock.monotonic()
    try:
        rows = measure(args.stages, corners, challenges, kit_root, extracted=args.extracted)
    except (BenchError, libread.LibertyError) as err:
        print(f"rail_energy: {err}", file=sys.stderr)
        return 2
    report(rows, args.stages)
    print(f"command: {shlex.join(['python3', 'benches/rail_energy.py', *argv])} "
          f"({len(rows)} runs, {clock.monotonic() - began:.0f} s)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
