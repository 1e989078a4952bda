#!/usr/bin/env python3
"""Transistor loop bench"""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop_measure  # noqa: E402
import spice  # noqa: E402
from spice import ROOT, SimulationError  # noqa: E402

REFERENCE_PERIOD = 10e-9
NINT, NUM, DEN = 24, 23, 50
MEAN_RATIO = NINT + NUM / DEN
TARGET_FREQUENCY = MEAN_RATIO / REFERENCE_PERIOD
STEP = 300e-12
CYCLES_IN_LOCK = 3
CYCLES_AFTER_STEP = 10
WARM_CYCLES = 3
PUMP_CODE = (1, 0, 0)
OFFSET_SHARE = 0.12
TIME_STEP = 2.5e-12
FIT_TOLERANCE = 50e-6
FIT_ITERATIONS = 3
BAND_BITS = 5
RATIO_LATENCY = 1
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
KIT_LOAD = "sky130_fd_sc_hd__clkbuf_4"
DECK_FILES = ("coil.spice", "vco.spice", "divider.spice", "pll.spice", "modulator.spice")
MODULATOR_LIBRARY = ROOT / "build" / "cosim" / "n24p46" / "modulator_cosim.so"


def start_lines(prefix, vdd):
    """Tank kick and bank plates for a quick, clean oscillator start."""
    plates = " ".join(f"v({prefix}xbank.bot_{side}{bit})=0" for side in "pn" for bit in range(5))
    return (f".ic v({prefix}tank_p)={vdd / 2 + 0.05:.4f} v({prefix}tank_n)={vdd / 2 - 0.05:.4f}\n"
            f"* The bank's plates have no DC path, so the operating point needs a guess.\n.nodeset {plates}\n")


def bits(value, width):
    return [(value >> index) & 1 for index in reversed(range(width))]


