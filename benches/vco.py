"""Oscillator bench"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import spice  # noqa: E402
import vco_measure  # noqa: E402

BANDS = 32
WINDOW = (0.25, 0.75)
CENTRE_BAND = 16
CENTRE_POINTS = (0.375, 0.5, 0.625)
STEP = 7e-12
STOP = 8e-9
SETTLED = 4e-9
DIVIDE_RATIOS = (16, 31)
DIVIDE_SKIP = 2
DIVIDE_PERIODS = 4
CORE_TAIL = "@m.xvco.xcore.xmpt.msky130_fd_pr__pfet_01v8[id]"
TARGET = (2.34e9, 2.46e9)
KICK = 0.05
GAIN_TARGET = 2.446e9
GAIN_OFFSETS = (-0.25, 0.0, 0.25)
GAIN_FRACTIONS = (0.3, 0.4, 0.5, 0.6, 0.7)
GAIN_DELTA = 0.05
GAIN_STOP = 9e-9
GAIN_SETTLED = 4e-9
GAIN_RATIO = 24
KIT_LOAD = "sky130_fd_sc_hd__clkbuf_4"
COUNTER_BITS = 12
COUNTER_PRESET = 1024 - 8
REFERENCE_PERIOD = 10e-9
WINDOW_START = 6e-9
WINDOW_CYCLES = 3
PRESCALER_LOAD = "30f"
HOLD_CYCLES = 4
CLEAR_CYCLES = 2
LOGIC_DELAY = 0.3e-9
HOLD_READ = 5e-6
HOLD_CLOCK_CYCLES = 10
# The hold run's clock corners are breakpoints and the counter is idle for most of its 5 us, so 200 ps steps serve
HOLD_STEP = 200e-12

# Count from a clear as the band search drives it, at the top band's ps_out rate and at a low rate
SEARCH_CLEAR_CYCLES = 4
SEARCH_GAP_CYCLES = 1
SEARCH_WINDOW_CYCLES = 256
SEARCH_LOW_RATE = 100e6
CLOCK_EDGE = 60e-12
# A stage that toggles after a long rest fights its keeper for some hundreds of picoseconds. With 200 ps steps the
# earlier keeper counted 186 of 1722 at tt, and 1722 of 1722 with 50, 25 and 10 ps, so this run takes 25 ps
SEARCH_STEP = 25e-12

# Stress runs in the end bands, and band changes timed as the search times them
STRESS_BANDS = (0, 31)
STRESS_STOP = 16e-9
STRESS_CYCLES = 8
STRESS_BLOCKS = ("vco_core", "vco_bank", "vco_varactor")
BUFFER_BLOCK = "vco_buffer"
CHANGES = ((0, 16), (15, 16))
CHANGE_AT = 30e-9
SEARCH_WAIT = 6 * REFERENCE_PERIOD
SEARCH_WINDOW = 256 * REFERENCE_PERIOD
SIMULATED_WINDOW = 200e-9
FREQUENCY_TAIL = 100e-9
PRESCALER_RATIO = 4
PLATE_TOLERANCE = 0.01
BIT_EDGE = 100e-12

# Counter outputs, most significant first, with the inverter and wire that load each
COUNT_OUTPUTS = [f"count{bit}" for bit in reversed(range(COUNTER_BITS))]
COUNT_PROBES = " ".join(f"v({name})" for name in COUNT_OUTPUTS)
COUNTER_COLUMNS = ["ps_out", "window", *COUNT_OUTPUTS]
COUNT_LOADS = "\n".join(f"xin{bit} count{bit} 0 0 vb vb in{bit} sky130_fd_sc_hd__inv_1\nc_wire_count{bit} count{bit} 0 5f"
                        for bit in range(COUNTER_BITS))


def includes(env):
    return f""".include {env['header']}
.include {env['netlist']}
.include {spice.ROOT}/spice/coil.spice
.include {spice.ROOT}/spice/vco.spice"""


def bits(code):
    return [(code >> bit) & 1 for bit in range(4, -1, -1)]


def coil_deck(env):
    return f"""* coil quality factor
{includes(env)}
xcoil p n 0 coil
iplus 0 p dc 0 ac 0.5
iminus 0 n dc 0 ac -0.5
.ac lin 1 2.4g 2.4g
.control
run
let z = (v(p) - v(n)) / 0.5
let coil_r = real(z)
let coil_x = imag(z)
print coil_r coil_x
.endc
.end
"""


def oscillator_lines(env, vtune, code, loads="caps", start=None):
    """Oscillator with bench supplies, bias sink, loads and a small differential start about start.

    loads is "caps" for the next stages as capacitance, "divider" to leave ck_div for a divider below, or
    "loop" for the divider and the output buffer with its kit load, as in the loop deck.
    """
    levels = " ".join(f"bit{4 - index}={bit}" for index, bit in enumerate(bits(code)))
    sources = "\n".join(f"vb{bit} b{bit} 0 {{vdd*bit{bit}}}" for bit in range(4, -1, -1))
    return f"""{includes(env)}
.param {levels} fraction={vtune / env['vdd']:.6f}
vsupply vdd 0 {{vdd}}
ven en 0 {{vdd}}
vtune vtune 0 {{vdd*fraction}}
{sources}
ibias ib 0 20u
xvco vdd 0 vtune b4 b3 b2 b1 b0 ib en ck_div ck_out vco

{load_lines(env, loads)}

{kick(start)}

.options method=trap reltol=1e-4"""


def ratio_lines(ratio, vdd):
    """Ratio bits through kit buffers, as the modulator drives them."""
    return "\n".join(
        f"vr{4 - index} r{4 - index}_src 0 pwl(0 0 100p 0 150p {vdd * bit})\n"
        f"xr{4 - index} r{4 - index}_src 0 0 vb vb r{4 - index} sky130_fd_sc_hd__buf_2"
        for index, bit in enumerate(bits(ratio))
    )


def load_lines(env, loads):
    if loads == "caps":
        return "* next stages as capacitance\nc_load_div ck_div 0 25f\nc_load_out ck_out 0 15f"
    if loads == "divider":
        return "* divider connected below\nc_load_out ck_out 0 15f"
    if loads != "loop":
        raise ValueError(f"unknown load {loads}")
    return f"""* divider, detector flop and output buffer, as in the loop deck
