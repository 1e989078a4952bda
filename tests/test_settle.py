"""Settling bench tests"""
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import settle  # noqa: E402
from settle import MeasureError  # noqa: E402

TARGET = 2.446e9
INDUCTANCE = 2.5e-9
VDD = 1.8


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


LISTING = """
**** Results Data ****

Time or Step
xpll.xdivider.clock


0.0000000000e+00    1s
1.6000000000e-09    0s
8.3026012740e-09    1s
9.9061546951e-09    0s
1.8106274260e-08    1s
1.9841764082e-08    0s



**** Messages ****

**** Statistics ****

Transient analysis load calls:              35468
"""


def test_event_edges_known_listing():
    print("rising edges only, and a node that starts high has no edge at time 0")
    edges = settle.event_edges(LISTING)
    assert edges == pytest.approx([8.3026012740e-09, 1.8106274260e-08], abs=1e-21)


def test_event_edges_garbled_or_empty_fails():
    with pytest.raises(MeasureError, match="unreadable"):
        settle.event_edges(LISTING.replace("1.8106274260e-08    1s", "1.8106274260e-08    high"))
    with pytest.raises(MeasureError, match="no events"):
        settle.event_edges("**** Results Data ****\n\nTime or Step\n")


def test_paused_log_passes_the_pause_report_only():
    print("the doAnalyses line after a met stop condition is a pause, anywhere else an error")
    paused = "Initial Transient Solution\n2 : condition met: stop  when time > 2e-07\n" \
             "doAnalyses: Too many iterations without convergence\n\nsimulation interrupted\n"
    settle.check_paused_log(paused, "paused")
    with pytest.raises(settle.SimulationError, match="Too many"):
        settle.check_paused_log("doAnalyses: Too many iterations without convergence\n", "failed")
    with pytest.raises(settle.SimulationError, match="too small"):
        settle.check_paused_log(paused + "Error: timestep too small\n", "failed")


OSCILLATOR_DECK = """* pause check
.subckt divider control
aoscillator control clock oscillator
.model oscillator d_osc(cntl_array=[0 1] freq_array=[0 200e6] duty_cycle=0.5 init_phase=0)
.ends divider
.subckt pll control
xdivider control divider
.ends pll
vcontrol control 0 0.5
rcontrol control 0 1k
xpll control pll
.tran 1n 2u 0 5n
.end
"""


@pytest.fixture
def paused_run(tmp_path):
    """Start a SettlingRun on a deck, and stop it after the test."""
    runs = []

    def start(deck):
        runs.append(settle.SettlingRun(deck, tmp_path))
        return runs[-1]

    yield start
    for run in runs:
        run.stop()


def test_settling_run_pauses_and_lists_edges(paused_run):
    print("a 100 MHz event oscillator paused just before 0.5 and 1.0 us shows 50 and then 100 edges")
    run = paused_run(OSCILLATOR_DECK)
    first = run.edges_until(0.498e-6)
    second = run.edges_until(0.998e-6)
    assert first.size == 50 and second.size == 100
    assert np.diff(second) == pytest.approx(10e-9, rel=1e-9)
    assert second[:50] == pytest.approx(first, abs=1e-18)


def test_settling_run_ignores_an_earlier_runs_markers(paused_run, tmp_path):
    print("a marker and a listing left in the folder do not stand in for this run's pause")
    (tmp_path / "paused_00.txt").write_text("4.98e-07\n")
    (tmp_path / "edges_00.txt").write_text(LISTING)
    run = paused_run(OSCILLATOR_DECK)
    assert run.edges_until(0.498e-6).size == 50


def test_settling_run_that_stops_fails(paused_run):
    run = paused_run(OSCILLATOR_DECK.replace("aoscillator control clock oscillator", "anothing"))
    with pytest.raises(settle.SimulationError):
        run.edges_until(0.5e-6)


HELD_DECK = """* held check
.subckt divider control
aoscillator control clock oscillator
.model oscillator d_osc(cntl_array=[0 1] freq_array=[0 200e6] duty_cycle=0.5 init_phase=0)
.ends divider
.subckt pll control
xdivider control divider
rvtune vtune 0 1k
rref ref 0 1k
rcp cp 0 1k
rdummy dummy 0 1k
.ends pll
vcontrol control 0 0.5
rcontrol control 0 1k
xpll control pll
vdiv div_clk 0 pulse(0 1 5n 1n 1n 3n 10n)
.options xtrtol=7
.tran 1n 6u 0 5n
.end
"""


