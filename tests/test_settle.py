"""Settling bench tests"""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import settle  # noqa: E402
from settle import MeasureError  # noqa: E402

TARGET = 2.446e9


def test_modulator_period_at_24_46():
    print("the 23/50 sequence repeats every 100 cycles and holds 2446 oscillator cycles")
    ratios = settle.modulator_period(0)
    assert len(ratios) == 100
    assert sum(ratios) == 2446
    assert min(ratios) >= 20 and max(ratios) <= 28


def test_cosim_seed_read_from_build_script(tmp_path):
    print("the seed comes from the build line of the 24.46 library")
    script = tmp_path / "build.sh"
    script.write_text("if true; then\n  build_one n24p46 24 23 50 17\n  build_one n24 24 0 50 0\nfi\n")
    assert settle.cosim_seed(script) == 17
    script.write_text("build_one n24 24 0 50 0\n")
    with pytest.raises(settle.SimulationError, match="24.46"):
        settle.cosim_seed(script)


def test_ratio_states():
    print("one state a ratio, five bits most significant first, wrapping at the end of the period")
    lines = settle.ratio_states([24, 25, 17]).splitlines()
    assert lines == ["0 1s 1s 0s 0s 0s 0 -> 1", "1 1s 1s 0s 0s 1s 0 -> 2", "2 1s 0s 0s 0s 1s 0 -> 0"]


def test_ratio_states_out_of_range_fails():
    with pytest.raises(MeasureError):
        settle.ratio_states([])
    with pytest.raises(MeasureError):
        settle.ratio_states([24, 32])
    with pytest.raises(MeasureError):
        settle.ratio_states([15, 24])


def test_oscillator_phase():
    print("d_osc rises when its phase passes 360 (1 - duty) degrees")
    assert settle.oscillator_phase(2.5e-9, 100e6, 0.5) == pytest.approx(90.0)
    assert settle.oscillator_phase(7.5e-9, 100e6, 0.5) == pytest.approx(270.0)
    assert settle.oscillator_phase(7.5e-9, 100e6, 0.25) == pytest.approx(0.0)
    assert settle.oscillator_phase(8.3e-9, 100e6, 0.5) == pytest.approx((180 - 298.8) % 360)
    with pytest.raises(MeasureError):
        settle.oscillator_phase(-1e-9, 100e6, 0.5)
    with pytest.raises(MeasureError):
        settle.oscillator_phase(1e-9, 100e6, 1.0)


def divider_edges(errors_ppm, ratios, start=8.4e-9):
    """Divider edges whose average frequency over each modulator period is off by the given errors."""
    edges = [start]
    total = sum(ratios)
    for error in errors_ppm:
        frequency = TARGET * (1 + error * 1e-6)
        for ratio in ratios:
            edges.append(edges[-1] + ratio / frequency)
    return np.array(edges), total


def test_period_errors_known():
    print("frequency error of each modulator period from the divider edges that bound it")
    ratios = settle.modulator_period(0)
    errors = [2500.0, -40.0, 3.0, 0.4, -0.2]
    edges, _ = divider_edges(errors, ratios)
    measured, bounds = settle.period_errors_ppm(edges, ratios, TARGET, len(errors))
    assert measured == pytest.approx(errors, abs=1e-6)
    assert bounds[0] == pytest.approx(8.4e-9) and bounds.size == len(errors) + 1


def test_period_errors_unequal_ratios_inside_a_period():
    print("uneven edges inside a period do not move its average")
    ratios = [24, 25, 23, 26]
    edges, _ = divider_edges([0.0, 0.0], ratios)
    edges[1:4] += np.array([300e-12, -200e-12, 100e-12])
    measured, _ = settle.period_errors_ppm(edges, ratios, TARGET, 2)
    assert measured == pytest.approx([0.0, 0.0], abs=1e-6)


def test_held_error_both_orders():
    print("worst of the last two periods, whichever is larger")
    assert settle.held_error([30.0, 2.0, 0.3, -0.8])[0] == pytest.approx(0.8)
    assert settle.held_error([30.0, 2.0, -0.8, 0.3])[0] == pytest.approx(0.8)


def test_held_error_settle_period():
    print("the final run within 1 ppm starts after the last period outside it")
    worst, first = settle.held_error([30.0, 0.5, 2.0, 0.3, -0.8, 0.1])
    assert first == 3
    worst, first = settle.held_error([30.0, 0.5, 0.2, 2.0])
    assert worst == pytest.approx(2.0)
    assert first is None


def test_period_errors_bad_edges_fail():
    ratios = settle.modulator_period(0)
    edges, _ = divider_edges([1.0, 1.0], ratios)
    with pytest.raises(MeasureError, match="needed"):
        settle.period_errors_ppm(edges, ratios, TARGET, 3)
    garbled = edges.copy()
    garbled[10] = np.nan
    with pytest.raises(MeasureError, match="finite"):
        settle.period_errors_ppm(garbled, ratios, TARGET, 2)
    with pytest.raises(MeasureError):
        settle.held_error([0.5])