.include {spice.ROOT}/spice/divider.spice
vbench vb 0 {{vdd}}
{ratio_lines(GAIN_RATIO, env['vdd'])}
xdivider vdd 0 ck_div r4 r3 r2 r1 r0 ps_out div_clk 0 divider
xpfd div_clk vb vb 0 0 vb vb up sky130_fd_sc_hd__dfrtp_1
xout vdd 0 ck_out clk_out out_buffer
xload clk_out 0 0 vb vb clk_load {KIT_LOAD}
c_load clk_out 0 100f"""


def kick(common):
    """Tank start 0.1 V apart about its own DC level, so oscillation builds in a few cycles.

    A start away from the DC level can throw the varactor model out of range on the first steps.
    """
    if common is None:
        return ""
    return f".ic v(xvco.tank_p)={common + KICK:.4f} v(xvco.tank_n)={common - KICK:.4f}"


def bias_deck(env):
    """Balanced operating point for the core's transconductance, then the supply current with en low."""
    return f"""* oscillator operating point
{oscillator_lines(env, 0.5 * env['vdd'], CENTRE_BAND)}
.control
op
let gm_n = @m.xvco.xcore.xmn1.msky130_fd_pr__nfet_01v8[gm]
let gm_p = @m.xvco.xcore.xmp1.msky130_fd_pr__pfet_01v8_lvt[gm]
let tank_dc = v(xvco.tank_p)
print gm_n gm_p tank_dc
alter ven = 0
op
let off_current = -i(vsupply)
print off_current
.endc
.end
"""


def band_points():
    # The tuning curve is monotonic, so the window's two ends bound each band.
    points = [(code, fraction) for code in range(BANDS) for fraction in WINDOW]
    points += [(CENTRE_BAND, fraction) for fraction in CENTRE_POINTS]
    return points


def band_run(code, fraction, stop, data_name, probes):
    """One transient of the control block at a band code and a share of the supply, with the tank and probes saved."""
    levels = "\n".join(f"alterparam bit{4 - index}={bit}" for index, bit in enumerate(bits(code)))
    return f"""{levels}
alterparam fraction={fraction}
reset
tran {STEP} {stop} 0 {STEP}
wrdata {data_name} v(xvco.tank_p) v(xvco.tank_n) {probes}
destroy all"""


def band_deck(env, common):
    """One session that steps the bits and vtune between transients, so the models load once.

    reset after alterparam makes the new values take effect and gives each transient a fresh operating point.
    """
    vdd = env["vdd"]
    body = "\n".join(band_run(code, fraction, STOP, trace_name(code, fraction), f"i(vsupply) {CORE_TAIL}")
                     for code, fraction in band_points())
    return f"""* oscillator bands
{oscillator_lines(env, 0.5 * vdd, 0, start=common)}
.control
save v(xvco.tank_p) v(xvco.tank_n) vsupply#branch {CORE_TAIL}
{body}
.endc
.end
"""


def trace_name(code, fraction):
    return f"band{code:02d}_{round(fraction * 1000):03d}.txt"


def measure_bands(workdir, vdd):
    """Frequency, swing and supply figures of every run."""
    results = {}
    for code, fraction in band_points():
        trace = spice.read_wrdata(workdir / trace_name(code, fraction), ("tank_p", "tank_n", "supply", "tail"))
        wave = trace["tank_p"] - trace["tank_n"]
        time = trace["time"]
        try:
            hertz = vco_measure.frequency(time, wave, SETTLED)
        except vco_measure.MeasureError as error:
            raise spice.SimulationError(f"band {code}, vtune {fraction:.3f} vdd: {error}") from None
        settled = time >= SETTLED
        results[code, fraction] = {
            "frequency": hertz,
            "swing": vco_measure.peak_swing(time, wave, SETTLED),
            "supply_mw": -1e3 * vdd * float(np.mean(trace["supply"][settled])),
            "core_mw": 1e3 * vdd * float(np.mean(np.abs(trace["tail"][settled]))),
        }
    return results


def gain_centres(vdd):
    """Offsets from mid-window, then the shares of the supply that the gain ratio spans, each voltage once."""
    centres = [0.5 * vdd + offset for offset in GAIN_OFFSETS]
    for fraction in GAIN_FRACTIONS:
        if all(abs(fraction * vdd - centre) > 1e-6 for centre in centres):
            centres.append(fraction * vdd)
    return centres


def gain_points(vdd):
    return [centre + side * GAIN_DELTA for centre in gain_centres(vdd) for side in (-1, 1)]


def gain_deck(env, code, common):
    """Loaded oscillator at both sides of each gain point, in one session."""
    vdd = env["vdd"]
    runs = []
    for index, vtune in enumerate(gain_points(vdd)):
        runs.append(f"""alterparam fraction={vtune / vdd:.6f}
reset
tran {STEP} {GAIN_STOP} 0 {STEP}
wrdata gain{index}.txt v(xvco.tank_p) v(xvco.tank_n)
destroy all""")
    body = "\n".join(runs)
    return f"""* loaded oscillator gain, band {code}
{oscillator_lines(env, 0.5 * vdd, code, loads="loop", start=common)}
.control
save v(xvco.tank_p) v(xvco.tank_n)
{body}
.endc
.end
"""


