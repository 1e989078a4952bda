"""Loaded oscillator fit"""
import re
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import count  # noqa: E402
import spice  # noqa: E402
from spice import ROOT  # noqa: E402

BAND_BITS = 5
WINDOW = (0.25, 0.75)
LINE_BANDS = (4, 20)
BRACKET = (0.3, 0.7)
SPACING = 0.03
RAIL_POINTS = (0.0, 1.0)
RAIL_STEP = 0.05
RAIL_TRIES = 3
REFINE_POINTS = 2
REFINE_ROUNDS = 2
EDGE_MARGIN = 0.01
BAND_SHIFTS = 2
RATIO = 24
PUMP_CODE = (1, 0, 0)
RUN_TIME = 52e-9
FIT_PROBES = "v(xpll.ck_div) v(div_clk) v(xpll.vtune) v(xpll.xvco.tank_p) v(xpll.xvco.tank_n)"
SETTLE_TIME = 30e-9
PARALLEL = 2
AC_FREQUENCY = 2.4e9
KIT_LOAD = "sky130_fd_sc_hd__clkbuf_4"
SYNCHRONISER = "sky130_fd_sc_hd__dfrtp_1"
# Ladder taps of vco_varactor as shares of the supply, used only as an operating-point guess
VARACTOR_TAPS = (0.40, 0.72, 0.90)
OSCILLATOR_KEYS = ("vco_inductance", "vco_c_fixed", "vco_c_unit", "vco_tune_v", "vco_tune_c", "vco_lock_band")
SUFFIXES = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class FitError(ValueError):
    pass


# Tank arithmetic

def tank_capacitance(frequency, inductance):
    """Tank capacitance that resonates with the inductance at each frequency."""
    frequency = np.asarray(frequency, dtype=float)
    if inductance <= 0 or not np.all(np.isfinite(frequency)) or np.any(frequency <= 0):
        raise FitError("tank: frequencies and inductance must be positive and finite")
    return 1.0 / (inductance * (2 * np.pi * frequency) ** 2)


def tank_frequency(capacitance, inductance):
    capacitance = np.asarray(capacitance, dtype=float)
    if inductance <= 0 or not np.all(np.isfinite(capacitance)) or np.any(capacitance <= 0):
        raise FitError("tank: capacitances and inductance must be positive and finite")
    return 1.0 / (2 * np.pi * np.sqrt(inductance * capacitance))


