"""Loop measurements: phase error per reference cycle, modulator phase, residual and power"""
import numpy as np


class MeasurementError(ValueError):
    pass


def _edges(name, values):
    edges = np.asarray(values, dtype=float)
    if edges.ndim != 1 or edges.size == 0:
        raise MeasurementError(f"{name}: no edges")
    if not np.all(np.isfinite(edges)):
        raise MeasurementError(f"{name}: edge times are not finite")
    if np.any(np.diff(edges) <= 0):
        raise MeasurementError(f"{name}: edge times are not increasing")
    return edges


def phase_errors(ref_edges, div_edges, period):
    """Divider edge less reference edge, for each reference edge, from the nearest divider edge.

    Each reference edge must have exactly one divider edge within half a reference period.
    """
    ref_edges = _edges("reference", ref_edges)
    div_edges = _edges("divider", div_edges)
    errors = []
    for edge in ref_edges:
        near = div_edges[np.abs(div_edges - edge) < period / 2]
        if near.size != 1:
            raise MeasurementError(f"reference edge at {edge:.4e} s has {near.size} divider edges within half a period")
        errors.append(near[0] - edge)
    return np.array(errors)


def enable_moment(previous_divider, first_reference, margin):
    """Moment to enable the pump and release the detector, midway from a divider edge to the first reference edge.

    The detector is held in reset until then, so the first edges it sees are that reference edge and the divider
    edge that follows it.
    """
    if not (np.isfinite(previous_divider) and np.isfinite(first_reference)):
        raise MeasurementError("enable: edge times are not finite")
    moment = (previous_divider + first_reference) / 2
    if moment - previous_divider < margin:
        raise MeasurementError(f"enable: {(first_reference - previous_divider) * 1e9:.2f} ns from the divider edge to "
                               f"the reference edge, less than twice the {margin * 1e9:.2f} ns margin")
    return float(moment)


def pump_charge(errors, up, down, overlap, offset, period):
    """Net charge of each cycle under the model's pump law, for phase errors (divider less reference)."""
    errors = np.asarray(errors, dtype=float)
    return up * (np.maximum(errors, 0) + overlap) - down * (np.maximum(-errors, 0) + overlap) - offset * period


def balance_error(phases, up, down, overlap, offset, period, span=None):
    """Phase error at the first cycle for which the pump's net charge over cycles with the given modulator
    phases is zero, so that the filter holds its preset on average."""
    phases = np.asarray(phases, dtype=float)
    values = (up, down, overlap, offset, period)
    if phases.ndim != 1 or phases.size == 0 or not np.all(np.isfinite(phases)):
        raise MeasurementError("balance: modulator phases missing or not finite")
    if not all(np.isfinite(value) and value > 0 for value in values):
        raise MeasurementError("balance: pump currents, overlap, offset and period must be positive")
    span = period if span is None else span

    def total(error):
        return float(np.sum(pump_charge(error + phases, up, down, overlap, offset, period)))

    low, high = -span - np.max(phases), span - np.min(phases)
    if total(low) >= 0 or total(high) <= 0:
        raise MeasurementError("balance: the pump's charge does not change sign within a period")
    for _ in range(100):
        middle = (low + high) / 2
        if total(middle) > 0:
            high = middle
        else:
            low = middle
    return (low + high) / 2


def modulator_phase(ratios, mean_ratio, period):
    """Divider edge displacement that the ratio sequence alone causes, with the oscillator at mean_ratio / period.

    ratios[k] is the count of the divider period that ends at divider edge k + 1, and the result is zero at edge 0.
    """
    ratios = np.asarray(ratios, dtype=float)
    if ratios.ndim != 1 or ratios.size == 0 or not np.all(np.isfinite(ratios)):
        raise MeasurementError("modulator ratios missing or not finite")
    oscillator_period = period / mean_ratio
    return np.concatenate(([0.0], oscillator_period * np.cumsum(ratios - mean_ratio)))


def residual_pct(errors, step_index, step, before=3, after=10):
    """Share of a reference phase step left after `after` cycles, from errors less their pre-step mean.

    The step delays the reference edge with index step_index and every later one by `step` seconds, which lowers
    the phase error by `step` until the loop corrects it.
    """
    errors = np.asarray(errors, dtype=float)
    if step <= 0:
        raise MeasurementError("step must be positive")
    if step_index < before or step_index + after >= errors.size:
        raise MeasurementError(f"need {before} cycles before and {after} after the step, have {errors.size} in all")
    baseline = np.mean(errors[step_index - before:step_index])
    return 100.0 * (baseline - errors[step_index + after]) / step


def mean_power(time, current, vdd, start, stop):
    """Supply power averaged from start to stop, from the current delivered by the supply."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.size != current.size or time.size < 2:
        raise MeasurementError("power: time and current differ in length or are empty")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError("power: no samples in the window")
    t = time[inside]
    return vdd * np.trapezoid(current[inside], t) / (t[-1] - t[0])


def _subcircuits(text):
    """Body lines of every .subckt in a netlist, continuation lines joined."""
    joined = []
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("+") and joined:
            joined[-1] += " " + stripped[1:]
        elif stripped and not stripped.startswith("*"):
            joined.append(stripped)
    bodies, name = {}, None
    for line in joined:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            name = words[1].lower()
            bodies[name] = []
        elif keyword == ".ends":
            name = None
        elif name is not None:
            bodies[name].append(words)
    return bodies


def device_count(text, top):
    """Devices in subcircuit `top`, flattened: every element, with kit primitives counted once each."""
    bodies = _subcircuits(text)
    memo = {}

    def count(name, path):
        if name in path:
            raise MeasurementError(f"subcircuit {name} instantiates itself")
        if name not in bodies:
            raise MeasurementError(f"subcircuit {name} is not defined")
        if name not in memo:
            total = 0
            for words in bodies[name]:
                kind = words[0][0].lower()
                if kind == ".":
                    continue
                if kind != "x":
                    total += 1
                    continue
                target = next((word.lower() for word in words[1:] if "=" not in word and word.lower() in bodies), None)
                model = next((word.lower() for word in words[1:] if word.lower().startswith("sky130_fd_pr__")), None)
                if target is not None:
                    total += count(target, path | {name})
                elif model is not None:
                    total += 1
                else:
                    raise MeasurementError(f"instance {words[0]} in {name} names no known subcircuit or kit device")
            memo[name] = total
        return memo[name]

    return count(top.lower(), frozenset())
