#!/usr/bin/env python3
"""Settling bench"""
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import count  # noqa: E402
import oscillator_fit  # noqa: E402
import mash_reference  # noqa: E402
import model_fit  # noqa: E402
import spice  # noqa: E402
from spice import ROOT, SimulationError, subckt_ports  # noqa: E402

REFERENCE_PERIOD = 10e-9
NINT, NUM, DEN = 24, 23, 50
TARGET_FREQUENCY = (NINT + NUM / DEN) / REFERENCE_PERIOD
PUMP_CODE = (1, 0, 0)
LIMIT_PPM = 1.0
HELD_PERIODS = 2
MODULATOR_PERIODS = 16
STOP_MARGIN = 60e-9
# div_clk is high for one prescaler cycle of four oscillator cycles, as the retimer gives it
DUTY = 4 / 24.46
RELEASE = 3e-9
FIRST_REFERENCE = 5e-9
START_ERROR = 3.3e-9
TIME_STEP = 10e-12
LARGEST_STEP = 100e-12
FIT_TIME_STEP = 5e-12
KIT_LOAD = "sky130_fd_sc_hd__clkbuf_4"


class MeasureError(ValueError):
    pass


def cosim_seed(script=ROOT / "scripts" / "build_cosim.sh"):
    """Third accumulator's start value of the loop's modulator library, as the build script sets it."""
    text = Path(script).read_text()
    match = re.search(rf"^\s*build_one\s+n24p46\s+{NINT}\s+{NUM}\s+{DEN}\s+(\d+)\s*$", text, re.MULTILINE)
    if match is None:
        raise SimulationError(f"{script}: no build line for the 24.46 modulator library")
    return int(match.group(1))


def modulator_period(seed):
    """One period of the modulator's ratio sequence from reset."""
    sequence = mash_reference.ratios(NINT, NUM, DEN, 4 * DEN, seed)
    length = mash_reference.period(sequence)
    if length is None:
        raise SimulationError("the modulator's sequence does not repeat within the cycles computed")
    return sequence[:length]


def ratio_states(ratios):
    """State table of the ratio counter: state k presents ratio k of the modulator's period on five bits.

    Each line is 'state outputs input -> next state', and the counter steps once a divider period.
    """
    ratios = [int(ratio) for ratio in ratios]
    if not ratios or min(ratios) < 16 or max(ratios) > 31:
        raise MeasureError("ratio states: every ratio must lie in 16 to 31")
    lines = []
    for state, ratio in enumerate(ratios):
        outputs = " ".join(f"{bit}s" for bit in model_fit.bits(ratio, 5))
        lines.append(f"{state} {outputs} 0 -> {(state + 1) % len(ratios)}")
    return "\n".join(lines) + "\n"


def period_errors_ppm(div_edges, ratios, target, periods):
    """Output frequency error of each modulator period, from the divider edges that bound it.

    Edge 0 starts the modulator's period, so edges 0, len(ratios), 2 len(ratios) and so on bound whole periods,
    each of sum(ratios) oscillator cycles.
    """
    edges = np.asarray(div_edges, dtype=float)
    length = len(ratios)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MeasureError("divider edges: not an increasing list of finite times")
    if target <= 0 or length == 0:
        raise MeasureError("target frequency and ratios must be given")
    if edges.size < periods * length + 1:
        raise MeasureError(f"{edges.size} divider edges, {periods * length + 1} needed for {periods} periods")
    bounds = edges[: periods * length + 1: length]
    frequencies = sum(ratios) / np.diff(bounds)
    return 1e6 * (frequencies / target - 1), bounds


def held_error(errors, limit=LIMIT_PPM, held=HELD_PERIODS):
    """Worst error over the last `held` periods, and the first period of the final run within the limit, or None."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < held or not np.all(np.isfinite(errors)):
        raise MeasureError(f"need {held} finite period errors or more, have {errors.size}")
    worst = float(np.max(np.abs(errors[-held:])))
    outside = np.flatnonzero(np.abs(errors) > limit)
    first = 0 if outside.size == 0 else int(outside[-1]) + 1
    return worst, (first if errors.size - first >= held else None)


def oscillator_phase(first_edge, frequency, duty):
    """Start phase in degrees of a d_osc whose first rising edge, at the given frequency, falls at first_edge.

    d_osc is high over the last `duty` of each cycle, so it rises when its phase passes 360 (1 - duty) degrees.
    """
    if first_edge <= 0 or frequency <= 0 or not 0 < duty < 1:
        raise MeasureError("first edge and frequency must be positive and the duty cycle inside 0 to 1")
    return (360.0 * (1 - duty) - 360.0 * first_edge * frequency) % 360.0


def behavioural_blocks(voltages, frequencies, state_file, states, vdd, start_phase):
    """Oscillator and divider subcircuits that take the place of the transistor ones in pll."""
    # Extend the fitted curve to both rails along its end segments
    low_slope = (frequencies[1] - frequencies[0]) / (voltages[1] - voltages[0])
    high_slope = (frequencies[-1] - frequencies[-2]) / (voltages[-1] - voltages[-2])
    curve = [(0.0, frequencies[0] - low_slope * voltages[0])] + list(zip(voltages, frequencies))
    curve.append((vdd, frequencies[-1] + high_slope * (vdd - voltages[-1])))
    table = ", ".join(f"{v:.5f}, {f:.6e}" for v, f in curve)
    return f"""* Behavioural oscillator
