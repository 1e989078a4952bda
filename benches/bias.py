"""Bias start-up bench"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import bias_measure
import spice

OUTPUTS = ("ib_vco", "ib_cp", "ib_amp", "ib_win")
SOURCES = ("ib_win",)
RAMP_US = 1.0
ENABLE_AT_US = 2.0
WINDOW_US = 8.0
TAIL_US = 1.0
STARTED_UA = 10.0
PUMP_SWAP_US = 3.0
PUMP_STOP_US = 6.0
PUMP_AVERAGE_US = 0.5
STANDARD_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

BENCH = """\
* Each sink draws from a PMOS diode and the source feeds an NMOS diode, as their consumers do
xbias vdd 0 en ib_vco ib_cp ib_amp ib_win bias
{loads}

* Wire estimates, about 300 um of route to each consumer
{wires}
"""

LOAD = """xload_{name} diode_{name} diode_{name} vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
vsense_{name} diode_{name} {name} 0"""

SOURCE_LOAD = """xload_{name} diode_{name} diode_{name} 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
vsense_{name} {name} diode_{name} 0"""

RAMP = """\
vsupply vdd 0 pwl(0 0 {ramp}u {{vdd}})
ren vdd en 1k
"""

ENABLE = """\
vsupply vdd 0 {{vdd}}
venable enable_source 0 pwl(0 0 {at}u 0 {rise}u {{vdd}})
ren enable_source en 1k
"""

PUMP = """pump current from the bias cell
.include {header}
.include {netlist}

* Gear for the same reason as the start-up runs
.options method=gear

vsupply vdd 0 {vdd}
venable enable_source 0 pwl(0 0 0.1u 0 0.1001u {vdd})
ren enable_source en 1k

* Bias cell as wired in pll, ib_cp into the pump's reference diode
xbias vdd 0 en ib_vco ib_cp ib_amp ib_win bias
{loads}
vsense_ib_cp ib_cp ib_pump 0
c_wire_ib_pump ib_pump 0 60f

* Pump at code 3'b100, UP on until the swap and DN on after it
vcode2 code2 0 {vdd}
vcode1 code1 0 0
vcode0 code0 0 0
vpump_enable pump_enable 0 {vdd}
voffset offset_en 0 0
vup up_source 0 pwl(0 {vdd} {swap}u {vdd} {swap_end}u 0)
vupb upb_source 0 pwl(0 0 {swap}u 0 {swap_end}u {vdd})
vdn dn_source 0 pwl(0 0 {swap}u 0 {swap_end}u {vdd})
vdnb dnb_source 0 pwl(0 {vdd} {swap}u {vdd} {swap_end}u 0)
rup up_source up 1k
rupb upb_source upb 1k
rdn dn_source dn 1k
rdnb dnb_source dnb 1k
xpump vdd 0 up upb dn dnb cp dummy ib_pump code2 code1 code0 offset_en pump_enable charge_pump

* Output and dummy node held at the window centre, as the pump bench holds them
vcp cp 0 {centre}
vdummy dummy 0 {centre}

* R1's twin, for the product with the pump current
xr1 r1_top r1_bottom 0 sky130_fd_pr__res_high_po_0p69 l=5.8 mult=1 m=1
vr1 r1_top 0 0.1
vr1_return r1_bottom 0 0

.control
tran 5n {stop}u 0 10n
wrdata pump.txt i(vcp) i(vsense_ib_cp) i(vr1)
.endc
.end
"""

BUFFER_GHZ = 2.46
BUFFER = """output buffer at {ghz} GHz
.include {header}
.include {netlist}
{cells}
.options method=trap

* Own supply for the buffer, so its power is measured alone
vsupply vdd 0 {{vdd}}
vbuffer vdd_buffer 0 {{vdd}}

* Clock from the oscillator buffer, 30 ps edges through its output resistance
vclock clock_source 0 pulse(0 {{vdd}} 0 30p 30p {high}p {period}p)
rclock clock_source in 100
c_wire_in in 0 10f

