"""Race skew of a chain of extracted osm_pufsw_2 stages.

python3 benches/pufsw_chain.py [--netlist build/extracted/osm_pufsw_2.spice]
"""
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "extracted" / "osm_pufsw_2.spice"
CORNERS = {"typ": ("tt", 1.20, 25), "slow": ("ss", 1.08, 125)}
STAGES = (1, 8)
LOAD_F = 2e-15                    # on every output, standing in for a wire
FIGURE = re.compile(r"^arrival_a_ps = (\S+) arrival_b_ps = (\S+)$", re.M)
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


class BenchError(Exception):
    pass


def deck(netlist, corner, challenge, stages, extra=""):
    process, vdd, temp = CORNERS[corner]
    half = vdd / 2
    lines = [
        f"osm_pufsw_2 chain of {stages}, {corner}, C={challenge}",
        f".lib cornerMOSlv.lib mos_{process}",
        f".include {netlist}",
        f".temp {temp}",
        f"vdd vdd 0 {vdd}",
        "vss vss 0 0",
        f"vc c 0 {challenge * vdd}",
        f"vcn cn 0 {(1 - challenge) * vdd}",
        f"vlaunch a0 0 pwl(0 0 100p 0 150p {vdd})",
        "vlink b0 a0 0",                         # one edge into both paths
    ]
    for stage in range(stages):
        lines.append(f"x{stage} a{stage} b{stage} c cn a{stage + 1} b{stage + 1} vdd vss osm_pufsw_2")
        lines.append(f"cla{stage} a{stage + 1} 0 {LOAD_F}")
        lines.append(f"clb{stage} b{stage + 1} 0 {LOAD_F}")
    lines.append(extra)
    lines += [
        ".control",
        "set num_threads=1",
        f"tran 0.2p {300 + 200 * stages}p",
        f"meas tran launch when v(a0)={half} rise=1",
        f"meas tran end_a when v(a{stages})={half} rise=1",
        f"meas tran end_b when v(b{stages})={half} rise=1",
        "let arrival_a = (end_a - launch) * 1e12",
        "let arrival_b = (end_b - launch) * 1e12",
        'echo "arrival_a_ps = $&arrival_a arrival_b_ps = $&arrival_b"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def parse(returncode, output, label):
    """Arrival times (ps) of the two rails at the chain end."""
    if returncode != 0:
        raise BenchError(f"{label}: ngspice exited {returncode}")
    found = FIGURE.findall(output)
    if len(found) != 1:
        raise BenchError(f"{label}: arrival line printed {len(found)} times")
    values = []
    for text in found[0]:
        if not NUMBER.fullmatch(text) or not math.isfinite(float(text)) or float(text) <= 0:
            raise BenchError(f"{label}: arrival {text!r} is not a time")
        values.append(float(text))
    return tuple(values)


def run(netlist, corner, challenge, stages, extra=""):
    label = f"{corner} C={challenge} {stages} stages"
    netlist = Path(netlist).resolve()       # ngspice runs in its own folder
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is not set")
    with tempfile.TemporaryDirectory() as folder:
        shutil.copy(Path(pdk) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder)
        (Path(folder) / "chain.sp").write_text(deck(netlist, corner, challenge, stages, extra))
        result = subprocess.run(["ngspice", "-b", "chain.sp"], cwd=folder, capture_output=True, text=True,
                                env=dict(os.environ, PDK="ihp-sg13g2"))
    return parse(result.returncode, result.stdout, label)


def worst(rows):
    """The row with the largest skew magnitude."""
    if not rows:
        raise BenchError("no runs")
    return max(rows, key=lambda row: abs(row["skew_ps"]))


def sweep(netlist):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise BenchError(f"no netlist {netlist}; run signoff extract signoff/osmira.toml osm_pufsw_2")
    points = [(corner, challenge, stages) for corner in CORNERS for challenge in (0, 1) for stages in STAGES]
    with ThreadPoolExecutor(2) as pool:
        arrivals = list(pool.map(lambda point: run(netlist, *point), points))
    rows = []
    for (corner, challenge, stages), (arrival_a, arrival_b) in zip(points, arrivals):
        rows.append({"corner": corner, "challenge": challenge, "stages": stages,
                     "arrival_a_ps": arrival_a, "arrival_b_ps": arrival_b,
                     "skew_ps": arrival_a - arrival_b})
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/pufsw_chain.py")
    parser.add_argument("--netlist", default=str(NETLIST))
    args = parser.parse_args(argv)
    try:
        rows = sweep(args.netlist)
    except BenchError as err:
        print(f"pufsw_chain: {err}", file=sys.stderr)
        return 2
    print("corner  C  stages  Y_A (ps)   Y_B (ps)   skew (ps)")
    for row in rows:
        print(f"{row['corner']:6}  {row['challenge']}  {row['stages']:6}  {row['arrival_a_ps']:9.3f}  "
              f"{row['arrival_b_ps']:9.3f}  {row['skew_ps']:+.4f}")
    top = worst(rows)
    print(f"worst_skew_ps = {abs(top['skew_ps']):.4f} ({top['corner']}, C={top['challenge']}, {top['stages']} stages)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
