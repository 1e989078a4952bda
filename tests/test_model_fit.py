"""Block fit tests"""
import math
import sys
import types
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import model_fit  # noqa: E402
from model_fit import FitError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.8


def test_parameters_round_trip(tmp_path):
    print("parameters file written and read back")
    values = {"corner": "ss_hot", "vdd": 1.71, "vco_tune_v": [0.5, 0.7, 0.9], "pump_code_fit": 4,
              "pump_up": 2.9e-4}
    path = tmp_path / "parameters.txt"
    path.write_text(model_fit.format_parameters(values, ["fits at ss_hot"]))
    assert path.read_text().startswith("# fits at ss_hot\ncorner = ss_hot\n")
    read = model_fit.read_parameters(path)
    assert read == {"corner": "ss_hot", "vdd": 1.71, "vco_tune_v": [0.5, 0.7, 0.9], "pump_code_fit": 4.0,
                    "pump_up": 2.9e-4}


def test_parameters_case_file():
    print("hand-written parameters file")
    values = model_fit.read_parameters(CASES / "model_parameters.txt")
    assert values["pump_up"] == pytest.approx(296.3e-6)
    assert values["vco_tune_c"][0] == pytest.approx(2.1e-13)
    assert values["corner"] == "tt"


def test_garbled_parameters_fail():
    print("a line without '=' is refused with its line number")
    with pytest.raises(FitError, match=":4: not a 'name = value' line"):
        model_fit.read_parameters(CASES / "model_parameters_garbled.txt")


def test_missing_parameters_file_fails(tmp_path):
    print("a missing parameters file is refused")
    with pytest.raises(FitError, match="no parameters file"):
        model_fit.read_parameters(tmp_path / "absent.txt")


@pytest.mark.parametrize("line", ["pump_up = 3e-4 x", "pump_up = nan", "Pump_Up = 1"])
def test_bad_parameter_values_fail(tmp_path, line):
    print(f"refused: {line}")
    path = tmp_path / "parameters.txt"
    path.write_text(f"corner = tt\n{line}\n")
    with pytest.raises(FitError):
        model_fit.read_parameters(path)


def test_repeated_parameter_fails(tmp_path):
    path = tmp_path / "parameters.txt"
    path.write_text("vdd = 1.8\nvdd = 1.71\n")
    with pytest.raises(FitError, match="twice"):
        model_fit.read_parameters(path)


NETLIST = """.subckt pfd vdd vss ref div up upb dn dnb
+ rst_n
.ends
.subckt vco_varactor tank_p tank_n vtune
.ends
"""


def test_instance_by_port_name():
    print("instances connect by port name, and one spare port takes the spare net")
    nets = {"vdd": "vdd", "vss": "0", "ref": "r", "div": "d", "up": "u", "upb": "ub", "dn": "n", "dnb": "nb"}
    assert model_fit.instance("x1", "pfd", NETLIST, nets, spare="reset") == "x1 vdd 0 r d u ub n nb reset pfd\n"
    with pytest.raises(FitError, match="rst_n"):
        model_fit.instance("x1", "pfd", NETLIST, nets)
    with pytest.raises(FitError, match="no subckt"):
        model_fit.instance("x1", "nokit_cell", NETLIST, nets)


def filter_response(frequency, r1, c1, c2, r3, c3):
    s = 2j * np.pi * frequency
    zero = 1 / (1 + s * r1 * c1)
    tune = 1 / (1 + s * r3 * c3)
    admittance = s * (c2 + c1 * zero + c3 * tune)
    return zero, tune, admittance


def test_filter_values_known_network():
    print("filter values from the responses of a known network")
    frequency = np.logspace(3, 8, 11)
    known = (9.0e3, 231e-12, 2.91e-12, 22.0e3, 0.75e-12)
    values = model_fit.filter_values(frequency, *filter_response(frequency, *known))
    for key, expected in zip(("filter_r1", "filter_c1", "filter_c2", "filter_r3", "filter_c3"), known):
        assert values[key] == pytest.approx(expected, rel=1e-6), key


