"""Model measurement tests"""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import model_measure as measure  # noqa: E402
from model_measure import MeasurementError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 10e-9
RATIO = 24.46


def parameters():
    return measure.read_parameters(CASES / "model_params_tt.txt")


def test_parameters_read_and_written_back(tmp_path):
    print("parameters file round trip")
    values = parameters()
    assert values["corner"] == "tt"
    assert values["filter_c1"] == pytest.approx(231e-12)
    assert values["vco_tune_v"].tolist() == pytest.approx([0.45, 0.675, 0.9, 1.125, 1.35])
    measure.write_parameters(tmp_path / "copy.txt", values, ["written back"])
    assert "vco_lock_band = 11\n" in (tmp_path / "copy.txt").read_text()
    again = measure.read_parameters(tmp_path / "copy.txt")
    for key in measure.PARAMETER_KEYS:
        assert np.all(again[key] == values[key]) if key == "corner" else np.allclose(again[key], values[key])


def test_partial_parameters_are_written_only_on_request(tmp_path):
    print("partial parameters")
    values = parameters()
    del values["window_delay"]
    with pytest.raises(MeasurementError, match="window_delay missing"):
        measure.write_parameters(tmp_path / "partial.txt", values)
    measure.write_parameters(tmp_path / "partial.txt", values, complete=False)
    with pytest.raises(MeasurementError, match="missing window_delay"):
        measure.read_parameters(tmp_path / "partial.txt")


def test_garbled_or_missing_parameters_fail(tmp_path):
    print("garbled parameters")
    with pytest.raises(MeasurementError, match="not a number"):
        measure.read_parameters(CASES / "model_params_garbled.txt")
    text = (CASES / "model_params_tt.txt").read_text()
    (tmp_path / "short.txt").write_text(text.replace("filter_c2 = 2.91e-12\n", ""))
    with pytest.raises(MeasurementError, match="missing filter_c2"):
        measure.read_parameters(tmp_path / "short.txt")
    (tmp_path / "twice.txt").write_text(text + "vdd = 1.7\n")
    with pytest.raises(MeasurementError, match="twice"):
        measure.read_parameters(tmp_path / "twice.txt")
    with pytest.raises(MeasurementError, match="no file"):
        measure.read_parameters(tmp_path / "none.txt")


def test_records_and_phase_error():
    print("records of a locked run")
    records = measure.read_records(CASES / "model_records.txt")
    assert records["cycle"].size == 12
    errors = measure.phase_errors(records)
    assert errors[0] == pytest.approx(7.018518268500000e-05 - 7.018470000000000e-05, abs=1e-15)
    assert errors == pytest.approx(records["up_width"] - records["dn_width"], abs=1e-15)
    assert np.all(records["state"] == 6) and np.all(records["lock"] == 1)
    records["div_edges"][3] = 2
    records["div_edges"][4] = 0
    errors = measure.phase_errors(records)
    assert np.isnan(errors[3]) and np.isnan(errors[4]) and np.isfinite(errors[5])


def test_garbled_or_missing_records_fail(tmp_path):
    print("garbled records")
    with pytest.raises(MeasurementError, match="not a number"):
        measure.read_records(CASES / "model_records_garbled.txt")
    with pytest.raises(MeasurementError, match="no file"):
        measure.read_records(tmp_path / "none.txt")
    (tmp_path / "empty.txt").write_text("# header only\n")
    with pytest.raises(MeasurementError, match="no cycle"):
        measure.read_records(tmp_path / "empty.txt")
    lines = (CASES / "model_records.txt").read_text().splitlines()
    (tmp_path / "gap.txt").write_text("\n".join(lines[:5] + lines[6:]) + "\n")
    with pytest.raises(MeasurementError, match="consecutive"):
        measure.read_records(tmp_path / "gap.txt")


def _settling(error_until, lock_from, cycles=2000, error=1e-3):
    """Phase at each reference edge with a frequency error up to one cycle, and the lock output."""
    steps = np.full(cycles - 1, RATIO)
    steps[:error_until] *= 1 + error
    phase = np.concatenate(([0.0], np.cumsum(steps)))
    lock = (np.arange(cycles) >= lock_from).astype(float)
    return np.arange(cycles) * PERIOD, phase, lock


