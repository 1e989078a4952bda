#!/usr/bin/env python3
"""Block fits for the model"""
import math
import re
import sys
import threading
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bias_measure  # noqa: E402
import count  # noqa: E402
import oscillator_fit  # noqa: E402
import spice  # noqa: E402
from spice import ROOT, SimulationError  # noqa: E402

TARGET_FREQUENCY = 2.446e9
PUMP_CODE = (1, 0, 0)
PUMP_CODE_FIT = 4
DIVIDER_RATIO = 24
EDGE = 100e-12

# Pump run: one reference cycle at each input offset, then the offset current alone
# The offsets alternate in sign so that the filter stays near its preset, as in lock.
REFERENCE_PERIOD = 10e-9
PUMP_START = 5e-9
PUMP_OFFSETS = (0.0, 0.3e-9, -0.3e-9, 0.6e-9, -0.6e-9, 0.9e-9, -0.9e-9, 1.2e-9, -1.2e-9)
CHARGE_WINDOW = (-3e-9, 7e-9)
OVERLAP_WINDOW = (-1e-9, 4e-9)
QUIET = (0.5e-9, 3e-9)
OFFSET_DELAY = 3.5e-9
OFFSET_WINDOW = (3e-9, 6e-9)

# Filter measurement frequencies
FILTER_FREQUENCIES = "dec 2 1k 100meg"
FILTER_MISFIT = 0.02

# Divider run: three div_clk edges, the third before 23 ns at every corner
TANK_SWING = 0.5
DIVIDER_STOP = 28e-9
DIVIDER_STEPS = 50
DIVIDER_COLUMNS = ["tank_p", "tank_n", "ck_div", "div_clk", "ps_out"]

# Divider output load run: ps_out swung by a source into the cells that it drives
OUTPUT_LOAD_EDGES = (1e-9, 5e-9)
OUTPUT_LOAD_HIGH = 2e-9
OUTPUT_LOAD_STOP = 9e-9

# Bias run
BIAS_ENABLE = 0.1e-6
BIAS_STOP = 1.1e-6
BIAS_TAIL = 0.3e-6
BIAS_STARTED = 10e-6

# Lock window runs: estimates on a long UP pulse, then ascending leads about the estimate
# Each run ends 0.5 ns after the reference edge that reads its last pulse.
WINDOW_LONG_LEAD = 6e-9
WINDOW_HISTORY = 0.2e-9
WINDOW_SPACING = 20e-12
WINDOW_PULSES = 12
WINDOW_MOVES = 2
WINDOW_READ = 0.5e-9

# Oscillator start run
VCO_ENABLE = 0.1e-9
VCO_SEED = 10e-6
VCO_STOP = 1.2e-6
VCO_TAIL = 100e-9
VCO_FULL = 0.9
TAIL_SPREAD = 0.05

WIRES = """* Wire estimates, as in pll
c_wire_ref ref 0 10f
c_wire_div_clk div 0 10f
c_wire_up up 0 5f
c_wire_dn dn 0 5f
c_wire_cp cp 0 20f
c_wire_vtune vtune 0 20f
"""


class FitError(ValueError):
    pass


# Parameters file

def format_value(value):
    if isinstance(value, str):
        return value
    if isinstance(value, (list, tuple, np.ndarray)):
        return " ".join(f"{float(item):.6g}" for item in value)
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    return f"{float(value):.6g}"


def format_parameters(values, notes=()):
    """Text of a model parameters file: the notes as comments, then one 'name = value' a line."""
    lines = [f"# {note}" for note in notes]
    for name, value in values.items():
        if not re.fullmatch(r"[a-z][a-z0-9_]*", name):
            raise FitError(f"parameter name '{name}' is not lower case letters, digits and underscores")
        lines.append(f"{name} = {format_value(value)}")
    return "\n".join(lines) + "\n"


def read_parameters(path):
    """Parameters file as a dictionary: numbers, lists of numbers, or text for corner."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"no parameters file {path}")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        match = re.fullmatch(r"([a-z][a-z0-9_]*)\s*=\s*(\S.*)", text)
        if match is None:
            raise FitError(f"{path}:{number}: not a 'name = value' line: {line.strip()}")
        name, words = match.group(1), match.group(2).split()
        if name in values:
            raise FitError(f"{path}:{number}: {name} given twice")
        if name == "corner":
            values[name] = match.group(2).strip()
            continue
        try:
            numbers = [float(word) for word in words]
        except ValueError:
            raise FitError(f"{path}:{number}: {name} is not a number or a list of numbers") from None
        if not all(math.isfinite(item) for item in numbers):
            raise FitError(f"{path}:{number}: {name} is not finite")
        values[name] = numbers if len(numbers) > 1 or name.endswith(("_v", "_c")) else numbers[0]
    return values


# Deck helpers

def subckt_ports(netlist_text, cell):
    try:
        return spice.subckt_ports(netlist_text, cell)
    except SimulationError as error:
        raise FitError(str(error)) from None


def instance(name, cell, netlist_text, nets, spare=None):
    try:
        return spice.instance(name, cell, netlist_text, nets, spare)
    except SimulationError as error:
        raise FitError(str(error)) from None


def level(name, value, vdd):
    return f"v{name} {name}_drive 0 {vdd if value else 0}\nr{name} {name}_drive {name} 1k\n"


def edge_source(name, node, edges, vdd, high=4e-9):
    """Rising edges at the given times through 50 ohm, each held high for `high`."""
    points = ["0 0"]
    for start in edges:
        points += [f"{start:.6e} 0", f"{start + EDGE:.6e} {vdd}", f"{start + high:.6e} {vdd}",
                   f"{start + high + EDGE:.6e} 0"]
    return f"v{name} {name}_drive 0 pwl({' '.join(points)})\nr{name} {name}_drive {node} 50\n"


def header(env, title):
    return f"* {title}\n.include {env['header']}\n.include {env['netlist']}\n"


def bank_guess(netlist_text, prefix):
    """Operating-point guess for bank plates that have no DC path, where the bank still has such plates."""
    if not re.search(r"\bbot_p0\b", netlist_text):
        return ""
    plates = " ".join(f"v({prefix}xbank.bot_{side}{bit})=0" for side in "pn" for bit in range(5))
    return f".nodeset {plates}\n"


def bias_instance(netlist_text, enable, real_loads):
    """Bias cell with each output by name. Outputs in real_loads feed the blocks of the deck, and every other output
    sinks from a consumer's diode through a sense source and 60 fF of wire."""
    ports = subckt_ports(netlist_text, "bias")
    outputs = [port for port in ports if port.startswith("ib_")]
    nets = {"vdd": "vdd", "vss": "0", "en": enable}
    nets.update({port: port for port in outputs})
    lines = [instance("xbias", "bias", netlist_text, nets)]
    for name in outputs:
        if name not in real_loads:
            lines.append(f"xload_{name} diode_{name} diode_{name} vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 mult=1 m=1\n"
                         f"vsense_{name} diode_{name} {name} 0\nc_wire_{name} {name} 0 60f\n")
    return "".join(lines)