def test_filter_values_swapped_sections():
    print("unequal sections in both orders stay apart")
    frequency = np.logspace(3, 8, 11)
    known = (22.0e3, 100e-12, 5e-12, 9.0e3, 2e-12)
    values = model_fit.filter_values(frequency, *filter_response(frequency, *known))
    assert values["filter_r1"] == pytest.approx(22.0e3, rel=1e-6)
    assert values["filter_r3"] == pytest.approx(9.0e3, rel=1e-6)
    assert values["filter_c3"] == pytest.approx(2e-12, rel=1e-6)


def test_filter_values_wrong_network_fails():
    print("a response the network cannot give is refused")
    frequency = np.logspace(3, 8, 11)
    zero, tune, admittance = filter_response(frequency, 9.0e3, 231e-12, 2.91e-12, 22.0e3, 0.75e-12)
    admittance = admittance + 1e-4
    with pytest.raises(FitError):
        model_fit.filter_values(frequency, zero, tune, admittance)


def test_filter_values_short_data_fails():
    with pytest.raises(FitError, match="three frequencies"):
        model_fit.filter_values([1e3, 1e4], [1, 1], [1, 1], [1j, 1j])


def clock_record(delay, ratio=24, frequency=2.446e9, periods=4, buffer=60e-12, step=2e-12):
    """Tank, buffered clock and a divider output that rises `delay` after every ratio-th tank edge."""
    time = np.arange(0, (periods * ratio + 8) / frequency, step)
    tank = np.sin(2 * np.pi * frequency * time)
    clock = VDD * (np.sin(2 * np.pi * frequency * (time - buffer)) > 0)
    tank_edges = np.arange(1, periods * ratio + 8) / frequency
    divider_edges = tank_edges[3::ratio][:periods] + delay
    divider = np.zeros_like(time)
    for edge in divider_edges:
        divider[(time >= edge) & (time < edge + 2e-9)] = VDD
    return {"time": time, "tank_p": tank / 2, "tank_n": -tank / 2, "ck_div": clock, "div_clk": divider}


@pytest.mark.parametrize("delay", [250e-12, 380e-12])
def test_divider_delay_known(delay):
    print(f"divider delay of {delay * 1e12:.0f} ps")
    assert model_fit.divider_delay(clock_record(delay), VDD) == pytest.approx(delay, abs=3e-12)


def test_divider_delay_wrong_ratio_fails():
    print("a divider that counts 23 where 24 is set is refused")
    with pytest.raises(FitError, match="not 24"):
        model_fit.divider_delay(clock_record(300e-12, ratio=23), VDD)


def test_divider_delay_too_few_edges_fails():
    with pytest.raises(FitError, match="at least 3"):
        model_fit.divider_delay(clock_record(300e-12, periods=2), VDD)


def pump_record(up=250e-6, down=265e-6, offset=32e-6, overlap=0.5e-9, injection=0.0, dead_zone=0.0):
    """Filter current and switch commands of the pump run, with known currents, overlap and charge per cycle."""
    schedule = model_fit.pump_schedule()
    time = np.arange(0, schedule["stop"], 2e-12)
    current = np.zeros_like(time)
    up_wave = np.zeros_like(time)
    dn_wave = np.zeros_like(time)
    for reference, divider in zip(schedule["reference"], schedule["divider"]):
        end = max(reference, divider) + overlap
        up_on = (time >= reference) & (time < end)
        dn_on = (time >= divider) & (time < end)
        up_wave[up_on] = VDD
        dn_wave[dn_on] = VDD
        if abs(divider - reference) >= dead_zone:
            current += up * up_on - down * dn_on
        current += injection / 1e-9 * ((time >= reference + 3e-9) & (time < reference + 4e-9))
    current -= offset * (time >= schedule["offset_on"])
    current += 1e-7
    return {"time": time, "current": current, "up": up_wave, "dn": dn_wave}, schedule


def with_vdd(record):
    data, schedule = record
    return data, VDD, schedule


def test_pump_figures_known():
    print("pump slopes, offset and overlap from a record with known values, 0.1 uA of leakage against the offset")
    record, schedule = pump_record()
    figures = model_fit.pump_figures(record, VDD, schedule)
    assert figures["pump_up"] == pytest.approx(250e-6, rel=1e-3)
    assert figures["pump_down"] == pytest.approx(265e-6, rel=1e-3)
    assert figures["pump_offset"] == pytest.approx(31.9e-6, rel=1e-3)
    assert figures["pump_overlap"] == pytest.approx(0.5e-9, abs=10e-12)
    assert figures["pump_code_fit"] == 4


