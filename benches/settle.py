#!/usr/bin/env python3
"""Settling bench"""
import argparse
import re
import resource
import signal
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import count  # noqa: E402
import oscillator_fit  # noqa: E402
import mash_reference  # noqa: E402
import model_fit  # noqa: E402
import spice  # noqa: E402
from spice import ROOT, SimulationError, subckt_ports  # noqa: E402

REFERENCE_PERIOD = 10e-9
NINT, NUM, DEN = 24, 23, 50
TARGET_FREQUENCY = (NINT + NUM / DEN) / REFERENCE_PERIOD
PUMP_CODE = (1, 0, 0)
LIMIT_PPM = 1.0
HELD_PERIODS = 2
MODULATOR_PERIODS = 16
STOP_MARGIN = 60e-9
POLL_INTERVAL = 0.2
# div_clk is high for one prescaler cycle of four oscillator cycles, as the retimer gives it
DUTY = 4 / 24.46
RELEASE = 3e-9
FIRST_REFERENCE = 5e-9
START_ERROR = 3.3e-9
TIME_STEP = 10e-12
LARGEST_STEP = 1e-9
EVENT_TRTOL = 7
FINE_TRTOL = 1
SWITCH_PPM = 5.0
FIT_TIME_STEP = 5e-12
FIT_SPAN = 0.06
FIT_PARALLEL = 2
KIT_LOAD = "sky130_fd_sc_hd__clkbuf_4"


class MeasureError(ValueError):
    pass


def cosim_seed(script=ROOT / "scripts" / "build_cosim.sh"):
    """Third accumulator's start value of the loop's modulator library, as the build script sets it."""
    text = Path(script).read_text()
    match = re.search(rf"^\s*build_one\s+n24p46\s+{NINT}\s+{NUM}\s+{DEN}\s+(\d+)\s*$", text, re.MULTILINE)
    if match is None:
        raise SimulationError(f"{script}: no build line for the 24.46 modulator library")
    return int(match.group(1))


def modulator_period(seed):
    """One period of the modulator's ratio sequence from reset."""
    sequence = mash_reference.ratios(NINT, NUM, DEN, 4 * DEN, seed)
    length = mash_reference.period(sequence)
    if length is None:
        raise SimulationError("the modulator's sequence does not repeat within the cycles computed")
    return sequence[:length]


def ratio_states(ratios):
    """State table of the ratio counter: state k presents ratio k of the modulator's period on five bits.

    Each line is 'state outputs input -> next state', and the counter steps once a divider period.
    """
    ratios = [int(ratio) for ratio in ratios]
    if not ratios or min(ratios) < 16 or max(ratios) > 31:
        raise MeasureError("ratio states: every ratio must lie in 16 to 31")
    lines = []
    for state, ratio in enumerate(ratios):
        outputs = " ".join(f"{bit}s" for bit in model_fit.bits(ratio, 5))
        lines.append(f"{state} {outputs} 0 -> {(state + 1) % len(ratios)}")
    return "\n".join(lines) + "\n"


def period_errors_ppm(div_edges, ratios, target, periods):
    """Output frequency error of each modulator period, from the divider edges that bound it.

    Edge 0 starts the modulator's period, so edges 0, len(ratios), 2 len(ratios) and so on bound whole periods,
    each of sum(ratios) oscillator cycles.
    """
    edges = np.asarray(div_edges, dtype=float)
    length = len(ratios)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MeasureError("divider edges: not an increasing list of finite times")
    if target <= 0 or length == 0:
        raise MeasureError("target frequency and ratios must be given")
    if edges.size < periods * length + 1:
        raise MeasureError(f"{edges.size} divider edges, {periods * length + 1} needed for {periods} periods")
    bounds = edges[: periods * length + 1: length]
    frequencies = sum(ratios) / np.diff(bounds)
    return 1e6 * (frequencies / target - 1), bounds


def event_edges(text):
    """Rising edge times from ngspice's eprint listing of a digital node."""
    rows = []
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and re.fullmatch(r"[-+0-9.eE]+", words[0]):
            if not re.fullmatch(r"[01UZ][srzu]", words[1], re.IGNORECASE):
                raise MeasureError(f"event listing: unreadable state {words[1]!r}")
            rows.append((float(words[0]), words[1][0]))
    if not rows:
        raise MeasureError("event listing: no events")
    edges = [when for (when, state), (_, before) in zip(rows[1:], rows[:-1]) if state == "1" and before != "1"]
    return np.array(edges)