def test_settle_switches_trtol_and_holds_on_fine_periods(tmp_path):
    print("an exact 100 MHz divider holds at once, but only after two periods at the fine trtol")
    ratios = settle.modulator_period(0)
    edges, errors, bounds, fine_from, data = settle.settle(HELD_DECK, tmp_path, ratios, periods=5, switch_ppm=5.0)
    assert fine_from == 1 and errors.size == 3
    assert errors == pytest.approx([0.0, 0.0, 0.0], abs=1e-3)
    assert f"Override trtol to {settle.FINE_TRTOL:g} " in (tmp_path / "settle.log").read_text()
    assert data["time"][-1] > bounds[-1]
    edges, errors, bounds, fine_from, data = settle.settle(HELD_DECK, tmp_path / "plain", ratios, periods=5)
    assert fine_from == 0 and errors.size == 2


class Tank:
    """Loaded oscillator of known tank: the bank adds c_unit a band, the varactor falls linearly with vtune."""

    def __init__(self, c_fixed=1.30e-12, c_unit=19.65e-15, c_var=0.12e-12, slope=-0.09e-12, bank_error=0.0):
        self.c_fixed, self.c_unit, self.c_var, self.slope, self.bank_error = c_fixed, c_unit, c_var, slope, bank_error
        self.rounds = []

    def frequency(self, band, vtune):
        # The bank error bends the band line, so that the line's choice can miss by a band
        capacitance = self.c_fixed + band * self.c_unit + self.bank_error * (band - 12) ** 2
        capacitance += self.c_var + self.slope * (vtune - VDD / 2)
        return 1 / (2 * np.pi * np.sqrt(INDUCTANCE * capacitance))

    def measure(self, settings):
        self.rounds.append(list(settings))
        return [{"vtune": v, "frequency": self.frequency(b, v), "setting": v} for b, v in settings]

    def lock_voltage(self, band):
        total = 1 / (INDUCTANCE * (2 * np.pi * TARGET) ** 2)
        return VDD / 2 + (total - self.c_fixed - band * self.c_unit - self.bank_error * (band - 12) ** 2
                          - self.c_var) / self.slope


class FakeRunner:
    """Runs each deck of the oscillator fit on a Tank, one list of decks a round."""

    def __init__(self, tank):
        self.tank, self.decks, self.rounds = tank, {}, []

    def run(self, decks):
        self.rounds.append([name for name, _ in decks])
        self.decks.update(dict(decks))
        return [Path(name) for name, _ in decks]


def fake_fit(monkeypatch, tank):
    runner = FakeRunner(tank)

    def measure(path, vdd):
        band, vtune = runner.decks[path.parent.name]
        return {"vtune": vtune, "frequency": tank.frequency(band, vtune), "common": vdd / 2, "trapezoidal": 0.0}

    monkeypatch.setattr(settle.oscillator_fit, "loaded_deck", lambda env, band, vtune, step: (band, vtune))
    monkeypatch.setattr(settle.oscillator_fit, "loaded_measure", measure)
    monkeypatch.setattr(settle.oscillator_fit, "varactor_deck", lambda env, vtune, common: "varactor")
    monkeypatch.setattr(settle.oscillator_fit, "varactor_capacitance", lambda folder: tank.c_var)
    monkeypatch.setattr(settle.oscillator_fit, "coil_inductance", lambda text: INDUCTANCE)
    return runner


def nearest(tank):
    return min(range(32), key=lambda b: abs(tank.lock_voltage(b) - VDD / 2))


def test_fit_tuning_is_the_shared_fit_without_the_varactor(monkeypatch):
    print("the bench's table is the model's: band line, bracket at 0.3 and 0.7, three points at the lock point")
    tank = Tank()
    runner = fake_fit(monkeypatch, tank)
    band, voltages, frequencies = settle.fit_tuning({"vdd": VDD}, runner)
    assert band == nearest(tank)
    assert [len(names) for names in runner.rounds] == [2, 2, 3]
    assert "fit_varactor" not in runner.decks
    assert voltages[0] == pytest.approx(0.3 * VDD) and voltages[-1] == pytest.approx(0.7 * VDD)
    assert voltages.size == 5 and np.all(np.diff(voltages) > 0)
    assert frequencies == pytest.approx([tank.frequency(band, v) for v in voltages], rel=1e-12)
    lock = tank.lock_voltage(band)
    assert np.min(np.abs(voltages - lock)) < settle.oscillator_fit.SPACING * VDD


