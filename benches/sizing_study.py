#!/usr/bin/env python3
import math
import re
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from functools import cache
from pathlib import Path

BENCHES = Path(__file__).resolve().parent
sys.path.insert(0, str(BENCHES.parent))
sys.path.insert(0, str(BENCHES))

import stage_hold  # noqa: E402
from osmira import rules, sizing, spice  # noqa: E402
from osmira.char import measure  # noqa: E402

HEIGHTS = (2, 3)
PULSE_TEMPS = (25, 125)
DELAY_CORNER = ("tt", 25, 1.20)
CURRENT_CORNER = stage_hold.CURRENT_CORNER
HOLD_FIGURES = ["node_fraction", "out_volts", "pre_microamps"]
STAGES = 3
WORKERS = 2                       # ngspice runs at once

# INPUT PULSE
PULSE_WIDTH = 100e-12             # at half VDD
PULSE_EDGE = 20e-12               # 0 to 100 %
PULSE_START = 100e-12
TRAN_STEP = 0.5e-12
TRAN_MAX_STEP = 1e-12
TRAN_STOP = 1.5e-9
WAVE_FILE = "wave.txt"
WAVE_COLUMNS = ["time", "v(in)", "v(y1)", "v(y2)", "v(y3)"]

# RATIOED LAYOUT
# osm_pufsw_2 as drawn before its static redraw, in um: the PMOS diffusion edge
# and the level of the precharge and keeper pads under it
RATIOED_PMOS_EDGE = 3.30
RATIOED_PAD = 2.56


class StudyError(Exception):
    pass


# CANDIDATES
@dataclass(frozen=True)
class Rail:
    height: int
    tree: float                   # every tree device, um
    precharge: float

    @property
    def fingers(self):
        return math.ceil(round(self.tree / nmos_strip(), 6))

    def text(self):
        return f"{self.height}-high tree {self.tree:.2f} pre {self.precharge:.2f}"


@dataclass(frozen=True)
class Candidate:
    name: str
    tree: float                   # two-high tree device, um
    precharge: float
    three_high: float = None      # three-high tree, if not widened by n/2

    def rail(self, height):
        if height == 3 and self.three_high is not None:
            return Rail(height, self.three_high, self.precharge)
        return Rail(height, sizing.snap(self.tree * height / sizing.REFERENCE_HEIGHT), self.precharge)

    def ratios(self):
        stage = sizing.stage(2)
        return {
            "Wpd/Cdrive": self.tree / stage.drive,
            "Cdrive/(Cload+Cfb+Wkeep)": stage.drive / (stage.load + stage.feedback + stage.keeper),
            "Cfb/Wpre": stage.feedback / self.precharge,
            "Wpre/Cdrive": self.precharge / stage.drive,
        }


PRESENT = Candidate("present", sizing.TREE_WIDTH, sizing.stage(2).precharge)
CANDIDATES = [
    Candidate(f"pre{width:.2f}", 0.90, width) if width != PRESENT.precharge else PRESENT
    for width in (0.40, 0.45, 0.50, 0.55, 0.60, 0.65, 0.70)
] + [
    Candidate("fold1.20", 1.20, 0.60),
    Candidate("fold1.20p", 1.20, 0.70),
] + [
    Candidate(f"three{width:.2f}", sizing.TREE_WIDTH, PRESENT.precharge, three_high=width)
    for width in (1.50, 1.80)
]


# AREA
@cache
def layout_rules():
    return rules.load()


def nmos_strip():
    edges, drc = layout_rules().edges, layout_rules().drc
    low = edges["psd_tie_half"] + drc["psd_ngate_space"]
    high = edges["nwell_bottom"] - drc["nw_nact_space"]
    return round(high - low, 6)


def pmos_strip():
    edges, drc = layout_rules().edges, layout_rules().drc
    low = edges["nwell_bottom"] + drc["nw_pact_enc"]
    high = edges["psd_pmos_top"] - drc["psd_pgate_enc"]
    return round(high - low, 6)


