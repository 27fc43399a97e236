"""Responses of osm_puf8 over mismatch samples at typ: the bit of each challenge, uniqueness and bias.

python3 benches/puf_response.py [--samples 30] [--netlist build/extracted/osm_puf8.spice ...] [--report PATH]
                                 [--work FOLDER]
"""
import argparse
import itertools
import math
import os
import random
import re
import shlex
import statistics
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from osmira import spice  # noqa: E402
from osmira.char import CORNERS  # noqa: E402

DECK = ROOT / "benches" / "puf_chain.sp"
NETLIST = ROOT / "build" / "extracted" / "osm_puf8.spice"
REPORT = ROOT / "reports" / "puf_response.txt"
RUNS = ROOT / "build"              # a run without --work makes its own folder here
KIT_NETLIST = Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
CORNER = CORNERS["typ"]
MISMATCH = ".lib cornerMOSlv.lib mos_{process}_mismatch"
STAGES = 8
SAMPLES = 30
WORKERS = 2

# CHALLENGES
# The three races of puf_chain come first, then 13 more drawn without
# repeats from a fixed seed. Bits are c0 to c7, stage0 first, 1 crosses.
NAMED = ("00000000", "11111111", "01010101")
DRAWN = 13
CHALLENGE_SEED = 8

# Sample N is run with ngspice's .option seed=N, as signoff draws its samples
# 1 to N, and keeps its draw across alterparam and reset.
FIRST_SEED = 1

# an output is decided within this share of the supply of its rail, as in arb_race
DECIDED = 0.1

RACE = re.compile(r"^race (\d+) skew_ps = (\S+) q = (\S+) qb = (\S+)$", re.M)
UNDECIDED = "u"


class BenchError(Exception):
    pass


def challenges():
    """The 16 challenges, each a string of bits c0 to c7."""
    named = [int(bits[::-1], 2) for bits in NAMED]
    others = sorted(set(range(2 ** STAGES)) - set(named))
    drawn = random.Random(CHALLENGE_SEED).sample(others, DRAWN)
    return [format(value, f"0{STAGES}b")[::-1] for value in named + drawn]


# DECK
def circuit(text=None):
    """(title, circuit) of puf_chain.sp: everything before its control block."""
    try:
        return spice.deck_circuit(DECK.read_text() if text is None else text, DECK.name)
    except spice.SpiceError as err:
        raise BenchError(str(err)) from None


def sample_deck(seed, chosen, paths, kit_root, text=None):
    """One mismatch sample of the slice raced on every challenge, each after alterparam and reset."""
    if seed < 1:
        raise BenchError(f"seed {seed} must be 1 or more")
    _, body = circuit(text)
    lines = [f"osm_puf8 responses, sample {seed}, written by benches/puf_response.py"]
    lines += [MISMATCH.format(process=CORNER.process), f".option seed={seed}"]
    lines += [f".include {Path(path).resolve()}" for path in paths]
    lines += [f".include {Path(kit_root) / KIT_NETLIST}", f".temp {CORNER.temp}", f".param vdd={CORNER.vdd}"]
    lines += [body.strip("\n"), ".control", "set num_threads=1", "let half = supply / 2", 'set half = "$&half"']
    for index, bits in enumerate(chosen):
        if len(bits) != STAGES or set(bits) - {"0", "1"}:
            raise BenchError(f"challenge {bits!r} is not {STAGES} bits")
        lines += [f"alterparam bit{stage}={bit}" for stage, bit in enumerate(bits)]
        lines += [
            "reset",
            "tran $&step $&stop 0 $&step",
            "meas tran arrive_a when v(xdut.y_a7)=$half rise=1",
            "meas tran arrive_b when v(xdut.y_b7)=$half rise=1",
            "let skew = (arrive_a - arrive_b) * 1e12",
            "let q_end = v(q)[length(v(q)) - 1]",
            "let qb_end = v(qb)[length(v(qb)) - 1]",
            f'echo "race {index} skew_ps = $&skew q = $&q_end qb = $&qb_end"',
        ]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# DECISIONS
def bit(q_end, qb_end, vdd):
    """1 when Q won, 0 when QB won, None when neither stands at its rail."""
    high, low = (1 - DECIDED) * vdd, DECIDED * vdd
    if q_end > high and qb_end < low:
        return 1
    if qb_end > high and q_end < low:
        return 0
    return None


