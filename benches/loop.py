#!/usr/bin/env python3
"""Transistor loop bench"""
import argparse
import os
import re
import shutil
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import count  # noqa: E402
import loop_linear  # noqa: E402
import loop_measure  # noqa: E402
import model  # noqa: E402
import model_fit  # noqa: E402
import model_measure  # noqa: E402
import oscillator_fit  # noqa: E402
import spice  # noqa: E402
from oscillator_fit import (PUMP_CODE, bits, level_source, monitor_guess, monitor_loads, pll_instance,  # noqa: E402
                            start_lines)
from spice import ROOT, SimulationError  # noqa: E402

REFERENCE_PERIOD = 10e-9
NINT, NUM, DEN = 24, 23, 50
MEAN_RATIO = NINT + NUM / DEN
TARGET_FREQUENCY = MEAN_RATIO / REFERENCE_PERIOD
STEP = 300e-12
CYCLES_IN_LOCK = 3
CYCLES_AFTER_STEP = 10
WARM_CYCLES = 1
FIRST_PAIR = 1
ALIGN_CYCLES = 5
START_STOP = 6e-9
START_TOLERANCE = 5e-12
SEQUENCE_CYCLES = 40
TIME_STEP = 5e-12
# The closed loop runs at half the fit's step, because the trapezoidal rule runs the oscillator 490 ppm slow at 5 ps
# and 122 ppm slow at 2.5 ps, while the fit and the model hold its true frequency.
CLOSED_LOOP_STEP = 2.5e-12
RATIO_LATENCY = 1
ENABLE_MARGIN = 1e-9
PROCESSES = 2
# Model keys that act only before lock, at values near the cells' own at tt
BEFORE_LOCK = {"bias_start": 50e-9, "vco_start": 0.4e-6, "window_delay": 3.6e-9}
# Tuning monitor at the window's edges, as shares of the supply, since vtune stays near the lock point in the step runs
MONITOR_EDGES = (0.25, 0.75)
MONITOR_DELAY = 50e-9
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


class Ngspice:
    """ngspice runs with their CPU time, taken from the kernel's accounting of each process as it exits."""

    def __init__(self, limit):
        self.limit = limit
        self.lock = threading.Lock()
        self.cpu_seconds = 0.0
        self.runs = 0
        self.running = 0
        self.most = 0

    def run(self, deck, workdir, name="run", allow=()):
        workdir = Path(workdir)
        workdir.mkdir(parents=True, exist_ok=True)
        (workdir / ".spiceinit").write_text(spice.SPICEINIT)
        deck_path = workdir / f"{name}.sp"
        deck_path.write_text(deck)
        log_path = workdir / f"{name}.log"
        if shutil.which("ngspice") is None:
            raise SimulationError("ngspice is not on PATH")
        print(f"  ngspice {deck_path}", flush=True)

        # Count the process before it starts, so that a bench that starts too many fails at once
        with self.lock:
            self.running += 1
            self.most = max(self.most, self.running)
            if self.running > self.limit:
                self.running -= 1
                raise SimulationError(f"{name}: more than {self.limit} ngspice processes at once")
        try:
            with open(log_path, "w") as log:
                process = subprocess.Popen(["ngspice", "-b", deck_path.name], cwd=workdir, stdout=log,
                                           stderr=subprocess.STDOUT)
                # Reap the process here rather than through Popen, because only wait4 returns its CPU time
                _, status, usage = os.wait4(process.pid, 0)
                process.returncode = os.waitstatus_to_exitcode(status)
        finally:
            with self.lock:
                self.running -= 1
        with self.lock:
            self.cpu_seconds += usage.ru_utime + usage.ru_stime
            self.runs += 1
        text = log_path.read_text(errors="replace")
        if process.returncode != 0:
            raise SimulationError(f"ngspice exited {process.returncode} on {deck_path}, see {name}.log")
        spice.check_log(text, deck_path, allow)
        return text


