"""MASH 1-1-1 modulator tests"""
import shutil
import subprocess
import sys
from fractions import Fraction
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import cosim_check  # noqa: E402
import mash_reference  # noqa: E402
import spice  # noqa: E402

RESET_EDGES = cosim_check.RESET_EDGES


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def run_rtl(tmp_path, expect_error=False, **parameters):
    """Simulate rtl/mash111.sv in Icarus and return the reset readings and the ratio of each cycle."""
    overrides = [f"-Pmash_tb.{name}={value}" for name, value in parameters.items()]
    binary = tmp_path / "mash_tb.vvp"
    print(f"  iverilog {' '.join(overrides)}", flush=True)
    subprocess.run([tool("iverilog"), "-g2012", "-o", str(binary), *overrides,
                    str(ROOT / "tests/mash_tb.sv"), str(ROOT / "rtl/mash111.sv")], check=True)
    result = subprocess.run([tool("vvp"), "-n", str(binary)], capture_output=True, text=True, check=True)
    resets, cycles = [], []
    errors = [line for line in result.stdout.splitlines() if "ERROR" in line]
    if errors and not expect_error:
        pytest.fail(f"simulation reported: {errors[0]}")
    if expect_error and not errors:
        pytest.fail("simulation reported no error")
    for line in result.stdout.splitlines():
        words = line.split()
        if words[:1] == ["reset"]:
            resets.append(int(words[1]))
        elif words[:1] == ["cycle"]:
            assert int(words[1]) == len(cycles) + 1, f"cycle out of order: {line}"
            cycles.append(int(words[2]))
    assert "done" in result.stdout, "testbench did not finish"
    assert cycles, "testbench printed no cycle"
    return resets, cycles


def expected_rtl(nint, num, den, seed, cycles):
    """Ratio after each edge from reset release: Nint while the state loads, then Nint + y."""
    return [nint] * RESET_EDGES + mash_reference.ratios(nint, num, den, cycles - RESET_EDGES, seed)


# Reference

def test_reference_first_cycles_by_hand():
    # y0..y3 at 23/50 from a zero start, worked through the three accumulators by hand
    assert mash_reference.mash111(23, 50, 4) == [0, 1, 1, 0]


def test_reference_period_at_23_over_50():
    for seed in (0, 17, 49):
        sequence = mash_reference.mash111(23, 50, 400, seed)
        print(f"  seed {seed}: period {mash_reference.period(sequence)}", flush=True)
        assert mash_reference.period(sequence) == 100


@pytest.mark.parametrize("num, den", [(23, 50), (1, 3), (5, 7), (99, 100), (1, 64)])
def test_reference_mean_is_the_fraction(num, den):
    sequence = mash_reference.mash111(num, den, 40 * den)
    length = mash_reference.period(sequence)
    assert length is not None
    assert Fraction(sum(sequence[:length]), length) == Fraction(num, den)
    assert Fraction(sum(sequence[length:2 * length]), length) == Fraction(num, den)


def test_reference_range_reaches_both_ends():
    sequence = mash_reference.mash111(26869, 65535, 20000)
    assert min(sequence) == -3 and max(sequence) == 4


def test_reference_integer_setting_is_flat():
    assert set(mash_reference.mash111(0, 50, 300, seed=17)) == {0}


@pytest.mark.parametrize("num, den, seed", [(50, 50, 0), (-1, 50, 0), (1, 1, 0), (1, 65536, 0), (1, 50, 50)])
def test_reference_refuses_illegal_settings(num, den, seed):
    with pytest.raises(ValueError):
        mash_reference.mash111(num, den, 10, seed)


def test_period_helper():
    assert mash_reference.period([1, 2, 3] * 5) == 3
    assert mash_reference.period([1, 2, 3, 4]) is None


# RTL in Icarus

@pytest.mark.parametrize("seed", [0, 17])
def test_rtl_matches_reference_at_23_over_50(tmp_path, seed):
    resets, cycles = run_rtl(tmp_path, NINT=24, NUM=23, DEN=50, SEED=seed, CYCLES=300)
    assert resets == [24, 24]
    assert cycles == expected_rtl(24, 23, 50, seed, 300)

    # Check one whole period after the load
    period = cycles[RESET_EDGES:RESET_EDGES + 100]
    assert Fraction(sum(period), 100) == Fraction(24 * 50 + 23, 50)
    assert cycles[RESET_EDGES + 100:RESET_EDGES + 200] == period
    assert cycles[RESET_EDGES:RESET_EDGES + 50] != cycles[RESET_EDGES + 50:RESET_EDGES + 100]
    assert all(24 - 3 <= ratio <= 24 + 4 for ratio in cycles)


