"""Oscillator device voltages and band changes"""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from vco_measure import (  # noqa: E402
    MeasureError,
    count_difference,
    cycle_means,
    cycles_between,
    kit_devices,
    last_cycles,
    settle_time,
    stressed_devices,
    subcircuits,
    terminal_stress,
    worst,
)

CASES = ROOT / "tests" / "cases"
TOP_NETS = {"vdd": "vdd", "vss": "0", "p": "tp", "n": "tn", "well": "vt"}


def devices_of(name):
    cells = subcircuits((CASES / name).read_text())
    return kit_devices(cells, "top", TOP_NETS, "xtop")


# Devices read from the netlists


def test_devices_follow_the_hierarchy():
    print("two leaf cells under one parent, ports mapped to the deck's nodes")
    devices = {device.name: device for device in devices_of("vco_devices.spice")}
    assert sorted(devices) == ["xtop.xa.xc1", "xtop.xa.xm1", "xtop.xa.xm2", "xtop.xb.xr1", "xtop.xb.xv1"]
    assert devices["xtop.xa.xm1"].nodes == ("tp", "xtop.ctl", "0", "0")
    assert devices["xtop.xa.xm2"].nodes == ("tn", "xtop.ctl", "xtop.xa.inner", "vdd")
    assert devices["xtop.xb.xv1"].nodes == ("xtop.xb.gate", "vt", "0")
    assert devices["xtop.xa.xm1"].block == "leaf_a"
    assert devices["xtop.xb.xv1"].block == "leaf_b"


def test_stressed_devices_sorted_by_kind():
    print("nfet and lvt pfet kept with their polarity, the varactor by gate and well, the rest dropped")
    mos, varactors = stressed_devices(devices_of("vco_devices.spice"))
    assert mos == [("xtop.xa.xm1", 1, "tp", "xtop.ctl", "0", "0"),
                   ("xtop.xa.xm2", -1, "tn", "xtop.ctl", "xtop.xa.inner", "vdd")]
    assert varactors == [("xtop.xb.xv1", "xtop.xb.gate", "vt")]


def test_first_definition_kept():
    print("a cell defined twice keeps its first definition, as ngspice does")
    text = (CASES / "vco_devices.spice").read_text()
    cells = subcircuits(text + "\n.subckt leaf_b p n well vss\n.ends\n")
    devices = kit_devices(cells, "top", TOP_NETS, "xtop")
    assert "xtop.xb.xv1" in [device.name for device in devices]


def test_missing_cell_fails():
    print("an instance of a cell that is not in the netlists")
    cells = subcircuits((CASES / "vco_devices_garbled.spice").read_text())
    with pytest.raises(MeasureError, match="leaf_missing"):
        kit_devices(cells, "top", TOP_NETS, "xtop")


def test_unclosed_cell_fails():
    print("a .subckt with no .ends")
    with pytest.raises(MeasureError, match="no .ends"):
        subcircuits((CASES / "vco_devices_open.spice").read_text())


def test_wrong_ports_fail():
    print("the parent connected with a port missing")
    cells = subcircuits((CASES / "vco_devices.spice").read_text())
    nets = dict(TOP_NETS)
    del nets["well"]
    with pytest.raises(MeasureError, match="ports"):
        kit_devices(cells, "top", nets, "xtop")


def test_no_varactor_fails():
    print("a device list without a varactor")
    mos_only = [device for device in devices_of("vco_devices.spice") if "cap_var" not in device.model]
    with pytest.raises(MeasureError, match="0 varactors"):
        stressed_devices(mos_only)
    assert len(stressed_devices(mos_only, varactors_needed=False)[0]) == 2


def test_buffer_figures_without_varactors():
    print("MOS figures alone when no varactor is given")
    time, traces = stress_traces()
    result = terminal_stress(traces, [("m1", 1, "tp", "hi", "0", "0")], [], 0, 2e-9)
    assert "varactor" not in result and result["vgs"][0] == pytest.approx(1.8)


# Terminal voltages