def read(text, count, vdd, label):
    """[(arrival difference ps, bit or None)] for races 0 to count - 1, from one sample's output."""
    found = {}
    for index, *words in RACE.findall(text):
        index = int(index)
        if index in found:
            raise BenchError(f"{label}: race {index} printed twice")
        numbers = []
        for word in words:
            if not spice.NUMBER.fullmatch(word) or not math.isfinite(float(word)):
                raise BenchError(f"{label}: race {index}: {word!r} is not a number")
            numbers.append(float(word))
        found[index] = (numbers[0], bit(numbers[1], numbers[2], vdd))
    if sorted(found) != list(range(count)):
        missing = sorted(set(range(count)) - set(found)) or sorted(set(found) - set(range(count)))
        raise BenchError(f"{label}: races {', '.join(map(str, missing))} missing or unexpected")
    return [found[index] for index in range(count)]


# STATISTICS
def checked(table):
    """The table of bits (a row a sample), refused if ragged, short, undecided or not 0 and 1."""
    if len(table) < 2:
        raise BenchError("uniqueness needs two samples or more")
    widths = {len(row) for row in table}
    if len(widths) != 1 or 0 in widths:
        raise BenchError(f"rows of {sorted(widths)} bits; every sample needs the same challenges")
    for number, row in enumerate(table):
        for column, value in enumerate(row):
            if value is None:
                raise BenchError(f"sample row {number}, challenge {column} is undecided")
            if value not in (0, 1) or isinstance(value, bool):
                raise BenchError(f"sample row {number}, challenge {column} is {value!r}, not 0 or 1")
    return table


def uniqueness(table):
    """Mean share of differing bits over every pair of samples."""
    table = checked(table)
    width = len(table[0])
    shares = [sum(x != y for x, y in zip(first, second)) / width for first, second in itertools.combinations(table, 2)]
    return sum(shares) / len(shares)


def uniqueness_from_counts(table):
    """The same from each challenge's count of ones: k ones in N samples differ in k (N - k) pairs."""
    table = checked(table)
    samples, width = len(table), len(table[0])
    pairs = samples * (samples - 1) // 2
    return sum(ones * (samples - ones) for ones in ones_counts(table)) / (pairs * width)


def ones_counts(table):
    return [sum(row[column] for row in table) for column in range(len(table[0]))]


def bias(table):
    """Share of samples answering 1, for each challenge."""
    table = checked(table)
    return [ones / len(table) for ones in ones_counts(table)]


def against_sign(results):
    """[(sample row, challenge)] whose bit differs from the side that arrived first (A first means 1)."""
    found = []
    for number, row in enumerate(results):
        for column, (skew, value) in enumerate(row):
            if value is not None and skew != 0 and value != (1 if skew < 0 else 0):
                found.append((number, column))
    return found


# RUN
def run_sample(seed, chosen, paths, kit_root, folder):
    name = f"response_{seed}"
    try:
        text = spice.run(sample_deck(seed, chosen, paths, kit_root), name, folder)
    except spice.SpiceError as err:
        raise BenchError(f"{err} (deck and output in {folder}){last_words(Path(folder) / f'{name}.out')}") from None
    return read(text, len(chosen), CORNER.vdd, f"sample {seed}")


def last_words(path, count=4):
    """The last races and error lines of a failed run."""
    if not path.is_file():
        return ""
    lines = [line.strip() for line in path.read_text(errors="replace").splitlines()
             if RACE.match(line) or re.search(r"error|too small|aborted", line, re.I)]
    return "".join(f"\n  {line}" for line in lines[-count:])


def run_folder(given=None):
    """The given folder, which must be empty or new, else a new build/puf_response-* folder."""
    if given is None:
        RUNS.mkdir(parents=True, exist_ok=True)
        return Path(tempfile.mkdtemp(prefix="puf_response-", dir=RUNS))
    folder = Path(given)
    if folder.exists() and (not folder.is_dir() or any(folder.iterdir())):
        raise BenchError(f"{folder} is not an empty folder; --work takes an empty or new one")
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def measure(samples, paths, kit_root, folder=None):
    """(challenges, seeds, results, sha256 of each netlist, run folder) of the study.

    The netlists are copied once at the start, because a study takes over an
    hour and an extraction run meanwhile would mix two layouts. The decks and
    their output stay in the run folder (see run_folder).
    """
    for path in paths:
        if not Path(path).is_file():
            raise BenchError(f"no netlist {path}; run signoff extract signoff/osmira.toml osm_puf8")
    chosen = challenges()
    seeds = list(range(FIRST_SEED, FIRST_SEED + samples))
    folder = run_folder(folder)
    copies = [folder / f"netlist{index}.spice" for index in range(len(paths))]
    digests = [spice.snapshot(path, copy) for path, copy in zip(paths, copies)]
    with ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(lambda seed: run_sample(seed, chosen, copies, kit_root, folder), seeds))
    return chosen, seeds, results, digests, folder