def precharge_pad_limit():
    # The precharge and keeper gate pads sat under the PMOS row, so a wider
    # precharge reaches the pad contact (Cnt.e) before the strip ends.
    drc = layout_rules().drc
    return round(RATIOED_PMOS_EDGE - RATIOED_PAD - drc["cnt_size"] / 2 - drc["cnt_gat_to_act"], 6)


def stack_span(height):
    """Contact centre to contact centre of one stack of `height` gates."""
    drc = layout_rules().drc
    return 2 * (drc["cnt_size"] / 2 + drc["cnt_act_to_gat"]) + height * drc["gat_width"] \
        + (height - 1) * drc["gat_space"]


def tree_span(height, fingers):
    # each branch is one stack per finger, alternating VSS and node contacts
    return 2 * fingers * stack_span(height)


def area_note(rail):
    """Tree fingers, and gates and sites over the unfolded two-high tree of osm_pufsw_2."""
    site = layout_rules().site["CoreSite"]["width"]
    fingers = rail.fingers
    extra = tree_span(rail.height, fingers) - tree_span(2, 1)
    sites = math.ceil(round(extra / site, 6)) if extra > 0 else 0
    gates = 2 * rail.height * fingers - 2 * 2
    note = f"{fingers} finger{'s' if fingers > 1 else ''}, +{gates} gates, +{sites} sites"
    if rail.precharge > pmos_strip():
        return f"{note}, precharge folds"
    if rail.precharge > precharge_pad_limit():
        return f"{note}, precharge pad moves"
    return note


# DECKS
def fold(text, height, fingers, label):
    if fingers == 1:
        return text
    text, count = re.subn(r"w=\{wtree\} l=0\.13u$", f"w={{wtree}} l=0.13u ng={fingers}", text, flags=re.M)
    if count != 2 * height:
        raise StudyError(f"{label}: {count} tree devices to fold, not {2 * height}")
    return text


def hold_deck(rail, process, temp, vdd):
    label = run_label("hold", rail, process, temp, vdd)
    widths = {"wtree": rail.tree, "wpre": rail.precharge}
    try:
        text = stage_hold.configure(rail.height, process, temp, vdd, widths)
    except stage_hold.BenchError as error:
        raise StudyError(str(error)) from None
    return fold(text, rail.height, rail.fingers, label)


def rail_lines(index, rail, stage, source):
    node, out, feedback = f"n{index}", f"y{index}", f"f{index}"
    height, tree = rail.height, rail.tree
    device = f"l={sizing.LENGTH}u" + (f" ng={rail.fingers}" if rail.fingers > 1 else "")
    lines = [f"* RAIL {index}"]

    # held branch, data gate at the foot, every other gate on
    chain = [f"s{index}_{level}" for level in range(1, height)]
    nodes = ["vss"] + chain + [node]
    for level in range(height):
        gate = source if level == 0 else "vdd"
        lines.append(f"Xon{index}_{level} {nodes[level + 1]} {gate} {nodes[level]} vss "
                     f"sg13_lv_nmos w={tree}u {device}")
    # idle branch, every gate off
    chain = [f"t{index}_{level}" for level in range(1, height)]
    nodes = ["vss"] + chain + [node]
    for level in range(height):
        lines.append(f"Xoff{index}_{level} {nodes[level + 1]} vss {nodes[level]} vss "
                     f"sg13_lv_nmos w={tree}u {device}")

    lines += [
        f"Xpre{index} {node} {feedback} vdd vdd sg13_lv_pmos w={rail.precharge}u l={sizing.LENGTH}u",
        f"Xkeep{index} {node} {out} vdd vdd sg13_lv_pmos w={stage.keeper}u l={stage.keeper_length}u",
        f"Xdrn{index} {out} {node} vss vss sg13_lv_nmos w={stage.drive_n}u l={sizing.LENGTH}u",
        f"Xdrp{index} {out} {node} vdd vdd sg13_lv_pmos w={stage.drive_p}u l={sizing.LENGTH}u",
        f"Xfbn{index} {feedback} {out} vss vss sg13_lv_nmos w={stage.feedback_n}u l={sizing.LENGTH}u",
        f"Xfbp{index} {feedback} {out} vdd vdd sg13_lv_pmos w={stage.feedback_p}u l={sizing.LENGTH}u",
        f"Xxn1_{index} {feedback} vss vss vss sg13_lv_nmos w={stage.feedback_n}u l={sizing.LENGTH}u",
        f"Xxn2_{index} {out} vss vss vss sg13_lv_nmos w={stage.drive_n}u l={sizing.LENGTH}u",
        f"Xxp1_{index} {feedback} vdd vdd vdd sg13_lv_pmos w={stage.feedback_p}u l={sizing.LENGTH}u",
        f"Xxp2_{index} {out} vdd vdd vdd sg13_lv_pmos w={stage.drive_p}u l={sizing.LENGTH}u",
    ]

    # every output sees the standard load, the next data gate being part of it
    fill = stage.load if index == STAGES else sizing.snap(stage.load - tree)
    if fill > 0:
        lines.append(f"Xload{index} vss {out} vss vss sg13_lv_nmos w={fill}u l={sizing.LENGTH}u")
    return lines


