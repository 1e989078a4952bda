"""Pump bench"""
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pump_measure as pm  # noqa: E402
import spice  # noqa: E402
import window as window_bench  # noqa: E402

FREF = 100e6
PERIOD = 1 / FREF
FIRST_EDGE = 5e-9
HIGH_TIME = 4.9e-9
OFFSET_START = 2.5e-9

# static error at five output levels, as fractions of the supply
LEVELS = {"quarter": 0.25, "three_eighths": 0.375, "half": 0.5, "five_eighths": 0.625, "three_quarters": 0.75}
CENTRE = "half"
SEARCH_SPAN = 100e-12
SEARCH_REACH = 30e-12
SEARCH_STEP = 4e-12
CURRENT_OFFSET = 4e-9
CURRENT_SETTLE = 2.3e-9
FRACTION_GUESSES = (0.8e-9, 1.6e-9)

# saturation margin of each source and cascode, read while its pulse drives cp
STACK = {
    "dn_source": ("xpump.xmn_dn.msky130_fd_pr__nfet_01v8", "v(xpump.xdn)"),
    "dn_cascode": ("xpump.xmn_dnc.msky130_fd_pr__nfet_01v8", "v(xpump.ndn)-v(xpump.xdn)"),
    "up_source": ("xpump.xmp_up.msky130_fd_pr__pfet_01v8", "v(vdd_pump)-v(xpump.yup)"),
    "up_cascode": ("xpump.xmp_upc.msky130_fd_pr__pfet_01v8", "v(xpump.yup)-v(xpump.nup)"),
}

# reset held over cycles 0 and 1, divider late so that UP alone would set
RESET_RELEASE = 22e-9
RESET_OFFSET = 1e-9
DELAYS = ("up_on", "dn_on", "up_off", "dn_off", "up_flop", "dn_flop", "up_reset", "dn_reset")

# ripple runs
RIPPLE_PERIODS = 10
RIPPLE_STOP = 160e-9

# dummy node over a long fractional-mode run
DUMMY_STOP = 2e-6
DUMMY_START = 0.2e-6
DUMMY_MAX_STEP = 50e-12

# amplifier load either way for its output resistance
AMP_LOAD = 20e-6

# oscillator band and gain, at the band the search picks for the target
TARGET_FREQUENCY = 2.446e9
FIRST_BANDS = (8, 24)
BAND_ROUNDS = 3
VCO_STEP = 0.1
VCO_STEP_TIME = 7e-12
VCO_STOP = 24e-9
VCO_SETTLE = 6e-9

# lock window against the reference lead in lock
# The modulator swings the divider by up to two oscillator periods at 2.34 GHz (23.41 with M = 65535).
MODULATOR_EXCURSION = 2 / 2.34e9

# consumer diodes for bias outputs that feed no block of a deck
DIODE = "l=1 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1"
SOURCED_OUTPUTS = ("ib_win",)


def at_stop(stop):
    """Trap can give up on the very last step of a run, after every measured point."""
    return f"Timestep too small; time = {stop:g},"


def edge(cycle):
    return FIRST_EDGE + cycle * PERIOD


def pulse_source(name, delay):
    return f"v{name}_source {name}_source 0 pulse(0 {{vdd}} {delay} 100p 100p {HIGH_TIME - 100e-12:g} {PERIOD:g})\n"


def stepped_source(name, cycles):
    """Divider edges with their own offset parameter each cycle."""
    points = ["0 0"]
    for cycle in range(cycles):
        start = f"{edge(cycle):g}+o{cycle}"
        points.append(f"{{{start}}} 0 {{{start}+100p}} {{vdd}}")
        points.append(f"{{{start}+{HIGH_TIME:g}}} {{vdd}} {{{start}+{HIGH_TIME + 100e-12:g}}} 0")
    return f"v{name}_source {name}_source 0 pwl({' '.join(points)})\n"


