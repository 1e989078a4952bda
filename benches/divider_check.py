"""Divider development bench"""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import crossings  # noqa: E402
import vco  # noqa: E402
from count import CountError, _edge_array, count_cycles, edge_times  # noqa: E402
from spice import ROOT, SimulationError, read_wrdata, run  # noqa: E402
from spice import figures as log_figures  # noqa: E402

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
CORNERS = {"tt": (1.8, 27), "ss": (1.71, 125), "ff": (1.89, -40)}
CASES = {
    "fixed16": [16],
    "fixed31": [31],
    "sequence": [20, 28, 23, 31, 16, 24, 17, 30, 21, 27, 19, 25, 18, 29, 22, 26],
}
CELLS = ("prescaler", "div_counters", "retimer")
# The first output period may be wrong after start-up, so errors count from the second and leading_wrong reports it
SKIP = 1
START_CLOCKS = 3
MARGIN = (0.25, 0.75)

# Hold runs on the transistor oscillator, with the passives of signoff's corners
HOLD_CORNERS = {"tt": ("tt", "typical", "tt"), "ss": ("ss", "high", "ss_hot"), "ff": ("ff", "low", "ff_cold")}
HOLD_RATIO = 23
HOLD_RISE = 24e-9
HOLD_FALL = 48e-9
HOLD_EDGE = 100e-12
HOLD_LATER = 3
# Lowest oscillator frequency that the stop time allows for
HOLD_SLOWEST = 2.4e9
# ld's fall placed this long before a ps_out edge (after it where negative), so that the edge finds ld settled,
# between levels or not yet moving
HOLD_NEAR = (100e-12, 0.0, -100e-12)


def state_file(ratios):
    """d_state table that steps through the ratios on each div_clk edge."""
    lines = []
    for index, ratio in enumerate(ratios):
        bits = " ".join(("1s" if ratio >> bit & 1 else "0s") for bit in range(4, -1, -1))
        following = (index + 1) % len(ratios)
        for reset in (0, 1):
            lines.append(f"{index} {bits} {reset} -> {following}")
    return "\n".join(lines) + "\n"


def clock_source(vdd, period):
    return f"""* oscillator clock through a source resistance and two inverters
vclock src 0 pulse(0 {vdd} 0 30p 30p {period / 2 - 30e-12:.6e} {period:.6e})
rclock src src_r 100
xi1 ck_b src_r vb vb sky130_fd_pr__pfet_01v8 L=0.15 W=3
xi2 ck_b src_r 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1.5
xi3 ck ck_b vb vb sky130_fd_pr__pfet_01v8 L=0.15 W=6
xi4 ck ck_b 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=3
"""


