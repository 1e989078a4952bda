"""Pump measurement tests"""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import pump_measure as pm  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
FREF = 100e6


def ripple(amplitude, frequency=FREF, drift=0.0, periods=20, harmonic=0.0):
    time = np.linspace(0, periods / FREF, periods * 500 + 1)
    values = 0.9 + drift * time + amplitude * np.sin(2 * np.pi * frequency * time + 0.3)
    values += harmonic * np.sin(4 * np.pi * FREF * time)
    return time, values


def pulse(time, start, width):
    # 20 ps edges
    rise = np.clip((time - start) / 20e-12, 0, 1)
    fall = np.clip((time - start - width) / 20e-12, 0, 1)
    return 1.8 * (rise - fall)


def test_tone_amplitude_known():
    print("tone of 1 mV at the reference")
    time, values = ripple(1e-3)
    assert pm.tone_amplitude(time, values, FREF, 10) == pytest.approx(1e-3, rel=1e-3)


def test_tone_amplitude_with_drift_and_harmonic():
    print("tone of 0.5 mV on a 1 V/us drift with a second harmonic")
    time, values = ripple(0.5e-3, drift=1e6, harmonic=2e-3)
    assert pm.tone_amplitude(time, values, FREF, 10) == pytest.approx(0.5e-3, rel=0.02)


def test_tone_amplitude_other_frequency_rejected():
    print("tone at 200 MHz reads nothing at 100 MHz")
    time, values = ripple(1e-3, frequency=2 * FREF)
    assert pm.tone_amplitude(time, values, FREF, 10) < 1e-6


def test_tone_amplitude_short_record():
    time, values = ripple(1e-3, periods=5)
    with pytest.raises(pm.MeasureError):
        pm.tone_amplitude(time, values, FREF, 10)


def test_tone_amplitude_garbled():
    time, values = ripple(1e-3)
    values[100] = np.nan
    with pytest.raises(pm.MeasureError):
        pm.tone_amplitude(time, values, FREF, 10)
    with pytest.raises(pm.MeasureError):
        pm.tone_amplitude(time[::-1], values, FREF, 10)


def test_spur_known_and_factor_two():
    print("spur of 1 mV at 40 MHz/V")
    spur = pm.spur_dbc(40e6, 1e-3, FREF)
    assert spur == pytest.approx(20 * math.log10(2e-4), abs=1e-9)
    assert pm.spur_dbc(40e6, 2e-3, FREF) - spur == pytest.approx(6.0206, abs=1e-3)
    assert pm.spur_dbc(80e6, 1e-3, FREF) - spur == pytest.approx(6.0206, abs=1e-3)


def test_spur_rejects_zero():
    with pytest.raises(pm.MeasureError):
        pm.spur_dbc(40e6, 0.0, FREF)
    with pytest.raises(pm.MeasureError):
        pm.spur_dbc(0.0, 1e-3, FREF)


def test_overlap_both_orders():
    print("overlap with UP first, then DN first")
    time = np.linspace(0, 10e-9, 20001)
    up = pulse(time, 2e-9, 1.7e-9)
    dn = pulse(time, 3.2e-9, 0.5e-9)
    assert pm.reset_overlap(time, up, dn, 0.9) == pytest.approx(0.5e-9, abs=2e-12)
    assert pm.reset_overlap(time, dn, up, 0.9) == pytest.approx(0.5e-9, abs=2e-12)
    up = pulse(time, 4e-9, 0.3e-9)
    dn = pulse(time, 2e-9, 2.3e-9)
    assert pm.reset_overlap(time, up, dn, 0.9) == pytest.approx(0.3e-9, abs=2e-12)
    assert pm.reset_overlap(time, dn, up, 0.9) == pytest.approx(0.3e-9, abs=2e-12)


def test_overlap_missing_pulse():
    time = np.linspace(0, 10e-9, 2001)
    with pytest.raises(pm.MeasureError):
        pm.reset_overlap(time, pulse(time, 2e-9, 1e-9), np.zeros_like(time), 0.9)
    with pytest.raises(pm.MeasureError):
        pm.reset_overlap(time, pulse(time, 2e-9, 1e-9), pulse(time, 5e-9, 1e-9), 0.9)