class Runner(oscillator_fit.Runner):
    """Timed ngspice runs that share a fixed number of processes with the block fits."""

    def __init__(self, workdir, slots, ngspice):
        super().__init__(workdir, PROCESSES)
        self.slots = slots
        self.ngspice = ngspice
        self.lock = threading.Lock()

    def run(self, decks):
        def one(item):
            name, deck = item
            with self.slots:
                start = time.monotonic()
                self.ngspice.run(deck, self.workdir / name, name)
                elapsed = time.monotonic() - start
            print(f"  run {name} took {elapsed:.1f} s", flush=True)
            return name, elapsed

        with ThreadPoolExecutor(max_workers=self.parallel) as pool:
            done = list(pool.map(one, decks))
        with self.lock:
            self.times.extend(done)
        return [self.workdir / name for name, _ in done]

    def timed(self, name, step):
        """One block fit in a process slot, timed like a run."""
        with self.slots:
            start = time.monotonic()
            result = step()
            elapsed = time.monotonic() - start
        print(f"  fit {name} took {elapsed:.1f} s", flush=True)
        with self.lock:
            self.times.append((name, elapsed))
        return result


class Loop:
    def __init__(self, environment, time_step, closed_loop_step, behavioural=False):
        self.env = environment
        self.vdd = environment["vdd"]
        self.time_step = time_step
        self.closed_loop_step = closed_loop_step
        self.behavioural = behavioural
        self.ngspice = Ngspice(PROCESSES)
        self.runner = Runner(environment["dir"], threading.BoundedSemaphore(PROCESSES), self.ngspice)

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
        # Fit the table from rail to rail as bench model does, since the model's own search may lock away from the fit
        return oscillator_fit.fit_oscillator(self.env, self.runner, TARGET_FREQUENCY, self.time_step, alongside,
                                             rails=True)

    def behavioural_fit(self, alongside):
        """The behavioural oscillator's own line, from its subcircuit parameters, since it has no tank or bank."""
        values = subckt_parameters("vco")
        presets = np.array([values["v0"] - 0.1, values["v0"] + 0.1])
        frequencies = values["f0"] + values["kvco"] * (presets - values["v0"])
        vtune = values["v0"] + (TARGET_FREQUENCY - values["f0"]) / values["kvco"]
        folder = self.runner.run([alongside(0, vtune)])[0]
        return {"band": 0, "estimate": vtune, "vtune": vtune, "gain": values["kvco"], "presets": presets,
                "preset_frequencies": frequencies, "alongside": folder}

    def loop_deck(self, band, vtune, ref_edges, pump_on, stop, name, time_step=None):
        vdd = self.vdd
        step = time_step or self.time_step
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
{monitor_loads()}{start_lines("xpll.xvco.", vdd)}{monitor_guess("xpll.xmonitor.", vdd, vtune)}.ic v(xpll.vtune)={vtune} v(xpll.cp)={vtune} v(xpll.xfilter.zero)={vtune}
.ic v(xpll.xpfd.qup)=0 v(xpll.xpfd.qdn)=0
* KLU took a fifth less CPU time than Sparse on this deck at tt and ff_cold, with the same time points and the
* divider edges within 12 fs.
.options method=trap klu
.tran {step:.3e} {stop:.4e} 0 {step:.3e}
.control
run
wrdata {name}.dat v(xpll.ref) v(div_clk) v(xpll.ck_div) v(r4) v(r3) v(r2) v(r1) v(r0) i(vana) v(xpll.vtune)
.endc
.end
"""

    def read_loop(self, folder):
        columns = ["ref", "div", "ck", "r4", "r3", "r2", "r1", "r0", "supply", "vtune"]
        return spice.read_wrdata(Path(folder) / f"{Path(folder).name}.dat", columns)

    def sequence_deck(self, cycles):
        """The modulator alone from the loop deck's reset, clocked once a reference period."""
        vdd = self.vdd
        return f"""* modulator sequence
.include {self.env['header']}
.include {ROOT / 'spice' / 'modulator.spice'}
.param modulator_lib="{MODULATOR_LIBRARY}"
vlogic vlogic 0 {vdd}
vclk clk_drive 0 pulse(0 {vdd} {REFERENCE_PERIOD / 3:.4e} 100p 100p {REFERENCE_PERIOD / 2:.4e} {REFERENCE_PERIOD:.4e})
rclk clk_drive div_clk 50
vrst rst_n_drive 0 pwl(0 0 0.5n 0 0.6n {vdd})
rrst rst_n_drive rst_n 1k
xmodulator vlogic 0 div_clk rst_n r4 r3 r2 r1 r0 modulator
.tran 50p {(cycles + 1) * REFERENCE_PERIOD:.4e} 0 50p
.control
run
wrdata sequence.dat v(div_clk) v(r4) v(r3) v(r2) v(r1) v(r0)
.endc
.end
"""

    def sequence(self, cycles=SEQUENCE_CYCLES):
        """Ratio word ahead of each divider edge from reset, the same in every run of the loop deck."""
        folder = self.runner.run([("sequence", self.sequence_deck(cycles))])[0]
        data = spice.read_wrdata(folder / "sequence.dat", ["div", "r4", "r3", "r2", "r1", "r0"])
        return ratios_at(edges(data, "div", self.vdd), data, self.vdd)


