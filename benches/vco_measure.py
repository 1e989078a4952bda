"""Oscillator measurements"""

import re
from dataclasses import dataclass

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


# Kit devices of the oscillator, from its netlists

MOS_MODEL = re.compile(r"sky130_fd_pr__([np])fet_01v8(?:_lvt|_hvt)?$")
VARACTOR_MODEL = re.compile(r"sky130_fd_pr__cap_var(?:_lvt|_hvt)?$")
KIT_PREFIX = "sky130_fd_pr__"


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    nodes: tuple
    block: str


def spice_lines(text):
    """Lines of a netlist with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasureError("netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """{name: (ports, instances)} of every .subckt, each instance as (name, nodes, subcircuit or model).

    A subcircuit defined twice keeps its first definition, as ngspice does.
    """
    found = {}
    current = None
    instances = []
    for line in spice_lines(text):
        words = line.lower().split()
        if words[0] == ".subckt":
            if current is not None:
                raise MeasureError(f"subckt {words[1] if len(words) > 1 else '?'} opens inside {current}")
            if len(words) < 2:
                raise MeasureError("a .subckt line names no subcircuit")
            ports = []
            for word in words[2:]:
                if word == "params:" or "=" in word:
                    break
                ports.append(word)
            current = words[1]
            instances = []
            found.setdefault(current, (ports, instances))
        elif words[0] == ".ends":
            if current is None:
                raise MeasureError(".ends outside a subcircuit")
            current = None
        elif current is not None and words[0].startswith("x"):
            names = []
            for word in words[1:]:
                if "=" in word:
                    break
                names.append(word)
            if len(names) < 2:
                raise MeasureError(f"instance {words[0]} in {current} has no nodes or no subcircuit")
            instances.append((words[0], names[:-1], names[-1]))
    if current is not None:
        raise MeasureError(f"subckt {current} has no .ends")
    return found


def kit_devices(cells, top, nets, path, block=None):
    """Kit devices under subcircuit `top`, with their nodes as the deck names them.

    nets maps each port of `top` to the deck's node, and path is the instance path of `top` (xvco). Each device's
    block is the cell instantiated directly under `top` that holds it, or `top` for its own devices.
    """
    if top not in cells:
        raise MeasureError(f"no subcircuit {top} in the netlists")
    ports, instances = cells[top]
    if sorted(nets) != sorted(ports):
        raise MeasureError(f"{top} has ports {' '.join(ports)}, but {' '.join(sorted(nets))} are connected")

    def deck_node(node):
        if node in nets:
            return nets[node]
        return "0" if node in ("0", "gnd") else f"{path}.{node}"

    devices = []
    for name, nodes, target in instances:
        mapped = [deck_node(node) for node in nodes]
        if target.startswith(KIT_PREFIX):
            devices.append(Device(f"{path}.{name}", target, tuple(mapped), block or top))
        elif target in cells:
            inner_ports = cells[target][0]
            if len(inner_ports) != len(mapped):
                raise MeasureError(f"{name} in {top} connects {len(mapped)} nodes to the {len(inner_ports)} ports "
                                   f"of {target}")
            devices += kit_devices(cells, target, dict(zip(inner_ports, mapped)), f"{path}.{name}", block or target)
        else:
            raise MeasureError(f"{name} in {top} names {target}, which is neither a subcircuit nor a kit device")
    return devices


def stressed_devices(devices, varactors_needed=True):
    """1.8 V MOS devices as (name, polarity, drain, gate, source, bulk) and varactors as (name, gate, well)."""
    mos, varactors = [], []
    for device in devices:
        kind = MOS_MODEL.match(device.model)
        if kind:
            if len(device.nodes) != 4:
                raise MeasureError(f"{device.name} has {len(device.nodes)} nodes, 4 expected")
            mos.append((device.name, 1 if kind.group(1) == "n" else -1, *device.nodes))
        elif VARACTOR_MODEL.match(device.model):
            if len(device.nodes) != 3:
                raise MeasureError(f"{device.name} has {len(device.nodes)} nodes, 3 expected")
            varactors.append((device.name, device.nodes[0], device.nodes[1]))
    if not mos or (varactors_needed and not varactors):
        raise MeasureError(f"{len(mos)} 1.8 V MOS devices and {len(varactors)} varactors found")
    return mos, varactors


# Terminal voltages over a settled stretch

def worst(entries, lowest=False):
    """(value, name) of the largest value, or the smallest with lowest."""
    entries = list(entries)
    if not entries:
        raise MeasureError("no values to pick a worst from")
    for value, name in entries:
        if not np.isfinite(value):
            raise MeasureError(f"{name}: value {value} is not finite")
    pick = min if lowest else max
    return pick(entries, key=lambda entry: entry[0])


def node_wave(traces, node, selected):
    if node == "0":
        return np.zeros(np.count_nonzero(selected))
    if node not in traces:
        raise MeasureError(f"no trace of node {node}")
    wave = np.asarray(traces[node], dtype=float)
    if wave.shape != selected.shape:
        raise MeasureError(f"trace of node {node} has {wave.size} samples, {selected.size} expected")
    if not np.all(np.isfinite(wave[selected])):
        raise MeasureError(f"trace of node {node} is not all finite")
    return wave[selected]


def terminal_stress(traces, mos, varactors, start, stop):
    """Largest |Vgs|, |Vgd|, |Vds| and junction extremes of each MOS device, and the largest voltage across each
    varactor, from `start` to `stop`. With no varactors the varactor figure is left out.

    Junction bias is taken at both diffusions in the NMOS sense (bulk less diffusion, negated for PMOS), so that a
    positive value is forward bias. Returns {figure: (value, device)} for the worst device of each.
    """
    time = np.asarray(traces.get("time", []), dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise MeasureError("traces hold no time axis")
    if not start < stop:
        raise MeasureError(f"empty stretch from {start} s to {stop} s")
    selected = (time >= start) & (time <= stop)
    if np.count_nonzero(selected) < 2:
        raise MeasureError(f"fewer than two samples from {start} s to {stop} s")
    figures = {"vgs": [], "vgd": [], "vds": [], "junction_forward": [], "junction_reverse": [], "varactor": []}
    for name, polarity, drain, gate, source, bulk in mos:
        d, g, s, b = (node_wave(traces, node, selected) for node in (drain, gate, source, bulk))
        figures["vgs"].append((float(np.max(np.abs(g - s))), name))
        figures["vgd"].append((float(np.max(np.abs(g - d))), name))
        figures["vds"].append((float(np.max(np.abs(d - s))), name))
        junction = polarity * np.concatenate([b - s, b - d])
        figures["junction_forward"].append((float(np.max(junction)), name))
        figures["junction_reverse"].append((float(np.min(junction)), name))
    for name, gate, well in varactors:
        across = node_wave(traces, gate, selected) - node_wave(traces, well, selected)
        figures["varactor"].append((float(np.max(np.abs(across))), name))
    if not varactors:
        del figures["varactor"]
    return {figure: worst(entries, lowest=figure == "junction_reverse") for figure, entries in figures.items()}


def last_cycles(time, wave, cycles):
    """Start and end of the last `cycles` whole cycles of a differential wave."""
    crossings = rising_crossings(time, wave)
    if crossings.size < cycles + 1:
        raise MeasureError(f"{crossings.size} rising crossings, {cycles + 1} needed")
    return float(crossings[-cycles - 1]), float(crossings[-1])


# Band change against the settled band

def cycles_between(crossings, start, stop):
    """Oscillator cycles from start to stop, counting the fraction of a cycle at each end."""
    crossings = np.asarray(crossings, dtype=float)
    if crossings.ndim != 1 or crossings.size < 2 or np.any(np.diff(crossings) <= 0):
        raise MeasureError("crossings must be one increasing row of two or more")
    if not start < stop:
        raise MeasureError(f"window from {start} s to {stop} s is empty")
    if start < crossings[0] or stop > crossings[-1]:
        raise MeasureError(f"crossings from {crossings[0]} s to {crossings[-1]} s do not span {start} s to {stop} s")
    index = np.arange(crossings.size, dtype=float)
    return float(np.interp(stop, crossings, index) - np.interp(start, crossings, index))


def count_difference(changed, settled, start, simulated_stop, window_stop, tail, divide=4):
    """Count of the changed run less that of the settled run over one window, in prescaler counts.

    The window runs from start to window_stop. Up to simulated_stop both runs are counted cycle by cycle. The rest
    is the difference of their frequencies over the last `tail` before simulated_stop times the time left.
    Returns (simulated part, computed part).
    """
    if not start < simulated_stop <= window_stop:
        raise MeasureError(f"window times out of order: {start}, {simulated_stop}, {window_stop}")
    if not 0 < tail < simulated_stop - start:
        raise MeasureError(f"tail of {tail} s does not fit the simulated part")
    simulated = cycles_between(changed, start, simulated_stop) - cycles_between(settled, start, simulated_stop)
    simulated /= divide
    changed_hertz = cycles_between(changed, simulated_stop - tail, simulated_stop) / tail
    settled_hertz = cycles_between(settled, simulated_stop - tail, simulated_stop) / tail
    computed = (changed_hertz - settled_hertz) * (window_stop - simulated_stop) / divide
    return simulated, computed


def cycle_means(time, wave, crossings):
    """Midpoint and mean of wave over each cycle between successive crossings."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    crossings = np.asarray(crossings, dtype=float)
    if time.ndim != 1 or time.shape != wave.shape or time.size < 2:
        raise MeasureError("time and wave must be one row each, of equal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))):
        raise MeasureError("waveform is not all finite")
    if crossings.ndim != 1 or crossings.size < 2 or np.any(np.diff(crossings) <= 0):
        raise MeasureError("crossings must be one increasing row of two or more")
    if crossings[0] < time[0] or crossings[-1] > time[-1]:
        raise MeasureError("crossings lie outside the waveform")
    area = np.concatenate([[0.0], np.cumsum(0.5 * (wave[1:] + wave[:-1]) * np.diff(time))])
    at = np.interp(crossings, time, area)
    return 0.5 * (crossings[1:] + crossings[:-1]), np.diff(at) / np.diff(crossings)


def settle_time(time, wave, crossings, change, tolerance, tail):
    """Time from `change` until every later cycle mean of wave stays within tolerance of its final value.

    The final value is the mean of the cycles that end within the last `tail` of the crossings.
    """
    if not tolerance > 0:
        raise MeasureError(f"tolerance {tolerance} must be positive")
    middles, means = cycle_means(time, wave, crossings)
    ends = np.asarray(crossings, dtype=float)[1:]
    final_cycles = ends >= ends[-1] - tail
    after = middles > change
    if np.count_nonzero(after & ~final_cycles) < 1:
        raise MeasureError(f"no cycle between the change at {change} s and the final {tail} s")
    final = float(np.mean(means[final_cycles]))
    outside = np.flatnonzero(after & (np.abs(means - final) > tolerance))
    if outside.size == 0:
        return 0.0
    if final_cycles[outside[-1]]:
        raise MeasureError(f"still {abs(means[outside[-1]] - final):.3g} from its final value in the last {tail} s")
    return float(ends[outside[-1]] - change)
