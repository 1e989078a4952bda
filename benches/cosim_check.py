#!/usr/bin/env python3
"""Modulator co-simulation check"""
import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import mash_reference  # noqa: E402
import spice  # noqa: E402

ROOT = spice.ROOT
PERIOD_NS = 10.0
RESET_EDGES = 3
BITS = ("r4", "r3", "r2", "r1", "r0")
CORNERS = {"tt": ("tt", 1.8, 27), "ss_hot": ("ss", 1.71, 125), "ff_cold": ("ff", 1.89, -40)}
KIT = os.environ.get("PDK_ROOT", "/opt/pdk") + "/sky130A"


def read_config(path):
    """Settings of a built library, from its config file."""
    path = Path(path)
    if not path.is_file():
        raise spice.SimulationError(f"no configuration file {path}")
    try:
        settings = dict(item.split("=") for item in path.read_text().split())
        return {name: int(settings[name]) for name in ("NINT", "NUM", "DEN", "SEED")}
    except (KeyError, ValueError) as error:
        raise spice.SimulationError(f"{path}: unreadable configuration ({error})") from None


def crossings(time_s, values, level, rising):
    """Interpolated times where a waveform crosses a level in one direction."""
    time_s = np.asarray(time_s, dtype=float)
    values = np.asarray(values, dtype=float)
    if rising:
        index = np.nonzero((values[:-1] < level) & (values[1:] >= level))[0]
    else:
        index = np.nonzero((values[:-1] > level) & (values[1:] <= level))[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time_s[index] + fraction * (time_s[index + 1] - time_s[index])


def sample_ratio(time_s, waves, instants, vdd):
    """Ratio word read from the five bit waveforms at each instant; a bit between 20% and 80% of vdd is an error."""
    words = []
    for instant in instants:
        if not time_s[0] <= instant <= time_s[-1]:
            raise spice.SimulationError(f"sample at {instant:.3e} s is outside the run")
        word = 0
        for name in BITS:
            volts = float(np.interp(instant, time_s, waves[name]))
            if 0.2 * vdd < volts < 0.8 * vdd:
                raise spice.SimulationError(f"{name} is {volts:.3f} V at {instant:.3e} s, neither 0 nor 1")
            word = 2 * word + (volts >= 0.5 * vdd)
        words.append(word)
    return words


def output_delays(clock_edges, bit_edges):
    """Delay of each output transition from the last clock edge before it."""
    clock_edges = np.sort(np.asarray(clock_edges, dtype=float))
    delays = []
    for edge in bit_edges:
        earlier = clock_edges[clock_edges < edge]
        if earlier.size == 0:
            raise spice.SimulationError(f"output edge at {edge:.3e} s has no clock edge before it")
        delays.append(edge - earlier[-1])
    return np.array(delays)


def header(corner):
    process, vdd, temp = CORNERS[corner]
    return f""".lib {KIT}/libs.tech/combined/sky130.lib.spice {process}
.include {KIT}/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vdd={vdd}
.temp {temp}
.options method=trap"""


def register_deck(corner):
    half = CORNERS[corner][1] / 2
    return f"""* Ratio register clock to output
{header(corner)}

v_vdd vdd 0 {{vdd}}
v_clk clk_src 0 pulse(0 {{vdd}} 5n 100p 100p 4.9n 10n)
x_clk clk_src 0 0 vdd vdd ck sky130_fd_sc_hd__clkbuf_1
v_d d_src 0 pulse(0 {{vdd}} 2n 100p 100p 9.9n 20n)
x_d d_src 0 0 vdd vdd d sky130_fd_sc_hd__buf_1
x_register ck d vdd 0 0 vdd vdd q sky130_fd_sc_hd__dfrtp_1
x_load q 0 0 vdd vdd q_load sky130_fd_sc_hd__buf_1

.control
tran 5p 30n 0 10p
meas tran q_rise trig v(ck) val={half} rise=1 targ v(q) val={half} rise=1
meas tran q_fall trig v(ck) val={half} rise=2 targ v(q) val={half} fall=1
print q_rise q_fall
quit
.endc
.end
"""


def register_delay(corner, workdir):
    """Clock-to-output of a kit dfrtp_1 driving a buf_1, the larger of rise and fall, in seconds."""
    values = spice.figures(spice.run(register_deck(corner), workdir, "register"))
    missing = [name for name in ("q_rise", "q_fall") if name not in values]
    if missing:
        raise spice.SimulationError("register run printed no " + ", ".join(missing))
    delays = (values["q_rise"], values["q_fall"])
    if not all(20e-12 < delay < 2e-9 for delay in delays):
        raise spice.SimulationError(f"register delays {delays} are implausible")
    return delays


def transition_times(low, high, rising):
    """10-90% widths, pairing each starting crossing with the next finishing one."""
    start, finish = (np.sort(low), np.sort(high)) if rising else (np.sort(high), np.sort(low))
    widths = []
    for edge in start:
        later = finish[finish > edge]
        if later.size == 0:
            raise spice.SimulationError(f"edge starting at {edge:.3e} s never finishes")
        widths.append(later[0] - edge)
    if not widths:
        raise spice.SimulationError("no output edge to time")
    return np.array(widths)


def deck_text(library, corner, tco, cycles, release_ns):
    stop_ns = (cycles + 1) * PERIOD_NS + release_ns
    loads = "\n".join(f"x_load_{name} {name} 0 0 vdd vdd load_{name} sky130_fd_sc_hd__inv_2" for name in BITS)
    return f"""* Modulator co-simulation check
{header(corner)}
.include {ROOT}/spice/modulator.spice
.param modulator_lib="{library}"

v_vdd vdd 0 {{vdd}}

* Clock and reset through kit drivers
v_clk clk_src 0 pulse(0 {{vdd}} {PERIOD_NS / 2}n 100p 100p {PERIOD_NS / 2 - 0.1}n {PERIOD_NS}n)
x_clk clk_src 0 0 vdd vdd div_clk sky130_fd_sc_hd__clkbuf_2
v_rst rst_src 0 pwl(0 0 {release_ns}n 0 {release_ns + 0.1}n {{vdd}})
x_rst rst_src 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_1

x_modulator vdd 0 div_clk rst_n r4 r3 r2 r1 r0 modulator tco={tco * 1e12:.0f}p

* Divider inputs, one kit gate a line as an estimate
{loads}

.control
tran 10p {stop_ns}n 0 20p
wrdata cosim.txt v(div_clk) v(r4) v(r3) v(r2) v(r1) v(r0)
rusage trantime
quit
.endc
.end
"""


def build(config, settings):
    """Build the library through the project script and return its path and the time taken."""
    start = time.monotonic()
    command = [str(ROOT / "scripts/build_cosim.sh")]
    if settings:
        command += [config] + [str(value) for value in settings]
    result = subprocess.run(command, capture_output=True, text=True)
    print(result.stdout, end="", flush=True)
    if result.returncode != 0:
        raise spice.SimulationError(f"build_cosim.sh failed:\n{result.stderr}")
    return ROOT / "build/cosim" / config / "modulator_cosim.so", time.monotonic() - start


def valid_from(time_s, waves, first_clock, vdd):
    """Time at which the last bit that starts high has risen, before the first clock edge."""
    rises = [crossings(time_s, waves[name], vdd / 2, rising=True) for name in BITS]
    early = [edges[0] for edges in rises if edges.size and edges[0] < first_clock]
    if not early:
        raise spice.SimulationError("no ratio bit rose before the first clock edge")
    return max(early)


def print_timing(time_s, waves, clock_edges, vdd):
    """Delays, edge times and settling of the ratio lines after div_clk."""
    def edges(level, rising):
        found = np.concatenate([crossings(time_s, waves[name], level * vdd, rising) for name in BITS])
        return found[found > clock_edges[0]]

    for direction, rising in (("rise", True), ("fall", False)):
        middle = edges(0.5, rising)
        if middle.size == 0:
            raise spice.SimulationError(f"the ratio outputs never {direction}")
        delays = output_delays(clock_edges, middle) * 1e9
        print(f"ratio_{direction}_delay_min_ns = {delays.min():.4f}")
        print(f"ratio_{direction}_delay_max_ns = {delays.max():.4f}")
        widths = transition_times(edges(0.1, rising), edges(0.9, rising), rising)
        print(f"ratio_{direction}_time_max_ps = {widths.max() * 1e12:.1f}")

    # Settled means past 90% of a rise or below 10% of a fall
    settled = np.concatenate([output_delays(clock_edges, edges(0.9, True)),
                              output_delays(clock_edges, edges(0.1, False))])
    print(f"ratio_settled_max_ns = {settled.max() * 1e9:.4f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="n24p46", help="library folder under build/cosim")
    parser.add_argument("--settings", nargs=4, type=int, metavar=("NINT", "NUM", "DEN", "SEED"),
                        help="build this configuration under the name given by --config")
    parser.add_argument("--cycles", type=int, default=120)
    parser.add_argument("--corner", choices=sorted(CORNERS), default="tt")
    args = parser.parse_args()
    vdd = CORNERS[args.corner][1]
    workdir = ROOT / "build/benches/cosim_check" / f"{args.config}_{args.corner}"

    # Build or reuse the library
    print(f"cosim_check: library {args.config}", flush=True)
    library, build_s = build(args.config, args.settings)
    settings = read_config(library.parent / "config")
    print(f"build_s = {build_s:.1f}")

    # Take the register delay from the kit flop at this corner
    print(f"cosim_check: ratio register delay at {args.corner}", flush=True)
    q_rise, q_fall = register_delay(args.corner, workdir)
    tco = max(q_rise, q_fall)
    print(f"register_rise_ns = {q_rise * 1e9:.4f}")
    print(f"register_fall_ns = {q_fall * 1e9:.4f}")

    # Run the deck
    release_ns = 2.3 * PERIOD_NS
    print(f"cosim_check: {args.cycles} cycles at 100 MHz, {args.corner}, {settings}", flush=True)
    start = time.monotonic()
    log = spice.run(deck_text(library, args.corner, tco, args.cycles, release_ns), workdir, "cosim_check")
    print(f"run_s = {time.monotonic() - start:.1f}")
    transient = re.search(r"Transient analysis time\s*=\s*([0-9.eE+-]+)", log)
    if transient is None:
        raise spice.SimulationError("no transient time in cosim_check.log")
    print(f"transient_s = {float(transient.group(1)):.1f}")
    if "d_cosim failed" in log or "Message:" in log:
        raise spice.SimulationError("d_cosim reported a problem, see cosim_check.log")
    waves = spice.read_wrdata(workdir / "cosim.txt", ("div_clk",) + BITS)
    time_s = waves["time"]
    half = vdd / 2

    # Read the ratio mid-cycle after each clock edge
    clock_edges = crossings(time_s, waves["div_clk"], half, rising=True)
    after_release = clock_edges[clock_edges > release_ns * 1e-9]
    if after_release.size < args.cycles:
        raise spice.SimulationError(f"only {after_release.size} clock edges after reset release")
    after_release = after_release[:args.cycles]
    measured = sample_ratio(time_s, waves, after_release + PERIOD_NS / 2 * 1e-9, vdd)
    before = sample_ratio(time_s, waves, [clock_edges[0] - 1e-9], vdd)[0]

    # Compare with the reference
    nint = settings["NINT"]
    expected = [nint] * RESET_EDGES + mash_reference.ratios(
        nint, settings["NUM"], settings["DEN"], args.cycles - RESET_EDGES, settings["SEED"])
    mismatches = [k for k, (a, b) in enumerate(zip(measured, expected)) if a != b]
    print(f"cosim_check: ratio before the first edge {before}, expected {nint}")
    print(f"ratio_valid_from_ns = {valid_from(time_s, waves, clock_edges[0], vdd) * 1e9:.4f}")
    print(f"cosim_check: first cycles {measured[:12]}")
    for k in mismatches[:10]:
        print(f"  cycle {k + 1}: ratio {measured[k]}, expected {expected[k]}")

    # Time the outputs from the clock edge
    if settings["NUM"] == 0:
        print("cosim_check: integer setting, the ratio never switches, so no delay figures")
    else:
        print_timing(time_s, waves, clock_edges, vdd)
    print(f"cycles_compared = {len(measured)}")
    print(f"ratio_mismatches = {len(mismatches)}")
    if mismatches or before != nint:
        print("cosim_check: FAIL")
        return 1
    print("cosim_check: pass")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except spice.SimulationError as error:
        print(f"cosim_check: {error}", file=sys.stderr)
        sys.exit(1)
