#!/usr/bin/env python3
"""Random jitter estimate"""
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import count  # noqa: E402
import loop_linear  # noqa: E402
import mash_reference  # noqa: E402
import model_fit  # noqa: E402
import noise_measure  # noqa: E402
import oscillator_fit  # noqa: E402
import spice  # noqa: E402
from spice import ROOT, SimulationError  # noqa: E402

RATIO = 24.46
NINT, NUM, DEN = 24, 23, 50
# Start state of the third accumulator, as the loop bench's modulator build uses it
SEED = 15
REFERENCE_FREQUENCY = 100e6
TARGET_FREQUENCY = RATIO * REFERENCE_FREQUENCY
FIT_TIME_STEP = 5e-12
PARALLEL = 2
BAND = (10e3, 50e6)
GRID_POINTS = 301
NOISE_SWEEP = "dec 10 1k 10g"
WHITE_ABOVE = 100e6

# Pump code of the sequencer's table: 5 in bands 30 and 31, 4 below
PUMP_CODE_TOP_BANDS = 30

# Kicks: charge, width, spacing in oscillator periods and the settling time before a phase is read
KICK_WIDTH = 20e-12
KICK_EDGE = 5e-12
TANK_KICKS = 20
TANK_CHARGE = 30e-15
TAIL_KICKS = 10
TAIL_CHARGE = 100e-15
KICK_SPACING = 14
KICK_SETTLE = 2.5e-9
KICK_GUARD = 50e-12
KICK_START = 26e-9
BIAS_PHASES = 8
ISF_COLUMNS = ["tank_p", "tank_n", "tail", "in_a", "in_b", "retimer_s", "div_clk", "vtune"]
ISF_PROBES = ("v(xpll.xvco.tank_p) v(xpll.xvco.tank_n) v(xpll.xvco.xcore.tail) v(xpll.xvco.xbuffer.in_a) "
              "v(xpll.xvco.xbuffer.in_b) v(xpll.xdivider.xretimer.s) v(div_clk) v(xpll.vtune)")

SOURCES = ("oscillator", "pump", "filter", "divider", "retimer_pfd", "output_buffer")


class NoiseBenchError(RuntimeError):
    pass


# Oscillator kicks

def kick_times(period):
    """Tank kicks, then tail kicks, each a little later in the cycle than the one before."""
    spacing = KICK_SPACING * period
    tank = KICK_START + np.arange(TANK_KICKS) * (spacing + period / TANK_KICKS)
    start = tank[-1] + spacing + period / TANK_KICKS
    tail = start + np.arange(TAIL_KICKS) * (spacing + period / TAIL_KICKS)
    return tank, tail, tail[-1] + spacing


def pulses(times, charge):
    amplitude = charge / (KICK_WIDTH - KICK_EDGE)
    points = ["0 0"]
    for start in times:
        points += [f"{start:.6e} 0", f"{start + KICK_EDGE:.6e} {amplitude:.6e}",
                   f"{start + KICK_WIDTH - KICK_EDGE:.6e} {amplitude:.6e}", f"{start + KICK_WIDTH:.6e} 0"]
    return "pwl(" + " ".join(points) + ")"


def isf_deck(env, band, vtune, kicked):
    """The loaded oscillator deck of the fits, longer, with or without the charge kicks."""
    tank, tail, stop = kick_times(1 / TARGET_FREQUENCY)
    charges = (TANK_CHARGE, TAIL_CHARGE) if kicked else (0.0, 0.0)
    kicks = ("* Charge kicks into a tank node and into the tail node\n"
             f"ikick_tank 0 xpll.xvco.tank_p {pulses(tank, charges[0])}\n"
             f"ikick_tail 0 xpll.xvco.xcore.tail {pulses(tail, charges[1])}\n")
    return oscillator_fit.loaded_deck(env, band, vtune, FIT_TIME_STEP, extra=kicks, stop=stop, output="isf.dat",
                                      probes=ISF_PROBES)


def read_isf(folder):
    return spice.read_wrdata(Path(folder) / "isf.dat", ISF_COLUMNS)