def bias_lines(netlist_text, loaded):
    """Bias cell, with a consumer diode on every output that no block of the deck loads.

    The sink outputs take a PMOS diode to vdd and the window's ramp current, which the cell sources, an NMOS diode.
    """
    ports = spice.subckt_ports(netlist_text, "bias")
    nets = {"vdd": "vdd", "vss": "0", "en": "vdd"}
    nets.update({port: port for port in ports if port.startswith("ib_")})
    lines = spice.instance("xbias", "bias", netlist_text, nets)
    for port in ports:
        if not port.startswith("ib_") or port in loaded:
            continue
        if port in SOURCED_OUTPUTS:
            lines += f"xload_{port} {port} {port} 0 0 sky130_fd_pr__nfet_01v8 {DIODE}\n"
        else:
            lines += f"xload_{port} {port} {port} vdd vdd sky130_fd_pr__pfet_01v8 {DIODE}\n"
    return lines


def harness(env, netlist_text, div_source, load, dummy_start="vdd/2", reset="en"):
    """Supplies, edges, bias, detector, pump, amplifier and lock window shared by the pump decks."""
    window_nets = {"vdd": "vdd", "vss": "0", "upb": "upb", "dnb": "dnb", "ib": "ib_win", "in_window": "in_window"}
    return f"""* pump bench
.include {env['header']}
.include {env['netlist']}
.param toff=0 offen=0 level={{vdd/2}} o0=0 o1=0 o2=0 o3=0

* supplies, one a block
vdd vdd 0 {{vdd}}
vdd_pfd vdd_pfd 0 {{vdd}}
vdd_pump vdd_pump 0 {{vdd}}
vdd_amp vdd_amp 0 {{vdd}}

* reference and divider edges through 50 ohm and a kit buffer
{pulse_source("ref", f"{FIRST_EDGE:g}")}rref_source ref_source ref_pad 50
xref_buffer ref_pad 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2
{div_source}rdiv_source div_source div_pad 50
xdiv_buffer div_pad 0 0 vdd vdd div sky130_fd_sc_hd__buf_2

* wire estimates, as in pll
c_wire_ref ref 0 10f
c_wire_div div 0 10f
c_wire_up up 0 5f
c_wire_dn dn 0 5f
c_wire_upb upb 0 2f
c_wire_dnb dnb 0 2f
c_wire_cp cp 0 20f
c_wire_dummy dummy 0 10f
c_wire_in_window in_window 0 10f

* controls, with the offset switched on once the preset has opened
vcode2 code2 0 {{vdd}}
vcode1 code1 0 0
vcode0 code0 0 0
voffset offset_en 0 pwl(0 0 {OFFSET_START} 0 {OFFSET_START + 0.1e-9} {{offen*vdd}})
ven en 0 {{vdd}}

* bias cell, every output on its consumer
{bias_lines(netlist_text, ("ib_cp", "ib_amp", "ib_win"))}
* detector reset from the pump enable, as in the loop
xpfd vdd_pfd 0 ref div up upb dn dnb {reset} pfd
xpump vdd_pump 0 up upb dn dnb cp dummy ib_cp code2 code1 code0 offset_en en charge_pump
xamp vdd_amp 0 cp dummy ib_amp cp_amp
{spice.instance("xwindow", "lock_window", netlist_text, window_nets)}{load}

* Start both flops low, so that the operating point steers both sources into the dummy node and the amplifier
* holds it at the output level. Forcing the dummy node as well would leave the output stage unbalanced at the
* start, and the dummy node then drifts for tens of nanoseconds.
.ic v(xpfd.qup)=0 v(xpfd.qdn)=0
.nodeset v(dummy)={{{dummy_start}}}
"""


def hold_levels(vdd):
    return {label: fraction * vdd for label, fraction in LEVELS.items()}


def window(cycle):
    """Charge window of one cycle: one whole period around its edges."""
    return edge(cycle) - 4.5e-9, edge(cycle) + 5.5e-9


def stack_lines(label, side, start, stop):
    """Vds less Vdsat of one side's source and cascode over its pulse."""
    lines = []
    for name, (device, vds) in STACK.items():
        if not name.startswith(side):
            continue
        lines.append(f"let margin_{name} = {vds} - abs(@m.{device}[vdsat])")
        lines.append(f"meas tran margin_{name}_{label} min margin_{name} from={start:g} to={stop:g}")
    return "\n".join(lines)


