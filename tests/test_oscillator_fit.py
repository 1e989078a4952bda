"""Loaded oscillator fit arithmetic"""
import sys
import threading
import time
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import oscillator_fit  # noqa: E402
from oscillator_fit import (  # noqa: E402
    FitError, band_line, coil_inductance, fill_points, gain_at, lock_voltage, model_frequency, nearest_band,
    counter_view, curve_estimate, loaded_deck, neighbour_estimates, start_lines,
    oscillator_parameters, read_parameters, spice_number, tank_capacitance, tank_frequency, varactor_table,
    write_parameters,
)

CASES = ROOT / "tests" / "cases"
L = 2.5e-9
C_ZERO = 1.45e-12
C_UNIT = 21.6e-15
TARGET = 2.446e9


def tank(band, c_var=0.0):
    return tank_frequency(C_ZERO + band * C_UNIT + c_var, L)


# Tank equation

def test_tank_capacitance_and_frequency_invert():
    assert tank_frequency(1e-12, 1e-9) == pytest.approx(1 / (2 * np.pi * np.sqrt(1e-21)), rel=1e-12)
    assert tank_capacitance(tank_frequency(1.6e-12, L), L) == pytest.approx(1.6e-12, rel=1e-12)
    assert tank_capacitance(2 * 2.4e9, L) == pytest.approx(tank_capacitance(2.4e9, L) / 4, rel=1e-12)


def test_tank_rejects_bad_values():
    for call in (lambda: tank_capacitance(0.0, L), lambda: tank_capacitance(2.4e9, -L),
                 lambda: tank_frequency(np.nan, L), lambda: tank_frequency(-1e-12, L)):
        with pytest.raises(FitError):
            call()


def test_band_line_recovers_tank_in_either_order():
    for bands in ((4, 20), (20, 4), (0, 9, 31)):
        c_zero, c_unit = band_line(bands, [tank(band) for band in bands], L)
        assert c_zero == pytest.approx(C_ZERO, rel=1e-9)
        assert c_unit == pytest.approx(C_UNIT, rel=1e-9)


def test_band_line_sign_follows_the_bank():
    # A bank whose higher code raises the frequency gives a negative step
    falling = [float(tank_frequency(C_ZERO + 31 * C_UNIT - band * C_UNIT, L)) for band in (4, 20)]
    assert band_line((4, 20), falling, L)[1] == pytest.approx(-C_UNIT, rel=1e-9)


def test_band_line_needs_two_bands():
    with pytest.raises(FitError):
        band_line((4, 4), [tank(4), tank(4)], L)
    with pytest.raises(FitError):
        band_line((4, 20), [tank(4)], L)


def test_nearest_band_of_known_tank():
    best = min(range(32), key=lambda band: abs(tank(band) - TARGET))
    assert nearest_band(C_ZERO, C_UNIT, TARGET, L) == best
    assert nearest_band(C_ZERO, C_UNIT, tank(17) * 1.0001, L) == 17
    assert nearest_band(C_ZERO, C_UNIT, 10e9, L) == 0
    assert nearest_band(C_ZERO, C_UNIT, 1e9, L) == 31


def test_neighbour_estimates_follow_the_tank():
    # A varactor whose capacitance falls linearly with vtune, 60 fF over a volt, locking band 11 at 1.0 V
    base = float(tank_capacitance(TARGET, L)) - C_ZERO - 11 * C_UNIT + 6e-15

    def c_var(v):
        return base - 60e-15 * (v - 0.9)

    bracket = [{"setting": v, "frequency": tank(11, c_var(v))} for v in (0.54, 1.26)]
    estimates = neighbour_estimates(bracket, 11, C_UNIT, TARGET, L)
    assert sorted(estimates) == [10, 11, 12]

    # Against the exact lock points, within the line's error over this span
    for band, estimate in estimates.items():
        exact = 0.9 + (C_ZERO + band * C_UNIT + base - float(tank_capacitance(TARGET, L))) / 60e-15
        assert estimate == pytest.approx(exact, abs=0.01)
    assert estimates[11] == pytest.approx(1.0, abs=0.01)
    assert estimates[10] < estimates[11] < estimates[12]
    assert estimates[11] - estimates[10] == pytest.approx(C_UNIT / 60e-15, rel=0.05)

    # Swapped points give the same line, and band 0 has no lower neighbour
    assert neighbour_estimates(bracket[::-1], 11, C_UNIT, TARGET, L)[11] == pytest.approx(estimates[11], abs=1e-12)
    assert sorted(neighbour_estimates(bracket, 0, C_UNIT, TARGET, L)) == [0, 1]
    flat = [{"setting": 0.54, "frequency": 2.4e9}, {"setting": 1.26, "frequency": 2.4e9}]
    with pytest.raises(FitError):
        neighbour_estimates(flat, 11, C_UNIT, TARGET, L)