def test_pump_charge_per_cycle_goes_into_the_offset():
    print("a fixed charge each cycle reads as offset current, -5 fC a cycle as 0.5 uA more offset")
    record, schedule = pump_record(injection=-5e-15)
    figures = model_fit.pump_figures(record, VDD, schedule)
    assert figures["pump_offset"] == pytest.approx(32.4e-6, rel=1e-3)
    assert figures["pump_up"] == pytest.approx(250e-6, rel=1e-3)


def test_pump_figures_unequal_both_orders():
    print("up above down and down above up")
    figures = model_fit.pump_figures(*with_vdd(pump_record(up=320e-6, down=280e-6)))
    assert figures["pump_up"] > figures["pump_down"]
    figures = model_fit.pump_figures(*with_vdd(pump_record(up=280e-6, down=320e-6)))
    assert figures["pump_up"] < figures["pump_down"]


def test_pump_swapped_sign_fails():
    print("a pump whose up current sinks is refused")
    with pytest.raises(FitError, match="wrong sign"):
        model_fit.pump_figures(*with_vdd(pump_record(up=-300e-6)))


def test_pump_dead_zone_fails():
    print("a pump that ignores offsets below 0.5 ns is not two straight lines")
    with pytest.raises(FitError, match="straight lines"):
        model_fit.pump_figures(*with_vdd(pump_record(dead_zone=0.5e-9)))


def test_pump_without_overlap_fails():
    print("a detector whose outputs never overlap is refused")
    record, schedule = pump_record()
    first = schedule["reference"][0]
    record["dn"][(record["time"] > first - 1e-9) & (record["time"] < first + 4e-9)] = 0
    with pytest.raises(FitError, match="overlap"):
        model_fit.pump_figures(record, VDD, schedule)


def test_pump_schedule_alternates_about_zero():
    schedule = model_fit.pump_schedule()
    assert np.all(np.diff(schedule["reference"]) == pytest.approx(model_fit.REFERENCE_PERIOD))
    assert schedule["offsets"][0] == 0
    assert np.all(np.sign(schedule["offsets"][1::2]) == 1) and np.all(np.sign(schedule["offsets"][2::2]) == -1)
    assert schedule["quiet"][0] > schedule["reference"][-1] + 2e-9
    assert schedule["offset_window"][0] > schedule["offset_on"]


def envelope_record(rise=30e-9, start=0.1e-9, stop=100e-9, frequency=2.4e9, swing=1.0):
    """Tank whose swing grows linearly to its final value `rise` after start."""
    time = np.arange(0, stop, 5e-12)
    envelope = swing * np.clip((time - start) / rise, 0.002, 1.0)
    return time, envelope * np.sin(2 * np.pi * frequency * time)


@pytest.mark.parametrize("rise", [20e-9, 50e-9])
def test_oscillator_start_known(rise):
    print(f"oscillator swing reaching 90 % at {0.9 * rise * 1e9:.0f} ns")
    time, differential = envelope_record(rise)
    assert model_fit.start_time(time, differential, 0.1e-9, tail=10e-9) == pytest.approx(0.9 * rise, abs=0.3e-9)


def test_oscillator_start_unsettled_fails():
    print("a swing still growing in the tail is refused")
    time, differential = envelope_record(120e-9)
    with pytest.raises(FitError, match="tail"):
        model_fit.start_time(time, differential, 0.1e-9, tail=10e-9)


def test_oscillator_that_never_runs_fails():
    time = np.arange(0, 100e-9, 5e-12)
    with pytest.raises(Exception):
        model_fit.start_time(time, 1e-3 * np.ones_like(time), 0.1e-9, tail=10e-9)


def test_window_absent_says_so(tmp_path):
    print("without a lock window cell the window fit gives nothing")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    assert model_fit.fit_window({"netlist": netlist}, tmp_path) is None


def ramp_pulses(time, starts, ends, edge=50e-12):
    """0 to VDD pulses with linear edges of `edge` centred on each start and end."""
    values = np.zeros_like(time)
    for start, end in zip(starts, ends):
        rise = np.clip((time - start + edge / 2) / edge, 0, 1)
        fall = np.clip((time - end + edge / 2) / edge, 0, 1)
        values = np.maximum(values, VDD * (rise - fall))
    return values