def test_rtl_full_range_at_large_modulus(tmp_path):
    resets, cycles = run_rtl(tmp_path, NINT=23, NUM=26869, DEN=65535, SEED=0, CYCLES=3000)
    assert resets == [23, 23]
    assert cycles == expected_rtl(23, 26869, 65535, 0, 3000)
    assert min(cycles) == 23 - 3 and max(cycles) == 23 + 4


@pytest.mark.parametrize("nint", [16, 24, 31])
def test_rtl_integer_setting(tmp_path, nint):
    resets, cycles = run_rtl(tmp_path, NINT=nint, NUM=0, DEN=50, SEED=0, CYCLES=120)
    assert resets == [nint, nint]
    assert cycles == [nint] * 120


def test_rtl_flags_ratio_outside_divider_range(tmp_path):
    resets, cycles = run_rtl(tmp_path, expect_error=True, NINT=31, NUM=23, DEN=50, SEED=0, CYCLES=20)
    assert 0 in cycles


def test_rtl_restart_loads_new_seed(tmp_path):
    restart_at = 150
    resets, cycles = run_rtl(tmp_path, NINT=24, NUM=23, DEN=50, SEED=0, CYCLES=300,
                             RESTART_AT=restart_at, RESTART_SEED=31)
    assert cycles[:restart_at] == expected_rtl(24, 23, 50, 0, restart_at)
    assert cycles[restart_at:] == mash_reference.ratios(24, 23, 50, 300 - restart_at, seed=31)


WRAPPER_SOURCES = [str(ROOT / "rtl" / name) for name in
                   ("modulator_cosim.sv", "divider_domain.sv", "mash111.sv", "synchroniser.sv", "reset_sync.sv")]


def test_rtl_lints_clean():
    subprocess.run([tool("verilator"), "--lint-only", "-Wall", "--top-module", "modulator_cosim",
                    *WRAPPER_SOURCES], check=True, capture_output=True)


def test_wrapper_refuses_illegal_configuration():
    result = subprocess.run([tool("verilator"), "--lint-only", "-GNUM=60", "-GDEN=50", "--top-module",
                             "modulator_cosim", *WRAPPER_SOURCES], capture_output=True, text=True)
    assert result.returncode != 0 and "modulator_cosim" in result.stderr


# Library in ngspice, with the kit cells stubbed so that no model is loaded

STUBS = """
.subckt sky130_fd_sc_hd__clkbuf_1 A VGND VNB VPB VPWR X
r_pass A X 100
.ends
.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X
r_pass A X 100
.ends
"""


def run_library(config, workdir, cycles=110):
    """Build the standard libraries, run one of them, and return its settings and readings."""
    tool("ngspice")
    print("  building the standard libraries", flush=True)
    subprocess.run([str(ROOT / "scripts/build_cosim.sh")], check=True)
    library = ROOT / "build/cosim" / config / "modulator_cosim.so"
    settings = cosim_check.read_config(library.parent / "config")
    stop_ns = 10 * (cycles + 3)
    deck = f"""* Modulator library check
.include {ROOT}/spice/modulator.spice
{STUBS}
.param vdd=1.8
.param modulator_lib="{library}"
v_vdd vdd 0 1.8
v_clk div_clk 0 pulse(0 1.8 5n 100p 100p 4.9n 10n)
v_rst rst_n 0 pwl(0 0 23n 0 23.1n 1.8)
x_modulator vdd 0 div_clk rst_n r4 r3 r2 r1 r0 modulator
.control
tran 50p {stop_ns}n
wrdata library.txt v(div_clk) v(r4) v(r3) v(r2) v(r1) v(r0)
quit
.endc
.end
"""
    log = spice.run(deck, workdir, "library")
    assert "Message:" not in log, "d_cosim reported a problem"
    waves = spice.read_wrdata(workdir / "library.txt", ("div_clk",) + cosim_check.BITS)
    edges = cosim_check.crossings(waves["time"], waves["div_clk"], 0.9, rising=True)
    edges = edges[edges > 23.1e-9][:cycles]
    before = cosim_check.sample_ratio(waves["time"], waves, [4e-9], 1.8)[0]
    return settings, before, cosim_check.sample_ratio(waves["time"], waves, edges + 5e-9, 1.8)