def subckt_parameters(cell):
    """Default parameters of a behavioural subcircuit."""
    text = (ROOT / "benches" / "behavioural" / "blocks.spice").read_text()
    header = re.search(rf"^\.subckt {cell} .*$", text, re.MULTILINE | re.IGNORECASE).group(0)
    return {name: oscillator_fit.spice_number(value) for name, value in re.findall(r"(\w+)=(\S+)", header)}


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
    measured = (data["time"] >= ref[0]) & (data["time"] <= ref[-1])
    return {
        "errors": loop_measure.phase_errors(ref, div, REFERENCE_PERIOD),
        "modulator": loop_measure.modulator_phase(ratios, MEAN_RATIO, REFERENCE_PERIOD),
        "counts": counts,
        "ratios": ratios,
        "first_period": int(inside[0]),
        "count_errors": count_errors,
        "time": data["time"],
        "supply": data["supply"],
        "vtune": float(np.mean(data["vtune"][measured])),
        "trapezoidal": oscillator_fit.trapezoidal_correction(data["time"], ref[0], ref[-1], TARGET_FREQUENCY)[1],
    }


def align_measure(data, vdd, latency):
    """Oscillator frequency of a run with the pump off, from 1.5 reference periods on."""
    divider = edges(data, "div", vdd)
    index = np.nonzero(divider > 1.5 * REFERENCE_PERIOD)[0][:-1]
    if index.size < 2:
        raise SimulationError("too few divider periods in the alignment run")
    div, counts, ratios, count_errors = period_counts(data, vdd, index, latency)
    if count_errors:
        raise SimulationError(f"{count_errors} divider periods miscount with the pump off")
    return counts.sum() / (div[-1] - div[0]), div[0], div[-1]


def set_parameters(vdd):
    """Model keys set rather than fitted, since the step response in lock cannot see them."""
    values = dict(BEFORE_LOCK)
    values.update(monitor_low_v=MONITOR_EDGES[0] * vdd, monitor_high_v=MONITOR_EDGES[1] * vdd,
                  monitor_delay=MONITOR_DELAY)
    return values