* The tuning voltage leaves on ck_div, so that the divider sees it. A digital clock cannot pass pll's ck_div,
* which carries the coupling capacitor, and a 2.4 GHz analog clock would cost a time step every few picoseconds.
.subckt vco vdd vss vtune b4 b3 b2 b1 b0 ib en ck_div ck_out
btune ck_div vss v=v(vtune)
rck_out ck_out vss 1k
* bias consumer, the tail mirror's diode
xdiode ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 mult=2 m=2
.ends vco

* Behavioural divider
* The oscillator's phase is followed at the divider's rate: an event-driven oscillator runs at f(vtune) over the
* ratio of the period under way, so each divider edge lands at its computed time and not on the analog time grid.
* A counter steps through the modulator's ratios once an edge, and the edge leaves through a kit buffer.
.subckt divider vdd vss ck r4 r3 r2 r1 r0 ps_out div_clk
bcontrol control vss v=pwl(v(ck), {table}) / (1e8 * max(16, 16 * v(n4) + 8 * v(n3) + 4 * v(n2) + 2 * v(n1) + v(n0)))
aoscillator control clock oscillator
.model oscillator d_osc(cntl_array=[0 4] freq_array=[1 4e8] duty_cycle={DUTY:.4f} init_phase={start_phase:.4f}
+ rise_delay=1e-12 fall_delay=1e-12)
azero zero pulldown
.model pulldown d_pulldown(load=0)
acounter [zero] clock zero [d4 d3 d2 d1 d0] counter
.model counter d_state(clk_delay=1e-12 reset_delay=1e-12 state_file="{state_file}" reset_state={states - 1})
aratio [d4 d3 d2 d1 d0] [n4 n3 n2 n1 n0] ratio_bridge
.model ratio_bridge dac_bridge(out_low=0 out_high=1 t_rise=50e-12 t_fall=50e-12)
aout [clock] [raw] out_bridge
.model out_bridge dac_bridge(out_low=0 out_high={{vdd}} t_rise=30e-12 t_fall=30e-12)
rraw raw drive 100
xbuffer drive vss vss vdd vdd div_clk sky130_fd_sc_hd__buf_2
rps_out ps_out vss 10k
.ends divider
"""


def pll_instance(path=ROOT / "spice" / "pll.spice"):
    """Instance of pll with each port on the net of its own name, and the counter's window and clear held low."""
    ports = subckt_ports(Path(path).read_text(), "pll")
    held_low = ("vss", "count_window", "count_clear")
    return "xpll " + " ".join("0" if port in held_low else port for port in ports) + " pll\n"


def settle_deck(env, band, voltages, frequencies, ratios, state_file, pfd_has_reset):
    vdd = env["vdd"]
    stop = FIRST_REFERENCE + START_ERROR + MODULATOR_PERIODS * len(ratios) * REFERENCE_PERIOD + STOP_MARGIN
    sources = "".join(model_fit.level(f"b{4 - i}", bit, vdd) for i, bit in enumerate(model_fit.bits(band, 5)))
    sources += "".join(model_fit.level(f"code{2 - i}", bit, vdd) for i, bit in enumerate(PUMP_CODE))
    sources += "".join(model_fit.level(f"r{4 - i}", bit, vdd) for i, bit in enumerate(model_fit.bits(NINT, 5)))
    for name in ("en_bias", "en_vco", "offset_en"):
        sources += model_fit.level(name, 1, vdd)
    sources += f"vpreset preset_drive 0 pwl(0 {vdd} {RELEASE:.4e} {vdd} {RELEASE + 100e-12:.4e} 0)\nrpreset preset_drive preset 1k\n"
    sources += f"ven_cp en_cp_drive 0 pwl(0 0 {RELEASE:.4e} 0 {RELEASE + 100e-12:.4e} {vdd})\nren_cp en_cp_drive en_cp 1k\n"
    sources += (f"vref ref_in_drive 0 pulse(0 {vdd} {FIRST_REFERENCE:.4e} 100p 100p {REFERENCE_PERIOD / 2 - 100e-12:.4e} "
                f"{REFERENCE_PERIOD:.4e})\nrref ref_in_drive ref_in 50\n")
    idle = "" if pfd_has_reset else (
        "* This detector has no reset input, so its flops start low by initial condition.\n"
        ".ic v(xpll.xpfd.qup)=0 v(xpll.xpfd.qdn)=0\n")
    preset_frequency = np.interp(vdd / 2, voltages, frequencies) / ratios[-1]
    start_phase = oscillator_phase(FIRST_REFERENCE + START_ERROR, preset_frequency, DUTY)
    blocks = behavioural_blocks(voltages, frequencies, state_file, len(ratios), vdd, start_phase)
    return f"""* nicfracn settling run
.include {env['header']}
.include {env['netlist']}
.include {ROOT / 'spice' / 'pll.spice'}
{blocks}
vana vdd 0 {vdd}
vlogic vlogic 0 {vdd}
{sources}
{pll_instance()}
* Loads: the modulator's clock input on div_clk, and the output's load
xclock div_clk 0 0 vlogic vlogic clock_in sky130_fd_sc_hd__clkbuf_1
xload clk_out 0 0 vlogic vlogic clk_load {KIT_LOAD}
c_load clk_out 0 100f
{idle}* XSPICE cuts trtol to 1 wherever A devices sit. Restoring 7 (xtrtol) saves a third of the run but leaves the
* period frequencies scattered by about 3 ppm, so the run keeps 1.
.options method=trap
.tran {TIME_STEP:.3e} {stop:.4e} 0 {LARGEST_STEP:.3e}
.control
save v(xpll.vtune) v(xpll.ref) v(div_clk)
run
wrdata settle.dat v(xpll.vtune) v(xpll.ref) v(div_clk)
.endc
.end
"""