def sensitivity(kicked, reference, tank, tail):
    """Phase and phase step per unit charge (rad/C) of the tank and tail kicks, the kicked run less the reference."""
    try:
        crossings_kicked = count.edge_times(kicked["time"], kicked["tank_p"] - kicked["tank_n"], 0.0)
        crossings_reference = count.edge_times(reference["time"], reference["tank_p"] - reference["tank_n"], 0.0)
    except count.CountError as error:
        raise NoiseBenchError(f"kicks: {error}") from None
    phases, steps = noise_measure.kick_steps(crossings_kicked, crossings_reference, np.concatenate([tank, tail]),
                                             KICK_WIDTH, KICK_SETTLE, KICK_GUARD)
    split = len(tank)
    return (phases[:split], steps[:split] / TANK_CHARGE), (phases[split:], steps[split:] / TAIL_CHARGE)


def bias_points(data, kicks):
    """Tank and tail voltages at BIAS_PHASES phases of the last whole cycle before the first kick."""
    time = data["time"]
    crossings = count.edge_times(time, data["tank_p"] - data["tank_n"], 0.0)
    before = crossings[crossings < kicks[0] - KICK_GUARD]
    if before.size < 2:
        raise NoiseBenchError("no whole oscillator cycle before the first kick")
    start, period = before[-2], before[-1] - before[-2]
    moments = start + period * np.arange(BIAS_PHASES) / BIAS_PHASES
    return {name: np.interp(moments, time, data[name]) for name in ("tank_p", "tank_n", "tail")}


def edge_slew(time, wave, level, rising=True):
    """Mean |dv/dt| at the crossings of a level in one direction."""
    edges = count.edge_times(time, wave, level, rising=rising)
    slope = np.gradient(wave, time)
    values = np.abs(np.interp(edges, time, slope))
    if values.size == 0 or not np.all(values > 0):
        raise NoiseBenchError("no edge to read a slew from")
    return float(np.mean(values))


def node_edges(data, settle):
    """Slew and swing of each node that a chain deck forces, from the reference run after settle."""
    inside = data["time"] > settle
    time = data["time"][inside]
    found = {}
    for name in ("in_a", "in_b", "retimer_s", "div_clk"):
        wave = data[name][inside]
        level = 0.5 * (wave.max() + wave.min())
        found[name] = {"slew": edge_slew(time, wave, level), "swing": float(wave.max() - wave.min())}
    return found


# Small-signal noise decks

def header(env, title, views=""):
    return f"* {title}\n.include {env['header']}\n{views}.include {env['netlist']}\n"


def device_line(words, nodes, label=None):
    """A kit device of a cell body on new nodes, with its own model and parameters."""
    model = [word for word in words[1:] if "=" not in word][-1]
    parameters = [word for word in words[1:] if "=" in word]
    return " ".join([label or words[0]] + nodes + [model] + parameters)


def cell_device(netlist_text, cell, label):
    _, body = oscillator_fit.subcircuit_body(netlist_text, cell)
    for words in body:
        if words[0].lower() == label.lower():
            return words
    raise NoiseBenchError(f"{cell} has no device {label}")


def core_deck(env, netlist_text, points):
    """The core's NMOS and PMOS of one side held at each bias point of the cycle, drain currents sensed."""
    vdd = env["vdd"]
    nmos = cell_device(netlist_text, "vco_core", "XMN1")
    pmos = cell_device(netlist_text, "vco_core", "XMP1")
    lines = [header(env, "oscillator core noise at the cycle's bias points"), f"vdd vdd 0 {vdd}\n",
             "vin in 0 dc 0 ac 1\nrin in 0 1k\n"]
    control = ["set filetype=ascii"]
    for index in range(BIAS_PHASES):
        p, n, tail = (points[name][index] for name in ("tank_p", "tank_n", "tail"))
        lines.append(f"vp{index} p{index} 0 {p:.5f}\nvn{index} n{index} 0 {n:.5f}\nvt{index} t{index} 0 {tail:.5f}\n"
                     f"vsn{index} p{index} dn{index} 0\nvsp{index} p{index} dp{index} 0\n"
                     f"{device_line(nmos, [f'dn{index}', f'n{index}', '0', '0'], f'xmn{index}')}\n"
                     f"{device_line(pmos, [f'dp{index}', f'n{index}', f't{index}', 'vdd'], f'xmp{index}')}\n"
                     f"hn{index} on{index} 0 vsn{index} 1\nhp{index} op{index} 0 vsp{index} 1\n")
        for kind in ("n", "p"):
            control += [f"noise v(o{kind}{index}) vin {NOISE_SWEEP}", "setplot previous",
                        f"wrdata core_{kind}{index}.dat onoise_spectrum"]
    return "".join(lines) + ".control\n" + "\n".join(control) + "\n.endc\n.end\n"