def test_lock_time_waits_for_frequency_and_lock_in_both_orders():
    print("lock time")
    times, phase, lock = _settling(error_until=300, lock_from=250)
    assert measure.lock_time(times, phase, lock, RATIO, 100) == pytest.approx(400 * PERIOD)
    times, phase, lock = _settling(error_until=300, lock_from=700)
    assert measure.lock_time(times, phase, lock, RATIO, 100) == pytest.approx(700 * PERIOD)


def test_lock_time_tolerance_and_failures():
    print("lock time tolerance")
    times, phase, lock = _settling(error_until=2000, lock_from=0, error=0.5e-6)
    assert measure.lock_time(times, phase, lock, RATIO, 100) == pytest.approx(100 * PERIOD)
    times, phase, lock = _settling(error_until=2000, lock_from=0, error=2e-6)
    with pytest.raises(MeasurementError, match="no lock"):
        measure.lock_time(times, phase, lock, RATIO, 100)
    times, phase, lock = _settling(error_until=300, lock_from=1900)
    with pytest.raises(MeasurementError, match="no lock"):
        measure.lock_time(times, phase, lock, RATIO, 100)
    with pytest.raises(MeasurementError, match="window"):
        measure.lock_time(times[:50], phase[:50], lock[:50], RATIO, 100)


def test_least_picks_the_worst_in_both_orders():
    print("least of three")
    assert measure.least({"2.34": 61.0, "2.40": 58.5, "2.46": 60.0}) == ("2.40", 58.5)
    assert measure.least({"2.46": 60.0, "2.40": 58.5, "2.34": 61.0}) == ("2.40", 58.5)
    with pytest.raises(MeasurementError):
        measure.least({})
    with pytest.raises(MeasurementError):
        measure.least({"2.34": float("nan"), "2.40": 58.5})


def test_most_picks_the_worst_in_both_orders():
    print("most of three")
    assert measure.most({"23.40": 31.2, "24.05": 38.7, "24.60": 29.9}) == ("24.05", 38.7)
    assert measure.most({"24.60": 29.9, "24.05": 38.7, "23.40": 31.2}) == ("24.05", 38.7)
    with pytest.raises(MeasurementError):
        measure.most({})
    with pytest.raises(MeasurementError):
        measure.most({"23.40": float("inf"), "24.05": 38.7})


def test_lock_entry_error_at_the_first_assertion():
    print("frequency error where lock first asserts")
    _, phase, lock = _settling(error_until=300, lock_from=250, error=80e-6)
    error, first = measure.lock_entry_error(phase, lock, RATIO, 100)
    assert first == 250
    assert error == pytest.approx(80e-6, rel=1e-6)
    _, phase, lock = _settling(error_until=300, lock_from=350, error=80e-6)
    error, first = measure.lock_entry_error(phase, lock, RATIO, 100)
    assert first == 350
    assert error == pytest.approx(80e-6 * 50 / 100, rel=1e-6)
    _, phase, lock = _settling(error_until=300, lock_from=250, error=-80e-6)
    assert measure.lock_entry_error(phase, lock, RATIO, 100)[0] == pytest.approx(-80e-6, rel=1e-6)
    with pytest.raises(MeasurementError, match="never"):
        measure.lock_entry_error(phase, np.zeros_like(lock), RATIO, 100)
    with pytest.raises(MeasurementError, match="before one window"):
        measure.lock_entry_error(phase, np.ones_like(lock), RATIO, 100)


def _segments(errors, lock_from, cycles=2000):
    """Phase at each reference edge with a frequency error over each (first, last, error) span of cycles."""
    steps = np.full(cycles - 1, RATIO)
    for first, last, error in errors:
        steps[first:last] *= 1 + error
    phase = np.concatenate(([0.0], np.cumsum(steps)))
    return phase, (np.arange(cycles) >= lock_from).astype(float)


