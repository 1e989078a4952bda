#!/usr/bin/env python3
"""Corner crossings run"""
import fcntl
import json
import os
import re
import signal
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGURATION = ROOT / "signoff" / "nicfracn.toml"
OUTPUT = ROOT / "build" / "crossings"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"

# name: transistors, passives, supply, temperature
CROSSINGS = {
    "ss_cold": ("ss", "high", 1.71, -40),
    "ff_hot": ("ff", "low", 1.71, 125),
    "ss_low": ("ss", "low", 1.71, 125),
    "ff_high": ("ff", "high", 1.89, -40),
}
BENCHES = ("bias", "monitor", "pump", "vco", "model")
DEFAULT_MINUTES = 30
PASSIVE_FILES = {"typical": ("nom", "res_typical__cap_typical"), "high": ("high", "res_high__cap_high"),
                 "low": ("low", "res_low__cap_low")}
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


class CrossingError(RuntimeError):
    pass


def header(name, process, passives, vdd, temp, includes):
    """Model header in the form that signoff writes for a corner, from the kit's corner files."""
    if process not in ("tt", "ss", "ff", "sf", "fs"):
        raise CrossingError(f"{name}: unknown transistor corner {process}")
    if passives not in PASSIVE_FILES:
        raise CrossingError(f"{name}: unknown passive corner {passives}")
    parameters, rescap = PASSIVE_FILES[passives]
    lines = [f"* {name}", ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    parts = [f"parameters_fet_{process}", f"parameters_res_{parameters}", f"parameters_cap_{parameters}",
             "models_global", "models_fet", "models_bjt", "models_diodes", "models_resistors", "models_capacitors"]
    files = [KIT / "continuous" / f"{part}.spice" for part in parts]
    files += [KIT / "corners" / f"{process}.spice", KIT / "corners" / process / "specialized_cells.spice",
              KIT / "rescap" / f"{rescap}.spice", KIT / "rescap" / f"{rescap}__lin.spice"]
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise CrossingError("kit files missing: " + ", ".join(missing))
    lines += [f".include {path}" for path in files]
    lines += [".option seed=1", f".temp {temp}", f".param vdd={vdd}"]
    lines += [f'.include "{path}"' for path in includes]
    return "\n".join(lines) + "\n"


def configuration():
    with CONFIGURATION.open("rb") as handle:
        settings = tomllib.load(handle)
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    includes = [entry.replace("$PDK_ROOT", pdk) for entry in settings.get("spice", {}).get("include", [])]
    benches = {bench["name"]: bench for bench in settings.get("bench", [])}
    pattern = settings["library"]["schematic"]
    return includes, benches, pattern


def netlist(bench, cells, pattern):
    """The bench's cells in one file, as signoff gathers them."""
    parts = [f"* The cells of bench {bench}"]
    for cell in cells:
        path = ROOT / pattern.format(cell=cell)
        if not path.is_file():
            raise CrossingError(f"no netlist {path}: run make netlists")
        parts += [f"* {cell}", path.read_text()]
    return "\n".join(parts) + "\n"


def figures(text):
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


def run_bench(crossing, bench, settings, includes, pattern):
    process, passives, vdd, temp = CROSSINGS[crossing]
    workdir = OUTPUT / crossing / bench
    workdir.mkdir(parents=True, exist_ok=True)
    header_path = workdir / "header.spice"
    netlist_path = workdir / "cells.spice"
    header_path.write_text(header(crossing, process, passives, vdd, temp, includes))
    netlist_path.write_text(netlist(bench, settings.get("cell", []), pattern))
    environment = dict(os.environ, SIGNOFF_HEADER=str(header_path), SIGNOFF_NETLIST=str(netlist_path),
                       SIGNOFF_DIR=str(workdir), SIGNOFF_CORNER=crossing, SIGNOFF_VDD=str(vdd),
                       SIGNOFF_TEMP=str(temp))
    environment.pop("SIGNOFF_SEED", None)
    minutes = settings.get("minutes", DEFAULT_MINUTES)

    # Start the bench in its own process group, because a time-out must also stop the ngspice runs it started
    started = time.monotonic()
    process = subprocess.Popen(settings["command"], shell=True, cwd=ROOT, env=environment, stdout=subprocess.PIPE,
                               stderr=subprocess.PIPE, text=True, start_new_session=True)
    try:
        stdout, stderr = process.communicate(timeout=minutes * 60)
        status = "ok" if process.returncode == 0 else f"exit {process.returncode}"
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        stdout, stderr = process.communicate()
        status = f"time-out after {minutes} minutes"
    seconds = time.monotonic() - started
    (workdir / "command.log").write_text(stdout + "\n--- stderr\n" + stderr)
    last_error = [line for line in stderr.strip().splitlines() if line.strip()][-1:] if status != "ok" else []
    return {"crossing": crossing, "bench": bench, "status": status, "seconds": round(seconds, 1),
            "figures": figures(stdout), "error": last_error[0] if last_error else ""}


def record(path, result):
    """Put one result into the results file, replacing an earlier run of the same bench and crossing.

    The file is locked while it is rewritten, so that two runs of this script can share it.
    """
    with open(path.with_suffix(".lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        results = json.loads(path.read_text()) if path.is_file() else []
        results = [entry for entry in results
                   if (entry["crossing"], entry["bench"]) != (result["crossing"], result["bench"])]
        results.append(result)
        path.write_text(json.dumps(results, indent=1) + "\n")


def main():
    only = sys.argv[1:]
    unknown = [name for name in only if name not in CROSSINGS and name not in BENCHES]
    if unknown:
        raise CrossingError("unknown crossing or bench: " + ", ".join(unknown))
    crossings = [name for name in CROSSINGS if name in only] or list(CROSSINGS)
    benches = [name for name in BENCHES if name in only] or list(BENCHES)
    includes, settings, pattern = configuration()
    missing = [bench for bench in benches if bench not in settings]
    if missing:
        raise CrossingError("benches not in the configuration: " + ", ".join(missing))

    # Run one bench at a time: bench model runs two ngspice processes of its own, which is the most this run uses
    OUTPUT.mkdir(parents=True, exist_ok=True)
    results_path = OUTPUT / "results.json"
    ran = failed = 0
    for bench in benches:
        for crossing in crossings:
            print(f"{crossing}: bench {bench}", flush=True)
            result = run_bench(crossing, bench, settings[bench], includes, pattern)
            record(results_path, result)
            ran += 1
            shown = ", ".join(f"{name}={value:g}" for name, value in result["figures"].items())
            print(f"  {result['status']} in {result['seconds'] / 60:.1f} min: {shown}", flush=True)
            if result["status"] != "ok":
                failed += 1
                print(f"  {result['error']}", flush=True)
    print(f"{ran} runs, {failed} failed, results in {results_path}")
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except CrossingError as error:
        print(f"crossings: {error}", file=sys.stderr)
        sys.exit(2)