# Pump

def pump_deck(env, netlist_text, vtune, ref_edges, div_edges, offset_on, stop):
    """Detector, pump, amplifier and filter on the bias cell, the edges through kit buffers, the filter current
    through a sense source, and the offset current enabled at `offset_on`."""
    vdd = env["vdd"]
    pfd_nets = {"vdd": "vdd", "vss": "0", "ref": "ref", "div": "div", "up": "up", "upb": "upb", "dn": "dn",
                "dnb": "dnb"}
    pfd = instance("xpfd", "pfd", netlist_text, pfd_nets, spare="pfd_reset")
    has_reset = len(subckt_ports(netlist_text, "pfd")) > len(pfd_nets)
    if has_reset:
        idle = f"vpfd_reset pfd_reset 0 pwl(0 0 2n 0 2.1n {vdd})\n"
    else:
        idle = "* This detector has no reset input, so its flops start low by initial condition.\n"
        idle += ".ic v(xpfd.qup)=0 v(xpfd.qdn)=0\n"
    codes = "".join(level(f"code{2 - i}", bit, vdd) for i, bit in enumerate(PUMP_CODE))
    offset = (f"voffset_en offset_en_drive 0 pwl(0 0 {offset_on:.4e} 0 {offset_on + EDGE:.4e} {vdd})\n"
              "roffset_en offset_en_drive offset_en 1k\n")
    window = ""
    pump_loads = ("ib_cp", "ib_amp")
    if re.search(r"^\s*\.subckt\s+lock_window\b", netlist_text, re.MULTILINE | re.IGNORECASE):
        window = "* Lock window on the detector, as in pll\n" + instance(
            "xwindow", "lock_window", netlist_text,
            {"vdd": "vdd", "vss": "0", "upb": "upb", "dnb": "dnb", "ib": "ib_win", "ib_win": "ib_win", "in_window": "in_window",
             "up": "up", "dn": "dn", "ref": "ref", "div": "div"})
        pump_loads += ("ib_win",)
    return header(env, "pump fit") + f"""vdd vdd 0 {vdd}

* Bias cell as in pll, with a consumer diode on each output that feeds no block here
{level('en_bias', 1, vdd)}{bias_instance(netlist_text, 'en_bias', pump_loads)}
* Edges through 50 ohm and a kit buffer, as the reference buffer and the retimer drive the detector
{edge_source('ref', 'ref_pad', ref_edges, vdd)}xref_buffer ref_pad 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2
{edge_source('div', 'div_pad', div_edges, vdd)}xdiv_buffer div_pad 0 0 vdd vdd div sky130_fd_sc_hd__buf_2

* Detector, pump, amplifier and filter, the filter through a sense source
{pfd}{codes}{level('en_cp', 1, vdd)}{level('preset', 0, vdd)}{offset}xpump vdd 0 up upb dn dnb cp dummy ib_cp code2 code1 code0 offset_en en_cp charge_pump
xamp vdd 0 cp dummy ib_amp cp_amp
vsense cp cp_filter 0
xfilter vdd 0 cp_filter vtune preset loop_filter
{window}{WIRES}
{idle}.ic v(cp)={vtune:.4f} v(cp_filter)={vtune:.4f} v(xfilter.zero)={vtune:.4f} v(vtune)={vtune:.4f}
.nodeset v(dummy)={vtune:.4f}
.options method=trap
.tran 5p {stop:.4e} 0 10p
.control
run
wrdata pump.dat i(vsense) v(upb) v(dn) v(cp)
.endc
.end
"""