def test_lock_frequency_error_of_known_records():
    print("frequency error after lock asserts")
    phase, lock = _segments([(0, 300, 80e-6)], lock_from=100)
    error, start = measure.lock_frequency_error(phase, lock, RATIO, 100)
    assert error == pytest.approx(80e-6, rel=1e-6) and start == 100

    # Half of the first window still runs 80 ppm off
    phase, lock = _segments([(0, 300, 80e-6)], lock_from=250)
    error, start = measure.lock_frequency_error(phase, lock, RATIO, 100)
    assert error == pytest.approx(40e-6, rel=1e-6) and start == 250

    # An error that ends before lock asserts does not count
    phase, lock = _segments([(0, 300, 1e-3)], lock_from=400)
    assert abs(measure.lock_frequency_error(phase, lock, RATIO, 100)[0]) < 1e-12

    # A loss of frequency long after lock counts, with its sign
    phase, lock = _segments([(0, 300, 1e-3), (1500, 1700, -60e-6)], lock_from=400)
    error, start = measure.lock_frequency_error(phase, lock, RATIO, 100)
    assert error == pytest.approx(-60e-6, rel=1e-6) and start == 1500

    # The last window that fits counts too
    phase, lock = _segments([(1899, 1999, 25e-6)], lock_from=1000)
    error, start = measure.lock_frequency_error(phase, lock, RATIO, 100)
    assert error == pytest.approx(25e-6, rel=1e-6) and start == 1899


def test_lock_frequency_error_picks_the_worst_in_both_orders():
    print("largest frequency error after lock, two spans")
    phase, lock = _segments([(500, 700, 30e-6), (1200, 1400, -50e-6)], lock_from=200)
    assert measure.lock_frequency_error(phase, lock, RATIO, 100) == pytest.approx((-50e-6, 1200), rel=1e-6)
    phase, lock = _segments([(500, 700, 50e-6), (1200, 1400, -30e-6)], lock_from=200)
    assert measure.lock_frequency_error(phase, lock, RATIO, 100) == pytest.approx((50e-6, 500), rel=1e-6)

    # Across runs the larger magnitude stands, whichever comes first
    runs = {"23.40": _segments([(0, 600, 120e-6)], 300), "24.05": _segments([(0, 600, -150e-6)], 300)}
    figures = {name: abs(measure.lock_frequency_error(*run, RATIO, 100)[0]) for name, run in runs.items()}
    assert measure.most(figures) == ("24.05", pytest.approx(150e-6, rel=1e-6))
    figures = {name: figures[name] for name in reversed(list(figures))}
    assert measure.most(figures) == ("24.05", pytest.approx(150e-6, rel=1e-6))


def test_lock_frequency_error_fails_without_a_window_in_lock():
    print("lock that never asserts, or too late")
    phase, lock = _segments([(0, 300, 80e-6)], lock_from=100)
    with pytest.raises(MeasurementError, match="never"):
        measure.lock_frequency_error(phase, np.zeros_like(lock), RATIO, 100)
    late = (np.arange(phase.size) >= phase.size - 100).astype(float)
    with pytest.raises(MeasurementError, match="too late"):
        measure.lock_frequency_error(phase, late, RATIO, 100)
    just = (np.arange(phase.size) >= phase.size - 101).astype(float)
    assert measure.lock_frequency_error(phase, just, RATIO, 100)[1] == phase.size - 101
    garbled = phase.copy()
    garbled[900] = np.nan
    with pytest.raises(MeasurementError, match="finite"):
        measure.lock_frequency_error(garbled, lock, RATIO, 100)
    with pytest.raises(MeasurementError, match="length"):
        measure.lock_frequency_error(phase[:-1], lock, RATIO, 100)


def test_ratio_settings_on_a_modulus():
    print("ratio to Nint, K and M")
    assert measure.ratio_setting(23.40, 20) == (23, 8, 20)
    assert measure.ratio_setting(24.00, 20) == (24, 0, 20)
    assert measure.ratio_setting(24.60, 20) == (24, 12, 20)
    assert measure.ratio_setting(23.95, 20) == (23, 19, 20)
    assert measure.ratio_setting(24.46, 50) == (24, 23, 50)
    with pytest.raises(MeasurementError, match="whole number"):
        measure.ratio_setting(24.46, 20)
    with pytest.raises(MeasurementError, match="modulus"):
        measure.ratio_setting(24.5, 1)
    with pytest.raises(MeasurementError, match="positive"):
        measure.ratio_setting(float("nan"), 20)


def _clock_run(lag=0.1, third=0.2, cycles=40, frequency=2.446e9, points=200):
    """Tank and buffered clock: a fundamental lagging the tank by `lag` of a cycle, with a third harmonic."""
    time = np.arange(cycles * points) / (points * frequency)
    tank = np.sin(2 * math.pi * frequency * time)
    phase = 2 * math.pi * (frequency * time - lag)
    clock = 0.9 + 0.8 * np.sin(phase) + third * np.sin(3 * phase)
    return time, tank, clock


