"""Pump bench"""
import sys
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
BIAS_CURRENT = 20e-6

# static error at the window centre and either side
WINDOW_STEP = 0.25
SEARCH_SPAN = 100e-12
SEARCH_REACH = 30e-12
SEARCH_STEP = 4e-12
CURRENT_OFFSET = 4e-9
CURRENT_SETTLE = 2.3e-9
FRACTION_GUESSES = (0.8e-9, 1.6e-9)
WINDOW_LOAD = 5e-15

# reset held over cycles 0 and 1, divider late so that UP alone would set
RESET_RELEASE = 22e-9
RESET_OFFSET = 1e-9
DELAYS = ("up_on", "dn_on", "up_off", "dn_off", "up_flop", "dn_flop", "up_reset", "dn_reset")

# ripple runs
RIPPLE_PERIODS = 10
RIPPLE_STOP = 160e-9

# oscillator gain
VCO_BAND = (1, 0, 0, 0, 0)
VCO_STEP = 0.1
VCO_STEP_TIME = 7e-12
VCO_STOP = 24e-9
VCO_SETTLE = 6e-9

# lock window against the reference lead in lock
# The modulator swings the divider by up to two oscillator periods at 2.34 GHz (23.41 with M = 65535).
MODULATOR_EXCURSION = 2 / 2.34e9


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


def harness(env, div_source, load, dummy_start="vdd/2", reset="en"):
    """Supplies, edges, detector, pump and amplifier shared by the pump decks."""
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

* wire estimates
c_wire_ref ref 0 5f
c_wire_div div 0 5f
c_wire_up up 0 5f
c_wire_upb upb 0 5f
c_wire_dn dn 0 5f
c_wire_dnb dnb 0 5f
c_wire_cp cp 0 20f
c_wire_dummy dummy 0 10f

* equal placeholder loads on both paths; in pll the lock window's gates load upb and dnb instead
c_window_up up 0 {WINDOW_LOAD:g}
c_window_dn dn 0 {WINDOW_LOAD:g}

* controls, with the offset switched on once the preset has opened
vcode2 code2 0 {{vdd}}
vcode1 code1 0 0
vcode0 code0 0 0
voffset offset_en 0 pwl(0 0 {OFFSET_START} 0 {OFFSET_START + 0.1e-9} {{offen*vdd}})
ven en 0 {{vdd}}
iib_pump ib_pump 0 {BIAS_CURRENT}
iib_amp ib_amp 0 {BIAS_CURRENT}

* detector reset from the pump enable, as in the loop
xpfd vdd_pfd 0 ref div up upb dn dnb {reset} pfd
xpump vdd_pump 0 up upb dn dnb cp dummy ib_pump code2 code1 code0 offset_en en charge_pump
xamp vdd_amp 0 cp dummy ib_amp cp_amp
{load}

* Start both flops low and the dummy node at the output level. A flop that powers up high steers a full source
* into the dummy node, which the amplifier then needs far longer than the run to pull back.
.ic v(xpfd.qup)=0 v(xpfd.qdn)=0 v(dummy)={{{dummy_start}}}
"""


def hold_levels(vdd):
    centre = vdd / 2
    return {"low": centre - WINDOW_STEP, "centre": centre, "high": centre + WINDOW_STEP}


def window(cycle):
    """Charge window of one cycle: one whole period around its edges."""
    return edge(cycle) - 4.5e-9, edge(cycle) + 5.5e-9


def search_deck(env, levels, fractional):
    """Static error, pump currents and path delays with cp held at each level, all in one session.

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
    blocks = []
    for label, level in levels.items():
        delays = ""
        if label == "centre":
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
meas tran current_dn_{label} avg i(vhold) from={edge(2) - CURRENT_OFFSET + CURRENT_SETTLE:g} to={edge(2) - 0.2e-9:g}
meas tran current_up_{label} avg i(vhold) from={edge(3) + CURRENT_SETTLE:g} to={edge(3) + CURRENT_OFFSET - 0.2e-9:g}
{delays}""")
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
alterparam o0 = $&t_three
alterparam o1 = $&t_three
alterparam o2 = $&t_three
reset
{run.format(stop=f"{stop_first:g}")}
meas tran charge_frac_three integ i(vhold) from={one[0]:g} to={one[1]:g}
let q_three = charge_frac_three
echo search frac $&t_three $&q_three""")
    header = harness(env, stepped_source("div", 4), "vhold cp 0 {level}", dummy_start="level")
    return header + """
.options method=trap
.control
set noaskquit

* create every variable before the first analysis, so that it lives in the const plot
""" + "\n".join(lines) + "\n\n" + "\n\n".join(blocks) + """
.endc
.end
"""