def test_fit_tuning_takes_the_model_settings(monkeypatch):
    print("target, time step and parallel runs are bench model's")
    seen = {}

    def fit(env, runner, target, time_step, alongside=None, varactor_run=True):
        seen.update(target=target, time_step=time_step, varactor_run=varactor_run)
        return {"band": 14, "voltages": np.array([0.5, 0.9]), "frequencies": np.array([2.44e9, 2.45e9])}

    monkeypatch.setattr(settle.oscillator_fit, "fit_oscillator", fit)
    settle.fit_tuning({"vdd": VDD}, None)
    assert seen == {"target": settle.model.TARGET_FREQUENCY, "time_step": settle.model.FIT_TIME_STEP,
                    "varactor_run": False}
    assert settle.model.TARGET_FREQUENCY == pytest.approx(settle.TARGET_FREQUENCY, rel=1e-12)


def test_shared_fit_still_runs_the_varactor_by_default(monkeypatch):
    print("bench model's call keeps its varactor run and the tank split")
    tank = Tank()
    runner = fake_fit(monkeypatch, tank)
    fit = settle.oscillator_fit.fit_oscillator({"vdd": VDD}, runner, TARGET, 5e-12)
    assert "fit_varactor" in runner.rounds[1]
    assert fit["c_fixed"] == pytest.approx(tank.c_fixed, rel=1e-6) and fit["tune_c"].size == 5
    bare = settle.oscillator_fit.fit_oscillator({"vdd": VDD}, fake_fit(monkeypatch, tank), TARGET, 5e-12,
                                                varactor_run=False)
    assert bare["c_fixed"] is None and bare["tune_c"] is None and bare["c_var_centre"] is None
    assert bare["voltages"] == pytest.approx(fit["voltages"]) and bare["band"] == fit["band"]


@pytest.mark.parametrize("bank_error", [0.4e-15, -0.4e-15])
def test_fit_tuning_moves_to_the_neighbour_either_way(monkeypatch, bank_error):
    print("a bent band line picks a band off by one, and the bracket moves it")
    tank = Tank(bank_error=bank_error)
    runner = fake_fit(monkeypatch, tank)
    band = settle.fit_tuning({"vdd": VDD}, runner)[0]
    chosen = runner.decks[runner.rounds[1][0]][0]
    assert band == nearest(tank) and abs(band - chosen) == 1


def test_fit_tuning_flat_tuning_fails(monkeypatch):
    print("a tuning voltage that does not move the frequency cannot place the lock point")
    runner = fake_fit(monkeypatch, Tank(slope=0.0))
    with pytest.raises(settle.oscillator_fit.FitError):
        settle.fit_tuning({"vdd": VDD}, runner)


def test_divider_ports_follow_the_netlist():
    print("the behavioural divider repeats the divider's ports, a hold port included")
    plain = ".subckt divider vdd vss ck r4 r3 r2 r1 r0 ps_out div_clk\n.ends divider\n"
    held = ".subckt divider vdd vss ck r4 r3 r2 r1 r0 ps_out div_clk hold\n.ends divider\n"
    assert settle.divider_ports(plain) == list(settle.DIVIDER_PORTS)
    assert settle.divider_ports(held)[-1] == "hold"
    blocks = settle.behavioural_blocks([0.8, 0.9, 1.0], [2.44e9, 2.446e9, 2.45e9], "states.txt", 100, 1.8, 0.0,
                                       settle.divider_ports(held))
    assert ".subckt divider vdd vss ck r4 r3 r2 r1 r0 ps_out div_clk hold\n" in blocks


def test_divider_ports_swapped_or_unknown_fail():
    with pytest.raises(settle.SimulationError, match="do not match"):
        settle.divider_ports(".subckt divider vdd vss ck r4 r3 r2 r1 r0 div_clk ps_out\n.ends\n")
    with pytest.raises(settle.SimulationError, match="do not match"):
        settle.divider_ports(".subckt divider vdd vss ck r4 r3 r2 r1 r0 ps_out div_clk reset\n.ends\n")
    with pytest.raises(settle.SimulationError, match="no subckt"):
        settle.divider_ports(".subckt prescaler vdd vss ck mc ps_out\n.ends\n")


def test_pll_instance_ties_the_counter_controls_and_hold_low(tmp_path):
    print("ports on nets of their own names, vss, count_window, count_clear and div_hold on ground")
    netlist = tmp_path / "pll.spice"
    netlist.write_text(".subckt pll vdd vss ref_in div_clk count_window count_clear count0\n+ div_hold\n.ends pll\n")
    assert settle.pll_instance(netlist) == "xpll vdd 0 ref_in div_clk 0 0 count0 0 pll\n"