def report(chosen, seeds, results, paths, digests, command):
    """Report lines and whether every race was decided."""
    table = [[value for _, value in row] for row in results]
    lines = [
        f"# generated by {command}, do not edit",
        f"# osm_puf8 at {CORNER.name} ({CORNER.process}, {CORNER.vdd:.2f} V, {CORNER.temp:g} C), circuit and "
        "timing of benches/puf_chain.sp, on",
    ]
    lines += [f"#   {path} (sha256 {digest[:16]})" for path, digest in zip(paths, digests)]
    lines += [
        f"# sample N: {MISMATCH.format(process=CORNER.process)} with .option seed=N, one ngspice run racing "
        "every challenge after alterparam and reset",
        "# the kit draws each transistor's delvto, factuo, w and l with agauss in sg13g2_moslv_mod_mismatch.lib",
        "# bit: 1 when Q won (rail A first), 0 when QB won, u when neither stands within 10% of its rail "
        "at the end of the run",
        "# difference: rail A less rail B at the arbiter's inputs, 50% crossings, in ps",
        "",
        "challenge  bits (c0 to c7)",
    ]
    lines += [f"{index:9}  {bits}" for index, bits in enumerate(chosen)]
    lines += ["", "sample  seed  bits (challenge 0 to 15)"]
    for number, (seed, row) in enumerate(zip(seeds, table)):
        lines.append(f"{number:6}  {seed:4}  " + "".join(UNDECIDED if value is None else str(value) for value in row))

    lines += ["", "sample  " + "".join(f"{index:>8}" for index in range(len(chosen)))]
    for number, row in enumerate(results):
        lines.append(f"{number:6}  " + "".join(f"{skew:8.2f}" for skew, _ in row))
    straight = [row[0][0] for row in results]
    lines += ["", f"all-straight difference over {len(straight)} samples: mean {statistics.fmean(straight):+.3f} ps, "
              f"sigma {statistics.stdev(straight):.3f} ps"]
    against = against_sign(results)
    lines.append(f"bits against the side that arrived first: {len(against)}")
    lines += [f"  sample {number}, challenge {column}: difference {results[number][column][0]:+.4f} ps, "
              f"bit {table[number][column]}" for number, column in against]

    undecided = [(number, column) for number, row in enumerate(table) for column, value in enumerate(row)
                 if value is None]
    lines.append("")
    if undecided:
        lines.append(f"undecided races: {len(undecided)}, so uniqueness and bias are not computed")
        lines += [f"  sample {number}, challenge {column}: difference {results[number][column][0]:+.4f} ps"
                  for number, column in undecided]
        return lines, False
    pairs, counts = uniqueness(table), uniqueness_from_counts(table)
    if abs(pairs - counts) > 1e-12:
        raise BenchError(f"uniqueness {pairs!r} over pairs but {counts!r} from the counts of ones")
    lines += ["challenge  ones  bias"]
    lines += [f"{index:9}  {ones:4}  {share:.3f}" for index, (ones, share) in enumerate(zip(ones_counts(table),
                                                                                            bias(table)))]
    lines += [
        "",
        f"uniqueness over {len(table) * (len(table) - 1) // 2} pairs of samples = {pairs:.6f}",
        f"uniqueness from the counts of ones = {counts:.6f}",
    ]
    return lines, True


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="benches/puf_response.py")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--netlist", action="append", help=f"default: {NETLIST.relative_to(ROOT)}")
    parser.add_argument("--report", default=str(REPORT))
    parser.add_argument("--work", help="empty or new folder for the decks and their output "
                                       "(default: a new build/puf_response-* folder)")
    args = parser.parse_args(argv)
    kit_root = os.environ.get("PDK_ROOT")
    if not kit_root:
        print("puf_response: PDK_ROOT is not set", file=sys.stderr)
        return 2
    if args.samples < 2:
        print("puf_response: uniqueness needs two samples or more", file=sys.stderr)
        return 2
    paths = [Path(path) for path in args.netlist or [NETLIST]]
    shown = [path.resolve().relative_to(ROOT) if path.resolve().is_relative_to(ROOT) else path for path in paths]
    try:
        chosen, seeds, results, digests, folder = measure(args.samples, paths, kit_root, args.work)
        lines, decided = report(chosen, seeds, results, shown, digests,
                                shlex.join(["python3", "benches/puf_response.py", *argv]))
    except BenchError as err:
        print(f"puf_response: {err}", file=sys.stderr)
        return 2
    Path(args.report).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    print(f"decks and output are in {folder}")
    return 0 if decided else 1


if __name__ == "__main__":
    sys.exit(main())
