"""Divider count measurement"""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from count import CountError, count_cycles, count_waves, edge_times  # noqa: E402

PERIOD = 1 / 2.4e9
CASES = ROOT / "tests" / "cases"


def train(ratios, delay=0.37, start=5, extra=3):
    """Clock edges and divider edges a fixed delay after the clock edge that ends each count."""
    marks = start + np.concatenate([[0], np.cumsum(ratios)])
    clock = np.arange(marks[-1] + extra) * PERIOD
    divider = (marks + delay) * PERIOD
    return clock, divider


def square(edges_high, edges_low, time):
    """Sampled waveform that rises at edges_high and falls at edges_low, with 20 ps ramps."""
    wave = np.zeros_like(time)
    for rise, fall in zip(edges_high, edges_low):
        up = np.clip((time - rise) / 20e-12 + 0.5, 0, 1)
        down = np.clip((fall - time) / 20e-12 + 0.5, 0, 1)
        wave = np.maximum(wave, np.minimum(up, down))
    return 1.8 * wave


def read_case(name):
    return np.loadtxt(CASES / name, delimiter=",", comments="#")


# Known counts

def test_counts_known_ratios():
    ratios = [20, 28, 23, 31, 16, 24, 17, 30]
    clock, divider = train(ratios)
    result = count_cycles(clock, divider, ratios)
    print("counts", list(result.counts))
    assert list(result.counts) == ratios
    assert result.errors == 0


def test_counts_from_waveform_case():
    data = read_case("count_train.csv")
    result = count_waves(data[:, 0], data[:, 1], data[:, 2], 0.9, [16, 31, 20, 23])
    print("counts", list(result.counts))
    assert list(result.counts) == [16, 31, 20, 23]
    assert result.errors == 0


def test_edge_interpolation():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    wave = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert edge_times(time, wave, 0.25) == pytest.approx([0.25])
    assert edge_times(time, wave, 0.25, rising=False) == pytest.approx([2.75])


# Errors that must be caught

@pytest.mark.parametrize("index, change", [(2, 1), (5, -1)])
def test_off_by_one_period_caught(index, change):
    ratios = [20, 28, 23, 31, 16, 24, 17, 30]
    actual = list(ratios)
    actual[index] += change
    clock, divider = train(actual)
    result = count_cycles(clock, divider, ratios)
    print("counts", list(result.counts), "errors", result.errors)
    assert result.errors == 1
    assert result.counts[index] == ratios[index] + change


def test_falling_edges_caught():
    # High time of 4 or 5 clocks, as the divider's pulse follows the prescaler's modulus
    ratios = [20, 28, 23, 31, 16, 24]
    clock, divider = train(ratios, extra=8)
    high = np.array([4, 5, 4, 4, 5, 5, 4]) * PERIOD
    time = np.arange(0, clock[-1], PERIOD / 40)
    wave = square(divider, divider + high, time)
    rising = edge_times(time, wave, 0.9, rising=True)
    falling = edge_times(time, wave, 0.9, rising=False)
    assert rising == pytest.approx(divider, abs=1e-13)
    good = count_cycles(clock, rising, ratios)
    wrong = count_cycles(clock, falling, ratios)
    print("rising errors", good.errors, "falling errors", wrong.errors)
    assert good.errors == 0
    assert wrong.errors >= 3


def test_both_clock_edges_caught():
    ratios = [20, 28, 23]
    clock, divider = train(ratios)
    doubled = np.sort(np.concatenate([clock, clock + PERIOD / 2]))
    result = count_cycles(doubled, divider, ratios)
    assert list(result.counts) == [2 * ratio for ratio in ratios]
    assert result.errors == 3


# Missing or garbled input

def test_empty_input_raises():
    with pytest.raises(CountError):
        count_cycles([], [1e-9, 2e-9], [16])
    with pytest.raises(CountError):
        count_cycles(np.arange(100) * PERIOD, [], [])


def test_nan_and_unsorted_raise():
    clock, divider = train([16, 17])
    broken = clock.copy()
    broken[10] = np.nan
    with pytest.raises(CountError):
        count_cycles(broken, divider, [16, 17])
    with pytest.raises(CountError):
        count_cycles(clock, divider[::-1], [16, 17])


def test_missing_clock_edges_raise():
    clock, divider = train([16, 17, 18])
    with pytest.raises(CountError, match="gap"):
        count_cycles(np.delete(clock, 20), divider, [16, 17, 18])
    with pytest.raises(CountError, match="span"):
        count_cycles(clock[:30], divider, [16, 17, 18])


def test_irregular_clock_outside_periods_ignored():
    ratios = [16, 17, 18]
    clock, divider = train(ratios, start=8)
    startup = np.concatenate([clock[:3] * 0.3, clock[4:]])
    result = count_cycles(startup, divider, ratios)
    assert list(result.counts) == ratios


def test_wrong_expected_length_raises():
    clock, divider = train([16, 17, 18])
    with pytest.raises(CountError):
        count_cycles(clock, divider, [16, 17])
    with pytest.raises(CountError):
        count_cycles(clock, divider, [16, 0, 18])


def test_flat_waveform_raises():
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(CountError, match="threshold"):
        edge_times(time, np.zeros_like(time), 0.9)


def test_garbled_case_raises():
    with pytest.raises(ValueError):
        data = read_case("count_garbled.csv")
        count_waves(data[:, 0], data[:, 1], data[:, 2], 0.9, [16, 31, 20, 23])
