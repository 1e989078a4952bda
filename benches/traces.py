"""Sampled traces"""
import numpy as np


def checked(time, values, name, least, error):
    """Time and values as float arrays, after the checks that every measurement of a trace needs.

    Raises `error`, the caller's own exception class, on unequal shapes, fewer than `least` samples, a sample that is
    not finite or a time that does not increase.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or values.shape != time.shape:
        raise error(f"{name}: time and values differ in shape")
    if time.size < least:
        raise error(f"{name}: fewer than {least} samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise error(f"{name}: samples are not all finite")
    if np.any(np.diff(time) <= 0):
        raise error(f"{name}: time does not increase")
    return time, values
