"""Tuning monitor measurement tests"""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import model_fit  # noqa: E402
import monitor  # noqa: E402
import monitor_measure as mm  # noqa: E402
import spice  # noqa: E402

CASES = ROOT / "tests" / "cases"
VDD = 1.8
HALF = VDD / 2


def comparator(time, vtune, threshold, delay, below=True):
    """Output high while vtune is below (or above) the threshold, `delay` after vtune crosses it."""
    state = vtune < threshold if below else vtune > threshold
    late = np.interp(time - delay, time, state.astype(float), left=float(state[0]))
    return VDD * (late > 0.5)


def test_threshold_on_a_slow_ramp():
    print("ramp from 0.40 to 0.50 V over 50 us, output falls where vtune passes 0.45 V")
    time = np.linspace(0, 50e-6, 50001)
    vtune = 0.40 + 0.10 * time / 50e-6
    output = comparator(time, vtune, 0.45, 0.0)
    value, extra = mm.threshold(time, vtune, output, HALF, 0, 50e-6, -1)
    assert value == pytest.approx(0.45, abs=1e-4)
    assert extra == 0


def test_threshold_carries_the_ramp_times_the_delay():
    print("a 1 us delay on a 2 mV/us ramp reads 2 mV late")
    time = np.linspace(0, 50e-6, 50001)
    vtune = 0.40 + 2e3 * time
    output = comparator(time, vtune, 0.45, 1e-6)
    value, _ = mm.threshold(time, vtune, output, HALF, 0, 50e-6, -1)
    assert value == pytest.approx(0.452, abs=1e-4)


def test_threshold_wrong_direction_fails():
    print("an output that rises where it should fall is refused")
    time = np.linspace(0, 50e-6, 5001)
    vtune = 0.40 + 0.10 * time / 50e-6
    output = comparator(time, vtune, 0.45, 0.0)
    with pytest.raises(mm.MeasureError, match="wrong way"):
        mm.threshold(time, vtune, output, HALF, 0, 50e-6, 1)


def test_chatter_counts_extra_edges():
    print("an output that toggles three times in the ramp counts two extra edges")
    time = np.linspace(0, 10e-6, 10001)
    vtune = np.linspace(0.40, 0.50, time.size)
    output = np.where((time > 4e-6) & ((time < 5e-6) | (time > 6e-6)), VDD, 0.0)
    value, extra = mm.threshold(time, vtune, output, HALF, 0, 10e-6, 1)
    assert value == pytest.approx(0.44, abs=1e-4)
    assert extra == 2


def test_delay_from_the_edge_crossing():
    print("step of vtune across 0.45 V at 1 us, output 40 ns after the crossing")
    time = np.linspace(0, 2e-6, 200001)
    vtune = np.interp(time, [0, 1e-6, 1.01e-6, 2e-6], [0.40, 0.40, 0.50, 0.50])
    crossing = 1.005e-6
    output = np.where(time > crossing + 40e-9, 0.0, VDD)
    assert mm.delay(time, vtune, output, 0.45, HALF, 0.5e-6, 2e-6, -1) * 1e9 == pytest.approx(40, abs=0.1)


def test_delay_without_an_output_edge_fails():
    print("an output that never moves gives no delay")
    time = np.linspace(0, 2e-6, 2001)
    vtune = np.interp(time, [0, 1e-6, 1.01e-6, 2e-6], [0.40, 0.40, 0.50, 0.50])
    with pytest.raises(mm.MeasureError, match="no edge"):
        mm.delay(time, vtune, np.full_like(time, VDD), 0.45, HALF, 0, 2e-6, -1)


def test_delay_without_a_step_fails():
    print("vtune that never crosses the edge gives no delay")
    time = np.linspace(0, 2e-6, 2001)
    with pytest.raises(mm.MeasureError, match="does not cross"):
        mm.delay(time, np.full_like(time, 0.40), np.zeros_like(time), 0.45, HALF, 0, 2e-6, 1)


@pytest.mark.parametrize("order", [("rising", "falling"), ("falling", "rising")])
def test_worst_share_error_both_orders(order):
    print(f"thresholds 0.46 and 0.43 V at 1.8 V against a quarter, given as {order}")
    values = {"rising": 0.46, "falling": 0.43}
    name, error = mm.worst_share_error({key: values[key] for key in order}, 0.25, VDD)
    assert name == "falling"
    assert error == pytest.approx(0.25 - 0.43 / VDD)