def band_line(bands, frequencies, inductance):
    """Capacitance at band 0 and per band step, from runs in two or more bands at one tuning voltage."""
    bands = np.asarray(bands, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if bands.ndim != 1 or bands.shape != frequencies.shape or np.unique(bands).size < 2:
        raise FitError("band line: needs one frequency for each of two or more different bands")
    capacitance = tank_capacitance(frequencies, inductance)
    c_unit, c_zero = np.polyfit(bands, capacitance, 1)
    if c_unit == 0:
        raise FitError("band line: the band code does not change the frequency")
    return float(c_zero), float(c_unit)


def nearest_band(c_zero, c_unit, target, inductance, bits=BAND_BITS):
    """Band whose frequency on the band line lies nearest the target."""
    bands = np.arange(2 ** bits)
    capacitance = c_zero + bands * c_unit
    if np.any(capacitance <= 0):
        raise FitError("band line gives a negative tank capacitance")
    return int(bands[np.argmin(np.abs(tank_frequency(capacitance, inductance) - target))])


def _sorted_points(voltages, frequencies, minimum, what, needs):
    """Points sorted by voltage, checked for shape, finite values and distinct voltages."""
    voltages = np.asarray(voltages, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if voltages.ndim != 1 or voltages.shape != frequencies.shape or voltages.size < minimum:
        raise FitError(f"{what}: needs {needs}, each with one frequency")
    if not (np.all(np.isfinite(voltages)) and np.all(np.isfinite(frequencies))):
        raise FitError(f"{what}: values are not all finite")
    order = np.argsort(voltages)
    voltages, frequencies = voltages[order], frequencies[order]
    if np.any(np.diff(voltages) <= 0):
        raise FitError(f"{what}: two points share a voltage")
    return voltages, frequencies


def _table(voltages, frequencies):
    voltages, frequencies = _sorted_points(voltages, frequencies, 2, "tuning table", "two or more voltages")
    steps = np.diff(frequencies)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise FitError("tuning table: frequency is not monotonic in the tuning voltage")
    return voltages, frequencies


def lock_voltage(voltages, frequencies, target):
    """Tuning voltage for the target, interpolated linearly in the table."""
    voltages, frequencies = _table(voltages, frequencies)
    if not frequencies.min() <= target <= frequencies.max():
        raise FitError(f"target {target / 1e9:.4f} GHz outside the table's {frequencies.min() / 1e9:.4f} to "
                       f"{frequencies.max() / 1e9:.4f} GHz")
    if frequencies[0] > frequencies[-1]:
        voltages, frequencies = voltages[::-1], frequencies[::-1]
    return float(np.interp(target, frequencies, voltages))


def gain_at(voltages, frequencies, vtune):
    """Slope df/dv at vtune from the parabola through the three table points nearest it."""
    voltages, frequencies = _table(voltages, frequencies)
    if voltages.size < 3:
        raise FitError("gain: needs three points or more")
    nearest = np.sort(np.argsort(np.abs(voltages - vtune))[:3])
    a, b, _ = np.polyfit(voltages[nearest], frequencies[nearest], 2)
    return float(2 * a * vtune + b)


def fill_points(centre, low, high, spacing, existing, count):
    """The `count` voltages nearest centre on a grid offset half a spacing from it, inside low to high.

    A grid point within a quarter spacing of an existing voltage is passed over, so that no run repeats another.
    """
    if spacing <= 0 or high <= low:
        raise FitError("tuning points: empty window or spacing")
    grid = centre + spacing * (np.arange(-12, 12) + 0.5)
    chosen = []
    for point in sorted(grid, key=lambda v: abs(v - centre)):
        taken = list(existing) + chosen
        if low <= point <= high and (not taken or np.min(np.abs(np.asarray(taken) - point)) > spacing / 4):
            chosen.append(float(point))
        if len(chosen) == count:
            return np.array(chosen)
    raise FitError(f"only {len(chosen)} new tuning points fit inside the window")


def refine_points(voltages, frequencies, spacing, count):
    """Midpoints of the `count` table intervals where a straight line strays furthest from the curve.

    Each interval's error is taken as |f''| h^2 / 8, with f'' from the parabolas through the interval and its
    neighbours on either side. An interval narrower than twice `spacing` is passed over.
    """
    voltages, frequencies = _sorted_points(voltages, frequencies, 3, "refine", "three points or more")
    curvature = np.zeros(voltages.size)
    for index in range(1, voltages.size - 1):
        a, _, _ = np.polyfit(voltages[index - 1:index + 2], frequencies[index - 1:index + 2], 2)
        curvature[index] = abs(2 * a)
    curvature[0], curvature[-1] = curvature[1], curvature[-2]
    widths = np.diff(voltages)
    errors = np.maximum(curvature[:-1], curvature[1:]) * widths ** 2 / 8
    errors[widths < 2 * spacing] = -1
    chosen = [index for index in np.argsort(errors)[::-1][:count] if errors[index] >= 0]
    return np.array(sorted((voltages[index] + voltages[index + 1]) / 2 for index in chosen))


def neighbour_estimates(bracket, band, c_unit, target, inductance, bits=BAND_BITS):
    """Preset voltages for the target in the band and its neighbours, along the line through two points of the band.

    A neighbour's target is carried into the measured band through the tank equation, as the frequency that the
    measured band must reach for the same tank capacitance.
    """
    presets = [point["setting"] for point in bracket]
    frequencies = [point["frequency"] for point in bracket]
    slope = (frequencies[1] - frequencies[0]) / (presets[1] - presets[0])
    if slope == 0:
        raise FitError(f"band {band}: the tuning voltage does not move the frequency")
    estimates = {}
    for candidate in (band - 1, band, band + 1):
        if 0 <= candidate < 2 ** bits:
            capacitance = tank_capacitance(target, inductance) - (candidate - band) * c_unit
            equivalent = float(tank_frequency(capacitance, inductance))
            estimates[candidate] = presets[0] + (equivalent - frequencies[0]) / slope
    return estimates


def curve_estimate(points, target):
    """Preset for the target, linear between the points that bracket it, or along the nearest end segment."""
    presets, frequencies = _table([point["setting"] for point in points], [point["frequency"] for point in points])
    if frequencies[0] > frequencies[-1]:
        presets, frequencies = presets[::-1], frequencies[::-1]
    segment = int(np.clip(np.searchsorted(frequencies, target) - 1, 0, presets.size - 2))
    slope = (presets[segment + 1] - presets[segment]) / (frequencies[segment + 1] - frequencies[segment])
    return float(presets[segment] + (target - frequencies[segment]) * slope)


def varactor_table(frequencies, band, inductance, c_fixed, c_unit):
    """Varactor capacitance at each table point: the tank's capacitance less the fixed and bank parts."""
    return tank_capacitance(frequencies, inductance) - c_fixed - band * c_unit


def model_frequency(band, vtune, values):
    """f(band, vtune) of the tank equation from a parameter set, Cvar held flat beyond the table."""
    c_var = np.interp(vtune, values["vco_tune_v"], values["vco_tune_c"])
    capacitance = values["vco_c_fixed"] + band * values["vco_c_unit"] + c_var
    return float(tank_frequency(capacitance, values["vco_inductance"]))


# Netlist values

def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[afpnumkg])?[a-z]*",
                         text.strip().lower())
    if not match:
        raise FitError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def coil_inductance(text, subcircuit="coil"):
    """Sum of the inductors inside the coil's subcircuit."""
    inside, total, found = False, 0.0, False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = words[1].lower() == subcircuit
        elif keyword.startswith(".ends"):
            inside = False
        elif inside and keyword.startswith("l"):
            if len(words) < 4:
                raise FitError(f"inductor line cut short: {line.strip()}")
            total += spice_number(words[3])
            found = True
    if not found:
        raise FitError(f"no inductor in subcircuit {subcircuit}")
    return total


