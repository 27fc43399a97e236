#!/usr/bin/env python3
import argparse
import math
import os
import re
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

BENCHES = Path(__file__).resolve().parent
sys.path.insert(0, str(BENCHES.parent))
sys.path.insert(0, str(BENCHES))

import sizing_study  # noqa: E402
from osmira import sizing, spice  # noqa: E402
from osmira.char import measure  # noqa: E402
from osmira.circuits import NMOS, PMOS, Circuit, pufsw  # noqa: E402

StudyError = sizing_study.StudyError
Pulse = sizing_study.Pulse

COMMAND = "python3 benches/rail_study.py"
STAGES = 8
WORKERS = 2                       # ngspice runs at once
SUBCKT = "stage"
KIT_CELL = "sg13g2_mux2_1"
TYPICAL = ("tt", 25, 1.20)
SLOW = ("ss", 125, 1.08)
PULSE_CORNERS = [(process, temp, sizing.CORNER_VDD[process])
                 for process in sizing.HOLD_PROCESSES for temp in (25, 125)]
HOLD_CORNERS = sizing.hold_corners()

# LAUNCH
LAUNCH = 100e-12                  # start of the input edge
EDGE = 20e-12                     # 0 to 100 %
PULSE_WIDTH = 100e-12             # half VDD to half VDD
HOLD = 2.5e-9                     # inputs high in the launch run
SETTLE = 10e-9                    # energy run goes on after the inputs start to fall
PULSE_STOP = 8e-9
PULSE_MAX_STEP = 5e-12
SKEWS = (2e-12, -2e-12, 5e-12, -5e-12)    # B after A
SKEW_STOP = 1.4e-9
TRAN_STEP = 0.25e-12
MAX_STEP = 2e-12
SKEW_MAX_STEP = 1e-12
HELD_WINDOW = 0.5e-9              # held current is the mean over the end of the held launch
IDLE_LIMIT = 10e-6                # A, chain current that counts as back at idle, above leakage at ff 125 C
HELD_AGREE = 0.02
HELD_SLACK = 1e-6                 # A, what a settling tail may add to the held current
RAIL_SHARE = 0.1                  # an output within this share of VDD of a rail has settled

# LONG HOLD
# One stage, A held high with B and C low, so rail A's node is pulled down and
# rail B's is held high by its keeper or pull-up against both tree branches.
HOLD_STOP = 1e-6
HOLD_MAX_STEP = 1e-9
HOLD_SETTLE_WINDOW = 100e-9
SETTLE_VOLTS = 1e-3

# SINGLE-PIN STEPS
PINS = ("A", "B", "C")
STEP_TIME = 5e-9
STEP_MAX_STEP = 10e-12


# WAYS
@dataclass(frozen=True)
class Design:
    kind: str                     # ratioed, rearm, static, branch, kit
    pullup: float = None          # um, the precharge or each device of the pull-up
    # um, each device of a second stack in parallel, with the other input at the node
    length: float = sizing.LENGTH
    mirrored: float = 0.0

    def text(self):
        if self.kind == "kit":
            return f"2 x {KIT_CELL}"
        width = f"{self.pullup:.2f}" + (f"+{self.mirrored:.2f}" if self.mirrored else "")
        length = "" if self.length == sizing.LENGTH else f"/{self.length:.2f}"
        return f"{self.kind} {width}{length}"


@dataclass(frozen=True)
class Way:
    number: str
    name: str
    design: Design
    pulsed: bool = False


PRESENT = Design("ratioed", sizing.stage(2).precharge)
WEAK = [Design("ratioed", width, length) for width, length in
        ((0.40, 0.13), (0.30, 0.13), (0.20, 0.13), (0.15, 0.13), (0.15, 0.25), (0.15, 0.50))]
WAYS = [
    Way("1", "present", PRESENT),
    Way("2", "pulse", PRESENT, pulsed=True),
    Way("3", "rearm", Design("rearm", 0.50)),
    Way("3b", "rearm split", Design("rearm", 0.30, mirrored=0.20)),
    Way("4", "static", Design("static", 0.50)),
    Way("4b", "static split", Design("static", 0.35, mirrored=0.15)),
    Way("4c", "static branch", Design("branch", 0.50)),
] + [
    Way("5", "weak " + design.text().split()[1], design) for design in WEAK
] + [
    Way("kit", "kit", Design("kit")),
]


# CIRCUITS
def pullup_stack(built, design, side, mirrored):
    """The pull-up from the rail's node to VDD. The re-armed stack conducts with A and B low, the static
    one is the complement of the tree, (straight | C_N) in series with (crossed | C), and the branch
    form is the same complement as two series branches."""
    straight, crossed = pufsw.RAILS[side]
    near, far = (crossed, straight) if mirrored else (straight, crossed)
    challenge = {straight: "C_N", crossed: "C"}
    width = design.mirrored if mirrored else design.pullup
    node, middle, tag = f"N_{side}", f"{'Q' if mirrored else 'P'}_{side}", "X" if mirrored else "S"
    if design.kind == "rearm":
        built.add(f"{side}_PR{tag}N", PMOS, node, near, middle, width, design.length)
        built.add(f"{side}_PR{tag}F", PMOS, middle, far, "VDD", width, design.length)
        return
    if design.kind == "branch":
        # the tree's mirror, each data device at VDD under the challenge device that selects it
        for data, gate, middle in ((straight, "C", f"P_{side}"), (crossed, "C_N", f"Q_{side}")):
            built.add(f"{side}_PU{data}C", PMOS, node, gate, middle, width, design.length)
            built.add(f"{side}_PU{data}D", PMOS, middle, data, "VDD", width, design.length)
        return
    built.add(f"{side}_PU{tag}N", PMOS, node, near, middle, width, design.length)
    built.add(f"{side}_PU{tag}NC", PMOS, node, challenge[near], middle, width, design.length)
    built.add(f"{side}_PU{tag}F", PMOS, middle, far, "VDD", width, design.length)
    built.add(f"{side}_PU{tag}FC", PMOS, middle, challenge[far], "VDD", width, design.length)