def search_deck(env, netlist_text, levels, fractional):
    """Static error, pump currents, stack margins and path delays with cp held at each level, in one session.

    Each level takes two runs. The first puts the divider edge at -SEARCH_SPAN and +SEARCH_SPAN in two cycles,
    and a secant gives the zero. The second puts it at that zero, then runs a long DN and a long UP pulse for the
    currents. Cycle 0 of every run only settles the circuit.
    """
    vdd = env["vdd"]
    half = vdd / 2
    stop_first = window(2)[1]
    stop_second = edge(3) + CURRENT_OFFSET - 0.1e-9
    run = f"tran {SEARCH_STEP:g} {{stop}} 0 {SEARCH_STEP:g}"
    names = ["t_one", "t_two", "t_three", "q_one", "q_two", "q_three"]
    lines = [f"let {name} = 0" for name in names]
    dn_pulse = (edge(2) - CURRENT_OFFSET + CURRENT_SETTLE, edge(2) - 0.2e-9)
    up_pulse = (edge(3) + CURRENT_SETTLE, edge(3) + CURRENT_OFFSET - 0.2e-9)
    saves = " ".join(f"@m.{device}[vdsat]" for device, _ in STACK.values())
    blocks = []
    for label, level in levels.items():
        delays = ""
        if label == CENTRE:
            start = edge(1) - 2e-9
            delays = f"""meas tran up_on_delay trig v(ref) val={half:.4f} rise=1 td={start:g} targ v(upb) val={half:.4f} fall=1 td={start:g}
meas tran dn_on_delay trig v(div) val={half:.4f} rise=1 td={start:g} targ v(dn) val={half:.4f} rise=1 td={start:g}
meas tran up_off_delay trig v(xpfd.rstb) val={half:.4f} fall=1 td={start:g} targ v(upb) val={half:.4f} rise=1 td={start:g}
meas tran dn_off_delay trig v(xpfd.rstb) val={half:.4f} fall=1 td={start:g} targ v(dn) val={half:.4f} fall=1 td={start:g}
meas tran up_flop_delay trig v(ref) val={half:.4f} rise=1 td={start:g} targ v(xpfd.qup) val={half:.4f} rise=1 td={start:g}
meas tran dn_flop_delay trig v(div) val={half:.4f} rise=1 td={start:g} targ v(xpfd.qdn) val={half:.4f} rise=1 td={start:g}
meas tran up_reset_delay trig v(xpfd.rstb) val={half:.4f} fall=1 td={start:g} targ v(xpfd.qup) val={half:.4f} fall=1 td={start:g}
meas tran dn_reset_delay trig v(xpfd.rstb) val={half:.4f} fall=1 td={start:g} targ v(xpfd.qdn) val={half:.4f} fall=1 td={start:g}
wrdata pulses.txt v(xpfd.qup) v(xpfd.qdn)"""
        one, two = window(1), window(2)
        blocks.append(f"""* {label}: secant from two cycles
alterparam level = {level:.6f}
alterparam o0 = 0
alterparam o1 = {-SEARCH_SPAN:g}
alterparam o2 = {SEARCH_SPAN:g}
reset
{run.format(stop=f"{stop_first:g}")}
meas tran charge_one integ i(vhold) from={one[0]:g} to={one[1]:g}
meas tran charge_two integ i(vhold) from={two[0]:g} to={two[1]:g}
let t_one = {-SEARCH_SPAN:g}
let t_two = {SEARCH_SPAN:g}
let q_one = charge_one
let q_two = charge_two
echo search {label} $&t_one $&q_one
echo search {label} $&t_two $&q_two
let t_three = t_one - q_one * (t_two - t_one) / (q_two - q_one)
destroy all

* {label}: check at the secant's zero, then long DN and UP pulses
alterparam o0 = $&t_three
alterparam o1 = $&t_three
alterparam o2 = {-CURRENT_OFFSET:g}
alterparam o3 = {CURRENT_OFFSET:g}
reset
{run.format(stop=f"{stop_second:g}")}
meas tran charge_three integ i(vhold) from={one[0]:g} to={one[1]:g}
let q_three = charge_three
echo search {label} $&t_three $&q_three
meas tran current_dn_{label} avg i(vhold) from={dn_pulse[0]:g} to={dn_pulse[1]:g}
meas tran current_up_{label} avg i(vhold) from={up_pulse[0]:g} to={up_pulse[1]:g}
{stack_lines(label, "dn", *dn_pulse)}
{stack_lines(label, "up", *up_pulse)}
{delays}
destroy all""")
    if fractional:
        blocks.append(f"""* fractional-mode zero at the centre with the offset on, by secant
alterparam level = {half:.6f}
alterparam offen = 1
alterparam o0 = {FRACTION_GUESSES[0]:g}
alterparam o1 = {FRACTION_GUESSES[0]:g}
alterparam o2 = {FRACTION_GUESSES[1]:g}
reset
{run.format(stop=f"{stop_first:g}")}
meas tran charge_frac_one integ i(vhold) from={one[0]:g} to={one[1]:g}
meas tran charge_frac_two integ i(vhold) from={two[0]:g} to={two[1]:g}
let t_one = {FRACTION_GUESSES[0]:g}
let t_two = {FRACTION_GUESSES[1]:g}
let q_one = charge_frac_one
let q_two = charge_frac_two
echo search frac $&t_one $&q_one
echo search frac $&t_two $&q_two
let t_three = t_one - q_one * (t_two - t_one) / (q_two - q_one)
destroy all
alterparam o0 = $&t_three
alterparam o1 = $&t_three
alterparam o2 = $&t_three
reset
{run.format(stop=f"{stop_first:g}")}
meas tran charge_frac_three integ i(vhold) from={one[0]:g} to={one[1]:g}
let q_three = charge_frac_three
echo search frac $&t_three $&q_three
destroy all""")
    header = harness(env, netlist_text, stepped_source("div", 4), "vhold cp 0 {level}", dummy_start="level")
    return header + f"""
.options method=trap
.control
set noaskquit
save all {saves}

* create every variable before the first analysis, so that it lives in the const plot
""" + "\n".join(lines) + "\n\n" + "\n\n".join(blocks) + """
.endc
.end
"""