def loaded_gain(env, workdir, code, common):
    """Gain of the loaded oscillator at each offset from mid-window, from the points either side."""
    spice.run(gain_deck(env, code, common), workdir, "gain")
    points = gain_points(env["vdd"])
    frequencies = []
    for index, vtune in enumerate(points):
        trace = spice.read_wrdata(workdir / f"gain{index}.txt", ("tank_p", "tank_n"))
        try:
            frequencies.append(vco_measure.frequency(trace["time"], trace["tank_p"] - trace["tank_n"], GAIN_SETTLED))
        except vco_measure.MeasureError as error:
            raise spice.SimulationError(f"loaded band {code}, vtune {vtune:.3f} V: {error}") from None
    gains = {}
    for index, centre in enumerate(gain_centres(env["vdd"])):
        low, high = 2 * index, 2 * index + 1
        gains[round(centre, 6)] = vco_measure.slope(points[low], frequencies[low], points[high], frequencies[high])
    centre = 0.5 * (frequencies[2] + frequencies[3])
    return gains, centre


def counter_times():
    """Window edges, read instants and clear pulse, on the reference grid plus the logic's own delay."""
    window_stop = WINDOW_START + WINDOW_CYCLES * REFERENCE_PERIOD
    read = window_stop + HOLD_CYCLES * REFERENCE_PERIOD
    clear_stop = read + CLEAR_CYCLES * REFERENCE_PERIOD
    return {"window": (WINDOW_START + LOGIC_DELAY, window_stop + LOGIC_DELAY), "read": read,
            "clear": (read + LOGIC_DELAY, clear_stop + LOGIC_DELAY), "cleared": clear_stop + 2 * LOGIC_DELAY}


def logic_pulse(name, start, stop, vdd):
    """A logic output through a kit buffer, high from start to stop."""
    return (f"v{name} {name}_src 0 pwl(0 0 {start - 50e-12:.4e} 0 {start + 50e-12:.4e} {vdd} "
            f"{stop - 50e-12:.4e} {vdd} {stop + 50e-12:.4e} 0)\n"
            f"x{name} {name}_src 0 0 vb vb {name} sky130_fd_sc_hd__buf_2")


def preset_state(value, vdd):
    """Initial conditions that hold value in the counter with its window closed.

    Every stage holds its state on driven nodes at rest, so setting the outputs is enough.
    """
    return [f"v(count{bit})={vdd * ((value >> bit) & 1)}" for bit in range(COUNTER_BITS)]


def counter_deck(env, common):
    """Oscillator in its highest band clocking the prescaler and the frequency counter on ps_out.

    At ratio 24 the counters hold mc low, so the prescaler divides by 4. They and the retimer stand here as their
    load on ps_out, to keep the run short. The counter starts 8 below 1024, so every toggle stage changes and the
    carry into bit 10 sets its latch in a short window.
    """
    vdd = env["vdd"]
    times = counter_times()
    outputs = " ".join(COUNT_OUTPUTS)
    preset = " ".join(preset_state(COUNTER_PRESET, vdd))
    loads = COUNT_LOADS
    stop = times["cleared"] + 1e-9
    return f"""* frequency counter on the oscillator, prescaler dividing by 4
{oscillator_lines(env, 0.75 * vdd, 0, loads="divider", start=common)}
vbench vb 0 {{vdd}}

* window and clear through kit buffers
{logic_pulse("count_window", *times["window"], vdd)}
{logic_pulse("count_clear", *times["clear"], vdd)}

* prescaler with mc low, counters and retimer as their load on ps_out
vmc mc_drive 0 0
rmc mc_drive mc 1k
xprescaler vdd 0 ck_div mc ps_out prescaler
c_wire_ck ck_div 0 12f
c_wire_ps_out ps_out 0 15f
c_load_ps_out ps_out 0 {PRESCALER_LOAD}
xcounter vdd 0 ps_out count_window count_clear {outputs} freq_counter

* logic inputs on the count
{loads}
c_wire_count_window count_window 0 5f
c_wire_count_clear count_clear 0 5f

.ic {preset}
.control
save v(ps_out) v(count_window) {COUNT_PROBES}
tran {STEP} {stop:.4e} 0 {STEP}
wrdata counter.txt v(ps_out) v(count_window) {COUNT_PROBES}
.endc
.end
"""


def window_count(trace, vdd, reads, run):
    """Rising ps_out edges that found the window high, the counter's value at each read instant, and the least time
    between a window edge and a ps_out rising edge."""
    import count

    time = trace["time"]
    try:
        clock = count.edge_times(time, trace["ps_out"], 0.5 * vdd)
        window_rise = count.edge_times(time, trace["window"], 0.5 * vdd)
        window_fall = count.edge_times(time, trace["window"], 0.5 * vdd, rising=False)
    except count.CountError as error:
        raise spice.SimulationError(f"{run} run: {error}") from None
    if window_rise.size != 1 or window_fall.size != 1:
        raise spice.SimulationError(f"{run} run: {window_rise.size} window rises and {window_fall.size} falls, "
                                    "1 each expected")
    start, stop = float(window_rise[0]), float(window_fall[0])
    if not start < stop:
        raise spice.SimulationError(f"{run} run: the window falls before it rises")
    exact = vco_measure.edges_in_window(clock, start, stop)
    margin = min(float(np.min(np.abs(clock - start))), float(np.min(np.abs(clock - stop))))

    # Read the outputs at each instant
    values = []
    for instant in reads:
        if not time[0] <= instant <= time[-1]:
            raise spice.SimulationError(f"{run} run: read at {instant:.4e} s lies outside the run")
        levels = [float(np.interp(instant, time, trace[name])) for name in COUNT_OUTPUTS]
        values.append(vco_measure.counter_value(levels, vdd, COUNTER_BITS))
    return {"exact": exact, "values": values, "margin": margin,
            "frequency": (clock.size - 1) / (clock[-1] - clock[0])}


def since_preset(value):
    """Counts since COUNTER_PRESET, across the wrap."""
    return (value - COUNTER_PRESET) % 2 ** COUNTER_BITS