# Tuning table

VOLTAGES = np.array([0.54, 0.9, 0.98, 1.05, 1.12, 1.24])


def curve(v):
    return 2.40e9 + 60e6 * (v - 0.5) - 8e6 * (v - 0.5) ** 2


def test_lock_voltage_interpolates_in_any_order():
    frequencies = curve(VOLTAGES)
    target = float(curve(1.0))
    exact = lock_voltage(VOLTAGES, frequencies, target)
    assert exact == pytest.approx(1.0, abs=2e-4)
    shuffled = np.array([3, 0, 5, 1, 4, 2])
    assert lock_voltage(VOLTAGES[shuffled], frequencies[shuffled], target) == pytest.approx(exact, abs=1e-12)
    assert lock_voltage(VOLTAGES, frequencies[::-1], float(frequencies[1])) == pytest.approx(VOLTAGES[-2], abs=1e-12)


def test_lock_voltage_rejects_target_outside_and_bad_tables():
    frequencies = curve(VOLTAGES)
    with pytest.raises(FitError, match="outside"):
        lock_voltage(VOLTAGES, frequencies, float(frequencies.max()) + 1e6)
    with pytest.raises(FitError, match="monotonic"):
        lock_voltage(VOLTAGES, np.array([1, 3, 2, 4, 5, 6]) * 1e9, 2.5e9)
    with pytest.raises(FitError, match="share"):
        lock_voltage([0.9, 0.9, 1.0], [2.40e9, 2.41e9, 2.42e9], 2.405e9)
    with pytest.raises(FitError):
        lock_voltage([0.9], [2.4e9], 2.4e9)
    with pytest.raises(FitError):
        lock_voltage([0.9, np.nan], [2.4e9, 2.5e9], 2.45e9)


def test_curve_estimate_inside_and_beyond_the_points():
    points = [{"setting": v, "frequency": f} for v, f in ((0.54, 2.42e9), (0.9, 2.45e9), (1.26, 2.46e9))]
    assert curve_estimate(points, 2.446e9) == pytest.approx(0.54 + 0.36 * 26 / 30, abs=1e-9)
    assert curve_estimate(points[::-1], 2.455e9) == pytest.approx(1.08, abs=1e-9)
    assert curve_estimate(points, 2.41e9) == pytest.approx(0.54 - 0.36 / 3, abs=1e-9)
    assert curve_estimate(points, 2.47e9) == pytest.approx(1.62, abs=1e-9)
    falling = [{"setting": p["setting"], "frequency": 4.9e9 - p["frequency"]} for p in points]
    assert curve_estimate(falling, 4.9e9 - 2.446e9) == pytest.approx(0.54 + 0.36 * 26 / 30, abs=1e-9)
    with pytest.raises(FitError):
        curve_estimate(points[:2] + [{"setting": 1.26, "frequency": 2.43e9}], 2.446e9)