def reset_deck(env, netlist_text):
    """Detector held in reset over two edge pairs, then released."""
    source = f"vreset reset_source 0 pwl(0 0 {RESET_RELEASE:g} 0 {RESET_RELEASE + 100e-12:g} {{vdd}})\nrreset reset_source rst_n 1k\n"
    return harness(env, netlist_text, pulse_source("div", f"{FIRST_EDGE + RESET_OFFSET:g}"),
                   "vhold cp 0 {vdd/2}\n" + source, reset="rst_n") + f"""
.options method=trap
.control
set noaskquit
tran {SEARCH_STEP:g} {edge(3):g} 0 {SEARCH_STEP:g}
meas tran held_up max v(xpfd.qup) from=1n to={RESET_RELEASE:g}
meas tran held_dn max v(xpfd.qdn) from=1n to={RESET_RELEASE:g}
meas tran released_up max v(xpfd.qup) from={RESET_RELEASE:g} to={edge(3):g}
meas tran released_dn max v(xpfd.qdn) from={RESET_RELEASE:g} to={edge(3):g}
.endc
.end
"""


def filter_load(netlist_text):
    if ".subckt vco_varactor " not in netlist_text.lower():
        raise spice.SimulationError("the netlist holds no vco_varactor, which loads vtune")
    return """vpreset preset 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
xfilter vdd 0 cp vtune preset loop_filter
* varactors with the tank at its common-mode level
vtank tank 0 {vdd/2}
xvaractor tank tank vtune vdd 0 vdd vco_varactor
c_wire_vtune vtune 0 20f
* Start the operating point at the preset level: gmin stepping drives the varactor model out of its range.
.nodeset v(vtune)={vdd/2} v(cp)={vdd/2} v(xfilter.zero)={vdd/2}"""


