"""Tuning monitor measurements"""
import numpy as np

import traces


class MeasureError(ValueError):
    pass


def _trace(time, values, name):
    return traces.checked(time, values, name, 2, MeasureError)


def _span(time, start, stop, name):
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"{name}: span {start:.4e} to {stop:.4e} s does not lie inside the record")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"{name}: fewer than two samples in the span")
    return inside


def crossings(time, values, level, start, stop, name="trace"):
    """Times at which `values` crosses `level` inside the span, each with +1 rising or -1 falling."""
    time, values = _trace(time, values, name)
    inside = np.flatnonzero(_span(time, start, stop, name))
    found = []
    for index in inside[:-1]:
        before, after = values[index] - level, values[index + 1] - level
        if (before < 0 <= after) or (before >= 0 > after):
            share = before / (before - after)
            found.append((float(time[index] + share * (time[index + 1] - time[index])), 1 if after >= 0 else -1))
    return found


def single_edge(time, output, half, start, stop, direction, name="output"):
    """Time of the one crossing of half supply that an output makes in a span, and how many more it made.

    A span with no edge in the expected direction, or whose first edge goes the other way, raises.
    """
    edges = crossings(time, output, half, start, stop, name)
    if not edges:
        raise MeasureError(f"{name}: no edge from {start:.4e} to {stop:.4e} s")
    if edges[0][1] != direction:
        raise MeasureError(f"{name}: first edge from {start:.4e} s goes the wrong way")
    return edges[0][0], len(edges) - 1


def threshold(time, vtune, output, half, start, stop, direction, name="output"):
    """vtune where the output's edge falls during a slow ramp, and the count of extra edges in the span."""
    time, vtune = _trace(time, vtune, "vtune")
    at, extra = single_edge(time, output, half, start, stop, direction, name)
    return float(np.interp(at, time, vtune)), extra


def delay(time, vtune, output, edge, half, start, stop, direction, name="output"):
    """Time from vtune's crossing of a window edge to the output's crossing of half supply, in a step's span."""
    steps = crossings(time, vtune, edge, start, stop, "vtune")
    if not steps:
        raise MeasureError(f"vtune: does not cross {edge:.4f} V from {start:.4e} to {stop:.4e} s")
    at, _ = single_edge(time, output, half, steps[0][0], stop, direction, name)
    return at - steps[0][0]


def level(time, output, start, stop, name="output"):
    """Lowest and highest value of an output over a hold."""
    time, output = _trace(time, output, name)
    inside = _span(time, start, stop, name)
    return float(output[inside].min()), float(output[inside].max())


def mean(time, values, start, stop, name="trace"):
    """Time-weighted mean over a span."""
    time, values = _trace(time, values, name)
    inside = _span(time, start, stop, name)
    return float(np.trapezoid(values[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def worst_share_error(thresholds, edge_share, vdd):
    """Name and size of the threshold farthest from its window edge, in shares of the supply."""
    if not thresholds:
        raise MeasureError("no thresholds to compare")
    if not vdd > 0:
        raise MeasureError(f"supply of {vdd} V")
    errors = {name: abs(value / vdd - edge_share) for name, value in thresholds.items()}
    name = max(errors, key=errors.get)
    return name, errors[name]