def test_coupling_waveform_keeps_harmonics_and_phase():
    print("coupled waveform over one tank cycle")
    time, tank, clock = _clock_run()
    wave = measure.coupling_waveform(time, tank, clock, samples=100)
    harmonics = np.fft.rfft(wave) * 2 / wave.size
    assert abs(harmonics[1]) == pytest.approx(0.8, rel=1e-3)
    assert abs(harmonics[3]) == pytest.approx(0.2, rel=1e-2)
    assert abs(harmonics[2]) < 1e-3
    assert np.mean(wave) == pytest.approx(0.0, abs=1e-12)
    grid = np.arange(100) / 100
    expected = 0.8 * np.sin(2 * math.pi * (grid - 0.1)) + 0.2 * np.sin(6 * math.pi * (grid - 0.1))
    assert wave == pytest.approx(expected, abs=2e-3)

    # A later clock moves the waveform the other way
    _, _, early = _clock_run(lag=-0.1)
    assert measure.coupling_waveform(time, tank, early, samples=100)[25] == pytest.approx(
        0.8 * math.sin(2 * math.pi * 0.35) + 0.2 * math.sin(6 * math.pi * 0.35), abs=2e-3)


def test_garbled_coupling_waveform_fails():
    print("garbled coupled waveform")
    time, tank, clock = _clock_run()
    with pytest.raises(MeasurementError, match="settled tank cycles"):
        measure.coupling_waveform(time, np.full_like(tank, 0.3), clock)
    with pytest.raises(MeasurementError, match="finite"):
        measure.coupling_waveform(time, tank, np.where(time > time[100], np.nan, clock))
    with pytest.raises(MeasurementError, match="does not switch"):
        measure.coupling_waveform(time, tank, np.full_like(clock, 0.9))
    with pytest.raises(MeasurementError, match="equal"):
        measure.coupling_waveform(time, tank, clock[:-1])


def test_coupling_table_of_a_sine():
    print("edge shift of a half-supply sine")
    grid = np.arange(64) / 64
    wave = 0.9 * np.sin(2 * math.pi * grid)
    table = measure.coupling_table(wave, 0.2e-15, 40e-15, 20e9)
    assert np.min(table) == pytest.approx(-0.2 / 40 * 0.9 / 20e9, rel=1e-9)
    assert table[16] < 0 and table[48] > 0
    tenfold = measure.coupling_table(wave, 2e-15, 41.8e-15, 20e9)
    assert np.min(tenfold) / np.min(table) == pytest.approx(10 * 40 / 41.8, rel=1e-9)
    slower = measure.coupling_table(wave, 0.2e-15, 40e-15, 10e9)
    assert slower == pytest.approx(2 * table, rel=1e-9)
    with pytest.raises(MeasurementError, match="total"):
        measure.coupling_table(wave, 0.2e-15, 0.0, 20e9)
    with pytest.raises(MeasurementError, match="more than"):
        measure.coupling_table(wave, 2e-15, 1e-15, 20e9)
    with pytest.raises(MeasurementError, match="finite"):
        measure.coupling_table(np.append(wave, np.nan), 0.2e-15, 40e-15, 20e9)


def test_prescaler_coupling_of_an_extracted_subcircuit():
    print("Cc and ps_out capacitance of a hand-written extraction")
    text = (CASES / "model_prescaler_extracted.spice").read_text()
    cc, on_output, cc_count, output_count = measure.prescaler_coupling(text)
    assert cc == pytest.approx(0.043e-15, rel=1e-9)
    assert on_output == pytest.approx(2.463e-15, rel=1e-9)
    assert (cc_count, output_count) == (2, 5)


def test_prescaler_coupling_counts_either_node_order():
    print("capacitors between ck and ps_out in both node orders")
    head = ".subckt prescaler vdd vss ck mc ps_out\n"
    for lines in (["c1 ps_out ck 0.3f", "c2 ck ps_out 0.05f"], ["c2 ck ps_out 0.05f", "c1 ps_out ck 0.3f"]):
        cc, on_output, cc_count, _ = measure.prescaler_coupling(head + "\n".join(lines) + "\nc3 ps_out vss 1f\n.ends\n")
        assert cc == pytest.approx(0.35e-15, rel=1e-9)
        assert on_output == pytest.approx(1.35e-15, rel=1e-9)
        assert cc_count == 2
    cc, _, _, _ = measure.prescaler_coupling(head + "C1 PS_OUT CK 2e-16\n.ENDS\n")
    assert cc == pytest.approx(0.2e-15, rel=1e-9)


