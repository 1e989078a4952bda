"""Model measurements: records, lock time, tank gain, spurs and step response"""
import math
from pathlib import Path

import numpy as np

import oscillator_fit

COLUMNS = ("cycle", "t_ref", "div_edges", "t_div", "phase_cycles", "vtune", "up_width", "dn_width", "lock", "status",
           "band", "pump_code", "in_window")
PARAMETER_KEYS = ("corner", "vdd", "vco_inductance", "vco_c_fixed", "vco_c_unit", "vco_tune_v", "vco_tune_c",
                  "vco_lock_band", "vco_start", "divider_delay", "pump_up", "pump_down", "pump_offset",
                  "pump_code_fit", "pump_overlap", "window_delay", "filter_r1", "filter_c1", "filter_c2",
                  "filter_r3", "filter_c3", "bias_start", "monitor_low_v", "monitor_high_v", "monitor_delay")
LIST_KEYS = ("vco_tune_v", "vco_tune_c")
INTEGER_KEYS = ("vco_lock_band", "pump_code_fit")
STATE_SHIFT = 8


class MeasurementError(ValueError):
    pass


def read_parameters(path):
    """Model parameters file as a dict: lists as arrays, the corner as text, every other key as a float."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"parameters: no file {path}")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        key, equals, value = (part.strip() for part in line.partition("="))
        if not equals or not key or not value:
            raise MeasurementError(f"parameters line {number}: not 'name = value'")
        if key in values:
            raise MeasurementError(f"parameters: {key} given twice")
        if key not in PARAMETER_KEYS:
            raise MeasurementError(f"parameters: unknown key {key}")
        if key == "corner":
            values[key] = value
            continue
        try:
            numbers = [float(word) for word in value.split()]
        except ValueError:
            raise MeasurementError(f"parameters line {number}: {key} is not a number") from None
        if key in LIST_KEYS:
            values[key] = np.array(numbers)
        elif len(numbers) != 1:
            raise MeasurementError(f"parameters: {key} needs one value")
        else:
            values[key] = numbers[0]
    missing = [key for key in PARAMETER_KEYS if key not in values]
    if missing:
        raise MeasurementError("parameters: missing " + ", ".join(missing))
    if values["vco_tune_v"].size < 5 or values["vco_tune_v"].size != values["vco_tune_c"].size:
        raise MeasurementError("parameters: vco_tune_v and vco_tune_c need five or more values each, as many")
    if np.any(np.diff(values["vco_tune_v"]) <= 0):
        raise MeasurementError("parameters: vco_tune_v is not ascending")
    return values


def write_parameters(path, values, notes=(), complete=True):
    """Write a parameters file in the order of PARAMETER_KEYS, with notes as comments first.

    With complete False a missing key is left out, so that a partial fit can still be read."""
    lines = [f"# {note}" for note in notes]
    for key in PARAMETER_KEYS:
        if key not in values and not complete:
            continue
        if key not in values:
            raise MeasurementError(f"parameters: {key} missing")
        value = values[key]
        if key == "corner":
            lines.append(f"{key} = {value}")
        elif key in LIST_KEYS:
            lines.append(f"{key} = " + " ".join(f"{float(item):.6e}" for item in value))
        elif key in INTEGER_KEYS:
            if float(value) != round(float(value)):
                raise MeasurementError(f"parameters: {key} is not a whole number")
            lines.append(f"{key} = {round(float(value))}")
        else:
            lines.append(f"{key} = {float(value):.6e}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_records(path):
    """Per-reference-cycle records of one model run, as arrays by column name."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"records: no file {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if line.startswith("#") or not line.strip():
            continue
        words = line.split()
        if len(words) != len(COLUMNS):
            raise MeasurementError(f"records line {number}: {len(words)} fields, expected {len(COLUMNS)}")
        try:
            row = [float(word) if name != "status" else float(int(word, 16)) for name, word in zip(COLUMNS, words)]
        except ValueError:
            raise MeasurementError(f"records line {number}: a field is not a number") from None
        rows.append(row)
    if not rows:
        raise MeasurementError(f"records: {path} holds no cycle")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasurementError("records: a value is not finite")
    records = {name: table[:, index] for index, name in enumerate(COLUMNS)}
    if np.any(np.diff(records["cycle"]) != 1):
        raise MeasurementError("records: cycles are not consecutive")
    records["state"] = (records["status"].astype(int) >> STATE_SHIFT) & 0xF
    return records


def phase_errors(records):
    """Divider edge less reference edge for each cycle, NaN where the cycle has no single divider edge."""
    single = records["div_edges"] == 1
    return np.where(single, records["t_div"] - records["t_ref"], np.nan)


def frequency_error(phase_cycles, ratio, window):
    """Frequency error of each window of `window` reference cycles ending at each cycle, as a fraction."""
    phase_cycles = np.asarray(phase_cycles, dtype=float)
    if window < 1 or phase_cycles.size <= window:
        raise MeasurementError("frequency error: fewer cycles than one window")
    return (phase_cycles[window:] - phase_cycles[:-window]) / (ratio * window) - 1.0


def lock_time(times, phase_cycles, lock, ratio, window, tolerance=1e-6, hold=None):
    """Time from which the lock output stays asserted and the frequency, averaged over `window` reference
    cycles, stays within `tolerance` to the end of the run.

    The run must hold both for `hold` cycles (two windows unless given) after that time, or no lock is found.
    """
    times = np.asarray(times, dtype=float)
    lock = np.asarray(lock) > 0.5
    error = frequency_error(phase_cycles, ratio, window)
    hold = 2 * window if hold is None else hold
    good = np.zeros(times.size, dtype=bool)
    good[window:] = (np.abs(error) <= tolerance) & lock[window:]
    bad = np.nonzero(~good)[0]
    first = 0 if bad.size == 0 else bad[-1] + 1
    if first >= times.size or times.size - first < hold:
        raise MeasurementError(f"no lock held for {hold} cycles before the end of the run")
    return times[first]


def least(figures):
    """The least of named figures, with its name; an empty or non-finite set fails."""
    _check_figures(figures)
    name = min(figures, key=figures.get)
    return name, figures[name]


def most(figures):
    """The largest of named figures, with its name; an empty or non-finite set fails."""
    _check_figures(figures)
    name = max(figures, key=figures.get)
    return name, figures[name]


def _check_figures(figures):
    if not figures:
        raise MeasurementError("no figure to choose from")
    for name, value in figures.items():
        if not np.isfinite(value):
            raise MeasurementError(f"figure at {name} is not finite")


def first_lock(lock):
    """Index of the first cycle where the lock output is asserted."""
    asserted = np.flatnonzero(np.asarray(lock) > 0.5)
    if asserted.size == 0:
        raise MeasurementError("lock never asserts")
    return int(asserted[0])


def lock_entry_error(phase_cycles, lock, ratio, window):
    """Frequency error, averaged over the `window` reference cycles up to the cycle where lock first asserts,
    and that cycle's index."""
    first = first_lock(lock)
    if first < window:
        raise MeasurementError(f"lock asserts at cycle {first}, before one window of {window} cycles")
    error = frequency_error(np.asarray(phase_cycles, dtype=float)[first - window:first + 1], ratio, window)
    return float(error[0]), first


def lock_frequency_error(phase_cycles, lock, ratio, window):
    """Largest frequency error over every window of `window` reference cycles that starts at or after the cycle
    where lock first asserts, as a signed fraction, with the cycle where that window starts.

    Every window to the end of the run counts, whether lock stays asserted or not.
    """
    phase_cycles = np.asarray(phase_cycles, dtype=float)
    if phase_cycles.ndim != 1 or phase_cycles.shape != np.shape(lock):
        raise MeasurementError("lock frequency: phase and lock differ in length")
    if not np.all(np.isfinite(phase_cycles)):
        raise MeasurementError("lock frequency: a phase is not finite")
    first = first_lock(lock)
    if phase_cycles.size - 1 - first < window:
        raise MeasurementError(f"lock asserts at cycle {first}, too late for one window of {window} cycles "
                               "before the end of the run")
    error = frequency_error(phase_cycles[first:], ratio, window)
    worst = int(np.argmax(np.abs(error)))
    return float(error[worst]), first + worst


def ratio_setting(ratio, modulus):
    """Nint, K and M for a ratio that is a whole number of 1/modulus, K = 0 for an integer ratio."""
    if not (isinstance(modulus, int) and 2 <= modulus <= 0xFFFF):
        raise MeasurementError(f"modulus {modulus!r} outside 2 to 65535")
    if not (isinstance(ratio, (int, float)) and math.isfinite(ratio) and ratio > 0):
        raise MeasurementError(f"ratio {ratio!r} is not a positive number")
    steps = round(ratio * modulus)
    if abs(steps - ratio * modulus) > 1e-6:
        raise MeasurementError(f"ratio {ratio} is not a whole number of 1/{modulus}")
    nint, num = divmod(steps, modulus)
    return int(nint), int(num), modulus


def coupling_waveform(time, tank, clock, samples=256, settle=0.5):
    """The clock's AC waveform over one cycle, at `samples` phases from the tank's rising zero crossing.

    Each cycle after the first `settle` share of the run is resampled on its own phase grid and the cycles are
    averaged, so the harmonics are kept. Returns the waveform less its mean, in volts.
    """
    time = np.asarray(time, dtype=float)
    tank = np.asarray(tank, dtype=float)
    clock = np.asarray(clock, dtype=float)
    if time.ndim != 1 or time.shape != tank.shape or time.shape != clock.shape or time.size < 4:
        raise MeasurementError("coupling waveform: time, tank and clock must be equal, one-dimensional and long")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(tank)) and np.all(np.isfinite(clock))):
        raise MeasurementError("coupling waveform: values are not all finite")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("coupling waveform: time does not increase")
    if samples < 8:
        raise MeasurementError("coupling waveform: needs 8 samples or more")
    below = tank[:-1] <= 0
    index = np.flatnonzero(below & (tank[1:] > 0))
    crossings = time[index] - tank[index] * (time[index + 1] - time[index]) / (tank[index + 1] - tank[index])
    crossings = crossings[crossings >= time[0] + settle * (time[-1] - time[0])]
    if crossings.size < 3:
        raise MeasurementError(f"coupling waveform: {crossings.size} settled tank cycles, at least 3 needed")
    periods = np.diff(crossings)
    if np.ptp(periods) > 0.05 * np.mean(periods):
        raise MeasurementError("coupling waveform: the tank's period is not steady")
    grid = np.arange(samples) / samples
    cycles = [np.interp(start + grid * length, time, clock) for start, length in zip(crossings[:-1], periods)]
    wave = np.mean(cycles, axis=0)
    if np.ptp(wave) <= 0:
        raise MeasurementError("coupling waveform: the clock does not switch")
    return wave - np.mean(wave)


