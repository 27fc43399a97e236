#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from functools import cache
from pathlib import Path

BENCHES = Path(__file__).resolve().parent
sys.path.insert(0, str(BENCHES.parent))

from osmira import sizing, spice  # noqa: E402

DECKS = {2: BENCHES / "stage_hold.sp", 3: BENCHES / "stage_hold3.sp"}
HEIGHT_NAMES = {2: "two-high", 3: "three-high"}
FIGURES = ("node_fraction", "out_volts", "pre_microamps")
CURRENT_CORNER = ("tt", 25, 1.20)
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")

# DECK PARAMETERS AND STAGE FIELDS
WIDTH_PARAMS = {
    "wtree": "tree",
    "wpre": "precharge",
    "wkeep": "keeper",
    "lkeep": "keeper_length",
    "wdrn": "drive_n",
    "wdrp": "drive_p",
    "wfbn": "feedback_n",
    "wfbp": "feedback_p",
    "wload": "load",
}


class BenchError(Exception):
    pass


@cache
def spiceinit():
    try:
        return spice.spiceinit()
    except spice.SpiceError as err:
        raise BenchError(str(err)) from None


def replace_once(text, pattern, line, deck):
    text, count = re.subn(pattern, line, text, flags=re.MULTILINE)
    if count != 1:
        raise BenchError(f"{deck.name}: expected one line matching {pattern!r}, found {count}")
    return text


def param_line(name):
    return rf"^\.param {name}=\S+$"


def deck_widths(text, deck):
    widths = {}
    for name in WIDTH_PARAMS:
        found = re.findall(rf"^\.param {name}=([0-9.]+)u$", text, flags=re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"{deck.name}: no single .param {name}")
        widths[name] = float(found[0])
    return widths


def check_sizing(height):
    deck = DECKS[height]
    stage = sizing.stage(height)
    widths = deck_widths(deck.read_text(), deck)
    for name, field in WIDTH_PARAMS.items():
        expected = getattr(stage, field)
        if abs(widths[name] - expected) > 1e-9:
            raise BenchError(f"{deck.name}: {name}={widths[name]}u but sizing gives {expected}u")


def configure(height, process, temp, vdd, widths=None):
    deck = DECKS[height]
    text = deck.read_text()
    text = replace_once(text, r"^\.lib cornerMOSlv\.lib mos_\w+$", f".lib cornerMOSlv.lib mos_{process}", deck)
    text = replace_once(text, param_line("vdd"), f".param vdd={vdd}", deck)
    text = replace_once(text, param_line("temp"), f".param temp={temp}", deck)
    for name, width in (widths or {}).items():
        if name not in WIDTH_PARAMS:
            raise BenchError(f"unknown width {name}")
        text = replace_once(text, param_line(name), f".param {name}={width}u", deck)
    return text


def parse(output, label):
    figures = {}
    for name in FIGURES:
        found = re.findall(rf"^{name}[ \t]*=[ \t]*(\S*)[ \t]*$", output, flags=re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"{label}: {name} printed {len(found)} times")
        if not NUMBER.fullmatch(found[0]):
            raise BenchError(f"{label}: {name} = {found[0]!r} is not a number")
        figures[name] = float(found[0])
    return figures


def read_output(returncode, stdout, stderr, label):
    if returncode != 0:
        tail = "\n".join((stdout + stderr).splitlines()[-10:])
        raise BenchError(f"{label}: ngspice exit {returncode}\n{tail}")
    return parse(stdout, label)


def run(height, process, temp, vdd, widths=None):
    label = f"{HEIGHT_NAMES[height]} {process} {temp} C {vdd} V"
    text = configure(height, process, temp, vdd, widths)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")

    with tempfile.TemporaryDirectory(prefix="stage_hold_") as folder:
        shutil.copy(spiceinit(), Path(folder) / ".spiceinit")
        (Path(folder) / "deck.sp").write_text(text)
        result = subprocess.run(
            ["ngspice", "-b", "deck.sp"],
            cwd=folder,
            env=environment,
            capture_output=True,
            text=True,
        )

    return read_output(result.returncode, result.stdout, result.stderr, label)


def sweep(jobs):
    workers = max(1, min(len(jobs), 2))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {job: pool.submit(run, *job) for job in jobs}
    results, errors = {}, []
    for job, future in futures.items():
        try:
            results[job] = future.result()
        except BenchError as error:
            errors.append(str(error))
    if errors:
        raise BenchError("\n".join(errors))
    return results


def hold_results():
    spiceinit()
    for height in DECKS:
        check_sizing(height)
    corners = sizing.hold_corners(sensor=True)
    jobs = [(height, *corner) for height in DECKS for corner in corners]
    jobs += [(height, *CURRENT_CORNER) for height in DECKS]
    return corners, sweep(jobs)


def worst_fraction(rows):
    return max(rows, key=lambda row: row[0]["node_fraction"])


def worst_droop(rows):
    return max(rows, key=lambda row: row[1][2] - row[0]["out_volts"])


def holds(figures, vdd):
    return sizing.held_fraction_ok(figures["node_fraction"] * vdd, vdd)


def main():
    try:
        corners, results = hold_results()
    except BenchError as error:
        print(f"stage_hold: {error}", file=sys.stderr)
        return 1

    # TABLE
    print(f"{'corner':<7}{'temp C':>7}{'vdd V':>7}"
          f"{'2-high frac':>13}{'2-high out V':>14}{'3-high frac':>13}{'3-high out V':>14}")
    for process, temp, vdd in corners:
        row = f"{process:<7}{temp:>7}{vdd:>7.2f}"
        for height in DECKS:
            figures = results[(height, process, temp, vdd)]
            row += f"{figures['node_fraction']:>13.4f}{figures['out_volts']:>14.4f}"
        print(row)

    # WORST CASES
    print()
    failed = False
    for height in DECKS:
        rows = [(results[(height, *corner)], corner) for corner in corners]
        fraction, at_fraction = worst_fraction(rows)
        out, at_out = worst_droop(rows)
        droop = (at_out[2] - out["out_volts"]) * 1000
        print(f"{HEIGHT_NAMES[height]}: worst node fraction {fraction['node_fraction']:.4f} "
              f"at {at_fraction[0]} {at_fraction[1]} C {at_fraction[2]:.2f} V, "
              f"worst out {out['out_volts']:.4f} V ({droop:.1f} mV below VDD) "
              f"at {at_out[0]} {at_out[1]} C {at_out[2]:.2f} V")
        for figures, (process, temp, vdd) in rows:
            if not holds(figures, vdd):
                print(f"  FAIL {process} {temp} C {vdd:.2f} V above {sizing.HOLD_FRACTION} VDD")
                failed = True

    # HELD CURRENT
    print()
    process, temp, vdd = CURRENT_CORNER
    for height in DECKS:
        current = results[(height, *CURRENT_CORNER)]["pre_microamps"]
        print(f"{HEIGHT_NAMES[height]}: held precharge current {current:.1f} uA "
              f"at {process} {temp} C {vdd:.2f} V")

    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