def check_paused_log(log, source):
    """spice.check_log on a paused run's log.

    ngspice reports each pause through doAnalyses, and the first report repeats the last message of the operating
    point (often 'Too many iterations without convergence'), so the doAnalyses line right after each met stop
    condition is passed over.
    """
    lines = log.splitlines()
    kept = [line for index, line in enumerate(lines)
            if not (line.strip().startswith("doAnalyses:") and index > 0 and "condition met: stop" in lines[index - 1])]
    spice.check_log("\n".join(kept), source)


def held_error(errors, limit=LIMIT_PPM, held=HELD_PERIODS):
    """Worst error over the last `held` periods, and the first period of the final run within the limit, or None."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < held or not np.all(np.isfinite(errors)):
        raise MeasureError(f"need {held} finite period errors or more, have {errors.size}")
    worst = float(np.max(np.abs(errors[-held:])))
    outside = np.flatnonzero(np.abs(errors) > limit)
    first = 0 if outside.size == 0 else int(outside[-1]) + 1
    return worst, (first if errors.size - first >= held else None)


def oscillator_phase(first_edge, frequency, duty):
    """Start phase in degrees of a d_osc whose first rising edge, at the given frequency, falls at first_edge.

    d_osc is high over the last `duty` of each cycle, so it rises when its phase passes 360 (1 - duty) degrees.
    """
    if first_edge <= 0 or frequency <= 0 or not 0 < duty < 1:
        raise MeasureError("first edge and frequency must be positive and the duty cycle inside 0 to 1")
    return (360.0 * (1 - duty) - 360.0 * first_edge * frequency) % 360.0


DIVIDER_PORTS = ("vdd", "vss", "ck", "r4", "r3", "r2", "r1", "r0", "ps_out", "div_clk")
TIED_LOW = ("hold",)


def divider_ports(text):
    """Ports of the transistor divider, which the behavioural one must repeat in order.

    A port beyond DIVIDER_PORTS must be one that this deck ties low, since the behavioural divider leaves it open.
    """
    ports = subckt_ports(text, "divider")
    extra = ports[len(DIVIDER_PORTS):]
    if tuple(ports[:len(DIVIDER_PORTS)]) != DIVIDER_PORTS or any(port not in TIED_LOW for port in extra):
        raise SimulationError("divider ports " + " ".join(ports) + " do not match the behavioural divider's")
    return ports


def behavioural_blocks(voltages, frequencies, state_file, states, vdd, start_phase, ports=DIVIDER_PORTS):
    """Oscillator and divider subcircuits that take the place of the transistor ones in pll."""
    # Extend the fitted curve to both rails along its end segments
    low_slope = (frequencies[1] - frequencies[0]) / (voltages[1] - voltages[0])
    high_slope = (frequencies[-1] - frequencies[-2]) / (voltages[-1] - voltages[-2])
    curve = [(0.0, frequencies[0] - low_slope * voltages[0])] + list(zip(voltages, frequencies))
    curve.append((vdd, frequencies[-1] + high_slope * (vdd - voltages[-1])))
    table = ", ".join(f"{v:.5f}, {f:.6e}" for v, f in curve)
    return f"""* Behavioural oscillator
* The tuning voltage leaves on ck_div, so that the divider sees it. A digital clock cannot pass pll's ck_div,
* which carries the coupling capacitor, and a 2.4 GHz analog clock would cost a time step every few picoseconds.
.subckt vco vdd vss vtune b4 b3 b2 b1 b0 ib en ck_div ck_out
btune ck_div vss v=v(vtune)
rck_out ck_out vss 1k
* bias consumer, the tail mirror's diode
xdiode ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 mult=2 m=2
.ends vco