def test_mismatch_sign_and_size():
    assert pm.mismatch_pct(303e-6, 297e-6) == pytest.approx(2.0, rel=1e-9)
    assert pm.mismatch_pct(297e-6, 303e-6) == pytest.approx(-2.0, rel=1e-9)
    with pytest.raises(pm.MeasureError):
        pm.mismatch_pct(-300e-6, 300e-6)


def test_search_from_log_case():
    print("search log of tests/cases/pump_levels.log")
    log = (CASES / "pump_levels.log").read_text()
    # charge = 280 uA * (offset - zero), zeros at -41, 9.5 and 23 ps
    for label, zero in (("low", -41e-12), ("centre", 9.5e-12), ("high", 23e-12)):
        points = pm.search_points(log, label)
        assert len(points) == 3
        assert pm.near_zero(points, 30e-12) == pytest.approx(zero, abs=0.1e-12)
    assert pm.near_zero(pm.search_points(log, "frac"), 30e-12) == pytest.approx(1.27e-9, abs=1e-12)
    assert pm.measured(log, "current_up_high") == pytest.approx(272.4e-6)
    assert pm.measured(log, "up_off_delay") == pytest.approx(809.1e-12)


def test_near_zero_either_slope():
    print("zero at 20 ps from a rising and a falling line")
    rising = [(-100e-12, -1.2e-13), (100e-12, 0.8e-13), (20e-12, 0.0004e-13)]
    falling = [(t, -q) for t, q in rising]
    assert pm.near_zero(rising, 30e-12) == pytest.approx(pm.near_zero(falling, 30e-12))
    assert pm.near_zero(rising[:2], 30e-12) == pytest.approx(20e-12, rel=1e-9)


def test_near_zero_extrapolates_near_points_only():
    print("zero 10 ps beyond the points is kept, 50 ps beyond is refused")
    line = lambda zero: [(t, 3e-4 * (t - zero)) for t in (-100e-12, 100e-12)]
    assert pm.near_zero(line(110e-12), 30e-12) == pytest.approx(110e-12, rel=1e-9)
    assert pm.near_zero(line(-110e-12), 30e-12) == pytest.approx(-110e-12, rel=1e-9)
    with pytest.raises(pm.MeasureError):
        pm.near_zero(line(150e-12), 30e-12)
    with pytest.raises(pm.MeasureError):
        pm.near_zero(line(-150e-12), 30e-12)


def test_near_zero_refuses_bent_or_garbled():
    with pytest.raises(pm.MeasureError):
        pm.near_zero([(-1e-10, 1e-15), (0.0, 2e-15), (1e-10, 1.5e-15)], 30e-12)
    with pytest.raises(pm.MeasureError):
        pm.near_zero([(-1e-10, 1e-15), (-1e-10, 2e-15)], 30e-12)
    with pytest.raises(pm.MeasureError):
        pm.near_zero([(-1e-10, 1e-15), (1e-10, float("nan"))], 30e-12)
    with pytest.raises(pm.MeasureError):
        pm.near_zero([(-1e-10, 1e-15)], 30e-12)


def test_worst_either_order_and_sign():
    print("worst of unequal values in both orders")
    assert pm.worst({"low": -42.5, "centre": 9.7, "high": 22.8}) == "low"
    assert pm.worst({"high": 22.8, "centre": 9.7, "low": -42.5}) == "low"
    assert pm.worst({"low": -1.6, "high": -3.2}) == "high"
    assert pm.worst({"high": 3.2, "low": -1.6}) == "high"
    with pytest.raises(pm.MeasureError):
        pm.worst({})
    with pytest.raises(pm.MeasureError):
        pm.worst({"low": float("nan"), "high": 1.0})


