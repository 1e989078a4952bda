"""Prescaler speed bench"""
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import prescaler_measure as measure  # noqa: E402
import spice  # noqa: E402

CELL = "prescaler"
COUNTERS = spice.ROOT / "build" / "cells" / "div_counters.spice"
STATES = range(8)
MODULI = {0: 4, 1: 5}
START = 2.4e9
STEP = 0.4e9
BISECTIONS = 4
FLOOR = 1.0e9
CEILING = 8.0e9
STEPS_PER_CYCLE = 50
SETTLE_CYCLES = 5
PERIODS = 5
STOP_CYCLES = 36
SOURCE_RESISTANCE = 100

# Copied from the ck_div branch of cells/vco_buffer.sch, with en tied high. The coupling capacitor and the 30 kohm
# bias resistor are left out, so that ck starts at a logic level and not at mid-rail.
DRIVER = """.subckt ck_driver vdd vss in out
XMN1A mid in foot vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967
+ sa=0 sb=0 sd=0 mult=1 m=1
XMP1A mid in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483
+ sa=0 sb=0 sd=0 mult=1 m=1
XMFA foot vdd vss vss sky130_fd_pr__nfet_01v8 L=0.25 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029
+ sa=0 sb=0 sd=0 mult=1 m=1
XMUA mid vdd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905
+ nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
XMN2A out mid vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483
+ sa=0 sb=0 sd=0 mult=1 m=1
XMP2A out mid vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0.0242
+ nrs=0.0242 sa=0 sb=0 sd=0 mult=1 m=1
.ends ck_driver"""


def counters_input(text):
    """Every device of div_counters with its gate on ps_out, drain and source tied to its own rail.

    The whole counter cell in each of the 16 cases made a run take three minutes, so only its input gates load
    ps_out here.
    """
    joined = re.sub(r"\n\+", " ", text)
    devices = []
    for line in joined.splitlines():
        words = line.split()
        if len(words) < 6 or not words[0].upper().startswith("X") or not words[5].startswith("sky130_fd_pr__"):
            continue
        if words[2] != "ps_out":
            continue
        if "nfet" in words[5]:
            rail = "vss"
        elif "pfet" in words[5]:
            rail = "vdd"
        else:
            raise spice.SimulationError(f"{COUNTERS.name}: {words[0]} on ps_out is not a MOS device")
        devices.append(" ".join([words[0], rail, "ps_out", rail, rail] + words[5:]))
    if not devices:
        raise spice.SimulationError(f"{COUNTERS.name}: no device has its gate on ps_out")
    return ".subckt counters_input vdd vss ps_out\n" + "\n".join(devices) + "\n.ends counters_input", len(devices)


def levels(state):
    """q1 q2 q3 of a start state, most significant first."""
    return (state >> 2) & 1, (state >> 1) & 1, state & 1


def label(state, mc):
    q1, q2, q3 = levels(state)
    return f"q1q2q3={q1}{q2}{q3} mc={mc}"


def cases():
    return [(state, mc) for mc in MODULI for state in STATES]


