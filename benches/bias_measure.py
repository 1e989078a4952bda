"""Bias start-up measurement"""
import math

import numpy as np


class MeasureError(ValueError):
    pass


def _checked(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or values.shape != time.shape:
        raise MeasureError(f"time and values differ in shape: {time.shape} against {values.shape}")
    if time.size < 2:
        raise MeasureError("fewer than two samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasureError("samples are not all finite")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")
    return time, values


def final_value(time, values, tail):
    """Mean over the last `tail` seconds of the record."""
    time, values = _checked(time, values)
    if not 0 < tail < time[-1] - time[0]:
        raise MeasureError(f"tail of {tail} s does not fit a record of {time[-1] - time[0]} s")
    window = time >= time[-1] - tail
    if np.count_nonzero(window) < 2:
        raise MeasureError("fewer than two samples in the tail")
    return float(np.mean(values[window]))


def mean_between(time, values, start, stop):
    """Time-weighted mean of `values` from `start` to `stop`."""
    time, values = _checked(time, values)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"span {start} to {stop} s does not lie inside the record")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("fewer than two samples in the span")
    span_time = time[inside]
    return float(np.trapezoid(values[inside], span_time) / (span_time[-1] - span_time[0]))


def settle_time(time, values, start, final, band=0.10, hold=0.0):
    """Time from `start` until `values` enters final +- band*|final| for good.

    None if it never does, or if it stays inside for less than `hold` before the record ends.
    """
    time, values = _checked(time, values)
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"start {start} s lies outside the record")
    if final == 0 or not math.isfinite(final):
        raise MeasureError(f"final value {final} gives no band")
    after = time >= start
    outside = np.abs(values - final) > band * abs(final)
    outside_after = np.flatnonzero(outside & after)
    if outside_after.size == 0:
        return 0.0
    last = outside_after[-1]
    if last == time.size - 1:
        return None

    # Interpolate the band crossing after the last excursion
    limit = final + math.copysign(band * abs(final), values[last] - final)
    t0, t1 = time[last], time[last + 1]
    v0, v1 = values[last], values[last + 1]
    crossing = t1 if v1 == v0 else t0 + (limit - v0) * (t1 - t0) / (v1 - v0)
    crossing = min(max(crossing, t0), t1)
    if time[-1] - crossing < hold:
        return None
    return float(crossing - start)


def start_time(time, currents, start, tail, minimum, band=0.10):
    """Slowest output's settling time after `start`.

    Returns (slowest name, its time or None, per-output times, finals). An output must hold its band
    through the tail that sets its final value. One whose final value is below `minimum` never started.
    """
    if not currents:
        raise MeasureError("no output currents")
    times = {}
    finals = {}
    for name, values in currents.items():
        finals[name] = final_value(time, values, tail)
        if finals[name] < minimum:
            times[name] = None
        else:
            times[name] = settle_time(time, values, start, finals[name], band, hold=tail)
    unsettled = [name for name in times if times[name] is None]
    if unsettled:
        return unsettled[0], None, times, finals
    slowest = max(times, key=times.get)
    return slowest, times[slowest], times, finals