def reset_deck(env):
    """Detector held in reset over two edge pairs, then released."""
    source = f"vreset reset_source 0 pwl(0 0 {RESET_RELEASE:g} 0 {RESET_RELEASE + 100e-12:g} {{vdd}})\nrreset reset_source rst_n 1k\n"
    return harness(env, pulse_source("div", f"{FIRST_EDGE + RESET_OFFSET:g}"), "vhold cp 0 {vdd/2}\n" + source,
                   reset="rst_n") + f"""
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


def ripple_deck(env, offsets, netlist_text):
    """Control-voltage ripple through the loop filter in integer and fractional mode."""
    if ".subckt vco_varactor " not in netlist_text.lower():
        raise spice.SimulationError("the netlist holds no vco_varactor, which loads vtune")
    load = """vpreset preset 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
xfilter vdd 0 cp vtune preset loop_filter
* varactors with the tank at its common-mode level
vtank tank 0 {vdd/2}
xvaractor tank tank vtune vdd 0 vdd vco_varactor
c_wire_vtune vtune 0 20f
* Start the operating point at the preset level: gmin stepping drives the varactor model out of its range.
.nodeset v(vtune)={vdd/2} v(cp)={vdd/2} v(xfilter.zero)={vdd/2}"""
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
meas tran power_amp_{mode} avg i(vdd_amp) from={start} to={RIPPLE_STOP}""")
    return harness(env, pulse_source("div", f"{{{FIRST_EDGE:g}+toff}}"), load) + """
.options method=trap
.control
set noaskquit
""" + "\n\n".join(runs) + """
.endc
.end
"""