def ratioed_rail(built, side, stage):
    """One ratioed rail as osm_pufsw_2 was drawn before the rail study: the tree, a precharge gated by the
    feedback inverter from the rail's output, a keeper gated by the output, and the drive."""
    straight, crossed = pufsw.RAILS[side]
    node, out, feedback = f"N_{side}", f"Y_{side}", f"F_{side}"
    add = built.add

    # TREE
    add(f"{side}_D1", NMOS, f"S1_{side}", straight, "VSS", stage.tree)
    add(f"{side}_C1", NMOS, node, "C_N", f"S1_{side}", stage.tree)
    add(f"{side}_C2", NMOS, node, "C", f"S2_{side}", stage.tree)
    add(f"{side}_D2", NMOS, f"S2_{side}", crossed, "VSS", stage.tree)

    # PRECHARGE AND KEEPER
    add(f"{side}_PRE", PMOS, node, feedback, "VDD", stage.precharge)
    add(f"{side}_KEEP", PMOS, node, out, "VDD", stage.keeper, stage.keeper_length)

    # DRIVE AND FEEDBACK
    add(f"{side}_DRN", NMOS, out, node, "VSS", stage.drive_n)
    add(f"{side}_DRP", PMOS, out, node, "VDD", stage.drive_p)
    add(f"{side}_FBN", NMOS, feedback, out, "VSS", stage.feedback_n)
    add(f"{side}_FBP", PMOS, feedback, out, "VDD", stage.feedback_p)

    # END DUMMIES
    add(f"{side}_XN1", NMOS, feedback, "VSS", "VSS", stage.feedback_n)
    add(f"{side}_XN2", NMOS, out, "VSS", "VSS", stage.drive_n)
    add(f"{side}_XP1", PMOS, feedback, "VDD", "VDD", stage.feedback_p)
    add(f"{side}_XP2", PMOS, out, "VDD", "VDD", stage.drive_p)


def circuit(design):
    """A switch stage with the tree and drive of osm_pufsw_2 and the pull-up the design asks for."""
    stage = sizing.stage(2)
    if design.kind == "ratioed":
        stage = replace(stage, precharge=design.pullup)
    built = Circuit(SUBCKT, pufsw.ports(), probes=["N_A", "N_B"])
    for side in pufsw.RAILS:
        ratioed_rail(built, side, stage)
    if design.kind == "ratioed":
        built.devices = [replace(d, length=design.length) if d.name.endswith("_PRE") else d for d in built.devices]
        return built
    if design.kind not in ("rearm", "static", "branch"):
        raise StudyError(f"no circuit for {design.kind}")

    # The feedback row and its end dummies go with the precharge, and a static rail loses its keeper.
    dropped = {"PRE", "FBN", "FBP", "XN1", "XP1"} | ({"KEEP"} if design.kind != "rearm" else set())
    built.devices = [d for d in built.devices if d.name.split("_", 1)[1] not in dropped]
    for side in pufsw.RAILS:
        pullup_stack(built, design, side, mirrored=False)
        if design.mirrored:
            pullup_stack(built, design, side, mirrored=True)
    return built