def coupling_table(wave, cc, total, slew):
    """Shift in seconds of a rising divider edge for each point of the coupled clock waveform.

    The clock reaches the divider output through cc over the node's whole capacitance, with the driver's impedance
    taken as infinite, and the added voltage moves the threshold crossing by its value over the edge's slew. A
    positive voltage on a rising edge makes it early, so the shift is negative.
    """
    wave = np.asarray(wave, dtype=float)
    for name, value in (("cc", cc), ("total", total), ("slew", slew)):
        if not (math.isfinite(value) and value > 0):
            raise MeasurementError(f"coupling table: {name} must be positive, not {value!r}")
    if cc > total:
        raise MeasurementError(f"coupling table: cc {cc:.3e} F is more than the node's total {total:.3e} F")
    if wave.ndim != 1 or wave.size < 8 or not np.all(np.isfinite(wave)):
        raise MeasurementError("coupling table: the waveform needs 8 or more finite samples")
    return -cc / total * wave / slew


def spice_value(text):
    """A SPICE number with an optional scale suffix and unit, such as 0.21f or 1.5fF."""
    try:
        return oscillator_fit.spice_number(text)
    except oscillator_fit.FitError as error:
        raise MeasurementError(str(error)) from None


def subckt_lines(netlist_text, cell):
    """Ports and body lines of the one subcircuit `cell`, continuation lines joined and comments dropped."""
    try:
        lines = oscillator_fit.spice_lines(netlist_text)
    except oscillator_fit.FitError as error:
        raise MeasurementError(str(error)) from None
    found, inside, body, ports = 0, False, [], []
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell:
            found += 1
            inside = True
            ports = [word.lower() for word in words[2:] if "=" not in word and word.lower() != "params:"]
        elif keyword == ".subckt" and inside:
            raise MeasurementError(f"subckt {cell}: a subcircuit inside it, where the extraction is flat")
        elif keyword == ".ends" and inside:
            inside = False
        elif inside:
            body.append(words)
    if found == 0:
        raise MeasurementError(f"the netlist holds no subckt {cell}")
    if found > 1:
        raise MeasurementError(f"the netlist holds subckt {cell} {found} times")
    if inside:
        raise MeasurementError(f"subckt {cell} has no .ends")
    return ports, body