def test_worst_share_error_empty_fails():
    with pytest.raises(mm.MeasureError):
        mm.worst_share_error({}, 0.25, VDD)


def test_level_and_mean():
    print("output low then high: its lowest and highest values and a time-weighted mean")
    time = np.array([0.0, 1e-6, 1.000001e-6, 2e-6])
    values = np.array([0.0, 0.0, VDD, VDD])
    assert mm.level(time, values, 0, 2e-6) == (0.0, VDD)
    assert mm.mean(time, values, 0, 2e-6) == pytest.approx(VDD / 2, rel=1e-3)


@pytest.mark.parametrize("time, values, match", [
    ([0.0, 1e-6, 1e-6], [0.0, 1.0, 1.0], "does not increase"),
    ([0.0, 1e-6, 2e-6], [0.0, np.nan, 1.0], "not all finite"),
    ([0.0, 1e-6], [0.0, 1.0, 2.0], "differ in shape"),
])
def test_garbled_traces_fail(time, values, match):
    with pytest.raises(mm.MeasureError, match=match):
        mm.level(np.array(time), np.array(values), 0, 1e-6)


def test_span_outside_the_record_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(mm.MeasureError, match="does not lie inside"):
        mm.level(time, np.zeros_like(time), 0.5e-6, 2e-6)


def test_garbled_data_file_fails():
    print("a data file with a short row and a word in it is refused")
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(CASES / "monitor_garbled.dat", ["vtune", "tune_low", "tune_high", "current"])


def test_schedule_crosses_each_edge_both_ways():
    print("the schedule's ramps and steps straddle their edges in the stated direction")
    plan, disable = monitor.schedule(VDD)
    times = np.array([point[0] for point in plan.points])
    values = np.array([point[1] for point in plan.points])
    assert np.all(np.diff(times) > 0)
    for name, edge, direction in (("low_rising", 0.25, 1), ("low_falling", 0.25, -1), ("high_rising", 0.75, 1),
                                  ("high_falling", 0.75, -1), ("low_clear", 0.25, 1), ("low_set", 0.25, -1),
                                  ("high_set", 0.75, 1), ("high_clear", 0.75, -1)):
        start, stop = plan.spans[name]
        before, after = np.interp([start, stop], times, values)
        assert direction * (before - edge * VDD) < 0 < direction * (after - edge * VDD), name
    assert plan.spans["off_above"][0] > disable
    assert np.interp(plan.spans["below"][0], times, values) < 0.25 * VDD
    assert np.interp(plan.spans["above"][0], times, values) > 0.75 * VDD


def test_fit_without_a_monitor_cell_fails(tmp_path):
    print("a netlist with no vtune_monitor cell fails the fit before any run")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt bias vdd vss en ib_vco ib_cp ib_amp ib_win\n.ends\n"
                       ".subckt lock_window vdd vss upb dnb ib in_window\n.ends\n")
    env = {"netlist": netlist, "header": tmp_path / "header.spice", "vdd": VDD, "corner": "tt"}
    with pytest.raises(model_fit.FitError, match="no subckt vtune_monitor"):
        model_fit.fit_monitor(env, tmp_path)


def test_fit_takes_centres_and_the_slowest_delay(tmp_path):
    print("the fit gives each edge's centre and the delay in seconds")
    figures = {"low_centre_v": 0.449, "high_centre_v": 1.348, "delay_ns": 44.2}
    values = model_fit.fit_monitor({"vdd": VDD}, tmp_path, measure=lambda env, folder: figures)
    assert values == {"monitor_low_v": 0.449, "monitor_high_v": 1.348, "monitor_delay": pytest.approx(44.2e-9)}


def test_fit_with_swapped_thresholds_fails(tmp_path):
    figures = {"low_centre_v": 1.348, "high_centre_v": 0.449, "delay_ns": 44.2}
    with pytest.raises(model_fit.FitError, match="out of order"):
        model_fit.fit_monitor({"vdd": VDD}, tmp_path, measure=lambda env, folder: figures)
