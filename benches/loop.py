#!/usr/bin/env python3
"""Transistor loop bench"""
import argparse
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import count  # noqa: E402
import loop_measure  # noqa: E402
import oscillator_fit  # noqa: E402
import spice  # noqa: E402
from oscillator_fit import PUMP_CODE, bits, level_source, pll_instance, start_lines  # noqa: E402
from spice import ROOT, SimulationError  # noqa: E402

REFERENCE_PERIOD = 10e-9
NINT, NUM, DEN = 24, 23, 50
MEAN_RATIO = NINT + NUM / DEN
TARGET_FREQUENCY = MEAN_RATIO / REFERENCE_PERIOD
STEP = 300e-12
CYCLES_IN_LOCK = 3
CYCLES_AFTER_STEP = 10
WARM_CYCLES = 3
OFFSET_SHARE = 0.12
TIME_STEP = 5e-12
FIT_TOLERANCE = 50e-6
FIT_ITERATIONS = 3
RATIO_LATENCY = 1
ENABLE_MARGIN = 1e-9
CLEAR_DELAY = 4e-9
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
KIT_LOAD = "sky130_fd_sc_hd__clkbuf_4"
DECK_FILES = ("coil.spice", "vco.spice", "divider.spice", "pll.spice", "modulator.spice")
MODULATOR_LIBRARY = ROOT / "build" / "cosim" / "n24p46" / "modulator_cosim.so"


def pulse_train(name, node, edges, vdd, high=5e-9, edge=100e-12):
    """Rising edges at the given times, each held high for `high`, through 50 ohm."""
    points = ["0 0"]
    edges = list(edges)
    for start, following in zip(edges, edges[1:] + [edges[-1] + 2 * high]):
        width = min(high, (following - start) / 2)
        points.append(f"{start:.6e} 0")
        points.append(f"{start + edge:.6e} {vdd}")
        points.append(f"{start + width:.6e} {vdd}")
        points.append(f"{start + width + edge:.6e} 0")
    return f"v{name} {node}_drive 0 pwl({' '.join(points)})\nr{name} {node}_drive {node} 50\n"


