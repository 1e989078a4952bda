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
# The first output period may be wrong after start-up, so errors count from the second and leading_wrong reports it
SKIP = 1
START_CLOCKS = 3
MARGIN = (0.25, 0.75)


def state_file(ratios):
    """d_state table that steps through the ratios on each div_clk edge."""
    lines = []
    for index, ratio in enumerate(ratios):
        bits = " ".join(("1s" if ratio >> bit & 1 else "0s") for bit in range(4, -1, -1))
        following = (index + 1) % len(ratios)
        for reset in (0, 1):
            lines.append(f"{index} {bits} {reset} -> {following}")
    return "\n".join(lines) + "\n"


def clock_source(vdd, period):
    return f"""* oscillator clock through a source resistance and two inverters
vclock src 0 pulse(0 {vdd} 0 30p 30p {period / 2 - 30e-12:.6e} {period:.6e})
rclock src src_r 100
xi1 ck_b src_r vb vb sky130_fd_pr__pfet_01v8 L=0.15 W=3
xi2 ck_b src_r 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1.5
xi3 ck ck_b vb vb sky130_fd_pr__pfet_01v8 L=0.15 W=6
xi4 ck ck_b 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=3
"""


def start_deck(corner, vdd, temp, frequency, control):
    """Eight prescalers, each set by .ic to one state of its three flops."""
    period = 1 / frequency
    lines = [f"* prescaler start {corner}",
             f".lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice {corner}",
             f".include {ROOT}/build/cells/prescaler.spice",
             f".temp {temp}", ".options method=trap",
             f"vdiv vdd 0 {vdd}", f"vbench vb 0 {vdd}", clock_source(vdd, period),
             f"vmc mc 0 {control * vdd}"]
    for state in range(8):
        first, second, third = state >> 2 & 1, state >> 1 & 1, state & 1
        lines.append(f"xp{state} vdd 0 ck mc ps{state} prescaler")
        lines.append(f"* wire estimate\nc_wire_ps{state} ps{state} 0 40f")
        lines.append(f".ic v(xp{state}.q1b)={(1 - first) * vdd} v(xp{state}.q2)={second * vdd} "
                     f"v(xp{state}.q3b)={(1 - third) * vdd}")
    vectors = " ".join(f"v(xp{state}.q1b) v(xp{state}.q2) v(xp{state}.q3b) v(ps{state})" for state in range(8))
    lines += [".control", f"tran {period / 200:.4e} {30 * period:.6e} 0 {period / 200:.4e}",
              f"wrdata start.txt v(ck) {vectors}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def start_check(corner, frequency, workdir):
    """Latest clock by which every start state has joined the prescaler's cycle, for mc = 0 and 1."""
    vdd, temp = CORNERS[corner]
    period = 1 / frequency
    cycles = {0: {0b000, 0b100, 0b110, 0b010}, 1: {0b000, 0b100, 0b110, 0b010, 0b001}}
    columns = ["ck"] + [f"{name}{state}" for state in range(8) for name in ("q1b", "q2", "q3b", "ps")]
    worst = 0
    for control, modulus in ((0, 4), (1, 5)):
        directory = Path(workdir) / f"{corner}_start_mc{control}"
        run(start_deck(corner, vdd, temp, frequency, control), directory, "start")
        waves = read_wrdata(directory / "start.txt", columns)
        time = waves["time"]
        clock = edge_times(time, waves["ck"], vdd / 2)
        for state in range(8):
            # Decode the state just before each clock edge
            sample = np.searchsorted(time, clock - 0.05 * period)
            first = waves[f"q1b{state}"][sample] < vdd / 2
            second = waves[f"q2{state}"][sample] > vdd / 2
            third = waves[f"q3b{state}"][sample] < vdd / 2
            code = 4 * first + 2 * second + third
            outside = np.flatnonzero([value not in cycles[control] for value in code])
            joined = int(outside[-1] + 1) if outside.size else 0
            if joined > len(code) - 2 * modulus:
                raise SimulationError(f"{corner} mc={control} state {state:03b} never joins the cycle: {code}")

            # Check the ps_out train from its second edge
            edges = edge_times(time, waves[f"ps{state}"], vdd / 2)
            spacing = np.round(np.diff(edges) / period)
            if spacing.size < 3 or np.any(spacing[1:] != modulus):
                raise SimulationError(f"{corner} mc={control} state {state:03b}: ps_out spacing {spacing}")
            worst = max(worst, joined)
            print(f"  mc={control} state {state:03b}: states {[format(value, '03b') for value in code[:4]]}, "
                  f"in the cycle after {joined} clocks", flush=True)
    return worst


def deck(corner, vdd, temp, frequency, ratios, periods, data_file, ratio_delay):
    period = 1 / frequency
    cycles = sum(ratios[index % len(ratios)] for index in range(periods + 2))
    stop = (cycles + 40) * period
    start = 0.4 * stop
    netlists = "\n".join(f".include {ROOT}/build/cells/{cell}.spice" for cell in CELLS)
    clock = clock_source(vdd, period)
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

{clock}
* ratio register stepped by div_clk, through buffers
vreset reset 0 0
aclock [div_clk reset] [div_clk_d reset_d] to_digital
.model to_digital adc_bridge(in_low={0.45 * vdd} in_high={0.55 * vdd} rise_delay=1p fall_delay=1p)
aratio [reset_d] div_clk_d reset_d [d4 d3 d2 d1 d0] ratio_table
.model ratio_table d_state(clk_delay={ratio_delay:.4e} reset_delay=1p state_file="{data_file}" reset_state=0)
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

* frequency counter clock as the ps_out load
xcounter ps_out 0 0 vb vb count_clock sky130_fd_sc_hd__clkbuf_1
* wire estimate
c_wire_counter ps_out 0 10f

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


def check(corner, case, frequency, periods, workdir, ratio_delay):
    vdd, temp = CORNERS[corner]
    ratios = CASES[case]
    directory = Path(workdir) / f"{corner}_{case}"
    directory.mkdir(parents=True, exist_ok=True)
    (directory / "ratios.txt").write_text(state_file(ratios))
    log = run(deck(corner, vdd, temp, frequency, ratios, periods, "ratios.txt", ratio_delay), directory, "divider")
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
    parser.add_argument("--ratio-delay", type=float, default=1.35e-9,
                        help="d_state delay from div_clk to the new ratio, before the kit buffers")
    parser.add_argument("--start", action="store_true", help="prescaler start from all eight states instead")
    parser.add_argument("--workdir", default=str(ROOT / "build" / "divider_check"))
    arguments = parser.parse_args()

    # Require the leaf netlists
    for cell in CELLS:
        if not (ROOT / "build" / "cells" / f"{cell}.spice").is_file():
            sys.exit(f"missing build/cells/{cell}.spice, run make netlists first")

    if arguments.start:
        late = 0
        for corner in arguments.corners:
            print(f"{corner} prescaler start at {arguments.frequency / 1e9:.2f} GHz", flush=True)
            clocks = start_check(corner, arguments.frequency, arguments.workdir)
            print(f"  {corner}_start_clocks = {clocks}", flush=True)
            late += clocks > START_CLOCKS
        return 1 if late else 0

    failures = 0
    outside = 0
    for corner in arguments.corners:
        for case in arguments.cases:
            print(f"{corner} {case} at {arguments.frequency / 1e9:.2f} GHz", flush=True)
            figures = check(corner, case, arguments.frequency, arguments.periods, arguments.workdir,
                            arguments.ratio_delay)
            print(f"  counts {figures['counts']}")
            for name in ("periods", "errors", "leading_wrong", "margin_min", "margin_max", "power_mw"):
                value = figures[name]
                print(f"  {corner}_{case}_{name} = {value:.4g}" if isinstance(value, float)
                      else f"  {corner}_{case}_{name} = {value}", flush=True)
            failures += figures["errors"]
            outside += not MARGIN[0] <= figures["margin_min"] <= figures["margin_max"] <= MARGIN[1]
    print(f"divide_errors = {failures}")
    print(f"margin_outside = {outside}")
    return 1 if failures or outside else 0


if __name__ == "__main__":
    sys.exit(main())