def vco_deck(env, vtune_values):
    """Oscillator in a mid band at two tuning voltages, in one session."""
    root = spice.ROOT
    bands = "\n".join(f"vb{4 - index} b{4 - index} 0 {{{bit}*vdd}}" for index, bit in enumerate(VCO_BAND))
    runs = []
    for index, value in enumerate(vtune_values):
        runs.append(f"""alter vtune = {value:.6f}
tran {VCO_STEP_TIME} {VCO_STOP} 0 {VCO_STEP_TIME}
wrdata vco_{index}.txt v(xvco.tank_p) v(xvco.tank_n)
destroy all""")
    return f"""* oscillator gain
.include {env['header']}
.include {env['netlist']}
.include {root}/spice/coil.spice
.include {root}/spice/vco.spice
vdd vdd 0 {{vdd}}
vtune vtune 0 {vtune_values[0]:.6f}
ivco ib 0 {BIAS_CURRENT}
ven en 0 {{vdd}}
{bands}
xvco vdd 0 vtune b4 b3 b2 b1 b0 ib en ck_div ck_out vco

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


def main():
    env = spice.environment()
    workdir = env["dir"]
    vdd = env["vdd"]
    sampled = bool(env["seed"])
    levels = hold_levels(vdd)
    run_kind = f"mismatch sample {env['seed']}" if sampled else "nominal devices"
    print(f"pump bench at {env['corner']}, {run_kind}", flush=True)

    # static error, currents and delays at each level
    print("searching for zero net charge at " + ", ".join(f"{level:.3f} V" for level in levels.values()), flush=True)
    stops = (at_stop(window(2)[1]), at_stop(edge(3) + CURRENT_OFFSET - 0.1e-9))
    log = spice.run(search_deck(env, levels, fractional=not sampled), workdir, "search", allow=stops)
    offsets = {label: pm.near_zero(pm.search_points(log, label), SEARCH_REACH) for label in levels}
    currents = {label: (pm.measured(log, f"current_up_{label}"), -pm.measured(log, f"current_dn_{label}"))
                for label in levels}
    mismatch = {label: pm.mismatch_pct(*pair) for label, pair in currents.items()}
    delays = {name: pm.measured(log, f"{name}_delay") for name in DELAYS}
    pulses = spice.read_wrdata(workdir / "pulses.txt", ["up", "dn"])
    keep = (pulses["time"] >= window(1)[0]) & (pulses["time"] <= window(1)[1])
    overlap = pm.reset_overlap(pulses["time"][keep], pulses["up"][keep], pulses["dn"][keep], vdd / 2)

    # figures of every run
    worst_offset = offsets[pm.worst(offsets)]
    print(f"static_error_ps = {abs(worst_offset) * 1e12:.2f}")
    for label, offset in offsets.items():
        print(f"static_offset_{label}_ps = {offset * 1e12:.2f}")
    print(f"up_down_mismatch_pct = {mismatch[pm.worst(mismatch)]:.3f}")
    for label, (up, down) in currents.items():
        print(f"up_current_{label}_ua = {up * 1e6:.2f}")
        print(f"down_current_{label}_ua = {down * 1e6:.2f}")
        print(f"up_down_mismatch_{label}_pct = {mismatch[label]:.3f}")
    print(f"up_current_ua = {currents['centre'][0] * 1e6:.2f}")
    print(f"down_current_ua = {currents['centre'][1] * 1e6:.2f}")
    for name, delay in delays.items():
        print(f"{name}_delay_ps = {delay * 1e12:.2f}")
    print(f"reset_overlap_ns = {overlap * 1e9:.4f}")

    # A sample run is judged on its static error alone, so it ends here.
    if sampled:
        return

    # ripple through the filter
    print("ripple in integer and fractional mode", flush=True)
    toff_frac = pm.near_zero(pm.search_points(log, "frac"), SEARCH_REACH)
    offsets = {"int": (offsets["centre"], 0), "frac": (toff_frac, 1)}
    log = spice.run(ripple_deck(env, offsets, env["netlist"].read_text()), workdir, "ripple",
                    allow=(at_stop(RIPPLE_STOP),))
    amplitudes = {}
    for mode in offsets:
        ripple = spice.read_wrdata(workdir / f"ripple_{mode}.txt", ["vtune"])
        amplitudes[mode] = pm.tone_amplitude(ripple["time"], ripple["vtune"], FREF, RIPPLE_PERIODS)
    power = {block: -pm.measured(log, f"power_{block}_int") * vdd * 1e3 for block in ("pfd", "pump", "amp")}

    # detector reset
    print("detector reset", flush=True)
    log = spice.run(reset_deck(env), workdir, "reset", allow=(at_stop(edge(3)),))
    held = max(pm.measured(log, "held_up"), pm.measured(log, "held_dn"))
    released = min(pm.measured(log, "released_up"), pm.measured(log, "released_dn"))

    # oscillator gain
    print("oscillator gain", flush=True)
    if not (spice.ROOT / "spice" / "vco.spice").is_file():
        raise spice.SimulationError("spice/vco.spice is missing, so the oscillator gain cannot be measured")
    vtune_values = (vdd / 2 - VCO_STEP, vdd / 2 + VCO_STEP)
    spice.run(vco_deck(env, vtune_values), workdir, "vco")
    frequencies = []
    for index in range(len(vtune_values)):
        data = spice.read_wrdata(workdir / f"vco_{index}.txt", ["tank_p", "tank_n"])
        keep = data["time"] >= VCO_SETTLE
        differential = data["tank_p"][keep] - data["tank_n"][keep]
        frequencies.append(pm.frequency(data["time"][keep], differential, 0.0))
    kvco = pm.gain(frequencies[0], frequencies[1], *vtune_values)
    spurs = {mode: pm.spur_dbc(abs(kvco), amplitude, FREF) for mode, amplitude in amplitudes.items()}

    # figures of the main run
    print(f"ref_spur_dbc = {max(spurs.values()):.2f}")
    print(f"ref_spur_int_dbc = {spurs['int']:.2f}")
    print(f"ref_spur_frac_dbc = {spurs['frac']:.2f}")
    print(f"ripple_int_uv = {amplitudes['int'] * 1e6:.3f}")
    print(f"ripple_frac_uv = {amplitudes['frac'] * 1e6:.3f}")
    print(f"frac_offset_ns = {toff_frac * 1e9:.4f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.3f}")
    print(f"vco_mid_ghz = {sum(frequencies) / 2e9:.4f}")
    for block, milliwatts in power.items():
        print(f"power_{block}_mw = {milliwatts:.4f}")
    print(f"reset_held_mv = {held * 1e3:.2f}")
    print(f"reset_released_v = {released:.4f}")

    # lock window beside the detector
    print("lock window", flush=True)
    figures = window_bench.measure(env, workdir / "window")
    window_bench.print_figures(figures)
    lock_lead = abs(toff_frac) + MODULATOR_EXCURSION
    print(f"lock_lead_ns = {lock_lead * 1e9:.4f}")
    print(f"window_margin_ns = {(figures['window_lead'] - lock_lead) * 1e9:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, pm.MeasureError, window_bench.MeasureError) as error:
        print(f"pump bench failed: {error}", file=sys.stderr)
        sys.exit(1)
