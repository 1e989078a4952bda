#!/usr/bin/env python3
"""Linear loop"""
import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_fit  # noqa: E402

REFERENCE_PERIOD = 10e-9
RATIO = 24.46
FILTER_KEYS = ("filter_r1", "filter_c1", "filter_c2", "filter_r3", "filter_c3")
PUMP_CODE = 4
STEP_CYCLES = 10

# Filter of doc/pump.md, C3 with the varactors' 0.2 pF
DOCUMENTED_FILTER = {"filter_r1": 9.0e3, "filter_c1": 231e-12, "filter_c2": 2.91e-12, "filter_r3": 22.0e3,
                     "filter_c3": 0.75e-12}


class LoopError(ValueError):
    pass


class Loop:
    """Type II charge-pump loop: pump current, oscillator gain, ratio, filter and reference period."""

    def __init__(self, icp, kvco, ratio, r1, c1, c2, r3, c3, period=REFERENCE_PERIOD, delay=True):
        values = {"icp": icp, "kvco": kvco, "ratio": ratio, "r1": r1, "c1": c1, "period": period}
        for name, value in values.items():
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise LoopError(f"{name} must be a positive number, not {value!r}")
        for name, value in (("c2", c2), ("r3", r3), ("c3", c3)):
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0):
                raise LoopError(f"{name} must be zero or positive, not {value!r}")
        self.icp, self.kvco, self.ratio = float(icp), float(kvco), float(ratio)
        self.r1, self.c1, self.c2, self.r3, self.c3 = float(r1), float(c1), float(c2), float(r3), float(c3)
        self.period = float(period)
        self.delay = delay

    def impedance(self, s):
        """Tuning voltage per unit of pump current."""
        zero_branch = s * self.c1 / (1 + s * self.r1 * self.c1)
        pole_branch = s * self.c3 / (1 + s * self.r3 * self.c3)
        return 1 / (zero_branch + s * self.c2 + pole_branch) / (1 + s * self.r3 * self.c3)

    def open_loop(self, frequency):
        """Open-loop gain, detector in A per second of edge error and the detector's half-period sampling delay."""
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        gain = self.icp * self.kvco * self.impedance(s) / (self.ratio * s)
        if self.delay:
            gain = gain * np.exp(-s * self.period / 2)
        return gain

    def crossover(self):
        """Frequency where the open-loop gain falls through 1."""
        low, high = 1.0, 1e10
        if abs(self.open_loop(low)) <= 1 or abs(self.open_loop(high)) >= 1:
            raise LoopError("the open-loop gain does not cross 1 between 1 Hz and 10 GHz")
        for _ in range(200):
            middle = math.sqrt(low * high)
            if abs(self.open_loop(middle)) > 1:
                low = middle
            else:
                high = middle
        return math.sqrt(low * high)

    def phase(self, frequency):
        """Open-loop phase in degrees, unwrapped from far below the crossover."""
        grid = np.geomspace(frequency * 1e-4, frequency, 4000)
        angles = np.unwrap(np.angle(self.open_loop(grid)))
        start = angles[0]
        if start > 0:
            angles = angles - 2 * np.pi
        return float(np.degrees(angles[-1]))

    def phase_margin(self):
        return 180.0 + self.phase(self.crossover())

    def closed_loop(self, frequency):
        gain = self.open_loop(frequency)
        return gain / (1 + gain)

    def bandwidth(self):
        """Highest frequency where the jitter transfer falls through -3 dB."""
        level = 1 / math.sqrt(2)
        crossover = self.crossover()
        grid = np.geomspace(crossover / 100, crossover * 100, 4000)
        above = np.flatnonzero(np.abs(self.closed_loop(grid)) >= level)
        if above.size == 0 or above[-1] == grid.size - 1:
            raise LoopError("the jitter transfer does not fall through -3 dB near the crossover")
        low, high = grid[above[-1]], grid[above[-1] + 1]
        for _ in range(100):
            middle = math.sqrt(low * high)
            if abs(self.closed_loop(middle)) >= level:
                low = middle
            else:
                high = middle
        return math.sqrt(low * high)

    def state_matrix(self):
        """Capacitor voltages (C1 node, pump output, tuning) and the divider edge's advance in seconds."""
        if min(self.c2, self.r3, self.c3) <= 0:
            raise LoopError("the sampled loop needs C2, R3 and C3 above zero")
        oscillator = self.ratio / self.period
        return np.array([
            [-1 / (self.r1 * self.c1), 1 / (self.r1 * self.c1), 0, 0],
            [1 / (self.r1 * self.c2), -1 / (self.r1 * self.c2) - 1 / (self.r3 * self.c2), 1 / (self.r3 * self.c2), 0],
            [0, 1 / (self.r3 * self.c3), -1 / (self.r3 * self.c3), 0],
            [0, 0, self.kvco / oscillator, 0],
        ])

    def step_errors(self, cycles=STEP_CYCLES, step=300e-12):
        """Phase error (divider edge less reference edge) at each reference edge after a reference step.

        The reference is late by `step` from edge 0 on. Each edge's error pulses the pump, taken as a charge
        impulse into the pump output node at the edge, and the filter and oscillator run freely until the next one.
        """
        transition = exponential(self.state_matrix() * self.period)
        kick = np.array([0.0, self.icp / self.c2, 0.0, 0.0])
        state = np.zeros(4)
        errors = []
        for _ in range(cycles + 1):
            error = -state[3] - step
            errors.append(error)
            state = transition @ (state + kick * error)
        return np.array(errors)

    def residual_pct(self, cycles=STEP_CYCLES):
        """Share of a reference step left after `cycles` reference cycles."""
        step = 300e-12
        return float(-100.0 * self.step_errors(cycles, step)[-1] / step)