def ripple_deck(env, netlist_text, offsets):
    """Control-voltage ripple through the loop filter in integer and fractional mode."""
    start = RIPPLE_STOP - RIPPLE_PERIODS / FREF
    runs = []
    for mode, (offset, enable) in offsets.items():
        runs.append(f"""alterparam toff = {offset:.6e}
alterparam offen = {enable}
reset
tran 5p {RIPPLE_STOP}
wrdata ripple_{mode}.txt v(vtune)
meas tran power_pfd_{mode} avg i(vdd_pfd) from={start} to={RIPPLE_STOP}
meas tran power_pump_{mode} avg i(vdd_pump) from={start} to={RIPPLE_STOP}
meas tran power_amp_{mode} avg i(vdd_amp) from={start} to={RIPPLE_STOP}
destroy all""")
    return harness(env, netlist_text, pulse_source("div", f"{{{FIRST_EDGE:g}+toff}}"), filter_load(netlist_text)) + """
.options method=trap
.control
set noaskquit
""" + "\n\n".join(runs) + """
.endc
.end
"""


def dummy_deck(env, netlist_text, offset):
    """Fractional mode for microseconds, with the dummy node and the pump output saved."""
    return harness(env, netlist_text, pulse_source("div", f"{{{FIRST_EDGE:g}+toff}}"), filter_load(netlist_text)) + f"""
.options method=trap
.control
set noaskquit
save v(cp) v(dummy)
alterparam toff = {offset:.6e}
alterparam offen = 1
reset
tran 5p {DUMMY_STOP:g} 0 {DUMMY_MAX_STEP:g}
wrdata dummy.txt v(cp) v(dummy)
.endc
.end
"""


def vco_deck(env, netlist_text, points, name):
    """Oscillator on the bias cell at (band, vtune) points, one transient each, in one session."""
    root = spice.ROOT
    runs = []
    for index, (band, vtune) in enumerate(points):
        bits = "\n".join(f"alter vb{bit} = {((band >> bit) & 1) * env['vdd']:.4f}" for bit in range(4, -1, -1))
        runs.append(f"""{bits}
alter vtune = {vtune:.6f}
tran {VCO_STEP_TIME} {VCO_STOP} 0 {VCO_STEP_TIME}
wrdata {name}_{index}.txt v(xvco.tank_p) v(xvco.tank_n)
destroy all""")
    sources = "\n".join(f"vb{bit} b{bit} 0 0" for bit in range(4, -1, -1))
    return f"""* oscillator frequency
.include {env['header']}
.include {env['netlist']}
.include {root}/spice/coil.spice
.include {root}/spice/vco.spice
vdd vdd 0 {{vdd}}
vtune vtune 0 {points[0][1]:.6f}
ven en 0 {{vdd}}
{sources}

* bias cell, ib_vco into the oscillator's tail
{bias_lines(netlist_text, ("ib_vco",))}xvco vdd 0 vtune b4 b3 b2 b1 b0 ib_vco en ck_div ck_out vco

* next stages, as the oscillator bench loads them
c_load_div ck_div 0 25f
c_load_out ck_out 0 15f

* start the tank 0.1 V apart
.ic v(xvco.tank_p)=0.8 v(xvco.tank_n)=0.7
.options method=trap
.control
set noaskquit
save v(xvco.tank_p) v(xvco.tank_n)
""" + "\n\n".join(runs) + """
.endc
.end
"""


def amplifier_deck(env, netlist_text, levels):
    """Amplifier on the bias cell at each level unloaded, then at the centre with a load either way."""
    points = [(label, level, 0.0) for label, level in levels.items()]
    points += [(f"load_{index}", levels[CENTRE], load) for index, load in enumerate((-AMP_LOAD, AMP_LOAD))]
    runs = []
    for label, level, load in points:
        runs.append(f"""alter vinput = {level:.6f}
alter iload = {load:g}
op
let amp_{label} = v(out) - v(input)
print amp_{label}""")
    return f"""* pump amplifier at its operating point
.include {env['header']}
.include {env['netlist']}
vdd vdd 0 {{vdd}}
vinput input 0 {levels[CENTRE]:.6f}
iload out 0 0
{bias_lines(netlist_text, ("ib_amp",))}xamp vdd 0 input out ib_amp cp_amp
.control
set noaskquit
""" + "\n".join(runs) + """
.endc
.end
"""