def deck(env, netlist, load, frequency):
    period = 1 / frequency
    vdd = env["vdd"]
    wire_ck, wire_ps_out = spice.divider_wire("ck"), spice.divider_wire("ps_out")

    # The sine starts at 0 V, so ck is low and every flop holds its start state until the first rising edge.
    lines = [
        f"* prescaler at {frequency / 1e9:.4f} GHz",
        f".include {env['header']}",
        f".include {env['netlist']}",
        "",
        DRIVER,
        "",
        load,
        "",
        "vsupply vdd 0 {vdd}",
        "vmc mc_high 0 {vdd}",
        f"vsource source 0 sin({{vdd/2}} {{vdd/2}} {frequency:.6e} 0 0 -90)",
    ]

    # add a driver, prescaler and load for each case
    for index, (state, mc) in enumerate(cases()):
        q1, q2, q3 = levels(state)
        nets = {"vdd": "vdd", "vss": "0", "ck": f"ck{index}", "mc": "mc_high" if mc else "0", "ps_out": f"ps{index}"}
        lines += [
            "",
            f"* {label(state, mc)}",
            f"rsource{index} source in{index} {SOURCE_RESISTANCE}",
            f"xdriver{index} vdd 0 in{index} ck{index} ck_driver",
            f"c_wire_ck{index} ck{index} 0 {wire_ck}",
            spice.instance(f"xp{index}", CELL, netlist, nets).rstrip(),
            f"xload{index} vdd 0 ps{index} counters_input",
            f"c_wire_ps_out{index} ps{index} 0 {wire_ps_out}",
            f".ic v(xp{index}.q1b)={vdd * (1 - q1):.4f} v(xp{index}.q2)={vdd * q2:.4f} "
            f"v(xp{index}.q3b)={vdd * (1 - q3):.4f}",
        ]

    probes = " ".join(f"v(ck{index}) v(ps{index})" for index in range(len(cases())))
    step = period / STEPS_PER_CYCLE
    lines += [
        "",
        ".options method=trap reltol=1e-4",
        ".control",
        f"tran {step:.4e} {STOP_CYCLES * period:.4e} 0 {step:.4e}",
        f"wrdata {data_name(frequency)} {probes}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def data_name(frequency):
    return f"speed_{frequency / 1e6:.1f}MHz.txt"


def run_frequency(env, netlist, load, frequency):
    """Judge every case at one input frequency."""
    name = f"speed_{frequency / 1e6:.1f}MHz"
    spice.run(deck(env, netlist, load, frequency), env["dir"], name)
    columns = []
    for index in range(len(cases())):
        columns += [f"ck{index}", f"ps{index}"]
    data = spice.read_wrdata(env["dir"] / data_name(frequency), columns)

    # judge each case
    results = []
    for index, (state, mc) in enumerate(cases()):
        results.append(measure.judge(data["time"], data[f"ck{index}"], data[f"ps{index}"], env["vdd"], frequency,
                                     MODULI[mc], SETTLE_CYCLES / frequency, PERIODS))
    ck_swing = min(float(np.ptp(data[f"ck{index}"][data["time"] > SETTLE_CYCLES / frequency]))
                   for index in range(len(cases())))

    # report the frequency
    wrong = [label(*cases()[index]) for index, result in enumerate(results) if not result.passed]
    print(f"  {frequency / 1e9:.4f} GHz: {len(results) - len(wrong)} of {len(results)} cases count right"
          + (f", wrong: {', '.join(wrong)}" if wrong else ""), flush=True)
    return results, ck_swing


def main():
    env = spice.environment()
    netlist = env["netlist"].read_text()
    spice.subckt_ports(netlist, CELL)
    if not COUNTERS.is_file():
        raise spice.SimulationError(f"no {COUNTERS}: run make netlists")
    load, gates = counters_input(COUNTERS.read_text())
    print(f"prescaler speed at {env['corner']}: 16 cases, {gates} counter input gates on each ps_out", flush=True)

    # search the frequency
    results = {}

    def passes(frequency):
        results[frequency] = run_frequency(env, netlist, load, frequency)
        return all(case.passed for case in results[frequency][0])

    found = measure.search(passes, START, STEP, BISECTIONS, FLOOR, CEILING)

    # print the figures at f_max
    print(f"f_max_ghz = {found.f_max / 1e9:.4f}")
    if found.f_max > 0:
        passing, ck_swing = results[found.f_max]
        print(f"ps_out_swing_v = {min(case.swing for case in passing):.4f}")
        print(f"ck_swing_v = {ck_swing:.4f}")
        print(f"delay_ck_ps_out_ps = {max(case.delay for case in passing) * 1e12:.2f}")
    else:
        print(f"no frequency down to {FLOOR / 1e9:.2f} GHz counts right")

    # name the worst case at the first failure
    if np.isnan(found.first_fail):
        print(f"every case counts right up to {CEILING / 1e9:.2f} GHz")
    else:
        failing = results[found.first_fail][0]
        index = measure.worst(failing)
        case = failing[index]
        print(f"first_fail_ghz = {found.first_fail / 1e9:.4f}")
        print(f"count_error_cycles = {case.error}")
        print(f"worst case at {found.first_fail / 1e9:.4f} GHz: {label(*cases()[index])}, periods {case.counts}, "
              f"{case.tail} cycles after the last edge, {case.runts} runts, {case.missing_ck} ck edges missing")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"prescaler bench failed: {error}", file=sys.stderr)
        sys.exit(1)
