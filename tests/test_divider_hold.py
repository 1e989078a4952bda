"""Divider hold and release measurement"""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from count import CountError  # noqa: E402
from divider_check import hold_edges, release_figures  # noqa: E402
from spice import SimulationError  # noqa: E402

PERIOD = 1 / 2.6e9
RATIO = 23
CASES = ROOT / "tests" / "cases"


def hold_train(release_cycle, ratio=RATIO, entry=True, extra_held=(), late=0, periods=6):
    """Ideal edges of a divider held from cycle 60 and released between two oscillator edges.

    ps_out rises 30 ps after every fourth ck edge while hold is high. Each div_clk edge comes 150 ps after the ck
    edge that follows its load edge, so the retimer's latency is one cycle. late delays the first edge after the
    release by that many cycles.
    """
    cycles = release_cycle + (periods + 2) * ratio + 40
    clock = np.arange(cycles) * PERIOD
    hold_rise = 60.4 * PERIOD
    hold_fall = (release_cycle + 0.5) * PERIOD

    # ps_out every four cycles from before hold until the first period ends, then every ratio's worth of loads
    loads = np.arange(0, release_cycle + 1, 4)
    last = loads[-1]
    prescaler = list(loads)
    start = last
    for _ in range(periods + 2):
        prescaler += list(start + np.arange(4, ratio, 4)) + [start + ratio]
        start += ratio
    prescaler = np.unique(np.array(prescaler)) * PERIOD + 30e-12

    # div_clk: before hold, the entry edge, the held edges, and one per period after the release
    divider = [20 * PERIOD + 150e-12, 44 * PERIOD + 150e-12]
    if entry:
        divider.append((64 + 1) * PERIOD + 150e-12)
    divider += [cycle * PERIOD + 150e-12 for cycle in extra_held]
    ends = last + ratio * np.arange(1, periods + 1)
    ends[0] += late
    divider += list((ends + 1) * PERIOD + 150e-12)
    return clock, prescaler, np.sort(np.array(divider)), hold_rise, hold_fall


def test_known_release():
    print("a divider that follows the law: first period 23 cycles from the last load, no edge while held")
    clock, prescaler, divider, rise, fall = hold_train(release_cycle=130)
    figures = release_figures(clock, prescaler, divider, rise, fall, RATIO)
    assert figures["first_cycles"] == RATIO
    assert figures["latency"] == 1
    assert figures["held_edges"] == 0
    assert figures["entry_edges"] == 1
    assert figures["entry_delay"] == pytest.approx(4.6 * PERIOD + 150e-12, abs=1e-15)
    assert figures["later_counts"] == [RATIO] * 3
    assert figures["later_errors"] == 0

    # The release half a cycle after cycle 130 is 2.5 cycles into the ps_out cycle that began at 128
    assert figures["release_phase"] == pytest.approx((2.5 * PERIOD - 30e-12) / (4 * PERIOD), rel=1e-9)
    assert figures["prescaler_period"] == pytest.approx(4 * PERIOD, rel=1e-9)
    assert figures["release_delay"] == pytest.approx((128 + 24 - 130.5) * PERIOD + 150e-12, rel=1e-9)


def test_release_phases():
    print("two releases two cycles apart sit half a ps_out period apart and keep the first period")
    phases = []
    for cycle in (129, 131):
        figures = release_figures(*hold_train(release_cycle=cycle), RATIO)
        assert figures["first_cycles"] == RATIO
        phases.append(figures["release_phase"])
    assert phases[1] - phases[0] == pytest.approx(0.5, rel=1e-9)


def test_late_first_edge():
    print("a first edge one cycle late reads one cycle long and moves the next period too")
    figures = release_figures(*hold_train(release_cycle=130, late=1), RATIO)
    assert figures["first_cycles"] == RATIO + 1
    assert figures["later_counts"][0] == RATIO - 1
    assert figures["later_errors"] == 1


def test_late_entry_edge():
    print("an entry edge taken at the second ps_out edge after hold's rise is still the entry edge")
    clock, prescaler, divider, rise, fall = hold_train(release_cycle=130, entry=False)
    divider = np.sort(np.append(divider, 69 * PERIOD + 150e-12))
    figures = release_figures(clock, prescaler, divider, rise, fall, RATIO)
    assert figures["entry_edges"] == 1 and figures["held_edges"] == 0
    assert figures["entry_delay"] == pytest.approx(8.6 * PERIOD + 150e-12, abs=1e-15)


def test_edge_while_held():
    print("a div_clk edge in the middle of the hold is counted, the entry edge is not")
    figures = release_figures(*hold_train(release_cycle=130, extra_held=(100,)), RATIO)
    assert figures["held_edges"] == 1
    assert release_figures(*hold_train(release_cycle=130, extra_held=(73,)), RATIO)["held_edges"] == 1
    assert figures["entry_edges"] == 1
    quiet = release_figures(*hold_train(release_cycle=130, entry=False), RATIO)
    assert quiet["entry_edges"] == 0 and np.isnan(quiet["entry_delay"])