* Behavioural divider
* The oscillator's phase is followed at the divider's rate: an event-driven oscillator runs at f(vtune) over the
* ratio of the period under way, so each divider edge lands at its computed time and not on the analog time grid.
* A counter steps through the modulator's ratios once an edge, and the edge leaves through a kit buffer. A hold
* port, where the divider has one, is left open, because pll's div_hold is tied low in this deck.
.subckt divider {' '.join(ports)}
* d_osc reads its control 3/4 into each half period, at an event time between analog steps, so it takes vtune from
* the last accepted step. In the long low half that step can lie a whole largest step early while vtune still
* moves by a few mV/ns, so vtune is tracked while the output is high and held over the low half.
ahold [clock] [track] hold_bridge
.model hold_bridge dac_bridge(out_low=0 out_high=1 t_rise=10e-12 t_fall=10e-12)
shold ck held track vss hold_switch
.model hold_switch sw(vt=0.5 ron=10 roff=1e12)
chold held vss 100f
bcontrol control vss v=pwl(v(held), {table}) / (1e8 * max(16, 16 * v(n4) + 8 * v(n3) + 4 * v(n2) + 2 * v(n1) + v(n0)))
aoscillator control clock oscillator
.model oscillator d_osc(cntl_array=[0 4] freq_array=[1 4e8] duty_cycle={DUTY:.4f} init_phase={start_phase:.4f}
+ rise_delay=1e-12 fall_delay=1e-12)
azero zero pulldown
.model pulldown d_pulldown(load=0)
acounter [zero] clock zero [d4 d3 d2 d1 d0] counter
.model counter d_state(clk_delay=1e-12 reset_delay=1e-12 state_file="{state_file}" reset_state={states - 1})
aratio [d4 d3 d2 d1 d0] [n4 n3 n2 n1 n0] ratio_bridge
.model ratio_bridge dac_bridge(out_low=0 out_high=1 t_rise=50e-12 t_fall=50e-12)
aout [clock] [raw] out_bridge
.model out_bridge dac_bridge(out_low=0 out_high={{vdd}} t_rise=30e-12 t_fall=30e-12)
rraw raw drive 100
xbuffer drive vss vss vdd vdd div_clk sky130_fd_sc_hd__buf_2
rps_out ps_out vss 10k
.ends divider
"""


def pll_instance(path=ROOT / "spice" / "pll.spice"):
    """Instance of pll with each port on the net of its own name, and count_window, count_clear and div_hold low."""
    ports = subckt_ports(Path(path).read_text(), "pll")
    held_low = ("vss", "count_window", "count_clear", "div_hold")
    return "xpll " + " ".join("0" if port in held_low else port for port in ports) + " pll\n"


def settle_deck(env, band, voltages, frequencies, ratios, state_file, largest_step, trtol):
    vdd = env["vdd"]
    stop = FIRST_REFERENCE + START_ERROR + MODULATOR_PERIODS * len(ratios) * REFERENCE_PERIOD + STOP_MARGIN
    sources = "".join(model_fit.level(f"b{4 - i}", bit, vdd) for i, bit in enumerate(model_fit.bits(band, 5)))
    sources += "".join(model_fit.level(f"code{2 - i}", bit, vdd) for i, bit in enumerate(PUMP_CODE))
    sources += "".join(model_fit.level(f"r{4 - i}", bit, vdd) for i, bit in enumerate(model_fit.bits(NINT, 5)))
    for name in ("en_bias", "en_vco", "offset_en"):
        sources += model_fit.level(name, 1, vdd)
    sources += f"vpreset preset_drive 0 pwl(0 {vdd} {RELEASE:.4e} {vdd} {RELEASE + 100e-12:.4e} 0)\nrpreset preset_drive preset 1k\n"
    sources += f"ven_cp en_cp_drive 0 pwl(0 0 {RELEASE:.4e} 0 {RELEASE + 100e-12:.4e} {vdd})\nren_cp en_cp_drive en_cp 1k\n"
    sources += (f"vref ref_in_drive 0 pulse(0 {vdd} {FIRST_REFERENCE:.4e} 100p 100p {REFERENCE_PERIOD / 2 - 100e-12:.4e} "
                f"{REFERENCE_PERIOD:.4e})\nrref ref_in_drive ref_in 50\n")
    preset_frequency = np.interp(vdd / 2, voltages, frequencies) / ratios[-1]
    start_phase = oscillator_phase(FIRST_REFERENCE + START_ERROR, preset_frequency, DUTY)
    ports = divider_ports((ROOT / "spice" / "divider.spice").read_text())
    blocks = behavioural_blocks(voltages, frequencies, state_file, len(ratios), vdd, start_phase, ports)
    return f"""* nicfracn settling run