def amplifier_figures(env, netlist_text, levels):
    """Offset at each level and output resistance at the centre, in volts and ohms."""
    print("amplifier offset and output resistance", flush=True)
    log = spice.run(amplifier_deck(env, netlist_text, levels), env["dir"], "amplifier")
    offsets = {label: pm.measured(log, f"amp_{label}") for label in levels}
    resistance = (pm.measured(log, "amp_load_0") - pm.measured(log, "amp_load_1")) / (2 * AMP_LOAD)
    return offsets, resistance


class Oscillator:
    """Frequencies of the oscillator on the bias cell, run in batches of points."""

    def __init__(self, env, netlist_text, workdir):
        self.env = env
        self.netlist_text = netlist_text
        self.workdir = workdir
        self.runs = 0

    def frequencies(self, points):
        name = f"vco_{self.runs}"
        self.runs += 1
        spice.run(vco_deck(self.env, self.netlist_text, points, name), self.workdir, name)
        results = []
        for index, (band, vtune) in enumerate(points):
            data = spice.read_wrdata(self.workdir / f"{name}_{index}.txt", ["tank_p", "tank_n"])
            keep = data["time"] >= VCO_SETTLE
            differential = data["tank_p"][keep] - data["tank_n"][keep]
            results.append(pm.frequency(data["time"][keep], differential, 0.0))
            print(f"  band {band}, vtune {vtune:.3f} V: {results[-1] / 1e9:.4f} GHz", flush=True)
        return results


def lock_band(oscillator, vdd):
    """Band nearest the target at the preset level, as the search picks it, and the frequencies measured."""
    preset = vdd / 2
    measured = dict(zip(FIRST_BANDS, oscillator.frequencies([(band, preset) for band in FIRST_BANDS])))
    guess = pm.band_guess(measured, TARGET_FREQUENCY)
    for _ in range(BAND_ROUNDS):
        wanted = [band for band in (guess - 1, guess, guess + 1) if 0 <= band < 32 and band not in measured]
        if wanted:
            measured.update(zip(wanted, oscillator.frequencies([(band, preset) for band in wanted])))
        best = pm.nearest_band(measured, TARGET_FREQUENCY)
        if all(band in measured for band in (best - 1, best + 1) if 0 <= band < 32):
            return best, measured
        guess = best
    raise pm.MeasureError(f"no band settled as nearest {TARGET_FREQUENCY / 1e9:.3f} GHz after {BAND_ROUNDS} rounds")


def reset_figures(env, netlist_text):
    print("detector reset", flush=True)
    log = spice.run(reset_deck(env, netlist_text), env["dir"], "reset", allow=(at_stop(edge(3)),))
    held = max(pm.measured(log, "held_up"), pm.measured(log, "held_dn"))
    released = min(pm.measured(log, "released_up"), pm.measured(log, "released_dn"))
    return held, released


def tuning(env, netlist_text):
    """Lock band and the oscillator's frequency at the preset level and 0.1 V either side of it."""
    print("oscillator band and gain", flush=True)
    vdd = env["vdd"]
    oscillator = Oscillator(env, netlist_text, env["dir"])
    band, measured = lock_band(oscillator, vdd)
    low, high = oscillator.frequencies([(band, vdd / 2 - VCO_STEP), (band, vdd / 2 + VCO_STEP)])
    return band, ((vdd / 2 - VCO_STEP, low), (vdd / 2, measured[band]), (vdd / 2 + VCO_STEP, high))


def search(env, netlist_text, levels, sampled):
    print("searching for zero net charge at " + ", ".join(f"{level:.3f} V" for level in levels.values()), flush=True)
    stops = (at_stop(window(2)[1]), at_stop(edge(3) + CURRENT_OFFSET - 0.1e-9))
    return spice.run(search_deck(env, netlist_text, levels, fractional=not sampled), env["dir"], "search",
                     allow=stops)


