"""Pump bench measurements"""
import math
import re

import numpy as np

import traces


HARMONICS = 16


class MeasureError(ValueError):
    pass


def _waveform(time, values, name="waveform"):
    return traces.checked(time, values, name, 4, MeasureError)


def tone_amplitude(time, values, frequency, periods):
    """Peak amplitude of one tone over the last whole periods of a record, fitted with its harmonics and a drift."""
    time, values = _waveform(time, values, "ripple")
    if frequency <= 0 or periods < 1 or int(periods) != periods:
        raise MeasureError("tone: frequency must be positive and periods a whole number")
    span = periods / frequency
    end = time[-1]
    start = end - span
    if start < time[0]:
        raise MeasureError(f"ripple: record of {end - time[0]:.3e} s is shorter than {periods} periods")

    # resample on a uniform grid of whole periods
    points = int(periods) * 256
    grid = start + np.arange(points) * (span / points)
    sampled = np.interp(grid, time, values)

    # fit the tone together with the drift of an integrating node
    offset = grid - start
    phase = 2 * np.pi * frequency * offset
    columns = [np.ones(points), offset / span]
    for harmonic in range(1, HARMONICS + 1):
        columns += [np.cos(harmonic * phase), np.sin(harmonic * phase)]
    basis = np.column_stack(columns)
    coefficients = np.linalg.lstsq(basis, sampled, rcond=None)[0]
    in_phase, quadrature = coefficients[2], coefficients[3]
    return float(math.hypot(in_phase, quadrature))


def spur_dbc(kvco_hz_per_v, amplitude_v, fref_hz):
    """Narrow-band FM sideband of a control-voltage tone at the reference frequency."""
    if kvco_hz_per_v <= 0 or fref_hz <= 0:
        raise MeasureError("spur: oscillator gain and reference frequency must be positive")
    if amplitude_v <= 0 or not math.isfinite(amplitude_v):
        raise MeasureError(f"spur: ripple amplitude {amplitude_v} is not a positive number")
    return 20 * math.log10(kvco_hz_per_v * amplitude_v / (2 * fref_hz))


def high_intervals(time, values, threshold):
    """Intervals where a waveform is above the threshold, with linearly interpolated crossings."""
    time, values = _waveform(time, values, "logic")
    above = values > threshold
    intervals = []
    start = time[0] if above[0] else None
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        t0, t1 = time[index], time[index + 1]
        v0, v1 = values[index], values[index + 1]
        crossing = t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)
        if above[index + 1]:
            start = crossing
        else:
            intervals.append((start, crossing))
            start = None
    if start is not None:
        intervals.append((start, time[-1]))
    return intervals


def reset_overlap(time, up, dn, threshold):
    """Longest time that UP and DN are both high, in seconds."""
    up_intervals = high_intervals(time, up, threshold)
    dn_intervals = high_intervals(time, dn, threshold)
    if not up_intervals or not dn_intervals:
        raise MeasureError("overlap: UP or DN never goes high")
    longest = 0.0
    for up_start, up_end in up_intervals:
        for dn_start, dn_end in dn_intervals:
            longest = max(longest, min(up_end, dn_end) - max(up_start, dn_start))
    if longest <= 0:
        raise MeasureError("overlap: UP and DN are never high together")
    return longest


def mismatch_pct(up_current, dn_current):
    """Up less down, as a share of their mean."""
    if up_current <= 0 or dn_current <= 0:
        raise MeasureError(f"mismatch: currents {up_current}, {dn_current} must both be positive")
    return 100 * (up_current - dn_current) / (0.5 * (up_current + dn_current))


def measured(log, name):
    """Last value of an ngspice measure line 'name = value from= ... to= ...'."""
    pattern = re.compile(rf"^{re.escape(name)}\s*=\s*(\S+)", re.MULTILINE | re.IGNORECASE)
    matches = pattern.findall(log)
    if not matches:
        raise MeasureError(f"measure {name}: not in the log")
    try:
        value = float(matches[-1])
    except ValueError:
        raise MeasureError(f"measure {name}: unreadable value '{matches[-1]}'") from None
    if not math.isfinite(value):
        raise MeasureError(f"measure {name}: value is {value}")
    return value


SEARCH_LINE = re.compile(r"^\s*search\s+(\w+)\s+(\S+)\s+(\S+)\s*$", re.MULTILINE)


def search_points(log, label):
    """(offset, charge) pairs that the deck's search printed as 'search LABEL offset charge'."""
    points = []
    for match in SEARCH_LINE.finditer(log):
        if match.group(1) != label:
            continue
        try:
            points.append((float(match.group(2)), float(match.group(3))))
        except ValueError:
            raise MeasureError(f"search {label}: unreadable line '{match.group(0).strip()}'") from None
    if len(points) < 2:
        raise MeasureError(f"search {label}: {len(points)} points printed, at least 2 needed")
    return points


