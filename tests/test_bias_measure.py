"""Bias start-up measurement tests"""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import bias_measure
import spice

CASES = ROOT / "tests" / "cases"
NOMINAL = 20e-6


def step(time, tau, delay=0.0):
    rising = np.clip(time - delay, 0, None)
    return NOMINAL * (1 - np.exp(-rising / tau))


def test_step_settles_at_tau_ln10():
    print("first-order step, tau 100 ns, starting 2 us into the record")
    time = np.linspace(0, 8e-6, 8001)
    current = step(time, 100e-9, delay=2e-6)
    final = bias_measure.final_value(time, current, 1e-6)
    assert final == pytest.approx(NOMINAL, rel=1e-6)
    seconds = bias_measure.settle_time(time, current, 2e-6, final)
    assert seconds == pytest.approx(100e-9 * math.log(10), rel=0.01)


def test_band_is_ten_percent():
    print("ramp from 0 to 1 over 1 us enters a 10 % band at 0.9 us")
    time = np.linspace(0, 3e-6, 3001)
    current = np.clip(time / 1e-6, 0, 1) * NOMINAL
    final = bias_measure.final_value(time, current, 1e-6)
    assert bias_measure.settle_time(time, current, 0.0, final) == pytest.approx(0.9e-6, rel=1e-3)
    assert bias_measure.settle_time(time, current, 0.0, final, band=0.2) == pytest.approx(0.8e-6, rel=1e-3)


def test_settling_counts_a_later_excursion():
    print("settles, leaves the band from 3.0 to 3.2 us, then returns")
    time = np.linspace(0, 6e-6, 6001)
    current = step(time, 100e-9)
    current[(time >= 3.0e-6) & (time < 3.2e-6)] = 0.5 * NOMINAL
    final = bias_measure.final_value(time, current, 1e-6)
    seconds = bias_measure.settle_time(time, current, 0.0, final)
    assert seconds == pytest.approx(3.2e-6, abs=2e-9)


def test_falling_response_settles_from_above():
    print("overshoot to twice the final value, decaying with tau 200 ns")
    time = np.linspace(0, 4e-6, 4001)
    current = NOMINAL * (1 + np.exp(-time / 200e-9))
    final = bias_measure.final_value(time, current, 1e-6)
    seconds = bias_measure.settle_time(time, current, 0.0, final)
    assert seconds == pytest.approx(200e-9 * math.log(10), rel=0.01)


@pytest.mark.parametrize("order", [("fast", "slow"), ("slow", "fast")])
def test_slowest_output_is_picked_in_either_order(order):
    print(f"outputs in order {order}, tau 100 ns and 300 ns")
    time = np.linspace(0, 6e-6, 6001)
    taus = {"fast": 100e-9, "slow": 300e-9}
    currents = {name: step(time, taus[name]) for name in order}
    slowest, seconds, times, finals = bias_measure.start_time(time, currents, 0.0, 1e-6, 10e-6)
    assert slowest == "slow"
    assert seconds == pytest.approx(300e-9 * math.log(10), rel=0.01)
    assert times["fast"] == pytest.approx(100e-9 * math.log(10), rel=0.01)
    assert set(finals) == {"fast", "slow"}


@pytest.mark.parametrize("order", [("dead", "live"), ("live", "dead")])
def test_output_that_never_starts_is_unsettled(order):
    print(f"one output stays at leakage level, order {order}")
    time = np.linspace(0, 4e-6, 4001)
    shapes = {"live": step(time, 100e-9), "dead": np.full_like(time, 1e-12)}
    currents = {name: shapes[name] for name in order}
    slowest, seconds, times, _ = bias_measure.start_time(time, currents, 0.0, 1e-6, 10e-6)
    assert slowest == "dead"
    assert seconds is None
    assert times["live"] == pytest.approx(100e-9 * math.log(10), rel=0.01)


def test_waveform_outside_the_band_at_the_end_is_unsettled():
    print("ringing that has not died out by the end")
    time = np.linspace(0, 4e-6, 4001)
    current = NOMINAL * (1 + 0.3 * np.sin(2 * np.pi * time / 0.4e-6))
    assert bias_measure.settle_time(time, current, 0.0, NOMINAL, hold=1e-6) is None


