# ----------------------------------------------------------------------------
# spice.py  deck assembly, ngspice runs and raw files
# ----------------------------------------------------------------------------
"""Runs the model's block decks through the kit header and cell netlist."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "model" / "decks"


class SimulationError(RuntimeError):
    pass


# ---- corner ------------------------------------------------------------------
class Corner:
    """The corner that signoff hands a command bench, from its environment."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        try:
            self.name = environ["SIGNOFF_CORNER"]
            self.header = Path(environ["SIGNOFF_HEADER"])
            self.netlist = Path(environ["SIGNOFF_NETLIST"])
            self.folder = Path(environ["SIGNOFF_DIR"])
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.temp = float(environ["SIGNOFF_TEMP"])
        except KeyError as missing:
            raise SimulationError(f"signoff variable {missing} is not set")
        self.junction = float(environ.get("SIGNOFF_JUNCTION", "0")) > 0.5
        self.loop = float(environ.get("SIGNOFF_LOOP", "1")) > 0.5
        self.seed = environ.get("SIGNOFF_SEED", "")
        kit = environ.get("PDK_ROOT", "")
        self.stdcells = Path(kit) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
        if not kit or not self.stdcells.is_file():
            raise SimulationError(f"no standard-cell netlist at {self.stdcells}")


# ---- decks -------------------------------------------------------------------
def fill(text, values):
    """Replaces each @@name@@ of a deck body with its value."""

    def replace(match):
        name = match.group(1)
        if name not in values:
            raise SimulationError(f"deck value {name} is not given")
        return str(values[name])

    return re.sub(r"@@(\w+)@@", replace, text)


def absolute_includes(text, folder):
    """Makes a deck's relative .include lines absolute from its own folder."""
    lines = []
    for line in text.splitlines():
        parts = line.split()
        if len(parts) == 2 and parts[0].lower() == ".include" and not parts[1].startswith("/"):
            line = f".include {(folder / parts[1]).resolve()}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def assemble(corner, title, body, params=None, stdcells=True):
    """A runnable deck: title, corner header, cells, body and parameter overrides."""
    lines = [f"* {title}", f".include {corner.header}", f".include {corner.netlist}"]
    if stdcells:
        lines.append(f".include {corner.stdcells}")
    text = "\n".join(lines) + "\n" + body
    for name, value in (params or {}).items():
        text += f".param {name}={value}\n"
    return text + ".end\n"


def body(name, values=None):
    """A deck body from model/decks, filled and with absolute includes."""
    text = (DECKS / name).read_text()
    return absolute_includes(fill(text, values or {}), DECKS)


def run(corner, name, deck, limit=1800):
    """Runs one deck in the bench's folder and returns its log text."""
    path = corner.folder / f"{name}.sp"
    log = corner.folder / f"{name}.log"
    path.write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=corner.folder,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                timeout=limit, text=True)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice ran past {limit} s")
    log.write_text(result.stdout)
    # a failed .meas or let prints "Error:" and the run goes on; each caller
    # checks the figures and vectors it needs, so only fatal lines count here
    failed = [line for line in result.stdout.splitlines()
              if re.search(r"(?i)timestep too small|aborted|error on line|simulation interrupted|"
                           r"empty netlist|op failed|no writable vector|cannot open", line)]
    if result.returncode != 0 or failed:
        detail = failed[0] if failed else f"exit status {result.returncode}"
        raise SimulationError(f"{name}: {detail} (log {log})")
    return result.stdout


# ---- raw files ---------------------------------------------------------------
class Vectors(dict):
    """Vectors by name; a missing one is a failed run, not a KeyError."""

    def __init__(self, path, items):
        super().__init__(items)
        self.path = path

    def __missing__(self, name):
        raise SimulationError(f"{self.path}: no vector {name}")


def read_raw(path):
    """Vectors of an ngspice binary raw file, real or complex, by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no raw file {path}")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise SimulationError(f"{path}: not a binary raw file")
    header = data[:marker].decode("latin-1").splitlines()
    count = points = None
    complex_data = False
    names = []
    listing = False
    for line in header:
        if line.startswith("Flags:"):
            complex_data = "complex" in line
        elif line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            listing = True
        elif listing:
            parts = line.split()
            if len(parts) >= 3:
                names.append(parts[1].lower())
    if count is None or points is None or len(names) != count:
        raise SimulationError(f"{path}: unreadable header")
    width = 2 if complex_data else 1
    payload = data[marker + 8:]
    values = np.frombuffer(payload[:len(payload) // 8 * 8], dtype=np.float64)
    if values.size < count * points * width:
        raise SimulationError(f"{path}: {values.size} values where {count * points * width} are due")
    values = values[:count * points * width].reshape(points, count * width)
    if complex_data:
        values = values[:, 0::2] + 1j * values[:, 1::2]
    return Vectors(path, {name: values[:, index] for index, name in enumerate(names)})


def figures(log):
    """The 'name = number' lines that a deck echoes."""
    found = {}
    for line in log.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return found