def test_wrong_ratio():
    print("the same edges judged against ratio 24 read one cycle short")
    figures = release_figures(*hold_train(release_cycle=130), 24)
    assert figures["first_cycles"] == RATIO
    assert figures["later_errors"] == 3


def test_swapped_hold_edges():
    print("hold falling before it rises is refused")
    clock, prescaler, divider, rise, fall = hold_train(release_cycle=130)
    with pytest.raises(CountError):
        release_figures(clock, prescaler, divider, fall, rise, RATIO)


def test_swapped_clocks():
    print("div_clk passed as ps_out leaves too few ps_out edges in the hold")
    clock, prescaler, divider, rise, fall = hold_train(release_cycle=130)
    with pytest.raises(CountError):
        release_figures(clock, divider, prescaler, rise, fall, RATIO)


@pytest.mark.parametrize("damage", ["nan", "unsorted", "empty", "short"])
def test_garbled_edges(damage):
    print(f"garbled edges ({damage}) are refused")
    clock, prescaler, divider, rise, fall = hold_train(release_cycle=130)
    if damage == "nan":
        clock = clock.copy()
        clock[50] = np.nan
    elif damage == "unsorted":
        divider = divider[::-1]
    elif damage == "empty":
        prescaler = np.array([])
    else:
        divider = divider[divider < fall + 30 * PERIOD]
    with pytest.raises(CountError):
        release_figures(clock, prescaler, divider, rise, fall, RATIO)


def test_bad_ratio():
    print("a ratio that is not a positive integer is refused")
    with pytest.raises(CountError):
        release_figures(*hold_train(release_cycle=130), 23.5)


def square(rises, falls, time, vdd=1.8):
    wave = np.zeros_like(time)
    for rise, fall in zip(rises, falls):
        wave = np.maximum(wave, np.clip((time - rise) / 20e-12 + 0.5, 0, 1) * np.clip((fall - time) / 20e-12 + 0.5, 0, 1))
    return vdd * wave


def test_edges_from_file(tmp_path):
    print("edges read back from a data file in ngspice's wrdata layout")
    time = np.arange(0, 20e-9, 5e-12)
    clock = np.arange(0.2e-9, 20e-9, 0.4e-9)
    waves = [square(clock, clock + 0.2e-9, time), square(clock[::4] + 30e-12, clock[::4] + 0.8e-9, time),
             square([3e-9], [3.5e-9], time), square([5e-9], [15e-9], time),
             square([5.1e-9], [15.09e-9], time), square([0, 15.15e-9], [5.2e-9, 21e-9], time)]
    path = tmp_path / "hold.txt"
    np.savetxt(path, np.column_stack([column for wave in waves for column in (time, wave)]))
    edges, rise, fall, delays = hold_edges(path, 1.8)
    assert edges["ck"] == pytest.approx(clock, abs=1e-13)
    assert edges["ps_out"].size == clock[::4].size
    assert edges["div_clk"] == pytest.approx([3e-9], abs=1e-13)
    assert (rise, fall) == (pytest.approx(5e-9, abs=1e-13), pytest.approx(15e-9, abs=1e-13))
    assert delays["ld"] == pytest.approx(90e-12, abs=1e-13)
    assert delays["div_out"] == pytest.approx(150e-12, abs=1e-13)


def test_garbled_file():
    print("a data file with missing columns is refused")
    with pytest.raises(SimulationError):
        hold_edges(CASES / "hold_garbled.txt", 1.8)


def test_hold_pulsed_twice(tmp_path):
    print("a hold input with two pulses is refused")
    time = np.arange(0, 20e-9, 5e-12)
    clock = np.arange(0.2e-9, 20e-9, 0.4e-9)
    waves = [square(clock, clock + 0.2e-9, time), square(clock[::4], clock[::4] + 0.8e-9, time),
             square([3e-9], [3.5e-9], time), square([5e-9, 12e-9], [10e-9, 15e-9], time),
             square([5.1e-9], [15.09e-9], time), square([0, 15.15e-9], [5.2e-9, 21e-9], time)]
    path = tmp_path / "hold.txt"
    np.savetxt(path, np.column_stack([column for wave in waves for column in (time, wave)]))
    with pytest.raises(CountError):
        hold_edges(path, 1.8)


def test_ld_stuck(tmp_path):
    print("an ld that never falls after the release is refused")
    time = np.arange(0, 20e-9, 5e-12)
    clock = np.arange(0.2e-9, 20e-9, 0.4e-9)
    waves = [square(clock, clock + 0.2e-9, time), square(clock[::4], clock[::4] + 0.8e-9, time),
             square([3e-9], [3.5e-9], time), square([5e-9], [15e-9], time),
             square([2e-9], [4e-9], time), square([0, 15.15e-9], [5.2e-9, 21e-9], time)]
    path = tmp_path / "hold.txt"
    np.savetxt(path, np.column_stack([column for wave in waves for column in (time, wave)]))
    with pytest.raises(CountError):
        hold_edges(path, 1.8)