.include {env['header']}
{oscillator_fit.counter_view(Path(env['netlist']).read_text())}.include {env['netlist']}
.include {ROOT / 'spice' / 'pll.spice'}
{blocks}
vana vdd 0 {vdd}
vlogic vlogic 0 {vdd}
{sources}
{pll_instance()}
* Loads: the modulator's clock input on div_clk, and the output's load
xclock div_clk 0 0 vlogic vlogic clock_in sky130_fd_sc_hd__clkbuf_1
xload clk_out 0 0 vlogic vlogic clk_load {KIT_LOAD}
c_load clk_out 0 100f
* XSPICE cuts trtol to 1 wherever A devices sit, and xtrtol sets it back.
.options method=trap xtrtol={trtol}
.tran {TIME_STEP:.3e} {stop:.4e} 0 {largest_step:.3e}
.save v(xpll.vtune) v(xpll.ref) v(div_clk)
.end
"""


# Oscillator fit

def choose_band(measure, vdd, target, inductance):
    """Band and f(vtune) table about mid-window, from measure([(band, setting), ...]) -> points.

    measure runs each list of settings as one parallel round. The band line at mid-window picks the band, and
    runs at FIT_SPAN of the supply either side of mid-window give the neighbour estimates. The band moves to a
    neighbour whose lock point lies nearer mid-window, and only the final band gets its mid-window point.
    """
    print("fit oscillator: band line at mid-window", flush=True)
    line = measure([(band, vdd / 2) for band in oscillator_fit.LINE_BANDS])
    c_zero, c_unit = oscillator_fit.band_line(oscillator_fit.LINE_BANDS, [point["frequency"] for point in line],
                                              inductance)
    band = oscillator_fit.nearest_band(c_zero, c_unit, target, inductance)
    print(f"  tank {c_zero * 1e15:.1f} fF at band 0 and {c_unit * 1e15:+.2f} fF a band: band {band}", flush=True)

    # Bracket mid-window, and move to a neighbour band whose lock point lies nearer mid-window
    ends = [vdd / 2 - FIT_SPAN * vdd, vdd / 2 + FIT_SPAN * vdd]
    tried = {}
    for _ in range(oscillator_fit.BAND_SHIFTS + 1):
        print(f"fit oscillator: bracket in band {band}", flush=True)
        tried[band] = measure([(band, setting) for setting in ends])
        estimates = oscillator_fit.neighbour_estimates(tried[band], band, c_unit, target, inductance)
        best = min(estimates, key=lambda candidate: abs(estimates[candidate] - vdd / 2))
        print("  lock point estimates: " + ", ".join(f"band {b} {v:.3f} V" for b, v in sorted(estimates.items())),
              flush=True)
        if best == band or best in tried:
            break
        band = best
    if best not in tried:
        raise oscillator_fit.FitError(f"band {best} still looks nearer mid-window after {len(tried)} bands")
    band = best

    # Add mid-window in the chosen band
    print(f"fit oscillator: mid-window in band {band}", flush=True)
    low, high = tried[band]
    table = [low] + measure([(band, vdd / 2)]) + [high]
    voltages = np.array([point["vtune"] for point in table])
    frequencies = np.array([point["frequency"] for point in table])
    vtune = oscillator_fit.lock_voltage(voltages, frequencies, target)
    gain = oscillator_fit.gain_at(voltages, frequencies, vtune)
    print(f"  lock point {vtune:.4f} V in band {band}, gain {gain / 1e6:.1f} MHz/V", flush=True)
    return band, voltages, frequencies


def fit_tuning(env, runner, target):
    """Band and f(vtune) table from the oscillator loaded as in the loop deck, each round's runs in parallel."""
    vdd = env["vdd"]
    low, high = oscillator_fit.WINDOW[0] * vdd, oscillator_fit.WINDOW[1] * vdd
    inductance = oscillator_fit.coil_inductance((ROOT / "spice" / "coil.spice").read_text())

    def measure(settings):
        names = [f"fit_b{band:02d}_{round(setting * 1000):04d}mv" for band, setting in settings]
        decks = [oscillator_fit.loaded_deck(env, band, setting, FIT_TIME_STEP) for band, setting in settings]
        folders = runner.run(list(zip(names, decks)))
        points = []
        for (band, setting), folder in zip(settings, folders):
            point = oscillator_fit.loaded_measure(folder / "fit.dat", vdd)
            if not low <= point["vtune"] <= high:
                raise oscillator_fit.FitError(f"band {band}: vtune settled at {point['vtune']:.3f} V, "
                                              "outside the window")
            point["setting"] = setting
            print(f"  band {band}: {point['frequency'] / 1e9:.5f} GHz at {point['vtune']:.4f} V", flush=True)
            points.append(point)
        return points

    return choose_band(measure, vdd, target, inductance)


# Settling run