def main():
    env = spice.environment()
    vdd = env["vdd"]
    workdir = env["dir"]
    started = time.time()
    print(f"settle bench at {env['corner']}", flush=True)

    # Fit the oscillator at the corner
    print("fit oscillator", flush=True)
    fit = oscillator_fit.fit_oscillator(env, oscillator_fit.Runner(workdir / "fit"), TARGET_FREQUENCY, FIT_TIME_STEP)
    band, voltages, frequencies = fit["band"], fit["voltages"], fit["frequencies"]
    for voltage, frequency in zip(voltages, frequencies):
        print(f"  band {band}, {voltage:.3f} V: {frequency / 1e9:.5f} GHz", flush=True)

    # Settle from the preset state
    seed = cosim_seed()
    ratios = modulator_period(seed)
    netlist_text = env["netlist"].read_text()
    pfd_has_reset = len(subckt_ports(netlist_text, "pfd")) > 8
    run_folder = workdir / "settle"
    run_folder.mkdir(parents=True, exist_ok=True)
    state_file = run_folder / "ratio_states.txt"
    state_file.write_text(ratio_states(ratios))
    print(f"settling run, modulator seed {seed}, period {len(ratios)} cycles", flush=True)
    run_started = time.time()
    deck = settle_deck(env, band, voltages, frequencies, ratios, state_file, pfd_has_reset)
    spice.run(deck, run_folder, "settle")
    print(f"  run took {time.time() - run_started:.0f} s", flush=True)
    data = spice.read_wrdata(run_folder / "settle.dat", ["vtune", "ref", "div"])

    # Frequency error of each modulator period
    div = count.edge_times(data["time"], data["div"], vdd / 2)
    ref = count.edge_times(data["time"], data["ref"], vdd / 2)
    complete = min((div.size - 1) // len(ratios), MODULATOR_PERIODS)
    if complete < MODULATOR_PERIODS:
        raise MeasureError(f"the run holds {complete} whole modulator periods, not {MODULATOR_PERIODS}")
    errors, bounds = period_errors_ppm(div, ratios, TARGET_FREQUENCY, complete)
    for index, error in enumerate(errors):
        vtune = np.interp(bounds[index + 1], data["time"], data["vtune"])
        print(f"  period {index:2d}: {error:12.4f} ppm, vtune {vtune:.4f} V", flush=True)
    worst, first = held_error(errors)

    # Phase error of the first pair of edges
    start_error = div[0] - ref[ref < div[0]][-1]
    last = [np.abs(ref - edge).argmin() for edge in div[-len(ratios) - 1:-1]]
    lock_error = np.mean(div[-len(ratios) - 1:-1] - ref[last])
    print(f"start_phase_error_ns = {start_error * 1e9:.4f}")
    print(f"lock_phase_error_ns = {lock_error * 1e9:.4f}")
    print(f"settle_band = {band}")
    print(f"vtune_final_v = {data['vtune'][-1]:.4f}")
    if first is not None:
        print(f"settle_time_us = {(bounds[first] - div[0]) * 1e6:.3f}")
    print(f"freq_error_ppm = {worst:.4f}")
    print(f"bench_minutes = {(time.time() - started) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError, count.CountError) as error:
        print(f"settle bench failed: {error}", file=sys.stderr)
        sys.exit(1)