def test_gain_of_a_parabola_is_exact():
    frequencies = curve(VOLTAGES)
    for v in (0.95, 1.0, 1.2):
        assert gain_at(VOLTAGES, frequencies, v) == pytest.approx(60e6 - 16e6 * (v - 0.5), rel=1e-6)
    assert gain_at(VOLTAGES[::-1], frequencies[::-1], 1.0) == pytest.approx(52e6, rel=1e-6)
    assert gain_at(VOLTAGES, -frequencies, 1.0) == pytest.approx(-52e6, rel=1e-6)
    with pytest.raises(FitError):
        gain_at(VOLTAGES[:2], frequencies[:2], 0.6)


def test_fill_points_straddle_the_centre_and_skip_repeats():
    low, high, spacing = 0.468, 1.332, 0.054
    assert fill_points(0.9, low, high, spacing, [0.54, 1.26], 2) == pytest.approx([0.873, 0.927])

    # The same centre again gives the next points out, not repeats
    again = fill_points(0.9, low, high, spacing, [0.54, 1.26, 0.873, 0.927], 2)
    assert sorted(again) == pytest.approx([0.819, 0.981])

    # Near the window's top the points stay inside it
    top = fill_points(1.33, low, high, spacing, [0.54, 1.26], 2)
    assert np.all(top <= high) and np.all(top >= low)
    assert np.min(np.abs(top - 1.26)) > spacing / 4
    with pytest.raises(FitError):
        fill_points(0.9, 0.89, 0.91, spacing, [], 2)


def test_varactor_table_and_model_frequency_reproduce_the_runs():
    c_var = 0.2e-12 + 0.05e-12 * (VOLTAGES - 0.9)
    frequencies = tank(10, c_var)
    c_fixed = C_ZERO - 0.2e-12
    table = varactor_table(frequencies, 10, L, c_fixed, C_UNIT)
    assert table == pytest.approx(c_var, rel=1e-9)
    values = {"vco_inductance": L, "vco_c_fixed": c_fixed, "vco_c_unit": C_UNIT, "vco_tune_v": VOLTAGES,
              "vco_tune_c": table}
    for v, f in zip(VOLTAGES, frequencies):
        assert model_frequency(10, v, values) == pytest.approx(f, rel=1e-9)

    # Beyond the table Cvar is held flat
    assert model_frequency(10, 0.2, values) == pytest.approx(frequencies[0], rel=1e-9)
    assert model_frequency(12, 1.24, values) < model_frequency(10, 1.24, values)


# Netlist values and the parameters file

def test_spice_numbers_and_coil():
    assert spice_number("2.5n") == pytest.approx(2.5e-9)
    assert spice_number("40f") == pytest.approx(40e-15)
    assert spice_number("3.31") == pytest.approx(3.31)
    assert spice_number("1meg") == pytest.approx(1e6)
    assert spice_number("5nH") == pytest.approx(5e-9)
    with pytest.raises(FitError):
        spice_number("n2.5")
    assert spice_number("3.349e-17") == pytest.approx(3.349e-17)
    assert spice_number("65a") == pytest.approx(65e-18)
    assert spice_number(".5p") == pytest.approx(0.5e-12)
    with pytest.raises(FitError):
        spice_number("1.2.3")
    assert coil_inductance((ROOT / "spice" / "coil.spice").read_text()) == pytest.approx(2.5e-9)
    text = (CASES / "coil_split.spice").read_text()
    assert coil_inductance(text) == pytest.approx(2.5e-9)
    assert coil_inductance(text, "nokit_coil") == pytest.approx(7e-9)
    with pytest.raises(FitError, match="no inductor"):
        coil_inductance(text, "missing")


def test_parameters_round_trip_and_merge(tmp_path):
    path = tmp_path / "model_parameters.txt"
    path.write_text("# pump fit\npump_up = 3.01e-4\n")
    fit = {"inductance": L, "c_fixed": 1.25e-12, "c_unit": C_UNIT, "voltages": VOLTAGES,
           "tune_c": np.linspace(0.1e-12, 0.3e-12, 6), "band": 10}
    write_parameters(path, {"corner": "tt", "vdd": 1.8, **oscillator_parameters(fit)}, "oscillator fit")
    values = read_parameters(path)
    assert values["pump_up"] == pytest.approx(3.01e-4)
    assert values["corner"] == "tt"
    assert values["vco_lock_band"] == 10
    assert values["vco_inductance"] == pytest.approx(L)
    assert values["vco_tune_v"] == pytest.approx(VOLTAGES)
    assert values["vco_tune_c"] == pytest.approx(fit["tune_c"])
    assert set(oscillator_parameters(fit)) == {"vco_inductance", "vco_c_fixed", "vco_c_unit", "vco_tune_v",
                                               "vco_tune_c", "vco_lock_band"}


