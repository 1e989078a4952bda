"""Pump bench"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pump_measure as pm  # noqa: E402
import spice  # noqa: E402

FREF = 100e6
FIRST_EDGE = 5e-9
OFFSET_START = 2.5e-9
BIAS_CURRENT = 20e-6

# static error search
SEARCH_SPAN = 300e-12
SEARCH_STEPS = 8
SEARCH_EDGE = 25e-9
SEARCH_STOP = 31e-9
FRACTION_GUESSES = (0.8e-9, 1.6e-9)
CURRENT_OFFSET = 3e-9

# ripple runs
RIPPLE_PERIODS = 10
RIPPLE_STOP = 160e-9

# oscillator gain
VCO_BAND = (1, 0, 0, 0, 0)
VCO_STEP = 0.1
VCO_STEP_TIME = 7e-12
VCO_STOP = 24e-9
VCO_SETTLE = 6e-9


def at_stop(stop):
    """Trap can give up on the very last step of a run, after every measured point."""
    return f"Timestep too small; time = {stop:g},"


def harness(env, load):
    """Supplies, edges, detector, pump and amplifier shared by the pump decks."""
    return f"""* pump bench
.include {env['header']}
.include {env['netlist']}
.param toff=0 offen=0

* supplies, one a block
vdd vdd 0 {{vdd}}
vdd_pfd vdd_pfd 0 {{vdd}}
vdd_pump vdd_pump 0 {{vdd}}
vdd_amp vdd_amp 0 {{vdd}}

* reference and divider edges through 50 ohm and a kit buffer
vref_source ref_source 0 pulse(0 {{vdd}} {FIRST_EDGE} 100p 100p 4.9n 10n)
rref_source ref_source ref_pad 50
xref_buffer ref_pad 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2
vdiv_source div_source 0 pulse(0 {{vdd}} {{{FIRST_EDGE}+toff}} 100p 100p 4.9n 10n)
rdiv_source div_source div_pad 50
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

* controls, with the offset switched on once the preset has opened
vcode2 code2 0 {{vdd}}
vcode1 code1 0 0
vcode0 code0 0 0
voffset offset_en 0 pwl(0 0 {OFFSET_START} 0 {OFFSET_START + 0.1e-9} {{offen*vdd}})
ven en 0 {{vdd}}
iib_pump ib_pump 0 {BIAS_CURRENT}
iib_amp ib_amp 0 {BIAS_CURRENT}

xpfd vdd_pfd 0 ref div up upb dn dnb pfd
xpump vdd_pump 0 up upb dn dnb cp dummy ib_pump code2 code1 code0 offset_en en charge_pump
xamp vdd_amp 0 cp dummy ib_amp cp_amp
{load}

* Start both flops low and the dummy node at mid-supply. A flop that powers up high steers a full source into
* the dummy node, which the amplifier then needs far longer than the run to pull back.
.ic v(xpfd.qup)=0 v(xpfd.qdn)=0 v(dummy)={{vdd/2}}
"""


def search_deck(env):
    """Static error and pump currents with cp held at the window centre, all in one session."""
    start = SEARCH_EDGE - 4.5e-9
    stop = SEARCH_EDGE + 5.5e-9
    # Cap the step at 3 ps: with the default cap of 4 ps, trap stops with "timestep too small" at some offsets.
    run = f"""reset
tran 4p {SEARCH_STOP} 0 3p
meas tran charge integ i(vhold) from={start} to={stop}"""
    return harness(env, "vhold cp 0 {vdd/2}") + f"""
.options method=trap
.control
set noaskquit

* create every variable before the first analysis, so that it lives in the const plot
let t_low = {-SEARCH_SPAN}
let t_high = {SEARCH_SPAN}
let t_mid = 0
let t_zero = 0
let t_one = 0
let t_two = 0
let t_three = 0
let q_low = 0
let q_high = 0
let q_mid = 0
let q_one = 0
let q_two = 0
let q_three = 0
let step = 0

* bracket the integer-mode zero
alterparam toff = $&t_low
{run}
let q_low = charge
echo search int $&t_low $&q_low
alterparam toff = $&t_high
{run}
let q_high = charge
echo search int $&t_high $&q_high

* bisect
while step < {SEARCH_STEPS}
  let t_mid = (t_low + t_high) / 2
  alterparam toff = $&t_mid
  {run}
  let q_mid = charge
  echo search int $&t_mid $&q_mid
  if q_mid > 0
    let t_high = t_mid
    let q_high = q_mid
  else
    let t_low = t_mid
    let q_low = q_mid
  end
  let step = step + 1