def counter_check(env, workdir, common):
    """Count of ps_out against the exact count in the same window, and bits left set by the clear."""
    vdd = env["vdd"]
    times = counter_times()
    spice.run(counter_deck(env, common), workdir, "counter")
    trace = spice.read_wrdata(workdir / "counter.txt", COUNTER_COLUMNS)
    result = window_count(trace, vdd, [times["read"], times["cleared"]], "counter")
    value, cleared = result["values"]
    return {"counted": since_preset(value), "exact": result["exact"], "margin": result["margin"],
            "clear_bits": bin(cleared).count("1"), "frequency": result["frequency"]}


def hold_times():
    """Window and clear as in the oscillator run, with a second read 5 us after the window closes."""
    times = counter_times()
    window_stop = WINDOW_START + WINDOW_CYCLES * REFERENCE_PERIOD
    late = window_stop + HOLD_READ
    clear_stop = late + CLEAR_CYCLES * REFERENCE_PERIOD
    return times | {"late": late, "clock_stop": window_stop + HOLD_CLOCK_CYCLES * REFERENCE_PERIOD,
                    "clear": (late + LOGIC_DELAY, clear_stop + LOGIC_DELAY), "cleared": clear_stop + 2 * LOGIC_DELAY}


def clock_start(period, instants, earliest, steps=100):
    """First rising edge at or after earliest that puts the given instants farthest from any rising edge."""
    if not period > 0 or not instants:
        raise ValueError("a positive period and at least one instant are needed")
    best, best_margin = earliest, -1.0
    for step in range(steps):
        start = earliest + period * step / steps
        phases = [(instant - start) % period for instant in instants]
        margin = min(min(phase, period - phase) for phase in phases)
        if margin > best_margin:
            best, best_margin = start, margin
    return best


def stopped_clock(frequency, stop, vdd):
    """ps_out through a kit clock buffer at the oscillator run's rate, left low from stop on.

    The phase puts both window edges between ps_out edges, because the sample decides some tens of picoseconds
    after a ps_out edge and an edge that close to the window is counted either way.
    """
    period = 1 / frequency
    times = hold_times()
    points = ["0 0"]
    start = clock_start(period, list(times["window"]), 1e-9)
    while start + period <= stop:
        points += [f"{start:.5e} 0", f"{start + CLOCK_EDGE:.5e} {vdd}", f"{start + period / 2:.5e} {vdd}",
                   f"{start + period / 2 + CLOCK_EDGE:.5e} 0"]
        start += period
    return (f"vclock clock_src 0 pwl({' '.join(points)})\n"
            "xclock clock_src 0 0 vb vb ps_out sky130_fd_sc_hd__clkbuf_4")


def running_clock(frequency, window, vdd):
    """ps_out through a kit clock buffer, running to the end of the run, with both window edges between its edges."""
    period = 1 / frequency
    start = clock_start(period, list(window), 1e-9)
    return (f"vclock clock_src 0 pulse(0 {vdd} {start:.5e} {CLOCK_EDGE:.4e} {CLOCK_EDGE:.4e} "
            f"{period / 2 - CLOCK_EDGE:.5e} {period:.5e})\n"
            "xclock clock_src 0 0 vb vb ps_out sky130_fd_sc_hd__clkbuf_4")


def counter_alone_deck(env, title, clock, times, stop, name, step=HOLD_STEP):
    """The counter alone on a buffered ps_out, with window and clear from kit buffers, started at COUNTER_PRESET."""
    vdd = env["vdd"]
    outputs = " ".join(COUNT_OUTPUTS)
    return f"""* {title}
.include {env['header']}
.include {env['netlist']}
vsupply vdd 0 {{vdd}}
vbench vb 0 {{vdd}}

* ps_out, window and clear through kit buffers
{clock}
c_wire_ps_out ps_out 0 15f
c_load_ps_out ps_out 0 {PRESCALER_LOAD}
{logic_pulse("count_window", *times["window"], vdd)}
{logic_pulse("count_clear", *times["clear"], vdd)}
c_wire_count_window count_window 0 5f
c_wire_count_clear count_clear 0 5f

xcounter vdd 0 ps_out count_window count_clear {outputs} freq_counter

* logic inputs on the count
{COUNT_LOADS}

.ic {" ".join(preset_state(COUNTER_PRESET, vdd))}
.control
save v(ps_out) v(count_window) {COUNT_PROBES}
tran 20p {stop:.4e} 0 {step}
wrdata {name}.txt v(ps_out) v(count_window) {COUNT_PROBES}
.endc
.end
"""


def hold_deck(env, frequency):
    """The counter alone on a buffered ps_out, read 5 us after the window with ps_out stopped low.

    A stopped ps_out leaves the window sample on its keeper, the stricter case for the gate. The stages rest alike
    whether ps_out runs or not.
    """
    times = hold_times()
    return counter_alone_deck(env, "frequency counter holding its count with ps_out stopped",
                              stopped_clock(frequency, times["clock_stop"], env["vdd"]), times,
                              times["cleared"] + 1e-9, "hold")


def hold_check(env, workdir, frequency):
    """Count of the buffered ps_out against the exact count, read at the logic's time and 5 us later."""
    times = hold_times()
    spice.run(hold_deck(env, frequency), workdir, "hold")
    trace = spice.read_wrdata(workdir / "hold.txt", COUNTER_COLUMNS)
    result = window_count(trace, env["vdd"], [times["read"], times["late"], times["cleared"]], "hold")
    value, late, cleared = result["values"]
    return {"counted": since_preset(value), "late": since_preset(late), "exact": result["exact"], "margin": result["margin"],
            "clear_bits": bin(cleared).count("1")}