def cell_capacitors(netlist_text, cell="prescaler"):
    """Every capacitor of one subcircuit as (net, net, farads), with its ports; a garbled line raises."""
    ports, body = subckt_lines(netlist_text, cell)
    capacitors = []
    for words in body:
        if not words[0].lower().startswith("c"):
            continue
        if len(words) < 4:
            raise MeasurementError(f"subckt {cell}: capacitor line {' '.join(words)!r} has no value")
        value_text = words[3].split("=", 1)[1] if words[3].lower().startswith("c=") else words[3]
        value = spice_value(value_text)
        if not (math.isfinite(value) and value >= 0):
            raise MeasurementError(f"subckt {cell}: capacitor {words[0]} of {value_text} is not a capacitance")
        capacitors.append((words[1].lower(), words[2].lower(), value))
    return ports, capacitors


def prescaler_coupling(netlist_text, cell="prescaler", clock="ck", output="ps_out"):
    """Capacitance between the clock and output nets, and every capacitance on the output, inside one subcircuit.

    Returns (coupling, on_output, coupling_count, output_count) in farads and capacitors. Each capacitor between
    the two nets counts in both sums, whatever its node order.
    """
    ports, capacitors = cell_capacitors(netlist_text, cell)
    for net in (clock, output):
        if net not in ports:
            raise MeasurementError(f"subckt {cell} has no port {net}")
    coupling, on_output, coupling_count, output_count = 0.0, 0.0, 0, 0
    for first, second, value in capacitors:
        nodes = {first, second}
        if output in nodes and len(nodes) == 2:
            on_output += value
            output_count += 1
            if clock in nodes:
                coupling += value
                coupling_count += 1
    return coupling, on_output, coupling_count, output_count


