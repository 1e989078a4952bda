"""Oscillator measurements"""

import numpy as np


class MeasureError(ValueError):
    pass


def rising_crossings(time, wave, level=0.0):
    """Times at which wave rises through level, interpolated between samples."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.ndim != 1 or time.shape != wave.shape:
        raise MeasureError(f"time and wave differ in shape: {time.shape} against {wave.shape}")
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise MeasureError("time must increase over two samples or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))):
        raise MeasureError("waveform is not all finite")
    index = np.flatnonzero((wave[:-1] < level) & (wave[1:] >= level))
    t0, t1 = time[index], time[index + 1]
    v0, v1 = wave[index], wave[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(time, wave, start, cycles=4, swing=0.1):
    """Frequency of a differential wave from its rising zero crossings after start.

    Raises when the wave swings less than `swing` volts peak or shows fewer than `cycles` whole cycles.
    """
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.shape != wave.shape:
        raise MeasureError(f"time and wave differ in shape: {time.shape} against {wave.shape}")
    window = time >= start
    if np.count_nonzero(window) < 2:
        raise MeasureError(f"no samples after {start} s")
    peak = float(np.max(np.abs(wave[window])))
    if peak < swing:
        raise MeasureError(f"no oscillation: {peak:.3g} V peak after {start} s")
    crossings = rising_crossings(time[window], wave[window])
    if crossings.size < cycles + 1:
        raise MeasureError(f"{crossings.size} rising crossings after {start} s, {cycles + 1} needed")
    return (crossings.size - 1) / (crossings[-1] - crossings[0])


def peak_swing(time, wave, start):
    """Largest magnitude of wave after start."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    window = time >= start
    if np.count_nonzero(window) < 2:
        raise MeasureError(f"no samples after {start} s")
    return float(np.max(np.abs(wave[window])))


def band_table(frequencies):
    """Check a table of band frequencies, one row per band code and one column per tuning voltage."""
    table = np.asarray(frequencies, dtype=float)
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] < 2:
        raise MeasureError(f"a band table needs two bands and two tuning points or more, got shape {table.shape}")
    if not np.all(np.isfinite(table)) or np.any(table <= 0):
        raise MeasureError("band frequencies must be finite and positive")
    return table


def band_ranges(frequencies):
    """Lowest and highest frequency of each band over its tuning points."""
    table = band_table(frequencies)
    low = table.min(axis=1)
    high = table.max(axis=1)
    if np.any(high <= low):
        raise MeasureError("a band does not tune: equal frequencies at every tuning point")
    return low, high


def overlaps(frequencies):
    """Overlap of each pair of adjacent codes as a percentage of the narrower band (negative for a gap)."""
    low, high = band_ranges(frequencies)
    common = np.minimum(high[:-1], high[1:]) - np.maximum(low[:-1], low[1:])
    narrower = np.minimum(high[:-1] - low[:-1], high[1:] - low[1:])
    return 100 * common / narrower


def coverage(frequencies):
    """Lowest and highest frequency reached by any band."""
    low, high = band_ranges(frequencies)
    return float(low.min()), float(high.max())


def quality_factor(impedance):
    """Q of a complex impedance, reactance over resistance."""
    z = complex(impedance)
    if not (np.isfinite(z.real) and np.isfinite(z.imag)):
        raise MeasureError(f"impedance {z} is not finite")
    if z.real <= 0:
        raise MeasureError(f"impedance {z} has no positive resistance")
    if z.imag <= 0:
        raise MeasureError(f"impedance {z} is not inductive")
    return z.imag / z.real