def level_source(name, node, value, vdd):
    return f"v{name} {node}_drive 0 {vdd if value else 0}\nr{name} {node}_drive {node} 1k\n"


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
    def __init__(self, environment, behavioural=False):
        self.env = environment
        self.vdd = environment["vdd"]
        self.workdir = environment["dir"]
        self.behavioural = behavioural
        self.runs = 0

    def includes(self, full):
        lines = [f".include {self.env['header']}"]
        if self.behavioural:
            lines.append(f".include {ROOT / 'benches' / 'behavioural' / 'blocks.spice'}")
            lines.append(f'.param divider_library="{ROOT / "build" / "cosim" / "divider_modulator.so"}"')
        else:
            lines.append(f".include {self.env['netlist']}")
            lines.append(f".include {ROOT / 'spice' / 'coil.spice'}")
            lines.append(f".include {ROOT / 'spice' / 'vco.spice'}")
            if full:
                lines.append(f".include {ROOT / 'spice' / 'divider.spice'}")
        if full:
            lines.append(f".include {ROOT / 'spice' / 'pll.spice'}")
        if full and not self.behavioural:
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

    def simulate(self, deck, name):
        self.runs += 1
        return spice.run(deck, self.workdir / name, name)

    # Oscillator at one band and tuning voltage, alone or with its loop loads
    def oscillator_frequency(self, band, vtune, loaded=False):
        # The tail filter settles over tens of ns, so the loaded fit waits longer before it counts.
        stop = 30e-9 if loaded else 12e-9
        vdd = self.vdd
        band_sources = "".join(level_source(f"b{4 - i}", f"b{4 - i}", bit, vdd) for i, bit in enumerate(bits(band, 5)))
        if loaded:
            ratio = "".join(level_source(f"r{4 - i}", f"r{4 - i}", bit, vdd) for i, bit in enumerate(bits(NINT, 5)))
            loads = f"""{ratio}xdivider vdd 0 ck_div r4 r3 r2 r1 r0 ps_out div_clk divider
c_couple_vco_div ck_div ps_out {{cc_vco_div}}
xout vdd 0 ck_out clk_out out_buffer
xload clk_out 0 0 vdd vdd clk_load {KIT_LOAD}
c_load clk_out 0 100f
"""
        else:
            loads = "c_load_div ck_div 0 25f\nc_load_out ck_out 0 15f\n"
        deck = f"""* oscillator fit
{self.includes(full=loaded)}
vdd vdd 0 {vdd}
vtune vtune 0 {vtune}
iref ib 0 20u
{level_source('en', 'en', 1, vdd)}{band_sources}
xvco vdd 0 vtune b4 b3 b2 b1 b0 ib en ck_div ck_out vco
{loads}{start_lines("xvco.", vdd)}.options method=trap
.tran 5p {stop:.3e} 0 {"2p" if loaded else "5p"}
.control
run
wrdata fit.dat v(ck_div)
.endc
.end
"""
        name = f"fit{self.runs:02d}"
        self.simulate(deck, name)
        data = spice.read_wrdata(self.workdir / name / "fit.dat", ["ck"])
        edges = rising_edges(data["time"], data["ck"], vdd / 2)
        edges = edges[edges > 0.6 * stop]
        if edges.size < 5:
            raise SimulationError(f"oscillator did not run at band {band}, vtune {vtune:.3f} V")
        return (edges.size - 1) / (edges[-1] - edges[0])

    # Band nearest the target at the window centre
    def choose_band(self):
        centre = self.vdd / 2
        low, high = 0, 2 ** BAND_BITS - 1
        frequency = {}
        while low < high:
            middle = (low + high) // 2
            frequency[middle] = self.oscillator_frequency(middle, centre)
            print(f"  band {middle}: {frequency[middle] / 1e9:.4f} GHz at {centre:.3f} V", flush=True)
            if self.falling_code:
                low, high = (middle + 1, high) if frequency[middle] > TARGET_FREQUENCY else (low, middle)
            else:
                low, high = (middle + 1, high) if frequency[middle] < TARGET_FREQUENCY else (low, middle)
        candidates = [band for band in (low - 1, low, low + 1) if 0 <= band < 2 ** BAND_BITS]
        for band in candidates:
            if band not in frequency:
                frequency[band] = self.oscillator_frequency(band, centre)
        return min(candidates, key=lambda band: abs(frequency[band] - TARGET_FREQUENCY))

    def fit(self):
        print("fit oscillator", flush=True)
        centre = self.vdd / 2
        self.falling_code = self.oscillator_frequency(31, centre) < self.oscillator_frequency(0, centre)
        band = self.choose_band()
        low, high = 0.4 * self.vdd, 0.6 * self.vdd
        f_low, f_high = self.oscillator_frequency(band, low), self.oscillator_frequency(band, high)
        vtune = low + (TARGET_FREQUENCY - f_low) * (high - low) / (f_high - f_low)

        # Refine with the divider and output loads at two nearby voltages
        points = [vtune - 0.02, vtune + 0.02]
        f_points = [self.oscillator_frequency(band, v, loaded=True) for v in points]
        kvco = (f_points[1] - f_points[0]) / (points[1] - points[0])
        vtune = points[0] + (TARGET_FREQUENCY - f_points[0]) / kvco
        print(f"  band {band}, kvco {kvco / 1e6:.1f} MHz/V, vtune {vtune:.4f} V", flush=True)
        return band, vtune, kvco

    def loop_deck(self, band, vtune, ref_edges, pump_on, stop, name):
        vdd = self.vdd
        sources = "".join(level_source(f"b{4 - i}", f"b{4 - i}", bit, vdd) for i, bit in enumerate(bits(band, 5)))
        sources += "".join(level_source(f"code{2 - i}", f"code{2 - i}", bit, vdd) for i, bit in enumerate(PUMP_CODE))
        sources += level_source("en_bias", "en_bias", 1, vdd)
        sources += level_source("en_vco", "en_vco", 1, vdd)
        sources += level_source("offset_en", "offset_en", 1, vdd)
        sources += level_source("preset", "preset", 0, vdd)
        if pump_on is None:
            sources += level_source("en_cp", "en_cp", 0, vdd)
        else:
            sources += f"ven_cp en_cp_drive 0 pwl(0 0 {pump_on:.6e} 0 {pump_on + 100e-12:.6e} {vdd})\nren_cp en_cp_drive en_cp 1k\n"
        sources += pulse_train("ref", "ref_in", ref_edges, vdd)
        return f"""* nicfracn transistor loop
{self.includes(full=True)}
vana vdd 0 {vdd}
vlogic vlogic 0 {vdd}
{sources}
vrst rst_n_drive 0 pwl(0 0 0.5n 0 0.6n {vdd})
rrst rst_n_drive rst_n 1k
xpll vdd 0 ref_in clk_out b4 b3 b2 b1 b0 code2 code1 code0 en_bias en_vco en_cp offset_en preset r4 r3 r2 r1 r0
+ div_clk pll
xmodulator vlogic 0 div_clk rst_n r4 r3 r2 r1 r0 modulator
xload clk_out 0 0 vlogic vlogic clk_load {KIT_LOAD}
c_load clk_out 0 100f
{start_lines("xpll.xvco.", vdd)}.ic v(xpll.vtune)={vtune} v(xpll.cp)={vtune} v(xpll.xfilter.zero)={vtune}
* Start the detector idle, because a flop that settles high at the operating point pairs each divider edge
* with the next reference edge and slips the loop.
.ic v(xpll.xpfd.qup)=0 v(xpll.xpfd.qdn)=0
.options method=trap
.tran {TIME_STEP:.3e} {stop:.4e} 0 {TIME_STEP:.3e}
.control
run
wrdata {name}.dat v(xpll.ref) v(div_clk) v(xpll.ck_div) v(r4) v(r3) v(r2) v(r1) v(r0) i(vana)
.endc
.end
"""

    def run_loop(self, band, vtune, ref_edges, pump_on, stop, name):
        self.simulate(self.loop_deck(band, vtune, ref_edges, pump_on, stop, name), name)
        columns = ["ref", "div", "ck", "r4", "r3", "r2", "r1", "r0", "supply"]
        return spice.read_wrdata(self.workdir / name / f"{name}.dat", columns)