def sequence_record(ends, limit, period=10e-9, first=5e-9):
    """Reference edges every period, UP from 0.1 ns after each edge to each end, and in_window low for a pulse
    whose end is past `limit`, from 0.4 ns after that end until the next pulse ends in window."""
    time = np.arange(0, first + (len(ends) + 0.5) * period, 2e-12)
    starts = first + period * np.arange(len(ends) + 1)
    ref = ramp_pulses(time, starts, starts + 5e-9)
    up = ramp_pulses(time, starts[:-1] + 0.1e-9, starts[:-1] + np.asarray(ends))
    in_window = np.full_like(time, VDD)
    for start, end in zip(starts, ends):
        if end > limit:
            in_window[time >= start + end + 0.4e-9] = 0.0
        else:
            in_window[time >= start + end + 0.2e-9] = VDD
    return {"time": time, "ref": ref, "up": up, "in_window": in_window}


def test_pulse_ends_and_readings_known():
    print("pulses ending 3.50 to 3.70 ns after ref, window edge at 3.61 ns")
    ends = [3.50e-9, 3.58e-9, 3.62e-9, 3.70e-9]
    found, readings = model_fit.pulse_ends(sequence_record(ends, 3.61e-9), VDD, 4)
    assert found == pytest.approx(ends, abs=2e-12)
    assert list(readings) == [True, True, False, False]


def test_pulse_ends_read_each_pulse_on_the_next_edge():
    print("a pulse out of window between two in window reads out on its own edge only")
    ends = [3.0e-9, 4.0e-9, 3.0e-9]
    _, readings = model_fit.pulse_ends(sequence_record(ends, 3.5e-9), VDD, 3)
    assert list(readings) == [True, False, True]


def test_pulse_ends_garbled_records_fail():
    print("a cycle with two UP pulses, an UP that never ends, and too few edges")
    data = sequence_record([3.0e-9, 3.2e-9], 3.5e-9)
    doubled = dict(data, up=np.maximum(data["up"], ramp_pulses(data["time"], [19e-9], [19.5e-9])))
    with pytest.raises(FitError, match="not one"):
        model_fit.pulse_ends(doubled, VDD, 2)
    stuck = dict(data, up=np.where(data["time"] > 15.05e-9, VDD, data["up"]))
    with pytest.raises(FitError):
        model_fit.pulse_ends(stuck, VDD, 2)
    with pytest.raises(FitError, match="reference edges"):
        model_fit.pulse_ends(data, VDD, 3)
    with pytest.raises(FitError):
        model_fit.pulse_ends(dict(data, up=np.full_like(data["time"], np.nan)), VDD, 2)


@pytest.mark.parametrize("order", [1, -1])
def test_window_bracket_known_in_both_orders(order):
    print(f"bracket of 3.60 and 3.62 ns, pulses given {'ascending' if order > 0 else 'descending'}")
    ends = np.array([3.56e-9, 3.58e-9, 3.60e-9, 3.62e-9, 3.64e-9])[::order]
    readings = np.array([True, True, True, False, False])[::order]
    assert model_fit.window_bracket(ends, readings) == pytest.approx((3.60e-9, 3.62e-9))


def test_window_bracket_one_sided():
    print("every pulse in, then every pulse out")
    assert model_fit.window_bracket([3.5e-9, 3.6e-9], [True, True]) == (3.6e-9, None)
    assert model_fit.window_bracket([3.5e-9, 3.6e-9], [False, False]) == (None, 3.5e-9)


@pytest.mark.parametrize("ends, readings", [
    ([3.5e-9, 3.6e-9, 3.7e-9], [True, False, True]),
    ([3.5e-9, 3.6e-9], [True]),
    ([3.5e-9], [True]),
    ([3.5e-9, np.nan], [True, False]),
    ([3.5e-9, -3.6e-9], [True, False]),
])
def test_window_bracket_garbled_fails(ends, readings):
    print(f"refused: ends {ends}, readings {readings}")
    with pytest.raises(FitError):
        model_fit.window_bracket(ends, readings)