def coupling_through_cell(netlist_text, cell="prescaler", clock="ck", output="ps_out", held=("vdd", "vss", "mc")):
    """Capacitance from the clock to the output with every net of the cell but the held ones left floating.

    The capacitor network is reduced to the two nets (the Schur complement of the floating nets), so the result
    holds the direct capacitors and every path through the cell's own nets. Nets that the levels above drive are
    held at AC ground. Floating nets pass the most charge, so this bounds the passive coupling from above.
    """
    ports, capacitors = cell_capacitors(netlist_text, cell)
    for net in (clock, output):
        if net not in ports:
            raise MeasurementError(f"subckt {cell} has no port {net}")
    nets = sorted({net for first, second, _ in capacitors for net in (first, second)} - set(held) - {clock, output})
    order = [clock, output] + nets
    index = {net: position for position, net in enumerate(order)}
    matrix = np.zeros((len(order), len(order)))
    for first, second, value in capacitors:
        for net, other in ((first, second), (second, first)):
            if net in index:
                matrix[index[net], index[net]] += value
                if other in index and other != net:
                    matrix[index[net], index[other]] -= value
    kept, floating = matrix[:2, :2], matrix[2:, 2:]
    if nets:
        if np.any(np.diag(floating) <= 0):
            raise MeasurementError(f"subckt {cell}: a floating net holds no capacitance")
        kept = kept - matrix[:2, 2:] @ np.linalg.solve(floating, matrix[2:, :2])
    coupling = float(-kept[0, 1])
    if not (math.isfinite(coupling) and coupling >= -1e-24):
        raise MeasurementError(f"subckt {cell}: the reduced coupling {coupling!r} is not a capacitance")
    return max(coupling, 0.0)