def test_settling_inside_the_tail_is_unsettled():
    print("step that enters the band 0.3 us before the end, holding 1 us asked")
    time = np.linspace(0, 4e-6, 4001)
    current = np.where(time < 3.7e-6, 0.0, NOMINAL)
    assert bias_measure.settle_time(time, current, 0.0, NOMINAL) == pytest.approx(3.7e-6, abs=2e-9)
    assert bias_measure.settle_time(time, current, 0.0, NOMINAL, hold=1e-6) is None


def test_case_file_gives_the_known_slowest_output():
    print("synthetic wrdata case, taus 50, 200 and 100 ns")
    data = spice.read_wrdata(CASES / "bias_step.txt", ("ib_vco", "ib_cp", "ib_amp", "supply"))
    currents = {name: data[name] for name in ("ib_vco", "ib_cp", "ib_amp")}
    slowest, seconds, _, finals = bias_measure.start_time(data["time"], currents, 0.0, 1e-6, 10e-6)
    assert slowest == "ib_cp"
    assert seconds == pytest.approx(200e-9 * math.log(10), rel=0.02)
    assert finals["ib_vco"] == pytest.approx(NOMINAL, rel=1e-4)


def test_missing_case_file_raises():
    print("missing data file")
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(CASES / "bias_absent.txt", ("ib_vco", "ib_cp", "ib_amp", "supply"))


def test_garbled_case_file_raises():
    print("garbled data file")
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(CASES / "bias_garbled.txt", ("ib_vco", "ib_cp", "ib_amp", "supply"))


@pytest.mark.parametrize("time, values", [
    (np.array([]), np.array([])),
    (np.array([0.0]), np.array([1.0])),
    (np.linspace(0, 1e-6, 10), np.ones(9)),
    (np.linspace(0, 1e-6, 10), np.where(np.arange(10) == 4, np.nan, 1.0)),
    (np.linspace(1e-6, 0, 10), np.ones(10)),
])
def test_bad_samples_raise(time, values):
    print(f"bad record of {time.size} samples")
    with pytest.raises(bias_measure.MeasureError):
        bias_measure.settle_time(time, values, 0.0, 1.0)


def test_bad_arguments_raise():
    print("start outside the record, tail too long, zero final, no outputs")
    time = np.linspace(0, 1e-6, 101)
    current = step(time, 100e-9)
    with pytest.raises(bias_measure.MeasureError):
        bias_measure.settle_time(time, current, 2e-6, NOMINAL)
    with pytest.raises(bias_measure.MeasureError):
        bias_measure.final_value(time, current, 2e-6)
    with pytest.raises(bias_measure.MeasureError):
        bias_measure.settle_time(time, current, 0.0, 0.0)
    with pytest.raises(bias_measure.MeasureError):
        bias_measure.start_time(time, {}, 0.0, 0.5e-6, 10e-6)


def test_mean_between_a_known_step():
    print("current of 300 uA until 3 us, then -300 uA, each averaged over 0.5 us")
    time = np.linspace(0, 6e-6, 6001)
    current = np.where(time < 3e-6, 300e-6, -300e-6)
    assert bias_measure.mean_between(time, current, 2.5e-6, 3e-6) == pytest.approx(300e-6, rel=5e-3)
    assert bias_measure.mean_between(time, current, 5.5e-6, 6e-6) == pytest.approx(-300e-6, rel=1e-9)
    assert bias_measure.mean_between(time, current, 2.5e-6, 3.5e-6) == pytest.approx(0.0, abs=1e-6)


def test_mean_between_weights_by_time():
    print("uneven time steps: 0 over the first microsecond, 1 over the second")
    time = np.concatenate([np.linspace(0, 1e-6, 3), np.linspace(1.001e-6, 2e-6, 500)])
    values = np.where(time <= 1e-6, 0.0, 1.0)
    assert bias_measure.mean_between(time, values, 0.0, 2e-6) == pytest.approx(0.5, abs=0.01)


def test_mean_between_refuses_a_span_outside_the_record():
    print("span past the end of the record, and a reversed span")
    time = np.linspace(0, 1e-6, 101)
    values = np.ones(101)
    with pytest.raises(bias_measure.MeasureError):
        bias_measure.mean_between(time, values, 0.5e-6, 2e-6)
    with pytest.raises(bias_measure.MeasureError):
        bias_measure.mean_between(time, values, 0.8e-6, 0.2e-6)
    with pytest.raises(bias_measure.MeasureError):
        bias_measure.mean_between(time, np.ones(100), 0.0, 1e-6)
