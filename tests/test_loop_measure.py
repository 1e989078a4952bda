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


def _modulated_run(start, growth, step=300e-12, step_index=3, cycles=14):
    """Phase errors of a locked loop at 24.46 whose step response grows or decays by `growth` a cycle."""
    from mash_reference import ratios

    sequence = np.array(ratios(24, 23, 50, start + cycles))[start:start + cycles - 1]
    modulator = modulator_phase(sequence, 24.46, PERIOD)
    response = np.zeros(cycles)
    response[step_index:] = -step * growth ** np.arange(cycles - step_index)
    return modulator, 1.2e-9 + modulator + response


def test_modulator_phase_hides_an_inverted_loop_unless_removed():
    # Find a run where the raw errors would read as a passing correction
    hidden = [
        start for start in range(100)
        if 0 <= residual_pct(_modulated_run(start, 1.03)[1], 3, 300e-12) <= 95
    ]
    assert hidden, "no start state hides the inverted loop; the case no longer exercises the measurement"
    for start in hidden:
        modulator, errors = _modulated_run(start, 1.03)
        assert residual_pct(errors - modulator, 3, 300e-12) == pytest.approx(100 * 1.03 ** 10, rel=1e-9)


def test_modulator_phase_removed_from_a_correcting_loop():
    for start in (0, 17, 60):
        modulator, errors = _modulated_run(start, 0.97)
        assert residual_pct(errors - modulator, 3, 300e-12) == pytest.approx(100 * 0.97 ** 10, rel=1e-9)


HIERARCHY = """* test netlist
.subckt inverter a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1
+ l=0.15
.ends
.subckt chain a y vdd vss
x1 a m vdd vss inverter
x2 m y vdd vss inverter
cwire m vss 1f
.ends
.subckt top in out vdd vss
xchain in mid vdd vss chain
xlast mid out vdd vss inverter
xcap out vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends
"""


def test_device_count_of_known_hierarchy():
    from loop_measure import device_count

    assert device_count(HIERARCHY, "inverter") == 2
    assert device_count(HIERARCHY, "chain") == 5
    assert device_count(HIERARCHY, "TOP") == 8


def test_device_count_rejects_unknown_parts():
    from loop_measure import device_count

    with pytest.raises(MeasurementError, match="not defined"):
        device_count(HIERARCHY, "missing")
    with pytest.raises(MeasurementError, match="names no known"):
        device_count(HIERARCHY.replace("xlast mid out vdd vss inverter", "xlast mid out vdd vss buffer"), "top")


def test_difference_of_runs_removes_modulator_and_drift():
    # A run that drifts 12 ps a cycle, with and without the step, differs by the step response alone
    for start in (0, 41):
        modulator, unstepped = _modulated_run(start, 0.97, step=0.0)
        _, stepped = _modulated_run(start, 0.97)
        drift = 12e-12 * np.arange(unstepped.size)
        response = (stepped + drift) - (unstepped + drift)
        assert residual_pct(response, 3, 300e-12) == pytest.approx(100 * 0.97 ** 10, rel=1e-9)
        assert residual_pct(stepped + drift - modulator, 3, 300e-12) != pytest.approx(100 * 0.97 ** 10, rel=0.05)


def test_enable_midway_before_the_first_reference_edge():
    from loop_measure import enable_moment

    print("pump enabled midway from the last divider edge to the first reference edge")
    assert enable_moment(3.4e-9, 11.9e-9, 1e-9) == pytest.approx(7.65e-9, abs=1e-15)
    with pytest.raises(MeasurementError, match="margin"):
        enable_moment(10.5e-9, 11.9e-9, 1e-9)
    with pytest.raises(MeasurementError):
        enable_moment(float("nan"), 11.9e-9, 1e-9)


def test_pump_charge_of_known_pulses():
    from loop_measure import pump_charge

    print("net charge under the pump law, up and down pulses")
    charges = pump_charge([1e-9, 0.0, -0.5e-9], 250e-6, 260e-6, 0.5e-9, 30e-6, PERIOD)
    expected = [250e-6 * 1.5e-9 - 260e-6 * 0.5e-9 - 300e-15, 250e-6 * 0.5e-9 - 260e-6 * 0.5e-9 - 300e-15,
                250e-6 * 0.5e-9 - 260e-6 * 1.0e-9 - 300e-15]
    assert charges == pytest.approx(expected, rel=1e-12)


def test_balance_error_of_equal_currents():
    from loop_measure import balance_error, pump_charge

    print("balance with equal currents is the offset's share of a period, whatever the modulator's mean")
    phases = np.array([0.0, 0.4, -0.3, 0.8]) * 1e-9
    error = balance_error(phases, 250e-6, 250e-6, 0.5e-9, 30e-6, PERIOD)
    assert error + np.mean(phases) == pytest.approx(1.2e-9, abs=1e-15)
    assert np.sum(pump_charge(error + phases, 250e-6, 250e-6, 0.5e-9, 30e-6, PERIOD)) == pytest.approx(0, abs=1e-20)


def test_balance_error_follows_unequal_currents_both_orders():
    from loop_measure import balance_error

    print("a weaker up current needs a longer pulse, a stronger one a shorter pulse")
    phases = np.zeros(3)
    weak = balance_error(phases, 200e-6, 300e-6, 0.5e-9, 30e-6, PERIOD)
    strong = balance_error(phases, 300e-6, 200e-6, 0.5e-9, 30e-6, PERIOD)
    assert weak == pytest.approx((300e-15 + 100e-6 * 0.5e-9) / 200e-6, rel=1e-9)
    assert strong == pytest.approx((300e-15 - 100e-6 * 0.5e-9) / 300e-6, rel=1e-9)


def test_balance_error_refuses_bad_input():
    from loop_measure import balance_error

    with pytest.raises(MeasurementError):
        balance_error([], 250e-6, 250e-6, 0.5e-9, 30e-6, PERIOD)
    with pytest.raises(MeasurementError):
        balance_error([0.0, float("nan")], 250e-6, 250e-6, 0.5e-9, 30e-6, PERIOD)
    with pytest.raises(MeasurementError):
        balance_error([0.0], -250e-6, 250e-6, 0.5e-9, 30e-6, PERIOD)
