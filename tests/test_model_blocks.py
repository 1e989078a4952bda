"""Model block tests: each real-number block against its equation"""
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import model_measure as measure  # noqa: E402

PARAMETERS = ROOT / "tests" / "cases" / "model_params_tt.txt"
COUPLING = ROOT / "tests" / "cases" / "coupling_wave.txt"
RISE_KICK = 0.01
FALL_KICK = -0.003
BLOCKS = ["model_params", "vco_rn", "divider_rn", "pfd_cp_rn", "lock_window_rn", "loop_filter_rn"]


@pytest.fixture(scope="module")
def testbench(tmp_path_factory):
    """The block testbench, built once."""
    if shutil.which("verilator") is None:
        pytest.fail("verilator not found")
    folder = tmp_path_factory.mktemp("model_blocks")
    sources = [str(ROOT / "model" / f"{name}.sv") for name in BLOCKS] + [str(ROOT / "tests" / "model_blocks_tb.sv")]
    print("building the block testbench")
    command = ["verilator", "--binary", "--timing", "--build-jobs", "1", "-Wno-WIDTH", "-Wno-ZERODLY",
               "--timescale", "1ns/1fs", "--top-module", "model_blocks_tb", "-Mdir", str(folder), *sources]
    build = subprocess.run(command, capture_output=True, text=True)
    assert build.returncode == 0, build.stdout[-3000:] + build.stderr[-3000:]
    return folder / "Vmodel_blocks_tb"


@pytest.fixture(scope="module")
def lines(testbench):
    """Output of the block testbench, run once."""
    print("running the block testbench")
    result = subprocess.run([str(testbench), f"+params={PARAMETERS}", f"+couple_wave={COUPLING}",
                             f"+reverse_rise={RISE_KICK}", f"+reverse_fall={FALL_KICK}"], capture_output=True,
                            text=True, timeout=60)
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr[-3000:]
    return [line.split() for line in result.stdout.splitlines() if line and not line.startswith("-")]


def rows(lines, name):
    return [words[1:] for words in lines if words[0] == name]


def test_oscillator_follows_the_tank_equation(lines):
    print("oscillator frequency and phase")
    values = measure.read_parameters(PARAMETERS)
    (band, vtune, frequency, phase, time), = [[float(word) for word in row] for row in rows(lines, "vco")]
    expected = measure.tank_frequency(values, int(band), vtune)
    assert frequency == pytest.approx(expected, rel=1e-12)
    assert phase == math.floor(2 * (time - values["vco_start"]) * expected) / 2


def test_divider_transitions_kick_the_oscillator(lines):
    print("phase kicks of divider transitions")
    (still_phase, kicked_phase, still_edge, kicked_edge, frequency), = [[float(word) for word in row]
                                                                        for row in rows(lines, "kick")]
    lead = (kicked_phase - frequency * kicked_edge) - (still_phase - frequency * still_edge)
    assert lead == pytest.approx(3 * (RISE_KICK + FALL_KICK), abs=1e-9)


def test_divider_counts_the_ratio_and_adds_its_delay(lines):
    print("divider counts and delay")
    values = measure.read_parameters(PARAMETERS)
    periods = [[float(word) for word in row] for row in rows(lines, "divider")][1:]
    counts = [int(row[1]) for row in periods]
    assert set(counts) == {27, 16, 31}
    assert all(counts.count(ratio) >= 10 for ratio in (27, 16, 31))
    for ratio, count, div_time, oscillator_time in periods:
        assert div_time - oscillator_time == pytest.approx(values["divider_delay"], abs=2e-15)

    # Each count is the ratio held when its period began
    held = [int(row[0]) for row in periods]
    assert all(count == ratio for count, ratio in zip(counts[1:], held[:-1]))


def test_detector_overlap_and_charge(lines):
    print("detector pulses and pump charge")
    values = measure.read_parameters(PARAMETERS)
    up = [float(row[0]) for row in rows(lines, "up_width")]
    down = [float(row[0]) for row in rows(lines, "dn_width")]
    overlap = values["pump_overlap"]
    assert up[:2] == pytest.approx([1.2e-9 + overlap, overlap], abs=1e-15)
    assert down[:2] == pytest.approx([overlap, 0.9e-9 + overlap], abs=1e-15)
    charges = {row[0]: float(row[1]) for row in rows(lines, "charge")}
    assert charges["reference_first"] == pytest.approx(
        values["pump_up"] * (1.2e-9 + overlap) - values["pump_down"] * overlap, rel=1e-9)
    assert charges["divider_first"] == pytest.approx(
        values["pump_up"] * overlap - values["pump_down"] * (0.9e-9 + overlap), rel=1e-9)
    assert rows(lines, "pump_off") == [["0", "0"]]