end

* record UP and DN at the zero
let t_zero = t_low - q_low * (t_high - t_low) / (q_high - q_low)
alterparam toff = $&t_zero
{run}
wrdata pulses.txt v(xpfd.qup) v(xpfd.qdn)

* pump currents from long single pulses
alterparam toff = {CURRENT_OFFSET}
{run}
meas tran current_up avg i(vhold) from={SEARCH_EDGE + 1.2e-9} to={SEARCH_EDGE + CURRENT_OFFSET - 0.2e-9}
alterparam toff = {-CURRENT_OFFSET}
{run}
meas tran current_dn avg i(vhold) from={SEARCH_EDGE - CURRENT_OFFSET + 1.2e-9} to={SEARCH_EDGE - 0.2e-9}

* fractional-mode zero with the offset on, by secant
alterparam offen = 1
alterparam toff = {FRACTION_GUESSES[0]}
{run}
let t_one = {FRACTION_GUESSES[0]}
let q_one = charge
echo search frac $&t_one $&q_one
alterparam toff = {FRACTION_GUESSES[1]}
{run}
let t_two = {FRACTION_GUESSES[1]}
let q_two = charge
echo search frac $&t_two $&q_two
let t_three = t_one - q_one * (t_two - t_one) / (q_two - q_one)
alterparam toff = $&t_three
{run}
let q_three = charge
echo search frac $&t_three $&q_three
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
xvaractor tank tank vtune vco_varactor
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
    return harness(env, load) + """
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
    netlist_text = env["netlist"].read_text()
    print(f"pump bench at {env['corner']}, seed '{env['seed']}'", flush=True)

    # static error, currents, fractional offset
    print("searching for zero net charge", flush=True)
    log = spice.run(search_deck(env), workdir, "search", allow=(at_stop(SEARCH_STOP),))
    toff_int = pm.zero_offset(pm.search_points(log, "int"))
    toff_frac = pm.zero_offset(pm.search_points(log, "frac"))
    current_up = pm.measured(log, "current_up")
    current_dn = -pm.measured(log, "current_dn")
    pulses = spice.read_wrdata(workdir / "pulses.txt", ["up", "dn"])
    overlap = pm.reset_overlap(pulses["time"], pulses["up"], pulses["dn"], vdd / 2)

    # ripple through the filter
    print("ripple in integer and fractional mode", flush=True)
    offsets = {"int": (toff_int, 0), "frac": (toff_frac, 1)}
    log = spice.run(ripple_deck(env, offsets, netlist_text), workdir, "ripple", allow=(at_stop(RIPPLE_STOP),))
    amplitudes = {}
    for mode in offsets:
        ripple = spice.read_wrdata(workdir / f"ripple_{mode}.txt", ["vtune"])
        amplitudes[mode] = pm.tone_amplitude(ripple["time"], ripple["vtune"], FREF, RIPPLE_PERIODS)
    power = {block: -pm.measured(log, f"power_{block}_int") * vdd * 1e3 for block in ("pfd", "pump", "amp")}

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

    # figures
    print(f"ref_spur_dbc = {max(spurs.values()):.2f}")
    print(f"ref_spur_int_dbc = {spurs['int']:.2f}")
    print(f"ref_spur_frac_dbc = {spurs['frac']:.2f}")
    print(f"ripple_int_uv = {amplitudes['int'] * 1e6:.3f}")
    print(f"ripple_frac_uv = {amplitudes['frac'] * 1e6:.3f}")
    print(f"static_error_ps = {abs(toff_int) * 1e12:.2f}")
    print(f"frac_offset_ns = {toff_frac * 1e9:.4f}")
    print(f"reset_overlap_ns = {overlap * 1e9:.4f}")
    print(f"up_current_ua = {current_up * 1e6:.2f}")
    print(f"down_current_ua = {current_dn * 1e6:.2f}")
    print(f"up_down_mismatch_pct = {pm.mismatch_pct(current_up, current_dn):.3f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.3f}")
    print(f"vco_mid_ghz = {sum(frequencies) / 2e9:.4f}")
    for block, milliwatts in power.items():
        print(f"power_{block}_mw = {milliwatts:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, pm.MeasureError) as error:
        print(f"pump bench failed: {error}", file=sys.stderr)
        sys.exit(1)