def ripple(env, netlist_text, modes):
    print("ripple in integer and fractional mode", flush=True)
    return spice.run(ripple_deck(env, netlist_text, modes), env["dir"], "ripple", allow=(at_stop(RIPPLE_STOP),))


def dummy_trace(env, netlist_text, offset):
    print(f"dummy node over {DUMMY_STOP * 1e6:g} us in fractional mode", flush=True)
    spice.run(dummy_deck(env, netlist_text, offset), env["dir"], "dummy", allow=(at_stop(DUMMY_STOP),))
    return spice.read_wrdata(env["dir"] / "dummy.txt", ["cp", "dummy"])


def main():
    env = spice.environment()
    vdd = env["vdd"]
    netlist_text = env["netlist"].read_text()
    sampled = bool(env["seed"])
    levels = hold_levels(vdd)
    run_kind = f"mismatch sample {env['seed']}" if sampled else "nominal devices"
    print(f"pump bench at {env['corner']}, {run_kind}", flush=True)

    # A sample run needs the search alone. The main run keeps PUMP_WORKERS decks (two unless set) running at once.
    if sampled:
        measure(env, netlist_text, levels, None)
        return
    workers = os.environ.get("PUMP_WORKERS", "2")
    if not workers.isdigit() or int(workers) < 1:
        raise spice.SimulationError(f"PUMP_WORKERS is '{workers}', not a count of one or more")
    pool = ThreadPoolExecutor(max_workers=int(workers))
    try:
        measure(env, netlist_text, levels, pool)
    finally:
        pool.shutdown(cancel_futures=True)