def edge_slews(time, wave, vdd, settle=0.5, low=0.4, high=0.6):
    """Mean slew in V/s of the rising and of the falling edges, from their crossings of low and high shares of vdd
    in the last (1 - settle) of the run."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.ndim != 1 or time.shape != wave.shape or time.size < 4:
        raise MeasurementError("edge slews: time and wave must be equal, one-dimensional and long")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))):
        raise MeasurementError("edge slews: values are not all finite")
    if not (wave.min() < low * vdd and wave.max() > high * vdd):
        raise MeasurementError("edge slews: the wave does not swing across both levels")
    start = time[0] + settle * (time[-1] - time[0])

    def crossings(level, rising):
        above = wave > level
        index = np.flatnonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))
        found = time[index] + (level - wave[index]) * (time[index + 1] - time[index]) / (
            wave[index + 1] - wave[index])
        return found[found >= start]

    slews = []
    for rising in (True, False):
        first = crossings((low if rising else high) * vdd, rising)
        second = crossings((high if rising else low) * vdd, rising)
        pairs = [(begin, second[np.searchsorted(second, begin)]) for begin in first
                 if np.searchsorted(second, begin) < second.size]
        durations = np.array([end - begin for begin, end in pairs])
        if durations.size == 0:
            raise MeasurementError(f"edge slews: no settled {'rising' if rising else 'falling'} edge")
        if np.any(durations <= 0) or np.ptp(durations) > 0.5 * np.mean(durations):
            raise MeasurementError("edge slews: the edges differ too much to share one slew")
        slews.append((high - low) * vdd / float(np.mean(durations)))
    return tuple(slews)


def switched_capacitance(time, current, vdd, windows):
    """Capacitance that a source charges in each (start, stop) window, from the charge it delivers over a full swing
    of vdd; the source's current is positive into the node."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or time.size < 4:
        raise MeasurementError("switched capacitance: time and current must be equal, one-dimensional and long")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise MeasurementError("switched capacitance: values are not all finite")
    values = []
    for start, stop in windows:
        inside = (time >= start) & (time <= stop)
        if np.count_nonzero(inside) < 4:
            raise MeasurementError(f"switched capacitance: no samples from {start:.3e} to {stop:.3e} s")
        values.append(abs(float(np.trapezoid(current[inside], time[inside]))) / vdd)
    if min(values) <= 0:
        raise MeasurementError("switched capacitance: a swing moves no charge")
    return values


def tank_frequency(parameters, band, vtune):
    """Oscillator frequency from the tank equation, varactor interpolated and held flat beyond its table."""
    varactor = np.interp(vtune, parameters["vco_tune_v"], parameters["vco_tune_c"])
    capacitance = parameters["vco_c_fixed"] + band * parameters["vco_c_unit"] + varactor
    return 1.0 / (2 * math.pi * np.sqrt(parameters["vco_inductance"] * capacitance))


