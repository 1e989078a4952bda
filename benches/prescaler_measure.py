"""Prescaler speed measurements"""
from dataclasses import dataclass, field

import numpy as np

import traces

LOW_LEVEL = 0.2
HIGH_LEVEL = 0.8


class MeasureError(ValueError):
    pass


@dataclass
class Edges:
    rising: np.ndarray
    runts: int


@dataclass
class Case:
    modulus: int
    counts: list
    tail: int
    missing_ck: int
    runts: int
    error: int
    passed: bool
    delay: float = float("nan")
    swing: float = float("nan")


@dataclass
class Search:
    f_max: float
    first_fail: float
    trials: list = field(default_factory=list)


def edges(time, values, vdd, name="signal"):
    """Rising crossings of mid-rail, and the count of excursions that miss 20 or 80 % of the supply.

    An excursion is the stretch between two crossings of mid-rail. A high one must reach HIGH_LEVEL and a low one
    LOW_LEVEL of the supply, or it counts as a runt. The stretches before the first and after the last crossing are
    not judged, because the record cuts them.
    """
    time, values = traces.checked(time, values, name, 4, MeasureError)
    if not vdd > 0:
        raise MeasureError(f"{name}: supply {vdd} is not positive")
    middle = 0.5 * vdd
    above = values > middle
    changes = np.nonzero(above[1:] != above[:-1])[0]

    # interpolate each crossing of mid-rail
    t0, t1 = time[changes], time[changes + 1]
    v0, v1 = values[changes], values[changes + 1]
    crossings = t0 + (middle - v0) * (t1 - t0) / (v1 - v0)
    rising = crossings[above[changes + 1]]

    # judge each whole excursion
    runts = 0
    for start, stop in zip(changes[:-1], changes[1:]):
        stretch = values[start + 1:stop + 1]
        if above[start + 1]:
            runts += int(stretch.max() < HIGH_LEVEL * vdd)
        else:
            runts += int(stretch.min() > LOW_LEVEL * vdd)
    return Edges(rising, runts)


def judge(time, ck, out, vdd, frequency, modulus, settle, periods):
    """Whether one start state counts right: every output period after `settle` holds `modulus` ck cycles.

    A case fails on a wrong count, on fewer than `periods` periods, on a stretch after the last output edge that is
    already longer than a period, on
    ck edges fewer than the source's own, and on a runt of either signal after `settle`. error is the largest
    distance in cycles from the modulus, at least 1 on a failure.
    """
    if modulus < 1 or periods < 1 or not frequency > 0:
        raise MeasureError("judge: modulus, periods and frequency must be positive")
    time, ck = traces.checked(time, ck, "ck", 4, MeasureError)
    time, out = traces.checked(time, out, "ps_out", 4, MeasureError)
    window = time > settle
    if np.count_nonzero(window) < 4:
        raise MeasureError("judge: settle leaves no record")
    expected = int(np.floor((time[-1] - settle) * frequency))
    if expected < (periods + 1) * modulus:
        raise MeasureError(f"judge: {expected} ck cycles after settle cannot hold {periods} periods of {modulus}")

    # find the edges after the settling allowance
    ck_edges = edges(time[window], ck[window], vdd, "ck")
    out_edges = edges(time[window], out[window], vdd, "ps_out")
    ck_rising, out_rising = ck_edges.rising, out_edges.rising

    # count ck cycles in each output period
    index = np.searchsorted(ck_rising, out_rising, side="right")
    counts = [int(count) for count in np.diff(index)]
    # Count the tail only up to two cycles before the record ends, because an output edge due after the end would
    # otherwise read as missing.
    closed = np.searchsorted(ck_rising, time[-1] - 2 / frequency, side="right")
    tail = max(0, int(closed - (index[-1] if out_rising.size else 0)))
    missing = max(0, expected - 1 - int(ck_rising.size))
    runts = ck_edges.runts + out_edges.runts

    # take the worst distance from the modulus
    error = max([abs(count - modulus) for count in counts] + [tail - modulus, 0])
    passed = (len(counts) >= periods and error == 0 and missing == 0 and runts == 0)
    if not passed:
        error = max(error, 1)

    # measure the delay and the output swing
    delay = float("nan")
    timed = index > 0
    if np.any(timed):
        delay = float(np.mean(out_rising[timed] - ck_rising[index[timed] - 1]))
    swing = float(out[window].max() - out[window].min())
    return Case(modulus, counts, tail, missing, runts, error, passed, delay, swing)


def worst(cases):
    """Index of the case with the largest error, then the least swing; the first of equals."""
    if not cases:
        raise MeasureError("worst: no cases")
    keys = [(-case.error, case.swing if np.isfinite(case.swing) else -np.inf) for case in cases]
    return min(range(len(cases)), key=lambda index: keys[index])


def search(passes, start, step, bisections, floor, ceiling):
    """Highest passing frequency below the lowest failing one found, in fixed steps and then a fixed bisection.

    From `start` the frequency rises by `step` until a failure (or falls until a pass), and the interval is then
    halved `bisections` times. f_max is 0 when nothing passes down to `floor`, and `ceiling` with first_fail nan
    when nothing fails up to it.
    """
    if not (0 < floor <= start <= ceiling) or step <= 0 or bisections < 0:
        raise MeasureError("search: needs 0 < floor <= start <= ceiling, a positive step and bisections >= 0")
    trials = []

    def trial(frequency):
        result = bool(passes(frequency))
        trials.append((frequency, result))
        return result

    # step to the first change
    low = high = None
    if trial(start):
        low = start
        while high is None:
            frequency = low + step
            if frequency > ceiling * (1 + 1e-9):
                return Search(low, float("nan"), trials)
            if trial(frequency):
                low = frequency
            else:
                high = frequency
    else:
        high = start
        while low is None:
            frequency = high - step
            if frequency < floor * (1 - 1e-9):
                return Search(0.0, high, trials)
            if trial(frequency):
                low = frequency
            else:
                high = frequency

    # halve the interval
    for _ in range(bisections):
        middle = 0.5 * (low + high)
        if trial(middle):
            low = middle
        else:
            high = middle
    return Search(low, high, trials)
