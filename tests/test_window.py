"""Lock window measurement tests"""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import spice
import window

CASES = ROOT / "tests" / "cases"
VDD = 1.8
COLUMNS = ["ref", "div", "up", "in_window", "supply"]


def pulses(time, starts, width, edge=50e-12):
    """0 to VDD pulses with linear edges of `edge` centred on each start and end."""
    values = np.zeros_like(time)
    for start in starts:
        rise = np.clip((time - start + edge / 2) / edge, 0, 1)
        fall = np.clip((time - start - width + edge / 2) / edge, 0, 1)
        values = np.maximum(values, VDD * (rise - fall))
    return values


def trace(up_starts, up_width, window_falls_at, window_rises_at=None):
    """Record with reference edges at 5, 15 and 25 ns and in_window stepping at the given times."""
    time = np.linspace(0, 26e-9, 26001)
    ref = pulses(time, [5e-9, 15e-9, 25e-9], 5e-9)
    up = pulses(time, up_starts, up_width)
    level = np.ones_like(time) if window_rises_at is None else np.zeros_like(time)
    step_at = window_falls_at if window_rises_at is None else window_rises_at
    edge = np.clip((time - step_at + 25e-12) / 50e-12, 0, 1)
    in_window = VDD * (level - edge if window_rises_at is None else edge)
    return {"time": time, "ref": ref, "div": np.zeros_like(time), "up": up, "in_window": in_window,
            "supply": np.zeros_like(time)}


def test_crossings_of_a_triangle():
    print("triangle 0 to 1 V over 1 ns and back, crossings of 0.25 V")
    time = np.linspace(0, 4e-9, 4001)
    values = 1 - np.abs((time % 2e-9) - 1e-9) / 1e-9
    rising = window.crossings(time, values, 0.25, True)
    falling = window.crossings(time, values, 0.25, False)
    assert rising == pytest.approx([0.25e-9, 2.25e-9], abs=1e-13)
    assert falling == pytest.approx([1.75e-9, 3.75e-9], abs=1e-13)


def test_pulse_width_and_end():
    print("UP pulse of 2.6 ns starting 0.4 ns after the second reference edge")
    data = trace([5.4e-9, 15.4e-9], 2.6e-9, 19e-9)
    width, end = window.up_pulse(data, VDD)
    assert width == pytest.approx(2.6e-9, abs=2e-12)
    assert end == pytest.approx(3.0e-9, abs=2e-12)


def test_pulse_width_needs_a_pulse():
    print("flat UP")
    data = trace([], 1e-9, 19e-9)
    with pytest.raises(window.MeasureError):
        window.up_pulse(data, VDD)


@pytest.mark.parametrize("falls_at, expected", [(18.2e-9, False), (25.4e-9, True)])
def test_reading_at_the_third_reference_edge(falls_at, expected):
    print(f"in_window falls at {falls_at * 1e9:.1f} ns, read at 25 ns")
    data = trace([5e-9, 15e-9], 0.3e-9, falls_at)
    assert window.reading(data, VDD) is expected


def test_reading_sees_a_rise():
    print("in_window rises at 17 ns, read at 25 ns")
    data = trace([5e-9, 15e-9], 0.3e-9, None, window_rises_at=17e-9)
    assert window.reading(data, VDD) is True


def test_decision_delay_from_the_second_edge():
    print("in_window falls 3.2 ns after the second reference edge")
    data = trace([5e-9, 15e-9], 6e-9, 18.2e-9)
    assert window.decision_delay(data, "ref", VDD) == pytest.approx(3.2e-9, abs=2e-12)


def test_decision_delay_needs_a_fall():
    print("in_window never falls")
    data = trace([5e-9, 15e-9], 6e-9, 40e-9)
    with pytest.raises(window.MeasureError):
        window.decision_delay(data, "ref", VDD)


