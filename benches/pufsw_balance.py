import argparse
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from osmira import spice  # noqa: E402

DECK = ROOT / "benches" / "pufsw_balance.sp"
NETLIST = ROOT / "build" / "extracted" / "osm_pufsw_2.spice"
LIMITS = ROOT / "signoff" / "osmira.limits.toml"
ROW = "pufsw_balance"

DELAYS = ("delay_a_c0_ps", "delay_b_c0_ps", "delay_a_c1_ps", "delay_b_c1_ps")
SKEWS = ("rails_c0_ps", "rails_c1_ps", "paths_a_ps", "paths_b_ps")
RETURNS = ("return_a_c0_ps", "return_b_c0_ps", "return_a_c1_ps", "return_b_c1_ps")
RETURN_SKEWS = ("return_rails_c0_ps", "return_rails_c1_ps", "return_paths_a_ps", "return_paths_b_ps")
WORST = "worst_skew_ps"
NAMES = DELAYS + SKEWS + (WORST,) + RETURNS + RETURN_SKEWS

# ngspice echoes six significant digits, so the printed worst can differ
# from the printed component by one unit in the last place
PRINTED = 1e-5


def limits():
    """Corners {name: (process, vdd, temp)} and the row's max, from the locked specification."""
    table = tomllib.loads(LIMITS.read_text())
    corners = {corner["name"]: (corner["process"], corner["vdd"], corner["temp"]) for corner in table["corner"]}
    rows = [row for row in table["spec"] if row["name"] == ROW]
    if len(rows) != 1:
        raise spice.SpiceError(f"{LIMITS.name}: {len(rows)} rows named {ROW}")
    return corners, rows[0]["max"]


def deck(netlist, corner, extra="", text=None):
    """The deck (this bench unless text is given) with the header that signoff would add, and extra before .control."""
    corners, _ = limits()
    if corner not in corners:
        raise spice.SpiceError(f"no corner {corner} in {LIMITS.name}")
    process, vdd, temp = corners[corner]
    text = DECK.read_text() if text is None else text
    title, body = text.split("\n", 1)
    if body.count("\n.control\n") != 1:
        raise spice.SpiceError(f"{title}: expected one .control block")
    header = [
        spice.CORNER_LIB.format(process=process),
        f".include {Path(netlist).resolve()}",
        f".temp {temp}",
        f".param vdd={vdd}",
    ]
    body = body.replace("\n.control\n", f"\n{extra}\n.control\n")
    return "\n".join([title, *header, body])


def read(text, label):
    """Every figure of one run; delays must be positive and skews magnitudes."""
    figures = spice.figures(text, NAMES, label)
    for name in DELAYS + RETURNS:
        if figures[name] <= 0:
            raise spice.SpiceError(f"{label}: {name} = {figures[name]} is not a delay")
    for name in SKEWS + RETURN_SKEWS + (WORST,):
        if figures[name] < 0:
            raise spice.SpiceError(f"{label}: {name} = {figures[name]} is not a magnitude")
    largest = worst(figures)[1]
    if abs(figures[WORST] - largest) > PRINTED * largest:
        raise spice.SpiceError(f"{label}: {WORST} = {figures[WORST]} but the largest skew is {largest}")
    return figures


def worst(figures):
    """(name, value) of the largest rising skew."""
    name = max(SKEWS, key=lambda key: figures[key])
    return name, figures[name]


def over(figures, limit):
    """Rising skews above the limit, by name."""
    return [name for name in SKEWS if figures[name] > limit]


def run(netlist, corner, extra="", folder=None):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise spice.SpiceError(f"no netlist {netlist}; run signoff extract signoff/osmira.toml osm_pufsw_2")
    text = spice.run(deck(netlist, corner, extra), "pufsw_balance", folder)
    return read(text, f"pufsw_balance {corner}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/pufsw_balance.py")
    parser.add_argument("--netlist", default=str(NETLIST))
    parser.add_argument("--corner", action="append", help="default: every corner of the specification")
    args = parser.parse_args(argv)
    try:
        corners, limit = limits()
        names = args.corner or list(corners)
        with ThreadPoolExecutor(2) as pool:
            results = list(pool.map(lambda corner: run(args.netlist, corner), names))
    except spice.SpiceError as err:
        print(f"pufsw_balance: {err}", file=sys.stderr)
        return 2

    # TABLE
    print(f"{'figure (ps)':20}" + "".join(f"{name:>12}" for name in names))
    for figure in DELAYS + SKEWS + (WORST,) + RETURNS + RETURN_SKEWS:
        print(f"{figure.removesuffix('_ps'):20}" + "".join(f"{result[figure]:12.4f}" for result in results))

    # VERDICT
    failed = False
    for name, result in zip(names, results):
        component, value = worst(result)
        print(f"{name}: worst {component} = {value:.4f} ps against {limit} ps")
        for component in over(result, limit):
            print(f"  OVER {component} = {result[component]:.4f} ps")
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
