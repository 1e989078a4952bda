#!/usr/bin/env python3
"""Real-number model bench"""
import argparse
import datetime
import math
import os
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
RANGE = (23.40, 24.60)
RANGE_STEP = 0.05
RANGE_MODULUS = 20
COUPLING_FACTORS = (1, 10, 100)
COUPLING_SAMPLES = 256
MODEL_PARALLEL = 2
RUN_CYCLES = 9000
SPUR_CYCLES = 2000
STEP = 300e-12
STEP_CYCLE = 8000
STEP_BEFORE = 3
STEP_AFTER = 10
RUN_TIMEOUT = 120
TARGET_FREQUENCY = 2.446e9
# Simulations at once in the fits, 2 unless MODEL_FIT_PARALLEL says otherwise
FIT_PARALLEL = int(os.environ.get("MODEL_FIT_PARALLEL", "2"))
FIT_TIME_STEP = 5e-12
ACQUIRE_STATE = 5
RANGE_SEED = 0


class ModelError(RuntimeError):
    pass


def wire_on_output(divider=None):
    """The inter-block wire estimate on ps_out in spice/divider.spice."""
    import spice
    try:
        return model_measure.spice_value(spice.divider_wire("ps_out", divider))
    except spice.SimulationError as error:
        raise ModelError(f"coupling: {error}") from None


def output_coupling(netlist_path, fit_folder, vdd):
    """Coupling Cc from the prescaler in the netlist, and the divider output node's whole capacitance.

    Cc is the capacitance from ck to ps_out with the cell's own nets floating, which holds the capacitors between
    the two nets and every path through the cell. The node holds every capacitor on ps_out inside the prescaler,
    the wire estimate of spice/divider.spice, and the gate loads of the counters, retimer and freq_counter, measured
    by the output load run. A prescaler with no capacitor at all is the schematic, and gives no Cc.
    """
    import model_fit
    import spice
    try:
        netlist_text = Path(netlist_path).read_text()
    except OSError as error:
        raise ModelError(f"coupling: {error}") from None
    direct, in_cell, cc_count, cell_count = model_measure.prescaler_coupling(netlist_text)
    _, capacitors = model_measure.cell_capacitors(netlist_text)
    cc = model_measure.coupling_through_cell(netlist_text)
    try:
        load = spice.read_wrdata(Path(fit_folder) / "output_load" / "load.dat", ["current"])
        divider = spice.read_wrdata(Path(fit_folder) / "divider" / "divider.dat", model_fit.DIVIDER_COLUMNS)
    except spice.SimulationError as error:
        raise ModelError(f"coupling: {error}") from None
    loads = model_measure.switched_capacitance(load["time"], load["current"], vdd, model_fit.output_load_windows())
    wire = wire_on_output()
    gates = float(np.mean(loads))
    slew_rise, slew_fall = model_measure.edge_slews(divider["time"], divider["ps_out"], vdd)
    coupling = {"cc": cc, "direct": direct, "extracted": bool(capacitors), "in_cell": in_cell, "wire": wire,
                "gates": gates, "total": in_cell + wire + gates,
                "slew_rise": slew_rise, "slew_fall": slew_fall, "cc_count": cc_count, "cell_count": cell_count}
    print(f"  prescaler in {netlist_path}: {len(capacitors)} capacitors, {cc_count} of them between ck and ps_out "
          f"({direct * 1e15:.4f} fF) and {cell_count} on ps_out ({in_cell * 1e15:.3f} fF); Cc through the cell with "
          f"its own nets floating {cc * 1e15:.4f} fF", flush=True)
    print(f"  ps_out: wire estimate {wire * 1e15:.1f} fF, gate loads " + ", ".join(
          f"{value * 1e15:.2f}" for value in loads) + f" fF on the rises and falls of the load run, total "
          f"{coupling['total'] * 1e15:.2f} fF", flush=True)
    print(f"  ps_out slew at mid-supply in the divider fit: rising {slew_rise * 1e-9:.2f} V/ns, falling "
          f"{slew_fall * 1e-9:.2f} V/ns", flush=True)
    return coupling