def measure(env, netlist_text, levels, pool):
    """Every deck of one run, on a pool of two workers in the main run and alone in a sample run."""
    workdir = env["dir"]
    vdd = env["vdd"]
    sampled = pool is None
    if sampled:
        log = search(env, netlist_text, levels, sampled)
    else:
        searched = pool.submit(search, env, netlist_text, levels, sampled)
        windowed = pool.submit(window_bench.measure, env, workdir / "window")
        log = searched.result()

    # static error, currents, margins and delays at each level
    offsets = {label: pm.near_zero(pm.search_points(log, label), SEARCH_REACH) for label in levels}
    currents = {label: (pm.measured(log, f"current_up_{label}"), -pm.measured(log, f"current_dn_{label}"))
                for label in levels}
    mismatch = {label: pm.mismatch_pct(*pair) for label, pair in currents.items()}
    margins = {(name, label): pm.measured(log, f"margin_{name}_{label}") for label in levels for name in STACK}
    delays = {name: pm.measured(log, f"{name}_delay") for name in DELAYS}
    pulses = spice.read_wrdata(workdir / "pulses.txt", ["up", "dn"])
    keep = (pulses["time"] >= window(1)[0]) & (pulses["time"] <= window(1)[1])
    overlap = pm.reset_overlap(pulses["time"][keep], pulses["up"][keep], pulses["dn"][keep], vdd / 2)
    toff_frac = None if sampled else pm.near_zero(pm.search_points(log, "frac"), SEARCH_REACH)

    # ripple and the dummy node as soon as the offsets are known
    if not sampled:
        modes = {"int": (offsets[CENTRE], 0), "frac": (toff_frac, 1)}
        rippled = pool.submit(ripple, env, netlist_text, modes)
        dummied = pool.submit(dummy_trace, env, netlist_text, toff_frac)
        reset = pool.submit(reset_figures, env, netlist_text)
        amplified = pool.submit(amplifier_figures, env, netlist_text, levels)
        tuned = pool.submit(tuning, env, netlist_text)

        # Wait for the other decks first: their progress lines, printed from the pool, would break into the figures.
        ripple_log = rippled.result()
        trace = dummied.result()
        held, released = reset.result()
        amplifier_offsets, amplifier_resistance = amplified.result()
        band, points = tuned.result()
        window_figures = windowed.result()

    # figures of every run
    worst_level = pm.worst(offsets)
    print(f"static_error_ps = {abs(offsets[worst_level]) * 1e12:.2f}")
    print(f"static_error_level_v = {levels[worst_level]:.4f}")
    for label, offset in offsets.items():
        print(f"static_offset_{label}_ps = {offset * 1e12:.2f}")
    print(f"up_down_mismatch_pct = {mismatch[pm.worst(mismatch)]:.3f}")
    for label, (up, down) in currents.items():
        print(f"up_current_{label}_ua = {up * 1e6:.2f}")
        print(f"down_current_{label}_ua = {down * 1e6:.2f}")
        print(f"up_down_mismatch_{label}_pct = {mismatch[label]:.3f}")
    print(f"up_current_ua = {currents[CENTRE][0] * 1e6:.2f}")
    print(f"down_current_ua = {currents[CENTRE][1] * 1e6:.2f}")
    for (name, label), margin in margins.items():
        print(f"margin_{name}_{label}_mv = {margin * 1e3:.1f}")
    print(f"stack_margin_mv = {min(margins.values()) * 1e3:.1f}")
    for name, delay in delays.items():
        print(f"{name}_delay_ps = {delay * 1e12:.2f}")
    print(f"reset_overlap_ns = {overlap * 1e9:.4f}", flush=True)
    if sampled:
        return

    amplitudes = {}
    for mode in modes:
        data = spice.read_wrdata(workdir / f"ripple_{mode}.txt", ["vtune"])
        amplitudes[mode] = pm.tone_amplitude(data["time"], data["vtune"], FREF, RIPPLE_PERIODS)
    power = {block: -pm.measured(ripple_log, f"power_{block}_int") * vdd * 1e3 for block in ("pfd", "pump", "amp")}
    dummy_mean, dummy_peak = pm.dummy_offset(trace["time"], trace["dummy"], trace["cp"], DUMMY_START)

    # spur with the larger gain either side of the preset level in the lock band
    kvco = pm.tuning_gain(points)
    spurs = {mode: pm.spur_dbc(kvco, amplitude, FREF) for mode, amplitude in amplitudes.items()}
    (v_low, f_low), (v_mid, f_mid), (v_high, f_high) = points

    # figures of the main run
    print(f"ref_spur_dbc = {max(spurs.values()):.2f}")
    print(f"ref_spur_int_dbc = {spurs['int']:.2f}")
    print(f"ref_spur_frac_dbc = {spurs['frac']:.2f}")
    print(f"ripple_int_uv = {amplitudes['int'] * 1e6:.3f}")
    print(f"ripple_frac_uv = {amplitudes['frac'] * 1e6:.3f}")
    print(f"frac_offset_ns = {toff_frac * 1e9:.4f}")
    print(f"dummy_less_cp_mean_mv = {dummy_mean * 1e3:.3f}")
    print(f"dummy_less_cp_peak_mv = {dummy_peak * 1e3:.3f}")
    for label, offset in amplifier_offsets.items():
        print(f"amp_offset_{label}_mv = {offset * 1e3:.3f}")
    print(f"amp_output_ohm = {amplifier_resistance:.1f}")
    print(f"lock_band = {band}")
    print(f"vco_preset_ghz = {f_mid / 1e9:.4f}")
    print(f"kvco_below_mhz_per_v = {pm.gain(f_low, f_mid, v_low, v_mid) / 1e6:.3f}")
    print(f"kvco_above_mhz_per_v = {pm.gain(f_mid, f_high, v_mid, v_high) / 1e6:.3f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.3f}")
    for block, milliwatts in power.items():
        print(f"power_{block}_mw = {milliwatts:.4f}")
    print(f"reset_held_mv = {held * 1e3:.2f}")
    print(f"reset_released_v = {released:.4f}")
    window_bench.print_figures(window_figures)
    lock_lead = abs(toff_frac) + MODULATOR_EXCURSION
    print(f"lock_lead_ns = {lock_lead * 1e9:.4f}")
    print(f"window_margin_ns = {(window_figures['window_lead'] - lock_lead) * 1e9:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, pm.MeasureError, window_bench.MeasureError) as error:
        print(f"pump bench failed: {error}", file=sys.stderr)
        sys.exit(1)