def estimate_record(trip=3.55e-9, gate_delay=100e-12, lead=6e-9, offset=0.72e-9):
    """A pulse in window, then a long UP pulse on which `long` rises `trip` after its reference edge."""
    time = np.arange(0, 26e-9, 2e-12)
    ref = ramp_pulses(time, [5e-9, 15e-9, 25e-9], [10e-9, 20e-9, 30e-9])
    ends = [7.8e-9, 15e-9 + lead + offset]
    up = ramp_pulses(time, [5.1e-9, 15.1e-9], ends)
    either = ramp_pulses(time, [5.15e-9, 15.15e-9], [end + gate_delay for end in ends])
    long = ramp_pulses(time, [15e-9 + trip], [24e-9])
    return {"time": time, "ref": ref, "up": up, "either": either, "long": long}


@pytest.mark.parametrize("trip, gate_delay", [(3.55e-9, 100e-12), (3.9e-9, 60e-12)])
def test_window_estimate_known(trip, gate_delay):
    print(f"long rises {trip * 1e9:.2f} ns after ref, either ends {gate_delay * 1e12:.0f} ps after UP")
    end, long_end = model_fit.window_estimate(estimate_record(trip, gate_delay), VDD)
    assert end == pytest.approx(trip - gate_delay, abs=2e-12)
    assert long_end == pytest.approx(6.72e-9, abs=2e-12)


def test_window_estimate_untripped_fails():
    print("a long pulse on which long never rises")
    data = estimate_record()
    data["long"] = np.where(data["time"] > 14e-9, 0.0, data["long"])
    data["long"][0] = VDD
    with pytest.raises(FitError, match="never trips"):
        model_fit.window_estimate(data, VDD)


def test_window_estimate_garbled_fails():
    print("either flat, and UP that never ends before the long pulse")
    data = estimate_record()
    with pytest.raises(FitError):
        model_fit.window_estimate(dict(data, either=np.zeros_like(data["time"])), VDD)
    with pytest.raises(FitError, match="not one"):
        model_fit.window_estimate(dict(data, up=np.where(data["time"] > 5.2e-9, VDD, data["up"])), VDD)


def test_lead_sequence_about_the_centre():
    print("8 leads 20 ps apart about 2.9 ns")
    leads = model_fit.lead_sequence(2.9e-9, 20e-12, 8)
    assert leads[0] == pytest.approx(2.83e-9) and leads[-1] == pytest.approx(2.97e-9)
    assert np.diff(leads) == pytest.approx(np.full(7, 20e-12))
    with pytest.raises(FitError):
        model_fit.lead_sequence(2.9e-9, -20e-12, 8)


def test_window_deck_places_a_settling_pulse_and_the_leads():
    print("leads 2.90 and 2.92 ns after a settling pulse, and the long pulse estimate without one")
    calls = []
    fake = types.SimpleNamespace(FIRST_EDGE=5e-9, PERIOD=10e-9,
                                 deck=lambda *arguments: calls.append(arguments) or "deck")
    deck, allow = model_fit.window_deck(fake, {}, "", [2.90e-9, 2.92e-9], "train")
    edges, stop = calls[0][2], calls[0][4]
    assert edges == pytest.approx([7.90e-9, 17.90e-9, 27.92e-9])
    assert stop == pytest.approx(35.5e-9)
    assert allow == "Timestep too small; time = 3.55e-08,"
    model_fit.window_deck(fake, {}, "", [0.0, 6e-9], "estimate", ("xwindow.long",), settle=False)
    assert calls[1][2] == pytest.approx([5e-9, 21e-9]) and calls[1][5] == ("xwindow.long",)


def test_bias_instance_loads_spare_outputs():
    print("bias outputs that feed no block of the deck sink from a diode, a new output included")
    netlist = ".subckt bias vdd vss en ib_vco ib_cp ib_amp ib_win\n.ends\n"
    text = model_fit.bias_instance(netlist, "en_bias", ("ib_cp", "ib_amp"))
    assert text.startswith("xbias vdd 0 en_bias ib_vco ib_cp ib_amp ib_win bias\n")
    assert "xload_ib_vco" in text and "xload_ib_win" in text
    assert "xload_ib_cp" not in text and "xload_ib_amp" not in text
