#!/usr/bin/env python3
"""Varactor gate-to-well voltage"""
import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import spice  # noqa: E402
import vco  # noqa: E402

SECTIONS = (1, 2, 3)
CODES = (0, 31)
FRACTIONS = (0.0, 0.25, 0.75, 1.0)
LIMIT = 2.0


def probes():
    return " ".join(f"v(xvco.xvaractor.gate{section}_{side})" for section in SECTIONS for side in "pn")


def voltage_deck(env, common):
    """Every band and tuning point in one session, as in the vco bench's band deck."""
    runs = []
    for code in CODES:
        for fraction in FRACTIONS:
            levels = "\n".join(f"alterparam bit{4 - index}={bit}" for index, bit in enumerate(vco.bits(code)))
            runs.append(f"""{levels}
alterparam fraction={fraction}
reset
tran {vco.STEP} {vco.STOP} 0 {vco.STEP}
wrdata {trace_name(code, fraction)} v(vtune) {probes()}
destroy all""")
    body = "\n".join(runs)
    return f"""* varactor voltage
{vco.oscillator_lines(env, 0.5 * env['vdd'], 0, start=common)}
.control
save v(vtune) {probes()}
{body}
.endc
.end
"""


def trace_name(code, fraction):
    return f"voltage{code:02d}_{round(fraction * 1000):04d}.txt"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("header", type=Path, help="corner header written by a signoff vco run")
    parser.add_argument("netlist", type=Path, help="cell netlist written by the same run")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--dir", type=Path, default=ROOT / "build" / "varactor_voltage")
    arguments = parser.parse_args()
    env = {"header": arguments.header.resolve(), "netlist": arguments.netlist.resolve(), "vdd": arguments.vdd}

    # Find the tank's DC level for the start
    print(f"operating point at {arguments.vdd} V", flush=True)
    log = spice.run(vco.bias_deck(env), arguments.dir, "bias")
    values = spice.figures(log)
    if "tank_dc" not in values:
        raise spice.SimulationError("tank DC level missing from the log")
    common = values["tank_dc"]

    # Run both end bands at the rails and the window's edges
    print(f"{len(CODES) * len(FRACTIONS)} transients", flush=True)
    spice.run(voltage_deck(env, common), arguments.dir, "voltage")

    # Report each section's widest gate-to-well voltage
    columns = tuple(f"gate{section}_{side}" for section in SECTIONS for side in "pn")
    worst = 0.0
    for code in CODES:
        for fraction in FRACTIONS:
            trace = spice.read_wrdata(arguments.dir / trace_name(code, fraction), ("vtune",) + columns)
            settled = trace["time"] >= vco.SETTLED
            if np.count_nonzero(settled) < 2:
                raise spice.SimulationError(f"band {code}, vtune {fraction} vdd: no settled samples")
            cells = []
            for section in SECTIONS:
                across = np.concatenate([trace[f"gate{section}_{side}"][settled] - trace["vtune"][settled]
                                         for side in "pn"])
                cells.append(f"{across.min():+.3f} to {across.max():+.3f}")
                worst = max(worst, float(np.abs(across).max()))
            print(f"band {code:2d}, vtune {fraction:.2f} vdd: " + ", ".join(
                f"section {section} {cell} V" for section, cell in zip(SECTIONS, cells)), flush=True)
    print(f"largest gate-to-well voltage {worst:.3f} V against {LIMIT} V")


if __name__ == "__main__":
    try:
        main()
    except spice.SimulationError as error:
        print(f"varactor voltage failed: {error}", file=sys.stderr)
        sys.exit(1)