def search_times():
    """Clear, gap and window of one search step on the reference grid plus the logic's own delay, and the read."""
    clear_start = WINDOW_START
    window_start = clear_start + (SEARCH_CLEAR_CYCLES + SEARCH_GAP_CYCLES) * REFERENCE_PERIOD
    window_stop = window_start + SEARCH_WINDOW_CYCLES * REFERENCE_PERIOD
    return {"clear": (clear_start + LOGIC_DELAY, clear_start + SEARCH_CLEAR_CYCLES * REFERENCE_PERIOD + LOGIC_DELAY),
            "window": (window_start + LOGIC_DELAY, window_stop + LOGIC_DELAY),
            "read": window_stop + HOLD_CYCLES * REFERENCE_PERIOD}


def search_check(env, workdir, frequency, name):
    """Count of a buffered ps_out from a clear over a search window against the exact count.

    The counter starts from COUNTER_PRESET, as a previous window may leave it, so the clear empties set bits.
    """
    times = search_times()
    stop = times["read"] + 1e-9
    deck = counter_alone_deck(env, f"frequency counter from a clear over a search window, {frequency / 1e6:.1f} MHz",
                              running_clock(frequency, times["window"], env["vdd"]), times, stop, name, SEARCH_STEP)
    spice.run(deck, workdir, name)
    trace = spice.read_wrdata(workdir / f"{name}.txt", COUNTER_COLUMNS)
    result = window_count(trace, env["vdd"], [times["read"]], name)
    return {"counted": result["values"][0], "exact": result["exact"], "margin": result["margin"],
            "frequency": result["frequency"]}


def divide_deck(env, ratio, data_file, common, frequency):
    """Oscillator in its highest band at the top of the window clocking the divider at a fixed ratio."""
    vdd = env["vdd"]
    stop = (DIVIDE_SKIP + DIVIDE_PERIODS + 2) * ratio / frequency + 2e-9
    return f"""* divider on the oscillator, ratio {ratio}
{oscillator_lines(env, 0.75 * vdd, 0, loads="divider", start=common)}
.include {spice.ROOT}/spice/divider.spice
vbench vb 0 {{vdd}}

* ratio bits through kit buffers
{ratio_lines(ratio, vdd)}

xdivider vdd 0 ck_div r4 r3 r2 r1 r0 ps_out div_clk 0 divider

* Load div_clk with the detector flop's clock pin as its capacitance. With the flop itself, whose latches sit
* behind clocks that rest near mid-rail in DC, the operating point was not found at ff_cold.
c_load_div_clk div_clk 0 2f
.control
save v(ck_div) v(div_clk)
tran {STEP} {stop:.4e} 0 {STEP}
wrdata {data_file} v(ck_div) v(div_clk)
.endc
.end
"""


def divide_errors(env, workdir, common, frequency):
    """Wrong divider periods at each fixed ratio, counted in oscillator cycles."""
    import count

    total = 0
    for ratio in DIVIDE_RATIOS:
        name = f"divide{ratio}"
        spice.run(divide_deck(env, ratio, f"{name}.txt", common, frequency), workdir, name)
        trace = spice.read_wrdata(workdir / f"{name}.txt", ("ck_div", "div_clk"))
        threshold = 0.5 * env["vdd"]
        try:
            clock = count.edge_times(trace["time"], trace["ck_div"], threshold)
            divider = count.edge_times(trace["time"], trace["div_clk"], threshold)
            if divider.size < DIVIDE_SKIP + DIVIDE_PERIODS + 1:
                raise count.CountError(f"{divider.size} divider edges, {DIVIDE_SKIP + DIVIDE_PERIODS + 1} needed")
            divider = divider[DIVIDE_SKIP:DIVIDE_SKIP + DIVIDE_PERIODS + 1]
            result = count.count_cycles(clock, divider, [ratio] * DIVIDE_PERIODS)
        except count.CountError as error:
            raise spice.SimulationError(f"ratio {ratio}: {error}") from None
        print(f"  ratio {ratio}: counts {' '.join(str(value) for value in result.counts)}", flush=True)
        total += result.errors
    return total


def oscillator_devices(env, deck):
    """MOS devices and varactors of the oscillator instance in deck, read from the netlists that it includes.

    Every cell but the buffer goes into the first two lists, so a cell added to the oscillator is checked too. The
    buffer's MOS devices come apart.
    """
    text = "\n".join(Path(path).read_text() for path in (env["netlist"], spice.ROOT / "spice" / "vco.spice",
                                                          spice.ROOT / "spice" / "coil.spice"))
    try:
        cells = vco_measure.subcircuits(text)
        line = next((line.split() for line in deck.lower().splitlines() if line.startswith("xvco ")), None)
        if line is None or "vco" not in cells:
            raise vco_measure.MeasureError("no xvco instance or no vco subcircuit")
        ports = cells["vco"][0]
        if len(line) != len(ports) + 2:
            raise vco_measure.MeasureError(f"xvco connects {len(line) - 2} nodes to the {len(ports)} ports of vco")
        devices = vco_measure.kit_devices(cells, "vco", dict(zip(ports, line[1:-1])), "xvco")
        missing = {*STRESS_BLOCKS, BUFFER_BLOCK} - {device.block for device in devices}
        if missing:
            raise vco_measure.MeasureError("no devices in " + ", ".join(sorted(missing)))
        mos, varactors = vco_measure.stressed_devices([device for device in devices if device.block != BUFFER_BLOCK])
        buffer_mos, _ = vco_measure.stressed_devices([device for device in devices if device.block == BUFFER_BLOCK],
                                                     varactors_needed=False)
    except vco_measure.MeasureError as error:
        raise spice.SimulationError(f"oscillator devices: {error}") from None
    return mos, varactors, buffer_mos


def stress_nodes(mos, varactors):
    nodes = {node for device in mos for node in device[2:]} | {node for device in varactors for node in device[1:]}
    return sorted(nodes - {"0"})


def stress_runs():
    return [(code, fraction) for code in STRESS_BANDS for fraction in WINDOW]