* Specified load, with a clkbuf_4 input after it
xbuffer vdd_buffer 0 in clk_out out_buffer
cload clk_out 0 100f
xclkbuf clk_out 0 0 vdd vdd clkbuf_out sky130_fd_sc_hd__clkbuf_4
cclkbuf clkbuf_out 0 10f

.control
tran 1p {stop}p 0 2p
meas tran rise_at when v(clk_out)={half} rise=10
meas tran fall_at when v(clk_out)={half} fall=10
meas tran next_rise_at when v(clk_out)={half} rise=11
meas tran input_at when v(in)={half} rise=10
meas tran rise_time trig v(clk_out) val={low} rise=10 targ v(clk_out) val={high_level} rise=10
meas tran fall_time trig v(clk_out) val={high_level} fall=10 targ v(clk_out) val={low} fall=10
meas tran buffer_current avg i(vbuffer) from={settled}p to={stop}p
let buffer_duty_pct = 100 * (fall_at - rise_at) / (next_rise_at - rise_at)
let buffer_delay_ps = 1e12 * (rise_at - input_at)
let buffer_rise_ps = 1e12 * rise_time
let buffer_fall_ps = 1e12 * fall_time
let buffer_power_mw = -1e3 * {vdd_value} * buffer_current
print buffer_duty_pct buffer_delay_ps buffer_rise_ps buffer_fall_ps buffer_power_mw
.endc
.end
"""


def deck(env, name, stimulus, stop_us):
    loads = "\n".join((SOURCE_LOAD if output in SOURCES else LOAD).format(name=output) for output in OUTPUTS)
    wires = "\n".join(f"c_wire_{output} {output} 0 60f" for output in OUTPUTS)
    vectors = " ".join(f"i(vsense_{output})" for output in OUTPUTS)
    return f"""bias start-up, {name}
.include {env['header']}
.include {env['netlist']}

* Gear here, because trap rings step to step on the sensed currents once the steps grow long
.options method=gear

{BENCH.format(loads=loads, wires=wires)}
{stimulus}
.control
tran 2n {stop_us}u 0 5n
wrdata {name}.txt {vectors} i(vsupply)
.endc
.end
"""


def measure(env, name, stimulus, start_us):
    stop_us = start_us + WINDOW_US
    spice.run(deck(env, name, stimulus, stop_us), env["dir"], name)
    data = spice.read_wrdata(env["dir"] / f"{name}.txt", OUTPUTS + ("supply",))
    currents = {output: data[output] for output in OUTPUTS}
    slowest, seconds, _, finals = bias_measure.start_time(
        data["time"], currents, start_us * 1e-6, TAIL_US * 1e-6, STARTED_UA * 1e-6)
    if seconds is None:
        print(f"  {name}: {slowest} not settled {WINDOW_US} us after the event, "
              f"so its start is printed as {WINDOW_US} us, a lower bound", file=sys.stderr)
        seconds = WINDOW_US * 1e-6
    return seconds * 1e6, finals, data


def pump_current(env):
    """Pump currents at code 3'b100 from the bias cell, its reference current, and R1 at the corner."""
    loads = "\n".join((SOURCE_LOAD if output in SOURCES else LOAD).format(name=output)
                      for output in OUTPUTS if output != "ib_cp")
    deck = PUMP.format(header=env["header"], netlist=env["netlist"], vdd=env["vdd"], loads=loads,
                       swap=PUMP_SWAP_US, swap_end=PUMP_SWAP_US + 1e-4, stop=PUMP_STOP_US, centre=env["vdd"] / 2)
    spice.run(deck, env["dir"], "pump")
    data = spice.read_wrdata(env["dir"] / "pump.txt", ("output", "reference", "r1"))
    time = data["time"]
    up_window = ((PUMP_SWAP_US - PUMP_AVERAGE_US) * 1e-6, PUMP_SWAP_US * 1e-6)
    down_window = ((PUMP_STOP_US - PUMP_AVERAGE_US) * 1e-6, PUMP_STOP_US * 1e-6)

    # UP sources into cp, so the held output's source sinks it
    up = bias_measure.mean_between(time, data["output"], *up_window)
    down = -bias_measure.mean_between(time, data["output"], *down_window)
    reference = -bias_measure.mean_between(time, data["reference"], *up_window)
    r1 = 0.1 / -bias_measure.mean_between(time, data["r1"], *up_window)
    return up, down, reference, r1