def tank_moved_to(parameters, band, vtune, frequency):
    """Parameters whose fixed tank capacitance is moved so that the tank gives `frequency` at band and vtune."""
    voltages = parameters["vco_tune_v"]
    if not voltages[0] <= vtune <= voltages[-1]:
        raise MeasurementError(f"vtune {vtune:.3f} V outside the fitted table")
    if not (math.isfinite(frequency) and frequency > 0):
        raise MeasurementError(f"frequency {frequency} is not a positive number")
    present = tank_frequency(parameters, band, vtune)
    inductance = parameters["vco_inductance"]
    shift = 1 / (inductance * (2 * math.pi * frequency) ** 2) - 1 / (inductance * (2 * math.pi * present) ** 2)
    return {**parameters, "vco_c_fixed": parameters["vco_c_fixed"] + shift}


def tank_gain(parameters, band, vtune):
    """Slope of the tank equation at vtune, over the varactor table's segment that holds it."""
    voltages = parameters["vco_tune_v"]
    if not voltages[0] <= vtune <= voltages[-1]:
        raise MeasurementError(f"vtune {vtune:.3f} V outside the fitted table")
    index = min(max(np.searchsorted(voltages, vtune) - 1, 0), voltages.size - 2)
    low, high = voltages[index], voltages[index + 1]
    return (tank_frequency(parameters, band, high) - tank_frequency(parameters, band, low)) / (high - low)


def spur_dbc(phase_cycles, ratio, period):
    """Largest line of the output phase off the reference harmonics, in dBc, with its offset as a fraction of
    the reference frequency.

    phase_cycles holds the oscillator phase in cycles at consecutive reference edges. The whole modulator periods
    at the end of the run are used, less a straight line, so that a residual frequency error leaks no line.
    """
    phase_cycles = np.asarray(phase_cycles, dtype=float)
    periods = phase_cycles.size // period
    if periods < 2:
        raise MeasurementError("spur: fewer than two modulator periods")
    used = phase_cycles[-periods * period:]
    index = np.arange(used.size)
    excess = used - ratio * index
    excess -= np.polyval(np.polyfit(index, excess, 1), index)
    spectrum = np.abs(np.fft.rfft(2 * math.pi * excess)) / used.size
    spectrum[0] = 0
    if used.size % 2 == 0:
        spectrum[-1] /= 2
    line = int(np.argmax(spectrum))
    if spectrum[line] <= 0:
        return -math.inf, 0.0
    return 20 * math.log10(spectrum[line]), line / used.size


def step_response(stepped, unstepped, step_index, before=3, after=10):
    """Difference of two runs' phase errors, less its mean over `before` cycles ahead of the step, from the
    first cycle before the step to `after` cycles after it."""
    stepped = np.asarray(stepped, dtype=float)
    unstepped = np.asarray(unstepped, dtype=float)
    if stepped.shape != unstepped.shape or stepped.ndim != 1:
        raise MeasurementError("step response: runs differ in length")
    if step_index < before or step_index + after >= stepped.size:
        raise MeasurementError(f"step response: need {before} cycles before and {after} after the step")
    window = slice(step_index - before, step_index + after + 1)
    if not np.all(np.isfinite(stepped[window])) or not np.all(np.isfinite(unstepped[window])):
        raise MeasurementError("step response: a cycle has no phase error")
    difference = stepped - unstepped
    return difference[window] - np.mean(difference[step_index - before:step_index])


def agreement_pct(model, transistors, step, before=3):
    """Largest difference of two step responses over the cycles after the step, as a share of the model's
    correction at the last of them.

    Both responses start `before` cycles ahead of the step, as step_response gives them, and the step lowers
    the phase error by `step` seconds.
    """
    model = np.asarray(model, dtype=float)
    transistors = np.asarray(transistors, dtype=float)
    if model.shape != transistors.shape or model.size <= before + 1:
        raise MeasurementError("agreement: responses differ in length or hold no cycle after the step")
    if step <= 0:
        raise MeasurementError("agreement: step must be positive")
    if not np.all(np.isfinite(model)) or not np.all(np.isfinite(transistors)):
        raise MeasurementError("agreement: a response is not finite")
    correction = model[-1] + step
    if correction <= 0:
        raise MeasurementError("agreement: the model does not correct the step")
    return 100 * np.max(np.abs(model[before:] - transistors[before:])) / correction