class SettlingRun:
    """ngspice in pipe mode, paused at the end of each modulator period so that the held check can stop it.

    Each pause lists the oscillator's divider edges with eprint into a file of its own, and a marker file written
    after it says that the listing is complete.
    """

    def __init__(self, deck, folder):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(spice.SPICEINIT)
        (self.folder / "settle.sp").write_text(deck)
        self.log_path = self.folder / "settle.log"
        self.log = self.log_path.open("w")
        self.process = subprocess.Popen(["ngspice", "-p", "settle.sp"], cwd=self.folder, stdin=subprocess.PIPE,
                                        stdout=self.log, stderr=subprocess.STDOUT, text=True)
        self.pauses = 0

    def send(self, *commands):
        try:
            self.process.stdin.write("".join(f"{command}\n" for command in commands))
            self.process.stdin.flush()
        except BrokenPipeError:
            raise SimulationError(f"ngspice stopped early, see {self.log_path}") from None

    def wait_for(self, marker):
        while not marker.is_file():
            if self.process.poll() is not None:
                raise SimulationError(f"ngspice exited {self.process.returncode} before {marker.name}, "
                                      f"see {self.log_path}")
            time.sleep(POLL_INTERVAL)

    def edges_until(self, when, options=()):
        """Run on to `when`, with any options set first, and return the oscillator's rising divider edges so far."""
        listing = self.folder / f"edges_{self.pauses:02d}.txt"
        marker = self.folder / f"paused_{self.pauses:02d}.txt"
        self.send(*[f"option {option}" for option in options])
        self.send("delete all", f"stop when time > {when:.6e}", "run" if self.pauses == 0 else "resume",
                  f"eprint xpll.xdivider.clock > {listing.name}", f"echo {when:.6e} > {marker.name}")
        self.pauses += 1
        self.wait_for(marker)
        check_paused_log(self.log_path.read_text(), self.log_path)
        return event_edges(listing.read_text())

    def finish(self):
        """Write the detector inputs and vtune, quit, and return them."""
        marker = self.folder / "written.txt"
        self.send("wrdata settle.dat v(xpll.vtune) v(xpll.ref) v(div_clk)", f"echo done > {marker.name}", "quit")
        self.wait_for(marker)
        self.process.stdin.close()
        code = self.process.wait()
        self.log.close()
        if code != 0:
            raise SimulationError(f"ngspice exited {code}, see {self.log_path}")
        check_paused_log(self.log_path.read_text(), self.log_path)
        return spice.read_wrdata(self.folder / "settle.dat", ["vtune", "ref", "div"])

    def stop(self):
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()
        self.log.close()


def settle(deck, folder, ratios, periods=MODULATOR_PERIODS, switch_ppm=None, fine_trtol=FINE_TRTOL):
    """Run until the last HELD_PERIODS whole modulator periods hold within the limit, or for `periods` periods.

    With switch_ppm, the run goes on at fine_trtol once a period's error lies within switch_ppm, and only periods
    run wholly at fine_trtol count as held. Returns the edges, the period errors and bounds, the index of the first
    fine period and the detector waveforms.
    """
    run = SettlingRun(deck, folder)
    first_edge = FIRST_REFERENCE + START_ERROR
    started = time.monotonic()
    fine_from = 0 if switch_ppm is None else None
    options = []
    try:
        for complete in range(1, periods + 1):
            edges = run.edges_until(first_edge + complete * len(ratios) * REFERENCE_PERIOD + STOP_MARGIN, options)
            options = []
            errors, bounds = period_errors_ppm(edges, ratios, TARGET_FREQUENCY, complete)
            print(f"  period {complete - 1:2d}: {errors[-1]:12.4f} ppm, {time.monotonic() - started:6.0f} s", flush=True)
            if fine_from is None:
                if abs(errors[-1]) <= switch_ppm:
                    fine_from = complete
                    options = [f"xtrtol={fine_trtol:g}"]
                    print(f"  trtol {fine_trtol:g} from period {fine_from}", flush=True)
                continue
            if complete - fine_from >= HELD_PERIODS and held_error(errors[fine_from:])[1] is not None:
                break
        data = run.finish()
    except BaseException:
        run.stop()
        raise
    return edges, errors, bounds, fine_from, data