def main():
    env = spice.environment()
    vdd = env["vdd"]
    print(f"bias bench at {env['corner']}, {vdd} V, {env['temp']} C", flush=True)

    # Supply ramp with en tied high
    print("run ramp: supply ramp with en tied high", flush=True)
    ramp_us, ramp_finals, _ = measure(env, "ramp", RAMP.format(ramp=RAMP_US), 0.0)

    # Enable edge on a steady supply
    print("run enable: en rises on a steady supply", flush=True)
    stimulus = ENABLE.format(at=ENABLE_AT_US, rise=ENABLE_AT_US + 1e-4)
    enable_us, finals, data = measure(env, "enable", stimulus, ENABLE_AT_US + 5e-5)

    # Power on and off
    time = data["time"]
    supply = -data["supply"]
    on = time >= time[-1] - TAIL_US * 1e-6
    off = (time > 0.5e-6) & (time < ENABLE_AT_US * 1e-6)
    power_mw = vdd * supply[on].mean() * 1e3
    power_off_nw = vdd * supply[off].mean() * 1e9
    leakage_na = max(abs(data[output][off]).max() for output in OUTPUTS) * 1e9

    print(f"start_ramp_us = {ramp_us:.4f}")
    print(f"start_enable_us = {enable_us:.4f}")
    print(f"start_us = {max(ramp_us, enable_us):.4f}")
    for output in OUTPUTS:
        print(f"{output}_ua = {finals[output] * 1e6:.3f}")
    for output in OUTPUTS:
        print(f"{output}_ramp_ua = {ramp_finals[output] * 1e6:.3f}")
    print(f"power_mw = {power_mw:.4f}")
    print(f"power_off_nw = {power_off_nw:.3f}")
    print(f"output_off_na = {leakage_na:.3f}")

    # Pump current from the bias cell
    print("run pump: bias cell into the pump at code 3'b100", flush=True)
    up, down, reference, r1 = pump_current(env)
    print(f"pump_up_ua = {up * 1e6:.2f}")
    print(f"pump_down_ua = {down * 1e6:.2f}")
    print(f"pump_reference_ua = {reference * 1e6:.3f}")
    print(f"r1_kohm = {r1 * 1e-3:.4f}")
    print(f"icp_r1_v = {(up + down) / 2 * r1:.4f}")

    # Output buffer at the top of the band
    print(f"run buffer: out_buffer at {BUFFER_GHZ} GHz", flush=True)
    period = 1e3 / BUFFER_GHZ
    # Include the kit cells unless the header already does
    cells = "" if STANDARD_CELLS.name in env["header"].read_text() else f".include {STANDARD_CELLS}"
    buffer = BUFFER.format(
        ghz=BUFFER_GHZ, header=env["header"], netlist=env["netlist"], cells=cells,
        high=f"{period / 2 - 30:.2f}", period=f"{period:.2f}", stop=f"{20 * period:.0f}",
        settled=f"{8 * period:.0f}", half=vdd / 2, low=0.2 * vdd, high_level=0.8 * vdd, vdd_value=vdd)
    results = spice.figures(spice.run(buffer, env["dir"], "buffer"))

    # Refuse the figures if any crossing was missed, since ngspice keeps a failed measure's old value
    crossings = ("rise_at", "fall_at", "next_rise_at", "input_at")
    reported = ("buffer_duty_pct", "buffer_delay_ps", "buffer_rise_ps", "buffer_fall_ps", "buffer_power_mw")
    needed = crossings + reported
    missing = [name for name in needed if name not in results]
    if missing or "failed" in (env["dir"] / "buffer.log").read_text():
        raise spice.SimulationError(f"buffer run: measure failed or missing ({', '.join(missing) or 'see buffer.log'})")
    for name in reported:
        print(f"{name} = {results[name]:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, bias_measure.MeasureError) as error:
        print(f"bias bench failed: {error}", file=sys.stderr)
        sys.exit(1)