def test_dummy_offset_known_mean_and_peak():
    print("dummy 0.2 V below cp with a 50 mV swing: mean -200 mV, peak -250 mV")
    time = np.linspace(0, 2e-6, 20001)
    cp = 0.9 + 0.01 * np.sin(2 * np.pi * time / 10e-9)
    dummy = cp - 0.2 + 0.05 * np.cos(4 * np.pi * time / 1e-6)
    mean, peak = settle.dummy_offset(time, dummy, cp, 0.0, 2e-6)
    assert mean == pytest.approx(-0.2, abs=1e-6)
    assert peak == pytest.approx(-0.25, abs=1e-6)


def test_dummy_offset_sign_follows_dummy_less_cp():
    print("swapping dummy and cp turns the sign of mean and peak")
    time = np.linspace(0, 1e-6, 1001)
    cp = np.full(time.size, 0.9)
    dummy = 0.7 + 0.1 * time / 1e-6
    assert settle.dummy_offset(time, dummy, cp, 0.0, 1e-6) == pytest.approx((-0.15, -0.2))
    assert settle.dummy_offset(time, cp, dummy, 0.0, 1e-6) == pytest.approx((0.15, 0.2))


def test_dummy_offset_weights_by_time_inside_the_window():
    print("a dense stretch does not outweigh a sparse one, and values outside the window do not count")
    # -0.1 V for 0.5 us, a 50 ns ramp to the first sparse point, then -0.3 V for 0.45 us
    dense = np.linspace(1e-6, 1.5e-6, 5001)
    sparse = np.linspace(1.5e-6, 2e-6, 11)[1:]
    time = np.concatenate(([0.0, 0.5e-6], dense, sparse, [2.5e-6]))
    difference = np.where(time <= 1.5e-6, -0.1, -0.3)
    difference[[0, 1, -1]] = -1.0
    mean, peak = settle.dummy_offset(time, difference, np.zeros(time.size), 1e-6, 2e-6)
    assert mean == pytest.approx(-0.195, abs=1e-9)
    assert peak == pytest.approx(-0.3)


def test_dummy_offset_garbled_input_fails():
    time = np.linspace(0, 1e-6, 101)
    level = np.full(time.size, 0.9)
    with pytest.raises(MeasureError, match="finite"):
        settle.dummy_offset(time, np.where(time > 0.5e-6, np.nan, 0.7), level, 0.0, 1e-6)
    with pytest.raises(MeasureError, match="backwards"):
        settle.dummy_offset(time[::-1], level, level, 0.0, 1e-6)
    with pytest.raises(MeasureError, match="outside"):
        settle.dummy_offset(time, level, level, 0.5e-6, 1.5e-6)
    with pytest.raises(MeasureError, match="one length"):
        settle.dummy_offset(time, level[:-1], level, 0.0, 1e-6)


CELLS = """.subckt freq_counter vdd vss ps_out count_window count_clear count1 count0
XMN1 gclk ps_out vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42
.ends freq_counter
.subckt out_buffer vdd vss in
+ clk_out
XMP1 clk_out in vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.3
.ends out_buffer
.subckt lock_window vdd vss upb dnb ib in_window
x_either upb dnb vss vss vdd vdd either sky130_fd_sc_hd__nand2_1
x_delay either vss vss vdd vdd late sky130_fd_sc_hd__clkdlybuf4s50_1
x_lag late vss vss vdd vdd late_b sky130_fd_sc_hd__inv_1
XMN_bias ib ib vss vss sky130_fd_pr__nfet_01v8 l=1 w=10
XMN_starve tail ib vss vss sky130_fd_pr__nfet_01v8 l=1 w=10
XMN_either stack either tail vss sky130_fd_pr__nfet_01v8 l=0.15 w=1
XMP_reset ramp either vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=0.42
XMP_sense long ramp vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1
XMN_window in_window long vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.65
.ends lock_window
.subckt vtune_monitor vdd vss vtune en ib tune_low tune_high
XMN_ref pref ib vss vss sky130_fd_pr__nfet_01v8 l=1 w=1
XMP_in_low low_diode vtune tail_low tail_low sky130_fd_pr__pfet_01v8 l=1 w=4
XMN_in_high high_diode vtune tail_high vss sky130_fd_pr__nfet_01v8 l=1 w=4
XMN_load low_first low_diode vss vss sky130_fd_pr__nfet_01v8 l=1 w=1
x_low_out low_b en_b vss vss vdd vdd tune_low sky130_fd_sc_hd__nor2_1
.ends vtune_monitor
"""