def test_garbled_parameters_fail():
    with pytest.raises(FitError, match="not a name = value"):
        read_parameters(CASES / "parameters_garbled.txt")


# Loaded deck

def test_loaded_deck_holds_vtune_at_its_preset():
    env = {"vdd": 1.8, "header": Path("header.spice"), "netlist": CASES / "counter_small.spice"}
    deck = loaded_deck(env, 20, 0.612, 5e-12)
    lines = deck.splitlines()
    assert "vhold vtune_hold 0 0.61200" in lines
    assert "rhold vtune_hold xpll.vtune 1k" in lines
    assert not any(line.startswith(".ic") and "xpll.vtune" in line for line in lines)
    assert "rshunt" not in deck
    assert not any(line.startswith(".nodeset") and "vtune" in line for line in lines)

    # Band 20 is 10100, most significant bit first
    assert "vb4 b4_drive 0 1.8" in lines and "vb3 b3_drive 0 0" in lines and "vb2 b2_drive 0 1.8" in lines


def test_start_lines_kick_the_tank_about_mid_supply():
    lines = start_lines("xvco.", 1.8).splitlines()
    assert lines[0] == ".ic v(xvco.tank_p)=0.9500 v(xvco.tank_n)=0.8500"
    assert ".options noopiter" in lines

    # Start the varactor's gates at their taps, 0.40, 0.72 and 0.90 of the supply
    guess = lines[-1].split()
    assert guess[0] == ".nodeset" and len(guess) == 10
    assert "v(xvco.xvaractor.bias1)=0.7200" in guess and "v(xvco.xvaractor.gate3_n)=1.6200" in guess


# Counter view

SMALL_VIEW = """.subckt freq_counter vdd vss ps_out count_window count_clear count1 count0
XMP2 vdd ps_out vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 mult=1 m=1
XMP3 clk ps_out vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.5 nf=1 mult=1 m=1
XMN1 clk ps_out vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 mult=1 m=1
XMN4 vdd ps_out vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 mult=1 m=1
rcount1 count1 vss 10k
rcount0 count0 vss 10k
.ends freq_counter
"""


def test_counter_view_keeps_the_clock_gates():
    print("counter view of a small counter: four clock gates, the inverter output kept, held nets on their rails")
    assert counter_view((CASES / "counter_small.spice").read_text()) == SMALL_VIEW


def test_loaded_deck_places_the_counter_view_ahead_of_the_netlist():
    print("the loaded deck carries the counter view before the cell netlist, and the full deck none, and both the "
          "monitor's gate view")
    env = {"vdd": 1.8, "header": Path("header.spice"), "netlist": CASES / "counter_small.spice"}
    lines = loaded_deck(env, 14, 0.9, 5e-12).splitlines()
    include = f".include {CASES / 'counter_small.spice'}"
    assert lines.index(".ends freq_counter") < lines.index(include)
    assert lines.index(".include header.spice") < lines.index(".subckt freq_counter vdd vss ps_out count_window "
                                                                "count_clear count1 count0")
    assert lines.index("XMP_in_low vdd vtune vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=8 nf=1 mult=1 m=1") < lines.index(include)
    full = loaded_deck(env, 14, 0.9, 5e-12, full_counter=True)
    assert ".subckt freq_counter" not in full and include in full.splitlines()
    assert full.index(".subckt vtune_monitor") < full.index(include)

    # Check that no synchroniser flop loads the monitor's bits, which the view holds low
    for deck in (lines, full.splitlines()):
        assert not any(line.startswith("xsync_") or "dfrtp" in line for line in deck)
        assert "rtune_low tune_low vss 10k" in deck and "rtune_high tune_high vss 10k" in deck