def test_search_garbled_or_missing():
    with pytest.raises(pm.MeasureError):
        pm.search_points("search int 1e-10 nan-ish\n", "int")
    with pytest.raises(pm.MeasureError):
        pm.search_points("search int 1e-10 x\nsearch int 2e-10 y\n", "int")
    with pytest.raises(pm.MeasureError):
        pm.search_points("nothing here\n", "int")


def test_frequency_and_gain():
    print("2.4 GHz square wave, and a 40 MHz/V gain")
    time = np.linspace(0, 20e-9, 40001)
    values = 0.9 + 0.9 * np.sign(np.sin(2 * np.pi * 2.4e9 * time + 0.1))
    assert pm.frequency(time, values, 0.9) == pytest.approx(2.4e9, rel=1e-3)
    assert pm.gain(2.396e9, 2.404e9, 0.8, 1.0) == pytest.approx(40e6, rel=1e-9)
    assert pm.gain(2.404e9, 2.396e9, 0.8, 1.0) == pytest.approx(-40e6, rel=1e-9)
    with pytest.raises(pm.MeasureError):
        pm.gain(2.4e9, 2.5e9, 1.0, 0.8)
    with pytest.raises(pm.MeasureError):
        pm.frequency(time, np.zeros_like(time), 0.9)


def test_measured_lines():
    log = "current_up          =  2.962679e-04 from=  2.6e-08 to=  2.78e-08\nCURRENT_DN = -2.9e-04 from= 1 to= 2\n"
    assert pm.measured(log, "current_up") == pytest.approx(2.962679e-04)
    assert pm.measured(log, "current_dn") == pytest.approx(-2.9e-04)
    with pytest.raises(pm.MeasureError):
        pm.measured(log, "power_pump_int")
    with pytest.raises(pm.MeasureError):
        pm.measured("power_pump_int = failed\n", "power_pump_int")


def tank(band, unit=0.02e-12):
    # 1/f squared rises by one unit capacitance a code
    return 1 / (2 * math.pi * math.sqrt(1e-9 * (3e-12 + band * unit)))


def test_band_guess_on_a_tank_line():
    print("band guess from bands 8 and 24 for a target at code 14.3")
    target = tank(14.3)
    assert pm.band_guess({8: tank(8), 24: tank(24)}, target) == 14
    assert pm.band_guess({24: tank(24), 8: tank(8)}, target) == 14
    assert pm.band_guess({8: tank(8, 0.04e-12), 24: tank(24, 0.04e-12)}, tank(14.3, 0.04e-12)) == 14
    # twice the unit moves the same frequency to half the code
    assert pm.band_guess({8: tank(8, 0.04e-12), 24: tank(24, 0.04e-12)}, target) == 7
    assert pm.band_guess({8: tank(8), 24: tank(24)}, tank(40)) == 31
    assert pm.band_guess({8: tank(8), 24: tank(24)}, tank(-5)) == 0


def test_band_guess_refuses_bad_input():
    with pytest.raises(pm.MeasureError):
        pm.band_guess({8: tank(8)}, tank(14))
    with pytest.raises(pm.MeasureError):
        pm.band_guess({8: tank(24), 24: tank(8)}, tank(14))
    with pytest.raises(pm.MeasureError):
        pm.band_guess({8: tank(8), 24: float("nan")}, tank(14))
    with pytest.raises(pm.MeasureError):
        pm.band_guess({8: tank(8), 40: tank(24)}, tank(14))


def test_nearest_band_either_order():
    print("nearest of bands 13 to 15 to 2.446 GHz")
    frequencies = {13: 2.4637e9, 14: 2.4493e9, 15: 2.4353e9}
    assert pm.nearest_band(frequencies, 2.446e9) == 14
    assert pm.nearest_band(dict(reversed(list(frequencies.items()))), 2.446e9) == 14
    assert pm.nearest_band(frequencies, 2.437e9) == 15
    assert pm.nearest_band(frequencies, 2.470e9) == 13
    with pytest.raises(pm.MeasureError):
        pm.nearest_band({}, 2.446e9)
    with pytest.raises(pm.MeasureError):
        pm.nearest_band({14: -2.4e9}, 2.446e9)