def input_source(vdd, held=False):
    rise_end = PULSE_START + PULSE_EDGE
    if held:
        return f"Vin in 0 pwl(0 0 {PULSE_START:.4g} 0 {rise_end:.4g} {vdd})"
    fall_start = PULSE_START + PULSE_WIDTH
    return (f"Vin in 0 pwl(0 0 {PULSE_START:.4g} 0 {rise_end:.4g} {vdd} "
            f"{fall_start:.4g} {vdd} {fall_start + PULSE_EDGE:.4g} 0)")


def chain_deck(rail, process, temp, vdd, held=False):
    stage = sizing.stage(rail.height)
    lines = [
        f"SRCMOS chain of {STAGES} rails, {rail.text()}, {process} {temp} C {vdd} V",
        f".lib cornerMOSlv.lib mos_{process}",
        f".temp {temp}",
        f"Vvdd vdd 0 {vdd}",
        "Vvss vss 0 0",
        input_source(vdd, held),
    ]
    for index in range(1, STAGES + 1):
        source = "in" if index == 1 else f"y{index - 1}"
        lines += rail_lines(index, rail, stage, source)
    vectors = " ".join(WAVE_COLUMNS[1:])
    if held:
        vectors += " v(n1) i(vvdd)"
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {TRAN_STEP:.4g} {TRAN_STOP:.4g} 0 {TRAN_MAX_STEP:.4g}",
        f"wrdata {WAVE_FILE} {vectors}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# WAVEFORMS
def read_wave(text, columns, label, stop=None):
    """{column: [values]} from a wrdata file with one time column and a header."""
    if columns[:1] != ["time"]:
        raise StudyError(f"{label}: the first column must be time, not {columns[:1]}")
    try:
        waves = measure.read_wrdata(text, columns[1:], label)
    except measure.MeasureError as err:
        raise StudyError(f"waveform {err}") from None
    if stop is not None and waves.time[-1] < stop * (1 - 1e-6):
        raise StudyError(f"{label}: waveform ends at {waves.time[-1]:.4g} s, before {stop:.4g} s")
    return {"time": waves.time, **waves.columns}


def crossings(times, values, level):
    """(time, +1 rising or -1 falling) at each pass through level, interpolated."""
    found = []
    above = values[0] > level
    for index in range(1, len(values)):
        now = values[index] > level
        if now != above:
            v0, v1 = values[index - 1], values[index]
            t0, t1 = times[index - 1], times[index]
            found.append((t0 + (level - v0) / (v1 - v0) * (t1 - t0), 1 if now else -1))
            above = now
    return found