class Loop:
    def __init__(self, environment, time_step, behavioural=False):
        self.env = environment
        self.vdd = environment["vdd"]
        self.time_step = time_step
        self.behavioural = behavioural
        self.runner = oscillator_fit.Runner(environment["dir"])

    def includes(self):
        lines = [f".include {self.env['header']}"]
        if self.behavioural:
            lines.append(f".include {ROOT / 'benches' / 'behavioural' / 'blocks.spice'}")
            lines.append(f'.param divider_library="{ROOT / "build" / "cosim" / "divider_modulator.so"}"')
        else:
            lines.append(f".include {self.env['netlist']}")
            for name in ("coil.spice", "vco.spice", "divider.spice"):
                lines.append(f".include {ROOT / 'spice' / name}")
        lines.append(f".include {ROOT / 'spice' / 'pll.spice'}")
        if not self.behavioural:
            lines.append(f".include {ROOT / 'spice' / 'modulator.spice'}")
            lines.append(f'.param modulator_lib="{MODULATOR_LIBRARY}"')
        return "\n".join(lines) + "\n"

    def device_counts(self):
        """Devices of the analog top level and of the whole loop deck."""
        files = [self.env["netlist"], KIT_CELLS] + [ROOT / "spice" / name for name in DECK_FILES]
        text = "\n".join(Path(path).read_text() for path in files)
        analog = loop_measure.device_count(text, "pll")
        bench = loop_measure.device_count(text, "modulator") + loop_measure.device_count(text, KIT_LOAD)
        return analog, analog + bench

    def fit(self, alongside):
        if self.behavioural:
            return self.behavioural_fit(alongside)
        return oscillator_fit.fit_oscillator(self.env, self.runner, TARGET_FREQUENCY, self.time_step, alongside)

    def behavioural_fit(self, alongside):
        """The behavioural oscillator's own line, from its subcircuit parameters, since it has no tank or bank."""
        text = (ROOT / "benches" / "behavioural" / "blocks.spice").read_text()
        header = re.search(r"^\.subckt vco .*$", text, re.MULTILINE | re.IGNORECASE).group(0)
        values = {name: oscillator_fit.spice_number(value) for name, value in re.findall(r"(\w+)=(\S+)", header)}
        presets = np.array([values["v0"] - 0.1, values["v0"] + 0.1])
        frequencies = values["f0"] + values["kvco"] * (presets - values["v0"])
        vtune = values["v0"] + (TARGET_FREQUENCY - values["f0"]) / values["kvco"]
        folder = self.runner.run([alongside(0, vtune)])[0]
        return {"band": 0, "estimate": vtune, "vtune": vtune, "gain": values["kvco"], "presets": presets,
                "preset_frequencies": frequencies, "alongside": folder}

    def loop_deck(self, band, vtune, ref_edges, pump_on, stop, name):
        vdd = self.vdd
        sources = "".join(level_source(f"b{4 - i}", f"b{4 - i}", bit, vdd) for i, bit in enumerate(bits(band, 5)))
        sources += "".join(level_source(f"code{2 - i}", f"code{2 - i}", bit, vdd) for i, bit in enumerate(PUMP_CODE))
        sources += level_source("en_bias", "en_bias", 1, vdd)
        sources += level_source("en_vco", "en_vco", 1, vdd)
        sources += level_source("offset_en", "offset_en", 1, vdd)
        sources += level_source("preset", "preset", 0, vdd)
        sources += level_source("count_window", "count_window", 0, vdd)
        sources += level_source("count_clear", "count_clear", 0, vdd)
        if pump_on is None:
            sources += level_source("en_cp", "en_cp", 0, vdd)
        else:
            sources += f"ven_cp en_cp_drive 0 pwl(0 0 {pump_on:.6e} 0 {pump_on + 100e-12:.6e} {vdd})\nren_cp en_cp_drive en_cp 1k\n"
        sources += pulse_train("ref", "ref_in", ref_edges, vdd)
        return f"""* nicfracn transistor loop
{self.includes()}
vana vdd 0 {vdd}
vlogic vlogic 0 {vdd}
{sources}
vrst rst_n_drive 0 pwl(0 0 0.5n 0 0.6n {vdd})
rrst rst_n_drive rst_n 1k
{pll_instance()}xmodulator vlogic 0 div_clk rst_n r4 r3 r2 r1 r0 modulator
xload clk_out 0 0 vlogic vlogic clk_load {KIT_LOAD}
c_load clk_out 0 100f
{start_lines("xpll.xvco.", vdd)}.ic v(xpll.vtune)={vtune} v(xpll.cp)={vtune} v(xpll.xfilter.zero)={vtune}
* Start the detector idle, because a flop that settles high at the operating point pairs each divider edge
* with the next reference edge and slips the loop.
.ic v(xpll.xpfd.qup)=0 v(xpll.xpfd.qdn)=0
.options method=trap
.tran {self.time_step:.3e} {stop:.4e} 0 {self.time_step:.3e}
.control
run
wrdata {name}.dat v(xpll.ref) v(div_clk) v(xpll.ck_div) v(r4) v(r3) v(r2) v(r1) v(r0) i(vana)
.endc
.end
"""

    def read_loop(self, folder):
        columns = ["ref", "div", "ck", "r4", "r3", "r2", "r1", "r0", "supply"]
        return spice.read_wrdata(Path(folder) / f"{Path(folder).name}.dat", columns)


def edges(data, column, vdd):
    try:
        return count.edge_times(data["time"], data[column], vdd / 2)
    except count.CountError as error:
        raise SimulationError(f"{column}: {error}") from None


def ratios_at(edges, data, vdd, before=300e-12):
    """Ratio word held just before each divider edge.

    The word sampled before edge k was set after edge k - 1, and with a latency of L periods it sets the count of
    the period that begins at edge k + L - 1.
    """
    value = np.zeros(edges.size, dtype=int)
    for weight, column in zip((16, 8, 4, 2, 1), ("r4", "r3", "r2", "r1", "r0")):
        level = np.interp(edges - before, data["time"], data[column])
        value += weight * (level > vdd / 2)
    return value


def period_counts(data, vdd, index, latency):
    """Oscillator counts of the divider periods that start at the divider edges `index`, with their ratios."""
    divider = edges(data, "div", vdd)
    words = ratios_at(divider, data, vdd)
    if index[0] + 1 - latency < 0 or index[-1] + 1 >= divider.size:
        raise SimulationError("divider periods outside the run")
    ratios = words[index + 1 - latency]
    try:
        result = count.count_cycles(edges(data, "ck", vdd), divider[np.append(index, index[-1] + 1)], ratios)
    except count.CountError as error:
        raise SimulationError(f"counts: {error}") from None
    return divider[np.append(index, index[-1] + 1)], result.counts, ratios, result.errors


