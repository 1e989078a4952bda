#!/usr/bin/env python3
"""Real-number model bench"""
import argparse
import math
import re
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop_linear  # noqa: E402
import model_measure  # noqa: E402
import oscillator_fit  # noqa: E402
from model_measure import MeasurementError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
REFERENCE_PERIOD = 10e-9
MAIN_SETTING = (24, 23, 50)
MODULATOR_PERIOD = 100
WIDE_SETTING = (23, 26869, 65535)
MARGIN_SETTINGS = {"2.34": (23, 2, 5), "2.40": (24, 0, 2), "2.46": (24, 3, 5)}
MARGIN_SEED = 0
RUN_CYCLES = 9000
SPUR_CYCLES = 2000
STEP = 300e-12
STEP_CYCLE = 8000
STEP_BEFORE = 3
STEP_AFTER = 10
RUN_TIMEOUT = 120
TARGET_FREQUENCY = 2.446e9
FIT_PARALLEL = 2
FIT_TIME_STEP = 5e-12
ACQUIRE_STATE = 5


class ModelError(RuntimeError):
    pass


def coupling_amplitude(frequency, pll=None, divider=None):
    """Divider edge shift, peak, from the coupling capacitance of spice/pll.spice onto ps_out.

    The oscillator clock's fundamental (half the supply, peak) reaches ps_out through Cc over the node's
    capacitance, and ps_out is taken to slew like that clock at full swing (pi f vdd), so the shift is
    Cc / (Cc + Cnode) / (2 pi f). Cnode is the wire estimate of spice/divider.spice alone, without the gate
    loads, which overstates the shift.
    """
    pll = (ROOT / "spice" / "pll.spice").read_text() if pll is None else pll
    divider = (ROOT / "spice" / "divider.spice").read_text() if divider is None else divider
    coupling = re.search(r"^\.param\s+cc_vco_div\s*=\s*(\S+)", pll, re.MULTILINE | re.IGNORECASE)
    node = re.search(r"^c_wire_ps_out\s+ps_out\s+vss\s+(\S+)", divider, re.MULTILINE | re.IGNORECASE)
    if not coupling or not node:
        raise ModelError("coupling: cc_vco_div or c_wire_ps_out not found in spice/")
    try:
        cc, cnode = oscillator_fit.spice_number(coupling.group(1)), oscillator_fit.spice_number(node.group(1))
    except oscillator_fit.FitError as error:
        raise ModelError(f"coupling: {error}") from None
    return cc / (cc + cnode) / (2 * math.pi * frequency), cc


def build(workdir):
    """Build the model with the logic in the run's own folder, since corners run side by side."""
    folder = (workdir / "model_build").resolve()
    print(f"building the model in {folder}", flush=True)
    result = subprocess.run(["make", "-s", "model", f"MODEL_DIR={folder}"], cwd=ROOT, capture_output=True, text=True)
    model = folder / "Vnicfracn_model_tb"
    if result.returncode != 0 or not model.is_file():
        raise ModelError("model build failed:\n" + result.stdout[-2000:] + result.stderr[-2000:])
    return model