@dataclass(frozen=True)
class Pulse:
    state: str                    # ok, dead, stuck, split, high
    width: float = None           # s, for ok only

    @property
    def ok(self):
        return self.state == "ok"

    def text(self):
        return f"{self.width * 1e12:.1f}" if self.ok else self.state


def pulse(times, values, level):
    if values[0] > level:
        return Pulse("high")
    found = crossings(times, values, level)
    if not found:
        return Pulse("dead")
    if len(found) == 1:
        return Pulse("stuck")
    if len(found) > 2:
        return Pulse("split")
    return Pulse("ok", found[1][0] - found[0][0])


def rise_delay(times, before, after, level):
    """First rising crossing of `after` less the first of `before`, or None."""
    starts = [time for time, edge in crossings(times, before, level) if edge > 0]
    ends = [time for time, edge in crossings(times, after, level) if edge > 0]
    if not starts or not ends:
        return None
    later = [time for time in ends if time > starts[0]]
    return later[0] - starts[0] if later else None


# RUNS
def run_label(kind, rail, process, temp, vdd):
    return f"{kind} {rail.text()} {process} {temp} C {vdd:.2f} V"


def hold_run(rail, process, temp, vdd):
    label = run_label("hold", rail, process, temp, vdd)
    output = spice.run(hold_deck(rail, process, temp, vdd), "hold")
    return spice.figures(output, HOLD_FIGURES, label)


def chain_run(rail, process, temp, vdd, held=False):
    label = run_label("held chain" if held else "chain", rail, process, temp, vdd)
    columns = WAVE_COLUMNS + (["v(n1)", "i(vvdd)"] if held else [])
    with tempfile.TemporaryDirectory(prefix="sizing_study_") as folder:
        spice.run(chain_deck(rail, process, temp, vdd, held), "chain", folder)
        path = Path(folder) / WAVE_FILE
        if not path.is_file():
            raise StudyError(f"{label}: no waveform written")
        return read_wave(path.read_text(), columns, label, TRAN_STOP)


def pulse_figures(wave, vdd):
    level = vdd / 2
    times = wave["time"]
    return {
        "first": pulse(times, wave["v(y1)"], level),
        "last": pulse(times, wave[f"v(y{STAGES})"], level),
        "delay": rise_delay(times, wave["v(y1)"], wave["v(y2)"], level),
    }


def pulse_run(rail, process, temp, vdd):
    return pulse_figures(chain_run(rail, process, temp, vdd), vdd)


def pulse_corners():
    return [(process, temp, sizing.CORNER_VDD[process])
            for process in sizing.HOLD_PROCESSES for temp in PULSE_TEMPS]


def jobs(candidates):
    """Every run, once for each distinct rail."""
    rails = dict.fromkeys(candidate.rail(height) for candidate in candidates for height in HEIGHTS)
    hold = sizing.hold_corners(sensor=True) + [CURRENT_CORNER]
    found = []
    for rail in rails:
        found += [("hold", rail, *corner) for corner in hold]
        found += [("pulse", rail, *corner) for corner in pulse_corners()]
    return found


def run_job(job):
    kind, *arguments = job
    try:
        return hold_run(*arguments) if kind == "hold" else pulse_run(*arguments)
    except spice.SpiceError as error:
        raise StudyError(f"{run_label(kind, *arguments)}: {error}") from None


def sweep(candidates):
    spice.spiceinit()
    for height in HEIGHTS:
        stage_hold.check_sizing(height)
    todo = jobs(candidates)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {job: pool.submit(run_job, job) for job in todo}
    results, errors = {}, []
    for job, future in futures.items():
        try:
            results[job] = future.result()
        except (StudyError, spice.SpiceError, stage_hold.BenchError) as error:
            errors.append(str(error))
    if errors:
        raise StudyError("\n".join(errors))
    return results