def cycle_measure(data, vdd, measure_from, latency):
    """Phase errors, counts and ratios of the measured reference cycles of one loop run."""
    ref = edges(data, "ref", vdd)
    div = edges(data, "div", vdd)
    ref = ref[ref > measure_from]
    if ref.size != CYCLES_IN_LOCK + CYCLES_AFTER_STEP + 1:
        raise SimulationError(f"expected {CYCLES_IN_LOCK + CYCLES_AFTER_STEP + 1} reference edges, found {ref.size}")
    inside = np.nonzero((div > ref[0] - REFERENCE_PERIOD / 2) & (div < ref[-1] + REFERENCE_PERIOD / 2))[0]
    if inside.size < 2 or inside[0] < latency:
        raise SimulationError("too few divider edges before the measured cycles")
    div, counts, ratios, count_errors = period_counts(data, vdd, inside[:-1], latency)
    return {
        "errors": loop_measure.phase_errors(ref, div, REFERENCE_PERIOD),
        "modulator": loop_measure.modulator_phase(ratios, MEAN_RATIO, REFERENCE_PERIOD),
        "counts": counts,
        "ratios": ratios,
        "count_errors": count_errors,
        "time": data["time"],
        "supply": data["supply"],
    }


def align_measure(data, vdd, latency):
    """Divider edges and oscillator frequency of a run with the pump off, from 1.5 reference periods on."""
    divider = edges(data, "div", vdd)
    index = np.nonzero(divider > 1.5 * REFERENCE_PERIOD)[0][:-1]
    if index.size < 2:
        raise SimulationError("too few divider periods in the alignment run")
    div, counts, ratios, count_errors = period_counts(data, vdd, index, latency)
    if count_errors:
        raise SimulationError(f"{count_errors} divider periods miscount with the pump off")
    return divider, div, counts, counts.sum() / (div[-1] - div[0])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--behavioural", action="store_true", help="behavioural blocks, for loop development")
    parser.add_argument("--time-step-ps", type=float, default=TIME_STEP * 1e12,
                        help="largest time step of every run, for comparing steps")
    arguments = parser.parse_args()
    started = time.monotonic()
    environment = spice.environment()
    loop = Loop(environment, arguments.time_step_ps * 1e-12, arguments.behavioural)
    latency = RATIO_LATENCY
    vdd = environment["vdd"]
    print(f"loop bench at {environment['corner']}, time step {arguments.time_step_ps:.2f} ps", flush=True)
    guess = [REFERENCE_PERIOD + k * REFERENCE_PERIOD for k in range(4)]

    # Fit the loaded oscillator, with the first alignment run beside its last points
    fit = loop.fit(lambda band, vtune: ("align0", loop.loop_deck(band, vtune, guess, None, 5 * REFERENCE_PERIOD,
                                                                 "align0")))
    band, vtune = fit["band"], fit["estimate"]
    if not arguments.behavioural:
        oscillator_fit.write_parameters(
            environment["dir"] / "model_parameters.txt",
            {"corner": environment["corner"], "vdd": vdd, **oscillator_fit.oscillator_parameters(fit)},
            f"oscillator fit of bench loop at {environment['corner']}, written by benches/loop.py")
    print(f"fit_band = {band}")
    print(f"fit_vtune_v = {fit['vtune']:.4f}")
    print(f"kvco_mhz_per_v = {fit['gain'] / 1e6:.2f}")

    # Find the divider edges with the pump off, stepping vtune along the secant while the frequency is off
    print("align reference to divider", flush=True)
    folder = fit["alongside"]
    tried = []
    for iteration in range(FIT_ITERATIONS):
        if iteration:
            name = f"align{iteration}"
            folder = loop.runner.run([(name, loop.loop_deck(band, vtune, guess, None, 5 * REFERENCE_PERIOD, name))])[0]
        data = loop.read_loop(folder)
        all_div, div, counts, frequency = align_measure(data, vdd, latency)
        error = frequency / TARGET_FREQUENCY - 1
        print(f"  vtune {vtune:.4f} V: {frequency / 1e9:.6f} GHz, error {error * 1e6:.1f} ppm", flush=True)
        if abs(error) < FIT_TOLERANCE:
            break
        tried.append((vtune, frequency))
        if len(tried) > 1:
            (v0, f0), (v1, f1) = tried[-2:]
            vtune -= (frequency - TARGET_FREQUENCY) * (v1 - v0) / (f1 - f0)
        else:
            # Shift the fitted curve by the offset seen here, since the loop deck's events alter the integration
            offset = frequency - np.interp(vtune, fit["presets"], fit["preset_frequencies"])
            vtune = oscillator_fit.lock_voltage(fit["presets"], fit["preset_frequencies"], TARGET_FREQUENCY - offset)
        if not oscillator_fit.WINDOW[0] * vdd <= vtune <= oscillator_fit.WINDOW[1] * vdd:
            raise SimulationError(f"the secant left the tuning window at {vtune:.3f} V")
    else:
        raise SimulationError(f"oscillator not within {FIT_TOLERANCE * 1e6:.0f} ppm after {FIT_ITERATIONS} runs")

    # Phase the reference from the pre-run, the reference leading by the offset current's share of a period
    ref_source = np.array(guess)
    ref_pfd = edges(data, "ref", vdd)
    buffer_delay = np.median(ref_pfd[: ref_source.size] - ref_source)
    lead = OFFSET_SHARE * REFERENCE_PERIOD + buffer_delay
    modulator = loop_measure.modulator_phase(counts, MEAN_RATIO, REFERENCE_PERIOD)
    cycle = np.arange(div.size) * REFERENCE_PERIOD
    phase = np.mean(div - cycle) - np.mean(modulator) - lead

    # Clear the detector with a lone reference edge after the first divider edge
    # A kit flop can leave its .ic state and come up set, and only this edge clears it from either state.
    usable = all_div[all_div > lead + 0.2e-9]
    if usable.size < 2:
        raise SimulationError("too few divider edges to start the detector on")
    clear = usable[0] + CLEAR_DELAY - buffer_delay

    # Match the next divider edge, and any before the periodic reference, edge by edge
    first = phase + np.ceil((usable[1] + REFERENCE_PERIOD / 2 - lead - phase) / REFERENCE_PERIOD) * REFERENCE_PERIOD
    early = np.concatenate(([clear], usable[1:][usable[1:] < first + lead - REFERENCE_PERIOD / 2] - lead))
    periodic = first + np.arange(WARM_CYCLES + CYCLES_IN_LOCK + CYCLES_AFTER_STEP + 1) * REFERENCE_PERIOD
    periodic[WARM_CYCLES + CYCLES_IN_LOCK:] += STEP
    ref_edges = np.concatenate((early, periodic))

    # Enable the pump between a matched pair and the next reference edge, with no edge in the detector
    # The detector leaves reset with en_cp, so the first edges after it must again be a matched pair.
    pump_on = loop_measure.quiet_enable(ref_edges + buffer_delay, all_div, REFERENCE_PERIOD, ENABLE_MARGIN)
    measure_from = periodic[WARM_CYCLES] - REFERENCE_PERIOD / 2
    stop = periodic[-1] + 4e-9
    print(f"  reference buffer delay {buffer_delay * 1e12:.1f} ps, {early.size} start-up edges (one clearing), "
          f"pump on at {pump_on * 1e9:.2f} ns, first periodic edge {first * 1e9:.3f} ns", flush=True)

    # Close the loop with and without the reference step, side by side
    # The modulator's phase and the loop's answer to it are the same in both runs, so their difference is the
    # step response alone.
    reference_edges = ref_edges.copy()
    reference_edges[early.size + WARM_CYCLES + CYCLES_IN_LOCK:] -= STEP
    print("closed loop, with and without the step", flush=True)
    names = ("loop", "loop_unstepped")
    decks = [(name, loop.loop_deck(band, vtune, list(edges_), pump_on, stop, name))
             for name, edges_ in zip(names, (ref_edges, reference_edges))]
    folders = loop.runner.run(decks)
    stepped, unstepped = (cycle_measure(loop.read_loop(folder), vdd, measure_from, latency) for folder in folders)
    response = stepped["errors"] - unstepped["errors"]
    residual = loop_measure.residual_pct(response, CYCLES_IN_LOCK, STEP, CYCLES_IN_LOCK, CYCLES_AFTER_STEP)
    residual_single = loop_measure.residual_pct(
        stepped["errors"] - stepped["modulator"], CYCLES_IN_LOCK, STEP, CYCLES_IN_LOCK, CYCLES_AFTER_STEP)
    power = loop_measure.mean_power(stepped["time"], -stepped["supply"], vdd, measure_from, stop)
    for k in range(response.size):
        print(f"  cycle {k:2d}: phase error {stepped['errors'][k] * 1e12:8.1f} ps, "
              f"less modulator {(stepped['errors'][k] - stepped['modulator'][k]) * 1e12:8.1f} ps, "
              f"unstepped {unstepped['errors'][k] * 1e12:8.1f} ps, step response {response[k] * 1e12:8.1f} ps",
              flush=True)
    print(f"  counts {' '.join(map(str, stepped['counts']))}")
    print(f"  ratios {' '.join(map(str, stepped['ratios']))}")
    count_errors = stepped["count_errors"] + unstepped["count_errors"]
    print(f"count_errors = {count_errors}")
    print(f"residual_pct = {residual:.2f}")
    print(f"residual_less_modulator_pct = {residual_single:.2f}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"ngspice_runs = {loop.runner.count}")
    if not arguments.behavioural:
        analog, deck = loop.device_counts()
        print(f"devices_analog = {analog}")
        print(f"devices_deck = {deck}")
    run_time = sum(elapsed for _, elapsed in loop.runner.times)
    print(f"  {loop.runner.count} ngspice runs, {run_time / 60:.1f} minutes of ngspice, "
          f"{(time.monotonic() - started) / 60:.1f} minutes wall", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, loop_measure.MeasurementError, oscillator_fit.FitError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