def stress_traces():
    time = np.linspace(0, 2e-9, 2001)
    swing = np.sin(2 * np.pi * 2.5e9 * time)
    return time, {
        "time": time,
        "tp": 0.9 + 0.6 * swing,
        "tn": 0.9 - 0.6 * swing,
        "vdd": np.full_like(time, 1.8),
        "hi": np.full_like(time, 1.8),
        "well": np.full_like(time, 0.5),
        "gate": 1.4 + 0.3 * swing,
        "above": np.full_like(time, 1.9),
    }


def test_known_terminal_voltages():
    print("nfet with its gate at 1.8 V, drain swinging 0.3 to 1.5 V, source grounded")
    time, traces = stress_traces()
    mos = [("m1", 1, "tp", "hi", "0", "0")]
    varactors = [("v1", "gate", "well")]
    result = terminal_stress(traces, mos, varactors, 0, 2e-9)
    assert result["vgs"] == pytest.approx((1.8, "m1"), abs=1e-6)
    assert result["vgd"][0] == pytest.approx(1.5, abs=1e-4)
    assert result["vds"][0] == pytest.approx(1.5, abs=1e-4)
    assert result["junction_forward"][0] == pytest.approx(0.0, abs=1e-9)
    assert result["junction_reverse"][0] == pytest.approx(-1.5, abs=1e-4)
    assert result["varactor"] == (pytest.approx(1.2, abs=1e-4), "v1")


def test_pfet_junction_sign():
    print("pfet with a diffusion 0.1 V above its well is forward biased by 0.1 V")
    time, traces = stress_traces()
    mos = [("m2", -1, "above", "tp", "vdd", "vdd")]
    result = terminal_stress(traces, mos, [("v1", "gate", "well")], 0, 2e-9)
    assert result["junction_forward"][0] == pytest.approx(0.1, abs=1e-9)
    assert result["junction_reverse"][0] == pytest.approx(0.0, abs=1e-9)


def test_worst_device_in_both_orders():
    print("the device with the larger swing is named, whichever comes first")
    time, traces = stress_traces()
    weak = ("weak", 1, "tn", "hi", "0", "0")
    strong = ("strong", 1, "tp", "above", "0", "0")
    for mos in ([weak, strong], [strong, weak]):
        result = terminal_stress(traces, mos, [("v1", "gate", "well")], 0, 2e-9)
        assert result["vgs"] == (pytest.approx(1.9), "strong")
    assert worst([(1.0, "a"), (2.0, "b")]) == (2.0, "b")
    assert worst([(2.0, "b"), (1.0, "a")]) == (2.0, "b")
    assert worst([(-1.0, "a"), (-2.0, "b")], lowest=True) == (-2.0, "b")
    assert worst([(-2.0, "b"), (-1.0, "a")], lowest=True) == (-2.0, "b")


def test_stretch_limits_the_search():
    print("a spike outside the stretch is not counted")
    time, traces = stress_traces()
    traces["tp"] = np.where(time > 1.5e-9, 3.0, traces["tp"])
    result = terminal_stress(traces, [("m1", 1, "tp", "hi", "0", "0")], [("v1", "gate", "well")], 0, 1.4e-9)
    assert result["vds"][0] < 1.6


def test_missing_node_fails():
    print("a device on a node with no trace")
    time, traces = stress_traces()
    with pytest.raises(MeasureError, match="nowhere"):
        terminal_stress(traces, [("m1", 1, "nowhere", "hi", "0", "0")], [("v1", "gate", "well")], 0, 2e-9)


def test_garbled_trace_fails():
    print("a trace with a NaN in it")
    time, traces = stress_traces()
    traces["tp"][100] = np.nan
    with pytest.raises(MeasureError, match="finite"):
        terminal_stress(traces, [("m1", 1, "tp", "hi", "0", "0")], [("v1", "gate", "well")], 0, 2e-9)


def test_last_cycles():
    print("last 4 whole cycles of a 2.5 GHz sine")
    time = np.arange(0, 10e-9, 5e-12)
    wave = np.sin(2 * np.pi * 2.5e9 * time + 0.5)
    start, stop = last_cycles(time, wave, 4)
    assert stop - start == pytest.approx(1.6e-9, rel=1e-3)
    assert stop > 9.5e-9


# Band change counts