def test_library_sequence_at_23_over_50(tmp_path):
    settings, before, measured = run_library("n24p46", tmp_path)
    assert (settings["NINT"], settings["NUM"], settings["DEN"]) == (24, 23, 50)
    assert before == 24
    assert len(measured) == 110
    assert measured == expected_rtl(24, 23, 50, settings["SEED"], len(measured))


def test_library_integer_configuration(tmp_path):
    settings, before, measured = run_library("n24", tmp_path)
    assert (settings["NINT"], settings["NUM"]) == (24, 0)
    assert before == 24
    assert measured == [24] * 110


# Measurements of the co-simulation bench

def test_crossings_interpolate_both_directions():
    time_s = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 1.0, 0.0, 2.0, 0.0])
    assert np.allclose(cosim_check.crossings(time_s, values, 0.5, rising=True), [0.5, 2.25])
    assert np.allclose(cosim_check.crossings(time_s, values, 0.5, rising=False), [1.5, 3.75])


def test_sample_ratio_reads_msb_first():
    time_s = np.array([0.0, 1.0])
    waves = {"r4": [1.8, 1.8], "r3": [1.8, 0.0], "r2": [0.0, 0.0], "r1": [0.0, 1.8], "r0": [1.8, 0.0]}
    assert cosim_check.sample_ratio(time_s, waves, [0.0, 1.0], 1.8) == [25, 18]


def test_sample_ratio_refuses_midrail_and_outside():
    time_s = np.array([0.0, 1.0])
    waves = {name: [0.0, 1.8] for name in cosim_check.BITS}
    with pytest.raises(spice.SimulationError):
        cosim_check.sample_ratio(time_s, waves, [0.5], 1.8)
    with pytest.raises(spice.SimulationError):
        cosim_check.sample_ratio(time_s, waves, [2.0], 1.8)


def test_output_delays_use_the_last_clock_edge():
    delays = cosim_check.output_delays([10.0, 20.0, 30.0], [12.5, 20.75, 39.0])
    assert np.allclose(delays, [2.5, 0.75, 9.0])
    with pytest.raises(spice.SimulationError):
        cosim_check.output_delays([10.0], [5.0])


def test_transition_times_pair_each_edge():
    low = [1.0, 11.0]
    high = [1.4, 11.25]
    assert np.allclose(cosim_check.transition_times(low, high, rising=True), [0.4, 0.25])
    assert np.allclose(cosim_check.transition_times([5.3, 15.9], [5.0, 15.0], rising=False), [0.3, 0.9])
    with pytest.raises(spice.SimulationError):
        cosim_check.transition_times([1.0, 11.0], [1.4], rising=True)
    with pytest.raises(spice.SimulationError):
        cosim_check.transition_times([], [], rising=True)


def test_valid_from_takes_the_last_early_bit():
    time_s = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    waves = {"r4": [0, 1.8, 1.8, 1.8, 1.8], "r3": [0, 0, 1.8, 1.8, 1.8], "r2": [0, 0, 0, 0, 1.8],
             "r1": [0, 0, 0, 0, 0], "r0": [0, 0, 0, 0, 0]}
    assert cosim_check.valid_from(time_s, waves, 3.0, 1.8) == pytest.approx(1.5)
    with pytest.raises(spice.SimulationError):
        cosim_check.valid_from(time_s, waves, 0.2, 1.8)


def test_read_config(tmp_path):
    path = tmp_path / "config"
    path.write_text("NINT=24 NUM=23 DEN=50 SEED=7\n")
    assert cosim_check.read_config(path) == {"NINT": 24, "NUM": 23, "DEN": 50, "SEED": 7}
    path.write_text("NINT=24 NUM=23\n")
    with pytest.raises(spice.SimulationError):
        cosim_check.read_config(path)
    with pytest.raises(spice.SimulationError):
        cosim_check.read_config(tmp_path / "missing")
