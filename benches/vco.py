"""Oscillator bench"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import spice  # noqa: E402
import vco_measure  # noqa: E402

BANDS = 32
WINDOW = (0.25, 0.5, 0.75)
CENTRE_BAND = 16
CENTRE_POINTS = (0.375, 0.625)
STEP = 7e-12
STOP = 8e-9
SETTLED = 4e-9
DIVIDE_RATIOS = (16, 31)
DIVIDE_SKIP = 3
DIVIDE_PERIODS = 8
CORE_TAIL = "@m.xvco.xcore.xmpt.msky130_fd_pr__pfet_01v8[id]"
TARGET = (2.34e9, 2.46e9)
BANK_PLATES = " ".join(f"v(xvco.xbank.bot_{side}{bit})=0" for bit in range(5) for side in "pn")
KICK = 0.05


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


def oscillator_lines(env, vtune, code, divider_load=True, start=None):
    """Oscillator with bench supplies, bias sink, loads and a small differential start about start."""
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

* next stages as capacitance
{"c_load_div ck_div 0 25f" if divider_load else "* divider connected below"}
c_load_out ck_out 0 15f

{kick(start)}

* Start the bank's plates at ground, since they have no DC path. Tighten reltol, because at the default
* the solver can step the varactor model out of range (band 7 at ff_cold stops on a tiny time step).
.nodeset {BANK_PLATES}
.options method=trap reltol=1e-4"""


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
    points = [(code, fraction) for code in range(BANDS) for fraction in WINDOW]
    points += [(CENTRE_BAND, fraction) for fraction in CENTRE_POINTS]
    return points


def band_deck(env, common):
    """One session that steps the bits and vtune between transients, so the models load once.

    reset after alterparam makes the new values take effect and gives each transient a fresh operating point.
    """
    vdd = env["vdd"]
    runs = []
    for code, fraction in band_points():
        levels = "\n".join(f"alterparam bit{4 - index}={bit}" for index, bit in enumerate(bits(code)))
        runs.append(f"""{levels}
alterparam fraction={fraction}
reset
tran {STEP} {STOP} 0 {STEP}
wrdata {trace_name(code, fraction)} v(xvco.tank_p) v(xvco.tank_n) i(vsupply) {CORE_TAIL}
destroy all""")
    body = "\n".join(runs)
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


def divide_deck(env, ratio, data_file, common, frequency):
    """Oscillator in its highest band at the top of the window clocking the divider at a fixed ratio."""
    vdd = env["vdd"]
    stop = (DIVIDE_SKIP + DIVIDE_PERIODS + 2) * ratio / frequency + 2e-9
    ratio_sources = "\n".join(
        f"vr{4 - index} r{4 - index}_src 0 pwl(0 0 100p 0 150p {vdd * bit})\n"
        f"xr{4 - index} r{4 - index}_src 0 0 vb vb r{4 - index} sky130_fd_sc_hd__buf_2"
        for index, bit in enumerate(bits(ratio))
    )
    return f"""* divider on the oscillator, ratio {ratio}
{oscillator_lines(env, 0.75 * vdd, 0, divider_load=False, start=common)}
.include {spice.ROOT}/spice/divider.spice
vbench vb 0 {{vdd}}

* ratio bits through kit buffers
{ratio_sources}

xdivider vdd 0 ck_div r4 r3 r2 r1 r0 ps_out div_clk divider

* detector flop as the div_clk load
xpfd div_clk vb vb 0 0 vb vb up sky130_fd_sc_hd__dfrtp_1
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
    centre_high = results[CENTRE_BAND, CENTRE_POINTS[1]]["frequency"]
    kvco = (centre_high - centre_low) / ((CENTRE_POINTS[1] - CENTRE_POINTS[0]) * vdd)
    window_kvco = (table[CENTRE_BAND, -1] - table[CENTRE_BAND, 0]) / ((WINDOW[-1] - WINDOW[0]) * vdd)
    centre = results[CENTRE_BAND, 0.5]
    swing_min = min(result["swing"] for result in results.values())
    in_target = [result["swing"] for result in results.values() if TARGET[0] <= result["frequency"] <= TARGET[1]]
    if not in_target:
        raise spice.SimulationError("no run falls between 2.34 and 2.46 GHz")
    steps = np.abs(np.diff(table[:, 1]))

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

    # Clock the divider from the top band
    if (spice.ROOT / "spice" / "divider.spice").is_file() and (spice.ROOT / "benches" / "count.py").is_file():
        errors = divide_errors(env, workdir, values["tank_dc"], results[0, WINDOW[-1]]["frequency"])
        print(f"divide_errors = {errors}")
    else:
        print("  divider not in the tree, divide_errors not measured", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, vco_measure.MeasureError) as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
