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


def slope(low_v, low_f, high_v, high_f):
    """Frequency change per volt between two tuning points."""
    values = np.array([low_v, low_f, high_v, high_f], dtype=float)
    if not np.all(np.isfinite(values)):
        raise MeasureError("tuning points must be finite")
    if high_v <= low_v:
        raise MeasureError(f"tuning points out of order: {low_v} V then {high_v} V")
    return (high_f - low_f) / (high_v - low_v)


def gain_ratio(gains):
    """Largest tuning gain over the least, with the positions of both.

    Every gain must be finite and of one sign, because a gain through zero leaves the loop without control.
    """
    values = np.asarray(gains, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise MeasureError(f"a row of two gains or more is needed, got shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise MeasureError("gains are not all finite")
    magnitude = np.abs(values)
    if np.any(magnitude == 0) or not (np.all(values > 0) or np.all(values < 0)):
        raise MeasureError("gains change sign or reach zero")
    largest, least = int(np.argmax(magnitude)), int(np.argmin(magnitude))
    return float(magnitude[largest] / magnitude[least]), largest, least


def nearest_band(frequencies, target):
    """Code whose frequency lies nearest target."""
    column = np.asarray(frequencies, dtype=float)
    if column.ndim != 1 or column.size == 0:
        raise MeasureError(f"a column of band frequencies is needed, got shape {column.shape}")
    if not np.all(np.isfinite(column)) or np.any(column <= 0):
        raise MeasureError("band frequencies must be finite and positive")
    return int(np.argmin(np.abs(column - target)))


def counter_value(levels, vdd, bits=12):
    """Integer read from the counter's outputs, most significant first.

    Raises when an output sits between 30 % and 70 % of the supply, where a logic input could read either value.
    """
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (bits,):
        raise MeasureError(f"{bits} output levels are needed, got shape {levels.shape}")
    if not np.all(np.isfinite(levels)):
        raise MeasureError("counter outputs are not all finite")
    undecided = np.flatnonzero((levels > 0.3 * vdd) & (levels < 0.7 * vdd))
    if undecided.size:
        names = ", ".join(f"count{bits - 1 - index}" for index in undecided)
        raise MeasureError(f"{names} between logic levels")
    value = 0
    for level in levels:
        value = 2 * value + int(level >= 0.5 * vdd)
    return value


def edges_in_window(edges, start, stop):
    """Clock edges at or after start and before stop."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise MeasureError("edge times must be one finite row")
    if not start < stop:
        raise MeasureError(f"window from {start} s to {stop} s is empty")
    if edges.size < 2 or edges[0] >= start or edges[-1] < stop:
        raise MeasureError("the clock does not span the window")
    return int(np.count_nonzero((edges >= start) & (edges < stop)))