def test_counter_view_fails_without_a_counter_or_clock_gates():
    print("counter view: a netlist without freq_counter, or whose ps_out drives no gate, fails")
    with pytest.raises(FitError, match="no subcircuit freq_counter"):
        counter_view((CASES / "coil_split.spice").read_text())
    with pytest.raises(FitError, match="gate on ps_out"):
        counter_view((CASES / "counter_no_clock.spice").read_text())
    with pytest.raises(FitError, match="no .ends"):
        counter_view(".subckt freq_counter vdd vss ps_out\nXM1 a ps_out vss vss sky130_fd_pr__nfet_01v8 W=1\n")
    twice = (CASES / "counter_small.spice").read_text() * 2
    with pytest.raises(FitError, match="defined twice"):
        counter_view(twice)
    with pytest.raises(FitError, match="no port ps_out"):
        counter_view(".subckt freq_counter vdd vss clk\nXM1 a clk vss vss sky130_fd_pr__nfet_01v8 W=1\n.ends\n")


# Runs

def test_runners_sharing_slots_stay_within_them(tmp_path, monkeypatch):
    print("two runners of two processes each on two shared slots: at most two runs at once, allowed lines passed on")
    state = {"now": 0, "most": 0, "allow": []}
    lock = threading.Lock()

    def fake_run(deck, workdir, name, allow=()):
        with lock:
            state["now"] += 1
            state["most"] = max(state["most"], state["now"])
            state["allow"].append(allow)
        time.sleep(0.05)
        with lock:
            state["now"] -= 1

    monkeypatch.setattr(oscillator_fit.spice, "run", fake_run)
    slots = threading.BoundedSemaphore(2)
    first = oscillator_fit.Runner(tmp_path, 2, slots)
    second = oscillator_fit.Runner(tmp_path, 2, slots)
    other = threading.Thread(target=second.run, args=([("c", "deck"), ("d", "deck", "line")],))
    other.start()
    folders = first.run([("a", "deck"), ("b", "deck")])
    other.join()
    assert state["most"] == 2
    assert folders == [tmp_path / "a", tmp_path / "b"]
    assert sorted(state["allow"]) == [(), (), (), ("line",)]
    assert first.count == 2 and second.count == 2


# Points from rail to rail

def test_refine_points_go_where_the_curve_bends():
    print("refinement where the tuning curve bends")
    voltages = np.array([0.0, 0.27, 0.54, 0.8, 0.9, 1.0, 1.26, 1.53, 1.8])
    bend = np.clip(voltages - 1.3, 0, None)
    frequencies = 2.4e9 + 40e6 * (voltages - bend ** 2)
    added = oscillator_fit.refine_points(voltages, frequencies, 0.054, 2)
    assert added.tolist() == pytest.approx([1.395, 1.665])
    order = np.argsort(-voltages)
    assert oscillator_fit.refine_points(voltages[order], frequencies[order], 0.054, 2).tolist() == pytest.approx(
        [1.395, 1.665])

    # Intervals narrower than twice the spacing are passed over
    assert oscillator_fit.refine_points(voltages, frequencies, 0.2, 2).size == 0
    with pytest.raises(FitError):
        oscillator_fit.refine_points(voltages[:2], frequencies[:2], 0.054, 2)
    with pytest.raises(FitError, match="finite"):
        oscillator_fit.refine_points(voltages, np.where(voltages > 1, np.nan, frequencies), 0.054, 2)
    with pytest.raises(FitError, match="share"):
        oscillator_fit.refine_points(np.append(voltages, 0.9), np.append(frequencies, 2.4e9), 0.054, 2)


