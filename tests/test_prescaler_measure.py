"""Prescaler measurement tests"""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import prescaler_measure as pm  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.8
FREQUENCY = 3e9
PERIOD = 1 / FREQUENCY
CYCLES = 36
EDGE = 15e-12
DELAY = 100e-12
SETTLE = 5 * PERIOD


def timeline():
    return np.arange(0, CYCLES * PERIOD, 1e-12)


def pulses(time, rises, widths, level=VDD):
    """Trapezoid pulses that cross mid-rail exactly at each rise and at rise + width."""
    wave = np.zeros_like(time)
    for rise, width in zip(rises, widths):
        up = np.clip((time - rise) / EDGE + 0.5, 0, 1)
        down = np.clip((time - rise - width) / EDGE + 0.5, 0, 1)
        wave += up - down
    return level * wave


def clock(time, skip=()):
    rises = [0.1 * PERIOD + cycle * PERIOD for cycle in range(CYCLES) if cycle not in skip]
    return pulses(time, rises, [PERIOD / 2] * len(rises)), np.array(rises)


def output(time, ck_rises, cycles, width_cycles=2, level=VDD):
    """ps_out rising DELAY after each listed ck cycle."""
    rises = [ck_rises[cycle] + DELAY for cycle in cycles]
    return pulses(time, rises, [width_cycles * PERIOD] * len(rises), level)


def divide(modulus, first=1):
    return list(range(first, CYCLES - 1, modulus))


def judge(ck, out, modulus, settle=SETTLE, periods=5):
    return pm.judge(timeline(), ck, out, VDD, FREQUENCY, modulus, settle, periods)


def test_edges_are_the_rising_crossings():
    print("edges of a clock with known rises")
    time = timeline()
    ck, rises = clock(time)
    found = pm.edges(time, ck, VDD)
    assert found.runts == 0
    assert found.rising.size == rises.size - 1 or found.rising.size == rises.size
    assert np.allclose(found.rising, rises[:found.rising.size], atol=0.5e-12)


@pytest.mark.parametrize("modulus", [4, 5])
def test_right_division_passes_with_its_delay(modulus):
    print(f"divide by {modulus} with a 100 ps delay")
    time = timeline()
    ck, rises = clock(time)
    case = judge(ck, output(time, rises, divide(modulus)), modulus)
    assert case.passed and case.error == 0
    assert len(case.counts) >= 5 and set(case.counts) == {modulus}
    assert case.delay == pytest.approx(DELAY, abs=1e-12)
    assert case.swing == pytest.approx(VDD, abs=1e-3)


def test_delay_is_taken_from_the_rising_edge_of_ps_out():
    print("a short pulse: the falling edge would give a delay one cycle longer")
    time = timeline()
    ck, rises = clock(time)
    case = judge(ck, output(time, rises, divide(4), width_cycles=1), 4)
    assert case.passed
    assert case.delay == pytest.approx(DELAY, abs=1e-12)


@pytest.mark.parametrize("made, judged", [(4, 5), (5, 4)])
def test_wrong_modulus_fails_by_one(made, judged):
    print(f"divide by {made} judged as {judged}")
    time = timeline()
    ck, rises = clock(time)
    case = judge(ck, output(time, rises, divide(made)), judged)
    assert not case.passed
    assert case.error == 1


def test_division_by_eight_fails_by_four():
    print("divide by 8 judged as 4")
    time = timeline()
    ck, rises = clock(time)
    case = judge(ck, output(time, rises, divide(8), width_cycles=4), 4, periods=3)
    assert not case.passed
    assert set(case.counts) == {8}
    assert case.error == 4


def test_one_split_period_fails():
    print("one period of 4 split into 2 and 2")
    time = timeline()
    ck, rises = clock(time)
    cycles = sorted(divide(4) + [19])
    case = judge(ck, output(time, rises, cycles, width_cycles=1), 4)
    assert not case.passed
    assert 2 in case.counts and case.error == 2


def test_wrong_start_before_settle_is_ignored():
    print("a period of 3 before settle, then 4")
    time = timeline()
    ck, rises = clock(time)
    cycles = [0, 3] + divide(4, first=7)
    out = output(time, rises, cycles, width_cycles=1)
    assert judge(out=out, ck=ck, modulus=4).passed
    assert not judge(out=out, ck=ck, modulus=4, settle=0).passed


def test_output_that_stops_fails():
    print("ps_out stops after four periods")
    time = timeline()
    ck, rises = clock(time)
    case = judge(ck, output(time, rises, divide(4)[:6]), 4, periods=4)
    assert not case.passed
    assert case.tail > 4


def test_stuck_output_fails():
    print("ps_out never rises")
    time = timeline()
    ck, _ = clock(time)
    case = judge(ck, np.zeros_like(time), 4)
    assert not case.passed
    assert case.counts == []
    assert case.error > 4


