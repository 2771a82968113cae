# ==================================================================
# blocksim.py  Block simulations behind the level and noise model
# ==================================================================

import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

# blocks of the stage-1 bench that stay schematic in the model run
SCHEMATICS = ("daysine_ampstage", "daysine_bias", "daysine_clkgen", "daysine_lshift")

SPICEINIT = ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
             "set ngbehavior=hsa")

ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                   r"Timestep too small|no such command|Unable to open input file|"
                   r"^Undefined parameter|^Too (few|many) parameters for subcircuit", re.M)


class SimulationError(RuntimeError):
    pass


# ------------------------------------------------------------------
# Environment of one run
# ------------------------------------------------------------------

class Corner:
    """The corner that signoff runs the command at, from its environment."""

    def __init__(self, environ=os.environ):
        try:
            self.name = environ["SIGNOFF_CORNER"]
            self.header = Path(environ["SIGNOFF_HEADER"])
            self.netlist = Path(environ["SIGNOFF_NETLIST"])
            self.folder = Path(environ["SIGNOFF_DIR"])
            self.temp = float(environ["SIGNOFF_TEMP"])
            self.vdd = float(environ["SIGNOFF_VDD"])
        except KeyError as missing:
            raise SimulationError(f"{missing.args[0]} is not set: the model runs under signoff") from None
        except ValueError as error:
            raise SimulationError(f"corner temperature or supply is not a number: {error}") from None
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"{path} is missing")


def spiceinit(folder):
    folder = Path(folder) / "spice"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    return folder


# ------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------

def compose(deck, corner, extra=()):
    """A bench deck with its includes made absolute, the corner's header and cells ahead of .control.

    The header goes after the deck's own .param lines, so the corner's
    supply wins over the deck's default.
    """
    deck = Path(deck)
    lines = deck.read_text().splitlines()
    body = []
    for line in lines[1:]:
        words = line.split()
        if words[:1] == [".include"]:
            line = f".include {(deck.parent / words[1].strip(chr(34))).resolve()}"
        body.append(line)
    where = next((index for index, line in enumerate(body) if line.strip().lower() == ".control"), None)
    if where is None:
        raise SimulationError(f"{deck} has no .control block")
    cells = [f".include {corner.header}", f".include {corner.netlist}"]
    cells += [f".include {ROOT / 'spice' / (name + '.spice')}" for name in extra]
    return "\n".join([lines[0]] + body[:where] + cells + body[where:]) + "\n"


def kit_cells(text, folder):
    """The kit's standard cells that a deck and its project includes use, copied into one file."""
    used = set(re.findall(r"\bsky130_fd_sc_hd__\w+", text))
    for path in re.findall(r"(?m)^\.include (\S+)", text):
        if path.startswith(str(ROOT)):
            used |= set(re.findall(r"\bsky130_fd_sc_hd__\w+", Path(path).read_text()))
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    try:
        source = library.read_text()
    except OSError as error:
        raise SimulationError(f"cannot read the kit's cell netlist: {error}") from None
    cells = []
    for name in sorted(used):
        found = re.search(rf"(?ms)^\.subckt {name}\b.*?^\.ends", source)
        if not found:
            raise SimulationError(f"{name} is not in {library}")
        cells.append(found.group(0))
    path = Path(folder) / "kit_cells.spice"
    path.write_text("\n\n".join(cells) + "\n")
    return path


def run(deck, corner, name, extra=(), minutes=30):
    """Run a composed deck in its own folder; the folder and the log."""
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    text = compose(deck, corner, extra)
    if "sky130_fd_sc_hd__" in text or extra:
        cells = kit_cells(text, folder)
        text = text.replace(f".include {corner.netlist}\n", f".include {corner.netlist}\n.include {cells}\n", 1)
    (folder / "run.sp").write_text(text)
    environ = dict(os.environ, SPICE_USERINIT_DIR=str(spiceinit(corner.folder)), PDK="sky130A")
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environ, text=True,
                              capture_output=True, timeout=60 * minutes)
    except FileNotFoundError:
        raise SimulationError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice ran out of its {minutes} min") from None
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    found = ERROR.search(log)
    if done.returncode != 0 or found:
        reason = found.group(0).strip() if found else f"exit code {done.returncode}"
        raise SimulationError(f"{name}: ngspice failed ({reason}); see {folder / 'run.log'}")
    return folder, log


# ------------------------------------------------------------------
# Results
# ------------------------------------------------------------------

def printed(log, name):
    """The value of a 'name = number' line of an ngspice print."""
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", re.M | re.I)
    found = pattern.findall(log)
    if not found:
        raise SimulationError(f"ngspice printed no value of {name}")
    text = found[-1].rstrip(",")
    try:
        return float(text)
    except ValueError:
        raise SimulationError(f"{name} = {found[-1]} is not a number") from None


def printed_complex(log, name):
    """A complex value that ngspice prints as 'name = real,imag'."""
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+),\s*(\S+)", re.M | re.I)
    found = pattern.findall(log)
    if not found:
        raise SimulationError(f"ngspice printed no value of {name}")
    try:
        return complex(float(found[-1][0]), float(found[-1][1]))
    except ValueError:
        raise SimulationError(f"{name} = {found[-1]} is not a number") from None


def table(path, columns, complex_values=False):
    """Columns of a wrdata file: x and one value (or real and imaginary pair) a vector."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SimulationError(f"cannot read {path}: {error}") from None
    width = 3 if complex_values else 2
    if data.shape[1] != width * columns or data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: {data.shape[1]} columns of finite values, {width * columns} expected")
    x = data[:, 0]
    if complex_values:
        return x, [data[:, 3 * index + 1] + 1j * data[:, 3 * index + 2] for index in range(columns)]
    return x, [data[:, 2 * index + 1] for index in range(columns)]


def raw(path):
    """Vectors of a real binary ngspice raw file, by name."""
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise SimulationError(f"cannot read {path}: {error}") from None
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise SimulationError(f"{path} is not a binary raw file")
    header = data[:marker].decode("ascii", "replace").splitlines()
    fields = dict(line.split(":", 1) for line in header if ":" in line and not line.startswith("\t"))
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise SimulationError(f"{path}: no variable or point count in its header") from None
    if fields.get("Flags", "").strip() != "real":
        raise SimulationError(f"{path}: only real raw files are read")
    names = [line.split()[1] for line in header[header.index("Variables:") + 1:] if line.strip()]
    body = data[marker + len("Binary:\n"):]
    if len(names) != count or len(body) != 8 * count * points or points < 2:
        raise SimulationError(f"{path}: {len(names)} names and {len(body)} bytes, "
                              f"{count} variables of {points} points expected")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise SimulationError(f"{path} holds values that are not finite")
    return {name: values[:, index].copy() for index, name in enumerate(names)}