# WORST CASES
def worst_hold(rows):
    """(fraction, corner, margin in mV) with the highest held node of (figures, corner) rows."""
    figures, corner = max(rows, key=lambda row: row[0]["node_fraction"])
    fraction = figures["node_fraction"]
    return fraction, corner, (sizing.HOLD_FRACTION - fraction) * corner[2] * 1000


def narrowest(rows):
    """(pulse, corner) of (pulse, corner) rows, a failed pulse before any width."""
    return min(rows, key=lambda row: (row[0].ok, row[0].width or 0.0))


def widest(rows):
    return max(rows, key=lambda row: (not row[0].ok, row[0].width or 0.0))


def summarise(results, rail):
    def hold_rows(corners):
        return [(results[("hold", rail, *corner)], corner) for corner in corners]

    corners = sizing.hold_corners()
    sensor = [corner for corner in sizing.hold_corners(sensor=True) if corner not in corners]
    pulses = {corner: results[("pulse", rail, *corner)] for corner in pulse_corners()}
    summary = {
        "hold": worst_hold(hold_rows(corners)),
        "sensor": worst_hold(hold_rows(sensor)),
        "current": results[("hold", rail, *CURRENT_CORNER)]["pre_microamps"],
        "delay": pulses[DELAY_CORNER]["delay"],
        "area": area_note(rail),
    }
    for key in ("first", "last"):
        rows = [(figures[key], corner) for corner, figures in pulses.items()]
        summary[key] = (narrowest(rows), widest(rows))
    return summary


# TABLE
def corner_text(corner):
    process, temp, _ = corner
    return f"{process}{temp}"


def hold_text(worst):
    fraction, corner, margin = worst
    flag = "" if sizing.held_fraction_ok(fraction * corner[2], corner[2]) else " FAIL"
    return f"{fraction:.4f} {corner_text(corner):<6}{margin:>7.1f}{flag}"


def pulse_text(pair):
    (low, at_low), (high, at_high) = pair
    return f"{low.text():>6} {corner_text(at_low):<6}{high.text():>6} {corner_text(at_high):<6}"


def table(results, candidates):
    lines = [
        f"{'candidate':<10}{'h':>2}{'tree':>6}{'f':>2}{'pre':>6}"
        f"{'Wpd/Cd':>8}{'Cd/CL':>7}{'Cfb/Wp':>8}{'Wp/Cd':>7}  "
        f"{'hold, corner VDD     mV':<26}{f'hold, {sizing.SENSOR_VDD:.2f} V         mV':<26}"
        f"{'1 stage ps, least/most':<27}{'3 stages ps, least/most':<27}"
        f"{'I uA':>6}{'tpd ps':>8}  area",
    ]
    for candidate in candidates:
        ratios = list(candidate.ratios().values())
        for height in HEIGHTS:
            rail = candidate.rail(height)
            summary = summarise(results, rail)
            delay = summary["delay"]
            lines.append(
                f"{candidate.name:<10}{height:>2}{rail.tree:>6.2f}{rail.fingers:>2}{rail.precharge:>6.2f}"
                f"{ratios[0]:>8.3f}{ratios[1]:>7.3f}{ratios[2]:>8.3f}{ratios[3]:>7.3f}  "
                f"{hold_text(summary['hold']):<26}{hold_text(summary['sensor']):<26}"
                f"{pulse_text(summary['first']):<27}{pulse_text(summary['last']):<27}"
                f"{summary['current']:>6.1f}{'none' if delay is None else f'{delay * 1e12:.1f}':>8}  "
                f"{summary['area']}"
            )
    return "\n".join(lines)


def main():
    try:
        results = sweep(CANDIDATES)
    except (StudyError, spice.SpiceError, stage_hold.BenchError, rules.RuleError) as error:
        print(f"sizing_study: {error}", file=sys.stderr)
        return 1
    print(table(results, CANDIDATES))
    return 0


if __name__ == "__main__":
    sys.exit(main())