def test_coupling_through_the_cell_of_a_known_network():
    print("coupling through a floating net")
    head = ".subckt prescaler vdd vss ck mc ps_out\n"
    chain = "c1 ck q2 0.4f\nc2 q2 ps_out 0.2f\nc3 q2 vss 1.4f\n"
    through = measure.coupling_through_cell(head + chain + ".ends\n")
    assert through == pytest.approx(0.4 * 0.2 / 2.0 * 1e-15, rel=1e-9)
    direct = measure.coupling_through_cell(head + chain + "c4 ps_out ck 0.05f\n.ends\n")
    assert direct == pytest.approx(through + 0.05e-15, rel=1e-9)
    # A net driven from outside passes nothing
    held = measure.coupling_through_cell(head + chain.replace("q2", "mc") + ".ends\n")
    assert held == pytest.approx(0.0, abs=1e-24)
    text = (CASES / "model_prescaler_extracted.spice").read_text()
    assert measure.coupling_through_cell(text) == pytest.approx(0.043e-15, rel=1e-9)
    with pytest.raises(MeasurementError, match="not a SPICE number"):
        measure.coupling_through_cell(head + chain.replace("0.2f", "0.2.f") + ".ends\n")
    with pytest.raises(MeasurementError, match="no subckt"):
        measure.coupling_through_cell(chain)


def test_prescaler_coupling_of_the_schematic_is_zero():
    print("schematic prescaler, no capacitor")
    text = (".subckt prescaler vdd vss ck mc ps_out\n"
            "XM1 ps_out q2 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1\n.ends\n")
    assert measure.prescaler_coupling(text) == (0.0, 0.0, 0, 0)


def test_missing_or_garbled_prescaler_fails():
    print("missing or garbled prescaler subcircuit")
    text = (CASES / "model_prescaler_extracted.spice").read_text()
    with pytest.raises(MeasurementError, match="no subckt prescaler"):
        measure.prescaler_coupling(text.replace(".subckt prescaler", ".subckt prescaler_old"))
    with pytest.raises(MeasurementError, match="not a SPICE number"):
        measure.prescaler_coupling(text.replace("C1 ck ps_out 0.012f", "C1 ck ps_out 0.0x12f"))
    with pytest.raises(MeasurementError, match="no value"):
        measure.prescaler_coupling(text.replace("C1 ck ps_out 0.012f", "C1 ck ps_out"))
    with pytest.raises(MeasurementError, match="not a capacitance"):
        measure.prescaler_coupling(text.replace("C1 ck ps_out 0.012f", "C1 ck ps_out -0.012f"))
    with pytest.raises(MeasurementError, match="2 times"):
        measure.prescaler_coupling(text + text)
    with pytest.raises(MeasurementError, match="no .ends"):
        measure.prescaler_coupling(text[:text.rindex(".ends")])
    with pytest.raises(MeasurementError, match="no port ps_out"):
        measure.prescaler_coupling(text.replace("ck mc ps_out\n", "ck mc out\n"))


def test_edge_slews_of_known_edges():
    print("ps_out slews")
    time = np.linspace(0, 20e-9, 20001)
    phase = time % 4e-9
    # 50 ps rising, 100 ps falling, 1.8 V
    wave = np.clip(np.where(phase < 2e-9, (phase - 0.5e-9) / 50e-12, (3e-9 - phase) / 100e-12 + 1), 0, 1) * 1.8
    rise, fall = measure.edge_slews(time, wave, 1.8)
    assert rise == pytest.approx(1.8 / 50e-12, rel=1e-3)
    assert fall == pytest.approx(1.8 / 100e-12, rel=1e-3)
    swapped_rise, swapped_fall = measure.edge_slews(time, 1.8 - wave, 1.8)
    assert (swapped_rise, swapped_fall) == pytest.approx((fall, rise), rel=1e-6)
    with pytest.raises(MeasurementError, match="swing"):
        measure.edge_slews(time, 0.5 * wave, 1.8)
    with pytest.raises(MeasurementError, match="finite"):
        measure.edge_slews(time, np.where(time > 15e-9, np.nan, wave), 1.8)