def stress_deck(env, common, nodes):
    """The end bands at both ends of the window, every device node saved."""
    probes = " ".join(f"v({node})" for node in nodes)
    body = "\n".join(band_run(code, fraction, STRESS_STOP, f"stress{code:02d}_{round(fraction * 1000):03d}.txt", probes)
                     for code, fraction in stress_runs())
    return f"""* oscillator device voltages in the end bands
{oscillator_lines(env, 0.5 * env['vdd'], 0, start=common)}
.control
save v(xvco.tank_p) v(xvco.tank_n) {probes}
{body}
.endc
.end
"""


def device_stress(env, workdir, common):
    """Worst terminal voltages over the last whole cycles of each end-band run, with the run that gave each.

    Returns the worst of every cell but the buffer, and the worst of the buffer's MOS devices apart.
    """
    mos, varactors, buffer_mos = oscillator_devices(env, stress_deck(env, common, []))
    nodes = stress_nodes(mos + buffer_mos, varactors)
    blocks = sorted({name.split(".")[1] for name, *_ in mos} | {name.split(".")[1] for name, *_ in varactors})
    print(f"  {len(mos)} MOS devices and {len(varactors)} varactors in instances {', '.join(blocks)}, "
          f"{len(buffer_mos)} MOS devices in {BUFFER_BLOCK}, {len(nodes)} nodes", flush=True)
    spice.run(stress_deck(env, common, nodes), workdir, "stress")
    worst, buffer_worst = {}, {}
    for code, fraction in stress_runs():
        trace = spice.read_wrdata(workdir / f"stress{code:02d}_{round(fraction * 1000):03d}.txt",
                                  ("tank_p", "tank_n", *nodes))
        start, stop = vco_measure.last_cycles(trace["time"], trace["tank_p"] - trace["tank_n"], STRESS_CYCLES)
        run = f"band {code} at {fraction:.2f} vdd"
        try:
            found = vco_measure.terminal_stress(trace, mos, varactors, start, stop)
            found_buffer = vco_measure.terminal_stress(trace, buffer_mos, [], start, stop)
        except vco_measure.MeasureError as error:
            raise spice.SimulationError(f"stress run {run}: {error}") from None
        for table, figures in ((worst, found), (buffer_worst, found_buffer)):
            for figure, (value, device) in figures.items():
                lowest = figure == "junction_reverse"
                if figure not in table or (value < table[figure][0] if lowest else value > table[figure][0]):
                    table[figure] = (value, device, run)
    return worst, buffer_worst


def bit_sources(start_code, end_code, vdd):
    """Band bits through kit buffers, switching from start_code to end_code at CHANGE_AT."""
    lines = []
    for index, (before, after) in enumerate(zip(bits(start_code), bits(end_code))):
        bit = 4 - index
        lines.append(f"vb{bit} b{bit}_src 0 pwl(0 {vdd * before} {CHANGE_AT:.4e} {vdd * before} "
                     f"{CHANGE_AT + BIT_EDGE:.4e} {vdd * after})\n"
                     f"xb{bit} b{bit}_src 0 0 vb vb b{bit} sky130_fd_sc_hd__buf_2\n"
                     f"c_wire_b{bit} b{bit} 0 5f")
    return "\n".join(lines)


def change_deck(env, common, start_code, end_code, data_file):
    """Oscillator at mid-window whose band changes at CHANGE_AT, run into the search's count window."""
    vdd = env["vdd"]
    stop = CHANGE_AT + SEARCH_WAIT + SIMULATED_WINDOW + 2e-9
    plates = " ".join(f"v(xvco.xbank.bot_{side}{bit})" for bit in range(5) for side in "pn")
    return f"""* band change from {start_code} to {end_code}
{includes(env)}
vsupply vdd 0 {{vdd}}
vbench vb 0 {{vdd}}
ven en 0 {{vdd}}
vtune vtune 0 {{0.5*vdd}}
ibias ib 0 20u
{bit_sources(start_code, end_code, vdd)}
xvco vdd 0 vtune b4 b3 b2 b1 b0 ib en ck_div ck_out vco

{load_lines(env, "caps")}

{kick(common)}

.options method=trap reltol=1e-4
.control
save v(xvco.tank_p) v(xvco.tank_n) {plates}
tran {STEP} {stop:.4e} 0 {STEP}
wrdata {data_file} v(xvco.tank_p) v(xvco.tank_n) {plates}
.endc
.end
"""


def change_trace(env, workdir, start_code, end_code, common):
    name = f"change{start_code:02d}_{end_code:02d}"
    spice.run(change_deck(env, common, start_code, end_code, f"{name}.txt"), workdir, name)
    columns = ["tank_p", "tank_n"] + [f"{side}{bit}" for bit in range(5) for side in "pn"]
    trace = spice.read_wrdata(workdir / f"{name}.txt", columns)
    try:
        trace["crossings"] = vco_measure.rising_crossings(trace["time"], trace["tank_p"] - trace["tank_n"])
    except vco_measure.MeasureError as error:
        raise spice.SimulationError(f"band change {start_code} to {end_code}: {error}") from None
    return trace


def plate_settling(trace, end_code):
    """Worst settling time of the plates after the band bits change at CHANGE_AT, as (seconds, plate).

    An off plate is measured against its own tank node and an on plate against ground.
    """
    results = []
    for bit in range(5):
        on = end_code >> bit & 1
        for side in "pn":
            wave = trace[f"{side}{bit}"] - (0 if on else trace[f"tank_{side}"])
            seconds = vco_measure.settle_time(trace["time"], wave, trace["crossings"], CHANGE_AT, PLATE_TOLERANCE,
                                              FREQUENCY_TAIL)
            results.append((seconds, f"bot_{side}{bit}"))
    return vco_measure.worst(results)


