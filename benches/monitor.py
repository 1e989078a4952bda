"""Tuning monitor bench"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import model_fit  # noqa: E402
import monitor_measure as mm  # noqa: E402
import oscillator_fit  # noqa: E402
import spice  # noqa: E402
from vco import WINDOW  # noqa: E402

EDGES = {"low": WINDOW[0], "high": WINDOW[1]}

# vtune through the loop filter's R3 and C3
SOURCE_RESISTANCE = 22e3
SOURCE_CAPACITANCE = 0.55e-12

# schedule
ENABLE_AT = 2e-6
EDGE = 100e-12
BIAS_SETTLE = 4e-6
MOVE = 1e-6
SETTLE = 1e-6
HOLD = 3e-6
RAMP_SHARE = 0.04
RAMP_RATE = 2e3
STEP_OVERDRIVE = 0.05
STEP_EDGE = 10e-9
STEP_HOLD = 5e-6
DISABLE_HOLD = 3e-6
BELOW, INSIDE, ABOVE = 0.10, 0.50, 0.90
LARGEST_STEP = 5e-9

# outputs' wire to the logic's synchronisers, as in pll
WIRE = 30e-15

DECK = """* tuning monitor bench
.include {header}
.include {netlist}
vdd vdd 0 {vdd}
vmonitor vdd vdd_monitor 0
ven en_bias_drive 0 pwl({enable})
ren en_bias_drive en_bias 1k
vlogic vlogic 0 {vdd}

* Bias cell, ib_win into the lock window's diode as in pll
{bias}vupb upb_drive 0 {vdd}
rupb upb_drive upb 1k
vdnb dnb_drive 0 {vdd}
rdnb dnb_drive dnb 1k
{window}c_wire_in_window in_window 0 10f

* vtune through the filter's R3, with C3 on the node
vtune vtune_drive 0 pwl({points})
rtune vtune_drive vtune {resistance:.4e}
ctune vtune 0 {capacitance:.4e}
c_wire_vtune vtune 0 20f

{monitor}c_wire_ib_win ib_win 0 60f

* Each output into a synchroniser's first flop
c_wire_tune_low tune_low 0 {wire:.4e}
c_wire_tune_high tune_high 0 {wire:.4e}
{synchronisers}
.options method=gear
.tran {step:.3e} {stop:.4e} 0 {step:.3e}
.control
run
wrdata monitor.dat v(vtune) v(tune_low) v(tune_high) i(vmonitor) v(en_bias)
.endc
.end
"""


class Schedule:
    """vtune's points, and the named spans that the measurements read."""

    def __init__(self, vdd, start):
        self.vdd = vdd
        self.points = [(0.0, start)]
        self.spans = {}

    @property
    def now(self):
        return self.points[-1][0]

    @property
    def value(self):
        return self.points[-1][1]

    def go(self, share, duration, name=None):
        start = self.now
        self.points.append((start + duration, share * self.vdd))
        if name:
            self.spans[name] = (start, self.now)

    def hold(self, duration, name=None):
        self.go(self.value / self.vdd, duration, name)

    def ramp(self, name, edge, direction):
        """Move near the edge, settle, then cross it slowly."""
        self.go(edge - direction * RAMP_SHARE / 2, MOVE)
        self.hold(SETTLE)
        self.go(edge + direction * RAMP_SHARE / 2, RAMP_SHARE * self.vdd / RAMP_RATE, name)

    def step(self, name, edge, direction):
        """Hold inside the edge's overdrive, then step across it."""
        self.go(edge - direction * STEP_OVERDRIVE / self.vdd, MOVE)
        self.hold(STEP_HOLD)
        start = self.now
        self.go(edge + direction * STEP_OVERDRIVE / self.vdd, STEP_EDGE)
        self.hold(STEP_HOLD)
        self.spans[name] = (start, self.now)

    def pwl(self):
        return " ".join(f"{time:.6e} {value:.5f}" for time, value in self.points)


