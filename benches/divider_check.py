"""Divider development bench"""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from count import count_cycles, edge_times  # noqa: E402
from spice import ROOT, SimulationError, read_wrdata, run  # noqa: E402

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
CORNERS = {"tt": (1.8, 27), "ss": (1.71, 125), "ff": (1.89, -40)}
CASES = {
    "fixed16": [16],
    "fixed31": [31],
    "sequence": [20, 28, 23, 31, 16, 24, 17, 30, 21, 27, 19, 25, 18, 29, 22, 26],
}
CELLS = ("prescaler", "div_counters", "retimer")
SKIP = 1


def state_file(ratios):
    """d_state table that steps through the ratios on each div_clk edge."""
    lines = []
    for index, ratio in enumerate(ratios):
        bits = " ".join(("1s" if ratio >> bit & 1 else "0s") for bit in range(4, -1, -1))
        following = (index + 1) % len(ratios)
        for reset in (0, 1):
            lines.append(f"{index} {bits} {reset} -> {following}")
    return "\n".join(lines) + "\n"


def deck(corner, vdd, temp, frequency, ratios, periods, data_file):
    period = 1 / frequency
    stop = (periods + 2) * max(ratios) * period + 40 * period
    start = 0.4 * stop
    netlists = "\n".join(f".include {ROOT}/build/cells/{cell}.spice" for cell in CELLS)
    return f"""* divider check {corner}
.lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice {corner}
.include {PDK_ROOT}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
{netlists}
.include {ROOT}/spice/divider.spice
.temp {temp}
.options method=trap

* supplies, divider on its own
vdiv vdd 0 {vdd}
vbench vb 0 {vdd}

* oscillator clock through a source resistance and two inverters
vclock src 0 pulse(0 {vdd} 0 30p 30p {period / 2 - 30e-12:.6e} {period:.6e})
rclock src src_r 100
xi1 ck_b src_r vb vb sky130_fd_pr__pfet_01v8 L=0.15 W=3
xi2 ck_b src_r 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1.5
xi3 ck ck_b vb vb sky130_fd_pr__pfet_01v8 L=0.15 W=6
xi4 ck ck_b 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=3

* ratio register stepped by div_clk, valid 1.5 ns after its edge
vreset reset 0 0
aclock [div_clk reset] [div_clk_d reset_d] to_digital
.model to_digital adc_bridge(in_low={0.45 * vdd} in_high={0.55 * vdd} rise_delay=1p fall_delay=1p)
aratio [reset_d] div_clk_d reset_d [d4 d3 d2 d1 d0] ratio_table
.model ratio_table d_state(clk_delay=1.35n reset_delay=1p state_file="{data_file}" reset_state=0)
aanalog [d4 d3 d2 d1 d0] [a4 a3 a2 a1 a0] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=80p t_fall=80p)
xb4 a4 0 0 vb vb r4 sky130_fd_sc_hd__buf_2
xb3 a3 0 0 vb vb r3 sky130_fd_sc_hd__buf_2
xb2 a2 0 0 vb vb r2 sky130_fd_sc_hd__buf_2
xb1 a1 0 0 vb vb r1 sky130_fd_sc_hd__buf_2
xb0 a0 0 0 vb vb r0 sky130_fd_sc_hd__buf_2

* divider
xdivider vdd 0 ck r4 r3 r2 r1 r0 ps_out div_clk divider

* detector flop and modulator clock as the div_clk load
xpfd div_clk vb vb 0 0 vb vb up sky130_fd_sc_hd__dfrtp_1
xtree div_clk 0 0 vb vb tree sky130_fd_sc_hd__clkbuf_1
* wire estimate
c_wire_div_clk div_clk 0 10f

.control
tran {period / 200:.4e} {stop:.6e} 0 {period / 200:.4e}
meas tran idd avg i(vdiv) from={start:.6e} to={stop:.6e}
let power_mw = -idd * {vdd} * 1000
print power_mw
wrdata waves.txt v(ck) v(div_clk) v(xdivider.xretimer.pulse) v(ps_out)
.endc
.end
"""


def settling(time, clock, data, threshold, period, start):
    """Time from each change of the last flop's data to the next ck rising edge, in ck periods."""
    edges = edge_times(time, clock, threshold, rising=True)
    changes = np.sort(np.concatenate([edge_times(time, data, threshold, rising=True),
                                      edge_times(time, data, threshold, rising=False)]))
    changes = changes[(changes > max(start, edges[0])) & (changes < edges[-1])]
    if changes.size == 0:
        raise SimulationError("the last flop's data never changes")
    following = edges[np.searchsorted(edges, changes, side="right")]
    return (following - changes) / period


def check(corner, case, frequency, periods, workdir):
    vdd, temp = CORNERS[corner]
    ratios = CASES[case]
    directory = Path(workdir) / f"{corner}_{case}"
    directory.mkdir(parents=True, exist_ok=True)
    (directory / "ratios.txt").write_text(state_file(ratios))
    log = run(deck(corner, vdd, temp, frequency, ratios, periods, "ratios.txt"), directory, "divider")
    power = None
    for line in log.splitlines():
        if line.strip().startswith("power_mw"):
            power = float(line.split("=")[1])
    if power is None:
        raise SimulationError(f"{directory}: no power in the log")

    # Count every divider period against the ratio loaded for it
    waves = read_wrdata(directory / "waves.txt", ["ck", "div_clk", "pulse", "ps_out"])
    clock = edge_times(waves["time"], waves["ck"], vdd / 2)
    divider = edge_times(waves["time"], waves["div_clk"], vdd / 2)
    expected = [ratios[index % len(ratios)] for index in range(divider.size - 1)]
    result = count_cycles(clock, divider, expected)
    wrong = np.flatnonzero(result.counts != np.array(expected))
    leading = 0
    while leading < len(expected) and leading in wrong:
        leading += 1

    # Measure the retimer's margin after the start-up periods
    margin = settling(waves["time"], waves["ck"], waves["pulse"], vdd / 2, 1 / frequency, divider[SKIP])
    return {
        "periods": int(result.counts.size),
        "errors": int(np.count_nonzero(wrong >= SKIP)),
        "leading_wrong": leading,
        "counts": [int(count) for count in result.counts],
        "margin_min": float(margin.min()),
        "margin_max": float(margin.max()),
        "power_mw": power,
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=list(CORNERS))
    parser.add_argument("--cases", nargs="+", default=list(CASES), choices=list(CASES))
    parser.add_argument("--frequency", type=float, default=2.8e9)
    parser.add_argument("--periods", type=int, default=12)
    parser.add_argument("--workdir", default=str(ROOT / "build" / "divider_check"))
    arguments = parser.parse_args()

    # Require the leaf netlists
    for cell in CELLS:
        if not (ROOT / "build" / "cells" / f"{cell}.spice").is_file():
            sys.exit(f"missing build/cells/{cell}.spice, run make netlists first")

    failures = 0
    for corner in arguments.corners:
        for case in arguments.cases:
            print(f"{corner} {case} at {arguments.frequency / 1e9:.2f} GHz", flush=True)
            figures = check(corner, case, arguments.frequency, arguments.periods, arguments.workdir)
            print(f"  counts {figures['counts']}")
            for name in ("periods", "errors", "leading_wrong", "margin_min", "margin_max", "power_mw"):
                value = figures[name]
                print(f"  {corner}_{case}_{name} = {value:.4g}" if isinstance(value, float)
                      else f"  {corner}_{case}_{name} = {value}", flush=True)
            failures += figures["errors"]
    print(f"divide_errors = {failures}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
