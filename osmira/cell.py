import argparse
import sys
from pathlib import Path

from . import ROOT, lef, libread, pcells, verilog
from .circuits import pufsw as pufsw_circuit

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

USAGE = "python -m osmira.cell NAME [--param value ...] --out DIR"


def views(name, values, command):
    """Build every view in memory; nothing is written here."""
    layout, top, values = pcells.instantiate(name, values)
    challenge = values["challenge_pin"]
    circuit = pufsw_circuit.osm_pufsw_2(challenge=challenge)
    directions = {pin: "INPUT" for pin in pufsw_circuit.ports(challenge) if pin in
                  ("A", "B", challenge, challenge + "_N")}
    directions.update({pin: "OUTPUT" for pin in pufsw_circuit.OUTPUTS})
    return layout, {
        f"lef/{name}.lef": lef.cell_lef(layout, top, "osm_dh", directions, command),
        "lef/osmira_sites.lef": lef.sites(command),
        f"cells/{name}.spice": circuit.spice(command),
        f"verilog/{name}.v": verilog.pufsw_model(name, challenge, command, specify_delays(name)),
    }


def parse(argv):
    parser = argparse.ArgumentParser(prog="python -m osmira.cell", usage=USAGE, allow_abbrev=False)
    parser.add_argument("name")
    parser.add_argument("--out", required=True)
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
    command = "python -m osmira.cell " + args.name + "".join(
        f" --{k.replace('_', '-')} {v}" for k, v in parameters.items())
    try:
        layout, texts = views(args.name, parameters, command)
    except (pcells.ParameterError, lef.LefError, libread.LibertyError) as err:
        print(f"osmira.cell: {err}", file=sys.stderr)
        return 2

    out = Path(args.out)
    gds = out / "gds" / f"{args.name}.gds"
    gds.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(gds))
    for path, text in texts.items():
        target = out / path
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(text)
    print(f"{args.name}: {gds} and {len(texts)} views in {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
