"""Clock phase of the counter hold run"""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from vco import clock_start  # noqa: E402


def test_clock_start_centres_one_instant():
    # An instant 3.4 ns in, on a 1 ns clock from 1 ns, sits best half a period from the edges
    start = clock_start(1e-9, [3.4e-9], 1e-9)
    phase = (3.4e-9 - start) % 1e-9
    assert phase == pytest.approx(0.5e-9, abs=0.02e-9)
    assert 1e-9 <= start < 2e-9


def test_clock_start_balances_two_instants():
    # Instants 0.3 periods apart are each best 0.35 periods from the nearest edge
    period = 2e-9
    instants = [5.0e-9, 5.0e-9 + 0.3 * period]
    start = clock_start(period, instants, 1e-9)
    margins = [min((t - start) % period, period - (t - start) % period) for t in instants]
    assert min(margins) == pytest.approx(0.35 * period, abs=0.02 * period)
    assert clock_start(period, instants[::-1], 1e-9) == pytest.approx(start)


def test_clock_start_rejects_bad_input():
    with pytest.raises(ValueError):
        clock_start(0.0, [1e-9], 0.0)
    with pytest.raises(ValueError):
        clock_start(1e-9, [], 0.0)


# Synthetic counter runs for window_count

import numpy as np  # noqa: E402

import spice  # noqa: E402
import vco_measure  # noqa: E402
from vco import COUNT_OUTPUTS, since_preset, window_count  # noqa: E402

VDD = 1.8


def counter_trace(period, window, value_after, read_switch=None, stop=200e-9, step=1e-11):
    """ps_out from 2 ns on, a window pulse, and outputs that show 0 until read_switch and value_after from then."""
    time = np.arange(0.0, stop, step)
    phase = ((time - 2e-9) % period) / period
    clock = np.where((time >= 2e-9) & (phase < 0.5), VDD, 0.0)
    trace = {"time": time, "ps_out": clock,
             "window": np.where((time >= window[0]) & (time < window[1]), VDD, 0.0)}
    switch = window[1] if read_switch is None else read_switch
    for index, name in enumerate(COUNT_OUTPUTS):
        bit = len(COUNT_OUTPUTS) - 1 - index
        trace[name] = np.where(time >= switch, VDD * ((value_after >> bit) & 1), 0.0)
    return trace


def test_window_count_counts_the_edges_inside_the_window():
    # Rising edges at 2, 12, 22 ... ns; the window from 25 to 95 ns holds 32, 42 ... 92, 7 edges
    trace = counter_trace(10e-9, (25e-9, 95e-9), 7)
    result = window_count(trace, VDD, [150e-9], "test")
    assert result["exact"] == 7
    assert result["values"] == [7]
    assert result["frequency"] == pytest.approx(100e6, rel=1e-3)


def test_window_count_doubles_with_the_clock_rate():
    trace = counter_trace(5e-9, (25e-9, 95e-9), 14)
    assert window_count(trace, VDD, [150e-9], "test")["exact"] == 14


def test_window_count_reads_each_instant():
    # Outputs show 0 until 100 ns and 1023 after
    trace = counter_trace(10e-9, (25e-9, 95e-9), 1023, read_switch=100e-9)
    result = window_count(trace, VDD, [98e-9, 150e-9], "test")
    assert result["values"] == [0, 1023]


def test_since_preset_counts_across_the_wrap():
    # From the preset of 1016, 1023 is 7 counts on and 0 is 3080, past the wrap at 4096
    assert since_preset(1023) == 7
    assert since_preset(0) == 3080
    assert since_preset(1016) == 0


def test_window_count_margin_is_the_nearer_window_edge_in_either_order():
    # Start 1 ns after an edge and stop 3 ns before one, then the other way round
    early = window_count(counter_trace(10e-9, (23e-9, 89e-9), 7), VDD, [150e-9], "test")
    late = window_count(counter_trace(10e-9, (29e-9, 91e-9), 7), VDD, [150e-9], "test")
    assert early["margin"] == pytest.approx(1e-9, abs=2e-11)
    assert late["margin"] == pytest.approx(1e-9, abs=2e-11)


def test_window_count_refuses_a_window_that_never_closes():
    trace = counter_trace(10e-9, (25e-9, 300e-9), 7)
    with pytest.raises(spice.SimulationError):
        window_count(trace, VDD, [150e-9], "test")


def test_window_count_refuses_an_inverted_window():
    # A window low from 25 to 95 ns falls before it rises
    trace = counter_trace(10e-9, (25e-9, 95e-9), 7)
    trace["window"] = VDD - trace["window"]
    with pytest.raises(spice.SimulationError):
        window_count(trace, VDD, [150e-9], "test")


def test_window_count_refuses_a_read_outside_the_run():
    trace = counter_trace(10e-9, (25e-9, 95e-9), 7)
    with pytest.raises(spice.SimulationError):
        window_count(trace, VDD, [250e-9], "test")


def test_window_count_refuses_an_output_between_levels():
    trace = counter_trace(10e-9, (25e-9, 95e-9), 7)
    trace["count3"] = np.full_like(trace["time"], 0.5 * VDD)
    with pytest.raises(vco_measure.MeasureError):
        window_count(trace, VDD, [150e-9], "test")