def test_lock_window_rejects_a_pulse_longer_than_its_delay(lines):
    print("lock window")
    assert rows(lines, "in_window") == [["1"]]
    assert rows(lines, "in_window_long") == [["0"]]


def _expm(matrix):
    scale = max(0, int(math.ceil(math.log2(max(np.abs(matrix).sum(axis=1).max(), 1e-30)))) + 1)
    small = matrix / 2 ** scale
    result, term = np.eye(len(matrix)), np.eye(len(matrix))
    for k in range(1, 25):
        term = term @ small / k
        result = result + term
    for _ in range(scale):
        result = result @ result
    return result


def test_filter_matches_the_matrix_exponential(lines):
    print("loop filter against a matrix exponential")
    values = measure.read_parameters(PARAMETERS)
    r1, c1, c2, r3, c3 = (values[key] for key in ("filter_r1", "filter_c1", "filter_c2", "filter_r3", "filter_c3"))
    matrix = np.array([[-1 / (r1 * c1), 1 / (r1 * c1), 0],
                       [1 / (r1 * c2), -(1 / r1 + 1 / r3) / c2, 1 / (r3 * c2)],
                       [0, 1 / (r3 * c3), -1 / (r3 * c3)]])

    def advance(state, current, dt):
        augmented = np.zeros((4, 4))
        augmented[:3, :3] = matrix
        augmented[:3, 3] = np.array([0, 1 / c2, 0]) * current
        return (_expm(augmented * dt) @ np.append(state, 1.0))[:3]

    start = advance(np.full(3, values["vdd"] / 2), 300e-6, 2e-9)
    samples = [[float(word) for word in row] for row in rows(lines, "filter")]
    assert len(samples) == 40
    for time, vtune, cp in samples:
        state = advance(start, -36e-6, time - 2e-9)
        assert vtune == pytest.approx(state[2], abs=1e-9)
        assert cp == pytest.approx(state[1], abs=1e-9)
    assert samples[-1][1] < 0.6


def test_filter_stops_at_the_rail_without_oscillator_edges(lines):
    print("loop filter held at the rail over a long pump pulse")
    vdd = measure.read_parameters(PARAMETERS)["vdd"]
    (vtune, cp), = [[float(word) for word in row] for row in rows(lines, "filter_rail")]
    assert vdd - 0.03 < cp <= vdd
    assert vdd - 0.1 < vtune <= vdd


def test_divider_hold_and_release(lines):
    print("divider hold and release")
    values = measure.read_parameters(PARAMETERS)
    (release, period), = [[float(word) for word in row] for row in rows(lines, "release")]
    held = [[float(word) for word in row] for row in rows(lines, "held")]

    # At most one rising edge as the hold starts, then none until a period after the last load
    entry = [row for row in held if row[2] < release]
    first, second, *rest = [row for row in held if row[2] >= release]
    assert len(entry) <= 1 and all(row[2] < release - 90e-9 for row in entry)
    assert 31 - 5 < (first[2] - release) / period < 31 + 0.5
    assert first[2] - first[3] == pytest.approx(values["divider_delay"], abs=2e-15)
    assert int(second[1]) == 31
    assert [int(row[1]) for row in rest] == [31] * len(rest) and len(rest) >= 1


def test_coupling_table_is_linear_and_periodic(lines):
    print("coupling table lookup")
    found = {float(row[0]): float(row[1]) for row in rows(lines, "coupling")}
    expected = {0.0: 0.0, 0.25: 2e-13, 0.5625: 3.5e-13, 0.999: 0.008e-13, -0.25: 2e-13, 1.25: 2e-13}
    assert found.keys() == expected.keys()
    for phase, shift in expected.items():
        assert found[phase] == pytest.approx(shift, abs=1e-18)


def test_garbled_or_missing_coupling_table_fails(testbench, tmp_path):
    print("garbled coupling table")
    for path in (ROOT / "tests" / "cases" / "coupling_wave_garbled.txt", tmp_path / "none.txt"):
        result = subprocess.run([str(testbench), f"+params={PARAMETERS}", f"+couple_wave={path}"], capture_output=True,
                                text=True, timeout=60)
        assert result.returncode != 0
        assert "coupling" in result.stdout + result.stderr and "%Error" in result.stdout + result.stderr