def coupling_files(fit_folder, workdir, coupling):
    """One shift table for each coupling factor, from the buffered clock of the divider fit's run."""
    import model_fit
    import spice
    try:
        data = spice.read_wrdata(Path(fit_folder) / "divider" / "divider.dat", model_fit.DIVIDER_COLUMNS)
    except spice.SimulationError as error:
        raise ModelError(f"coupling: {error}") from None
    wave = model_measure.coupling_waveform(data["time"], data["tank_p"] - data["tank_n"], data["ck_div"],
                                           COUPLING_SAMPLES)
    cc, total = coupling["cc"], coupling["total"]
    files = {}
    for factor in COUPLING_FACTORS:
        # A larger Cc adds to the node as well
        node = total + (factor - 1) * cc
        table = model_measure.coupling_table(wave, factor * cc, node, coupling["slew_rise"])
        path = Path(workdir) / f"coupling_x{factor}.txt"
        path.write_text(f"# rising edge shift in s, {factor} x {cc * 1e15:.4f} fF onto {node * 1e15:.2f} fF, "
                        f"from the divider fit in {fit_folder}\n" + "".join(f"{value:.6e}\n" for value in table))
        files[factor] = path
        print(f"  coupling {factor} x {cc * 1e15:.4f} fF: edge shift {table.min() * 1e12:+.4f} to "
              f"{table.max() * 1e12:+.4f} ps over a cycle", flush=True)
    harmonics = np.abs(np.fft.rfft(wave)) * 2 / wave.size
    print("  clock harmonics 1 to 15: " + " ".join(f"{value * 1e3:.0f}" for value in harmonics[1:16]) + " mV",
          flush=True)
    return files


def reverse_kicks(fit_folder, parameters, frequency, cc):
    """Tank phase kick in cycles of a rising and a falling ps_out transition at 1 x the coupling.

    The transitions' phases come from the divider fit's run and the tank's swing from the oscillator start run.
    The charge goes straight into a tank node, which overstates the path through the oscillator's buffer.
    """
    import model_fit
    import spice
    try:
        divider = spice.read_wrdata(Path(fit_folder) / "divider" / "divider.dat", model_fit.DIVIDER_COLUMNS)
        start = spice.read_wrdata(Path(fit_folder) / "vco_start" / "vco.dat", ["tank_p", "tank_n"])
    except spice.SimulationError as error:
        raise ModelError(f"reverse coupling: {error}") from None
    vdd = parameters["vdd"]
    tank = divider["tank_p"] - divider["tank_n"]
    phases = model_measure.transition_phases(divider["time"], tank, divider["ps_out"], vdd / 2)
    amplitude = model_measure.tank_amplitude(start["time"], start["tank_p"] - start["tank_n"], model_fit.VCO_TAIL)
    capacitance = 1 / (parameters["vco_inductance"] * (2 * np.pi * frequency) ** 2)
    kicks = model_measure.reverse_kicks(cc, vdd, capacitance, amplitude, phases)
    print(f"  ps_out rises {phases[0]:.3f} and falls {phases[1]:.3f} of a cycle after the tank, swing "
          f"{amplitude:.3f} V, tank {capacitance * 1e12:.3f} pF: kicks {kicks[0] * 2e6 * np.pi:+.3f} and "
          f"{kicks[1] * 2e6 * np.pi:+.3f} urad", flush=True)
    return kicks