def main():
    parser = argparse.ArgumentParser(description="Settling bench")
    parser.add_argument("--largest-step-ps", type=float, default=LARGEST_STEP * 1e12)
    parser.add_argument("--trtol", type=float, default=EVENT_TRTOL, help="trtol where XSPICE devices sit")
    parser.add_argument("--periods", type=int, default=MODULATOR_PERIODS, help="longest run in modulator periods")
    parser.add_argument("--switch-ppm", type=float, default=SWITCH_PPM,
                        help="go on at --fine-trtol once a period lies within this error; 0 runs at --trtol throughout")
    parser.add_argument("--fine-trtol", type=float, default=FINE_TRTOL)
    arguments = parser.parse_args()
    env = spice.environment()
    vdd = env["vdd"]
    workdir = env["dir"]
    started = time.monotonic()
    switch = arguments.switch_ppm if arguments.switch_ppm > 0 else None
    print(f"settle bench at {env['corner']}, largest step {arguments.largest_step_ps:.0f} ps, trtol {arguments.trtol:g}"
          + (f", {arguments.fine_trtol:g} within {switch:g} ppm" if switch else ""), flush=True)

    # Fit the oscillator at the corner
    runner = oscillator_fit.Runner(workdir / "fit", FIT_PARALLEL)
    band, voltages, frequencies = fit_tuning(env, runner, TARGET_FREQUENCY)
    for voltage, frequency in zip(voltages, frequencies):
        print(f"  band {band}, {voltage:.3f} V: {frequency / 1e9:.5f} GHz", flush=True)
    fit_minutes = (time.monotonic() - started) / 60
    print(f"fit: {runner.count} runs in {fit_minutes:.2f} minutes", flush=True)

    # Settle from the preset state
    seed = cosim_seed()
    ratios = modulator_period(seed)
    run_folder = workdir / "settle"
    run_folder.mkdir(parents=True, exist_ok=True)
    state_file = run_folder / "ratio_states.txt"
    state_file.write_text(ratio_states(ratios))
    print(f"settling run, modulator seed {seed}, period {len(ratios)} cycles", flush=True)
    run_started = time.monotonic()
    deck = settle_deck(env, band, voltages, frequencies, ratios, state_file, arguments.largest_step_ps * 1e-12,
                       arguments.trtol)
    edges, errors, bounds, fine_from, data = settle(deck, run_folder, ratios, arguments.periods, switch,
                                                    arguments.fine_trtol)
    run_minutes = (time.monotonic() - run_started) / 60
    print(f"settling run: {errors.size} periods in {run_minutes:.2f} minutes", flush=True)

    # Report the tuning voltage at the end of each period
    for index, error in enumerate(errors):
        vtune = np.interp(bounds[index + 1], data["time"], data["vtune"])
        print(f"  period {index:2d}: {error:12.4f} ppm, vtune {vtune:.4f} V", flush=True)
    worst, first = held_error(errors)

    # Measure the phase error at the detector, first pair and last period
    div = count.edge_times(data["time"], data["div"], vdd / 2)
    ref = count.edge_times(data["time"], data["ref"], vdd / 2)
    if np.count_nonzero(div > bounds[-2]) < len(ratios):
        raise MeasureError("div_clk holds fewer edges than the last modulator period")
    start_error = div[0] - ref[ref < div[0]][-1]
    last = div[div > bounds[-2]][:len(ratios)]
    lock_error = np.mean(last - ref[[np.abs(ref - edge).argmin() for edge in last]])
    print(f"start_phase_error_ns = {start_error * 1e9:.4f}")
    print(f"lock_phase_error_ns = {lock_error * 1e9:.4f}")
    print(f"settle_band = {band}")
    if switch:
        print(f"fine_from_period = {fine_from if fine_from is not None else -1}")
    print(f"vtune_final_v = {data['vtune'][-1]:.4f}")
    if first is not None:
        print(f"settle_time_us = {(bounds[first] - edges[0]) * 1e6:.3f}")
    print(f"fit_minutes = {fit_minutes:.2f}")
    print(f"settle_minutes = {run_minutes:.2f}")
    print(f"freq_error_ppm = {worst:.4f}")
    print(f"bench_minutes = {(time.monotonic() - started) / 60:.2f}")
    print(f"ngspice_cpu_minutes = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime / 60:.2f}")


def terminate(signum, frame):
    raise SystemExit(f"settle bench stopped by signal {signum}")


if __name__ == "__main__":
    # Turn a time-out's SIGTERM into an exception, so that the settling run's ngspice is stopped with the bench
    signal.signal(signal.SIGTERM, terminate)
    try:
        main()
    except (SimulationError, MeasureError, count.CountError, oscillator_fit.FitError) as error:
        print(f"settle bench failed: {error}", file=sys.stderr)
        sys.exit(1)
