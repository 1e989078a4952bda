"""Oscillator cycles in each divider period"""
from collections import namedtuple

import numpy as np

Count = namedtuple("Count", "counts errors")


class CountError(ValueError):
    pass


def _edge_array(values, name):
    try:
        edges = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise CountError(f"{name}: not a list of times") from None
    if edges.ndim != 1:
        raise CountError(f"{name}: expected one row of edge times, got shape {edges.shape}")
    if edges.size < 2:
        raise CountError(f"{name}: {edges.size} edges, at least 2 are needed")
    if not np.all(np.isfinite(edges)):
        raise CountError(f"{name}: edge times contain NaN or infinity")
    if np.any(np.diff(edges) <= 0):
        raise CountError(f"{name}: edge times do not increase")
    return edges


def edge_times(time, wave, threshold, rising=True):
    """Crossing times of wave through threshold, linearly interpolated between samples."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.ndim != 1 or time.shape != wave.shape:
        raise CountError(f"time and wave differ in shape: {time.shape} against {wave.shape}")
    if time.size < 2:
        raise CountError("a waveform needs at least 2 samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))):
        raise CountError("waveform contains NaN or infinity")
    if np.any(np.diff(time) <= 0):
        raise CountError("waveform time does not increase")
    if not wave.min() < threshold < wave.max():
        raise CountError(f"threshold {threshold} lies outside the waveform's range {wave.min()} to {wave.max()}")

    # Find samples on either side of each crossing
    above = wave > threshold
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])

    # Interpolate inside each bracketing interval
    t0, t1 = time[index], time[index + 1]
    v0, v1 = wave[index], wave[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def count_cycles(clock_edges, divider_edges, expected):
    """Oscillator rising edges in each divider period, and how many periods differ from expected.

    A period runs from one divider rising edge to the next and owns the clock edges after its start,
    up to and including its end.
    """
    clock = _edge_array(clock_edges, "oscillator edges")
    divider = _edge_array(divider_edges, "divider edges")
    expected = np.asarray(expected)
    if expected.ndim != 1 or expected.size != divider.size - 1:
        raise CountError(f"{divider.size - 1} divider periods but {expected.size} expected ratios")
    if not np.issubdtype(expected.dtype, np.number) or np.any(expected <= 0) or np.any(expected % 1):
        raise CountError("expected ratios must be positive integers")

    # Check that the clock covers every period without gaps
    if clock[0] > divider[0] or clock[-1] < divider[-1]:
        raise CountError("oscillator edges do not span the divider edges")
    first = max(np.searchsorted(clock, divider[0], side="right") - 1, 0)
    last = np.searchsorted(clock, divider[-1], side="left") + 1
    spacing = np.diff(clock[first:last + 1])
    period = np.median(spacing)
    if spacing.max() > 1.5 * period:
        raise CountError(f"oscillator edges have a gap of {spacing.max() / period:.2f} periods")
    if spacing.min() < 0.5 * period:
        raise CountError(f"oscillator edges have a glitch {spacing.min() / period:.2f} periods after an edge")

    # Count clock edges in each half-open period
    position = np.searchsorted(clock, divider, side="right")
    counts = np.diff(position)
    errors = int(np.count_nonzero(counts != expected.astype(int)))
    return Count(counts, errors)


def count_waves(time, clock_wave, divider_wave, threshold, expected):
    """count_cycles on two sampled waveforms, each taken at its rising crossings of threshold."""
    clock = edge_times(time, clock_wave, threshold, rising=True)
    divider = edge_times(time, divider_wave, threshold, rising=True)
    return count_cycles(clock, divider, expected)
