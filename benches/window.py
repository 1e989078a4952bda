"""Lock window bench"""
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402

FIRST_EDGE = 5e-9
PERIOD = 10e-9
EDGE_TIME = 100e-12
DIV_HIGH = 1.6e-9
STOP = 25.6e-9
SAMPLED_EDGE = 3
TIME_STEP = 4e-12
# Cap the step at 3 ps: with 4 ps, trap stopped with "timestep too small" at some edges, on a pump enable node since removed.
MAX_STEP = 3e-12

# search for the longest reference lead read as in window
SEARCH_HIGH = 5e-9
SEARCH_STEPS = 8

# pulses that must read out of window, and their margin past the first lead read out
LONG_LEAD = 6e-9
LONG_MARGIN = 1e-9

WIRES = ("ref", "div", "up", "upb", "dn", "dnb")
RELEASED = re.compile(r"rst|reset", re.IGNORECASE)


class MeasureError(ValueError):
    pass


def subckt_ports(text, name):
    """Port names of subcircuit `name` in a netlist, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"^\s*\.subckt\s+{re.escape(name)}\s+([^\n]*)$", joined, re.IGNORECASE | re.MULTILINE)
    if match is None:
        raise MeasureError(f"the netlist holds no subcircuit {name}")
    return [word for word in match.group(1).split() if "=" not in word]


def instance(text, name, label, nets):
    """Instance line that connects by port name, so that a port added to a cell is caught or tied.

    A detector reset input (any port named like rst or reset) is tied to vdd, which releases an active-low reset.
    """
    connections = []
    for port in subckt_ports(text, name):
        if port.lower() in nets:
            connections.append(nets[port.lower()])
        elif name == "pfd" and RELEASED.search(port):
            connections.append("vdd")
        else:
            raise MeasureError(f"port {port} of {name} has no net in the window bench")
    return f"{label} {' '.join(connections)} {name}"


def div_source(edges, vdd):
    """Divider clock with rising edges at `edges`, each high for one prescaler cycle."""
    points = ["0 0"]
    for edge in edges:
        points += [f"{edge:.6e} 0", f"{edge + EDGE_TIME:.6e} {vdd}",
                   f"{edge + DIV_HIGH:.6e} {vdd}", f"{edge + DIV_HIGH + EDGE_TIME:.6e} 0"]
    return "vdiv_source div_source 0 pwl(" + " ".join(points) + ")"


def deck(env, netlist_text, div_edges, name, stop=STOP, probes=()):
    vdd = env["vdd"]
    pump_nets = {"vdd": "vdd", "vss": "0", "up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb", "cp": "cp",
                 "dummy": "dummy", "ib": "ib_cp", "code2": "vdd", "code1": "0", "code0": "0", "offset_en": "0",
                 "en": "vdd"}
    bias_nets = {"vdd": "vdd", "vss": "0", "en": "vdd", "ib_vco": "ib_vco", "ib_cp": "ib_cp", "ib_amp": "ib_amp",
                 "ib_win": "ib_win"}
    detector_nets = {"vdd": "vdd", "vss": "0", "ref": "ref", "div": "div", "up": "up", "upb": "upb", "dn": "dn",
                     "dnb": "dnb"}
    window_nets = {"vdd": "vdd_window", "vss": "0", "upb": "upb", "dnb": "dnb", "ib": "ib_win",
                   "in_window": "in_window"}
    wires = "\n".join(f"c_wire_{net} {net} 0 5f" for net in WIRES)
    return f"""* lock window bench, {name}
.include {env['header']}
.include {env['netlist']}

* supplies, the window on its own
vdd vdd 0 {vdd}
vwindow vdd_window 0 {vdd}

* reference and divider edges through 50 ohm and a kit buffer
vref_source ref_source 0 pulse(0 {vdd} {FIRST_EDGE} {EDGE_TIME} {EDGE_TIME} 4.9n {PERIOD})
rref_source ref_source ref_pad 50
xref_buffer ref_pad 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2
{div_source(div_edges, vdd)}
rdiv_source div_source div_pad 50
xdiv_buffer div_pad 0 0 vdd vdd div sky130_fd_sc_hd__buf_2

* wire estimates
{wires}
c_wire_in_window in_window 0 10f