def tail_deck(env, netlist_text, tail_voltage):
    """The tail source with its mirror, filter and the bias cell, the tail held at its mean voltage."""
    vdd = env["vdd"]
    lines = []
    nodes = {"vss": "0", "en": "vdd", "ib": "ib_vco", "tail": "tail_sense"}
    for label in ("XMPD", "XR1", "XC1", "XMPT", "XMPEN"):
        words = cell_device(netlist_text, "vco_core", label)
        terminals = [word for word in words[1:] if "=" not in word][:-1]
        lines.append(device_line(words, [nodes.get(node.lower(), node.lower()) for node in terminals]))
    return header(env, "oscillator tail noise") + f"""vdd vdd 0 {vdd}
{model_fit.level('en_bias', 1, vdd)}{model_fit.bias_instance(netlist_text, 'en_bias', ('ib_vco',))}
{chr(10).join(lines)}
vtail tail 0 {tail_voltage:.5f}
vsense tail tail_sense 0
hout out 0 vsense 1
vin in 0 dc 0 ac 1
rin in 0 1k
.control
set filetype=ascii
noise v(out) vin {NOISE_SWEEP} 1
setplot previous
write tail.raw
.endc
.end
"""


def tank_deck(env, netlist_text, band, vtune, common):
    """Coil, varactor, bank and buffer at the oscillation's common mode, as a noise current across the tank."""
    vdd = env["vdd"]
    nets = {"vdd": "vdd", "vss": "0", "tank_p": "tank_p", "tank_n": "tank_n", "vtune": "vtune", "en": "vdd",
            "ck_div": "ck_div", "ck_out": "ck_out"}
    bank_bits = {f"b{4 - i}": ("vdd" if bit else "0") for i, bit in enumerate(oscillator_fit.bits(band, 5))}
    low, high = TARGET_FREQUENCY * 0.999, TARGET_FREQUENCY * 1.001
    return header(env, "tank loss noise") + f""".include {ROOT / 'spice' / 'coil.spice'}
vdd vdd 0 {vdd}
vtune vtune 0 {vtune:.5f}
vcommon common 0 {common:.5f}
* Hold the tank's common mode through noiseless resistors
rcommon_p common tank_p 1e9 noisy=0
rcommon_n common tank_n 1e9 noisy=0
xcoil tank_p tank_n 0 coil
{spice.instance('xvaractor', 'vco_varactor', netlist_text, nets)}{spice.instance('xbank', 'vco_bank', netlist_text, nets | bank_bits)}{spice.instance('xbuffer', 'vco_buffer', netlist_text, nets)}c_wire_tank_p tank_p 0 15f
c_wire_tank_n tank_n 0 15f
c_ck_div ck_div 0 30f
c_ck_out ck_out 0 30f
iin tank_n tank_p dc 0 ac 1
.control
set filetype=ascii
noise v(tank_p,tank_n) iin lin 3 {low:.6e} {high:.6e} 1
setplot previous
write tank.raw
.endc
.end
"""


PUMP_STATES = {"offset": (0, 0), "up": (1, 0), "both": (1, 1)}


def pump_deck(env, netlist_text, vtune, state):
    """Pump, amplifier and bias with the switches held in one state, the output held at vtune and sensed."""
    vdd = env["vdd"]
    up, dn = PUMP_STATES[state]
    levels = {"up": up, "upb": 1 - up, "dn": dn, "dnb": 1 - dn, "code2": 1, "code1": 0, "code0": 0,
              "offset_en": 1, "en_cp": 1, "en_bias": 1}
    sources = "".join(f"v{name} {name} 0 {vdd if value else 0}\n" for name, value in levels.items())
    return header(env, f"pump noise, {state}") + f"""vdd vdd 0 {vdd}
{sources}{model_fit.bias_instance(netlist_text, 'en_bias', ('ib_cp', 'ib_amp'))}
xpump vdd 0 up upb dn dnb cp_pump dummy ib_cp code2 code1 code0 offset_en en_cp charge_pump
xamp vdd 0 cp_pump dummy ib_amp cp_amp
vcp cp 0 {vtune:.5f}
vsense cp cp_pump 0
c_wire_cp cp_pump 0 20f
hout out 0 vsense 1
vin in 0 dc 0 ac 1
rin in 0 1k
.nodeset v(dummy)={vtune:.5f}
.control
set filetype=ascii
noise v(out) vin {NOISE_SWEEP} 1
setplot previous
write pump_{state}.raw
.endc
.end
"""