# Counter view

def spice_lines(text):
    """Netlist lines with continuations joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise FitError("netlist starts with a continuation line")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def subcircuit_body(text, name):
    """Ports and device lines of one subcircuit."""
    ports, body, inside = None, [], False
    for line in spice_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name:
            if ports is not None:
                raise FitError(f"subcircuit {name} is defined twice")
            ports, inside = [word.lower() for word in words[2:]], True
        elif inside and keyword.startswith(".ends"):
            inside = False
        elif inside:
            body.append(words)
    if ports is None:
        raise FitError(f"no subcircuit {name} in the netlist")
    if inside:
        raise FitError(f"subcircuit {name} has no .ends")
    return ports, body


def gate_view(text, name, gates):
    """A cell as the gate load on some of its ports: each transistor whose gate is one of them, with its other
    terminals on its body's rail, and 10 kohm to vss on every other port but the rails."""
    ports, body = subcircuit_body(text, name)
    missing = [port for port in gates if port not in ports]
    if missing:
        raise FitError(f"subcircuit {name} has no port {', '.join(missing)}")
    kept = []
    for words in body:
        nodes = [word.lower() for word in words[1:] if "=" not in word]
        if not words[0].lower().startswith("x") or len(nodes) != 5:
            continue
        drain, gate, source, bulk, model = nodes
        if re.fullmatch(r"sky130_fd_pr__[pn]fet_\w+", model) and gate in gates:
            rail = "vdd" if model[14] == "p" else "vss"
            kept.append(" ".join([words[0], rail, gate, rail, rail] + words[5:]))
    if not kept:
        raise FitError(f"no transistor of {name} has its gate on {' or '.join(gates)}")
    others = [port for port in ports if port not in ("vdd", "vss") and port not in gates]
    lines = [f".subckt {name} {' '.join(ports)}"] + kept + [f"r{port} {port} vss 10k" for port in others]
    return "\n".join(lines + [f".ends {name}"]) + "\n"


def counter_view(text, name="freq_counter", clock="ps_out", held=("count_window", "count_clear")):
    """freq_counter as the load on its clock: every transistor whose gate is the clock, the outputs held low.

    The counter only counts in the fit, and its whole netlist would nearly double the cost of every time step.
    A kept device keeps a net that a kept PMOS and a kept NMOS share, since that net switches with the clock as an
    inverter output. Any other net goes to the rail that a held input's conducting device ties it to, or else to the
    device's own body.
    """
    ports, body = subcircuit_body(text, name)
    for port in ("vdd", "vss", clock):
        if port not in ports:
            raise FitError(f"subcircuit {name} has no port {port}")
    rails = {"vdd", "vss"}

    # Sort the transistors by type
    transistors = []
    for words in body:
        if not words[0].lower().startswith("x") or len(words) < 6:
            continue
        model = words[5].lower()
        if re.fullmatch(r"sky130_fd_pr__[pn]fet_\w+", model):
            nodes = [word.lower() for word in words[1:5]]
            transistors.append((words[0], nodes, model[14], words[5:]))
    kept = [device for device in transistors if device[1][1] == clock]
    if not kept:
        raise FitError(f"no transistor of {name} has its gate on {clock}")

    # Find nets that a held input's conducting device ties to a rail
    tied = {}
    for _, (drain, gate, source, _), kind, _ in transistors:
        if gate in held and kind == "p":
            for net, other in ((drain, source), (source, drain)):
                if other == "vdd" and net not in rails:
                    tied[net] = "vdd"

    # Keep the switching nets
    kinds = {}
    for _, (drain, _, source, _), kind, _ in kept:
        for net in (drain, source):
            kinds.setdefault(net, set()).add(kind)
    switching = {net for net, found in kinds.items() if found == {"p", "n"} and net not in rails}

    def place(net, kind):
        if net in rails or net in switching:
            return net
        return tied.get(net, "vdd" if kind == "p" else "vss")

    outputs = [port for port in ports if port not in ("vdd", "vss", clock) and port not in held]
    lines = [f".subckt {name} {' '.join(ports)}"]
    for label, (drain, gate, source, bulk), kind, rest in kept:
        lines.append(f"{label} {place(drain, kind)} {gate} {place(source, kind)} {bulk} {' '.join(rest)}")
    lines += [f"r{port} {port} vss 10k" for port in outputs]
    return "\n".join(lines + [f".ends {name}"]) + "\n"