def band_changes(env, workdir, common):
    """Count of each band change less the settled band's count over the same window, and plate settling."""
    target = CHANGES[0][1]
    settled = change_trace(env, workdir, target, target, common)
    start = CHANGE_AT + SEARCH_WAIT
    results = []
    for start_code, end_code in CHANGES:
        if end_code != target:
            raise ValueError("every change must end in the band of the settled run")
        trace = change_trace(env, workdir, start_code, end_code, common)
        try:
            simulated, computed = vco_measure.count_difference(
                trace["crossings"], settled["crossings"], start, start + SIMULATED_WINDOW, start + SEARCH_WINDOW,
                FREQUENCY_TAIL, PRESCALER_RATIO)
            settle, plate = plate_settling(trace, end_code)
        except vco_measure.MeasureError as error:
            raise spice.SimulationError(f"band change {start_code} to {end_code}: {error}") from None
        results.append({"from": start_code, "to": end_code, "simulated": simulated, "computed": computed,
                        "settle": settle, "plate": plate})
    stop = start + SIMULATED_WINDOW
    hertz = vco_measure.cycles_between(settled["crossings"], stop - FREQUENCY_TAIL, stop) / FREQUENCY_TAIL
    return results, hertz


def main():
    env = spice.environment()
    workdir = env["dir"] / "vco"
    vdd = env["vdd"]
    print(f"vco bench at {env['corner']}, {vdd} V, {env['temp']} C", flush=True)

    # Measure the coil
    log = spice.run(coil_deck(env), workdir, "coil")
    values = spice.figures(log)
    if "coil_r" not in values or "coil_x" not in values:
        raise spice.SimulationError("coil impedance missing from the log")
    coil_z = complex(values["coil_r"], values["coil_x"])
    coil_q = vco_measure.quality_factor(coil_z)

    # Compare the core's gain with the coil's parallel loss
    log = spice.run(bias_deck(env), workdir, "bias")
    values = spice.figures(log)
    missing = [name for name in ("gm_n", "gm_p", "tank_dc", "off_current") if name not in values]
    if missing:
        raise spice.SimulationError("operating point missing " + ", ".join(missing))
    coil_rp = abs(coil_z) ** 2 / coil_z.real
    gm_rp = 0.5 * (values["gm_n"] + values["gm_p"]) * coil_rp

    # Run every band across the window
    print(f"  {len(band_points())} transients", flush=True)
    spice.run(band_deck(env, values["tank_dc"]), workdir, "bands")
    results = measure_bands(workdir, vdd)
    table = np.array([[results[code, fraction]["frequency"] for fraction in WINDOW] for code in range(BANDS)])
    low, high = vco_measure.coverage(table)
    overlap = vco_measure.overlaps(table)
    for code in range(BANDS):
        row = " ".join(f"{value / 1e9:.4f}" for value in table[code])
        print(f"  band {code:2d}: {row} GHz", flush=True)

    # Derive the centre band's gain and the supply figures
    centre_low = results[CENTRE_BAND, CENTRE_POINTS[0]]["frequency"]
    centre_high = results[CENTRE_BAND, CENTRE_POINTS[-1]]["frequency"]
    kvco = (centre_high - centre_low) / ((CENTRE_POINTS[-1] - CENTRE_POINTS[0]) * vdd)
    window_kvco = (table[CENTRE_BAND, -1] - table[CENTRE_BAND, 0]) / ((WINDOW[-1] - WINDOW[0]) * vdd)
    centre = results[CENTRE_BAND, 0.5]
    swing_min = min(result["swing"] for result in results.values())
    in_target = [result["swing"] for result in results.values() if TARGET[0] <= result["frequency"] <= TARGET[1]]
    if not in_target:
        raise spice.SimulationError("no run falls between 2.34 and 2.46 GHz")
    middles = table.mean(axis=1)
    steps = np.abs(np.diff(middles))

    print(f"overlap_min_pct = {overlap.min():.2f}")
    print(f"overlap_min_pair = {int(np.argmin(overlap))}")
    print(f"f_low_ghz = {low / 1e9:.4f}")
    print(f"f_high_ghz = {high / 1e9:.4f}")
    print(f"coil_q = {coil_q:.3f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.2f}")
    print(f"kvco_window_mhz_per_v = {window_kvco / 1e6:.2f}")
    print(f"band_step_max_mhz = {steps.max() / 1e6:.2f}")
    print(f"band_step_min_mhz = {steps.min() / 1e6:.2f}")
    print(f"swing_centre_v = {centre['swing']:.3f}")
    print(f"swing_min_v = {swing_min:.3f}")
    print(f"swing_target_min_v = {min(in_target):.3f}")
    print(f"coil_rp_ohm = {coil_rp:.1f}")
    print(f"gm_rp = {gm_rp:.2f}")
    print(f"tank_dc_v = {values['tank_dc']:.3f}")
    print(f"off_current_ua = {1e6 * values['off_current']:.3f}")
    print(f"core_power_mw = {centre['core_mw']:.3f}")
    print(f"vco_power_mw = {centre['supply_mw']:.3f}", flush=True)

    # Measure the loaded gain in the band nearest the lock point
    code = vco_measure.nearest_band(middles, GAIN_TARGET)
    print(f"  loaded gain in band {code}", flush=True)
    gains, centre_frequency = loaded_gain(env, workdir, code, values["tank_dc"])
    print(f"kvco_loaded_band = {code}")
    print(f"f_loaded_centre_ghz = {centre_frequency / 1e9:.4f}")
    for name, offset in zip(("low", "centre", "high"), GAIN_OFFSETS):
        print(f"kvco_loaded_{name}_mhz_per_v = {gains[round(0.5 * vdd + offset, 6)] / 1e6:.2f}")

    # Compare the loaded gain across the window
    spread = [gains[round(fraction * vdd, 6)] for fraction in GAIN_FRACTIONS]
    for fraction, gain in zip(GAIN_FRACTIONS, spread):
        print(f"kvco_loaded_{round(100 * fraction):03d}_mhz_per_v = {gain / 1e6:.2f}")
    ratio, largest, least = vco_measure.gain_ratio(spread)
    print(f"  largest gain at {GAIN_FRACTIONS[largest]:.2f} of the supply, least at {GAIN_FRACTIONS[least]:.2f}")
    print(f"kvco_loaded_ratio = {ratio:.3f}", flush=True)

    # Count the prescaler output in the top band
    window_ns = WINDOW_CYCLES * REFERENCE_PERIOD * 1e9
    print(f"  counter window {WINDOW_CYCLES} reference cycles ({window_ns:.0f} ns) from preset {COUNTER_PRESET}", flush=True)
    counter = counter_check(env, workdir, values["tank_dc"])
    print(f"counter_window_ns = {window_ns:.1f}")
    print(f"counter_count = {counter['counted']}")
    print(f"counter_exact = {counter['exact']}")
    print(f"counter_edge_margin_ps = {counter['margin'] * 1e12:.1f}")
    print(f"counter_clock_mhz = {counter['frequency'] / 1e6:.2f}", flush=True)

    # Hold the count for 5 us on a buffered ps_out at the same rate
    print(f"  counter hold, read {HOLD_READ * 1e6:.0f} us after the window", flush=True)
    hold = hold_check(env, workdir, counter["frequency"])
    print(f"counter_hold_count = {hold['counted']}")
    print(f"counter_hold_late_count = {hold['late']}")
    print(f"counter_hold_exact = {hold['exact']}")
    errors = [abs(counter["counted"] - counter["exact"]), abs(hold["counted"] - hold["exact"]),
              abs(hold["late"] - hold["exact"])]
    print(f"counter_hold_errors = {errors[2]}")
    print(f"counter_hold_edge_margin_ps = {hold['margin'] * 1e12:.1f}")
    print(f"counter_errors = {max(errors)}")
    print(f"counter_clear_bits = {max(counter['clear_bits'], hold['clear_bits'])}", flush=True)

    # Count from a clear over a search window, at the top band's rate and at a low rate
    search_errors, search_margins = [], []
    for label, frequency in (("top", counter["frequency"]), ("low", SEARCH_LOW_RATE)):
        print(f"  counter from a clear, {SEARCH_WINDOW_CYCLES} reference cycles at {frequency / 1e6:.1f} MHz", flush=True)
        search = search_check(env, workdir, frequency, f"search_{label}")
        print(f"counter_search_{label}_mhz = {search['frequency'] / 1e6:.2f}")
        print(f"counter_search_{label}_count = {search['counted']}")
        print(f"counter_search_{label}_exact = {search['exact']}")
        print(f"counter_search_{label}_edge_margin_ps = {search['margin'] * 1e12:.1f}", flush=True)
        search_errors.append(abs(search["counted"] - search["exact"]))
        search_margins.append(search["margin"])
    print(f"counter_search_errors = {max(search_errors)}")
    print(f"counter_search_edge_margin_ps = {min(search_margins) * 1e12:.1f}", flush=True)

    # Clock the divider from the top band
    if (spice.ROOT / "spice" / "divider.spice").is_file() and (spice.ROOT / "benches" / "count.py").is_file():
        errors = divide_errors(env, workdir, values["tank_dc"], results[0, WINDOW[-1]]["frequency"])
        print(f"divide_errors = {errors}")
    else:
        print("  divider not in the tree, divide_errors not measured", flush=True)

    # Check device voltages in the end bands
    print(f"  device voltages in bands {' and '.join(str(code) for code in STRESS_BANDS)}, last {STRESS_CYCLES} cycles",
          flush=True)
    stress, buffer_stress = device_stress(env, workdir, values["tank_dc"])
    for figure in ("vgs", "vgd", "vds", "junction_forward", "junction_reverse", "varactor"):
        value, device, run = stress[figure]
        print(f"  {figure}: {value:.3f} V on {device}, {run}")
        print(f"stress_{figure}_v = {value:.3f}", flush=True)
    for figure in ("vgs", "vgd", "vds", "junction_forward", "junction_reverse"):
        value, device, run = buffer_stress[figure]
        print(f"  buffer {figure}: {value:.3f} V on {device}, {run}")
        print(f"stress_buffer_{figure}_v = {value:.3f}", flush=True)

    # Switch bands with the search's timing
    window_us = SEARCH_WINDOW * 1e6
    print(f"  band changes {', '.join(f'{a} to {b}' for a, b in CHANGES)}, window {SEARCH_WAIT * 1e9:.0f} ns after, "
          f"{SIMULATED_WINDOW * 1e9:.0f} ns of its {window_us:.2f} us simulated", flush=True)
    changes, settled_hertz = band_changes(env, workdir, values["tank_dc"])
    print(f"band_settled_mhz = {settled_hertz / 1e6:.3f}")
    print(f"band_settled_count = {settled_hertz * SEARCH_WINDOW / PRESCALER_RATIO:.2f}")
    for result in changes:
        label = f"band_change_{result['from']}_{result['to']}"
        print(f"  {result['from']} to {result['to']}: {result['simulated']:+.3f} counts simulated, "
              f"{result['computed']:+.3f} computed, plates settled {result['settle'] * 1e9:.2f} ns after the change "
              f"(slowest {result['plate']})")
        print(f"{label}_counts = {result['simulated'] + result['computed']:.3f}")
        print(f"{label}_computed_counts = {result['computed']:.3f}")
        print(f"{label}_settle_ns = {result['settle'] * 1e9:.2f}")
    print(f"band_change_counts = {max(abs(r['simulated'] + r['computed']) for r in changes):.3f}")
    print(f"bank_settle_ns = {max(r['settle'] for r in changes) * 1e9:.2f}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, vco_measure.MeasureError) as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