* bias, with PMOS diodes for the outputs whose consumers are not here
{instance(netlist_text, "bias", "xbias", bias_nets)}
xload_vco ib_vco ib_vco vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029
+ sa=0 sb=0 sd=0 mult=1 m=1
xload_amp ib_amp ib_amp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029
+ sa=0 sb=0 sd=0 mult=1 m=1

* detector into the pump, whose output and dummy node sit at the window centre
{instance(netlist_text, "pfd", "xpfd", detector_nets)}
{instance(netlist_text, "charge_pump", "xpump", pump_nets)}
vcp cp 0 {vdd / 2}
vdummy dummy 0 {vdd / 2}

* window, read by a kit flop on the reference as the logic reads it
{instance(netlist_text, "lock_window", "xwindow", window_nets)}
xlogic ref in_window 0 0 vdd vdd logic_q sky130_fd_sc_hd__dfxtp_1

.ic v(xpfd.qup)=0 v(xpfd.qdn)=0
.options method=trap
.control
set noaskquit
tran {TIME_STEP} {stop} 0 {MAX_STEP}
wrdata {name}.txt v(ref) v(div) v(up) v(in_window) i(vwindow){"".join(f" v({probe})" for probe in probes)}
.endc
.end
"""


def crossings(time, values, level, rising):
    """Times where `values` crosses `level` in one direction, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise MeasureError("time and values must be equal, one-dimensional and at least two samples long")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasureError("samples are not all finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    before, after = values[:-1], values[1:]
    if rising:
        index = np.flatnonzero((before < level) & (after >= level))
    else:
        index = np.flatnonzero((before > level) & (after <= level))
    fraction = (level - before[index]) / (after[index] - before[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def nth_crossing(time, values, level, rising, number):
    found = crossings(time, values, level, rising)
    if found.size < number:
        direction = "rising" if rising else "falling"
        raise MeasureError(f"{found.size} {direction} crossings of {level:.3f}, expected at least {number}")
    return float(found[number - 1])


def first_crossing_after(time, values, level, rising, start):
    found = crossings(time, values, level, rising)
    found = found[found > start]
    if found.size == 0:
        direction = "rising" if rising else "falling"
        raise MeasureError(f"no {direction} crossing of {level:.3f} after {start:.4e} s")
    return float(found[0])


def pulse_width(time, values, level, start):
    """Width of the first pulse that rises through `level` after `start`."""
    rise = first_crossing_after(time, values, level, True, start)
    return first_crossing_after(time, values, level, False, rise) - rise


def level_at(time, values, instant):
    time = np.asarray(time, dtype=float)
    if not time[0] <= instant <= time[-1]:
        raise MeasureError(f"instant {instant:.4e} s lies outside the record")
    return float(np.interp(instant, time, values))


def reading(data, vdd):
    """in_window as the logic reads it, at the reference edge after the measured pulse."""
    edge = nth_crossing(data["time"], data["ref"], vdd / 2, True, SAMPLED_EDGE)
    return level_at(data["time"], data["in_window"], edge) > vdd / 2


def up_pulse(data, vdd):
    """Width of the measured UP pulse, and the time from its reference edge to its end."""
    edge = nth_crossing(data["time"], data["ref"], vdd / 2, True, SAMPLED_EDGE - 1)
    width = pulse_width(data["time"], data["up"], vdd / 2, edge)
    rise = first_crossing_after(data["time"], data["up"], vdd / 2, True, edge)
    return width, rise + width - edge


def decision_delay(data, start_signal, vdd):
    """Time from the second rising edge of `start_signal` to in_window falling."""
    start = nth_crossing(data["time"], data[start_signal], vdd / 2, True, 2)
    return first_crossing_after(data["time"], data["in_window"], vdd / 2, False, start) - start


def bisect(in_window, low, high, steps):
    """Bracket the largest lead that reads in window.

    `in_window(lead)` runs one lead. The low end must read in window and the high end out. Returns the last lead
    read in and the first read out, with every lead tried and its reading.
    """
    if not low < high or steps < 1:
        raise MeasureError(f"no search from {low} to {high} in {steps} steps")
    tried = {}
    for lead in (low, high):
        tried[lead] = in_window(lead)
    if not tried[low]:
        raise MeasureError(f"a lead of {low * 1e9:.3f} ns already reads out of window")
    if tried[high]:
        raise MeasureError(f"a lead of {high * 1e9:.3f} ns still reads in window")
    for _ in range(steps):
        middle = (low + high) / 2
        tried[middle] = in_window(middle)
        low, high = (middle, high) if tried[middle] else (low, middle)
    return low, high, tried


class Window:
    def __init__(self, env, workdir):
        self.env = env
        self.vdd = env["vdd"]
        self.workdir = Path(workdir)
        self.netlist_text = Path(env["netlist"]).read_text()
        self.runs = {}
        self.leads = {}

    def run(self, name, div_edges):
        spice.run(deck(self.env, self.netlist_text, div_edges, name), self.workdir, name,
                  allow=(f"Timestep too small; time = {STOP:g},",))
        data = spice.read_wrdata(self.workdir / f"{name}.txt", ["ref", "div", "up", "in_window", "supply"])
        self.runs[name] = data
        return data

    def lead_run(self, lead):
        """Every divider edge `lead` after its reference edge: the reading, the UP pulse and its fall."""
        name = f"lead_{lead * 1e12:.0f}ps"
        data = self.run(name, [FIRST_EDGE + lead, FIRST_EDGE + PERIOD + lead])
        accepted = reading(data, self.vdd)
        width, fall = up_pulse(data, self.vdd)
        self.leads[lead] = (width, fall)
        print(f"  lead {lead * 1e9:.4f} ns: up pulse {width * 1e9:.4f} ns, ends {fall * 1e9:.4f} ns after ref, "
              f"{'in' if accepted else 'out of'} window", flush=True)
        return accepted

    def delay(self, name, div_edges, start_signal):
        data = self.run(name, div_edges)
        return decision_delay(data, start_signal, self.vdd), reading(data, self.vdd)


def measure(env, workdir):
    """Window figures in seconds and watts.

    window_delay is the latest end of UP after its reference edge that still reads in window, which is where the
    window samples UP in effect. window_decision is when in_window falls on a long UP pulse. Raises MeasureError if
    a pulse longer than the delay reads in window.
    """
    window = Window(env, workdir)

    # longest lead in window
    print("window: search for the longest reference lead in window", flush=True)
    low, high, _ = bisect(window.lead_run, 0.0, SEARCH_HIGH, SEARCH_STEPS)
    up_width, up_fall = window.leads[low]

    # delay of a long UP pulse, then of a long DN pulse, each after one pulse in window
    print("window: long UP pulse", flush=True)
    up_decision, up_read = window.delay("long_up", [FIRST_EDGE, FIRST_EDGE + PERIOD + LONG_LEAD], "ref")
    print("window: long DN pulse", flush=True)
    dn_decision, dn_read = window.delay("long_dn", [FIRST_EDGE, FIRST_EDGE + PERIOD - LONG_LEAD], "div")
    if LONG_LEAD - LONG_MARGIN < high:
        raise MeasureError(f"the {LONG_LEAD * 1e9:.1f} ns test lead is less than {LONG_MARGIN * 1e9:.1f} ns past the "
                           f"first lead read out of window, {high * 1e9:.3f} ns")
    if dn_decision > LONG_LEAD:
        raise MeasureError(f"in_window falls {dn_decision * 1e9:.3f} ns after the divider edge, after the "
                           f"{LONG_LEAD * 1e9:.1f} ns DN pulse has ended")
    for side, read in (("UP", up_read), ("DN", dn_read)):
        if read:
            raise MeasureError(f"a {side} pulse of {LONG_LEAD * 1e9:.1f} ns lead reads in window")

    # window supply over the in-window cycle
    data = window.runs[f"lead_{0.0 * 1e12:.0f}ps"]
    keep = (data["time"] >= FIRST_EDGE + PERIOD) & (data["time"] < FIRST_EDGE + 2 * PERIOD)
    time, current = data["time"][keep], data["supply"][keep]
    power = -np.sum(np.diff(time) * (current[1:] + current[:-1]) / 2) / PERIOD * window.vdd

    return {"window_delay": up_fall, "window_up_pulse": up_width, "window_lead": low, "window_lead_out": high,
            "window_decision": up_decision, "window_decision_dn": dn_decision, "window_power": power}


def print_figures(figures):
    """Print the window figures in the units of their names."""
    for name in ("window_delay", "window_up_pulse", "window_lead", "window_lead_out", "window_decision",
                 "window_decision_dn"):
        print(f"{name}_ns = {figures[name] * 1e9:.4f}")
    print(f"window_power_uw = {figures['window_power'] * 1e6:.3f}")
