import hashlib
import math
import os
import re
import shutil
import subprocess
import tempfile
import threading
from pathlib import Path

NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
FIGURE = re.compile(r"^[ \t]*(\w+)[ \t]*=[ \t]*(\S+)", re.M)
CORNER_LIB = ".lib cornerMOSlv.lib mos_{process}"


class SpiceError(Exception):
    pass


def spiceinit():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SpiceError("PDK_ROOT is not set")
    path = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise SpiceError(f"{path} not found")
    return path


def snapshot(path, target):
    """Copy a netlist to target, reading it once, and return its sha256. A run that simulates the copy
    cannot mix two extractions when a new one lands meanwhile."""
    data = Path(path).read_bytes()
    Path(target).write_bytes(data)
    return hashlib.sha256(data).hexdigest()


def place_spiceinit(folder):
    """Put the kit's .spiceinit in folder. Decks that share a folder run at
    once, so an existing copy is left alone and a new one appears whole."""
    source, target = spiceinit(), Path(folder) / ".spiceinit"
    if target.is_file() and target.read_bytes() == source.read_bytes():
        return
    partial = target.with_name(f".spiceinit.{os.getpid()}.{threading.get_ident()}")
    shutil.copy(source, partial)
    os.replace(partial, target)


def run(deck, name="deck", folder=None):
    """ngspice -b on the deck text in folder (a fresh temporary one if None); returns stdout.

    The kit's .spiceinit is copied beside the deck, because ngspice reads it
    from the working folder only.
    """
    if "set num_threads=1" not in deck:
        raise SpiceError(f"{name}: deck does not set num_threads=1")
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    own = folder is None
    folder = Path(tempfile.mkdtemp(prefix="osmira-")) if own else Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        place_spiceinit(folder)
        (folder / f"{name}.sp").write_text(deck)
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                                env=dict(os.environ, PDK="ihp-sg13g2"))
        (folder / f"{name}.out").write_text(result.stdout + result.stderr)
    finally:
        if own:
            shutil.rmtree(folder, ignore_errors=True)
    if result.returncode != 0:
        raise SpiceError(f"{name}: ngspice exited {result.returncode}")
    if re.search(r"^\s*Error\b|simulation\(s\) aborted|measure .* failed", result.stdout + result.stderr, re.M | re.I):
        raise SpiceError(f"{name}: ngspice reported an error")
    return result.stdout


def figures(text, names, label="deck"):
    """{name: float} for each name printed exactly once as 'name = number'."""
    found = {}
    for key, value in FIGURE.findall(text):
        if key in names:
            if key in found:
                raise SpiceError(f"{label}: {key} printed twice")
            if not NUMBER.fullmatch(value) or not math.isfinite(float(value)):
                raise SpiceError(f"{label}: {key} = {value!r} is not a number")
            found[key] = float(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise SpiceError(f"{label}: {', '.join(missing)} not printed (a measure that did not trigger?)")
    return found


SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[afpnumkg])?", re.I)


def value(word):
    """A SPICE number with its scale suffix (0.5u, 2f, 1meg), in SI units."""
    match = VALUE.fullmatch(word)
    if not match:
        raise SpiceError(f"{word!r} is not a SPICE number")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def subckt_body(text, cell):
    """(port names, element lines) of one .subckt, continuation lines joined and comments left out."""
    lines = text.replace("\n+", " ").splitlines()
    starts = [index for index, line in enumerate(lines)
              if re.match(rf"\.subckt\s+{re.escape(cell)}(\s|$)", line.strip(), re.I)]
    if len(starts) != 1:
        raise SpiceError(f"{cell}: {len(starts)} .subckt definitions in the netlist")
    header = lines[starts[0]].split()
    ports = [word for word in header[2:] if "=" not in word]
    body = []
    for line in lines[starts[0] + 1:]:
        words = line.split()
        if words and words[0].lower() == ".ends":
            return ports, body
        if words and not line.lstrip().startswith("*"):
            body.append(words)
    raise SpiceError(f"{cell}: .subckt has no .ends")


def subckt(text, cell):
    """Port names and the set of net names (lower case) of one .subckt."""
    ports, body = subckt_body(text, cell)
    nets = {port.lower() for port in ports}
    for words in body:
        nets.update(word.lower() for word in words[1:] if "=" not in word)
    return ports, nets


def deck_circuit(text, name="deck"):
    """(title, circuit) of a deck: its first line, and everything after it up to its one control block."""
    title, body = text.split("\n", 1)
    if body.count("\n.control\n") != 1:
        raise SpiceError(f"{name}: expected one .control block")
    return title, body.split("\n.control\n")[0]