def print_coupling(coupling, spurs, lines):
    """Spur figures of the coupled runs at 24.46, each line with its offset from the carrier."""
    def offset(line):
        return f"{line[1] / REFERENCE_PERIOD / 1e6:.2f}"

    print(f"coupling_cc_ff = {coupling['cc'] * 1e15:.4f}")
    print(f"coupling_cc_direct_ff = {coupling['direct'] * 1e15:.4f}")
    print(f"coupling_prescaler_ps_out_ff = {coupling['in_cell'] * 1e15:.3f}")
    print(f"coupling_gate_loads_ff = {coupling['gates'] * 1e15:.3f}")
    print(f"coupling_wire_ff = {coupling['wire'] * 1e15:.3f}")
    print(f"coupling_node_total_ff = {coupling['total'] * 1e15:.3f}")
    print(f"coupling_slew_v_per_ns = {coupling['slew_rise'] * 1e-9:.3f}")
    print("The spur figures below come from the model, with Cc and the ps_out capacitance of the extracted "
          "prescaler layout")
    print(f"frac_spur_dbc = {spurs['n24p46'][0]:.2f}")
    print(f"frac_spur_offset_mhz = {offset(spurs['n24p46'])}")
    for factor in COUPLING_FACTORS[1:]:
        print(f"frac_spur_x{factor}_dbc = {spurs[f'n24p46_x{factor}'][0]:.2f}")
        print(f"frac_spur_x{factor}_offset_mhz = {offset(spurs[f'n24p46_x{factor}'])}")
    for factor in COUPLING_FACTORS:
        both = "n24p46" if factor == 1 else f"n24p46_x{factor}"
        for label, name in (("coupling", both), ("forward", f"n24p46_forward_x{factor}"),
                            ("reverse", f"n24p46_reverse_x{factor}"),
                            ("fixed_instant_forward", f"n24p46_fixed_instant_forward_x{factor}"),
                            ("fixed_instant_coupling", f"n24p46_fixed_instant_x{factor}")):
            # An edge shift under the model's 1 fs precision leaves the run equal to the uncoupled one
            if not math.isfinite(lines[name][0]):
                print(f"frac_spur_{label}_x{factor}: no line, the run equals the uncoupled run")
                continue
            print(f"frac_spur_{label}_x{factor}_dbc = {lines[name][0]:.2f}")
            print(f"frac_spur_{label}_x{factor}_offset_mhz = {offset(lines[name])}")
    for factor in COUPLING_FACTORS:
        name = f"n24p46_fixed_instant_x{factor}"
        suffix = "" if factor == 1 else f"_x{factor}"
        print(f"frac_spur_fixed_instant{suffix}_dbc = {spurs[name][0]:.2f}")


def source_state():
    """Commit that the bench runs from, and whether tracked files differ from it."""
    try:
        commit = subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True)
        status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                                capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        return "source not a git work tree"
    return f"source commit {commit.stdout.strip()}" + (" with uncommitted changes" if status.stdout.strip() else "")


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


def held(slots, function, *arguments):
    with slots:
        return function(*arguments)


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
        loads = side.submit(held, slots, model_fit.fit_output_load, environment, workdir)
        fit = oscillator_fit.fit_oscillator(environment, runner, TARGET_FREQUENCY, FIT_TIME_STEP, rails=True)
        values = {"corner": environment["corner"], "vdd": environment["vdd"]}
        values.update(model_fit.fit_at_lock(environment, workdir, fit["vtune"], slots))
        found, notes = blocks.result()
        values.update(found)
        loads.result()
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


def range_settings():
    """Settings of the range runs, each ratio a whole number of 1/RANGE_MODULUS."""
    count = round((RANGE[1] - RANGE[0]) / RANGE_STEP) + 1
    ratios = [round(RANGE[0] + index * RANGE_STEP, 6) for index in range(count)]
    return {f"{ratio:.2f}": model_measure.ratio_setting(ratio, RANGE_MODULUS) for ratio in ratios}


def modulator_period(setting, seed=RANGE_SEED):
    """Period of the modulator's ratio sequence in reference cycles, 1 in integer mode."""
    import mash_reference
    nint, num, den = setting
    if num == 0:
        return 1
    sequence = mash_reference.mash111(num, den, 8 * den, seed)[2 * den:]
    period = mash_reference.period(sequence)
    if period is None:
        raise ModelError(f"no modulator period found for {num}/{den}")
    return period


def run_many(model, parameters, workdir, jobs):
    """Model runs MODEL_PARALLEL at a time, as {name: records}; jobs are (name, setting, extra)."""
    with ThreadPoolExecutor(max_workers=MODEL_PARALLEL) as pool:
        futures = {name: pool.submit(run, model, parameters, workdir, name, setting, RUN_CYCLES, extra)
                   for name, setting, extra in jobs}
        return {name: future.result()[0] for name, future in futures.items()}


