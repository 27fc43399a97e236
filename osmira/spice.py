import math
import os
import re
import shutil
import subprocess
import tempfile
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
        shutil.copy(spiceinit(), folder / ".spiceinit")
        (folder / f"{name}.sp").write_text(deck)
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                                env=dict(os.environ, PDK="ihp-sg13g2"))
        (folder / f"{name}.out").write_text(result.stdout + result.stderr)
    finally:
        if own:
            shutil.rmtree(folder, ignore_errors=True)
    if result.returncode != 0:
        raise SpiceError(f"{name}: ngspice exited {result.returncode}")
    if re.search(r"^\s*(Error|.*simulation\(s\) aborted)", result.stdout + result.stderr, re.M | re.I):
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