def filter_deck(env, netlist_text, vtune):
    """The filter's noise at vtune with the pump open, as the loop filter fit loads it."""
    vdd = env["vdd"]
    varactor = spice.instance("xvaractor", "vco_varactor", netlist_text,
                              {"tank_p": "tank", "tank_n": "tank", "vtune": "vtune", "vss": "0", "vdd": "vdd",
                               "en": "vdd"})
    views = oscillator_fit.gate_view(netlist_text, "vtune_monitor", ("vtune",))
    return header(env, "loop filter noise", views) + f"""vdd vdd 0 {vdd}
vpreset preset 0 0
vhold hold 0 {vtune:.5f}
* The pump is a current source, so the pump output is held only at DC, through a noiseless resistor
rhold hold cp 1e12 noisy=0
xfilter vdd 0 cp vtune preset loop_filter
vtank tank 0 {vdd / 2:.4f}
{varactor}xmonitor vdd 0 vtune 0 ib tune_low tune_high vtune_monitor
c_wire_cp cp 0 20f
c_wire_vtune vtune 0 35f
iin 0 cp dc 0 ac 1
.control
set filetype=ascii
noise v(vtune) iin {NOISE_SWEEP} 1
setplot previous
write filter.raw
.endc
.end
"""


def chain_control(name, source, output, vdd):
    """Find the forced node's level that puts the output at half the supply, then run noise there."""
    half = vdd / 2
    return f"""dc {source} 0 {vdd} 0.005
meas dc {name}_trip when v({output})={half} cross=1
""" + "".join(f"""let {name}_low = {name}_trip - {span}
let {name}_high = {name}_trip + {span}
set {name}_low = "$&{name}_low"
set {name}_high = "$&{name}_high"
dc {source} ${name}_low ${name}_high {span / 100}
meas dc {name}_trip when v({output})={half} cross=1
""" for span in (6e-3, 2e-4)) + f"""set {name}_trip = "$&{name}_trip"
echo {name}_trip_v = ${name}_trip
alter {source} dc = ${name}_trip
noise v({output}) {source} {NOISE_SWEEP}
setplot previous
wrdata {name}.dat inoise_spectrum
"""


def chain_deck(env, netlist_text, kind):
    """A logic edge path with one node forced to its switching point and the rest of the path as drawn."""
    vdd = env["vdd"]
    buffer_nets = {"vdd": "vdd", "vss": "0", "tank_p": "tank_p", "tank_n": "tank_n", "en": "vdd",
                   "ck_div": "ck_div", "ck_out": "ck_out"}
    tank = f"vtank_p tank_p 0 {0.4 * vdd:.4f}\nvtank_n tank_n 0 {0.4 * vdd:.4f}\n"
    if kind == "output_buffer":
        views = ""
        body = (tank + spice.instance("xbuffer", "vco_buffer", netlist_text, buffer_nets) +
                "c_ck_div ck_div 0 30f\nc_wire_ck_out ck_out 0 5f\nxout vdd 0 ck_out clk_out out_buffer\n"
                f"xload clk_out 0 0 vdd vdd clk_load {oscillator_fit.KIT_LOAD}\nc_load clk_out 0 100f\n"
                f"vforce xbuffer.in_b 0 dc {vdd / 2:.4f} ac 1\n")
        control = chain_control("output_buffer", "vforce", "clk_out", vdd)
    elif kind == "divider":
        views = (oscillator_fit.gate_view(netlist_text, "prescaler", ("ck",)) +
                 oscillator_fit.gate_view(netlist_text, "retimer", ("ck",)))
        body = (tank + spice.instance("xbuffer", "vco_buffer", netlist_text, buffer_nets) +
                "c_ck_out ck_out 0 30f\nc_wire_ck_div ck_div 0 17f\n"
                "xprescaler vdd 0 ck_div mc ps_out prescaler\nxretimer vdd 0 ck_div ps_out div_out div_clk retimer\n"
                f"vforce xbuffer.in_a 0 dc {vdd / 2:.4f} ac 1\n")
        control = chain_control("divider", "vforce", "ck_div", vdd)
    elif kind == "retimer":
        views = oscillator_fit.gate_view(netlist_text, "pfd", ("div",))
        body = (f"vck ck 0 {vdd}\nvps ps_out 0 0\nvdo div_out 0 0\n"
                "xretimer vdd 0 ck ps_out div_out div_clk retimer\n"
                "xdetector vdd 0 0 div_clk up upb dn dnb vdd pfd\n"
                f"x_clk div_clk 0 0 vdd vdd clk_in sky130_fd_sc_hd__clkbuf_1\nc_wire_div_clk div_clk 0 30f\n"
                f"vforce xretimer.s 0 dc {vdd / 2:.4f} ac 1\n")
        control = chain_control("retimer", "vforce", "div_clk", vdd)
    elif kind == "detector":
        views = oscillator_fit.gate_view(netlist_text, "charge_pump", ("up", "upb", "dn", "dnb"))
        body = (f"vref ref 0 0\nvdiv div 0 0\nvrst rst_n 0 {vdd}\n"
                "xdetector vdd 0 ref div up upb dn dnb rst_n pfd\n"
                "xpump vdd 0 up upb dn dnb cp dummy ib code2 code1 code0 offset_en en_cp charge_pump\n"
                "c_wire_up up 0 5f\nc_wire_dn dn 0 5f\n"
                f"vforce_dn xdetector.qdnn 0 dc {vdd / 2:.4f} ac 1\nvforce_up xdetector.qupn 0 dc {vdd / 2:.4f} ac 1\n")
        control = (chain_control("detector_dn", "vforce_dn", "dn", vdd) +
                   chain_control("detector_up", "vforce_up", "up", vdd))
    else:
        raise NoiseBenchError(f"no chain {kind}")
    return (header(env, f"edge path noise, {kind}", views) + f"vdd vdd 0 {vdd}\n" + body +
            ".control\nset filetype=ascii\n" + control + ".endc\n.end\n")


