"""Oscillator measurements"""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from vco_measure import (  # noqa: E402
    MeasureError,
    counter_value,
    coverage,
    edges_in_window,
    frequency,
    nearest_band,
    overlaps,
    peak_swing,
    quality_factor,
    slope,
)
from vco_measure import gain_ratio  # noqa: E402
from spice import SimulationError, read_wrdata  # noqa: E402

CASES = ROOT / "tests" / "cases"
STEP = 7e-12


def sine(hertz, stop=8e-9, amplitude=0.6, phase=0.3):
    time = np.arange(0, stop, STEP)
    return time, amplitude * np.sin(2 * np.pi * hertz * time + phase)


# Frequency of a sampled sine


def test_sine_frequency():
    print("2.4 GHz sine at 50 steps a cycle")
    time, wave = sine(2.4e9)
    assert frequency(time, wave, 4e-9) == pytest.approx(2.4e9, rel=2e-4)


def test_sine_frequency_ignores_start():
    print("wave that doubles its frequency at 4 ns, measured after 4 ns")
    time, slow = sine(1.2e9)
    _, fast = sine(2.4e9)
    wave = np.where(time < 4e-9, slow, fast)
    assert frequency(time, wave, 4.2e-9) == pytest.approx(2.4e9, rel=5e-4)


def test_inverted_wave_same_frequency():
    print("swapped tank nodes give the same frequency")
    time, wave = sine(2.2e9)
    assert frequency(time, -wave, 4e-9) == pytest.approx(2.2e9, rel=2e-4)


def test_dead_oscillator_raises():
    print("10 mV residue is no oscillation")
    time, wave = sine(2.4e9, amplitude=0.01)
    with pytest.raises(MeasureError, match="no oscillation"):
        frequency(time, wave, 4e-9)


def test_too_few_cycles_raises():
    print("two cycles in the window are too few")
    time, wave = sine(0.5e9)
    with pytest.raises(MeasureError, match="crossings"):
        frequency(time, wave, 4e-9)


def test_peak_swing():
    print("peak of a 0.6 V sine")
    time, wave = sine(2.4e9)
    assert peak_swing(time, wave, 4e-9) == pytest.approx(0.6, rel=2e-3)


# Band overlap and range


def test_overlap_known_pairs():
    print("three bands of 30, 20 and 40 MHz with known overlaps")
    table = np.array([[2.400e9, 2.415e9, 2.430e9], [2.420e9, 2.430e9, 2.440e9], [2.436e9, 2.456e9, 2.476e9]])
    # pair 0: common 2.420 to 2.430 = 10 MHz of the narrower 20 MHz; pair 1: 4 MHz of 20 MHz
    assert overlaps(table) == pytest.approx([50.0, 20.0])
    assert overlaps(table).min() == pytest.approx(20.0)


def test_overlap_worst_pair_in_either_order():
    print("the narrow overlap found first or last")
    table = np.array([[2.400e9, 2.430e9], [2.425e9, 2.445e9], [2.435e9, 2.475e9]])
    forward = overlaps(table)
    backward = overlaps(table[::-1])
    assert forward == pytest.approx([25.0, 50.0])
    assert backward == pytest.approx([50.0, 25.0])
    assert forward.min() == backward.min() == pytest.approx(25.0)


def test_overlap_swapped_band_order():
    print("frequency falling with code gives the same overlaps reversed")
    table = np.array([[2.50e9, 2.53e9], [2.48e9, 2.51e9], [2.46e9, 2.49e9]])
    assert overlaps(table) == pytest.approx([100 / 3, 100 / 3])
    assert overlaps(table[::-1]) == pytest.approx([100 / 3, 100 / 3])


def test_overlap_tuning_direction_does_not_matter():
    print("falling tuning within each band")
    table = np.array([[2.43e9, 2.40e9], [2.44e9, 2.42e9]])
    assert overlaps(table) == pytest.approx([50.0])


def test_gap_is_negative():
    print("a 5 MHz gap between 10 MHz bands")
    table = np.array([[2.40e9, 2.41e9], [2.415e9, 2.425e9]])
    assert overlaps(table) == pytest.approx([-50.0])