def test_switched_capacitance_of_known_charges():
    print("gate loads from the charge of each swing")
    time = np.linspace(0, 8e-9, 8001)
    current = np.zeros_like(time)
    current[(time >= 1e-9) & (time < 1.1e-9)] = -50e-15 * 1.8 / 0.1e-9
    current[(time >= 3e-9) & (time < 3.1e-9)] = 40e-15 * 1.8 / 0.1e-9
    values = measure.switched_capacitance(time, current, 1.8, [(0.9e-9, 2.9e-9), (2.9e-9, 4.9e-9)])
    assert values == pytest.approx([50e-15, 40e-15], rel=2e-2)
    with pytest.raises(MeasurementError, match="no charge"):
        measure.switched_capacitance(time, current, 1.8, [(5e-9, 7e-9)])
    with pytest.raises(MeasurementError, match="no samples"):
        measure.switched_capacitance(time, current, 1.8, [(9e-9, 10e-9)])


def test_transition_phases_of_a_known_wave():
    print("divider transitions against the tank")
    time, tank, _ = _clock_run()
    frequency = 2.446e9
    cycle = frequency * time
    wave = np.where((cycle - 0.2) % 4 < 2.15, 1.8, 0.0)
    rise, fall = measure.transition_phases(time, tank, wave, 0.9)
    assert rise == pytest.approx(0.2, abs=0.01)
    assert fall == pytest.approx(0.35, abs=0.01)
    late = np.where((cycle - 0.6) % 4 < 2.15, 1.8, 0.0)
    assert measure.transition_phases(time, tank, late, 0.9)[0] == pytest.approx(0.6, abs=0.01)
    with pytest.raises(MeasurementError, match="cross"):
        measure.transition_phases(time, tank, np.zeros_like(wave), 0.9)
    with pytest.raises(MeasurementError, match="settled tank"):
        measure.transition_phases(time, np.full_like(tank, 0.5), wave, 0.9)


def test_tank_amplitude_of_a_steady_and_a_growing_swing():
    print("tank swing")
    time, tank, _ = _clock_run(cycles=60)
    assert measure.tank_amplitude(time, 1.3 * tank, 10e-9) == pytest.approx(1.3, rel=1e-3)
    with pytest.raises(MeasurementError, match="still moves"):
        measure.tank_amplitude(time, tank * (1 + time / time[-1]), 10e-9)
    with pytest.raises(MeasurementError, match="two cycles"):
        measure.tank_amplitude(time, tank, 0.2e-9)


def test_reverse_kicks_of_known_transitions():
    print("tank phase kick of a divider transition")
    step = 0.2e-15 * 1.8 / (2 * 1.7e-12) / 1.2
    rise, fall = measure.reverse_kicks(0.2e-15, 1.8, 1.7e-12, 1.2, (0.0, 0.25))
    assert rise == pytest.approx(step / (2 * math.pi), rel=1e-9)
    assert fall == pytest.approx(0.0, abs=1e-15)
    rise, fall = measure.reverse_kicks(2e-15, 1.8, 1.7e-12, 1.2, (0.5, 0.0))
    assert rise == pytest.approx(-10 * step / (2 * math.pi), rel=1e-9)
    assert fall == pytest.approx(-10 * step / (2 * math.pi), rel=1e-9)
    with pytest.raises(MeasurementError, match="amplitude"):
        measure.reverse_kicks(0.2e-15, 1.8, 1.7e-12, 0.0, (0.0, 0.5))


def test_tank_frequency_and_gain():
    print("tank equation")
    values = parameters()
    capacitance = values["vco_c_fixed"] + 11 * values["vco_c_unit"] + 100e-15
    expected = 1 / (2 * math.pi * math.sqrt(2.5e-9 * capacitance))
    assert measure.tank_frequency(values, 11, 0.9) == pytest.approx(expected, rel=1e-12)
    assert measure.tank_frequency(values, 11, 0.2) == pytest.approx(measure.tank_frequency(values, 11, 0.45))
    assert measure.tank_frequency(values, 12, 0.9) < measure.tank_frequency(values, 11, 0.9)
    step = measure.tank_frequency(values, 11, 0.9) - measure.tank_frequency(values, 11, 0.675)
    assert measure.tank_gain(values, 11, 0.8) == pytest.approx(step / 0.225, rel=1e-12)
    assert measure.tank_gain(values, 11, 0.8) > 0
    with pytest.raises(MeasurementError):
        measure.tank_gain(values, 11, 1.6)