def test_tuning_gain_takes_the_larger_side():
    print("gains of 37 and 40.5 MHz/V either side, in both orders")
    below = [(0.8, 2.4456e9), (0.9, 2.4493e9), (1.0, 2.45335e9)]
    assert pm.tuning_gain(below) == pytest.approx(40.5e6, rel=1e-6)
    above = [(0.8, 2.44525e9), (0.9, 2.4493e9), (1.0, 2.4530e9)]
    assert pm.tuning_gain(above) == pytest.approx(40.5e6, rel=1e-6)
    doubled = [(0.8, 2.4419e9), (0.9, 2.4493e9), (1.0, 2.4574e9)]
    assert pm.tuning_gain(doubled) == pytest.approx(81e6, rel=1e-6)


def test_tuning_gain_refuses_bad_points():
    with pytest.raises(pm.MeasureError):
        pm.tuning_gain([(0.8, 2.45e9), (0.9, 2.44e9), (1.0, 2.43e9)])
    with pytest.raises(pm.MeasureError):
        pm.tuning_gain([(0.8, 2.44e9), (1.0, 2.45e9)])
    with pytest.raises(pm.MeasureError):
        pm.tuning_gain([(0.9, 2.44e9), (0.8, 2.445e9), (1.0, 2.45e9)])


def test_dummy_offset_known_sawtooth():
    print("dummy 5 mV below cp with a 60 mV sawtooth, on uneven steps")
    time = np.unique(np.concatenate([np.linspace(0, 2e-6, 40001), np.linspace(1e-6, 1.001e-6, 777)]))
    cp = 0.9 + 0.05 * np.sin(2 * np.pi * 1e6 * time)
    phase = (time * 100e6) % 1
    dummy = cp - 5e-3 + 0.06 * (phase - 0.5)
    dummy[time < 0.2e-6] -= 0.2
    mean, peak = pm.dummy_offset(time, dummy, cp, 0.2e-6)
    assert mean == pytest.approx(-5e-3, abs=0.05e-3)
    assert peak == pytest.approx(-35e-3, abs=0.1e-3)
    mean, peak = pm.dummy_offset(time, cp, dummy, 0.2e-6)
    assert mean == pytest.approx(5e-3, abs=0.05e-3)
    assert peak == pytest.approx(35e-3, abs=0.1e-3)
    mean, _ = pm.dummy_offset(time, dummy, cp, 0.0)
    assert mean < -0.015


def test_dummy_offset_refuses_bad_records():
    time = np.linspace(0, 2e-6, 1001)
    cp = np.full_like(time, 0.9)
    with pytest.raises(pm.MeasureError):
        pm.dummy_offset(time, cp, cp, 2.5e-6)
    garbled = cp.copy()
    garbled[500] = np.nan
    with pytest.raises(pm.MeasureError):
        pm.dummy_offset(time, garbled, cp, 0.2e-6)
    with pytest.raises(pm.MeasureError):
        pm.dummy_offset(time, cp[:-1], cp, 0.2e-6)
    with pytest.raises(pm.MeasureError):
        pm.dummy_offset(time[::-1], cp, cp, 0.2e-6)


def test_measured_margin_and_print_lines():
    print("a min measure printed without a space before '=', and a print of a let vector")
    log = ("margin_up_cascode_three_quarters=  -1.270e-01 at=  3.8798e-08\n"
           "margin_up_cascode_quarter=  3.656e-01 at=  3.7306e-08\n"
           "amp_half = -3.6e-05\n")
    assert pm.measured(log, "margin_up_cascode_three_quarters") == pytest.approx(-0.127)
    assert pm.measured(log, "margin_up_cascode_quarter") == pytest.approx(0.3656)
    assert pm.measured(log, "amp_half") == pytest.approx(-36e-6)
    with pytest.raises(pm.MeasureError):
        pm.measured(log, "margin_dn_cascode_quarter")