def rising_edges(time, values, threshold):
    """Times where values rise through threshold, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.size != values.size or time.size < 2:
        raise SimulationError("waveform: time and values differ in length or are empty")
    below = values[:-1] < threshold
    above = values[1:] >= threshold
    index = np.nonzero(below & above)[0]
    fraction = (threshold - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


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


def counts_between(div_edges, ck_edges):
    return np.array([np.count_nonzero((ck_edges > a) & (ck_edges <= b)) for a, b in zip(div_edges[:-1], div_edges[1:])])


def cycle_measure(data, vdd, measure_from, latency):
    """Phase errors, counts and ratios of the measured reference cycles of one loop run."""
    ref = rising_edges(data["time"], data["ref"], vdd / 2)
    div = rising_edges(data["time"], data["div"], vdd / 2)
    ck = rising_edges(data["time"], data["ck"], vdd / 2)
    ref = ref[ref > measure_from]
    if ref.size != CYCLES_IN_LOCK + CYCLES_AFTER_STEP + 1:
        raise SimulationError(f"expected {CYCLES_IN_LOCK + CYCLES_AFTER_STEP + 1} reference edges, found {ref.size}")
    inside = np.nonzero((div > ref[0] - REFERENCE_PERIOD / 2) & (div < ref[-1] + REFERENCE_PERIOD / 2))[0]
    if inside.size < 2 or inside[0] < latency:
        raise SimulationError("too few divider edges before the measured cycles")
    words = ratios_at(div, data, vdd)
    ratios = words[inside[:-1] + 1 - latency]
    div = div[inside]
    counts = counts_between(div, ck)
    return {
        "errors": loop_measure.phase_errors(ref, div, REFERENCE_PERIOD),
        "modulator": loop_measure.modulator_phase(ratios, MEAN_RATIO, REFERENCE_PERIOD),
        "counts": counts,
        "ratios": ratios,
        "count_errors": int(np.count_nonzero(counts != ratios)),
        "time": data["time"],
        "supply": data["supply"],
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--behavioural", action="store_true", help="behavioural blocks, for loop development")
    arguments = parser.parse_args()
    environment = spice.environment()
    loop = Loop(environment, arguments.behavioural)
    latency = RATIO_LATENCY
    vdd = environment["vdd"]
    print(f"loop bench at {environment['corner']}", flush=True)

    band, vtune, kvco = loop.fit()
    print(f"fit_band = {band}")
    print(f"fit_vtune_v = {vtune:.4f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.2f}")

    # Find the divider edges with the pump off
    print("align reference to divider", flush=True)
    guess = [REFERENCE_PERIOD + k * REFERENCE_PERIOD for k in range(4)]
    tried = []
    for iteration in range(FIT_ITERATIONS):
        data = loop.run_loop(band, vtune, guess, None, 5 * REFERENCE_PERIOD, f"align{iteration}")
        all_div = rising_edges(data["time"], data["div"], vdd / 2)
        ck = rising_edges(data["time"], data["ck"], vdd / 2)
        div = all_div[all_div > 1.5 * REFERENCE_PERIOD]
        counts = counts_between(div, ck)
        frequency = counts.sum() / (div[-1] - div[0])
        error = frequency / TARGET_FREQUENCY - 1
        print(f"  vtune {vtune:.4f} V: {frequency / 1e9:.6f} GHz, error {error * 1e6:.1f} ppm", flush=True)
        if abs(error) < FIT_TOLERANCE:
            break

        # Step along the secant of the last two runs, or the fitted gain after the first
        tried.append((vtune, frequency))
        if len(tried) > 1:
            (v0, f0), (v1, f1) = tried[-2:]
            kvco = (f1 - f0) / (v1 - v0)
        vtune -= (frequency - TARGET_FREQUENCY) / kvco
    else:
        raise SimulationError(f"oscillator not within {FIT_TOLERANCE * 1e6:.0f} ppm after {FIT_ITERATIONS} runs")

    ref_source = np.array(guess)
    ref_pfd = rising_edges(data["time"], data["ref"], vdd / 2)
    buffer_delay = np.median(ref_pfd[: ref_source.size] - ref_source)
    lead = OFFSET_SHARE * REFERENCE_PERIOD + buffer_delay
    modulator = loop_measure.modulator_phase(counts, MEAN_RATIO, REFERENCE_PERIOD)
    cycle = np.arange(div.size) * REFERENCE_PERIOD
    phase = np.mean(div - cycle) - np.mean(modulator) - lead
    # Match the first usable divider edge, and any before the periodic reference, edge by edge
    # A divider edge too early to match finds the pump still off, and the next matched pair clears the detector.
    usable = all_div[all_div > lead + 0.2e-9]
    if usable.size == 0:
        raise SimulationError("no divider edge to start the detector on")
    first = phase + np.ceil((usable[0] + REFERENCE_PERIOD / 2 - lead - phase) / REFERENCE_PERIOD) * REFERENCE_PERIOD
    early = usable[usable < first + lead - REFERENCE_PERIOD / 2] - lead
    periodic = first + np.arange(WARM_CYCLES + CYCLES_IN_LOCK + CYCLES_AFTER_STEP + 1) * REFERENCE_PERIOD
    periodic[WARM_CYCLES + CYCLES_IN_LOCK:] += STEP
    ref_edges = np.concatenate((early, periodic))
    pump_on = early[0] + lead + 2e-9
    measure_from = periodic[WARM_CYCLES] - REFERENCE_PERIOD / 2
    stop = periodic[-1] + 4e-9
    print(f"  reference buffer delay {buffer_delay * 1e12:.1f} ps, {early.size} start-up edges, "
          f"pump on at {pump_on * 1e9:.2f} ns, first periodic edge {first * 1e9:.3f} ns", flush=True)

    # Close the loop with and without the reference step
    # The modulator's phase and the loop's answer to it are the same in both runs, so their difference is the
    # step response alone.
    reference_edges = ref_edges.copy()
    reference_edges[early.size + WARM_CYCLES + CYCLES_IN_LOCK:] -= STEP
    runs = {}
    for name, edges in (("loop", ref_edges), ("loop_unstepped", reference_edges)):
        print(f"closed loop, {name}", flush=True)
        data = loop.run_loop(band, vtune, list(edges), pump_on, stop, name)
        runs[name] = cycle_measure(data, vdd, measure_from, latency)
    stepped, unstepped = runs["loop"], runs["loop_unstepped"]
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
    print(f"ngspice_runs = {loop.runs}")
    if not arguments.behavioural:
        analog, deck = loop.device_counts()
        print(f"devices_analog = {analog}")
        print(f"devices_deck = {deck}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, loop_measure.MeasurementError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