def test_tank_moved_to_a_lock_point():
    print("tank moved to a lock point")
    values = parameters()
    present = measure.tank_frequency(values, 11, 0.8)
    for target in (present * (1 - 500e-6), present * (1 + 300e-6)):
        moved = measure.tank_moved_to(values, 11, 0.8, target)
        assert measure.tank_frequency(moved, 11, 0.8) == pytest.approx(target, rel=1e-12)
        assert (moved["vco_c_fixed"] > values["vco_c_fixed"]) == (target < present)
        assert moved["vco_tune_c"] is values["vco_tune_c"] and values["vco_c_fixed"] == parameters()["vco_c_fixed"]

    # A lower tank frequency leaves a slightly lower gain, by the cube of the frequency ratio
    lower = measure.tank_moved_to(values, 11, 0.8, present * 0.999)
    assert measure.tank_gain(lower, 11, 0.8) / measure.tank_gain(values, 11, 0.8) == pytest.approx(0.999 ** 3, rel=1e-4)
    for vtune, target in ((1.6, present), (0.8, 0.0), (0.8, float("nan"))):
        with pytest.raises(MeasurementError):
            measure.tank_moved_to(values, 11, vtune, target)


def _tones(amplitudes, cycles=2000, drift=0.0):
    """Oscillator phase in cycles with phase tones of the given peak radians at fractions of the reference."""
    k = np.arange(cycles)
    excess = drift * k
    for fraction, amplitude in amplitudes.items():
        excess += amplitude * np.sin(2 * math.pi * fraction * k + 0.3) / (2 * math.pi)
    return RATIO * k + 1234.5 + excess


def test_spur_of_a_known_tone():
    print("spur of a known tone")
    level, offset = measure.spur_dbc(_tones({0.08: 0.01}), RATIO, 100)
    assert level == pytest.approx(20 * math.log10(0.01 / 2), abs=0.01)
    assert offset == pytest.approx(0.08)
    level, _ = measure.spur_dbc(_tones({0.08: 0.01}, drift=3e-6), RATIO, 100)
    assert level == pytest.approx(20 * math.log10(0.01 / 2), abs=0.05)


def test_spur_picks_the_larger_line_in_both_orders():
    print("largest line")
    level, offset = measure.spur_dbc(_tones({0.02: 0.004, 0.3: 0.002}), RATIO, 100)
    assert offset == pytest.approx(0.02) and level == pytest.approx(20 * math.log10(0.002), abs=0.01)
    level, offset = measure.spur_dbc(_tones({0.02: 0.002, 0.3: 0.004}), RATIO, 100)
    assert offset == pytest.approx(0.3) and level == pytest.approx(20 * math.log10(0.002), abs=0.01)


def test_spur_needs_two_periods():
    with pytest.raises(MeasurementError, match="two modulator periods"):
        measure.spur_dbc(_tones({0.08: 0.01}, cycles=150), RATIO, 100)


def _response(decay, step=300e-12, before=3, after=10):
    k = np.arange(after + 1)
    return np.concatenate((np.zeros(before), -step * decay ** k))


def test_step_response_from_two_runs():
    print("step response")
    unstepped = 1.2e-9 + 40e-12 * np.sin(np.arange(30))
    response = _response(0.97)
    stepped = unstepped.copy()
    stepped[4:18] += response + 5e-12
    result = measure.step_response(stepped, unstepped, 7)
    assert result == pytest.approx(response, abs=1e-16)
    assert result[3] == pytest.approx(-300e-12, abs=1e-16)
    with pytest.raises(MeasurementError):
        measure.step_response(stepped, unstepped[:-1], 7)
    with pytest.raises(MeasurementError):
        measure.step_response(stepped, unstepped, 25)
    stepped[10] = np.nan
    with pytest.raises(MeasurementError, match="no phase error"):
        measure.step_response(stepped, unstepped, 7)