# Reading the decks

def read_spectrum(path):
    data = np.loadtxt(path, ndmin=2) if Path(path).is_file() else None
    if data is None or data.shape[1] != 2 or data.shape[0] < 10 or not np.all(np.isfinite(data)):
        raise NoiseBenchError(f"{path}: no noise spectrum")
    return data[:, 0], data[:, 1] ** 2


def contributions(path, groups, scale=1.0):
    vectors = noise_measure.read_ascii_raw(path)
    densities = noise_measure.device_densities(vectors)
    found = noise_measure.group_densities(densities, groups)
    return vectors["frequency"], {name: value * scale for name, value in found.items()}


def on_grid(frequency, density, grid):
    """Density at each grid frequency, interpolated in log-log."""
    density = np.maximum(np.asarray(density, dtype=float), 1e-300)
    return np.exp(np.interp(np.log(grid), np.log(frequency), np.log(density)))


# Main

class KickRunner(oscillator_fit.Runner):
    """The fit's runner, which starts the reference run together with the kicked run that the fit runs alongside."""

    def __init__(self, env, workdir, parallel):
        super().__init__(workdir, parallel)
        self.env = env
        self.lock_point = None

    def run(self, decks):
        if self.lock_point is not None and decks and decks[0][0] == "isf_kicked":
            band, vtune = self.lock_point
            decks = [decks[0], ("isf_reference", isf_deck(self.env, band, vtune, False))] + list(decks[1:])
            folders = super().run(decks)
            return folders[:1] + folders[2:]
        return super().run(decks)


def run_fits(env, runner):
    """Oscillator fit with both kick runs beside its last table points, then the pump and filter."""

    def alongside(band, vtune):
        runner.lock_point = (band, vtune)
        print(f"  kick runs in band {band} at {vtune:.4f} V", flush=True)
        return "isf_kicked", isf_deck(env, band, vtune, True)

    print("fit oscillator, with the kicked and reference runs at the estimated lock point", flush=True)
    fit = oscillator_fit.fit_oscillator(env, runner, TARGET_FREQUENCY, FIT_TIME_STEP, alongside=alongside,
                                        varactor_run=False)
    if runner.lock_point is None:
        raise NoiseBenchError("the oscillator fit ran no kick runs")
    values = model_fit.fit_at_lock(env, env["dir"], fit["vtune"], runner.slots)
    return fit, runner.lock_point[0], values


