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
import model  # noqa: E402
import model_fit  # noqa: E402
import spice  # noqa: E402
from oscillator_fit import gate_view  # noqa: E402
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
IDLE_CELLS = ("freq_counter", "out_buffer")
SAVED = ("v(xpll.vtune)", "v(xpll.ref)", "v(div_clk)", "v(xpll.cp)", "v(xpll.dummy)")
COLUMNS = ("vtune", "ref", "div", "cp", "dummy")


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


def dummy_offset(time, dummy, cp, start, stop):
    """Time mean and peak of dummy less cp from start to stop, in volts. The peak is the value of largest size."""
    time, dummy, cp = (np.asarray(values, dtype=float) for values in (time, dummy, cp))
    if time.ndim != 1 or time.size < 2 or dummy.shape != time.shape or cp.shape != time.shape:
        raise MeasureError("dummy offset: time, dummy and cp must be lists of one length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(dummy)) and np.all(np.isfinite(cp))):
        raise MeasureError("dummy offset: values are not all finite")
    if np.any(np.diff(time) < 0):
        raise MeasureError("dummy offset: time goes backwards")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"dummy offset: {start:.4e} to {stop:.4e} s lies outside the run's "
                           f"{time[0]:.4e} to {time[-1]:.4e} s")
    difference = dummy - cp
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, difference)], difference[inside],
                             [np.interp(stop, time, difference)]))
    mean = np.trapezoid(values, points) / (stop - start)
    return float(mean), float(values[np.argmax(np.abs(values))])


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


def idle_view(text, name):
    """A cell whose inputs stay still in this deck, as 10 kohm from each port but the rails to vss."""
    ports, _ = oscillator_fit.subcircuit_body(text, name)
    lines = [f".subckt {name} {' '.join(ports)}"]
    lines += [f"r{port} {port} vss 10k" for port in ports if port not in ("vdd", "vss")]
    return "\n".join(lines + [f".ends {name}"]) + "\n"


def window_view(text, name="lock_window", inputs=("upb", "dnb"), bias="ib"):
    """The lock window as the load on its inputs and its bias, since nothing in this deck reads in_window.

    The kit cells on the inputs are kept, and so are the kit cells and transistor gates on the nets that those cells
    drive, and every transistor whose gate is the bias. A kept transistor keeps a terminal on a rail, on such a net
    or on the bias, and any other terminal goes to its body's rail.
    """
    ports, body = oscillator_fit.subcircuit_body(text, name)
    missing = [port for port in ("vdd", "vss", bias, *inputs) if port not in ports]
    if missing:
        raise oscillator_fit.FitError(f"subcircuit {name} has no port {', '.join(missing)}")
    rails = {"vdd", "vss"}

    # Sort the devices into transistors and kit cells
    transistors, cells = [], []
    for words in body:
        if not words[0].lower().startswith("x") or len(words) < 3:
            continue
        nodes = [word.lower() for word in words[1:] if "=" not in word]
        model = nodes.pop()
        if re.fullmatch(r"sky130_fd_pr__[pn]fet_\w+", model):
            transistors.append((words, nodes, model[14]))
        elif model.startswith("sky130_fd_sc_"):
            cells.append((words, set(nodes)))

    # Keep the cells on the inputs, then whatever the nets that they drive reach
    first = [words for words, nodes in cells if nodes & set(inputs)]
    if not first:
        raise oscillator_fit.FitError(f"no kit cell of {name} has an input on {' or '.join(inputs)}")
    driven = {node for words, nodes in cells if words in first for node in nodes} - rails - set(inputs)
    kept = [" ".join(words) for words, nodes in cells if words in first or nodes & driven]
    keep = rails | driven | {bias}
    for words, (drain, gate, source, bulk), kind in transistors:
        if gate in driven or gate == bias:
            placed = [net if net in keep else ("vdd" if kind == "p" else "vss") for net in (drain, source)]
            kept.append(" ".join([words[0], placed[0], gate, placed[1], bulk] + words[5:]))

    outputs = [port for port in ports if port not in keep and port not in inputs]
    lines = [f".subckt {name} {' '.join(ports)}"] + kept + [f"r{port} {port} vss 10k" for port in outputs]
    return "\n".join(lines + [f".ends {name}"]) + "\n"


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
    netlist = Path(env["netlist"]).read_text()
    views = "".join(idle_view(netlist, name) for name in IDLE_CELLS) + window_view(netlist)
    views += gate_view(netlist, "vtune_monitor", ("vtune", "ib"))
    return f"""* nicfracn settling run
.include {env['header']}
* Views, defined ahead of the netlist so that ngspice keeps them
* The behavioural blocks hold ps_out and ck_out still, so the counter and the output buffer carry nothing that this
* run uses. Nothing reads in_window either, so the lock window is only the load on upb, dnb and ib, and nothing reads
* the tuning monitor, which is only the gate load on vtune and ib.
{views}.include {env['netlist']}
.include {ROOT / 'spice' / 'pll.spice'}
{blocks}
vana vdd 0 {vdd}
vlogic vlogic 0 {vdd}
{sources}
{pll_instance()}
* Load the modulator's clock input on div_clk
xclock div_clk 0 0 vlogic vlogic clock_in sky130_fd_sc_hd__clkbuf_1
{oscillator_fit.monitor_loads()}* XSPICE cuts trtol to 1 wherever A devices sit, and xtrtol sets it back.
.options method=trap klu xtrtol={trtol}
.tran {TIME_STEP:.3e} {stop:.4e} 0 {largest_step:.3e}
.save {' '.join(SAVED)}
.end
"""