def test_rail_points_move_inwards_where_the_oscillator_stops():
    print("rail points that give no frequency")
    asked = []

    def measure(settings, extra=(), outside=0):
        asked.append([v for _, v in settings])
        return [None if v < 0.15 else {"vtune": v, "frequency": 2.4e9 + 1e7 * v} for _, v in settings], []

    first = [None, {"vtune": 1.8, "frequency": 2.418e9}]
    points = oscillator_fit.rail_table(measure, 14, 1.8, [0.0, 1.0], first)
    assert [round(point["vtune"], 3) for point in points] == [1.8, 0.18]
    assert asked == [[pytest.approx(0.09)], [pytest.approx(0.18)]]

    def never(settings, extra=(), outside=0):
        return [None for _ in settings], []

    with pytest.raises(FitError, match="no frequency"):
        oscillator_fit.rail_table(never, 14, 1.8, [0.0], [None])


# Trapezoidal rule's frequency error

def trapezoidal_oscillator(frequency, steps):
    """Zero crossings of x'' = -w^2 x integrated by the trapezoidal rule over the given steps."""
    omega = 2 * np.pi * frequency
    state = np.array([0.0, 1.0])
    times, values = [0.0], [0.0]
    for step in steps:
        half = 0.5 * step * np.array([[0.0, omega], [-omega, 0.0]])
        state = np.linalg.solve(np.eye(2) - half, (np.eye(2) + half) @ state)
        times.append(times[-1] + step)
        values.append(state[0])
    times, values = np.array(times), np.array(values)
    rising = np.flatnonzero((values[:-1] <= 0) & (values[1:] > 0))
    edges = times[rising] - values[rising] * (times[rising + 1] - times[rising]) / (values[rising + 1] - values[rising])
    return times, edges


def test_trapezoidal_share_at_a_fixed_step():
    # 2.446 GHz at 5 ps runs 490 ppm slow, and the error grows with the square of the step
    assert 1 - oscillator_fit.trapezoidal_share([5e-12], TARGET) == pytest.approx(490.6e-6, rel=0.01)
    assert 1 - oscillator_fit.trapezoidal_share([2.5e-12], TARGET) == pytest.approx(122.8e-6, rel=0.01)


def test_trapezoidal_correction_recovers_the_true_frequency():
    # Steps of 2 to 5 ps in a fixed pseudo-random order, as an adaptive step gives them
    steps = np.random.default_rng(7).uniform(2e-12, 5e-12, 8000)
    times, edges = trapezoidal_oscillator(TARGET, steps)
    read = (edges.size - 1) / (edges[-1] - edges[0])
    true, error = oscillator_fit.trapezoidal_correction(times, edges[0], edges[-1], read)
    assert read / TARGET - 1 < -200e-6
    assert true == pytest.approx(TARGET, abs=TARGET * 2e-6)
    assert error == pytest.approx(read / TARGET - 1, abs=2e-6)


def test_trapezoidal_correction_weighs_the_steps_in_its_window():
    # Fine steps first and coarse ones after: only the window's own steps count, in either order
    fine, coarse = np.full(2000, 1e-12), np.full(2000, 4e-12)
    for steps in (np.concatenate((fine, coarse)), np.concatenate((coarse, fine))):
        times = np.concatenate(([0.0], np.cumsum(steps)))
        coarse_window = (times[2000], times[-1]) if steps[0] == 1e-12 else (0.0, times[2000])
        _, error = oscillator_fit.trapezoidal_correction(times, *coarse_window, TARGET)
        assert -error == pytest.approx(1 - oscillator_fit.trapezoidal_share([4e-12], TARGET), rel=1e-3)


def test_trapezoidal_correction_refuses_bad_time_points():
    for times in ([0.0, 2e-12, 1e-12, 3e-12], [0.0, np.nan, 2e-12], [[0.0, 1e-12]]):
        with pytest.raises(FitError):
            oscillator_fit.trapezoidal_correction(np.array(times), 0.0, 1.0, TARGET)
    with pytest.raises(FitError):
        oscillator_fit.trapezoidal_correction(np.arange(10) * 1e-12, 1.0, 2.0, TARGET)
    with pytest.raises(FitError):
        oscillator_fit.trapezoidal_share([5e-12], -TARGET)


# Point measurement of a fit run