def schedule(vdd):
    low, high = EDGES["low"], EDGES["high"]
    plan = Schedule(vdd, BELOW * vdd)

    # Disabled below the window, then enabled
    plan.hold(ENABLE_AT)
    plan.spans["off_below"] = (ENABLE_AT / 4, ENABLE_AT)
    plan.hold(BIAS_SETTLE)
    plan.hold(HOLD, "below")

    # Slow ramps across each edge both ways, with holds inside and above
    plan.ramp("low_rising", low, 1)
    plan.go(INSIDE, MOVE)
    plan.hold(HOLD, "inside")
    plan.ramp("high_rising", high, 1)
    plan.go(ABOVE, MOVE)
    plan.hold(HOLD, "above")
    plan.ramp("high_falling", high, -1)
    plan.ramp("low_falling", low, -1)

    # Steps of STEP_OVERDRIVE either side of each edge
    plan.step("low_clear", low, 1)
    plan.step("low_set", low, -1)
    plan.step("high_set", high, 1)
    plan.step("high_clear", high, -1)

    # Disabled above the window
    plan.go(ABOVE, MOVE)
    plan.hold(HOLD)
    disable = plan.now
    plan.hold(DISABLE_HOLD)
    plan.spans["off_above"] = (disable + DISABLE_HOLD / 2, plan.now)
    plan.hold(MOVE)
    return plan, disable


def deck(env, netlist_text, plan, disable):
    vdd = env["vdd"]
    enable = (f"0 0 {ENABLE_AT:.4e} 0 {ENABLE_AT + EDGE:.4e} {vdd} {disable:.4e} {vdd} {disable + EDGE:.4e} 0")
    window_nets = {"vdd": "vdd", "vss": "0", "upb": "upb", "dnb": "dnb", "ib": "ib_win", "in_window": "in_window"}
    monitor_nets = {"vdd": "vdd_monitor", "vss": "0", "vtune": "vtune", "en": "en_bias", "ib": "ib_win",
                    "tune_low": "tune_low", "tune_high": "tune_high"}
    return DECK.format(
        header=env["header"], netlist=env["netlist"], vdd=vdd, enable=enable,
        bias=model_fit.bias_instance(netlist_text, "en_bias", ("ib_win",)),
        window=spice.instance("xwindow", "lock_window", netlist_text, window_nets),
        monitor=spice.instance("xmonitor", "vtune_monitor", netlist_text, monitor_nets),
        points=plan.pwl(), resistance=SOURCE_RESISTANCE, capacitance=SOURCE_CAPACITANCE, wire=WIRE,
        synchronisers=oscillator_fit.monitor_loads(), step=LARGEST_STEP, stop=plan.now)


