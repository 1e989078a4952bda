"""Linear loop tests"""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import loop_linear  # noqa: E402
import model_fit  # noqa: E402
from loop_linear import Loop, LoopError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 10e-9


def second_order(crossover=1e6, delay=False):
    """Pump into R1 and C1 alone, sized so that the zero sits at the crossover: 45 degrees without delay.

    G = K (1 + s tau) / s^2 with K = Icp Kvco / (N C1), and |G| = 1 at w tau = 1 needs K = w^2 / sqrt(2).
    """
    omega = 2 * math.pi * crossover
    c1 = 100e-12
    r1 = 1 / (omega * c1)
    icp, ratio = 200e-6, 24.0
    kvco = omega ** 2 / math.sqrt(2) * ratio * c1 / icp
    return Loop(icp, kvco, ratio, r1, c1, 0.0, 0.0, 0.0, PERIOD, delay=delay)


def test_second_order_margin_and_crossover():
    print("second-order loop, zero at the crossover")
    loop = second_order()
    assert loop.crossover() == pytest.approx(1e6, rel=1e-6)
    assert loop.phase_margin() == pytest.approx(45.0, abs=1e-3)


def test_second_order_bandwidth():
    print("second-order loop, closed-loop -3 dB bandwidth against the textbook formula")
    loop = second_order()
    omega_c = 2 * math.pi * 1e6
    natural = omega_c / 2 ** 0.25
    damping = (omega_c ** 2 / math.sqrt(2)) * (1 / omega_c) / (2 * natural)
    spread = 1 + 2 * damping ** 2
    expected = natural * math.sqrt(spread + math.sqrt(spread ** 2 + 1)) / (2 * math.pi)
    assert loop.bandwidth() == pytest.approx(expected, rel=1e-5)


def test_half_period_delay_takes_its_phase():
    print("the detector's delay takes 360 fc T / 2 degrees and leaves the crossover alone")
    plain, delayed = second_order(), second_order(delay=True)
    assert delayed.crossover() == pytest.approx(plain.crossover(), rel=1e-9)
    assert delayed.phase_margin() == pytest.approx(45.0 - 360 * 1e6 * PERIOD / 2, abs=1e-3)


def test_gain_doubling_moves_crossover():
    print("twice the pump current raises the crossover well above the nominal one")
    loop = second_order()
    doubled = Loop(2 * loop.icp, loop.kvco, loop.ratio, loop.r1, loop.c1, 0.0, 0.0, 0.0, PERIOD, delay=False)
    omega = 2 * math.pi * doubled.crossover()
    tau = loop.r1 * loop.c1
    gain = 2 * (2 * math.pi * 1e6) ** 2 / math.sqrt(2)
    assert gain * math.sqrt(1 + (omega * tau) ** 2) / omega ** 2 == pytest.approx(1, rel=1e-6)
    assert doubled.phase_margin() == pytest.approx(math.degrees(math.atan(omega * tau)), abs=1e-3)


def test_sampled_first_order_loop():
    print("sampled loop with a proportional path alone: the error shrinks by (1 - a) each cycle")
    r1, icp, ratio, a = 1e3, 1e-3, 24.0, 0.2
    kvco = a * (ratio / PERIOD) / (icp * r1)
    loop = Loop(icp, kvco, ratio, r1, 1.0, 1e-19, 1e-3, 1e-19, PERIOD)
    errors = loop.step_errors(10, 300e-12)
    assert errors[0] == pytest.approx(-300e-12, rel=1e-9)
    assert errors / errors[0] == pytest.approx((1 - a) ** np.arange(11), rel=1e-4)
    assert loop.residual_pct() == pytest.approx(100 * 0.8 ** 10, rel=1e-4)


def test_sampled_loop_sign():
    print("a late reference leaves a negative error that the loop pulls back toward zero")
    values = [loop_linear.DOCUMENTED_FILTER[key] for key in loop_linear.FILTER_KEYS]
    loop = Loop(300e-6, 62.8e6, 24.46, *values)
    errors = loop.step_errors(10, 300e-12)
    assert np.all(errors < 0)
    assert abs(errors[10]) < abs(errors[0])
    weaker = Loop(150e-6, 62.8e6, 24.46, *values)
    assert 0 < loop.residual_pct() < weaker.residual_pct() < 100


def test_exponential_of_a_rotation():
    print("matrix exponential of a rotation generator and of a Jordan block")
    angle = 0.7
    rotation = loop_linear.exponential(np.array([[0, -angle], [angle, 0]]))
    assert rotation == pytest.approx(np.array([[math.cos(angle), -math.sin(angle)], [math.sin(angle), math.cos(angle)]]),
                                     abs=1e-12)
    jordan = loop_linear.exponential(np.array([[-3.0, 1.0], [0.0, -3.0]]))
    assert jordan == pytest.approx(math.exp(-3) * np.array([[1.0, 1.0], [0.0, 1.0]]), rel=1e-10)


def test_loop_from_parameters_file():
    print("loop from a parameters file: mean of up and down currents, scaled by the code")
    parameters = model_fit.read_parameters(CASES / "model_parameters.txt")
    loop = loop_linear.from_parameters(parameters, 62.8e6, code=2)
    assert loop.icp == pytest.approx(0.5 * (296.3e-6 + 298.2e-6) * 2 / 4, rel=1e-9)
    assert loop.c3 == pytest.approx(0.75e-12)


@pytest.mark.parametrize("name, value", [("icp", -300e-6), ("kvco", 0.0), ("c1", float("nan")), ("c2", -1e-12)])
def test_bad_values_fail(name, value):
    print(f"loop with {name} = {value} is refused")
    arguments = {"icp": 300e-6, "kvco": 60e6, "ratio": 24.46, "r1": 9e3, "c1": 231e-12, "c2": 2.9e-12, "r3": 22e3,
                 "c3": 0.75e-12}
    arguments[name] = value
    with pytest.raises(LoopError):
        Loop(**arguments)


def test_missing_parameter_fails():
    print("a parameters dictionary without filter_c2 is refused")
    parameters = model_fit.read_parameters(CASES / "model_parameters.txt")
    del parameters["filter_c2"]
    with pytest.raises(LoopError, match="filter_c2"):
        loop_linear.from_parameters(parameters, 62.8e6)


def test_sampled_loop_needs_every_capacitor():
    print("the sampled loop refuses a filter without C2")
    loop = second_order()
    with pytest.raises(LoopError, match="C2"):
        loop.residual_pct()