def write_fit_run(path, frequency, step, stop=oscillator_fit.RUN_TIME, vdd=1.8, early=None):
    """A fit run's data file: oscillator clock, divider at 24 and held voltages, one row a time point.

    With `early` = (time, frequency) the clock runs at that other frequency until that time.
    """
    time = np.arange(0.0, stop, step)
    if early is None:
        phase = frequency * time
    else:
        until, fast = early
        phase = np.where(time < until, fast * time, fast * until + frequency * (time - until))
    clock = vdd / 2 + vdd / 2 * np.sin(2 * np.pi * phase)
    divider_phase = (phase - 0.25) / 24
    within = (divider_phase - np.floor(divider_phase)) * 24 / frequency
    divider = vdd * np.clip(np.minimum(within, 12 / frequency - within) / 20e-12, 0, 1)
    columns = [clock, divider, np.full_like(time, 0.9), vdd / 2 + 0.3 * clock / vdd, vdd / 2 - 0.3 * clock / vdd]
    np.savetxt(path, np.column_stack([item for column in columns for item in (time, column)]))
    return path


def test_loaded_measure_removes_the_trapezoidal_error(tmp_path):
    # A clock that reads 490.6 ppm slow at a 5 ps step is the 2.446 GHz oscillator under the trapezoidal rule
    share = oscillator_fit.trapezoidal_share([5e-12], TARGET)
    point = oscillator_fit.loaded_measure(write_fit_run(tmp_path / "fit.dat", TARGET * share, 5e-12), 1.8)
    assert point["read"] == pytest.approx(TARGET * share, rel=2e-6)
    assert point["frequency"] == pytest.approx(TARGET, rel=2e-6)
    assert point["trapezoidal"] == pytest.approx(share - 1, rel=0.01)
    assert point["vtune"] == pytest.approx(0.9)

    # At half the step the correction is a quarter
    share = oscillator_fit.trapezoidal_share([2.5e-12], TARGET)
    point = oscillator_fit.loaded_measure(write_fit_run(tmp_path / "half.dat", TARGET * share, 2.5e-12), 1.8)
    assert point["trapezoidal"] * 1e6 == pytest.approx(-122.8, rel=0.02)
    assert point["frequency"] == pytest.approx(TARGET, rel=2e-6)


def test_loaded_measure_skips_the_settling_time(tmp_path):
    # The first 5 ns run 1000 ppm fast, which only the settled periods leave out
    path = write_fit_run(tmp_path / "fit.dat", 2.4e9, 1e-12, early=(5e-9, 2.4024e9))
    settled = oscillator_fit.loaded_measure(path, 1.8, settle=6e-9)
    whole = oscillator_fit.loaded_measure(path, 1.8, settle=0.0)
    assert settled["read"] == pytest.approx(2.4e9, rel=2e-6)
    assert whole["read"] > 2.4e9 * (1 + 50e-6)


def test_loaded_measure_fails_on_garbled_or_missing_data(tmp_path):
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("0 0.1 0 0.2\n1e-12 0.3 1e-12 nonsense\n")
    for path in (garbled, tmp_path / "missing.dat"):
        with pytest.raises((FitError, oscillator_fit.spice.SimulationError)):
            oscillator_fit.loaded_measure(path, 1.8)

    # A run too short for two settled divider edges fails
    short = write_fit_run(tmp_path / "short.dat", TARGET, 5e-12, stop=12e-9)
    with pytest.raises(FitError):
        oscillator_fit.loaded_measure(short, 1.8, settle=5e-9)


def test_loaded_measure_drops_a_divider_edge_at_the_end_of_the_run(tmp_path):
    # The run stops 30 ps after a divider edge, before the next clock edge
    frequency = 2.4e9
    last = (24 * 2 + 0.25) / frequency + 20e-12 + 24 / frequency
    path = write_fit_run(tmp_path / "fit.dat", frequency, 1e-12, stop=last + 30e-12)
    point = oscillator_fit.loaded_measure(path, 1.8, settle=1e-9)
    assert point["read"] == pytest.approx(frequency, rel=2e-6)