def test_runt_on_ps_out_fails():
    print("ps_out pulses reaching 1.2 V, then 1.5 V")
    time = timeline()
    ck, rises = clock(time)
    case = judge(ck, output(time, rises, divide(4), level=1.2), 4)
    assert not case.passed and case.runts > 0
    assert judge(ck, output(time, rises, divide(4), level=1.5), 4).passed


def test_missing_ck_edges_fail():
    print("ck skips two cycles while ps_out keeps its times")
    time = timeline()
    ck, rises = clock(time)
    out = output(time, rises, divide(4))
    gapped, _ = clock(time, skip=(20, 21))
    case = judge(gapped, out, 4)
    assert not case.passed
    assert case.missing_ck >= 1 or case.error >= 1


def test_worst_takes_the_largest_error_in_either_order():
    print("worst of two cases, both orders")
    good = pm.Case(4, [4, 4], 0, 0, 0, 0, True, 1e-10, 1.8)
    bad = pm.Case(4, [4, 6], 0, 0, 0, 2, False, 1e-10, 1.8)
    assert pm.worst([good, bad]) == 1
    assert pm.worst([bad, good]) == 0


def test_worst_takes_the_least_swing_among_equal_errors():
    print("equal errors, unequal swings, both orders")
    wide = pm.Case(5, [5], 0, 0, 0, 1, False, 1e-10, 1.8)
    narrow = pm.Case(5, [5], 0, 0, 0, 1, False, 1e-10, 1.2)
    assert pm.worst([wide, narrow]) == 1
    assert pm.worst([narrow, wide]) == 0


def test_worst_of_nothing_fails():
    with pytest.raises(pm.MeasureError):
        pm.worst([])


def test_search_steps_then_bisects():
    print("pass up to 3.05 GHz, from 2.4 GHz in 0.4 GHz steps and 4 halvings")
    found = pm.search(lambda f: f <= 3.05e9, 2.4e9, 0.4e9, 4, 1e9, 8e9)
    assert found.f_max <= 3.05e9 < found.first_fail
    assert found.first_fail - found.f_max == pytest.approx(0.4e9 / 16)
    assert [trial[0] for trial in found.trials[:3]] == pytest.approx([2.4e9, 2.8e9, 3.2e9])
    assert len(found.trials) == 3 + 4


def test_search_steps_down_from_a_failing_start():
    print("pass up to 1.9 GHz, start at 2.4 GHz")
    found = pm.search(lambda f: f <= 1.9e9, 2.4e9, 0.4e9, 4, 1e9, 8e9)
    assert found.f_max <= 1.9e9 < found.first_fail
    assert found.first_fail - found.f_max == pytest.approx(0.4e9 / 16)


def test_search_ends():
    print("nothing passes, nothing fails")
    none = pm.search(lambda f: False, 2.4e9, 0.4e9, 4, 1e9, 8e9)
    assert none.f_max == 0 and none.first_fail == pytest.approx(1.2e9)
    every = pm.search(lambda f: True, 2.4e9, 0.4e9, 4, 1e9, 8e9)
    assert every.f_max == pytest.approx(8e9) and math.isnan(every.first_fail)


def test_search_rejects_bad_bounds():
    with pytest.raises(pm.MeasureError):
        pm.search(lambda f: True, 2.4e9, 0.4e9, 4, 3e9, 8e9)
    with pytest.raises(pm.MeasureError):
        pm.search(lambda f: True, 2.4e9, 0, 4, 1e9, 8e9)


def test_garbled_trace_from_file_fails():
    print("a record with a missing value and a repeated time")
    data = np.genfromtxt(CASES / "prescaler_garbled.txt")
    time, ck, out = data[:, 0], data[:, 1], data[:, 2]
    with pytest.raises(pm.MeasureError):
        pm.judge(time, ck, out, VDD, FREQUENCY, 4, 0, 1)
    finite = np.isfinite(ck) & np.isfinite(out)
    with pytest.raises(pm.MeasureError, match="increase"):
        pm.edges(time[finite], ck[finite], VDD)


@pytest.mark.parametrize("change", ["short", "shape", "nan", "vdd", "frequency", "record"])
def test_bad_input_fails(change):
    print(f"bad input: {change}")
    time = timeline()
    ck, rises = clock(time)
    out = output(time, rises, divide(4))
    arguments = dict(time=time, ck=ck, out=out, vdd=VDD, frequency=FREQUENCY, modulus=4, settle=SETTLE, periods=5)
    if change == "short":
        arguments.update(time=time[:3], ck=ck[:3], out=out[:3])
    elif change == "shape":
        arguments.update(out=out[:-1])
    elif change == "nan":
        out = out.copy()
        out[500] = np.nan
        arguments.update(out=out)
    elif change == "vdd":
        arguments.update(vdd=-1.8)
    elif change == "frequency":
        arguments.update(frequency=0)
    else:
        arguments.update(settle=30 * PERIOD)
    with pytest.raises(pm.MeasureError):
        pm.judge(**arguments)