def at_ratio(records, setting, period, parameters, name):
    """Lock time, lock point, margin, lock entry and frequency error in lock of one run from reset."""
    nint, num, den = setting
    ratio = nint + num / den
    figures = {"ratio": ratio, "setting": setting, "period": period}
    figures["lock_time"] = model_measure.lock_time(records["t_ref"], records["phase_cycles"], records["lock"], ratio,
                                                   period)
    figures["entry_error"], entry = model_measure.lock_entry_error(records["phase_cycles"], records["lock"], ratio,
                                                                    period)
    figures["entry_vtune"] = float(records["vtune"][entry])
    figures["lock_frequency_error"], worst = model_measure.lock_frequency_error(records["phase_cycles"],
                                                                                records["lock"], ratio, period)
    figures["lock_frequency_start"] = float(records["t_ref"][worst])
    band, code, vtune = lock_point(records, name)
    margin, crossover, bandwidth, gain = margin_at(parameters, band, code, vtune, ratio)
    figures.update(band=band, code=code, vtune=vtune, gain=gain, margin=margin, crossover=crossover,
                   bandwidth=bandwidth)
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", type=Path,
                        help="run on this parameters file instead of fitting the blocks (development only)")
    parser.add_argument("--fit-folder", type=Path,
                        help="folder of a bench model run, whose divider, output load and oscillator start runs give "
                             "the coupling, with --params")
    parser.add_argument("--netlist", type=Path,
                        help="netlist whose prescaler subcircuit gives Cc, such as build/extracted/prescaler.spice, "
                             "with --params")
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
        fit_folder = workdir
        netlist = environment["netlist"]
        started = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
        print(f"model bench at {environment['corner']}, {source_state()}, started {started}", flush=True)
        print("fitting the blocks", flush=True)
        builder = ThreadPoolExecutor(max_workers=1)
        build_job = builder.submit(build, workdir)
        try:
            fit_parameters(environment, parameters_path)
        finally:
            builder.shutdown()
        model = build_job.result()
    else:
        if arguments.fit_folder is None or arguments.netlist is None:
            parser.error("--params needs --fit-folder and --netlist for the coupling")
        netlist = arguments.netlist.resolve()
        workdir = (arguments.workdir or Path.cwd()).resolve()
        parameters_path = arguments.params.resolve()
        fit_folder = arguments.fit_folder.resolve()
        workdir.mkdir(parents=True, exist_ok=True)
        model = build(workdir)
    parameters = model_measure.read_parameters(parameters_path)
    print(f"parameters {parameters_path} at {parameters['corner']}", flush=True)
    fits_done = time.monotonic()

    # Coupling both ways at 1, 10 and 100 times the extracted capacitance
    nint, num, den = MAIN_SETTING
    ratio = nint + num / den
    print("coupling", flush=True)
    coupling = output_coupling(netlist, fit_folder, parameters["vdd"])
    extracted = coupling["extracted"] and coupling["cc"] > 0
    if extracted:
        waves = coupling_files(fit_folder, workdir, coupling)
        rise, fall = reverse_kicks(fit_folder, parameters, ratio / REFERENCE_PERIOD, coupling["cc"])
    elif coupling["extracted"]:
        print("  the extracted prescaler gives no capacitance from ck to ps_out, so the coupling cannot move a figure: "
              "the runs have no coupling and frac_spur_dbc is not given", flush=True)
    else:
        print("  the prescaler holds no capacitor, so the netlist holds its schematic and not the extracted layout: "
              "the runs have no coupling and frac_spur_dbc is not given", flush=True)

    def coupled(factor=1, fixed=False, forward=True, reverse=True):
        if not extracted:
            return ()
        options = ("+couple=1", f"+couple_wave={waves[factor]}") if forward else ()
        if reverse:
            options += (f"+reverse_rise={factor * rise:.6e}", f"+reverse_fall={factor * fall:.6e}")
        return options + (("+fixed_instant",) if fixed else ())

    # Every run from reset, two at a time
    settings = range_settings()
    jobs = [("n24p46", MAIN_SETTING, coupled())]
    jobs += [(f"n{label.replace('.', 'p')}", setting, coupled() + (f"+seed={RANGE_SEED}",))
             for label, setting in settings.items()]
    jobs += [("n24p46_modulator", MAIN_SETTING, ("+linear",)), ("n24p46_pump", MAIN_SETTING, ())]
    if extracted:
        jobs += [(f"n24p46_x{factor}", MAIN_SETTING, coupled(factor)) for factor in COUPLING_FACTORS[1:]]
        jobs += [(f"n24p46_forward_x{factor}", MAIN_SETTING, coupled(factor, reverse=False))
                 for factor in COUPLING_FACTORS]
        jobs += [(f"n24p46_reverse_x{factor}", MAIN_SETTING, coupled(factor, forward=False))
                 for factor in COUPLING_FACTORS]
        jobs += [(f"n24p46_fixed_instant_x{factor}", MAIN_SETTING, coupled(factor, True))
                 for factor in COUPLING_FACTORS]
        jobs += [(f"n24p46_fixed_instant_forward_x{factor}", MAIN_SETTING, coupled(factor, True, reverse=False))
                 for factor in COUPLING_FACTORS]
    jobs += [("n23p41", WIDE_SETTING, coupled())]
    print(f"model runs: {len(jobs)} from reset, {MODEL_PARALLEL} at a time", flush=True)
    runs_start = time.monotonic()
    records = run_many(model, parameters_path, workdir, jobs)
    runs_time = time.monotonic() - runs_start

    # Lock at 24.46
    full = records["n24p46"]
    lock_time = model_measure.lock_time(full["t_ref"], full["phase_cycles"], full["lock"], ratio, MODULATOR_PERIOD)
    always = np.ones_like(full["lock"])
    settle_time = model_measure.lock_time(full["t_ref"], full["phase_cycles"], always, ratio, MODULATOR_PERIOD)
    acquiring = np.nonzero(full["state"] == ACQUIRE_STATE)[0]
    if acquiring.size == 0:
        raise MeasurementError("n24p46: the sequencer never reached acquisition")
    search_end = full["t_ref"][acquiring[0]]
    band, code, vtune = lock_point(full, "n24p46")
    pulse = smallest_pulse(full, "n24p46")
    wide_pulse = smallest_pulse(records["n23p41"], "n23p41")

    # Lock time and margin over the range, each at the lock point that the search and the loop pick
    print("range of N, M = 20 (24.46 as 23/50)", flush=True)
    print("  N      K/M    period  lock us  entry ppm  entry V  locked ppm  at us  band  code  vtune V  MHz/V   "
          "margin deg", flush=True)
    results = {"24.46": at_ratio(full, MAIN_SETTING, MODULATOR_PERIOD, parameters, "n24p46")}
    for label, setting in settings.items():
        results[label] = at_ratio(records[f"n{label.replace('.', 'p')}"], setting, modulator_period(setting),
                                  parameters, label)
    for label, figures in sorted(results.items()):
        _, k, m = figures["setting"]
        print(f"  {label}  {k:>2}/{m:<3}  {figures['period']:>6}  {figures['lock_time'] * 1e6:7.2f}  "
              f"{figures['entry_error'] * 1e6:+9.1f}  {figures['entry_vtune']:7.3f}  "
              f"{figures['lock_frequency_error'] * 1e6:+10.2f}  {figures['lock_frequency_start'] * 1e6:5.2f}  "
              f"{figures['band']:>4}  "
              f"{figures['code']:>4}  {figures['vtune']:7.3f}  {figures['gain'] / 1e6:6.1f}  "
              f"{figures['margin']:8.2f}", flush=True)
    def across(key, magnitude=False):
        return {label: abs(figures[key]) if magnitude else figures[key] for label, figures in results.items()}

    slowest, worst_lock = model_measure.most(across("lock_time"))
    weakest, margin = model_measure.least(across("margin"))
    farthest, entry_error = model_measure.most(across("entry_error", magnitude=True))
    unsteady, lock_frequency_error = model_measure.most(across("lock_frequency_error", magnitude=True))
    _, crossover, bandwidth, gain = margin_at(parameters, band, code, vtune, ratio)
    linear_residual = loop_linear.from_parameters(parameters, gain, ratio, code).residual_pct()

    # Spur terms, each from its own run, and the coupling alone as the difference from the uncoupled run
    spurs, coupling_lines = {}, {}
    uncoupled = locked_tail(records["n24p46_pump"], SPUR_CYCLES, "n24p46_pump")["phase_cycles"]
    for name in (name for name, _, _ in jobs if name.startswith("n24p46")):
        tail = locked_tail(records[name], SPUR_CYCLES, name)
        spurs[name] = model_measure.spur_dbc(tail["phase_cycles"], ratio, MODULATOR_PERIOD)
        if extracted and name not in ("n24p46_modulator", "n24p46_pump"):
            coupling_lines[name] = model_measure.spur_dbc(tail["phase_cycles"] - uncoupled, 0.0, MODULATOR_PERIOD)

    # Ten-cycle step response, as the agreement row takes it
    print("step response", flush=True)
    response = step_response(parameters_path, workdir, model)
    step_residual = -100 * response[-1] / STEP

    prescaler = ("the extracted prescaler layout" if coupling["extracted"] else
                 "the prescaler's schematic, not its layout")
    print(f"The figures below come from the model, its blocks fitted at {parameters['corner']} with {prescaler}")
    print(f"lock_band = {band}")
    print(f"fit_lock_band = {int(parameters['vco_lock_band'])}")
    print(f"lock_vtune_v = {vtune:.4f}")
    print(f"lock_centre_distance_v = {abs(vtune - parameters['vdd'] / 2):.4f}")
    print(f"lock_gain_mhz_per_v = {gain / 1e6:.2f}")
    print(f"lock_time_us = {worst_lock * 1e6:.2f}")
    print(f"lock_time_at_n = {slowest}")
    print(f"lock_time_n24p46_us = {lock_time * 1e6:.2f}")
    print(f"search_end_us = {search_end * 1e6:.2f}")
    print(f"frequency_settled_us = {settle_time * 1e6:.2f}")
    print(f"lock_entry_error_ppm = {entry_error * 1e6:.2f}")
    print(f"lock_entry_error_at_n = {farthest}")
    print(f"lock_frequency_error_ppm = {lock_frequency_error * 1e6:.3f}")
    print(f"lock_frequency_error_at_n = {unsteady}")
    print(f"lock_frequency_error_start_us = {results[unsteady]['lock_frequency_start'] * 1e6:.2f}")
    print(f"phase_margin_deg = {margin:.2f}")
    print(f"phase_margin_at_n = {weakest}")
    print(f"phase_margin_n24p46_deg = {results['24.46']['margin']:.2f}")
    print(f"crossover_mhz = {crossover / 1e6:.4f}")
    print(f"bandwidth_mhz = {bandwidth / 1e6:.4f}")
    print(f"step_residual_pct = {step_residual:.2f}")
    print(f"linear_residual_pct = {linear_residual:.2f}")
    print(f"pump_pulse_min_ns = {pulse * 1e9:.4f}")
    print(f"pump_pulse_min_n23p41_ns = {wide_pulse * 1e9:.4f}")
    print(f"frac_spur_modulator_dbc = {spurs['n24p46_modulator'][0]:.2f}")
    print(f"frac_spur_pump_dbc = {spurs['n24p46_pump'][0]:.2f}")
    if extracted:
        print_coupling(coupling, spurs, coupling_lines)
    else:
        print("fractional spur not given: the netlist gives no extracted coupling from ck to ps_out")
    print(f"model_runs_s = {runs_time:.2f}")
    print(f"model_minutes = {(time.monotonic() - fits_done) / 60:.2f}")
    print(f"bench_minutes = {(time.monotonic() - start) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (ModelError, MeasurementError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