def measure(env, workdir):
    """Thresholds, hysteresis, delays, levels and current of the monitor at the run's corner."""
    vdd = env["vdd"]
    half = vdd / 2
    plan, disable = schedule(vdd)
    spice.run(deck(env, env["netlist"].read_text(), plan, disable), workdir, "monitor")
    data = spice.read_wrdata(Path(workdir) / "monitor.dat", ["vtune", "tune_low", "tune_high", "current", "en"])
    time, vtune = data["time"], data["vtune"]
    spans = plan.spans
    figures = {}

    # Thresholds on the slow ramps, and the edges beyond the first
    extra = 0
    ramps = (("low", "rising", "tune_low", -1), ("low", "falling", "tune_low", 1),
             ("high", "rising", "tune_high", 1), ("high", "falling", "tune_high", -1))
    for edge, way, output, direction in ramps:
        value, more = mm.threshold(time, vtune, data[output], half, *spans[f"{edge}_{way}"], direction, output)
        figures[f"{edge}_{way}_v"] = value
        extra += more
    figures["extra_edges"] = extra
    for edge in EDGES:
        figures[f"{edge}_hysteresis_mv"] = 1e3 * (figures[f"{edge}_rising_v"] - figures[f"{edge}_falling_v"])
        figures[f"{edge}_centre_v"] = (figures[f"{edge}_rising_v"] + figures[f"{edge}_falling_v"]) / 2
        thresholds = {way: figures[f"{edge}_{way}_v"] for way in ("rising", "falling")}
        _, error = mm.worst_share_error(thresholds, EDGES[edge], vdd)
        figures[f"{edge}_edge_error_pct"] = 100 * error

    # Delays from vtune's crossing of the edge
    steps = (("low_clear", "low", "tune_low", -1), ("low_set", "low", "tune_low", 1),
             ("high_set", "high", "tune_high", 1), ("high_clear", "high", "tune_high", -1))
    for name, edge, output, direction in steps:
        figures[f"delay_{name}_ns"] = 1e9 * mm.delay(time, vtune, data[output], EDGES[edge] * vdd, half,
                                                     *spans[name], direction, output)
    figures["delay_ns"] = max(figures[f"delay_{name}_ns"] for name, *_ in steps)

    # Output levels in every hold, each against the rail it should sit at
    expected = {"off_below": (0, 0), "below": (1, 0), "inside": (0, 0), "above": (0, 1), "off_above": (0, 0)}
    error = 0.0
    for span, states in expected.items():
        for output, state in zip(("tune_low", "tune_high"), states):
            lowest, highest = mm.level(time, data[output], *spans[span], output)
            figures[f"{output}_{span}_v"] = highest if state == 0 else lowest
            error = max(error, vdd - lowest if state else highest)
    figures["level_error_v"] = error

    # Supply current inside the window and while disabled
    current = data["current"]
    figures["current_ua"] = 1e6 * mm.mean(time, current, *spans["inside"], "current")
    figures["power_uw"] = vdd * figures["current_ua"]
    figures["off_current_na"] = 1e9 * mm.mean(time, current, *spans["off_above"], "current")
    return figures


def main():
    env = spice.environment()
    run_kind = f"mismatch sample {env['seed']}" if env["seed"] else "nominal devices"
    print(f"monitor bench at {env['corner']}, {env['vdd']} V, {env['temp']} C, {run_kind}", flush=True)
    figures = measure(env, env["dir"])
    vdd = env["vdd"]
    for edge in EDGES:
        for way in ("rising", "falling"):
            value = figures[f"{edge}_{way}_v"]
            print(f"{edge}_{way}_v = {value:.5f}")
            print(f"{edge}_{way}_share = {value / vdd:.5f}")
        print(f"{edge}_centre_v = {figures[f'{edge}_centre_v']:.5f}")
        print(f"{edge}_hysteresis_mv = {figures[f'{edge}_hysteresis_mv']:.3f}")
        print(f"{edge}_edge_error_pct = {figures[f'{edge}_edge_error_pct']:.3f}")
    print(f"hysteresis_min_mv = {min(figures[f'{edge}_hysteresis_mv'] for edge in EDGES):.3f}")
    print(f"extra_edges = {figures['extra_edges']}")
    for name in ("low_clear", "low_set", "high_set", "high_clear"):
        print(f"delay_{name}_ns = {figures[f'delay_{name}_ns']:.2f}")
    print(f"delay_ns = {figures['delay_ns']:.2f}")
    for name, value in figures.items():
        if name.startswith("tune_"):
            print(f"{name} = {value:.4f}")
    print(f"level_error_v = {figures['level_error_v']:.4f}")
    print(f"current_ua = {figures['current_ua']:.3f}")
    print(f"power_uw = {figures['power_uw']:.2f}")
    print(f"off_current_na = {figures['off_current_na']:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, model_fit.FitError, mm.MeasureError) as error:
        print(f"monitor bench failed: {error}", file=sys.stderr)
        sys.exit(1)