def transition_phases(time, tank, wave, threshold, settle=0.5):
    """Mean delay of the wave's rising and falling crossings after the tank's last rising zero crossing, each as a
    share of the tank's cycle, over the last (1 - settle) of the run."""
    time = np.asarray(time, dtype=float)
    tank = np.asarray(tank, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.ndim != 1 or time.shape != tank.shape or time.shape != wave.shape or time.size < 4:
        raise MeasurementError("transition phases: time, tank and wave must be equal, one-dimensional and long")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(tank)) and np.all(np.isfinite(wave))):
        raise MeasurementError("transition phases: values are not all finite")
    if not wave.min() < threshold < wave.max():
        raise MeasurementError("transition phases: the wave does not cross its threshold")
    start = time[0] + settle * (time[-1] - time[0])

    def crossings(values, level, rising):
        above = values > level
        index = np.flatnonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))
        found = time[index] + (level - values[index]) * (time[index + 1] - time[index]) / (
            values[index + 1] - values[index])
        return found[found >= start]

    cycles = crossings(tank, 0.0, True)
    if cycles.size < 3:
        raise MeasurementError(f"transition phases: {cycles.size} settled tank cycles, at least 3 needed")
    period = float(np.mean(np.diff(cycles)))
    shares = []
    for rising in (True, False):
        edges = crossings(wave, threshold, rising)
        edges = edges[edges > cycles[0]]
        if edges.size == 0:
            raise MeasurementError("transition phases: no settled wave edge")
        before = cycles[np.searchsorted(cycles, edges) - 1]
        delays = (edges - before) / period
        if np.ptp(delays) > 0.05:
            raise MeasurementError("transition phases: the edges do not keep one phase of the tank")
        shares.append(float(np.mean(delays)))
    return tuple(shares)


def tank_amplitude(time, differential, tail):
    """Mean peak of the tank's differential swing over the last `tail` seconds, which must be steady."""
    time = np.asarray(time, dtype=float)
    differential = np.asarray(differential, dtype=float)
    if time.ndim != 1 or time.shape != differential.shape or time.size < 10:
        raise MeasurementError("tank amplitude: time and swing differ in shape or are too short")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(differential))):
        raise MeasurementError("tank amplitude: values are not all finite")
    inside = time >= time[-1] - tail
    signs = np.sign(differential[inside])
    changes = np.flatnonzero(np.diff(signs) != 0)
    if changes.size < 5:
        raise MeasurementError("tank amplitude: fewer than two cycles in the tail")
    peaks = np.array([np.max(np.abs(differential[inside][low + 1:high + 1]))
                      for low, high in zip(changes[:-1], changes[1:])])
    if np.ptp(peaks) > 0.05 * np.mean(peaks):
        raise MeasurementError("tank amplitude: the swing still moves in the tail")
    return float(np.mean(peaks))


def reverse_kicks(cc, vdd, capacitance, amplitude, phases):
    """Oscillator phase advance in cycles for a rising and a falling divider transition.

    Each transition injects cc times the swing into one tank node, which moves the differential voltage by
    q / (2 C). An ideal LC tank's impulse sensitivity turns that into a phase step of (dv / A) cos(2 pi x) radians
    at a share x of the cycle after the rising zero crossing of the differential voltage A cos(theta).
    """
    for name, value in (("cc", cc), ("vdd", vdd), ("capacitance", capacitance), ("amplitude", amplitude)):
        if not (math.isfinite(value) and value > 0):
            raise MeasurementError(f"reverse kicks: {name} must be positive, not {value!r}")
    step = cc * vdd / (2 * capacitance) / amplitude
    rise, fall = phases
    return (step * math.cos(2 * math.pi * rise) / (2 * math.pi),
            -step * math.cos(2 * math.pi * fall) / (2 * math.pi))