def kit_netlist():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise StudyError("PDK_ROOT is not set")
    path = Path(root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    if not path.is_file():
        raise StudyError(f"{path} not found")
    return path


def subckt(design):
    """The stage's .subckt text, A B C C_N Y_A Y_B VDD VSS."""
    if design.kind == "kit":
        return "\n".join([
            f".subckt {SUBCKT} A B C C_N Y_A Y_B VDD VSS",
            f"XA Y_A A B C VDD VSS {KIT_CELL}",
            f"XB Y_B B A C VDD VSS {KIT_CELL}",
            ".ends",
        ])
    # the kit's MOS models are subcircuits, which ngspice reaches by X only
    return re.sub(r"^M", "X", circuit(design).spice(COMMAND), flags=re.M)


# AREA
def devices(text, cell):
    """(model, gate, w um, l um) of every MOS in one .subckt of text."""
    found = []
    for words in spice.subckt_body(text, cell)[1]:
        if words[0][0] in "XxMm" and len(words) > 5 and words[5] in ("sg13_lv_nmos", "sg13_lv_pmos"):
            sizes = dict(word.split("=", 1) for word in words[6:] if "=" in word)
            if "w" not in sizes or "l" not in sizes:
                raise StudyError(f"{cell}: {words[0]} has no w or l")
            found.append((words[5], words[2], spice.value(sizes["w"]) * 1e6, spice.value(sizes["l"]) * 1e6))
    if not found:
        raise StudyError(f"no devices in {cell}")
    return found


def area(design):
    """Devices, NMOS and PMOS width sums, gate area and the gate width on input A, for one stage."""
    if design.kind == "kit":
        mux = devices(kit_netlist().read_text(), KIT_CELL)
        found = mux + mux
        # A enters one mux at A0 and the other at A1
        load = sum(w for _, gate, w, _ in mux if gate in ("A0", "A1"))
    else:
        found = devices(subckt(design), SUBCKT)
        load = sum(w for _, gate, w, _ in found if gate == "A")
    return {
        "devices": len(found),
        "nmos": sum(model == "sg13_lv_nmos" for model, *_ in found),
        "nmos_um": sum(w for model, _, w, _ in found if model == "sg13_lv_nmos"),
        "pmos_um": sum(w for model, _, w, _ in found if model == "sg13_lv_pmos"),
        "gate_um2": sum(w * l for _, _, w, l in found),
        "load_um": load,
    }


# DECKS
@dataclass(frozen=True)
class Launch:
    pulsed: bool = False
    skew: float = 0.0             # s, B after A
    fall: float = None            # s, start of the return edge of a held launch
    stop: float = LAUNCH + HOLD
    max_step: float = MAX_STEP
    metered: bool = False         # supply charge wanted, so the run must end back at idle

    def text(self):
        kind = "pulse" if self.pulsed else "held" if self.fall is None else f"fall {self.fall * 1e12:.0f} ps"
        return kind + (f" skew {self.skew * 1e12:+g} ps" if self.skew else "") + (" metered" if self.metered else "")


HELD = Launch()
PULSE = Launch(pulsed=True, stop=PULSE_STOP, max_step=PULSE_MAX_STEP)
METERED_PULSE = replace(PULSE, metered=True)


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def edge_points(start, vdd, fall=None):
    points = [(0, 0), (start, 0), (start + EDGE, vdd)]
    if fall is not None:
        points += [(fall, vdd), (fall + EDGE, 0)]
    return points


def input_sources(launch, vdd):
    lines = []
    for pin, offset in (("a0", 0.0), ("b0", launch.skew)):
        start = LAUNCH + offset
        if launch.pulsed:
            fall = start + PULSE_WIDTH
        else:
            fall = launch.fall
        lines.append(f"V{pin} {pin} 0 {pwl(edge_points(start, vdd, fall))}")
    return lines


def header(design, corner, title):
    process, temp, vdd = corner
    lines = [title, f".lib cornerMOSlv.lib mos_{process}", f".temp {temp}"]
    if design.kind == "kit":
        lines.append(f".include {kit_netlist()}")
    lines += [subckt(design), f"Vvdd vdd 0 {vdd}", "Vvss vss 0 0", f"Vend vend 0 {vdd}"]
    return lines


def control(tran, columns, wave):
    return [
        ".control",
        "set num_threads=1",
        "set rndseed=1",
        "set wr_singlescale",
        "set wr_vecnames",
        tran,
        f"wrdata {wave} {' '.join(columns[1:])}",
        ".endc",
        ".end",
        "",
    ]


def chain_columns(stages):
    return ["time"] + [f"v({rail}{index})" for index in range(stages + 1) for rail in "ab"] + ["i(vvdd)"]


def chain_deck(design, corner, launch, stages=STAGES, challenge=0):
    process, temp, vdd = corner
    lines = header(design, corner, f"rail study, {design.text()}, {stages} stages, {launch.text()}, "
                                   f"{process} {temp} C {vdd} V")
    lines += [f"Vc c 0 {challenge * vdd:g}", f"Vcn cn 0 {(1 - challenge) * vdd:g}"]
    lines += input_sources(launch, vdd)
    for index in range(1, stages + 1):
        lines.append(f"X{index} a{index - 1} b{index - 1} c cn a{index} b{index} vdd vss {SUBCKT}")
    # the last stage drives one more stage, on a supply of its own
    lines.append(f"Xend a{stages} b{stages} c cn ea eb vend vss {SUBCKT}")
    tran = f"tran {TRAN_STEP:.4g} {launch.stop:.6g} 0 {launch.max_step:.4g}"
    return "\n".join(lines + control(tran, chain_columns(stages), "wave.txt"))


HOLD_COLUMNS = ["time", "v(a0)", "v(x1.n_a)", "v(x1.n_b)", "v(a1)", "v(b1)"]


def hold_deck(design, corner):
    process, temp, vdd = corner
    lines = header(design, corner, f"rail study long hold, {design.text()}, {process} {temp} C {vdd} V")
    lines += [
        "Vc c 0 0",
        f"Vcn cn 0 {vdd}",
        f"Va0 a0 0 {pwl(edge_points(LAUNCH, vdd))}",
        "Vb0 b0 0 0",
        f"X1 a0 b0 c cn a1 b1 vdd vss {SUBCKT}",
        f"Xend a1 b1 c cn ea eb vend vss {SUBCKT}",
    ]
    tran = f"tran 1p {HOLD_STOP:.6g} 0 {HOLD_MAX_STEP:.4g}"
    return "\n".join(lines + control(tran, HOLD_COLUMNS, "hold.txt"))


OP_STATES = {"idle": 0, "held": 1}     # level of A and B, C low


def op_deck(design, corner, state, stages=STAGES):
    process, temp, vdd = corner
    level = OP_STATES[state] * vdd
    lines = header(design, corner, f"rail study operating point, {design.text()}, {stages} stages, {state}, "
                                   f"{process} {temp} C {vdd} V")
    lines += ["Vc c 0 0", f"Vcn cn 0 {vdd}", f"Va0 a0 0 {level:g}", f"Vb0 b0 0 {level:g}"]
    for index in range(1, stages + 1):
        lines.append(f"X{index} a{index - 1} b{index - 1} c cn a{index} b{index} vdd vss {SUBCKT}")
    lines.append(f"Xend a{stages} b{stages} c cn ea eb vend vss {SUBCKT}")
    lines += [
        ".control",
        "set num_threads=1",
        "op",
        "let supply_current = -i(vvdd)",
        f"let last_a = v(a{stages})",
        f"let last_b = v(b{stages})",
        "print supply_current",
        "print last_a",
        "print last_b",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


STEP_COLUMNS = ["time", "v(a0)", "v(b0)", "v(c)", "v(a1)", "v(b1)"]


def step_walk():
    """Pins in the order that toggles each pin once from each of the eight states, from all low and back."""
    left = {state: list(range(len(PINS))) for state in range(2 ** len(PINS))}
    stack, walk = [(0, None)], []
    while stack:
        state, pin = stack[-1]
        if left[state]:
            bit = left[state].pop(0)
            stack.append((state ^ (1 << bit), bit))
        else:
            stack.pop()
            if pin is not None:
                walk.append(pin)
    return walk[::-1]


def levels(walk):
    """{pin: [level before step 0, after step 0, ...]} for a walk from all low."""
    found = {pin: [0] for pin in PINS}
    for bit in walk:
        for index, pin in enumerate(PINS):
            found[pin].append(found[pin][-1] ^ (index == bit))
    return found


def steps_deck(design, corner, walk, step_time=STEP_TIME):
    process, temp, vdd = corner
    lines = header(design, corner, f"rail study single-pin steps, {design.text()}, {process} {temp} C {vdd} V")
    nets = {"A": "a0", "B": "b0", "C": "c"}
    for pin, values in levels(walk).items():
        points = [(0, values[0] * vdd)]
        for index in range(1, len(values)):
            at = LAUNCH + (index - 1) * step_time
            points += [(at, values[index - 1] * vdd), (at + EDGE, values[index] * vdd)]
        lines.append(f"V{pin} {nets[pin]} 0 {pwl(points)}")
        if pin == "C":
            lines.append(f"Vcn cn 0 {pwl([(t, vdd - v) for t, v in points])}")
    lines += [f"X1 a0 b0 c cn a1 b1 vdd vss {SUBCKT}", f"Xend a1 b1 c cn ea eb vend vss {SUBCKT}"]
    stop = LAUNCH + len(walk) * step_time
    tran = f"tran 1p {stop:.6g} 0 {STEP_MAX_STEP:.4g}"
    return "\n".join(lines + control(tran, STEP_COLUMNS, "steps.txt"))


# RUNS
def run_label(kind, design, corner, detail=""):
    process, temp, vdd = corner
    return f"{kind} {design.text()} {process} {temp} C {vdd:.2f} V" + (f" {detail}" if detail else "")


def simulate(deck, wave, columns, label, stop):
    with tempfile.TemporaryDirectory(prefix="rail_study_") as folder:
        try:
            spice.run(deck, "deck", folder)
        except spice.SpiceError as error:
            raise StudyError(f"{label}: {error}") from None
        path = Path(folder) / wave
        if not path.is_file():
            raise StudyError(f"{label}: no waveform written")
        return sizing_study.read_wave(path.read_text(), columns, label, stop)


def edges(times, values, level):
    """(first rise, first fall after it) through level, either None if missing."""
    found = sizing_study.crossings(times, values, level)
    rise = next((t for t, sense in found if sense > 0), None)
    fall = next((t for t, sense in found if sense < 0 and rise is not None and t > rise), None)
    return rise, fall


def chain_figures(wave, vdd, launch, stages, label):
    """Edges and pulses of every output, the held current and, for a metered run, the supply's charge."""
    times, level = wave["time"], vdd / 2
    found = {"rise": {}, "fall": {}, "pulse": {}}
    for index in range(stages + 1):
        for rail in "ab":
            values = wave[f"v({rail}{index})"]
            found["rise"][rail, index], found["fall"][rail, index] = edges(times, values, level)
            found["pulse"][rail, index] = sizing_study.pulse(times, values, level)
    delivered = [-value for value in wave["i(vvdd)"]]
    outputs = [wave[f"v({rail}{stages})"] for rail in "ab"]

    # held current, inputs high long enough for every output to rise
    if not launch.pulsed and launch.fall is None and launch.stop - LAUNCH >= HOLD:
        end = times[-1]
        start = end - HELD_WINDOW
        for values in outputs:
            if min(measure.value_at(times, values, at) for at in (start, end)) < (1 - RAIL_SHARE) * vdd:
                raise StudyError(f"{label}: the last stage has not risen {HELD_WINDOW * 1e9:g} ns before the end")
        found["held"] = measure.mean(times, delivered, start, end)

    # supply charge over the whole run, back at idle at its end
    if launch.metered:
        for values in outputs:
            if values[-1] > RAIL_SHARE * vdd:
                raise StudyError(f"{label}: the last stage is at {values[-1]:.3g} V at the end, not back low")
        end = times[-1]
        tail = measure.standing(times, delivered, 0.0, end)
        if tail > IDLE_LIMIT:
            raise StudyError(f"{label}: {tail * 1e6:.2f} uA at the end, not back at idle")
        found["charge"] = measure.integral(times, delivered, 0.0, end)
        found["end"] = end
    return found


def chain_run(design, corner, launch, stages=STAGES):
    label = run_label("chain", design, corner, launch.text())
    wave = simulate(chain_deck(design, corner, launch, stages), "wave.txt", chain_columns(stages), label,
                    launch.stop)
    return chain_figures(wave, corner[2], launch, stages, label)


def hold_figures(wave, vdd, label):
    times = wave["time"]
    end = times[-1]
    fired, kept = wave["v(x1.n_a)"], wave["v(x1.n_b)"]
    if wave["v(a1)"][-1] < (1 - RAIL_SHARE) * vdd or wave["v(b1)"][-1] > RAIL_SHARE * vdd:
        raise StudyError(f"{label}: outputs {wave['v(a1)'][-1]:.3g} and {wave['v(b1)'][-1]:.3g} V "
                         f"are not Y_A high and Y_B low")
    tail = [v for t, v in zip(times, fired) if t >= end - HOLD_SETTLE_WINDOW]
    if max(tail) - min(tail) > SETTLE_VOLTS:
        raise StudyError(f"{label}: the held node moved {(max(tail) - min(tail)) * 1000:.2f} mV "
                         f"over the last {HOLD_SETTLE_WINDOW * 1e9:g} ns, not settled")
    return {
        "held": fired[-1] / vdd,
        "kept": min(v for t, v in zip(times, kept) if t >= LAUNCH) / vdd,
    }


def hold_run(design, corner):
    label = run_label("hold", design, corner)
    wave = simulate(hold_deck(design, corner), "hold.txt", HOLD_COLUMNS, label, HOLD_STOP)
    return hold_figures(wave, corner[2], label)


OP_FIGURES = ["supply_current", "last_a", "last_b"]


def op_figures(text, vdd, state, label):
    """Supply current of the chain, its last outputs checked against the state."""
    figures = spice.figures(text, OP_FIGURES, label)
    for name in ("last_a", "last_b"):
        if reading(figures[name], OP_STATES[state], vdd) != "ok":
            raise StudyError(f"{label}: {name} = {figures[name]:.4g} V, not {state}")
    return figures["supply_current"]


def op_run(design, corner, state, stages=STAGES):
    label = run_label(f"operating point {state}", design, corner)
    try:
        text = spice.run(op_deck(design, corner, state, stages), "op")
    except spice.SpiceError as error:
        raise StudyError(f"{label}: {error}") from None
    return op_figures(text, corner[2], state, label)


def expected(state):
    a, b, c = (state >> index & 1 for index in range(len(PINS)))
    return (b if c else a), (a if c else b)


def reading(volts, level, vdd):
    if abs(volts - level * vdd) <= RAIL_SHARE * vdd:
        return "ok"
    if abs(volts - (1 - level) * vdd) <= RAIL_SHARE * vdd:
        return "wrong"
    return "mid"


def step_figures(wave, vdd, walk, step_time=STEP_TIME):
    """[(state before, pin, state after, Y_A reading, Y_B reading)] read at the end of each step."""
    times, found, state = wave["time"], [], 0
    for index, bit in enumerate(walk):
        after = state ^ (1 << bit)
        at = LAUNCH + (index + 1) * step_time - EDGE
        want = expected(after)
        got = [reading(measure.value_at(times, wave[f"v({rail}1)"], at), level, vdd)
               for rail, level in zip("ab", want)]
        found.append((state, PINS[bit], after, *got))
        state = after
    return found


def steps_run(design, corner, step_time=STEP_TIME):
    walk = step_walk()
    label = run_label("steps", design, corner)
    stop = LAUNCH + len(walk) * step_time
    wave = simulate(steps_deck(design, corner, walk, step_time), "steps.txt", STEP_COLUMNS, label, stop)
    return step_figures(wave, corner[2], walk, step_time)


# JOBS
def skew_launch(way, skew):
    return Launch(pulsed=way.pulsed, skew=skew, stop=SKEW_STOP, max_step=SKEW_MAX_STEP)


def launch_of(way):
    return PULSE if way.pulsed else HELD


def first_jobs(ways):
    """Every run that needs no other run's result, once each."""
    found = []
    for way in ways:
        design = way.design
        found += [("chain", design, corner, launch_of(way)) for corner in (TYPICAL, SLOW)]
        if way.pulsed:
            found.append(("chain", design, TYPICAL, METERED_PULSE))
        found += [("chain", design, TYPICAL, skew_launch(way, skew)) for skew in (0.0, *SKEWS)]
        found += [("steps", design, corner) for corner in (TYPICAL, SLOW)]
        found += [("op", design, TYPICAL, state) for state in OP_STATES]
        if design.kind != "kit":
            found += [("hold", design, corner) for corner in HOLD_CORNERS]
        if design.kind == "ratioed":
            found += [("chain", design, corner, PULSE) for corner in PULSE_CORNERS]
    return list(dict.fromkeys(found))


def energy_launch(launched, stages=STAGES):
    """Inputs fall as the later output of the last stage crosses half VDD."""
    last = arrival(launched, stages)
    fall = math.ceil(round(last * 1e12, 6)) * 1e-12
    return Launch(fall=fall, stop=fall + SETTLE, metered=True)


def energy_jobs(ways, results):
    return list(dict.fromkeys(
        ("chain", way.design, TYPICAL, energy_launch(results[("chain", way.design, TYPICAL, HELD)]))
        for way in ways if not way.pulsed))


def energy_run(results, way):
    if way.pulsed:
        return results[("chain", way.design, TYPICAL, METERED_PULSE)]
    return results[("chain", way.design, TYPICAL, energy_launch(results[("chain", way.design, TYPICAL, HELD)]))]


def job_text(job):
    kind, design, corner, *rest = job
    return run_label(kind, design, corner, " ".join(item.text() if isinstance(item, Launch) else str(item)
                                                     for item in rest))


def run_job(job):
    kind, design, corner, *rest = job
    if kind == "chain":
        return chain_run(design, corner, *rest)
    if kind == "hold":
        return hold_run(design, corner)
    if kind == "op":
        return op_run(design, corner, *rest)
    return steps_run(design, corner)


def run_all(jobs, workers=WORKERS):
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {job: pool.submit(run_job, job) for job in jobs}
    results, errors = {}, []
    for job, future in futures.items():
        try:
            results[job] = future.result()
        except (StudyError, spice.SpiceError) as error:
            errors.append(str(error))
        except measure.MeasureError as error:
            errors.append(f"{job_text(job)}: {error}")
    if errors:
        raise StudyError("\n".join(errors))
    return results


def sweep(ways):
    spice.spiceinit()
    results = run_all(first_jobs(ways))
    results.update(run_all(energy_jobs(ways, results)))
    return results


# FIGURES
def arrival(figures, stages=STAGES):
    """The later of the last stage's two rising edges."""
    found = [figures["rise"][rail, stages] for rail in "ab"]
    if None in found:
        raise StudyError(f"the last stage's output {'ab'[found.index(None)]}{stages} never rises")
    return max(found)


def mean_delay(figures, edge, stages):
    """Mean delay a stage of one kind of edge, from the first stage's outputs to the last stage's."""
    if stages < 2:
        raise StudyError("a stage delay needs at least two stages")
    delays = []
    for rail in "ab":
        first, last = figures[edge][rail, 1], figures[edge][rail, stages]
        if first is None or last is None:
            raise StudyError(f"rail {rail} does not {edge} through the chain")
        delays.append((last - first) / (stages - 1))
    return sum(delays) / len(delays)


def stage_delay(figures, stages=STAGES):
    return mean_delay(figures, "rise", stages)


def fall_delay(figures, stages=STAGES):
    return mean_delay(figures, "fall", stages)


def valid(figures, stages=STAGES):
    """How long both outputs of the last stage stand high together."""
    falls = [figures["fall"][rail, stages] for rail in "ab"]
    if None in falls:
        raise StudyError(f"the last stage's output {'ab'[falls.index(None)]}{stages} never falls")
    return min(falls) - arrival(figures, stages)


def skew(figures, index):
    rises = [figures["rise"][rail, index] for rail in "ab"]
    if None in rises:
        raise StudyError(f"output {'ab'[rises.index(None)]}{index} never rises")
    return rises[1] - rises[0]


def transfer(results, way, stages=STAGES):
    """{(skew, index): output skew change over input skew} for the first and the last stage."""
    base = results[("chain", way.design, TYPICAL, skew_launch(way, 0.0))]
    found = {}
    for given in SKEWS:
        figures = results[("chain", way.design, TYPICAL, skew_launch(way, given))]
        if abs(skew(figures, 0) - given) > 0.01e-12:
            raise StudyError(f"{way.name}: launched with {skew(figures, 0) * 1e12:.3f} ps, not {given * 1e12:g} ps")
        for index in (1, stages):
            found[given, index] = (skew(figures, index) - skew(base, index)) / given
    return found


def worst_hold(rows):
    """(fraction, corner) of the highest held node, from (figures, corner) rows."""
    figures, corner = max(rows, key=lambda row: row[0]["held"])
    return figures["held"], corner


def worst_kept(rows):
    figures, corner = min(rows, key=lambda row: row[0]["kept"])
    return figures["kept"], corner


def holds(fraction):
    return fraction <= sizing.HOLD_FRACTION


def pulse_rows(results, design, stages=STAGES):
    """{corner: [(rail A pulse, rail B pulse) for each stage]}."""
    return {corner: [tuple(results[("chain", design, corner, PULSE)]["pulse"][rail, index] for rail in "ab")
                     for index in range(1, stages + 1)] for corner in PULSE_CORNERS}


def pulses_live(rows):
    return all(pulse.ok for stages in rows.values() for pair in stages for pulse in pair)


def failed_steps(steps):
    return [step for step in steps if step[3] != "ok" or step[4] != "ok"]


def within_precharge(step):
    """Whether precharge = "!A & !B" allows the step: from A and B low, or A or B rising."""
    before, pin, after = step[:3]
    return before & 0b011 == 0 or (pin in ("A", "B") and after > before)


def launch_energy(figures, idle, vdd):
    """Energy from the supply over the whole run, less the idle current over the same time."""
    if "charge" not in figures:
        raise StudyError("the run was not metered")
    return vdd * (figures["charge"] - idle * figures["end"])


def check_held(transient, operating, label):
    """The launch run's held current must agree with the operating point's, to 2 % and a settling tail."""
    if abs(transient - operating) > HELD_AGREE * operating + HELD_SLACK:
        raise StudyError(f"{label}: held current {transient * 1e6:.3f} uA in the launch run "
                         f"but {operating * 1e6:.3f} uA at the operating point")


def summarise(results, way):
    design = way.design
    launch = launch_of(way)
    typical = results[("chain", design, TYPICAL, launch)]
    slow = results[("chain", design, SLOW, launch)]
    idle = results[("op", design, TYPICAL, "idle")]
    held = results[("op", design, TYPICAL, "held")]
    if not way.pulsed:
        check_held(typical["held"], held, f"way {way.name}")
    metered = energy_run(results, way)
    summary = {
        "energy": launch_energy(metered, idle, TYPICAL[2]),
        "held": None if way.pulsed else held,
        "idle": idle,
        "delay": stage_delay(typical),
        "slow_delay": stage_delay(slow),
        "fall_delay": fall_delay(metered),
        "valid": valid(metered),
        "area": area(design),
        "transfer": transfer(results, way),
        "steps": {corner: results[("steps", design, corner)] for corner in (TYPICAL, SLOW)},
    }
    if design.kind != "kit":
        rows = [(results[("hold", design, corner)], corner) for corner in HOLD_CORNERS]
        summary["hold"] = worst_hold(rows)
        summary["kept"] = worst_kept(rows)
    if design.kind == "ratioed":
        summary["pulses"] = pulse_rows(results, design)
    return summary


def weakest(ways, summaries):
    """The ratioed design with the least held current that holds at every corner and keeps every pulse alive."""
    passing = [way for way in ways if way.design.kind == "ratioed" and not way.pulsed
               and holds(summaries[way]["hold"][0]) and pulses_live(summaries[way]["pulses"])]
    if not passing:
        raise StudyError("no ratioed design meets the hold bound and keeps every pulse")
    return min(passing, key=lambda way: summaries[way]["held"])


# TABLES
def corner_text(corner):
    process, temp, _ = corner
    return f"{process}{temp}"


def range_text(values):
    return f"{min(values):.3f}..{max(values):.3f}"


def comparison(ways, summaries):
    kit = next((summaries[way]["energy"] for way in ways if way.design.kind == "kit"), None)
    lines = [
        f"{'way':<4}{'name':<15}{'E pJ':>7}{'x kit':>7}{'held uA':>9}{'idle nA':>9}{'tpd ps':>8}{'ss ps':>7}"
        f"{'fall ps':>8}{'valid ps':>9}{'n+p':>7}{'Wn um':>7}{'Wp um':>7}{'A um':>6}  "
        f"{'hold VDD':<18}{'kept VDD':<17}{'skew 1 stage':<14}{'skew 8 stages':<15}steps tt/ss",
    ]
    for way in ways:
        s = summaries[way]
        area_figures = s["area"]
        ratio = f"{s['energy'] / kit:.2f}" if kit else "-"
        held = "pulse" if s["held"] is None else f"{s['held'] * 1e6:.4g}"
        devices = f"{area_figures['nmos']}+{area_figures['devices'] - area_figures['nmos']}"
        hold = kept = "-"
        if "hold" in s:
            fraction, corner = s["hold"]
            hold = f"{fraction:.4f} {corner_text(corner)}" + ("" if holds(fraction) else " FAIL")
            fraction, corner = s["kept"]
            kept = f"{fraction:.4f} {corner_text(corner)}"
        first = [value for (_, index), value in s["transfer"].items() if index == 1]
        last = [value for (_, index), value in s["transfer"].items() if index != 1]
        steps = "/".join(str(len(failed_steps(s["steps"][corner]))) for corner in (TYPICAL, SLOW))
        lines.append(
            f"{way.number:<4}{way.name:<15}{s['energy'] * 1e12:>7.3f}{ratio:>7}{held:>9}{s['idle'] * 1e9:>9.2f}"
            f"{s['delay'] * 1e12:>8.1f}{s['slow_delay'] * 1e12:>7.1f}{s['fall_delay'] * 1e12:>8.1f}"
            f"{s['valid'] * 1e12:>9.1f}{devices:>7}{area_figures['nmos_um']:>7.2f}"
            f"{area_figures['pmos_um']:>7.2f}{area_figures['load_um']:>6.2f}  "
            f"{hold:<18}{kept:<17}{range_text(first):<14}{range_text(last):<15}{steps} of {len(step_walk())}"
        )
    return "\n".join(lines)


def pulse_table(way, rows, stages=STAGES):
    lines = [f"way {way.number} {way.name}: pulse width at half VDD, ps, rail A / rail B, "
             f"{PULSE_WIDTH * 1e12:.0f} ps launch, stuck if still high {PULSE_STOP * 1e9:g} ns after the start",
             f"{'corner':<8}{'V':>5}" + "".join(f"{f'stage {index}':>14}" for index in range(1, stages + 1))]
    for corner, stages_found in rows.items():
        cells = "".join(f"{f'{a.text()}/{b.text()}':>14}" for a, b in stages_found)
        lines.append(f"{corner_text(corner):<8}{corner[2]:>5.2f}{cells}")
    return "\n".join(lines)


def capture_table(results, design, stages=STAGES):
    """At the last stage, for each pulse corner: both rails risen, the first to fall, and the overlap."""
    lines = [f"{'corner':<8}{'risen ps':>9}{'fallen ps':>10}{'both high ps':>13}"]
    opens, closes = [], []
    for corner in PULSE_CORNERS:
        figures = results[("chain", design, corner, PULSE)]
        risen = arrival(figures, stages)
        fallen = min(figures["fall"][rail, stages] for rail in "ab")
        opens.append(risen)
        closes.append(fallen)
        lines.append(f"{corner_text(corner):<8}{(risen - LAUNCH) * 1e12:>9.1f}{(fallen - LAUNCH) * 1e12:>10.1f}"
                     f"{(fallen - risen) * 1e12:>13.1f}")
    lines.append(f"a capture at a fixed time after the launch sees both high at every corner only between "
                 f"{(max(opens) - LAUNCH) * 1e12:.1f} and {(min(closes) - LAUNCH) * 1e12:.1f} ps"
                 + (" (no such time)" if max(opens) >= min(closes) else ""))
    return "\n".join(lines)


def transfer_table(ways, summaries, stages=STAGES):
    lines = [f"{'way':<4}{'name':<15}" + "".join(f"{f'{s * 1e12:+g} ps 1/{stages}':>18}" for s in SKEWS)]
    for way in ways:
        found = summaries[way]["transfer"]
        lines.append(f"{way.number:<4}{way.name:<15}"
                     + "".join(f"{f'{found[s, 1]:.3f}/{found[s, stages]:.3f}':>18}" for s in SKEWS))
    return "\n".join(lines)


def state_text(state):
    return "".join(f"{pin}={state >> index & 1} " for index, pin in enumerate(PINS)).strip()


def steps_table(ways, summaries):
    lines = []
    for way in ways:
        for corner in (TYPICAL, SLOW):
            failed = failed_steps(summaries[way]["steps"][corner])
            outside = sum(not within_precharge(step) for step in failed)
            lines.append(f"way {way.number} {way.name} {corner_text(corner)}: {len(failed)} steps off the function"
                         + (f", {outside} of them outside precharge = \"!A & !B\"" if failed else ""))
            for before, pin, after, y_a, y_b in failed:
                sense = "rises" if after > before else "falls"
                lines.append(f"    {pin} {sense} from {state_text(before)}: Y_A {y_a}, Y_B {y_b}")
    return "\n".join(lines)


def report(ways, summaries, results):
    sections = [comparison(ways, summaries)]
    ratioed = [way for way in ways if way.design.kind == "ratioed" and not way.pulsed]
    if ratioed:
        chosen = weakest(ratioed, summaries)
        sections.append(f"weakest ratioed precharge within the hold bound with no pulse dead, stuck or split "
                        f"at any stage and pulse corner: {chosen.name} ({chosen.design.text()})")
    seen = set()
    for way in ways:
        if way.design.kind == "ratioed" and way.design not in seen:
            seen.add(way.design)
            sections.append(pulse_table(way, summaries[way]["pulses"]))
            if way.pulsed or way.design == PRESENT:
                sections.append(capture_table(results, way.design))
    sections.append("skew transfer, (output skew - output skew at zero) / input skew, first stage / last stage, "
                    "challenge all straight\n" + transfer_table(ways, summaries))
    sections.append(steps_table(ways, summaries))
    return "\n\n".join(sections)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/rail_study.py")
    parser.add_argument("--ways", help="comma-separated way names (default: all)")
    args = parser.parse_args(argv)
    ways = WAYS
    if args.ways:
        names = args.ways.split(",")
        unknown = [name for name in names if name not in {way.name for way in WAYS}]
        if unknown:
            print(f"rail_study: no way named {', '.join(unknown)}", file=sys.stderr)
            return 2
        ways = [way for way in WAYS if way.name in names]
    began = time.monotonic()
    try:
        results = sweep(ways)
        summaries = {way: summarise(results, way) for way in ways}
        text = report(ways, summaries, results)
    except (StudyError, spice.SpiceError, measure.MeasureError) as error:
        print(f"rail_study: {error}", file=sys.stderr)
        return 1
    print(f"{COMMAND}{' --ways ' + args.ways if args.ways else ''}")
    print(text)
    print(f"\n{len(results)} ngspice runs, {WORKERS} at a time, {time.monotonic() - began:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
