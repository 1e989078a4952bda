"""Loop measurement tests"""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from loop_measure import MeasurementError, mean_power, modulator_phase, phase_errors, residual_pct  # noqa: E402

PERIOD = 10e-9


def test_phase_error_is_divider_less_reference():
    ref = np.arange(8) * PERIOD + 2e-9
    div = ref + 1.2e-9 + np.linspace(0, 70e-12, 8)
    errors = phase_errors(ref, div, PERIOD)
    assert errors == pytest.approx(1.2e-9 + np.linspace(0, 70e-12, 8), abs=1e-15)
    assert phase_errors(div, ref, PERIOD) == pytest.approx(-errors, abs=1e-15)


def test_phase_error_leading_divider():
    ref = np.arange(5) * PERIOD + 5e-9
    div = ref - 0.8e-9
    assert phase_errors(ref, div, PERIOD) == pytest.approx(np.full(5, -0.8e-9), abs=1e-15)


def test_missing_divider_edge_fails():
    ref = np.arange(6) * PERIOD
    div = np.delete(ref + 1e-9, 3)
    with pytest.raises(MeasurementError, match="0 divider edges"):
        phase_errors(ref, div, PERIOD)


def test_extra_divider_edge_fails():
    ref = np.arange(6) * PERIOD
    div = np.sort(np.append(ref + 1e-9, 3 * PERIOD - 1e-9))
    with pytest.raises(MeasurementError, match="2 divider edges"):
        phase_errors(ref, div, PERIOD)


def test_garbled_edges_fail():
    with pytest.raises(MeasurementError):
        phase_errors([], [1e-9], PERIOD)
    with pytest.raises(MeasurementError):
        phase_errors([2e-9, 1e-9], [1e-9, 2e-9], PERIOD)
    with pytest.raises(MeasurementError):
        phase_errors([1e-9, np.nan], [1e-9, 2e-9], PERIOD)


def test_modulator_phase_known_sequence():
    oscillator_period = PERIOD / 24.5
    phase = modulator_phase([24, 25, 24, 25, 26, 23], 24.5, PERIOD)
    expected = oscillator_period * np.array([0, -0.5, 0, -0.5, 0, 1.5, 0])
    assert phase == pytest.approx(expected, abs=1e-16)


def test_modulator_phase_rejects_garbage():
    with pytest.raises(MeasurementError):
        modulator_phase([], 24.46, PERIOD)
    with pytest.raises(MeasurementError):
        modulator_phase([24, np.nan], 24.46, PERIOD)


def _stepped_errors(decay, step=300e-12, start=1.2e-9, cycles=15, step_index=3):
    errors = np.full(cycles, start)
    k = np.arange(cycles - step_index)
    errors[step_index:] = start - step * decay ** k
    return errors


def test_residual_of_known_decay():
    errors = _stepped_errors(0.97)
    assert residual_pct(errors, 3, 300e-12) == pytest.approx(100 * 0.97 ** 10, rel=1e-9)


def test_residual_catches_inverted_loop_and_half_step():
    growing = _stepped_errors(1.03)
    assert residual_pct(growing, 3, 300e-12) > 100
    assert residual_pct(_stepped_errors(0.97), 3, 600e-12) == pytest.approx(50 * 0.97 ** 10, rel=1e-9)


def test_residual_needs_enough_cycles():
    with pytest.raises(MeasurementError):
        residual_pct(_stepped_errors(0.9, cycles=12), 3, 300e-12)
    with pytest.raises(MeasurementError):
        residual_pct(_stepped_errors(0.9), 2, 300e-12)
    with pytest.raises(MeasurementError):
        residual_pct(_stepped_errors(0.9), 3, -300e-12)


def test_mean_power_of_square_current():
    time = np.linspace(0, 40e-9, 4001)
    current = np.where((time % 10e-9) < 2.5e-9, 40e-3, 0.0)
    assert mean_power(time, current, 1.8, 0, 40e-9) == pytest.approx(1.8 * 10e-3, rel=0.01)
    assert mean_power(time, np.full(time.size, 5e-3), 1.8, 10e-9, 20e-9) == pytest.approx(9e-3, rel=1e-9)


def test_mean_power_rejects_bad_input():
    with pytest.raises(MeasurementError):
        mean_power([0, 1e-9], [1e-3], 1.8, 0, 1e-9)
    with pytest.raises(MeasurementError):
        mean_power(np.linspace(0, 1e-9, 10), np.ones(10), 1.8, 2e-9, 3e-9)