def model_comparison(loop, fit, parameters, model_binary, transistors, band, vtune):
    """The model's response to the same step from the block fits as they stand, and its agreement.

    A second model, whose fixed tank capacitance is moved so that the tank gives N f_ref at the transistors' mean
    vtune, is run as a diagnostic. It takes a value from the transistor loop and never sets the row.
    """
    env = loop.env
    values = {"corner": env["corner"], "vdd": env["vdd"], **oscillator_fit.oscillator_parameters(fit), **parameters}
    notes = [f"Block fits of bench loop at {env['corner']}, {env['vdd']} V, {env['temp']} C, written by benches/loop.py",
             "bias_start, vco_start and window_delay are set, not fitted, because they act only before lock",
             "the tuning monitor's thresholds are set at the window's edges, not fitted, because vtune stays near "
             "the lock point in the step runs"]
    path = env["dir"] / "model_parameters.txt"
    model_measure.write_parameters(path, values, notes)
    print("model, the same step from the block fits as they stand", flush=True)
    response = model.step_response(path, env["dir"], model_binary)

    # Read where the model's own search and acquisition locked, from its unstepped run
    records = model_measure.read_records(env["dir"] / "step_reference.txt")
    lock_band, _, lock_vtune = model.lock_point(records, "model step_reference")
    lock = (lock_band, lock_vtune, model_measure.tank_gain(values, lock_band, lock_vtune))

    # Run the aligned diagnostic in its own folder
    moved = model_measure.tank_moved_to(values, band, vtune, TARGET_FREQUENCY)
    offset = model_measure.tank_frequency(values, band, vtune) / TARGET_FREQUENCY - 1
    aligned_folder = env["dir"] / "model_aligned"
    aligned_folder.mkdir(exist_ok=True)
    aligned_path = aligned_folder / "model_parameters.txt"
    shift = (moved["vco_c_fixed"] - values["vco_c_fixed"]) * 1e15
    model_measure.write_parameters(aligned_path, moved, notes + [
        f"Diagnostic only: vco_c_fixed moved by {shift:.3f} fF so that band {band} gives N f_ref at the transistor "
        f"loop's {vtune:.4f} V"])
    print(f"model aligned to the transistors' {vtune:.4f} V, diagnostic only (fitted tank {offset * 1e6:.0f} ppm "
          f"off there)", flush=True)
    aligned = model.step_response(aligned_path, aligned_folder, model_binary)
    return {"response": response, "aligned": aligned, "tank_offset": offset, "values": values, "lock": lock,
            "agreement": model_measure.agreement_pct(response, transistors, STEP, CYCLES_IN_LOCK),
            "agreement_aligned": model_measure.agreement_pct(aligned, transistors, STEP, CYCLES_IN_LOCK)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--behavioural", action="store_true", help="behavioural blocks, for loop development")
    parser.add_argument("--time-step-ps", type=float, default=TIME_STEP * 1e12,
                        help="largest time step of the fit and alignment runs, for comparing steps")
    parser.add_argument("--closed-loop-step-ps", type=float, default=CLOSED_LOOP_STEP * 1e12,
                        help="largest time step of the start run and the closed-loop pair, for comparing steps")
    arguments = parser.parse_args()
    started = time.monotonic()
    environment = spice.environment()
    loop = Loop(environment, arguments.time_step_ps * 1e-12, arguments.closed_loop_step_ps * 1e-12,
                arguments.behavioural)
    latency = RATIO_LATENCY
    vdd = environment["vdd"]
    workdir = environment["dir"]
    compare = not arguments.behavioural
    print(f"loop bench at {environment['corner']}, time step {arguments.time_step_ps:.2f} ps, closed loop "
          f"{arguments.closed_loop_step_ps:.2f} ps", flush=True)

    # Start the modulator's sequence, the model build and the divider fit beside the oscillator fit
    side = ThreadPoolExecutor(max_workers=1)
    sequence_job = side.submit(loop.sequence)
    if compare:
        build_job = side.submit(model.build, workdir)
        divider_job = side.submit(loop.runner.timed, "divider",
                                  lambda: model_fit.fit_divider(environment, workdir, run=loop.ngspice.run))
    try:
        # Fit the loaded oscillator, with the alignment run beside its last points
        fit = loop.fit(lambda band, vtune: ("align", loop.loop_deck(band, vtune, [REFERENCE_PERIOD], None,
                                                                    ALIGN_CYCLES * REFERENCE_PERIOD, "align")))
        band, preset = fit["band"], fit["estimate"]
        print(f"fit_band = {band}")
        print(f"fit_vtune_v = {fit['vtune']:.4f}")
        print(f"kvco_mhz_per_v = {fit['gain'] / 1e6:.2f}")

        # Place the transistor loop's preset where the loop deck gives N f_ref at the closed loop's own step
        # The alignment run's true frequency less the fitted curve's is the deck's own offset, and the closed loop
        # then runs slow by the trapezoidal rule's share at its step.
        data = loop.read_loop(fit["alongside"])
        frequency, start, stop = align_measure(data, vdd, latency)
        fitted = np.interp(preset, fit["presets"], fit["preset_frequencies"])
        true, trapezoidal = oscillator_fit.trapezoidal_correction(data["time"], start, stop, frequency)
        share = oscillator_fit.trapezoidal_share([loop.closed_loop_step], TARGET_FREQUENCY)
        aim = TARGET_FREQUENCY / share - (true - fitted)
        vtune = oscillator_fit.lock_voltage(fit["presets"], fit["preset_frequencies"], aim)
        if not oscillator_fit.WINDOW[0] * vdd <= vtune <= oscillator_fit.WINDOW[1] * vdd:
            raise SimulationError(f"the corrected preset {vtune:.3f} V lies outside the tuning window")
        print(f"align: {frequency / 1e9:.6f} GHz at {preset:.4f} V, {(frequency / fitted - 1) * 1e6:.1f} ppm from "
              f"the fitted curve, preset moved to {vtune:.4f} V", flush=True)
        print(f"align_trapezoidal_ppm = {trapezoidal * 1e6:.0f}")
        print(f"align_true_offset_ppm = {(true / fitted - 1) * 1e6:.0f}", flush=True)

        # Fit the pump and the filter at the lock point, and run the closed-loop deck to its first divider edge
        # The first divider period is a partial one that can differ by an oscillator cycle between presets, so the
        # edge comes from the closed-loop deck itself, which is identical to this run until the pump is enabled.
        with ThreadPoolExecutor(max_workers=2) as pool:
            start_deck = loop.loop_deck(band, vtune, [REFERENCE_PERIOD], None, START_STOP, "start",
                                        loop.closed_loop_step)
            start_job = pool.submit(loop.runner.run, [("start", start_deck)])
            if compare:
                pump = loop.runner.timed("pump", lambda: model_fit.fit_pump(environment, workdir, fit["vtune"],
                                                                            run=loop.ngspice.run))
                parameters = dict(pump)
                parameters.update(loop.runner.timed("filter", lambda: model_fit.fit_filter(
                    environment, workdir, fit["vtune"], run=loop.ngspice.run)))
            else:
                # The behavioural pump's currents are equal, so its overlap cancels in the balance and any value serves
                values = subckt_parameters("charge_pump")
                pump = {"pump_up": values["icp"], "pump_down": values["icp"], "pump_overlap": REFERENCE_PERIOD / 100,
                        "pump_offset": values["icp"] * values["offset"]}
            start_data = loop.read_loop(start_job.result()[0])
        print(f"  pump {pump['pump_up'] * 1e6:.1f} uA up, {pump['pump_down'] * 1e6:.1f} uA down, offset "
              f"{pump['pump_offset'] * 1e6:.2f} uA, overlap {pump['pump_overlap'] * 1e12:.0f} ps", flush=True)

        # Place the divider edges up to the first pair from that edge and the modulator's sequence
        words = sequence_job.result()
        cycles = WARM_CYCLES + CYCLES_IN_LOCK + CYCLES_AFTER_STEP + 1
        if FIRST_PAIR + cycles > words.size:
            raise SimulationError("the modulator sequence is too short for the closed loop")
        divider = edges(start_data, "div", vdd)[0] + np.concatenate(([0.0], np.cumsum(words[:FIRST_PAIR]))) * (
            REFERENCE_PERIOD / MEAN_RATIO)

        # Phase the reference so that the pump's charge over the run balances at the preset
        expected = words[FIRST_PAIR:FIRST_PAIR + cycles - 1]
        phases = loop_measure.modulator_phase(expected, MEAN_RATIO, REFERENCE_PERIOD)
        lead = loop_measure.balance_error(phases, pump["pump_up"], pump["pump_down"], pump["pump_overlap"],
                                          pump["pump_offset"], REFERENCE_PERIOD)
        ref_pfd = edges(data, "ref", vdd)
        buffer_delay = ref_pfd[0] - REFERENCE_PERIOD
        first = divider[FIRST_PAIR] - lead - buffer_delay
        periodic = first + np.arange(cycles) * REFERENCE_PERIOD
        periodic[WARM_CYCLES + CYCLES_IN_LOCK:] += STEP
        pump_on = loop_measure.enable_moment(divider[FIRST_PAIR - 1], first + buffer_delay, ENABLE_MARGIN)
        measure_from = periodic[WARM_CYCLES] - REFERENCE_PERIOD / 2
        stop = periodic[-1] + 4e-9
        print(f"  reference buffer delay {buffer_delay * 1e12:.1f} ps, first phase error {lead * 1e12:.0f} ps, "
              f"pump on at {pump_on * 1e9:.2f} ns, first reference edge {first * 1e9:.3f} ns", flush=True)

        # Close the loop with and without the reference step, side by side
        # The modulator's phase and the loop's answer to it are the same in both runs, so their difference is the
        # step response alone.
        unstepped_edges = periodic.copy()
        unstepped_edges[WARM_CYCLES + CYCLES_IN_LOCK:] -= STEP
        print("closed loop, with and without the step", flush=True)
        names = ("loop", "loop_unstepped")
        decks = [(name, loop.loop_deck(band, vtune, list(ref_edges), pump_on, stop, name, loop.closed_loop_step))
                 for name, ref_edges in zip(names, (periodic, unstepped_edges))]
        runs = [loop.read_loop(folder) for folder in loop.runner.run(decks)]
        for name, run in zip(names, runs):
            shift = edges(run, "div", vdd)[0] - divider[0]
            if abs(shift) > START_TOLERANCE:
                raise SimulationError(f"{name}: first divider edge {shift * 1e12:.1f} ps from the start run's")
        stepped, unstepped = (cycle_measure(run, vdd, measure_from, latency) for run in runs)
        response = stepped["errors"] - unstepped["errors"]
        response -= np.mean(response[:CYCLES_IN_LOCK])
        residual = loop_measure.residual_pct(response, CYCLES_IN_LOCK, STEP, CYCLES_IN_LOCK, CYCLES_AFTER_STEP)
        residual_single = loop_measure.residual_pct(
            stepped["errors"] - stepped["modulator"], CYCLES_IN_LOCK, STEP, CYCLES_IN_LOCK, CYCLES_AFTER_STEP)
        power = loop_measure.mean_power(stepped["time"], -stepped["supply"], vdd, measure_from, stop)
        first_period = stepped["first_period"]
        if compare and not np.array_equal(stepped["ratios"], words[first_period:first_period + stepped["ratios"].size]):
            raise SimulationError("the closed loop's ratios differ from the modulator's own sequence")
        held = unstepped["errors"] - unstepped["modulator"] - phases[first_period - FIRST_PAIR]
        print(f"  vtune {unstepped['vtune']:.4f} V over the measured cycles (preset {vtune:.4f} V), phase error "
              f"less modulator {np.mean(held[:CYCLES_IN_LOCK]) * 1e12:.0f} ps before the step (aim {lead * 1e12:.0f} ps)",
              flush=True)

        # Run the model on the same step from the same fits
        if compare:
            model_binary = build_job.result()
            fixed = set_parameters(loop.env["vdd"])
            parameters = fixed | divider_job.result() | parameters
            for name, value in fixed.items():
                print(f"  {name} = {value:.3e} (set, not fitted)", flush=True)
            comparison = model_comparison(loop, fit, parameters, model_binary, response, band, unstepped["vtune"])
            model_response = comparison["response"]
    finally:
        side.shutdown(cancel_futures=True)

    # Print the phase errors of every cycle, and the step responses side by side
    print("  cycle   stepped  unstepped  transistors  model  difference  aligned model (ps; step responses less "
          "the mean of cycles -3 to -1)")
    for k in range(response.size):
        line = (f"  {k - CYCLES_IN_LOCK:5d} {stepped['errors'][k] * 1e12:9.1f} {unstepped['errors'][k] * 1e12:10.1f} "
                f"{response[k] * 1e12:12.1f}")
        if compare:
            line += (f" {model_response[k] * 1e12:7.1f} {(response[k] - model_response[k]) * 1e12:10.1f}"
                     f" {comparison['aligned'][k] * 1e12:13.1f}")
        print(line, flush=True)
    print(f"  counts {' '.join(map(str, stepped['counts']))}")
    print(f"  ratios {' '.join(map(str, stepped['ratios']))}")
    count_errors = stepped["count_errors"] + unstepped["count_errors"]
    print(f"count_errors = {count_errors}")
    print(f"residual_pct = {residual:.2f}")
    print(f"residual_less_modulator_pct = {residual_single:.2f}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"lock_vtune_v = {unstepped['vtune']:.4f}")
    print(f"loop_trapezoidal_ppm = {unstepped['trapezoidal'] * 1e6:.0f}")
    if compare:
        values = comparison["values"]
        gain = model_measure.tank_gain(values, band, unstepped["vtune"])
        fitted_gain = model_measure.tank_gain(values, band, fit["vtune"])
        linear = loop_linear.from_parameters(parameters, fitted_gain)
        print(f"lock_gain_mhz_per_v = {gain / 1e6:.2f}")
        print(f"linear_residual_pct = {linear.residual_pct():.2f}")
        print(f"model_residual_pct = {-100 * model_response[-1] / STEP:.2f}")
        print(f"model_lock_band = {comparison['lock'][0]}")
        print(f"model_lock_vtune_v = {comparison['lock'][1]:.4f}")
        print(f"model_lock_gain_mhz_per_v = {comparison['lock'][2] / 1e6:.2f}")
        print(f"agreement_pct = {comparison['agreement']:.2f}")
        print(f"tank_offset_ppm = {comparison['tank_offset'] * 1e6:.0f}")
        print(f"model_aligned_residual_pct = {-100 * comparison['aligned'][-1] / STEP:.2f}")
        print(f"agreement_aligned_pct = {comparison['agreement_aligned']:.2f}")
        analog, deck = loop.device_counts()
        print(f"devices_analog = {analog}")
        print(f"devices_deck = {deck}")
    print(f"ngspice_runs = {loop.ngspice.runs}")
    print(f"ngspice_most_at_once = {loop.ngspice.most}")
    print(f"ngspice_cpu_minutes = {loop.ngspice.cpu_seconds / 60:.2f}")
    print(f"bench_wall_minutes = {(time.monotonic() - started) / 60:.2f}")

if __name__ == "__main__":
    try:
        main()
    except (SimulationError, loop_measure.MeasurementError, oscillator_fit.FitError, model_fit.FitError,
            model.ModelError, model_measure.MeasurementError, loop_linear.LoopError, count.CountError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