def test_coverage():
    print("lowest and highest frequency of any band")
    table = np.array([[2.50e9, 2.53e9, 2.54e9], [2.16e9, 2.17e9, 2.18e9]])
    assert coverage(table) == pytest.approx((2.16e9, 2.54e9))


def test_band_that_does_not_tune_raises():
    print("a band stuck at one frequency")
    table = np.array([[2.40e9, 2.40e9], [2.42e9, 2.44e9]])
    with pytest.raises(MeasureError, match="does not tune"):
        overlaps(table)


def test_bad_table_raises():
    print("one band, NaN and a zero are rejected")
    with pytest.raises(MeasureError):
        overlaps(np.array([[2.4e9, 2.5e9]]))
    with pytest.raises(MeasureError):
        overlaps(np.array([[2.4e9, np.nan], [2.4e9, 2.5e9]]))
    with pytest.raises(MeasureError):
        coverage(np.array([[0.0, 2.5e9], [2.4e9, 2.5e9]]))


# Coil quality factor


def test_quality_factor():
    print("Q of 3.3 + 37.7j ohm")
    assert quality_factor(complex(3.3, 37.7)) == pytest.approx(37.7 / 3.3)


def test_quality_factor_rejects_bad_impedance():
    print("no resistance, capacitive and NaN impedances")
    for impedance in (complex(0, 37.7), complex(3.3, -37.7), complex(np.nan, 37.7)):
        with pytest.raises(MeasureError):
            quality_factor(impedance)


# Loaded gain


def test_slope_known_gain():
    print("40 MHz/V between 0.85 and 0.95 V")
    assert slope(0.85, 2.440e9, 0.95, 2.444e9) == pytest.approx(40e6)


def test_slope_keeps_its_sign():
    print("falling frequency gives a negative gain")
    assert slope(0.85, 2.444e9, 0.95, 2.440e9) == pytest.approx(-40e6)


def test_slope_rejects_swapped_or_bad_points():
    print("points out of order, equal or NaN")
    with pytest.raises(MeasureError, match="order"):
        slope(0.95, 2.444e9, 0.85, 2.440e9)
    with pytest.raises(MeasureError, match="order"):
        slope(0.9, 2.44e9, 0.9, 2.45e9)
    with pytest.raises(MeasureError, match="finite"):
        slope(0.85, np.nan, 0.95, 2.44e9)


def test_gain_ratio_from_a_curved_tuning_law():
    print("f = 2.44 GHz + 40 MHz/V (v - 0.9) + 20 MHz/V^2 (v - 0.9)^2, slopes 50 mV either side of five points")
    def tuning(volts):
        return 2.44e9 + 40e6 * (volts - 0.9) + 20e6 * (volts - 0.9) ** 2
    centres = [0.54, 0.72, 0.9, 1.08, 1.26]
    gains = [slope(v - 0.05, tuning(v - 0.05), v + 0.05, tuning(v + 0.05)) for v in centres]
    assert gains[0] == pytest.approx(25.6e6) and gains[-1] == pytest.approx(54.4e6)
    ratio, largest, least = gain_ratio(gains)
    assert ratio == pytest.approx(54.4 / 25.6)
    assert (largest, least) == (4, 0)


def test_gain_ratio_worst_in_either_order():
    print("largest and least picked from unequal gains, rising and falling")
    gains = [31e6, 44e6, 22e6, 40e6, 35e6]
    assert gain_ratio(gains) == (pytest.approx(2.0), 1, 2)
    assert gain_ratio(gains[::-1]) == (pytest.approx(2.0), 3, 2)


def test_gain_ratio_falling_curve():
    print("a tuning curve that falls with vtune gives the same ratio")
    assert gain_ratio([-20e6, -30e6, -35e6])[0] == pytest.approx(1.75)


def test_gain_ratio_rejects_bad_rows():
    print("one gain, a gap, a sign change, a zero and text fail")
    for gains in ([40e6], [], [40e6, np.nan, 30e6], [40e6, -5e6, 30e6], [40e6, 0.0], [[40e6, 30e6]]):
        with pytest.raises(MeasureError):
            gain_ratio(gains)
    with pytest.raises(ValueError):
        gain_ratio(["40", "thirty"])