def test_trace_read_back_from_a_file(tmp_path):
    print("synthetic record written as ngspice wrdata and read back")
    data = trace([5.3e-9, 15.3e-9], 2.2e-9, 18.5e-9)
    columns = [data["time"]]
    for name in COLUMNS:
        columns += [data["time"], data[name]]
    np.savetxt(tmp_path / "lead.txt", np.column_stack(columns[1:]))
    back = spice.read_wrdata(tmp_path / "lead.txt", COLUMNS)
    assert window.up_pulse(back, VDD)[0] == pytest.approx(2.2e-9, abs=2e-12)
    assert window.reading(back, VDD) is False


def test_garbled_case_file_raises():
    print("garbled data file")
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(CASES / "window_garbled.txt", COLUMNS)


def test_missing_case_file_raises():
    print("missing data file")
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(CASES / "window_absent.txt", COLUMNS)


def test_bisect_brackets_the_edge_of_the_window():
    print("window ends at 2.3 ns, searched from 0 to 5 ns in 8 steps")
    low, high, tried = window.bisect(lambda lead: lead < 2.3e-9, 0.0, 5e-9, 8)
    assert low < 2.3e-9 <= high
    assert high - low == pytest.approx(5e-9 / 2 ** 8)
    assert len(tried) == 10


@pytest.mark.parametrize("rule", [lambda lead: lead > 2.3e-9, lambda lead: True, lambda lead: False])
def test_bisect_needs_in_at_the_low_end_and_out_at_the_high_end(rule):
    print("inverted, always in and always out")
    with pytest.raises(window.MeasureError):
        window.bisect(rule, 0.0, 5e-9, 8)


def test_bad_records_raise():
    print("short, non-finite and backward records")
    with pytest.raises(window.MeasureError):
        window.crossings(np.array([0.0]), np.array([0.0]), 0.9, True)
    with pytest.raises(window.MeasureError):
        window.crossings(np.array([0.0, 1.0, 2.0]), np.array([0.0, np.nan, 1.8]), 0.9, True)
    with pytest.raises(window.MeasureError):
        window.crossings(np.array([2.0, 1.0, 0.0]), np.array([0.0, 1.0, 1.8]), 0.9, True)
    with pytest.raises(window.MeasureError):
        window.level_at(np.array([0.0, 1.0]), np.array([0.0, 1.8]), 2.0)


NETLIST = """.subckt pfd vdd vss ref div up upb
+ dn dnb rst_n
.ends
.subckt lock_window vdd vss upb dnb ib in_window
.ends
"""


def test_instances_connect_by_port_name():
    print("detector with a reset port on a continuation line, window as built")
    nets = {"vdd": "vdd", "vss": "0", "ref": "ref", "div": "div", "up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb"}
    line = window.instance(NETLIST, "pfd", "xpfd", nets)
    assert line == "xpfd vdd 0 ref div up upb dn dnb vdd pfd"
    nets = {"vdd": "vdd_window", "vss": "0", "upb": "upb", "dnb": "dnb", "ib": "ib_win", "in_window": "in_window"}
    assert window.instance(NETLIST, "lock_window", "xwindow", nets) == "xwindow vdd_window 0 upb dnb ib_win in_window lock_window"


def test_instances_refuse_unknown_ports_and_cells():
    print("window port without a net, and a cell missing from the netlist")
    with pytest.raises(window.MeasureError):
        window.instance(NETLIST, "lock_window", "xwindow", {"vdd": "vdd", "vss": "0"})
    with pytest.raises(window.MeasureError):
        window.instance(NETLIST, "nokit_cell", "xcell", {})


def test_divider_source_edges_in_order():
    print("divider edges at 5 and 21 ns")
    line = window.div_source([5e-9, 21e-9], VDD)
    values = [float(word) for word in line.split("pwl(")[1].rstrip(")").split()]
    times = values[0::2]
    assert times == sorted(times)
    assert times[1] == pytest.approx(5e-9)
    assert times[5] == pytest.approx(21e-9)
    assert max(values[1::2]) == VDD