# Model parameters file

def format_value(value):
    if isinstance(value, str):
        return value
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    if np.ndim(value) == 1:
        return " ".join(f"{float(item):.6e}" for item in value)
    return f"{float(value):.6e}"


def read_parameters(path):
    """name = value lines of a parameters file; numbers as floats, lists as arrays, words as strings."""
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        match = re.fullmatch(r"([A-Za-z_]\w*)\s*=\s*(\S.*)", line)
        if not match:
            raise FitError(f"{path}:{number}: not a name = value line")
        name, text = match.group(1), match.group(2).split()
        try:
            numbers = [float(word) for word in text]
        except ValueError:
            if len(text) != 1:
                raise FitError(f"{path}:{number}: {name} mixes words and numbers") from None
            values[name] = text[0]
            continue
        values[name] = numbers[0] if len(numbers) == 1 and not name.endswith(("_v", "_c")) else np.array(numbers)
    return values


def write_parameters(path, values, heading):
    """Set keys in a parameters file, keeping the keys that it already holds."""
    path = Path(path)
    merged = read_parameters(path) if path.is_file() else {}
    merged.update(values)
    lines = [f"# {heading}"] + [f"{name} = {format_value(value)}" for name, value in merged.items()]
    path.write_text("\n".join(lines) + "\n")


def oscillator_parameters(fit):
    values = (fit["inductance"], fit["c_fixed"], fit["c_unit"], fit["voltages"], fit["tune_c"], fit["band"])
    return dict(zip(OSCILLATOR_KEYS, values))


# Runs

class Runner:
    """ngspice runs, at most `parallel` at once and at most one for each of the shared slots, each timed.

    A deck may come with log lines to allow, as (name, deck, allow).
    """

    def __init__(self, workdir, parallel=PARALLEL, slots=None):
        self.workdir = Path(workdir)
        self.parallel = parallel
        self.slots = slots or threading.BoundedSemaphore(parallel)
        self.lock = threading.Lock()
        self.times = []

    def run(self, decks):
        def one(item):
            name, deck, *allow = item
            with self.slots:
                start = time.monotonic()
                spice.run(deck, self.workdir / name, name, allow=tuple(allow))
                elapsed = time.monotonic() - start
            print(f"  run {name} took {elapsed:.1f} s", flush=True)
            return name, elapsed

        with ThreadPoolExecutor(max_workers=self.parallel) as pool:
            done = list(pool.map(one, decks))
        with self.lock:
            self.times.extend(done)
        return [self.workdir / name for name, _ in done]

    @property
    def count(self):
        return len(self.times)


def bits(value, width):
    return [(value >> index) & 1 for index in reversed(range(width))]


def level_source(name, node, value, vdd):
    return f"v{name} {node}_drive 0 {vdd if value else 0}\nr{name} {node}_drive {node} 1k\n"


def varactor_guess(prefix, vdd):
    """Operating-point guess for the varactor's ladder taps and the gates that hang from them."""
    nodes = []
    for section, share in enumerate(VARACTOR_TAPS, start=1):
        for node in (f"bias{section}", f"gate{section}_p", f"gate{section}_n"):
            nodes.append(f"v({prefix}xvaractor.{node})={share * vdd:.4f}")
    return ".nodeset " + " ".join(nodes) + "\n"


