"""ngspice runs for the command benches"""
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""
ERROR_PATTERNS = (
    re.compile(r"^\s*error", re.IGNORECASE),
    re.compile(r"measure .* failed", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"could not find a valid modelname", re.IGNORECASE),
    re.compile(r"unknown subckt", re.IGNORECASE),
    re.compile(r"doAnalyses: ", re.IGNORECASE),
    re.compile(r"failed to load", re.IGNORECASE),
    re.compile(r"cannot open", re.IGNORECASE),
)


class SimulationError(RuntimeError):
    pass


def environment():
    """Corner, header and netlist of this run, from signoff's variables."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError("not run by signoff: " + ", ".join(missing) + " unset")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(os.environ[name]).is_file():
            raise SimulationError(f"{name} names no file: {os.environ[name]}")
    return {
        "header": Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
        "dir": Path(os.environ["SIGNOFF_DIR"]),
        "corner": os.environ["SIGNOFF_CORNER"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
        "seed": os.environ.get("SIGNOFF_SEED", ""),
    }


def subckt_ports(text, cell):
    """Port names of subcircuit `cell` in a netlist, in order, continuation lines joined."""
    match = re.search(rf"^\s*\.subckt\s+{re.escape(cell)}\s+(.*(?:\n\+.*)*)", text, re.MULTILINE | re.IGNORECASE)
    if match is None:
        raise SimulationError(f"the netlist holds no subckt {cell}")
    ports = []
    for word in match.group(1).replace("\n+", " ").split():
        if word.lower() == "params:" or "=" in word:
            break
        ports.append(word.lower())
    return ports


def divider_wire(net, text=None):
    """Value, as written, of the wire estimate c_wire_NET on NET in spice/divider.spice."""
    text = (ROOT / "spice" / "divider.spice").read_text() if text is None else text
    match = re.search(rf"^c_wire_{re.escape(net)}\s+{re.escape(net)}\s+vss\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)
    if match is None:
        raise SimulationError(f"wire estimate c_wire_{net} not found in spice/divider.spice")
    return match.group(1)


def instance(label, cell, text, nets, spare=None):
    """Instance line that connects each port by name, so that a port added to a cell is caught.

    At most one port that `nets` lacks goes to `spare`; any other raises.
    """
    ports = subckt_ports(text, cell)
    unknown = [port for port in ports if port not in nets]
    if len(unknown) > 1 or (unknown and spare is None):
        raise SimulationError(f"{cell} has ports {', '.join(unknown)} that this deck does not connect")
    return f"{label} " + " ".join(nets.get(port, spare) for port in ports) + f" {cell}\n"


def run(deck, workdir, name="run", allow=()):
    """Run one deck in batch mode; return its log, or raise on any error line."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(SPICEINIT)
    deck_path = workdir / f"{name}.sp"
    deck_path.write_text(deck)
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    print(f"  ngspice {deck_path}", flush=True)
    result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=workdir, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (workdir / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited {result.returncode} on {deck_path}, see {name}.log")
    check_log(log, deck_path, allow)
    return log


def check_log(log, source="log", allow=()):
    for line in log.splitlines():
        if any(pattern.search(line) for pattern in ERROR_PATTERNS) and not any(a in line for a in allow):
            raise SimulationError(f"{source}: {line.strip()}")


def figures(log):
    """Every 'name = number' line of a log, last value kept."""
    values = {}
    for match in re.finditer(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$", log, re.MULTILINE):
        values[match.group(1).lower()] = float(match.group(2))
    return values


def read_wrdata(path, columns):
    """Columns of an ngspice wrdata file, which repeats the time column before each vector."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no data file {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{path}: unreadable data ({error})") from None
    if data.shape[0] < 2 or data.shape[1] != 2 * len(columns):
        raise SimulationError(f"{path}: expected {2 * len(columns)} columns and 2 rows or more, found shape {data.shape}")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: data are not all finite")
    result = {"time": data[:, 0]}
    for index, column in enumerate(columns):
        result[column] = data[:, 2 * index + 1]
    return result