def test_nearest_band_either_order():
    print("band nearest 2.446 GHz with frequency falling or rising with code")
    column = np.array([2.60e9, 2.52e9, 2.455e9, 2.44e9, 2.39e9])
    assert nearest_band(column, 2.446e9) == 3
    assert nearest_band(column[::-1], 2.446e9) == 1


def test_nearest_band_rejects_bad_column():
    print("empty, NaN and two-dimensional columns")
    for column in (np.array([]), np.array([2.4e9, np.nan]), np.ones((2, 2)) * 2.4e9):
        with pytest.raises(MeasureError):
            nearest_band(column, 2.446e9)


# Frequency counter read-out


def test_counter_value_known_word():
    print("0b1010_0000_0101 from twelve levels, most significant first")
    levels = [1.8 * int(bit) for bit in "101000000101"]
    assert counter_value(levels, 1.8) == 0b101000000101


def test_counter_value_order_matters():
    print("the same levels reversed read a different word")
    levels = [1.8 * int(bit) for bit in "100000000000"]
    assert counter_value(levels, 1.8) == 2048
    assert counter_value(levels[::-1], 1.8) == 1


def test_counter_value_thresholds():
    print("0.4 V reads 0 and 1.4 V reads 1 at 1.8 V")
    levels = [0.4] * 11 + [1.4]
    assert counter_value(levels, 1.8) == 1


def test_counter_value_rejects_undecided_or_missing():
    print("an output at mid-rail, eleven outputs and a NaN")
    levels = [0.0] * 12
    levels[2] = 0.9
    with pytest.raises(MeasureError, match="count9"):
        counter_value(levels, 1.8)
    with pytest.raises(MeasureError, match="12 output"):
        counter_value([0.0] * 11, 1.8)
    with pytest.raises(MeasureError, match="finite"):
        counter_value([np.nan] + [0.0] * 11, 1.8)


def test_edges_in_window():
    print("edges every 1.5 ns, window from 3.1 to 8.9 ns holds 4.5, 6.0 and 7.5 ns")
    edges = np.arange(1, 20) * 1.5e-9
    assert edges_in_window(edges, 3.1e-9, 8.9e-9) == 3
    print("an edge at the start counts, one at the stop does not")
    assert edges_in_window(edges, edges[1], edges[5]) == 4


def test_edges_in_window_rejects_bad_input():
    print("empty window, a clock that stops early and NaN")
    edges = np.arange(1, 20) * 1.5e-9
    with pytest.raises(MeasureError, match="empty"):
        edges_in_window(edges, 9e-9, 3e-9)
    with pytest.raises(MeasureError, match="span"):
        edges_in_window(edges, 3e-9, 40e-9)
    with pytest.raises(MeasureError, match="finite"):
        edges_in_window(np.array([1e-9, np.nan, 3e-9]), 1.5e-9, 2.5e-9)


# Trace files


def test_read_wrdata():
    print("two vectors from a wrdata file")
    trace = read_wrdata(CASES / "vco_trace.txt", ("tank_p", "tank_n"))
    assert trace["time"].size == 4
    assert trace["tank_p"][1] == pytest.approx(0.95)
    assert trace["tank_n"][1] == pytest.approx(0.75)


def test_missing_trace_raises():
    print("missing file")
    with pytest.raises(SimulationError, match="no data file"):
        read_wrdata(CASES / "vco_absent.txt", ("tank_p", "tank_n"))


def test_garbled_trace_raises():
    print("garbled file")
    with pytest.raises(SimulationError, match="unreadable"):
        read_wrdata(CASES / "vco_garbled.txt", ("tank_p", "tank_n"))


def test_wrong_columns_raise():
    print("three vectors asked of a two-vector file")
    with pytest.raises(SimulationError, match="columns"):
        read_wrdata(CASES / "vco_trace.txt", ("tank_p", "tank_n", "supply"))