def start_lines(prefix, vdd):
    """Tank kick for a quick, clean oscillator start, and the operating point's first method."""
    return (f".ic v({prefix}tank_p)={vdd / 2 + 0.05:.4f} v({prefix}tank_n)={vdd / 2 - 0.05:.4f}\n"
            "* Start the operating point with gmin stepping. The plain Newton attempt from zero can put 90 V across a\n"
            "* varactor, whose charge expression then overflows (out of range for cosh) and voids the run. Gmin\n"
            "* stepping alone did the same at ss_hot in band 5 unless the varactor's gates start near their taps.\n"
            ".options noopiter\n" + varactor_guess(prefix, vdd))


def pll_instance():
    """The analog top level, each port on the node of its own name and vss on ground."""
    names = ["vdd", "ref_in", "clk_out", "en_bias", "en_vco", "en_cp", "offset_en", "preset", "div_clk", "in_window",
             "count_window", "count_clear", "tune_low", "tune_high"]
    names += [f"b{bit}" for bit in range(5)] + [f"r{bit}" for bit in range(5)] + [f"code{bit}" for bit in range(3)]
    names += [f"count{bit}" for bit in range(12)]
    nets = {name: name for name in names} | {"vss": "0", "div_hold": "0"}
    return spice.instance("xpll", "pll", (ROOT / "spice" / "pll.spice").read_text(), nets)


def monitor_guess(prefix, vdd, vtune):
    """Operating-point guess for the tuning monitor's nodes at a held vtune, in the loop deck that keeps the cell.

    It starts the monitor's high-gain stages near their state, since their swings during gmin stepping once took a
    varactor of the fit deck out of range for cosh. The fit decks now take the monitor's gate load instead.
    """
    below, above = vtune < 0.25 * vdd, vtune > 0.75 * vdd
    taps = {"tap_low_down": 0.246, "tap_low_up": 0.254, "ladder_centre": 0.5, "tap_high_down": 0.746,
            "tap_high_up": 0.754}
    nodes = {name: share * vdd for name, share in taps.items()}
    nodes["ref_low"] = nodes["tap_low_up" if below else "tap_low_down"]
    nodes["ref_high"] = nodes["tap_high_down" if above else "tap_high_up"]
    level = {True: vdd, False: 0.0}
    nodes.update(low_second=level[below], low_second_b=level[not below], below=level[below], above=level[above],
                 above_b=level[not above], high_second=level[not above], en_b=0.0, ladder_foot=0.0,
                 pref=vdd - 1.1, tail_low=nodes["ref_low"] + 0.65, tail_high=nodes["ref_high"] - 0.65)

    # The pair's side with the larger gate drive carries the tail
    nodes["low_diode"], nodes["low_first"] = (0.6, 0.1) if below else (0.3, vdd - 0.3)
    nodes["high_diode"], nodes["high_first"] = (vdd - 0.6, vdd - 0.1) if above else (vdd - 0.5, 0.3)
    return ".nodeset " + " ".join(f"v({prefix}{name})={value:.4f}" for name, value in nodes.items()) + "\n"


def monitor_loads():
    """The tuning monitor's outputs into the first flop of each of the logic's synchronisers.

    The flops' clock is held, since only their D inputs load the cell.
    """
    return "".join(f"xsync_{edge} 0 tune_{edge} vlogic 0 0 vlogic vlogic sync_{edge} {SYNCHRONISER}\n"
                   for edge in ("low", "high"))