def exponential(matrix):
    """Matrix exponential by scaling, a Taylor series and squaring."""
    matrix = np.asarray(matrix, dtype=float)
    norm = np.max(np.sum(np.abs(matrix), axis=1))
    squarings = max(0, int(math.ceil(math.log2(norm / 0.25)))) if norm > 0 else 0
    scaled = matrix / 2 ** squarings
    result = np.eye(matrix.shape[0])
    term = np.eye(matrix.shape[0])
    for order in range(1, 20):
        term = term @ scaled / order
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


def from_parameters(parameters, kvco, ratio=RATIO, code=PUMP_CODE, delay=True):
    """Loop from a model parameters dictionary, the oscillator gain at the lock point and the pump code."""
    needed = FILTER_KEYS + ("pump_up", "pump_down", "pump_code_fit")
    missing = [key for key in needed if key not in parameters]
    if missing:
        raise LoopError("parameters lack " + ", ".join(missing))
    try:
        fit_code = float(parameters["pump_code_fit"])
        icp = 0.5 * (float(parameters["pump_up"]) + float(parameters["pump_down"])) * code / fit_code
        values = [float(parameters[key]) for key in FILTER_KEYS]
    except (TypeError, ValueError):
        raise LoopError("a pump or filter parameter is not one number") from None
    return Loop(icp, kvco, ratio, *values, delay=delay)


def report(loop, label):
    print(f"{label}: Icp {loop.icp * 1e6:.1f} uA, Kvco {loop.kvco / 1e6:.2f} MHz/V, N {loop.ratio}, "
          f"R1 {loop.r1 / 1e3:.2f} kohm, C1 {loop.c1 * 1e12:.1f} pF, C2 {loop.c2 * 1e12:.3f} pF, "
          f"R3 {loop.r3 / 1e3:.2f} kohm, C3 {loop.c3 * 1e12:.3f} pF", flush=True)
    print(f"crossover_khz = {loop.crossover() / 1e3:.2f}")
    print(f"phase_margin_deg = {loop.phase_margin():.2f}")
    print(f"bandwidth_mhz = {loop.bandwidth() / 1e6:.4f}")
    print(f"residual_pct = {loop.residual_pct():.2f}")


def main():
    parser = argparse.ArgumentParser(description="Margin, bandwidth and ten-cycle residual of the linear loop")
    parser.add_argument("--parameters", type=Path, help="model parameters file; the filter of doc/pump.md without one")
    parser.add_argument("--kvco", type=float, default=62.8e6, help="oscillator gain at the lock point, Hz/V")
    parser.add_argument("--icp", type=float, default=300e-6, help="pump current without a parameters file, A")
    parser.add_argument("--ratio", type=float, default=RATIO)
    parser.add_argument("--code", type=int, default=PUMP_CODE, help="pump code with a parameters file")
    arguments = parser.parse_args()
    if arguments.parameters:
        parameters = model_fit.read_parameters(arguments.parameters)
        loop = from_parameters(parameters, arguments.kvco, arguments.ratio, arguments.code)
        report(loop, f"parameters {arguments.parameters}")
    else:
        values = [DOCUMENTED_FILTER[key] for key in FILTER_KEYS]
        loop = Loop(arguments.icp, arguments.kvco, arguments.ratio, *values)
        report(loop, "filter of doc/pump.md")


if __name__ == "__main__":
    try:
        main()
    except (LoopError, model_fit.FitError) as error:
        print(f"linear loop failed: {error}", file=sys.stderr)
        sys.exit(1)
