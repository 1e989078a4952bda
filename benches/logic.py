#!/usr/bin/env python3
"""Logic bench: Icarus reset test, then the logic's cases around the real-number model"""
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LOGIC_SOURCES = sorted(path for path in (ROOT / "rtl").glob("*.sv") if path.name != "modulator_cosim.sv")
RESET_TESTBENCH = ROOT / "tests" / "logic" / "reset_tb.sv"
CASE_TESTBENCH = ROOT / "tests" / "logic" / "logic_tb.sv"
MODEL_FOLDER = ROOT / "model"
PARAMETERS = ROOT / "tests" / "cases" / "logic_params_tt.txt"
CASE_TIMEOUT_S = 600
DESIGN_ASSERTION = re.compile(r"(loop_filter_rn: vtune .* outside the rails|divider_rn: ratio .* outside 16 to 31|"
                              r"nicfracn_model: sequencer state .* outside its states|"
                              r"nicfracn_model: sequencer LOCKED with its detector unlocked)")

# Prescaler period at the window-phase target, swept in eighths
PRESCALER_PERIOD = 4 / 2.44e9
WINDOW_PHASES = 8

CASES = ([("lock_24p46", 0.0), ("integer_24", 0.0), ("fraction_23p41", 0.0), ("unreachable", 0.0)]
         + [("window_phase", step * PRESCALER_PERIOD / WINDOW_PHASES) for step in range(WINDOW_PHASES)]
         + [("search_after_modulator", 0.0), ("reference_stop", 0.0), ("num_then_den", 0.0),
            ("den_then_num", 0.0), ("illegal_sets", 0.0), ("pending_write", 0.0), ("stuck_fast", 0.0),
            ("band_forced", 0.0)]
         + [(name, 0.0) for name in ("lock_loss_search", "lock_loss_acquire", "slip_drop", "acquire_timeout_search",
                                     "acquire_timeout_wait", "window_random", "detector_split", "false_lock",
                                     "drift_after_lock", "offset_integer", "lockcfg_floor", "commit_disabled")])


class BenchError(RuntimeError):
    pass


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on PATH")
    return path


def read_figure(text, name):
    """The one integer that a run printed as `name = N`."""
    values = re.findall(rf"^{name} = (\d+)\s*$", text, flags=re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"expected one '{name} = N' line, found {len(values)}")
    return int(values[0])


def reset_unknowns(workdir, top_sources=LOGIC_SOURCES):
    """Outputs left unknown after reset in the Icarus reset test."""
    binary = workdir / "reset_tb.vvp"
    compiled = subprocess.run([tool("iverilog"), "-g2012", "-o", str(binary), str(RESET_TESTBENCH),
                               *map(str, top_sources)], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed:\n{compiled.stderr}")
    result = subprocess.run([tool("vvp"), "-n", str(binary)], capture_output=True, text=True)
    for line in result.stdout.splitlines():
        if line.startswith("unknown output"):
            print(f"  {line}", flush=True)
    if result.returncode != 0:
        raise BenchError(f"reset test exited with {result.returncode}")
    return read_figure(result.stdout, "reset_unknowns")


def model_sources():
    """Model blocks with the parameter package first, without the model's own testbench."""
    package = MODEL_FOLDER / "model_params.sv"
    top = MODEL_FOLDER / "nicfracn_model.sv"
    if not package.is_file() or not top.is_file():
        raise BenchError(f"the real-number model is not in {MODEL_FOLDER}")
    blocks = sorted(path for path in MODEL_FOLDER.glob("*.sv")
                    if path.name not in ("model_params.sv", "nicfracn_model_tb.sv"))
    return [package, *blocks]


def build(workdir):
    """Verilate the case testbench with the model and the logic, on one job."""
    folder = workdir / "logic_obj"
    command = [tool("verilator"), "--binary", "--timing", "-O2", "--build-jobs", "1", "--x-initial", "unique",
               "-Wno-WIDTH", "-Wno-ZERODLY", "--timescale", "1ns/1fs", "--top-module", "logic_tb",
               "-Mdir", str(folder), *map(str, model_sources()), *map(str, LOGIC_SOURCES), str(CASE_TESTBENCH)]
    start = time.time()
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"verilator failed:\n{result.stdout[-3000:]}{result.stderr[-3000:]}")
    print(f"logic testbench built in {time.time() - start:.0f} s", flush=True)
    return folder / "Vlogic_tb"


def judge(name, returncode, output):
    """A case passes only when it ran to its end and reported no failed check.

    A case that the model's own assertions stopped (vtune at a rail, a ratio outside the divider's range, the
    sequencer outside its states or in LOCKED with its detector unlocked) is a failed case, because the logic drove the loop there. Any other stop is a
    run that did not finish.
    """
    failures = re.findall(rf"^case {re.escape(name)} failures = (\d+)\s*$", output, flags=re.MULTILINE)
    stops = [line for line in output.splitlines() if DESIGN_ASSERTION.search(line)]
    if returncode != 0 and stops:
        return False, "stopped by the model's assertion: " + stops[0].strip()
    if returncode != 0 or len(failures) != 1:
        return False, f"did not finish (exit {returncode})"
    failed = [line for line in output.splitlines() if line.startswith("FAIL ")]
    if int(failures[0]) != 0 or failed:
        return False, "; ".join(line.split(": ", 1)[-1] for line in failed) or "failures reported"
    return True, ""


def run_case(binary, name, shift, parameters=PARAMETERS):
    command = [str(binary), "+verilator+rand+reset+1", "+verilator+seed+1", f"+params={parameters}",
               f"+case={name}", f"+oscillator_shift={shift:.6e}"]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=CASE_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        return False, f"no end within {CASE_TIMEOUT_S} s", ""
    output = result.stdout + result.stderr
    passed, reason = judge(name, result.returncode, output)
    return passed, reason, output


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    workdir.mkdir(parents=True, exist_ok=True)

    # Reset test
    print("== reset test in Icarus", flush=True)
    unknowns = reset_unknowns(workdir)
    print(f"reset_unknowns = {unknowns}", flush=True)

    # Cases around the model
    print("== cases around the real-number model", flush=True)
    binary = build(workdir)
    failed = 0
    crashed = 0
    for name, shift in CASES:
        start = time.time()
        passed, reason, output = run_case(binary, name, shift)
        label = f"{name} (oscillator start +{shift * 1e9:.3f} ns)" if name == "window_phase" else name
        for line in output.splitlines():
            if line.startswith(("pass ", "FAIL ", "info ")):
                print(f"  {line}")
        print(f"case {label}: {'pass' if passed else 'FAIL ' + reason} in {time.time() - start:.1f} s",
              flush=True)
        if not passed:
            failed += 1
            if "did not finish" in reason or "no end" in reason:
                crashed += 1
    print(f"cases = {len(CASES)}")
    print(f"bench_failures = {failed}")
    if crashed:
        print(f"{crashed} case simulations did not finish", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