def loaded_deck(env, band, vtune, time_step, full_counter=False, extra="", stop=RUN_TIME, output="fit.dat",
                probes=FIT_PROBES):
    """The loop deck's analog top level with the pump disabled, the ratio held at 24 and vtune held at a preset.

    The counter is its load view unless full_counter is set, and the tuning monitor, whose bits the fit never reads,
    is its gate load on vtune and ib. The view holds both bits low, so the synchroniser flops that load them in the
    loop deck are left out. They made every fit run about 7 % slower and moved no divider edge. Other benches add
    their own sources in `extra` and choose the run's length, data file and probes.
    """
    vdd = env["vdd"]
    sources = "".join(level_source(f"b{4 - i}", f"b{4 - i}", bit, vdd) for i, bit in enumerate(bits(band, 5)))
    sources += "".join(level_source(f"code{2 - i}", f"code{2 - i}", bit, vdd) for i, bit in enumerate(PUMP_CODE))
    sources += "".join(level_source(f"r{4 - i}", f"r{4 - i}", bit, vdd) for i, bit in enumerate(bits(RATIO, 5)))
    for name, value in (("en_bias", 1), ("en_vco", 1), ("en_cp", 0), ("offset_en", 1), ("preset", 0),
                        ("count_window", 0), ("count_clear", 0)):
        sources += level_source(name, name, value, vdd)
    netlist = Path(env["netlist"]).read_text()
    view = "" if full_counter else counter_view(netlist)
    view += gate_view(netlist, "vtune_monitor", ("vtune", "ib"))
    includes = f".include {env['header']}\n{view}.include {env['netlist']}\n" + "".join(
        f".include {ROOT / 'spice' / name}\n" for name in ("coil.spice", "vco.spice", "divider.spice", "pll.spice"))
    return f"""* loaded oscillator fit
{includes}vana vdd 0 {vdd}
vlogic vlogic 0 {vdd}
{sources}vref ref_in_drive 0 0
rref ref_in_drive ref_in 50
{pll_instance()}* Modulator clock pin and wire
x_clk div_clk 0 0 vlogic vlogic clk_in sky130_fd_sc_hd__clkbuf_1
c_wire_div_clk div_clk 0 20f
xload clk_out 0 0 vlogic vlogic clk_load {KIT_LOAD}
c_load clk_out 0 100f
* Hold vtune through 1 kohm, because the fit reads the frequency at a fixed tuning voltage and the filter has no DC
* path with the pump off. An .ic alone is lost when the operating point falls back to its transient search.
vhold vtune_hold 0 {vtune:.5f}
rhold vtune_hold xpll.vtune 1k
{start_lines("xpll.xvco.", vdd)}.ic v(xpll.xpfd.qup)=0 v(xpll.xpfd.qdn)=0
{extra}.options method=trap
.tran {time_step:.3e} {stop:.4e} 0 {time_step:.3e}
.control
run
wrdata {output} {probes}
.endc
.end
"""


def varactor_deck(env, vtune, common):
    """Small-signal differential capacitance of the varactor pair at one tuning voltage."""
    return f"""* varactor capacitance
.include {env['header']}
.include {env['netlist']}
vdd vdd 0 {env['vdd']}
vcommon common 0 {common:.4f}
vtune vtune 0 {vtune:.4f}
vp tank_p common dc 0 ac 0.5
vn tank_n common dc 0 ac 0.5 180
xvaractor tank_p tank_n vtune vdd 0 vdd vco_varactor
.control
ac lin 1 {AC_FREQUENCY:.4e} {AC_FREQUENCY:.4e}
let c_diff = abs(imag(i(vp))) / (2 * pi * {AC_FREQUENCY:.4e})
print c_diff
.endc
.end
"""


def loaded_measure(path, vdd, settle=SETTLE_TIME):
    """Frequency over whole divider periods after settle, with the mean tuning and tank voltages there.

    The frequency is the oscillator's own, with the trapezoidal rule's error at the run's time steps removed.
    """
    data = spice.read_wrdata(path, ["ck", "div", "vtune", "tank_p", "tank_n"])
    try:
        clock = count.edge_times(data["time"], data["ck"], vdd / 2)
        divider = count.edge_times(data["time"], data["div"], vdd / 2)
        # Drop a divider edge that the run ends on, since its period's closing clock edge may be missing
        divider = divider[(divider > settle) & (divider < clock[-1])]
        result = count.count_cycles(clock, divider, np.full(divider.size - 1, RATIO))
    except count.CountError as error:
        raise FitError(f"{path}: {error}") from None
    if result.errors:
        raise FitError(f"{path}: {result.errors} divider periods miscount at ratio {RATIO}")
    inside = (data["time"] >= divider[0]) & (data["time"] <= divider[-1])
    read = result.counts.sum() / (divider[-1] - divider[0])
    frequency, error = trapezoidal_correction(data["time"], divider[0], divider[-1], read)
    return {
        "frequency": frequency,
        "read": read,
        "trapezoidal": error,
        "vtune": float(np.mean(data["vtune"][inside])),
        "common": float(np.mean(data["tank_p"][inside] + data["tank_n"][inside]) / 2),
    }


def trapezoidal_share(steps, frequency):
    """Frequency that the trapezoidal rule gives a sine over the given steps, as a share of the true frequency.

    A step of length h turns the sine through 2 atan(w h / 2) instead of w h.
    """
    steps = np.asarray(steps, dtype=float)
    if steps.ndim != 1 or steps.size == 0 or not np.all(np.isfinite(steps)) or np.any(steps <= 0):
        raise FitError("trapezoidal error: needs one or more positive, finite time steps")
    if not (np.isfinite(frequency) and frequency > 0):
        raise FitError(f"trapezoidal error: frequency {frequency} is not positive")
    omega = 2 * np.pi * frequency
    return float(np.sum(2 * np.arctan(omega * steps / 2)) / (omega * np.sum(steps)))