def run(model, parameters, workdir, name, setting, cycles=RUN_CYCLES, extra=()):
    """One model run from reset; returns its records and wall time."""
    nint, num, den = setting
    records = workdir / f"{name}.txt"
    # Registers start at all ones, so that the pulsed reset reaches every asynchronous reset as an edge.
    command = [str(model), "+verilator+rand+reset+1", f"+params={parameters}", f"+records={records}", f"+cycles={cycles}",
               f"+nint={nint}", f"+num={num}", f"+den={den}", *extra]
    start = time.monotonic()
    try:
        result = subprocess.run(command, cwd=workdir, capture_output=True, text=True, timeout=RUN_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise ModelError(f"model run {name} passed {RUN_TIMEOUT} s") from None
    elapsed = time.monotonic() - start
    (workdir / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "%Error" in result.stdout + result.stderr or "%Fatal" in result.stdout + result.stderr:
        raise ModelError(f"model run {name} failed:\n" + (result.stdout + result.stderr)[-2000:])
    print(f"  run {name}: {elapsed:.1f} s", flush=True)
    return model_measure.read_records(records), elapsed


def locked_tail(records, cycles, name):
    """The last `cycles` records, which must all be in lock."""
    tail = {key: value[-cycles:] for key, value in records.items()}
    if tail["lock"].size < cycles or not np.all(tail["lock"] > 0.5):
        raise MeasurementError(f"{name}: lock not held over the last {cycles} cycles")
    return tail


def smallest_pulse(records, name):
    """Shortest UP pulse less the DN pulse over the locked tail: the pump's net up time."""
    tail = locked_tail(records, SPUR_CYCLES, name)
    return float(np.min(tail["up_width"] - tail["dn_width"]))


def lock_point(records, name):
    """Band and mean vtune over the last modulator period of a locked run."""
    tail = locked_tail(records, MODULATOR_PERIOD, name)
    bands = np.unique(tail["band"])
    codes = np.unique(tail["pump_code"])
    if bands.size != 1 or codes.size != 1:
        raise MeasurementError(f"{name}: band or pump code changes in lock")
    return int(bands[0]), int(codes[0]), float(np.mean(tail["vtune"]))


def margin_at(parameters, band, code, vtune, ratio):
    """Margin, crossover and bandwidth of the linear loop at a lock point, with the gain of the tank equation."""
    gain = model_measure.tank_gain(parameters, band, vtune)
    try:
        loop = loop_linear.from_parameters(parameters, gain, ratio, code)
        return loop.phase_margin(), loop.crossover(), loop.bandwidth(), gain
    except loop_linear.LoopError as error:
        raise MeasurementError(f"linear loop at band {band}, {vtune:.3f} V: {error}") from None


def step_response(parameters, workdir, model=None, setting=MAIN_SETTING, step_cycle=STEP_CYCLE, step=STEP):
    """Model's response to a reference phase step in lock, from two runs that differ only in the step.

    Returns the phase error difference, less its mean over the three cycles before the step, from three cycles
    before the step to ten after it, as the agreement row compares it. The model is built first unless given.
    """
    workdir = Path(workdir)
    model = build(workdir) if model is None else model
    cycles = step_cycle + STEP_AFTER + 20
    extra = (f"+step_cycle={step_cycle}", f"+step={step:.6e}")
    stepped, _ = run(model, parameters, workdir, "step", setting, cycles, extra)
    unstepped, _ = run(model, parameters, workdir, "step_reference", setting, cycles)
    index = int(np.nonzero(stepped["cycle"] == step_cycle)[0][0])
    if not np.all(stepped["lock"][index - STEP_BEFORE:index] > 0.5):
        raise MeasurementError("step response: the model is not in lock before the step")
    return model_measure.step_response(model_measure.phase_errors(stepped), model_measure.phase_errors(unstepped),
                                       index, STEP_BEFORE, STEP_AFTER)


def fit_parameters(environment, path):
    """Fit every key of the parameters file at the corner.

    The loaded oscillator and the blocks that do not depend on its lock point share FIT_PARALLEL processes, and the
    pump and the filter follow at the lock point.
    """
    import count
    import model_fit
    import spice
    workdir = environment["dir"]
    slots = threading.BoundedSemaphore(FIT_PARALLEL)
    runner = oscillator_fit.Runner(workdir, FIT_PARALLEL, slots)
    side = ThreadPoolExecutor(max_workers=1)
    try:
        blocks = side.submit(model_fit.fit_blocks, environment, workdir, slots)
        fit = oscillator_fit.fit_oscillator(environment, runner, TARGET_FREQUENCY, FIT_TIME_STEP)
        values = {"corner": environment["corner"], "vdd": environment["vdd"]}
        values.update(model_fit.fit_at_lock(environment, workdir, fit["vtune"], slots))
        found, notes = blocks.result()
        values.update(found)
    except (oscillator_fit.FitError, model_fit.FitError, spice.SimulationError, count.CountError) as error:
        raise ModelError(f"block fits failed: {error}") from None
    finally:
        side.shutdown(cancel_futures=True)
    notes.insert(0, f"Block fits at {environment['corner']}, {environment['vdd']} V, {environment['temp']} C, from "
                    "benches/model_fit.py and benches/oscillator_fit.py")
    values.update(oscillator_fit.oscillator_parameters(fit))
    for note in notes:
        print(f"  {note}", flush=True)
    print(f"  {len(runner.times)} oscillator runs", flush=True)
    missing = [key for key in model_measure.PARAMETER_KEYS if key not in values]
    if missing:
        model_measure.write_parameters(path, values, notes, complete=False)
        raise ModelError(f"block fits give no {', '.join(missing)} (partial file {path})")
    model_measure.write_parameters(path, values, notes)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", type=Path,
                        help="run on this parameters file instead of fitting the blocks (development only)")
    parser.add_argument("--workdir", type=Path, help="folder for the runs when not run by signoff")
    arguments = parser.parse_args()
    start = time.monotonic()

    # Parameters: fitted at the corner while the model builds, or given
    if arguments.params is None:
        sys.path.insert(0, str(ROOT / "benches"))
        import spice
        environment = spice.environment()
        workdir = environment["dir"]
        parameters_path = workdir / "model_parameters.txt"
        print(f"model bench at {environment['corner']}: fitting the blocks", flush=True)
        builder = ThreadPoolExecutor(max_workers=1)
        build_job = builder.submit(build, workdir)
        try:
            fit_parameters(environment, parameters_path)
        finally:
            builder.shutdown()
        model = build_job.result()
    else:
        workdir = arguments.workdir or Path.cwd()
        parameters_path = arguments.params.resolve()
        workdir.mkdir(parents=True, exist_ok=True)
        model = build(workdir)
    parameters = model_measure.read_parameters(parameters_path)
    print(f"parameters {parameters_path} at {parameters['corner']}", flush=True)

    nint, num, den = MAIN_SETTING
    ratio = nint + num / den
    amplitude, cc = coupling_amplitude(ratio / REFERENCE_PERIOD)
    print(f"coupling {cc * 1e15:.2f} fF, divider edge shift {amplitude * 1e12:.3f} ps peak", flush=True)

    # Lock from reset at 24.46, the whole model
    print("model from reset at N = 24.46", flush=True)
    coupled = (f"+couple={amplitude:.6e}",)
    full, lock_run_time = run(model, parameters_path, workdir, "n24p46", MAIN_SETTING, extra=coupled)
    lock_time = model_measure.lock_time(full["t_ref"], full["phase_cycles"], full["lock"], ratio, MODULATOR_PERIOD)
    always = np.ones_like(full["lock"])
    settle_time = model_measure.lock_time(full["t_ref"], full["phase_cycles"], always, ratio, MODULATOR_PERIOD)
    acquiring = np.nonzero(full["state"] == ACQUIRE_STATE)[0]
    if acquiring.size == 0:
        raise MeasurementError("n24p46: the sequencer never reached acquisition")
    search_end = full["t_ref"][acquiring[0]]
    band, code, vtune = lock_point(full, "n24p46")
    pulse = smallest_pulse(full, "n24p46")

    # Spur terms, each from its own run
    print("spur terms", flush=True)
    tail = locked_tail(full, SPUR_CYCLES, "n24p46")
    spur, offset = model_measure.spur_dbc(tail["phase_cycles"], ratio, MODULATOR_PERIOD)
    terms = {}
    for name, extra in (("modulator", ("+linear",)), ("pump", ()),
                        ("fixed_instant", (f"+couple={amplitude:.6e}", "+fixed_instant"))):
        records, _ = run(model, parameters_path, workdir, f"n24p46_{name}", MAIN_SETTING, extra=extra)
        terms[name] = model_measure.spur_dbc(locked_tail(records, SPUR_CYCLES, name)["phase_cycles"], ratio,
                                             MODULATOR_PERIOD)

    # Widest modulator swing
    print("model at N = 23.41, M = 65535", flush=True)
    wide, _ = run(model, parameters_path, workdir, "n23p41", WIDE_SETTING, extra=coupled)
    wide_pulse = smallest_pulse(wide, "n23p41")

    # Phase margin in the bands that the search picks
    print("phase margin", flush=True)
    margins = {}
    for label, setting in MARGIN_SETTINGS.items():
        # The SEED register's reset value is chosen for 23/50 and may not lie below these moduli
        records, _ = run(model, parameters_path, workdir, f"margin_{label.replace('.', 'p')}", setting,
                         extra=coupled + (f"+seed={MARGIN_SEED}",))
        point = lock_point(records, label)
        margin, crossover, _, gain = margin_at(parameters, *point, setting[0] + setting[1] / setting[2])
        margins[label] = margin
        print(f"  {label} GHz: band {point[0]}, pump code {point[1]}, vtune {point[2]:.3f} V, "
              f"gain {gain / 1e6:.1f} MHz/V, crossover {crossover / 1e3:.0f} kHz, margin {margin:.1f} deg", flush=True)
    worst, margin = model_measure.least(margins)
    _, crossover, bandwidth, gain = margin_at(parameters, band, code, vtune, ratio)
    linear_residual = loop_linear.from_parameters(parameters, gain, ratio, code).residual_pct()

    # Ten-cycle step response, as the agreement row takes it
    print("step response", flush=True)
    response = step_response(parameters_path, workdir, model)
    step_residual = -100 * response[-1] / STEP

    print(f"lock_band = {band}")
    print(f"fit_lock_band = {int(parameters['vco_lock_band'])}")
    print(f"lock_vtune_v = {vtune:.4f}")
    print(f"lock_centre_distance_v = {abs(vtune - parameters['vdd'] / 2):.4f}")
    print(f"lock_gain_mhz_per_v = {gain / 1e6:.2f}")
    print(f"lock_time_us = {lock_time * 1e6:.2f}")
    print(f"search_end_us = {search_end * 1e6:.2f}")
    print(f"frequency_settled_us = {settle_time * 1e6:.2f}")
    print(f"phase_margin_deg = {margin:.2f}")
    print(f"phase_margin_at_ghz = {worst}")
    print(f"crossover_mhz = {crossover / 1e6:.4f}")
    print(f"bandwidth_mhz = {bandwidth / 1e6:.4f}")
    print(f"step_residual_pct = {step_residual:.2f}")
    print(f"linear_residual_pct = {linear_residual:.2f}")
    print(f"pump_pulse_min_ns = {pulse * 1e9:.4f}")
    print(f"pump_pulse_min_n23p41_ns = {wide_pulse * 1e9:.4f}")
    print(f"frac_spur_modulator_dbc = {terms['modulator'][0]:.2f}")
    print(f"frac_spur_pump_dbc = {terms['pump'][0]:.2f}")
    print(f"frac_spur_dbc = {spur:.2f}")
    print(f"frac_spur_offset_mhz = {offset / REFERENCE_PERIOD / 1e6:.2f}")
    print(f"frac_spur_fixed_instant_dbc = {terms['fixed_instant'][0]:.2f}")
    print(f"model_lock_run_s = {lock_run_time:.2f}")
    print(f"bench_minutes = {(time.monotonic() - start) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (ModelError, MeasurementError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