def test_agreement_of_known_responses_in_both_orders():
    print("agreement")
    model, transistors = _response(0.97), _response(0.96)
    expected = 100 * np.max(np.abs(model - transistors)) / (300e-12 * (1 - 0.97 ** 10))
    assert measure.agreement_pct(model, transistors, 300e-12) == pytest.approx(expected, rel=1e-9)
    swapped = 100 * np.max(np.abs(model - transistors)) / (300e-12 * (1 - 0.96 ** 10))
    assert measure.agreement_pct(transistors, model, 300e-12) == pytest.approx(swapped, rel=1e-9)
    assert measure.agreement_pct(model, model, 300e-12) == 0
    with pytest.raises(MeasurementError, match="does not correct"):
        measure.agreement_pct(_response(1.01), model, 300e-12)
    with pytest.raises(MeasurementError):
        measure.agreement_pct(model, transistors[:-1], 300e-12)


def test_wire_estimate_on_ps_out():
    print("wire estimate on ps_out")
    import model
    assert model.wire_on_output("c_wire_ps_out ps_out vss 15f\n") == pytest.approx(15e-15)
    assert model.wire_on_output() > 0
    with pytest.raises(model.ModelError, match="not found"):
        model.wire_on_output("* no wire\n")
    with pytest.raises(MeasurementError):
        model.wire_on_output("c_wire_ps_out ps_out vss f15\n")


def test_range_settings_and_modulator_periods():
    print("ratios of the range runs")
    import model
    settings = model.range_settings()
    assert len(settings) == 25
    assert settings["23.40"] == (23, 8, 20) and settings["24.00"] == (24, 0, 20) and settings["24.60"] == (24, 12, 20)
    assert all(den == 20 for _, _, den in settings.values())
    assert model.modulator_period((24, 23, 50)) == 100
    assert model.modulator_period((24, 0, 20)) == 1
    assert model.modulator_period((24, 10, 20)) == 4


def _write_wrdata(path, time, columns):
    path.parent.mkdir(parents=True, exist_ok=True)
    np.savetxt(path, np.column_stack([array for column in columns for array in (time, column)]))


def test_output_coupling_adds_the_node_and_tells_the_schematic(tmp_path):
    print("coupling figures from a netlist and a fit folder")
    import model
    import model_fit

    # Gate loads of 20 fF on every edge of the load run
    time = np.linspace(0, model_fit.OUTPUT_LOAD_STOP, 9001)
    current = np.zeros_like(time)
    for start in model_fit.OUTPUT_LOAD_EDGES:
        for edge, sign in ((start, -1), (start + model_fit.OUTPUT_LOAD_HIGH, 1)):
            current[(time >= edge) & (time < edge + model_fit.EDGE)] = sign * 20e-15 * 1.8 / model_fit.EDGE
    _write_wrdata(tmp_path / "output_load" / "load.dat", time, [current])

    # Divider run with 100 ps edges on ps_out
    time = np.linspace(0, 20e-9, 20001)
    phase = time % 4e-9
    ps_out = np.clip(np.where(phase < 2e-9, (phase - 0.5e-9) / 100e-12, (2.6e-9 - phase) / 100e-12), 0, 1) * 1.8
    tank = np.sin(2 * math.pi * time / 1e-9)
    _write_wrdata(tmp_path / "divider" / "divider.dat", time, [tank, -tank, ps_out, ps_out, ps_out])

    extracted = model.output_coupling(CASES / "model_prescaler_extracted.spice", tmp_path, 1.8)
    assert extracted["extracted"]
    assert extracted["cc"] == pytest.approx(0.043e-15, rel=1e-9)
    assert extracted["gates"] == pytest.approx(20e-15, rel=2e-2)
    assert extracted["total"] == pytest.approx(2.463e-15 + model.wire_on_output() + extracted["gates"], rel=1e-9)
    assert extracted["slew_rise"] == pytest.approx(1.8 / 100e-12, rel=1e-3)
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(".subckt prescaler vdd vss ck mc ps_out\nXM1 ps_out q2 vss vss nfet L=0.15 W=1\n.ends\n")
    assert not model.output_coupling(schematic, tmp_path, 1.8)["extracted"]
    with pytest.raises(model.ModelError, match="no data file"):
        model.output_coupling(schematic, tmp_path / "missing", 1.8)