# Oscillator fit

def fit_tuning(env, runner):
    """Band and f(vtune) table, fitted as bench model fits them but without the varactor run.

    The varactor run only splits the tank's constant part between the fixed tank and the varactor, which the
    behavioural oscillator does not need.
    """
    fit = oscillator_fit.fit_oscillator(env, runner, model.TARGET_FREQUENCY, model.FIT_TIME_STEP, varactor_run=False)
    return fit["band"], fit["voltages"], fit["frequencies"]


# Settling run

class SettlingRun:
    """ngspice in pipe mode, paused at the end of each modulator period so that the held check can stop it.

    Each pause lists the oscillator's divider edges with eprint into a file of its own, and a marker file written
    after it says that the listing is complete.
    """

    def __init__(self, deck, folder):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)

        # Clear an earlier run's listings and markers, since an old marker would end a wait at once
        for stale in [*self.folder.glob("paused_*.txt"), *self.folder.glob("edges_*.txt"), self.folder / "written.txt"]:
            stale.unlink(missing_ok=True)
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
        """Write the saved vectors, quit, and return them."""
        marker = self.folder / "written.txt"
        self.send("wrdata settle.dat " + " ".join(SAVED), f"echo done > {marker.name}", "quit")
        self.wait_for(marker)
        self.process.stdin.close()
        code = self.process.wait()
        self.log.close()
        if code != 0:
            raise SimulationError(f"ngspice exited {code}, see {self.log_path}")
        check_paused_log(self.log_path.read_text(), self.log_path)
        return spice.read_wrdata(self.folder / "settle.dat", list(COLUMNS))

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
    runner = oscillator_fit.Runner(workdir / "fit", model.FIT_PARALLEL)
    band, voltages, frequencies = fit_tuning(env, runner)
    for voltage, frequency in zip(voltages, frequencies):
        print(f"  band {band}, {voltage:.3f} V: {frequency / 1e9:.5f} GHz", flush=True)
    fit_minutes = (time.monotonic() - started) / 60
    print(f"fit: {runner.count} runs in {fit_minutes:.2f} minutes", flush=True)

    # Report what is set rather than fitted
    # The bias and the oscillator start before the preset opens, so the operating point starts them.
    print(f"set: band {band} from the fit, pump code {''.join(map(str, PUMP_CODE))}, offset current on, "
          f"vtune preset {vdd / 2:.3f} V, preset open at {RELEASE * 1e9:g} ns, first reference edge at "
          f"{FIRST_REFERENCE * 1e9:g} ns and the divider's {START_ERROR * 1e9:g} ns after it, "
          "bias and oscillator started by the operating point", flush=True)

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

    # Measure the dummy node less cp over the held periods
    dummy_mean, dummy_peak = dummy_offset(data["time"], data["dummy"], data["cp"], bounds[-3], bounds[-1])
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
    print(f"dummy_offset_mean_mv = {dummy_mean * 1e3:.3f}")
    print(f"dummy_offset_peak_mv = {dummy_peak * 1e3:.3f}")
    print(f"bench_minutes = {(time.monotonic() - started) / 60:.2f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice_cpu_minutes = {(usage.ru_utime + usage.ru_stime) / 60:.2f}")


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