def start_deck(corner, vdd, temp, frequency, control):
    """Eight prescalers, each set by .ic to one state of its three flops."""
    period = 1 / frequency
    lines = [f"* prescaler start {corner}",
             f".lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice {corner}",
             f".include {ROOT}/build/cells/prescaler.spice",
             f".temp {temp}", ".options method=trap",
             f"vdiv vdd 0 {vdd}", f"vbench vb 0 {vdd}", clock_source(vdd, period),
             f"vmc mc 0 {control * vdd}"]
    for state in range(8):
        first, second, third = state >> 2 & 1, state >> 1 & 1, state & 1
        lines.append(f"xp{state} vdd 0 ck mc ps{state} prescaler")
        lines.append(f"* wire estimate\nc_wire_ps{state} ps{state} 0 40f")
        lines.append(f".ic v(xp{state}.q1b)={(1 - first) * vdd} v(xp{state}.q2)={second * vdd} "
                     f"v(xp{state}.q3b)={(1 - third) * vdd}")
    vectors = " ".join(f"v(xp{state}.q1b) v(xp{state}.q2) v(xp{state}.q3b) v(ps{state})" for state in range(8))
    lines += [".control", f"tran {period / 200:.4e} {30 * period:.6e} 0 {period / 200:.4e}",
              f"wrdata start.txt v(ck) {vectors}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def start_check(corner, frequency, workdir):
    """Latest clock by which every start state has joined the prescaler's cycle, for mc = 0 and 1."""
    vdd, temp = CORNERS[corner]
    period = 1 / frequency
    cycles = {0: {0b000, 0b100, 0b110, 0b010}, 1: {0b000, 0b100, 0b110, 0b010, 0b001}}
    columns = ["ck"] + [f"{name}{state}" for state in range(8) for name in ("q1b", "q2", "q3b", "ps")]
    worst = 0
    for control, modulus in ((0, 4), (1, 5)):
        directory = Path(workdir) / f"{corner}_start_mc{control}"
        run(start_deck(corner, vdd, temp, frequency, control), directory, "start")
        waves = read_wrdata(directory / "start.txt", columns)
        time = waves["time"]
        clock = edge_times(time, waves["ck"], vdd / 2)
        for state in range(8):
            # Decode the state just before each clock edge
            sample = np.searchsorted(time, clock - 0.05 * period)
            first = waves[f"q1b{state}"][sample] < vdd / 2
            second = waves[f"q2{state}"][sample] > vdd / 2
            third = waves[f"q3b{state}"][sample] < vdd / 2
            code = 4 * first + 2 * second + third
            outside = np.flatnonzero([value not in cycles[control] for value in code])
            joined = int(outside[-1] + 1) if outside.size else 0
            if joined > len(code) - 2 * modulus:
                raise SimulationError(f"{corner} mc={control} state {state:03b} never joins the cycle: {code}")

            # Check the ps_out train from its second edge
            edges = edge_times(time, waves[f"ps{state}"], vdd / 2)
            spacing = np.round(np.diff(edges) / period)
            if spacing.size < 3 or np.any(spacing[1:] != modulus):
                raise SimulationError(f"{corner} mc={control} state {state:03b}: ps_out spacing {spacing}")
            worst = max(worst, joined)
            print(f"  mc={control} state {state:03b}: states {[format(value, '03b') for value in code[:4]]}, "
                  f"in the cycle after {joined} clocks", flush=True)
    return worst


def deck(corner, vdd, temp, frequency, ratios, periods, data_file, ratio_delay):
    period = 1 / frequency
    cycles = sum(ratios[index % len(ratios)] for index in range(periods + 2))
    stop = (cycles + 40) * period
    start = 0.4 * stop
    netlists = "\n".join(f".include {ROOT}/build/cells/{cell}.spice" for cell in CELLS)
    clock = clock_source(vdd, period)
    return f"""* divider check {corner}
.lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice {corner}
.include {PDK_ROOT}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
{netlists}
.include {ROOT}/spice/divider.spice
.temp {temp}
.options method=trap

* supplies, divider on its own
vdiv vdd 0 {vdd}
vbench vb 0 {vdd}

{clock}
* ratio register stepped by div_clk, through buffers
vreset reset 0 0
aclock [div_clk reset] [div_clk_d reset_d] to_digital
.model to_digital adc_bridge(in_low={0.45 * vdd} in_high={0.55 * vdd} rise_delay=1p fall_delay=1p)
aratio [reset_d] div_clk_d reset_d [d4 d3 d2 d1 d0] ratio_table
.model ratio_table d_state(clk_delay={ratio_delay:.4e} reset_delay=1p state_file="{data_file}" reset_state=0)
aanalog [d4 d3 d2 d1 d0] [a4 a3 a2 a1 a0] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=80p t_fall=80p)
xb4 a4 0 0 vb vb r4 sky130_fd_sc_hd__buf_2
xb3 a3 0 0 vb vb r3 sky130_fd_sc_hd__buf_2
xb2 a2 0 0 vb vb r2 sky130_fd_sc_hd__buf_2
xb1 a1 0 0 vb vb r1 sky130_fd_sc_hd__buf_2
xb0 a0 0 0 vb vb r0 sky130_fd_sc_hd__buf_2

* divider
xdivider vdd 0 ck r4 r3 r2 r1 r0 ps_out div_clk 0 divider

* detector flop and modulator clock as the div_clk load
xpfd div_clk vb vb 0 0 vb vb up sky130_fd_sc_hd__dfrtp_1
xtree div_clk 0 0 vb vb tree sky130_fd_sc_hd__clkbuf_1
* wire estimate
c_wire_div_clk div_clk 0 10f

* frequency counter clock as the ps_out load
xcounter ps_out 0 0 vb vb count_clock sky130_fd_sc_hd__clkbuf_1
* wire estimate
c_wire_counter ps_out 0 10f

.control
tran {period / 200:.4e} {stop:.6e} 0 {period / 200:.4e}
meas tran idd avg i(vdiv) from={start:.6e} to={stop:.6e}
let power_mw = -idd * {vdd} * 1000
print power_mw
wrdata waves.txt v(ck) v(div_clk) v(xdivider.xretimer.pulse) v(ps_out)
.endc
.end
"""


def settling(time, clock, data, threshold, period, start):
    """Time from each change of the last flop's data to the next ck rising edge, in ck periods."""
    edges = edge_times(time, clock, threshold, rising=True)
    changes = np.sort(np.concatenate([edge_times(time, data, threshold, rising=True),
                                      edge_times(time, data, threshold, rising=False)]))
    changes = changes[(changes > max(start, edges[0])) & (changes < edges[-1])]
    if changes.size == 0:
        raise SimulationError("the last flop's data never changes")
    following = edges[np.searchsorted(edges, changes, side="right")]
    return (following - changes) / period


def check(corner, case, frequency, periods, workdir, ratio_delay):
    vdd, temp = CORNERS[corner]
    ratios = CASES[case]
    directory = Path(workdir) / f"{corner}_{case}"
    directory.mkdir(parents=True, exist_ok=True)
    (directory / "ratios.txt").write_text(state_file(ratios))
    log = run(deck(corner, vdd, temp, frequency, ratios, periods, "ratios.txt", ratio_delay), directory, "divider")
    power = None
    for line in log.splitlines():
        if line.strip().startswith("power_mw"):
            power = float(line.split("=")[1])
    if power is None:
        raise SimulationError(f"{directory}: no power in the log")

    # Count every divider period against the ratio loaded for it
    waves = read_wrdata(directory / "waves.txt", ["ck", "div_clk", "pulse", "ps_out"])
    clock = edge_times(waves["time"], waves["ck"], vdd / 2)
    divider = edge_times(waves["time"], waves["div_clk"], vdd / 2)
    expected = [ratios[index % len(ratios)] for index in range(divider.size - 1)]
    result = count_cycles(clock, divider, expected)
    wrong = np.flatnonzero(result.counts != np.array(expected))
    leading = 0
    while leading < len(expected) and leading in wrong:
        leading += 1

    # Measure the retimer's margin after the start-up periods
    margin = settling(waves["time"], waves["ck"], waves["pulse"], vdd / 2, 1 / frequency, divider[SKIP])
    return {
        "periods": int(result.counts.size),
        "errors": int(np.count_nonzero(wrong >= SKIP)),
        "leading_wrong": leading,
        "counts": [int(count) for count in result.counts],
        "margin_min": float(margin.min()),
        "margin_max": float(margin.max()),
        "power_mw": power,
    }


def release_figures(clock, prescaler, divider, hold_rise, hold_fall, ratio, later=HOLD_LATER):
    """Divider edges around one hold pulse, in oscillator cycles.

    clock, prescaler and divider are rising-edge times of ck, ps_out and div_clk, and hold_rise and hold_fall the
    crossings of the hold input. hold's rise may cause one edge before the third ps_out edge after it, because
    div_out can fall just after the first of those edges and the retimer then takes it at the second.
    The first period after the release is counted from the last ps_out edge before it, less the retimer's latency
    in cycles, which is taken from the next period.
    """
    clock = _edge_array(clock, "oscillator edges")
    prescaler = _edge_array(prescaler, "prescaler edges")
    divider = _edge_array(divider, "divider edges")
    if not (np.isfinite(hold_rise) and np.isfinite(hold_fall) and hold_rise < hold_fall):
        raise CountError(f"hold must rise before it falls, got {hold_rise} and {hold_fall}")
    if int(ratio) != ratio or ratio <= 0 or later < 1:
        raise CountError(f"ratio {ratio} and later periods {later} must be positive integers")

    # Split the divider edges at the entry and the release
    following = prescaler[prescaler > hold_rise]
    if following.size < 4 or following[2] >= hold_fall:
        raise CountError("hold is too short: fewer than three ps_out edges while it is high")
    settled = following[2]
    entry = divider[(divider > hold_rise) & (divider <= settled)]
    held = divider[(divider > settled) & (divider <= hold_fall)]
    after = divider[divider > hold_fall]
    if after.size < later + 2:
        raise CountError(f"{after.size} divider edges after the release, {later + 2} needed")
    if clock[0] > hold_rise or clock[-1] < after[later + 1]:
        raise CountError("oscillator edges do not span the hold pulse and the periods after it")

    # Place the release in the prescaler cycle
    steady = prescaler[(prescaler >= settled) & (prescaler <= hold_fall)]
    last = steady[-1]
    prescaler_period = float(np.median(np.diff(steady))) if steady.size > 1 else float("nan")

    # Count cycles from the last ps_out edge before the release, and the retimer's latency after the next load
    def cycles(start, stop):
        return int(np.searchsorted(clock, stop, side="right") - np.searchsorted(clock, start, side="right"))

    load = prescaler[prescaler < after[1]][-1]
    latency = cycles(load, after[1])
    result = count_cycles(clock, after[:later + 1], [ratio] * later)
    return {
        "entry_edges": int(entry.size),
        "entry_delay": float(entry[0] - hold_rise) if entry.size else float("nan"),
        "held_edges": int(held.size),
        "release_phase": float((hold_fall - last) / prescaler_period),
        "prescaler_period": prescaler_period,
        "release_delay": float(after[0] - hold_fall),
        "latency": latency,
        "first_cycles": cycles(last, after[0]) - latency,
        "later_counts": [int(count) for count in result.counts],
        "later_errors": result.errors,
    }


def hold_environment(corner, workdir):
    """Header and cells of the oscillator bench at a signoff corner, written as signoff writes them."""
    process, passives, name = HOLD_CORNERS[corner]
    vdd, temp = CORNERS[corner]
    includes, benches, pattern = crossings.configuration()
    directory = Path(workdir) / f"{name}_hold"
    directory.mkdir(parents=True, exist_ok=True)
    header = directory / "header.spice"
    netlist = directory / "cells.spice"
    header.write_text(crossings.header(name, process, passives, vdd, temp, includes))
    netlist.write_text(crossings.netlist("vco", benches["vco"]["cell"], pattern))
    return {"header": header, "netlist": netlist, "dir": directory, "corner": name, "vdd": vdd, "temp": temp}


def hold_deck(env, common, ratio, fall, stop, data_file):
    """The oscillator's top band clocking the divider, with hold raised and released through a kit buffer."""
    vdd = env["vdd"]
    rise = HOLD_RISE
    return f"""* divider hold and release on the oscillator, ratio {ratio}
{vco.oscillator_lines(env, 0.75 * vdd, 0, loads="divider", start=common)}
.include {ROOT}/spice/divider.spice
vbench vb 0 {{vdd}}

* ratio bits and hold through kit buffers
{vco.ratio_lines(ratio, vdd)}
vhold hold_src 0 pwl(0 0 {rise:.5e} 0 {rise + HOLD_EDGE:.5e} {vdd} {fall:.5e} {vdd} {fall + HOLD_EDGE:.5e} 0)
xhold hold_src 0 0 vb vb hold sky130_fd_sc_hd__buf_2
* wire estimate
c_wire_hold hold 0 5f

xdivider vdd 0 ck_div r4 r3 r2 r1 r0 ps_out div_clk hold divider

* detector flop's clock pin and modulator clock as the div_clk load, frequency counter clock on ps_out
c_load_div_clk div_clk 0 2f
xtree div_clk 0 0 vb vb tree sky130_fd_sc_hd__clkbuf_1
c_wire_div_clk div_clk 0 10f
xcounter ps_out 0 0 vb vb count_clock sky130_fd_sc_hd__clkbuf_1
.control
save v(ck_div) v(ps_out) v(div_clk) v(hold) v(xdivider.xcounters.ld) v(xdivider.div_out)
tran {vco.STEP} {stop:.4e} 0 {vco.STEP}
wrdata {data_file} v(ck_div) v(ps_out) v(div_clk) v(hold) v(xdivider.xcounters.ld) v(xdivider.div_out)
.endc
.end
"""


def hold_edges(path, vdd):
    """Edges of a hold run's data file.

    Returns the rising edges of ck, ps_out and div_clk, hold's one rise and fall, and the delays from hold's fall
    to the next fall of ld and rise of div_out inside the divider.
    """
    waves = read_wrdata(path, ["ck", "ps_out", "div_clk", "hold", "ld", "div_out"])
    time = waves["time"]
    edges = {name: edge_times(time, waves[name], vdd / 2) for name in ("ck", "ps_out", "div_clk")}
    rises = edge_times(time, waves["hold"], vdd / 2)
    falls = edge_times(time, waves["hold"], vdd / 2, rising=False)
    if rises.size != 1 or falls.size != 1:
        raise CountError(f"hold has {rises.size} rises and {falls.size} falls, 1 each expected")
    rise, fall = float(rises[0]), float(falls[0])
    delays = {}
    for name, rising in (("ld", False), ("div_out", True)):
        crossings_after = edge_times(time, waves[name], vdd / 2, rising=rising)
        crossings_after = crossings_after[crossings_after > fall]
        if crossings_after.size == 0:
            raise CountError(f"{name} never {'rises' if rising else 'falls'} after hold falls")
        delays[name] = float(crossings_after[0] - fall)
    return edges, rise, fall, delays


def hold_release(env, common, fall, name, ratio=HOLD_RATIO):
    """One hold run, released at fall; returns its figures, its edges and the oscillator period."""
    stop = fall + (HOLD_LATER + 2.5) * ratio / HOLD_SLOWEST
    run(hold_deck(env, common, ratio, fall, stop, f"{name}.txt"), env["dir"], name)
    try:
        edges, rise, fall, delays = hold_edges(env["dir"] / f"{name}.txt", env["vdd"])
        figures = release_figures(edges["ck"], edges["ps_out"], edges["div_clk"], rise, fall, ratio)
    except CountError as error:
        raise SimulationError(f"{name}: {error}") from None
    figures |= {"ld_delay": delays["ld"], "div_out_delay": delays["div_out"], "hold_fall": fall}
    return figures, edges, float(np.median(np.diff(edges["ck"])))


def print_release(prefix, figures, period):
    print(f"{prefix}_clock_ghz = {1e-9 / period:.4f}")
    print(f"{prefix}_entry_edges = {figures['entry_edges']}")
    print(f"{prefix}_entry_delay_ns = {figures['entry_delay'] * 1e9:.3f}")
    print(f"{prefix}_held_edges = {figures['held_edges']}")
    print(f"{prefix}_release_phase = {figures['release_phase']:.3f}")
    print(f"{prefix}_ld_delay_ps = {figures['ld_delay'] * 1e12:.1f}")
    print(f"{prefix}_div_out_delay_ps = {figures['div_out_delay'] * 1e12:.1f}")
    print(f"{prefix}_release_delay_ns = {figures['release_delay'] * 1e9:.3f}")
    print(f"{prefix}_latency_cycles = {figures['latency']}")
    print(f"{prefix}_first_cycles = {figures['first_cycles']}")
    print(f"  later counts {figures['later_counts']}")
    print(f"{prefix}_later_errors = {figures['later_errors']}", flush=True)


def hold_check(corner, workdir):
    """Hold released at two phases half a ps_out period apart, and where ld falls at a ps_out edge or just before.

    The oscillator bench's own divider runs at ratios 16 and 31 follow, with hold low.
    """
    env = hold_environment(corner, workdir)
    name = env["corner"]
    values = log_figures(run(vco.bias_deck(env), env["dir"], "bias"))
    if "tank_dc" not in values:
        raise SimulationError(f"{name}: no tank_dc in the operating point")
    common = values["tank_dc"]

    # Release at a fixed time
    failures = 0
    print(f"{name} hold release 1 at {HOLD_FALL * 1e9:.1f} ns, ratio {HOLD_RATIO}", flush=True)
    figures, edges, period = hold_release(env, common, HOLD_FALL, "hold1")
    print_release(f"  {name}_hold1", figures, period)
    failures += (figures["held_edges"] > 0) + (figures["first_cycles"] != HOLD_RATIO) + figures["later_errors"]

    # Release half a ps_out period later, then with ld falling at the ps_out edge before the first release
    offset = figures["hold_fall"] - HOLD_FALL
    last = edges["ps_out"][edges["ps_out"] <= figures["hold_fall"]][-1]
    releases = [("half a ps_out period later", HOLD_FALL + 2 * period)]
    for near in HOLD_NEAR:
        place = f"{abs(near) * 1e12:.0f} ps {'before' if near > 0 else 'after'}" if near else "at"
        releases.append((f"ld falling {place} a ps_out edge", last - figures["ld_delay"] - near - offset))
    for index, (label, fall) in enumerate(releases, start=2):
        print(f"{name} hold release {index}, {label}", flush=True)
        figures, _, _ = hold_release(env, common, fall, f"hold{index}")
        print_release(f"  {name}_hold{index}", figures, period)
        failures += (figures["held_edges"] > 0) + figures["later_errors"]

        # A release that ld does not reach before the edge counts from that edge, four cycles on
        allowed = (HOLD_RATIO,) if index == 2 else (HOLD_RATIO, HOLD_RATIO + 4)
        failures += figures["first_cycles"] not in allowed

    # Run the oscillator bench's own divider decks with hold low
    print(f"{name} divider at the top band, hold low", flush=True)
    errors = vco.divide_errors(env, env["dir"], common, 1 / period)
    print(f"  {name}_divide_errors = {errors}", flush=True)
    return failures + errors


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=list(CORNERS))
    parser.add_argument("--cases", nargs="+", default=list(CASES), choices=list(CASES))
    parser.add_argument("--frequency", type=float, default=2.8e9)
    parser.add_argument("--periods", type=int, default=12)
    parser.add_argument("--ratio-delay", type=float, default=1.35e-9,
                        help="d_state delay from div_clk to the new ratio, before the kit buffers")
    parser.add_argument("--start", action="store_true", help="prescaler start from all eight states instead")
    parser.add_argument("--hold", action="store_true", help="hold and release on the transistor oscillator instead")
    parser.add_argument("--workdir", default=str(ROOT / "build" / "divider_check"))
    arguments = parser.parse_args()

    # Require the leaf netlists
    for cell in CELLS:
        if not (ROOT / "build" / "cells" / f"{cell}.spice").is_file():
            sys.exit(f"missing build/cells/{cell}.spice, run make netlists first")

    if arguments.hold:
        failures = sum(hold_check(corner, arguments.workdir) for corner in arguments.corners)
        print(f"hold_failures = {failures}")
        return 1 if failures else 0

    if arguments.start:
        late = 0
        for corner in arguments.corners:
            print(f"{corner} prescaler start at {arguments.frequency / 1e9:.2f} GHz", flush=True)
            clocks = start_check(corner, arguments.frequency, arguments.workdir)
            print(f"  {corner}_start_clocks = {clocks}", flush=True)
            late += clocks > START_CLOCKS
        return 1 if late else 0

    failures = 0
    outside = 0
    for corner in arguments.corners:
        for case in arguments.cases:
            print(f"{corner} {case} at {arguments.frequency / 1e9:.2f} GHz", flush=True)
            figures = check(corner, case, arguments.frequency, arguments.periods, arguments.workdir,
                            arguments.ratio_delay)
            print(f"  counts {figures['counts']}")
            for name in ("periods", "errors", "leading_wrong", "margin_min", "margin_max", "power_mw"):
                value = figures[name]
                print(f"  {corner}_{case}_{name} = {value:.4g}" if isinstance(value, float)
                      else f"  {corner}_{case}_{name} = {value}", flush=True)
            failures += figures["errors"]
            outside += not MARGIN[0] <= figures["margin_min"] <= figures["margin_max"] <= MARGIN[1]
    print(f"divide_errors = {failures}")
    print(f"margin_outside = {outside}")
    return 1 if failures or outside else 0


if __name__ == "__main__":
    sys.exit(main())