def crossings_of(segments, start=0.0, stop=3e-6):
    """Rising crossings of an oscillator whose frequency is piecewise constant: [(until, hertz), ...]."""
    times, phase, now = [], 0.0, start
    for until, hertz in segments:
        while True:
            step = (np.floor(phase) + 1 - phase) / hertz
            if now + step > min(until, stop):
                phase += (min(until, stop) - now) * hertz
                now = min(until, stop)
                break
            now += step
            phase = np.floor(phase) + 1
            times.append(now)
    return np.array(times)


def test_cycles_between_known():
    print("2.4 GHz over 100 ns is 240 cycles")
    crossings = crossings_of([(1e-6, 2.4e9)])
    assert cycles_between(crossings, 100e-9, 200e-9) == pytest.approx(240, abs=1e-6)


def test_count_difference_transient_only():
    print("10 MHz fast for 50 ns of the window: 0.5 cycles, 0.125 counts, nothing computed")
    settled = crossings_of([(3e-6, 2.4e9)])
    changed = crossings_of([(150e-9, 2.41e9), (3e-6, 2.4e9)])
    simulated, computed = count_difference(changed, settled, 100e-9, 500e-9, 2.66e-6, 100e-9)
    assert simulated == pytest.approx(0.125, abs=1e-3)
    assert computed == pytest.approx(0.0, abs=1e-3)


def test_count_difference_offset_is_extended():
    print("1 MHz slow throughout: the rest of the window is computed from the last 100 ns")
    settled = crossings_of([(3e-6, 2.4e9)])
    changed = crossings_of([(3e-6, 2.399e9)])
    simulated, computed = count_difference(changed, settled, 100e-9, 500e-9, 2.66e-6, 100e-9)
    assert simulated == pytest.approx(-0.1, abs=2e-3)
    assert computed == pytest.approx(-0.54, abs=2e-3)


def test_count_difference_short_run_fails():
    print("crossings that stop before the simulated part ends")
    settled = crossings_of([(3e-6, 2.4e9)])
    changed = crossings_of([(300e-9, 2.4e9)], stop=300e-9)
    with pytest.raises(MeasureError, match="span"):
        count_difference(changed, settled, 100e-9, 500e-9, 2.66e-6, 100e-9)


# Plate settling


def plate_wave(tau, step=0.7, stop=60e-9, hertz=2.4e9):
    time = np.arange(0, stop, 5e-12)
    change = 20e-9
    decay = np.where(time > change, step * np.exp(-(time - change) / tau), step)
    wave = 0.3 + decay + 0.4 * np.sin(2 * np.pi * hertz * time)
    crossings = np.arange(1, int(stop * hertz)) / hertz
    return time, wave, crossings, change


def test_settle_time_known():
    print("0.7 V decaying with 2 ns and 4 ns: 4.25 time constants to 10 mV")
    for tau in (2e-9, 4e-9):
        time, wave, crossings, change = plate_wave(tau)
        assert settle_time(time, wave, crossings, change, 0.01, 10e-9) == pytest.approx(
            tau * np.log(70), abs=0.5e-9)


def test_settle_time_rising_step():
    print("a plate that rises to its level settles as one that falls")
    time, wave, crossings, change = plate_wave(2e-9, step=-0.7)
    assert settle_time(time, wave, crossings, change, 0.01, 10e-9) == pytest.approx(2e-9 * np.log(70), abs=0.5e-9)


def test_cycle_means_remove_the_swing():
    print("a sine about 0.3 V averages to 0.3 V over each whole cycle")
    time = np.arange(0, 10e-9, 5e-12)
    crossings = np.arange(1, 20) / 2.4e9
    middles, means = cycle_means(time, 0.3 + 0.5 * np.sin(2 * np.pi * 2.4e9 * time), crossings)
    assert np.allclose(means, 0.3, atol=1e-4)


def test_unsettled_plate_fails():
    print("a plate still ramping at the end of the run")
    time, wave, crossings, change = plate_wave(2e-9)
    wave = wave + 0.01e9 * time
    with pytest.raises(MeasureError, match="final value"):
        settle_time(time, wave, crossings, change, 0.01, 10e-9)


def test_garbled_plate_fails():
    print("a plate trace with a NaN in it")
    time, wave, crossings, change = plate_wave(2e-9)
    wave[500] = np.nan
    with pytest.raises(MeasureError, match="finite"):
        settle_time(time, wave, crossings, change, 0.01, 10e-9)