def trapezoidal_correction(time, start, stop, frequency):
    """True frequency of a run that read `frequency` from start to stop, and the run's error as a share.

    The error is taken from the run's own time points, which ngspice writes once a step.
    """
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or not np.all(np.isfinite(time)) or np.any(np.diff(time) <= 0):
        raise FitError("trapezoidal error: time points do not increase")
    steps = np.diff(time[(time >= start) & (time <= stop)])
    true = frequency
    for _ in range(3):
        true = frequency / trapezoidal_share(steps, true)
    return true, frequency / true - 1


def fit_oscillator(env, runner, target, time_step, alongside=None, rails=False, varactor_run=True):
    """Band and tuning table for the target, from the oscillator loaded as in the loop deck.

    alongside(band, vtune) may give one more (name, deck) to run beside the last table points, at the lock point
    estimated before them. With rails set the table reaches from rail to rail, or as near as the loaded oscillator
    runs, with more points where the curve bends. Without varactor_run the varactor is not run, and c_fixed,
    c_var_centre and tune_c are None.
    """
    vdd = env["vdd"]
    low, high = WINDOW[0] * vdd, WINDOW[1] * vdd
    inner_low, inner_high = low + EDGE_MARGIN * vdd, high - EDGE_MARGIN * vdd
    inductance = coil_inductance((ROOT / "spice" / "coil.spice").read_text())

    def measure(settings, extra=(), outside=0):
        """Points at (band, preset); the last `outside` may lie outside the window and give None if they fail."""
        decks = [(f"fit_b{band:02d}_{round(v * 1000):04d}mv", loaded_deck(env, band, v, time_step))
                 for band, v in settings]
        # Start the extra run first, since it is the longest
        folders = runner.run(list(extra) + decks)
        extra_folders, folders = folders[:len(extra)], folders[len(extra):]
        found = []
        for index, ((band, v), folder) in enumerate(zip(settings, folders)):
            free = index >= len(settings) - outside
            try:
                point = loaded_measure(folder / "fit.dat", vdd)
            except FitError as error:
                if not free:
                    raise
                print(f"  band {band}: no frequency at preset {v:.4f} V ({error})", flush=True)
                found.append(None)
                continue
            if not free and not low <= point["vtune"] <= high:
                raise FitError(f"band {band}: vtune settled at {point['vtune']:.3f} V, outside the window")
            if free and abs(point["vtune"] - v) > RAIL_STEP * vdd:
                raise FitError(f"band {band}: vtune settled at {point['vtune']:.3f} V, far from its preset {v:.3f} V")
            point["setting"] = v
            print(f"  band {band}: {point['frequency'] / 1e9:.6f} GHz at {point['vtune']:.4f} V "
                  f"(preset {v:.4f} V, read {point['trapezoidal'] * 1e6:.0f} ppm off by the trapezoidal rule)",
                  flush=True)
            found.append(point)
        return found, extra_folders

    # Fit the band line at mid-window
    print("fit oscillator: band line at mid-window", flush=True)
    line = measure([(band, vdd / 2) for band in LINE_BANDS])[0]
    c_zero, c_unit = band_line(LINE_BANDS, [point["frequency"] for point in line], inductance)
    band = nearest_band(c_zero, c_unit, target, inductance)
    common = float(np.mean([point["common"] for point in line]))
    print(f"  tank {c_zero * 1e15:.1f} fF at band 0 and {c_unit * 1e15:+.2f} fF a band: band {band}", flush=True)

    # Bracket the lock point, and move to a neighbour band whose lock point the tank equation puts nearer mid-window
    varactor = [("fit_varactor", varactor_deck(env, vdd / 2, common))] if varactor_run else []
    c_var = None
    brackets = {}
    for attempt in range(BAND_SHIFTS + 1):
        print(f"fit oscillator: bracket in band {band}", flush=True)
        brackets[band], extra = measure([(band, share * vdd) for share in BRACKET], varactor)
        if varactor:
            c_var = varactor_capacitance(extra[0])
            varactor = []
        estimates = neighbour_estimates(brackets[band], band, c_unit, target, inductance)
        best = min(estimates, key=lambda candidate: abs(estimates[candidate] - vdd / 2))
        print("  lock point estimates: " + ", ".join(f"band {b} {v:.3f} V" for b, v in sorted(estimates.items())),
              flush=True)
        if best == band or best in brackets:
            break
        band = best
    if best not in brackets:
        raise FitError(f"band {best} still looks nearer mid-window after {BAND_SHIFTS} band moves")
    band = best
    bracket = brackets[band]

    # Add three points about the lock point, with the first alignment run beside them
    # The band line's frequency at mid-window joins the bracket here, since the tuning curve bends strongly.
    centre = {"setting": vdd / 2, "frequency": float(tank_frequency(c_zero + band * c_unit, inductance))}
    try:
        estimate = curve_estimate(bracket + [centre], target)
    except FitError:
        estimate = curve_estimate(bracket, target)
    if not inner_low <= estimate <= inner_high:
        raise FitError(f"lock point {estimate:.3f} V in band {band} lies outside the window")
    print(f"fit oscillator: table around {estimate:.3f} V", flush=True)
    points = fill_points(estimate, inner_low, inner_high, SPACING * vdd, [share * vdd for share in BRACKET], 3)
    extra = [alongside(band, estimate)] if alongside else []
    rail_shares = list(RAIL_POINTS) if rails else []
    found, extra_folders = measure([(band, v) for v in points] + [(band, share * vdd) for share in rail_shares], extra,
                                   outside=len(rail_shares))
    near = bracket + found[:len(points)]
    table = list(near)
    if rails:
        table += rail_table(measure, band, vdd, rail_shares, found[len(points):])

        # Refine in rounds, each on the curve that the rounds before have given
        for _ in range(REFINE_ROUNDS):
            added = refine_points([point["vtune"] for point in table], [point["frequency"] for point in table],
                                  SPACING * vdd, REFINE_POINTS)
            if added.size == 0:
                break
            print("fit oscillator: more points where the curve bends, at " + ", ".join(f"{v:.3f} V" for v in added),
                  flush=True)
            table += measure([(band, v) for v in added], outside=len(added))[0]
            if any(point is None for point in table):
                raise FitError(f"band {band}: a point between the rails gave no frequency")
    voltages = np.array([point["vtune"] for point in table])
    frequencies = np.array([point["frequency"] for point in table])
    order = np.argsort(voltages)
    voltages, frequencies = voltages[order], frequencies[order]

    # Find the lock point among the window's points, since the curve may turn near a rail
    near_voltages, near_frequencies = _table([point["vtune"] for point in near], [point["frequency"] for point in near])
    vtune = lock_voltage(near_voltages, near_frequencies, target)
    gain = gain_at(near_voltages, near_frequencies, vtune)

    # Preset for the loop deck, from the table of preset voltages, since vtune moves a little from its preset
    presets, preset_frequencies = _table([point["setting"] for point in near], [point["frequency"] for point in near])
    preset = lock_voltage(presets, preset_frequencies, target)
    print(f"  lock point {vtune:.4f} V in band {band} (preset {preset:.4f} V), gain {gain / 1e6:.1f} MHz/V",
          flush=True)

    # Split the constant part between the fixed tank and the varactor at mid-window
    c_fixed = None if c_var is None else c_zero - c_var
    return {
        "band": band,
        "vtune": vtune,
        "gain": gain,
        "voltages": voltages,
        "frequencies": frequencies,
        "inductance": inductance,
        "c_fixed": c_fixed,
        "c_unit": c_unit,
        "c_var_centre": c_var,
        "tune_c": None if c_var is None else varactor_table(frequencies, band, inductance, c_fixed, c_unit),
        "estimate": estimate,
        "preset": preset,
        "presets": presets,
        "preset_frequencies": preset_frequencies,
        "alongside": extra_folders[0] if extra_folders else None,
    }


def rail_table(measure, band, vdd, shares, found):
    """Points towards the rails; a share whose run gives no frequency moves RAIL_STEP inwards and runs again."""
    points = []
    for attempt in range(RAIL_TRIES):
        retry = []
        for share, point in zip(shares, found):
            if point is not None:
                points.append(point)
            elif attempt == RAIL_TRIES - 1:
                raise FitError(f"band {band}: no frequency within {RAIL_TRIES} steps of {share:.2f} of the supply")
            else:
                retry.append(share + (RAIL_STEP if share < 0.5 else -RAIL_STEP))
        if not retry:
            break
        shares = retry
        found = measure([(band, share * vdd) for share in shares], outside=len(shares))[0]
    return points


def varactor_capacitance(folder):
    log = (Path(folder) / f"{Path(folder).name}.log").read_text()
    match = re.search(r"^\s*c_diff\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE)
    if not match:
        raise FitError(f"{folder}: no varactor capacitance in the log")
    value = float(match.group(1))
    if not 0 < value < 1e-11:
        raise FitError(f"{folder}: varactor capacitance {value:.3e} F is not plausible")
    return value