def main():
    started = time.monotonic()
    env = spice.environment()
    workdir = env["dir"]
    netlist_text = env["netlist"].read_text()
    print(f"noise bench at {env['corner']}: random jitter ESTIMATE from .noise and the oscillator's impulse "
          "sensitivity, schematic or extracted netlist as signoff gives it", flush=True)
    if env["corner"] != "tt":
        print("  the jitter rows are judged at tt only; this corner's figures are printed for information", flush=True)
    runner = KickRunner(env, workdir, PARALLEL)
    fit, band, values = run_fits(env, runner)

    # Read the impulse sensitivity
    kicked = read_isf(workdir / "isf_kicked")
    reference = read_isf(workdir / "isf_reference")
    period = 1 / TARGET_FREQUENCY
    tank_kicks, tail_kicks, _ = kick_times(period)
    (tank_phases, tank_h), (tail_phases, tail_h) = sensitivity(kicked, reference, tank_kicks, tail_kicks)
    phases = np.arange(BIAS_PHASES) / BIAS_PHASES
    h_p = noise_measure.periodic_interp(tank_phases, tank_h, phases)
    h_n = noise_measure.periodic_interp(tank_phases, tank_h, (phases + 0.5) % 1)
    h_tail = noise_measure.periodic_interp(tail_phases, tail_h, phases)
    fine = np.arange(256) / 256
    for name, ph, h in (("tank", tank_phases, tank_h), ("tail", tail_phases, tail_h)):
        dc, rms = noise_measure.dc_and_rms(noise_measure.periodic_interp(ph, h, fine))
        print(f"isf_{name}_dc_rad_per_pc = {dc * 1e-12:.5f}")
        print(f"isf_{name}_rms_rad_per_pc = {rms * 1e-12:.5f}")
    for ph, h in sorted(zip(tank_phases, tank_h)):
        print(f"  tank kick at {ph:.3f} cycles: {h * 1e-12:+.4f} rad/pC")
    for ph, h in sorted(zip(tail_phases, tail_h)):
        print(f"  tail kick at {ph:.3f} cycles: {h * 1e-12:+.4f} rad/pC")

    # Run the noise decks at the operating points
    settled = KICK_START - 4 * period
    points = bias_points(reference, tank_kicks)
    inside = reference["time"] > settled
    common = float(np.mean(reference["tank_p"][inside] + reference["tank_n"][inside]) / 2)
    tail_voltage = float(np.mean(reference["tail"][inside]))
    lock_vtune = float(np.mean(reference["vtune"][inside]))
    edges = node_edges(reference, settled)
    decks = [("core", core_deck(env, netlist_text, points)), ("tail", tail_deck(env, netlist_text, tail_voltage)),
             ("tank", tank_deck(env, netlist_text, band, lock_vtune, common)),
             ("filter", filter_deck(env, netlist_text, lock_vtune))]
    decks += [(f"pump_{state}", pump_deck(env, netlist_text, lock_vtune, state)) for state in PUMP_STATES]
    decks += [(f"chain_{kind}", chain_deck(env, netlist_text, kind))
              for kind in ("output_buffer", "divider", "retimer", "detector")]
    # Keep these folders apart from the fits' own pump and filter folders
    decks = [(f"noise_{name}", deck) for name, deck in decks]
    print("noise decks at the operating points", flush=True)
    runner.run(decks)

    # Build the loop
    code = 5 if band >= PUMP_CODE_TOP_BANDS else 4
    loop = loop_linear.from_parameters(values, fit["gain"], RATIO, code)
    print(f"  loop at band {band}, pump code {code}: Icp {loop.icp * 1e6:.1f} uA, Kvco {loop.kvco / 1e6:.2f} MHz/V, "
          f"margin {loop.phase_margin():.1f} deg", flush=True)
    print("  fitted " + ", ".join(f"{key} {values[key]:.6e}" for key in
                                 ("pump_up", "pump_down", "pump_offset", "pump_overlap", "pump_code_fit") +
                                 loop_linear.FILTER_KEYS), flush=True)
    print(f"  fitted gain {fit['gain']:.6e} lock {fit['vtune']:.6f}", flush=True)
    scale = code / values["pump_code_fit"]
    icp = loop.icp
    print(f"kvco_mhz_per_v = {fit['gain'] / 1e6:.3f}")
    print(f"icp_ua = {icp * 1e6:.2f}")
    print(f"lock_band = {band}")
    print(f"lock_vtune_v = {lock_vtune:.4f}")
    print(f"bandwidth_mhz = {loop.bandwidth() / 1e6:.4f}")
    grid = np.geomspace(BAND[0], BAND[1], GRID_POINTS)
    through_h, through_e = noise_measure.loop_transfers(loop, grid)
    omega = 2 * np.pi * TARGET_FREQUENCY
    timing = {}

    # Oscillator core pairs, cyclostationary
    core = {}
    for kind in ("n", "p"):
        spectra = [read_spectrum(workdir / "noise_core" / f"core_{kind}{index}.dat") for index in range(BIAS_PHASES)]
        frequency = spectra[0][0]
        density = np.array([on_grid(frequency, s, grid) for _, s in spectra])
        white, _ = noise_measure.split_flicker(frequency, np.array([s for _, s in spectra]), WHITE_ABOVE)
        flicker = np.clip(density - white[:, None], 0, None)
        h = h_p if kind == "n" else h_p - h_tail
        core[kind] = 2 * noise_measure.oscillator_phase_noise(grid, h, white, flicker)

    # Oscillator tail with its bias
    frequency, tail_groups = contributions(workdir / "noise_tail" / "tail.raw",
                                           {"device": r"^m\.xmpt\.", "mirror_bias": r"."})
    tail_phase = {}
    for name, density in tail_groups.items():
        white, _ = noise_measure.split_flicker(frequency, density, WHITE_ABOVE)
        flicker = np.clip(on_grid(frequency, density, grid) - white, 0, None)
        tail_phase[name] = noise_measure.oscillator_phase_noise(grid, h_tail, np.full(BIAS_PHASES, white),
                                                                np.tile(flicker, (BIAS_PHASES, 1)))

    # Tank losses, white at the carrier
    vectors = noise_measure.read_ascii_raw(workdir / "noise_tank" / "tank.raw")
    gain_squared = (vectors["onoise_spectrum"] / vectors["inoise_spectrum"]) ** 2
    tank_groups = noise_measure.group_densities(noise_measure.device_densities(vectors),
                                                {"coil": r"xcoil", "varactor": r"xvaractor", "bank": r"xbank",
                                                 "buffer": r"xbuffer"})
    h_differential = h_p - h_n
    tank_phase = {}
    for name, density in tank_groups.items():
        current = float(np.mean(density / gain_squared))
        tank_phase[name] = noise_measure.oscillator_phase_noise(grid, h_differential, np.full(BIAS_PHASES, current),
                                                                np.zeros((BIAS_PHASES, grid.size)))
    free = core["n"] + core["p"] + sum(tail_phase.values()) + sum(tank_phase.values())
    for name, phase in (("pairs_nmos", core["n"]), ("pairs_pmos", core["p"]),
                        *((f"tail_{name}", value) for name, value in tail_phase.items()),
                        *((f"tank_{name}", value) for name, value in tank_phase.items())):
        timing[f"oscillator_{name}"] = phase / omega ** 2 * np.abs(through_e) ** 2
    one_mhz = float(np.interp(1e6, grid, 10 * np.log10(free / 2)))
    print(f"oscillator_free_running_1mhz_dbc = {one_mhz:.2f}")

    # Pump with its bias and amplifier, gated by the pulses in lock
    pump = {}
    for state in PUMP_STATES:
        frequency, groups = contributions(workdir / f"noise_pump_{state}" / f"pump_{state}.raw",
                                          {"pump": r"xpump", "amplifier": r"xamp", "bias": r"."})
        pump[state] = sum(groups.values())
    offset_current = values["pump_offset"] * scale
    up_current = values["pump_up"] * scale
    overlap = values["pump_overlap"]
    reference_period = 1 / REFERENCE_FREQUENCY
    up_duty = min(1.0, (offset_current * reference_period / up_current + overlap) / reference_period)
    both_duty = min(1.0, overlap / reference_period)
    pump_current = np.zeros(grid.size)
    for density, duty in ((pump["offset"], 1.0), (np.clip(pump["up"] - pump["offset"], 0, None), up_duty),
                          (np.clip(pump["both"] - pump["up"], 0, None), both_duty)):
        white, _ = noise_measure.split_flicker(frequency, density, WHITE_ABOVE)
        flicker = np.clip(on_grid(frequency, density, grid) - white, 0, None)
        pump_current = pump_current + noise_measure.gated_density(white, flicker, duty)
    timing["pump"] = pump_current * (reference_period / icp) ** 2 * np.abs(through_h) ** 2
    print(f"  pump: UP on {up_duty * 100:.1f} % and both on {both_duty * 100:.1f} % of each reference cycle", flush=True)

    # Filter resistors at vtune
    frequency, filter_groups = contributions(workdir / "noise_filter" / "filter.raw",
                                             {"r1": r"xfilter\.xr1\.", "r3": r"xfilter\.xr3\.", "other": r"."})
    to_timing = (fit["gain"] / (TARGET_FREQUENCY * 2 * np.pi * grid)) ** 2 * np.abs(through_e) ** 2
    for name, density in filter_groups.items():
        timing[f"filter_{name}"] = on_grid(frequency, density, grid) * to_timing

    # Logic edges, input-referred at their switching points
    edge_paths = {"output_buffer": ("output_buffer", "in_b", TARGET_FREQUENCY, None),
                  "divider": ("divider", "in_a", REFERENCE_FREQUENCY, through_h),
                  "retimer": ("retimer", "retimer_s", REFERENCE_FREQUENCY, through_h),
                  "detector_dn": ("detector", "div_clk", REFERENCE_FREQUENCY, through_h),
                  "detector_up": ("detector", "div_clk", REFERENCE_FREQUENCY, through_h)}
    for name, (deck, node, rate, transfer) in edge_paths.items():
        frequency, density = read_spectrum(workdir / f"noise_chain_{deck}" / f"{name}.dat")
        white = float(np.min(density))
        flicker = np.clip(on_grid(frequency, density, grid) - white, 0, None)
        slew, swing = edges[node]["slew"], edges[node]["swing"]
        edge = noise_measure.edge_timing_density(white, flicker, slew, slew / (2 * swing), rate)
        timing[f"edge_{name}"] = edge * (1.0 if transfer is None else np.abs(transfer) ** 2)

    # Sum by source
    members = {"oscillator": [key for key in timing if key.startswith("oscillator_")], "pump": ["pump"],
               "filter": [key for key in timing if key.startswith("filter_")], "divider": ["edge_divider"],
               "retimer_pfd": ["edge_retimer", "edge_detector_dn", "edge_detector_up"],
               "output_buffer": ["edge_output_buffer"]}
    by_source = {name: sum(timing[key] for key in keys) for name, keys in members.items()}
    variances = {name: noise_measure.integrate(grid, density, *BAND) for name, density in by_source.items()}
    parts = {key: noise_measure.integrate(grid, density, *BAND) for key, density in timing.items()}
    share = noise_measure.shares(variances)
    total = float(np.sqrt(sum(variances.values())))
    quantisation = quantisation_jitter(loop)

    # Save the spectra for the plot
    table = np.column_stack([grid] + [by_source[name] * omega ** 2 for name in SOURCES] +
                            [sum(by_source.values()) * omega ** 2, free])
    np.savetxt(workdir / "noise_by_source.csv", table, delimiter=",",
               header="frequency_hz," + ",".join(SOURCES) + ",total,oscillator_free_running", comments="")
    np.savetxt(workdir / "noise_parts.csv", np.column_stack([grid] + list(timing.values())), delimiter=",",
               header="frequency_hz," + ",".join(timing), comments="")

    # Report
    print("figures below are an ESTIMATE from .noise and the impulse sensitivity, not a noise simulation")
    for key, value in parts.items():
        print(f"  {key}: {np.sqrt(value) * 1e12:.4f} ps")
    for name in SOURCES:
        print(f"{name}_jitter_ps = {np.sqrt(variances[name]) * 1e12:.4f}")
        print(f"share_{name}_pct = {share[name]:.2f}")
    print(f"  largest source: {noise_measure.largest(variances)}")
    total_phase = sum(by_source.values()) * omega ** 2
    print(f"phase_noise_1mhz_dbc = {float(np.interp(1e6, grid, 10 * np.log10(total_phase / 2))):.2f}")
    print(f"quantisation_jitter_ps = {quantisation * 1e12:.4f}")
    print("  the modulator's quantisation jitter is deterministic and is not part of the random jitter")
    print(f"  {runner.count} oscillator and noise runs, {time.monotonic() - started:.0f} s", flush=True)
    print(f"jitter_rms_ps = {total * 1e12:.4f}")


def quantisation_jitter(loop):
    """Modulator's timing error through the jitter transfer, over whole sequence periods, 10 kHz to 50 MHz."""
    ratios = mash_reference.ratios(NINT, NUM, DEN, 2400, SEED)
    repeat = mash_reference.period(ratios[400:])
    if repeat is None:
        raise NoiseBenchError("the modulator's sequence does not repeat within the run")
    whole = ratios[400:400 + repeat * (2000 // repeat)]
    error = noise_measure.quantisation_timing(np.array(whole, dtype=float), TARGET_FREQUENCY)
    return noise_measure.line_jitter(error, REFERENCE_FREQUENCY, lambda f: loop.closed_loop(f), *BAND)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, NoiseBenchError, noise_measure.NoiseError, oscillator_fit.FitError, model_fit.FitError,
            loop_linear.LoopError, count.CountError) as error:
        print(f"noise bench failed: {error}", file=sys.stderr)
        sys.exit(1)