def near_zero(points, reach):
    """Offset of zero net charge from a few points on a nearly straight line.

    The zero is interpolated between the closest pair of points of opposite charge. Without a sign change it is
    extrapolated from the two points of smallest charge, and refused if it lies more than reach beyond the
    nearest point.
    """
    if len(points) < 2:
        raise MeasureError(f"search: {len(points)} points, at least 2 needed")
    ordered = sorted(points)
    for offset, charge in ordered:
        if not (math.isfinite(offset) and math.isfinite(charge)):
            raise MeasureError("search: not a number in the points")
    offsets = [offset for offset, _ in ordered]
    if len(set(offsets)) != len(offsets):
        raise MeasureError("search: two points at the same offset")
    slopes = [(q1 - q0) / (t1 - t0) for (t0, q0), (t1, q1) in zip(ordered, ordered[1:])]
    if not (all(slope > 0 for slope in slopes) or all(slope < 0 for slope in slopes)):
        raise MeasureError("search: the charge is not monotonic in the offset")

    # bracketed zero
    for offset, charge in ordered:
        if charge == 0:
            return offset
    pairs = [(a, b) for a, b in zip(ordered, ordered[1:]) if (a[1] < 0) != (b[1] < 0)]
    if pairs:
        (t0, q0), (t1, q1) = min(pairs, key=lambda pair: pair[1][0] - pair[0][0])
        return t0 - q0 * (t1 - t0) / (q1 - q0)

    # extrapolated zero, near the points only
    (t0, q0), (t1, q1) = sorted(sorted(ordered, key=lambda point: abs(point[1]))[:2])
    zero = t0 - q0 * (t1 - t0) / (q1 - q0)
    distance = min(abs(zero - offset) for offset in offsets)
    if distance > reach:
        raise MeasureError(f"search: the zero at {zero:.4g} s lies {distance:.3g} s beyond the points")
    return zero


def worst(values):
    """Key of the value of largest magnitude."""
    if not values:
        raise MeasureError("worst: no values")
    for key, value in values.items():
        if not math.isfinite(value):
            raise MeasureError(f"worst: {key} is {value}")
    return max(values, key=lambda key: abs(values[key]))


def frequency(time, values, threshold, skip_edges=2):
    """Mean frequency from rising crossings, leaving out the first edges."""
    intervals = high_intervals(time, values, threshold)
    starts = [start for start, _ in intervals if start > time[0]]
    starts = starts[skip_edges:]
    if len(starts) < 3:
        raise MeasureError(f"frequency: {len(starts)} rising edges after the first {skip_edges}, at least 3 needed")
    return (len(starts) - 1) / (starts[-1] - starts[0])


def gain(frequency_low, frequency_high, vtune_low, vtune_high):
    """Oscillator gain in Hz/V from two tuning points."""
    if vtune_high <= vtune_low:
        raise MeasureError("gain: tuning points must increase")
    if frequency_low <= 0 or frequency_high <= 0:
        raise MeasureError("gain: frequencies must be positive")
    return (frequency_high - frequency_low) / (vtune_high - vtune_low)


def _band_frequencies(frequencies):
    if not frequencies:
        raise MeasureError("bands: no frequencies")
    for band, hertz in frequencies.items():
        if int(band) != band or not 0 <= band < 32:
            raise MeasureError(f"bands: {band} is not a band code")
        if not (math.isfinite(hertz) and hertz > 0):
            raise MeasureError(f"bands: band {band} has frequency {hertz}")


def band_guess(frequencies, target):
    """Band whose frequency comes nearest target, from a line through 1/f squared against the code.

    1/f squared follows the tank's capacitance, which grows by one unit a code.
    """
    _band_frequencies(frequencies)
    if len(frequencies) < 2:
        raise MeasureError("bands: at least two bands are needed for a guess")
    codes = np.array(sorted(frequencies), dtype=float)
    inverse = np.array([frequencies[band] ** -2 for band in sorted(frequencies)])
    slope, intercept = np.polyfit(codes, inverse, 1)
    if slope <= 0:
        raise MeasureError("bands: the frequency does not fall as the code rises")
    code = (target ** -2 - intercept) / slope
    return int(min(31, max(0, round(code))))


def nearest_band(frequencies, target):
    """Measured band whose frequency lies nearest target."""
    _band_frequencies(frequencies)
    return min(sorted(frequencies), key=lambda band: abs(frequencies[band] - target))


def tuning_gain(points):
    """Larger magnitude of the two secant gains through three (vtune, frequency) points, in Hz/V."""
    if len(points) != 3:
        raise MeasureError(f"tuning: three points are needed, got {len(points)}")
    (v0, f0), (v1, f1), (v2, f2) = points
    below = gain(f0, f1, v0, v1)
    above = gain(f1, f2, v1, v2)
    if below <= 0 or above <= 0:
        raise MeasureError("tuning: the frequency does not rise with vtune")
    return max(below, above)


def dummy_offset(time, dummy, cp, start):
    """Time-weighted mean and the extreme of dummy less cp from start to the end of a record, in volts."""
    time, dummy = _waveform(time, dummy, "dummy")
    _, cp = _waveform(time, cp, "cp")
    keep = time >= start
    if np.count_nonzero(keep) < 4 or time[-1] - start <= 0:
        raise MeasureError(f"dummy: the record ends at {time[-1]:.3e} s, before {start:.3e} s")
    span = time[keep]
    difference = dummy[keep] - cp[keep]
    mean = np.sum(np.diff(span) * (difference[1:] + difference[:-1]) / 2) / (span[-1] - span[0])
    peak = difference[np.argmax(np.abs(difference))]
    return float(mean), float(peak)