def window_mean(time, values, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise FitError(f"no samples from {start:.3e} to {stop:.3e} s")
    t = time[inside]
    return float(np.trapezoid(values[inside], t) / (t[-1] - t[0]))


def overlap(time, up, dn, threshold, start, stop):
    """Time that UP and DN are both above threshold between start and stop."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 4:
        raise FitError("overlap: too few samples")
    t = time[inside]
    both = (up[inside] > threshold) & (dn[inside] > threshold)
    rising = count.edge_times(t, both.astype(float), 0.5) if both.any() and not both.all() else np.array([])
    if rising.size != 1:
        raise FitError(f"overlap: UP and DN are high together {rising.size} times in the aligned cycle, not once")

    # Interpolate each end on the later rise and the earlier fall
    up_rise = count.edge_times(t, up[inside], threshold)[-1]
    dn_rise = count.edge_times(t, dn[inside], threshold)[-1]
    up_fall = count.edge_times(t, up[inside], threshold, rising=False)[-1]
    dn_fall = count.edge_times(t, dn[inside], threshold, rising=False)[-1]
    width = min(up_fall, dn_fall) - max(up_rise, dn_rise)
    if width <= 0:
        raise FitError("overlap: UP and DN are never high together")
    return width


def pump_schedule(offsets=PUMP_OFFSETS, period=REFERENCE_PERIOD, start=PUMP_START):
    """Edge times and windows of the pump run."""
    reference = start + period * np.arange(len(offsets))
    divider = reference + np.asarray(offsets, dtype=float)
    cycles_end = reference[-1] + CHARGE_WINDOW[1]
    offset_on = cycles_end + OFFSET_DELAY
    return {"reference": reference, "divider": divider, "offsets": np.asarray(offsets, dtype=float),
            "quiet": (cycles_end + QUIET[0], cycles_end + QUIET[1]), "offset_on": offset_on,
            "offset_window": (offset_on + OFFSET_WINDOW[0], offset_on + OFFSET_WINDOW[1]),
            "stop": offset_on + OFFSET_WINDOW[1] + 0.5e-9}


def cycle_charges(time, current, reference):
    """Charge into the filter in each reference cycle's window."""
    charges = []
    for edge in reference:
        inside = (time >= edge + CHARGE_WINDOW[0]) & (time <= edge + CHARGE_WINDOW[1])
        if np.count_nonzero(inside) < 10:
            raise FitError(f"pump: too few samples in the cycle at {edge * 1e9:.1f} ns")
        charges.append(np.trapezoid(current[inside], time[inside]))
    return np.array(charges)


def pump_figures(data, vdd, schedule, period=REFERENCE_PERIOD):
    """Up, down and offset currents and the reset overlap, as the model's pump law takes them.

    Each cycle's net charge is fitted as Q0 + Iup max(t, 0) + Idn min(t, 0) against the input offset t (divider
    less reference), so the currents are the slopes that the loop sees near lock. The offset current is the
    static step when offset_en rises, less the part of Q0 that the overlap of unequal currents does not explain,
    so that the model's equilibrium pulse matches the circuit's."""
    time, current = data["time"], data["current"]
    offsets = schedule["offsets"]
    if np.count_nonzero(offsets > 0) < 2 or np.count_nonzero(offsets < 0) < 2:
        raise FitError("pump: need two offsets or more on each side of zero")
    charges = cycle_charges(time, current, schedule["reference"])
    basis = np.column_stack([np.ones_like(offsets), np.maximum(offsets, 0), np.minimum(offsets, 0)])
    (charge_zero, up, down), *_ = np.linalg.lstsq(basis, charges, rcond=None)
    misfit = np.max(np.abs(basis @ [charge_zero, up, down] - charges))
    if misfit > 0.05 * max(up, down) * np.max(np.abs(offsets)):
        raise FitError(f"pump: net charge departs {misfit * 1e15:.1f} fC from two straight lines")
    quiet = window_mean(time, current, *schedule["quiet"])
    static_offset = quiet - window_mean(time, current, *schedule["offset_window"])
    first = schedule["reference"][np.argmin(np.abs(offsets))]
    both = overlap(time, data["up"], data["dn"], vdd / 2, first + OVERLAP_WINDOW[0], first + OVERLAP_WINDOW[1])
    offset = static_offset - (charge_zero - (up - down) * both) / period
    for name, value in (("up", up), ("down", down), ("offset", offset)):
        if value <= 0:
            raise FitError(f"pump {name} current reads {value * 1e6:.2f} uA, which has the wrong sign")
    return {"pump_up": float(up), "pump_down": float(down), "pump_offset": float(offset),
            "pump_code_fit": PUMP_CODE_FIT, "pump_overlap": both}


def fit_pump(env, workdir, vtune=None, run=spice.run):
    vdd = env["vdd"]
    vtune = vdd / 2 if vtune is None else vtune
    netlist_text = env["netlist"].read_text()
    schedule = pump_schedule()
    deck = pump_deck(env, netlist_text, vtune, schedule["reference"], schedule["divider"], schedule["offset_on"],
                     schedule["stop"])
    run(deck, workdir / "pump", "pump")
    data = spice.read_wrdata(workdir / "pump" / "pump.dat", ["current", "upb", "dn", "cp"])

    # Take UP as vdd less upb, because the UP switch into the filter is a PMOS
    data["up"] = vdd - data["upb"]
    return pump_figures(data, vdd, schedule)


# Loop filter

def filter_deck(env, netlist_text, vtune):
    vdd = env["vdd"]
    varactor = instance("xvaractor", "vco_varactor", netlist_text,
                        {"tank_p": "tank", "tank_n": "tank", "vtune": "vtune", "vss": "0", "vdd": "vdd",
                         "en": "vdd"})
    # Take the monitor as its gate load
    # The view goes ahead of the netlist, because ngspice keeps the first definition of a subcircuit.
    monitor = oscillator_fit.gate_view(netlist_text, "vtune_monitor", ("vtune",))
    return f"""* loop filter fit
.include {env['header']}
{monitor}.include {env['netlist']}
vdd vdd 0 {vdd}
vcp cp 0 dc {vtune:.4f} ac 1
vpreset preset 0 0
xfilter vdd 0 cp vtune preset loop_filter

* Varactors with the tank at its common-mode level, the tuning monitor's gates, and wire estimates as in pll and vco
vtank tank 0 {vdd / 2:.4f}
{varactor}xmonitor vdd 0 vtune 0 ib tune_low tune_high vtune_monitor
c_wire_cp cp 0 20f
c_wire_vtune vtune 0 20f
c_wire_vco_vtune vtune 0 5f
c_wire_monitor_vtune vtune 0 10f
.control
ac {FILTER_FREQUENCIES}
wrdata filter.dat real(v(xfilter.zero)) imag(v(xfilter.zero)) real(v(vtune)) imag(v(vtune)) real(i(vcp)) imag(i(vcp))
.endc
.end
"""


def filter_values(frequency, zero, tune, admittance):
    """R1, C1, C2, R3 and C3 from the C1 node and tuning transfers and the input admittance of the filter.

    zero and tune are the C1 node and tuning voltages per volt at the pump output, admittance the current into it.
    """
    frequency = np.asarray(frequency, dtype=float)
    zero, tune, admittance = (np.asarray(item, dtype=complex) for item in (zero, tune, admittance))
    if frequency.ndim != 1 or frequency.size < 3 or any(item.shape != frequency.shape for item in (zero, tune, admittance)):
        raise FitError("filter: need three frequencies or more, with one value of each transfer at each")
    if not (np.all(np.isfinite(frequency)) and all(np.all(np.isfinite(item)) for item in (zero, tune, admittance))):
        raise FitError("filter: not a number in the data")
    if np.any(frequency <= 0) or np.any(zero == 0) or np.any(tune == 0):
        raise FitError("filter: a frequency is not positive or a transfer is zero")
    omega = 2 * np.pi * frequency

    # Time constants from each RC section's transfer
    tau1 = np.median(((1 / zero - 1) / (1j * omega)).real)
    tau3 = np.median(((1 / tune - 1) / (1j * omega)).real)

    # Capacitances from the admittance, Y / jw = C2 + C1 zero + C3 tune
    basis = np.column_stack([np.ones_like(zero), zero, tune])
    target = admittance / (1j * omega)
    system = np.vstack([basis.real, basis.imag])
    c2, c1, c3 = np.linalg.lstsq(system, np.concatenate([target.real, target.imag]), rcond=None)[0]
    if min(tau1, tau3, c1, c2, c3) <= 0:
        raise FitError("filter: a fitted value is not positive, so the network is not R1 C1 parallel C2, then R3 C3")
    values = {"filter_r1": tau1 / c1, "filter_c1": c1, "filter_c2": c2, "filter_r3": tau3 / c3, "filter_c3": c3}

    # Refuse a fit that does not reproduce the admittance
    model = 1j * omega * (c2 + c1 / (1 + 1j * omega * tau1) + c3 / (1 + 1j * omega * tau3))
    misfit = np.max(np.abs(model - admittance) / np.abs(admittance))
    if misfit > FILTER_MISFIT:
        raise FitError(f"filter: the fitted network misses the admittance by {misfit * 100:.1f} %")
    return values


def fit_filter(env, workdir, vtune=None, run=spice.run):
    vdd = env["vdd"]
    vtune = vdd / 2 if vtune is None else vtune
    netlist_text = env["netlist"].read_text()
    run(filter_deck(env, netlist_text, vtune), workdir / "filter", "filter")
    data = spice.read_wrdata(workdir / "filter" / "filter.dat", ["zero_re", "zero_im", "tune_re", "tune_im",
                                                                 "current_re", "current_im"])
    zero = data["zero_re"] + 1j * data["zero_im"]
    tune = data["tune_re"] + 1j * data["tune_im"]
    # The source's current flows into the network from its negative side
    admittance = -(data["current_re"] + 1j * data["current_im"])
    return filter_values(data["time"], zero, tune, admittance)


# Divider

def divider_deck(env, netlist_text):
    vdd = env["vdd"]
    period = 1 / TARGET_FREQUENCY
    common = 0.48 * vdd
    buffer = instance("xbuffer", "vco_buffer", netlist_text,
                      {"vdd": "vdd", "vss": "0", "tank_p": "tank_p", "tank_n": "tank_n", "ck_div": "ck_div",
                       "ck_out": "ck_out", "en": "vdd"})
    ratio = "".join(level(f"r{4 - i}", bit, vdd) for i, bit in enumerate(bits(DIVIDER_RATIO, 5)))
    return header(env, "divider fit") + f""".include {ROOT / 'spice' / 'divider.spice'}
vdd vdd 0 {vdd}

* Tank swing at the target, through the tank's own impedance at resonance
vtank_p tank_p_drive 0 sin({common:.4f} {TANK_SWING} {TARGET_FREQUENCY:.6e} 0 0 0)
vtank_n tank_n_drive 0 sin({common:.4f} {TANK_SWING} {TARGET_FREQUENCY:.6e} 0 0 180)
rtank_p tank_p_drive tank_p 200
rtank_n tank_n_drive tank_n 200

* Oscillator buffer into the divider and the output buffer, loads as in vco and pll
{buffer}c_wire_ck_div ck_div 0 5f
c_wire_ck_out ck_out 0 5f
xout vdd 0 ck_out clk_out out_buffer
c_load clk_out 0 100f
{ratio}xdivider vdd 0 ck_div r4 r3 r2 r1 r0 ps_out div_clk 0 divider
c_wire_div_clk div_clk 0 10f
xdetector_load div_clk vdd vdd 0 0 vdd vdd detector_q sky130_fd_sc_hd__dfrtp_1
xmodulator_load div_clk 0 0 vdd vdd modulator_clock sky130_fd_sc_hd__clkbuf_1
xcounter_load ps_out 0 0 vdd vdd counter_clock sky130_fd_sc_hd__clkbuf_1
.options method=trap
.tran 2p {DIVIDER_STOP:.4e} 0 {period / DIVIDER_STEPS:.3e}
.control
run
wrdata divider.dat v(tank_p) v(tank_n) v(ck_div) v(div_clk) v(ps_out)
.endc
.end
"""


def bits(value, width):
    return [(value >> index) & 1 for index in reversed(range(width))]


def divider_delay(data, vdd, ratio=DIVIDER_RATIO, hold=30e-12):
    """Mean delay from the tank edge that clocks the retimer's last flop to the div_clk edge that follows.

    That flop's clock edge is the last ck_div edge at least `hold` before each div_clk edge, and its tank edge the
    last rising zero crossing of the tank before that. Every divider period after the first must hold `ratio`.
    """
    time = data["time"]
    tank = count.edge_times(time, data["tank_p"] - data["tank_n"], 0.0)
    clock = count.edge_times(time, data["ck_div"], vdd / 2)
    divider = count.edge_times(time, data["div_clk"], vdd / 2)
    if divider.size < 3:
        raise FitError(f"divider: {divider.size} div_clk edges, at least 3 needed")
    counts = count.count_cycles(clock, divider[1:], [ratio] * (divider.size - 2))
    if counts.errors:
        raise FitError(f"divider: periods hold {list(counts.counts)} oscillator cycles, not {ratio}")
    delays = []
    for edge in divider[1:]:
        clocked = clock[clock < edge - hold]
        if clocked.size == 0:
            raise FitError("divider: no clock edge before a div_clk edge")
        source = tank[tank < clocked[-1]]
        if source.size == 0:
            raise FitError("divider: no tank edge before a clock edge")
        delays.append(edge - source[-1])
    delays = np.array(delays)
    if np.ptp(delays) > 20e-12:
        raise FitError(f"divider: delays spread over {np.ptp(delays) * 1e12:.1f} ps at a fixed frequency")
    return float(np.mean(delays))


def fit_divider(env, workdir, run=spice.run):
    netlist_text = env["netlist"].read_text()
    run(divider_deck(env, netlist_text), workdir / "divider", "divider")
    data = spice.read_wrdata(workdir / "divider" / "divider.dat", DIVIDER_COLUMNS)
    return {"divider_delay": divider_delay(data, env["vdd"])}


# Divider output load

def output_load_deck(env, netlist_text):
    """The cells on ps_out in pll, their other inputs held, with ps_out swung by a source."""
    vdd = env["vdd"]
    points = ["0 0"]
    for start in OUTPUT_LOAD_EDGES:
        points += [f"{start:.4e} 0", f"{start + EDGE:.4e} {vdd}", f"{start + OUTPUT_LOAD_HIGH:.4e} {vdd}",
                   f"{start + OUTPUT_LOAD_HIGH + EDGE:.4e} 0"]
    ratio = "".join(level(f"r{4 - i}", bit, vdd) for i, bit in enumerate(bits(DIVIDER_RATIO, 5)))
    counters = instance("xcounters", "div_counters", netlist_text,
                        {"vdd": "vdd", "vss": "0", "ps_out": "ps_out", "r4": "r4", "r3": "r3", "r2": "r2",
                         "r1": "r1", "r0": "r0", "mc": "mc", "div_out": "div_out", "hold": "0"})
    retimer = instance("xretimer", "retimer", netlist_text,
                       {"vdd": "vdd", "vss": "0", "ck": "0", "ps_out": "ps_out", "div_out": "div_out",
                        "div_clk": "div_clk"})
    count_bits = {f"count{index}": f"count{index}" for index in range(12)}
    counter = instance("xcounter", "freq_counter", netlist_text,
                       {"vdd": "vdd", "vss": "0", "ps_out": "ps_out", "count_window": "0", "count_clear": "0",
                        **count_bits})
    return header(env, "divider output load fit") + f"""vdd vdd 0 {vdd}
vload ps_out 0 pwl({' '.join(points)})
{ratio}{counters}{retimer}{counter}c_wire_mc mc 0 4f
c_wire_div_out div_out 0 4f
c_wire_div_clk div_clk 0 10f
.options method=trap
.tran 1p {OUTPUT_LOAD_STOP:.4e}
.control
run
wrdata load.dat i(vload)
.endc
.end
"""


def output_load_windows():
    """Each edge of the load run from just before it starts to just before the next one."""
    windows = []
    for start in OUTPUT_LOAD_EDGES:
        windows += [(start - 0.1e-9, start + OUTPUT_LOAD_HIGH - 0.1e-9),
                    (start + OUTPUT_LOAD_HIGH - 0.1e-9, start + 2 * OUTPUT_LOAD_HIGH - 0.1e-9)]
    return windows


def fit_output_load(env, workdir, run=spice.run):
    """Run the divider output's gate loads; bench model reads the capacitance from the data file."""
    print("fit output load", flush=True)
    start = time.monotonic()
    netlist_text = env["netlist"].read_text()
    run(output_load_deck(env, netlist_text), Path(workdir) / "output_load", "output_load")
    print(f"  fit output load took {time.monotonic() - start:.1f} s", flush=True)


# Bias

def bias_deck(env, netlist_text):
    vdd = env["vdd"]
    return header(env, "bias start fit") + f"""vdd vdd 0 {vdd}
ven en_drive 0 pwl(0 0 {BIAS_ENABLE:.4e} 0 {BIAS_ENABLE + EDGE:.4e} {vdd})
ren en_drive en 1k
{bias_instance(netlist_text, 'en', ())}
* Gear, because trap rings step to step on the sensed currents once the steps grow long
.options method=gear
.tran 1n {BIAS_STOP:.4e} 0 5n
.control
run
wrdata bias.dat i(vsense_ib_vco) i(vsense_ib_cp) i(vsense_ib_amp)
.endc
.end
"""


def fit_bias(env, workdir):
    netlist_text = env["netlist"].read_text()
    spice.run(bias_deck(env, netlist_text), workdir / "bias", "bias")
    names = ("ib_vco", "ib_cp", "ib_amp")
    data = spice.read_wrdata(workdir / "bias" / "bias.dat", list(names))
    currents = {name: data[name] for name in names}
    try:
        slowest, seconds, _, _ = bias_measure.start_time(data["time"], currents, BIAS_ENABLE, BIAS_TAIL, BIAS_STARTED)
    except bias_measure.MeasureError as error:
        raise FitError(f"bias: {error}") from None
    if seconds is None:
        raise FitError(f"bias: {slowest} has not settled within {(BIAS_STOP - BIAS_ENABLE) * 1e6:.1f} us of en")
    return {"bias_start": seconds}


# Oscillator start

def vco_deck(env, netlist_text, band):
    vdd = env["vdd"]
    bands = "".join(level(f"b{4 - i}", bit, vdd) for i, bit in enumerate(bits(band, 5)))
    common = vdd / 2
    return header(env, "oscillator start fit") + f""".include {ROOT / 'spice' / 'coil.spice'}
.include {ROOT / 'spice' / 'vco.spice'}
vdd vdd 0 {vdd}
vtune vtune 0 {vdd / 2:.4f}
{level('en_bias', 1, vdd)}{bias_instance(netlist_text, 'en_bias', ('ib_vco',))}{bands}ven en_drive 0 pwl(0 0 {VCO_ENABLE:.4e} 0 {VCO_ENABLE + EDGE:.4e} {vdd})
ren en_drive en 1k
xvco vdd 0 vtune b4 b3 b2 b1 b0 ib_vco en ck_div ck_out vco
c_load_div ck_div 0 25f
c_load_out ck_out 0 15f

* A 10 uA differential tone near the tank's frequency stands in for the noise that starts a real tank. The
* simulator loses a smaller seed below its tolerances, and an initial kick rings down before the tail is on.
iseed xvco.tank_p xvco.tank_n sin(0 {VCO_SEED:.3e} {TARGET_FREQUENCY:.6e})
.ic v(xvco.tank_p)={common:.4f} v(xvco.tank_n)={common:.4f}
{bank_guess(netlist_text, 'xvco.')}{oscillator_fit.varactor_guess('xvco.', vdd)}.options method=trap
.tran 10p {VCO_STOP:.4e} 0 10p
.control
run
wrdata vco.dat v(xvco.tank_p) v(xvco.tank_n)
.endc
.end
"""


def start_time(time, differential, start, tail=VCO_TAIL, share=VCO_FULL):
    """Time from start until the peak of every later half cycle is at least `share` of the final swing."""
    time = np.asarray(time, dtype=float)
    differential = np.asarray(differential, dtype=float)
    if time.ndim != 1 or time.shape != differential.shape or time.size < 10:
        raise FitError("oscillator start: time and swing differ in shape or are too short")
    crossings = np.sort(np.concatenate([count.edge_times(time, differential, 0.0),
                                        count.edge_times(time, differential, 0.0, rising=False)]))
    crossings = crossings[crossings > start]
    if crossings.size < 10:
        raise FitError("oscillator start: the tank never oscillates")
    peaks = []
    for low, high in zip(crossings[:-1], crossings[1:]):
        inside = (time >= low) & (time <= high)
        if np.any(inside):
            peaks.append((low, float(np.max(np.abs(differential[inside])))))
    peaks = np.array(peaks)
    final = peaks[peaks[:, 0] >= time[-1] - tail, 1]
    if final.size < 4:
        raise FitError("oscillator start: too few half cycles in the tail")
    if np.ptp(final) > TAIL_SPREAD * np.mean(final):
        raise FitError("oscillator start: the swing still moves in the tail")
    level = share * float(np.mean(final))
    below = np.flatnonzero(peaks[:, 1] < level)
    if below.size == 0:
        return float(peaks[0, 0] - start)
    if peaks[below[-1], 0] >= time[-1] - tail:
        raise FitError("oscillator start: the swing is still below its final level in the tail")
    return float(peaks[below[-1] + 1, 0] - start)


def fit_vco_start(env, workdir, band=16):
    netlist_text = env["netlist"].read_text()
    spice.run(vco_deck(env, netlist_text, band), workdir / "vco_start", "vco_start")
    data = spice.read_wrdata(workdir / "vco_start" / "vco.dat", ["tank_p", "tank_n"])
    return {"vco_start": start_time(data["time"], data["tank_p"] - data["tank_n"], VCO_ENABLE)}


# Lock window

def pulse_ends(data, vdd, pulses):
    """End of each UP pulse after its reference edge, and whether the reference edge after it reads in window.

    Pulse k starts on reference edge k and is read on edge k + 1, as the logic reads in_window.
    """
    try:
        reference = count.edge_times(data["time"], data["ref"], vdd / 2)
        up_rises = count.edge_times(data["time"], data["up"], vdd / 2)
        up_falls = count.edge_times(data["time"], data["up"], vdd / 2, rising=False)
    except count.CountError as error:
        raise FitError(f"window: {error}") from None
    if reference.size < pulses + 1:
        raise FitError(f"window: {reference.size} reference edges for {pulses} pulses, {pulses + 1} needed")
    ends, readings = [], []
    for edge, following in zip(reference[:pulses], reference[1:pulses + 1]):
        rise = up_rises[(up_rises >= edge) & (up_rises < following)]
        if rise.size != 1:
            raise FitError(f"window: {rise.size} UP pulses start in the cycle at {edge * 1e9:.2f} ns, not one")
        fall = up_falls[(up_falls > rise[0]) & (up_falls < following)]
        if fall.size == 0:
            raise FitError(f"window: the UP pulse at {edge * 1e9:.2f} ns does not end within its cycle")
        ends.append(fall[0] - edge)
        readings.append(bool(np.interp(following, data["time"], data["in_window"]) > vdd / 2))
    return np.array(ends), np.array(readings)


def window_bracket(ends, readings):
    """Latest pulse end read in window and earliest read out, None where every pulse reads the other way.

    Longer pulses must never read in window after a shorter one has read out.
    """
    ends = np.asarray(ends, dtype=float)
    readings = np.asarray(readings, dtype=bool)
    if ends.ndim != 1 or ends.shape != readings.shape or ends.size < 2:
        raise FitError("window: needs two pulses or more, each with one reading")
    if not np.all(np.isfinite(ends)) or np.any(ends <= 0):
        raise FitError("window: pulse ends are not all positive and finite")
    order = np.argsort(ends)
    ends, readings = ends[order], readings[order]
    if np.any(readings[1:] & ~readings[:-1]):
        raise FitError("window: a pulse reads in window after a shorter one read out")
    inside = ends[readings]
    outside = ends[~readings]
    return (float(inside[-1]) if inside.size else None), (float(outside[0]) if outside.size else None)


def window_estimate(data, vdd):
    """Latest UP end that should read in window, from the last two pulses of a run, the last a long UP pulse.

    The ramp trips `long` on the long pulse at the moment that decides a shorter pulse, less the delay from UP's
    end to `either`'s, which is taken on the pulse before. Also returns the time from the long pulse's reference
    edge to the end of its UP pulse.
    """
    time = data["time"]
    try:
        reference = count.edge_times(time, data["ref"], vdd / 2)
        up_falls = count.edge_times(time, data["up"], vdd / 2, rising=False)
        either_falls = count.edge_times(time, data["either"], vdd / 2, rising=False)
        long_rises = count.edge_times(time, data["long"], vdd / 2)
    except count.CountError as error:
        raise FitError(f"window estimate: {error}") from None
    if reference.size < 3:
        raise FitError(f"window estimate: {reference.size} reference edges, 3 needed")
    before, edge, after = reference[-3:]

    def single(times, start, stop, what):
        found = times[(times > start) & (times < stop)]
        if found.size != 1:
            raise FitError(f"window estimate: {found.size} {what}, not one")
        return found[0]

    gate_delay = single(either_falls, before, edge, "ends of either") - single(up_falls, before, edge, "ends of UP")
    tripped = long_rises[(long_rises > edge) & (long_rises < after)]
    if tripped.size == 0:
        raise FitError("window estimate: the long pulse never trips the window")
    long_end = single(up_falls, edge, after, "ends of the long UP pulse")
    return float(tripped[0] - edge - gate_delay), float(long_end - edge)


def lead_sequence(centre, spacing, pulses):
    """`pulses` ascending leads about centre at the spacing."""
    if spacing <= 0 or pulses < 2:
        raise FitError("window: needs two leads or more at a positive spacing")
    return centre + spacing * (np.arange(pulses) - (pulses - 1) / 2)


def window_deck(window, env, netlist_text, leads, name, probes=(), settle=True):
    """A pulse at each lead in turn, read on the reference edge after it.

    With settle set, one more pulse at the first lead comes first and sets the window's state.
    """
    leads = [leads[0], *leads] if settle else list(leads)
    div_edges = [window.FIRST_EDGE + index * window.PERIOD + lead for index, lead in enumerate(leads)]
    stop = window.FIRST_EDGE + len(leads) * window.PERIOD + WINDOW_READ
    return window.deck(env, netlist_text, div_edges, name, stop, probes), f"Timestep too small; time = {stop:g},"


def fit_window(env, workdir, runner=None):
    """The lock window's delay, or None while the netlist holds no lock window cell.

    window_delay is the end of UP after its reference edge where pulses start to read out of window, midway between
    the latest end read in and the earliest read out of a sequence of leads in ascending order, WINDOW_SPACING apart.
    """
    netlist_text = Path(env["netlist"]).read_text()
    if not re.search(r"^\s*\.subckt\s+lock_window\b", netlist_text, re.MULTILINE | re.IGNORECASE):
        return None
    try:
        import window
    except ImportError:
        raise FitError("the netlist holds a lock_window cell, but benches/window.py, which measures it, is missing") from None
    runner = runner or oscillator_fit.Runner(Path(workdir) / "window", 1)
    vdd = env["vdd"]
    columns = ["ref", "div", "up", "in_window", "supply"]

    def estimate(name, leads):
        deck, allow = window_deck(window, env, netlist_text, [*leads, WINDOW_LONG_LEAD], name,
                                  ("xwindow.either", "xwindow.long"), settle=False)
        folder = runner.run([(name, deck, allow)])[0]
        return window_estimate(spice.read_wrdata(folder / f"{name}.txt", columns + ["either", "long"]), vdd)

    # Estimate the edge on a long pulse after a short one, then after two pulses near that edge
    # The ramp starts lower after a pulse that discharged it nearly to the trip level, so the second estimate is
    # the one that holds for a train of pulses near the edge.
    print("window: estimates on a long UP pulse", flush=True)
    end, long_end = estimate("window_estimate_0", [0.0])
    offset = long_end - WINDOW_LONG_LEAD
    print(f"  after a short pulse: edge at {end * 1e9:.4f} ns, UP ends {offset * 1e9:.4f} ns after the lead",
          flush=True)
    near = max(end - offset - WINDOW_HISTORY, 0.0)
    end, _ = estimate("window_estimate_1", [near, near])
    print(f"  after pulses near the edge: edge at {end * 1e9:.4f} ns", flush=True)

    # Bracket the edge with ascending sequences about the estimate, moved until one pulse reads in and one out
    centre = end - offset
    span = WINDOW_SPACING * WINDOW_PULSES
    ends, readings = [], []
    for attempt in range(WINDOW_MOVES + 1):
        leads = lead_sequence(centre, WINDOW_SPACING, WINDOW_PULSES)
        name = f"window_{attempt}"
        deck, allow = window_deck(window, env, netlist_text, list(leads), name)
        folder = runner.run([(name, deck, allow)])[0]
        found, read = pulse_ends(spice.read_wrdata(folder / f"{name}.txt", columns), vdd, leads.size + 1)
        for lead, pulse_end, reading in zip(leads, found[1:], read[1:]):
            print(f"  lead {lead * 1e9:.4f} ns: UP ends {pulse_end * 1e9:.4f} ns after ref, "
                  f"{'in' if reading else 'out of'} window", flush=True)
        ends += list(found[1:])
        readings += list(read[1:])
        inside, outside = window_bracket(ends, readings)
        if inside is not None and outside is not None:
            return {"window_delay": (inside + outside) / 2}
        centre += span if outside is None else -span
    raise FitError(f"window: no edge within {WINDOW_MOVES} moves of {span * 1e9:.2f} ns about the estimate")


# Tuning monitor

def fit_monitor(env, workdir, measure=None):
    """Thresholds and delay of the tuning monitor at the corner, from the monitor bench's deck and measurement.

    The model has one threshold an edge, so each is the centre of the cell's rising and falling thresholds, and the
    delay is the slowest of the bench's four steps.
    """
    import monitor
    import monitor_measure
    measure = measure or monitor.measure
    try:
        figures = measure(env, Path(workdir) / "monitor")
    except (monitor_measure.MeasureError, SimulationError) as error:
        raise FitError(f"monitor: {error}") from None
    values = {"monitor_low_v": figures["low_centre_v"], "monitor_high_v": figures["high_centre_v"],
              "monitor_delay": figures["delay_ns"] * 1e-9}
    if not 0 < values["monitor_low_v"] < values["monitor_high_v"] < env["vdd"] or not values["monitor_delay"] > 0:
        raise FitError(f"monitor: thresholds {values['monitor_low_v']:.4f} and {values['monitor_high_v']:.4f} V "
                       f"or delay {values['monitor_delay']:.3e} s out of order")
    return values


def fit_blocks(env, workdir, slots=None, band=16):
    """Keys that do not depend on the lock point, with notes on what was left out.

    Each run holds one of the shared slots, so that these fits can run beside the oscillator fit.
    """
    import oscillator_fit
    slots = slots or threading.BoundedSemaphore(1)
    values, notes = {}, []

    def held(function, *arguments):
        with slots:
            return function(*arguments)

    window_runner = oscillator_fit.Runner(Path(workdir) / "window", 1, slots)
    steps = (("divider", lambda: held(fit_divider, env, workdir)),
             ("bias", lambda: held(fit_bias, env, workdir)),
             ("oscillator start", lambda: held(fit_vco_start, env, workdir, band)),
             ("monitor", lambda: held(fit_monitor, env, workdir)),
             ("window", lambda: fit_window(env, workdir, window_runner)))
    for name, step in steps:
        print(f"fit {name}", flush=True)
        start = time.monotonic()
        found = step()
        print(f"  fit {name} took {time.monotonic() - start:.1f} s", flush=True)
        if found is None:
            print("  window_delay not measured: the netlist holds no lock_window cell", flush=True)
            notes.append("window_delay is absent: the netlist holds no lock_window cell")
        else:
            values.update(found)
    return values, notes


def fit_at_lock(env, workdir, vtune=None, slots=None):
    """Pump and filter keys at the lock point."""
    slots = slots or threading.BoundedSemaphore(1)
    values = {}
    for name, step in (("pump", fit_pump), ("filter", fit_filter)):
        print(f"fit {name}", flush=True)
        start = time.monotonic()
        with slots:
            values.update(step(env, workdir, vtune))
        print(f"  fit {name} took {time.monotonic() - start:.1f} s", flush=True)
    return values


def fit_all(env, workdir, vtune=None, band=16):
    """Every key but the oscillator's, measured at the corner one run at a time, with notes on what was left out."""
    values = {"corner": env["corner"], "vdd": env["vdd"]}
    notes = [f"Block fits at {env['corner']}, {env['vdd']} V, {env['temp']} C, from benches/model_fit.py"]
    values.update(fit_at_lock(env, workdir, vtune))
    blocks, block_notes = fit_blocks(env, workdir, band=band)
    values.update(blocks)
    return values, notes + block_notes


def main():
    env = spice.environment()
    workdir = env["dir"]
    print(f"model fits at {env['corner']}", flush=True)
    values, notes = fit_all(env, workdir)
    text = format_parameters(values, notes)
    (workdir / "model_parameters.txt").write_text(text)
    for name, value in values.items():
        if name != "corner":
            print(f"{name} = {format_value(value)}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, FitError, count.CountError) as error:
        print(f"model fits failed: {error}", file=sys.stderr)
        sys.exit(1)
