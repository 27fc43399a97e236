import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

from . import ROOT, lef, libread, pcells, verilog
from .circuits import arb as arb_circuit
from .circuits import puf8 as puf8_circuit
from .circuits import pufsw as pufsw_circuit
from .files import write_all

# specify delays come from the committed typical Liberty
TIMING_LIBERTY = ROOT / "lib" / "osmira_typ_1p20V_25C.lib"


def specify_delays(name, liberty=TIMING_LIBERTY):
    """Path delays of the cell from the Liberty file.

    A new cell has no Liberty until osmira.char has run on its extracted
    layout, which this command draws, so its first model is written without
    a specify block and the command says so; signoff's liberty check fails
    on such a model.
    """
    top = libread.parse(liberty.read_text(), str(liberty)) if liberty.is_file() else None
    found = [cell for cell in top.all("cell") if cell.name == name] if top else []
    if not found:
        print(f"osmira.cell: {liberty} has no {name}, so verilog/{name}.v gets no specify block", file=sys.stderr)
        return {}
    return verilog.cell_delays(top.one("cell", name))

USAGE = """python -m osmira.cell NAME [--param value ...] --out DIR
       python -m osmira.cell --library --out DIR"""

# the site LEF is the same whichever cell wrote it
SITES_COMMAND = "python -m osmira.cell"
LIBRARY_COMMAND = "python -m osmira.cell --library"


@dataclass(frozen=True)
class Cell:
    pcell: type                    # KLayout PCell declaration
    circuit: Callable              # parameter values -> Circuit
    model: Callable                # (name, values, command, specify delays) -> Verilog
    directions: Callable           # parameter values -> {pin: LEF direction}
    checks: dict = field(default_factory=dict)     # parameter: check of its string value
    site: str | None = "osm_dh"                     # None for a block
    shields: tuple = ()                             # layers the LEF keeps routing off the outline


# CELLS
def pufsw_directions(values):
    challenge = values["challenge_pin"]
    directions = {pin: "INPUT" for pin in ("A", "B", challenge, challenge + "_N")}
    return directions | {pin: "OUTPUT" for pin in pufsw_circuit.OUTPUTS}


def arb_directions(values):
    return {pin: "INPUT" for pin in arb_circuit.INPUTS} | {pin: "OUTPUT" for pin in arb_circuit.OUTPUTS}


def puf8_directions(values):
    return {pin: "INPUT" for pin in puf8_circuit.INPUTS} | {pin: "OUTPUT" for pin in puf8_circuit.OUTPUTS}


CELLS = {
    "osm_pufsw_2": Cell(
        pcells.PufSwitch2,
        lambda values: pufsw_circuit.osm_pufsw_2(challenge=values["challenge_pin"]),
        lambda name, values, command, delays: verilog.pufsw_model(name, values["challenge_pin"], command, delays),
        pufsw_directions,
        {"challenge_pin": pcells.challenge_pin}),
    "osm_arb_2": Cell(
        pcells.Arbiter2,
        lambda values: arb_circuit.osm_arb_2(),
        lambda name, values, command, delays: verilog.arbiter_model(name, command, delays),
        arb_directions),
    "osm_puf8": Cell(
        pcells.Puf8,
        lambda values: puf8_circuit.osm_puf8(),
        lambda name, values, command, delays: verilog.slice_model(name, puf8_circuit.STAGES, command),
        puf8_directions,
        site=None,
        shields=("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")),
}


def draw(name, parameters=None):
    """(layout, top cell, parameter values) of one cell of the table, drawn by its PCell."""
    if name not in CELLS:
        raise pcells.ParameterError(f"unknown cell {name!r}; cells: {', '.join(CELLS)}")
    declarations = {key: entry.pcell for key, entry in CELLS.items()}
    return pcells.instantiate(name, declarations, CELLS[name].checks, parameters or {})


def views(name, parameters, command):
    """Build every view in memory; nothing is written here."""
    layout, top, values = draw(name, parameters)
    cell = CELLS[name]
    return layout, {
        f"lef/{name}.lef": lef.cell_lef(layout, top, cell.site, cell.directions(values), command,
                                          shields=cell.shields),
        "lef/osmira_sites.lef": lef.sites(SITES_COMMAND),
        f"cells/{name}.spice": cell.circuit(values).spice(command),
        f"verilog/{name}.v": cell.model(name, values, command, specify_delays(name) if cell.site else {}),
    }


def library_views(out):
    """The library LEF, made of the cell LEFs already under out."""
    macros = []
    for name in CELLS:
        path = out / "lef" / f"{name}.lef"
        try:
            text = path.read_text()
        except (OSError, UnicodeDecodeError) as err:
            reason = getattr(err, "strerror", None) or err
            raise lef.LefError(f"can't read {path} ({reason}); python -m osmira.cell {name} writes it")
        macros.append(lef.macro_of(text, name, path))
    return {"lef/osmira.lef": lef.library(LIBRARY_COMMAND, macros)}


def parse(argv):
    parser = argparse.ArgumentParser(prog="python -m osmira.cell", usage=USAGE, allow_abbrev=False)
    parser.add_argument("--out", required=True)
    if argv[:1] == ["--library"]:
        parser.add_argument("--library", action="store_true")
        parser.set_defaults(name=None)
        return parser.parse_args(argv), {}
    parser.add_argument("name")
    parser.set_defaults(library=False)
    if not argv or argv[0].startswith("-") and argv[0] not in ("-h", "--help"):
        parser.error("the cell name comes first")
    known, rest = parser.parse_known_args(argv)
    parameters = {}
    while rest:
        flag = rest.pop(0)
        if not flag.startswith("--") or not rest or rest[0].startswith("--"):
            parser.error(f"parameters come as --name value pairs, not {flag!r}")
        key = flag[2:].replace("-", "_")
        if key in parameters:
            parser.error(f"{flag} is given twice")
        parameters[key] = rest.pop(0)
    return known, parameters


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    args, parameters = parse(argv)
    out = Path(args.out)
    try:
        if args.library:
            written = library_views(out)
        else:
            command = "python -m osmira.cell " + args.name + "".join(
                f" --{k.replace('_', '-')} {v}" for k, v in parameters.items())
            layout, texts = views(args.name, parameters, command)
            written = {f"gds/{args.name}.gds": layout} | texts
    except (pcells.ParameterError, lef.LefError, libread.LibertyError) as err:
        print(f"osmira.cell: {err}", file=sys.stderr)
        return 2

    try:
        write_all(out, written)
    except (OSError, RuntimeError) as err:
        # KLayout reports a GDS it can't write as a RuntimeError
        reason = getattr(err, "strerror", None) or err
        if getattr(err, "filename", None):
            reason = f"{err.filename}: {reason}"
        print(f"osmira.cell: can't write the views under {out}: {reason}", file=sys.stderr)
        return 2
    print(f"{args.name or 'library'}: {', '.join(written)} in {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