def test_window_view_keeps_the_load_on_its_inputs_and_bias():
    print("the input gate, what its output drives and the bias devices stay, other nets go to the body's rail")
    view = settle.window_view(CELLS).splitlines()
    assert view[0] == ".subckt lock_window vdd vss upb dnb ib in_window"
    assert view[1:] == ["x_either upb dnb vss vss vdd vdd either sky130_fd_sc_hd__nand2_1",
                        "x_delay either vss vss vdd vdd late sky130_fd_sc_hd__clkdlybuf4s50_1",
                        "XMN_bias ib ib vss vss sky130_fd_pr__nfet_01v8 l=1 w=10",
                        "XMN_starve vss ib vss vss sky130_fd_pr__nfet_01v8 l=1 w=10",
                        "XMN_either vss either vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1",
                        "XMP_reset vdd either vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=0.42",
                        "rin_window in_window vss 10k", ".ends lock_window"]


def test_window_view_without_its_inputs_fails():
    with pytest.raises(settle.oscillator_fit.FitError, match="no port"):
        settle.window_view(CELLS.replace("upb dnb ib in_window", "up dn ib in_window", 1))
    with pytest.raises(settle.oscillator_fit.FitError, match="no kit cell"):
        settle.window_view(CELLS.replace("x_either upb dnb", "x_either up dn"))
    with pytest.raises(settle.oscillator_fit.FitError, match="no subcircuit"):
        settle.window_view(CELLS, "window")


def test_gate_view_keeps_the_gates_on_vtune_and_ib():
    print("the monitor keeps the transistors gated by vtune and ib, each other terminal on its body's rail")
    view = settle.gate_view(CELLS, "vtune_monitor", ("vtune", "ib")).splitlines()
    assert view == [".subckt vtune_monitor vdd vss vtune en ib tune_low tune_high",
                    "XMN_ref vss ib vss vss sky130_fd_pr__nfet_01v8 l=1 w=1",
                    "XMP_in_low vdd vtune vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=4",
                    "XMN_in_high vss vtune vss vss sky130_fd_pr__nfet_01v8 l=1 w=4",
                    "ren en vss 10k", "rtune_low tune_low vss 10k", "rtune_high tune_high vss 10k",
                    ".ends vtune_monitor"]


def test_gate_view_without_its_ports_or_gates_fails():
    with pytest.raises(settle.oscillator_fit.FitError, match="no port"):
        settle.gate_view(CELLS, "vtune_monitor", ("vctrl",))
    with pytest.raises(settle.oscillator_fit.FitError, match="no transistor"):
        settle.gate_view(CELLS, "vtune_monitor", ("en",))
    with pytest.raises(settle.oscillator_fit.FitError, match="no subcircuit"):
        settle.gate_view(CELLS, "monitor", ("vtune",))


def test_idle_view_keeps_the_ports_and_drops_the_devices():
    print("every port but the rails gets 10 kohm to vss, and no device is left")
    view = settle.idle_view(CELLS, "out_buffer")
    assert view.splitlines() == [".subckt out_buffer vdd vss in clk_out", "rin in vss 10k",
                                 "rclk_out clk_out vss 10k", ".ends out_buffer"]
    assert "sky130_fd_pr" not in settle.idle_view(CELLS, "freq_counter")
    with pytest.raises(settle.oscillator_fit.FitError, match="no subcircuit"):
        settle.idle_view(CELLS, "window")


def test_settle_deck_puts_the_views_ahead_of_the_netlist(tmp_path):
    print("the views come before the netlist, the run saves cp and the dummy node, and KLU solves")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELLS)
    env = {"vdd": VDD, "header": tmp_path / "header.spice", "netlist": netlist}
    deck = settle.settle_deck(env, 14, np.array([0.8, 0.9, 1.0]), np.array([2.44e9, 2.446e9, 2.45e9]),
                              [24, 25] * 50, tmp_path / "states.txt", 1e-9, 7)
    include = deck.index(f".include {netlist}")
    for cell in ("freq_counter", "out_buffer", "lock_window", "vtune_monitor"):
        assert deck.index(f".subckt {cell} ") < include
    assert "XMN1" not in deck and "XMP_sense" not in deck and "clk_load" not in deck
    assert "v(xpll.cp) v(xpll.dummy)" in deck
    assert re.search(r"^\.options method=trap klu xtrtol=7$", deck, re.MULTILINE)
