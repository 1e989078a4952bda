#!/usr/bin/env python3
"""Modulator seed by lowest fractional line"""
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import mash_reference  # noqa: E402

REFERENCE_HZ = 100e6
LOOP = {
    "icp": 300e-6,
    "kvco": 40e6,
    "ratio": 24.46,
    "r1": 9.0e3,
    "c1": 231e-12,
    "c2": 2.91e-12,
    "r3": 22.0e3,
    "c3": 0.55e-12 + 0.2e-12,
}


def open_loop(frequency_hz, loop=LOOP):
    """Open-loop gain of the type II, third-order loop at each frequency."""
    s = 2j * np.pi * np.asarray(frequency_hz, dtype=float)
    admittance = 1 / (loop["r1"] + 1 / (s * loop["c1"])) + s * loop["c2"] + 1 / (loop["r3"] + 1 / (s * loop["c3"]))
    impedance = 1 / (admittance * (1 + s * loop["r3"] * loop["c3"]))
    return loop["icp"] * loop["kvco"] * impedance / (s * loop["ratio"])


def closed_loop(frequency_hz, loop=LOOP):
    """Transfer from the divider's phase to the output phase."""
    gain = open_loop(frequency_hz, loop)
    return gain / (1 + gain)


def crossover(loop=LOOP):
    """Frequency where the open-loop gain falls through 1, by bisection on a log scale."""
    low, high = 1e3, 100e6
    if not abs(open_loop(low, loop)) > 1 > abs(open_loop(high, loop)):
        raise ValueError("open-loop gain does not cross 1 between 1 kHz and 100 MHz")
    for _ in range(60):
        middle = np.sqrt(low * high)
        if abs(open_loop(middle, loop)) > 1:
            low = middle
        else:
            high = middle
    return np.sqrt(low * high)


def lines_dbc(excess, loop=LOOP, reference_hz=REFERENCE_HZ):
    """Output lines of one whole period of divider phase, in oscillator cycles.

    Returns the line frequencies and levels. Each harmonic of the period modulates the output phase
    by 2 pi times its amplitude times the closed-loop gain, and a sideband is half that peak.
    """
    excess = np.asarray(excess, dtype=float)
    length = len(excess)
    if length < 2:
        raise ValueError("need at least two samples of phase")
    spectrum = np.fft.rfft(excess - excess.mean())[1:]
    amplitude = 2 * np.abs(spectrum) / length
    if length % 2 == 0:
        amplitude[-1] /= 2
    frequency = np.arange(1, len(spectrum) + 1) * reference_hz / length
    phase_peak = 2 * np.pi * amplitude * np.abs(closed_loop(frequency, loop))
    with np.errstate(divide="ignore"):
        return frequency, 20 * np.log10(phase_peak / 2)


def divider_phase(num, den, seed, settle=400):
    """Accumulated excess count over one whole period after the start transient."""
    record = mash_reference.mash111(num, den, settle + 4 * 2 * den, seed)
    steady = record[settle:]
    length = mash_reference.period(steady)
    if length is None:
        raise ValueError(f"no period found for {num}/{den} from seed {seed}")
    excess = np.cumsum(np.asarray(steady[:length], dtype=float) - num / den)
    return excess


def worst_line(num, den, seed, loop=LOOP):
    """Largest fractional line from one seed, as (frequency, level)."""
    frequency, level = lines_dbc(divider_phase(num, den, seed), loop)
    index = int(np.argmax(level))
    return frequency[index], level[index]


def choose(num, den, seeds, loop=LOOP, report=print):
    """Seed whose largest line is lowest, with its frequency and level."""
    best = None
    for seed in seeds:
        frequency, level = worst_line(num, den, seed, loop)
        report(f"seed {seed:3d}: largest line {level:7.2f} dBc at {frequency / 1e6:6.2f} MHz")
        if best is None or level < best[2]:
            best = (seed, frequency, level)
    if best is None:
        raise ValueError("no seed to try")
    return best


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--num", type=int, default=23)
    parser.add_argument("--den", type=int, default=50)
    arguments = parser.parse_args(argv)
    mash_reference.check_setting(arguments.num, arguments.den)
    print(f"loop crossover {crossover() / 1e6:.3f} MHz", flush=True)
    seed, frequency, level = choose(arguments.num, arguments.den, range(arguments.den))
    print(f"seed = {seed}")
    print(f"line_dbc = {level:.2f}")
    print(f"line_mhz = {frequency / 1e6:.2f}")


if __name__ == "__main__":
    main()
