"""Jitter estimate arithmetic"""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import loop_linear  # noqa: E402
import mash_reference  # noqa: E402
import noise_measure as nm  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 1 / 2.446e9


def kicked_runs(sensitivity, charge=30e-15, kicks=20, spacing=8):
    """Crossings of a clean oscillator and of the same oscillator kicked at successive phases."""
    reference = 1e-9 + PERIOD * np.arange(200)
    times = 10e-9 + np.arange(kicks) * (spacing + 1 / kicks) * PERIOD
    kicked = reference.copy()
    for kick in times:
        phase = ((kick + 10e-12 - reference[reference < kick][-1]) / PERIOD) % 1
        step = sensitivity(phase) * charge
        kicked[reference > kick + 20e-12] -= step / (2 * np.pi) * PERIOD
    return kicked, reference, times


def test_kick_steps_reads_a_sine_sensitivity():
    def sensitivity(phase):
        return -0.4e12 * np.sin(2 * np.pi * phase)
    kicked, reference, kicks = kicked_runs(sensitivity)
    phases, steps = nm.kick_steps(kicked, reference, kicks, 20e-12, 1.2e-9)
    assert steps / 30e-15 == pytest.approx(sensitivity(phases), abs=2e-3 * 0.4e12)
    dc, rms = nm.dc_and_rms(nm.periodic_interp(phases, steps / 30e-15, np.arange(256) / 256))
    assert dc == pytest.approx(0, abs=0.01e12)
    assert rms == pytest.approx(0.4e12 / math.sqrt(2), rel=0.02)


def test_kick_steps_sign_is_an_advance():
    kicked, reference, kicks = kicked_runs(lambda phase: 0.2e12)
    _, steps = nm.kick_steps(kicked, reference, kicks, 20e-12, 1.2e-9)
    assert np.all(steps > 0)
    assert np.mean(kicked[-5:] - reference[-5:]) < 0


def test_kick_steps_cancel_a_disturbance_in_both_runs():
    kicked, reference, kicks = kicked_runs(lambda phase: 0.3e12)
    wobble = 2e-12 * np.sin(np.arange(reference.size) / 7.0)
    phases, steps = nm.kick_steps(kicked + wobble, reference + wobble, kicks, 20e-12, 1.2e-9)
    assert steps == pytest.approx(0.3e12 * 30e-15, rel=1e-3)


def test_kick_steps_refuse_bad_input():
    kicked, reference, kicks = kicked_runs(lambda phase: 0.3e12)
    with pytest.raises(nm.NoiseError):
        nm.kick_steps(kicked[:3], reference, kicks, 20e-12, 1.2e-9)
    with pytest.raises(nm.NoiseError):
        nm.kick_steps(kicked + PERIOD / 2, reference, kicks, 20e-12, 1.2e-9)
    with pytest.raises(nm.NoiseError):
        nm.kick_steps(kicked, reference, kicks[::-1], 20e-12, 1.2e-9)
    with pytest.raises(nm.NoiseError):
        nm.kick_steps(kicked, reference, [reference[-1] - 0.1e-9], 20e-12, 1.2e-9)
    with pytest.raises(nm.NoiseError):
        nm.kick_steps(np.full(10, np.nan), reference, kicks, 20e-12, 1.2e-9)


def test_periodic_interp_wraps():
    values = nm.periodic_interp([0.1, 0.5, 0.9], [1.0, 3.0, 2.0], [0.0, 0.95, 0.3])
    assert values == pytest.approx([1.5, 1.75, 2.0])
    with pytest.raises(nm.NoiseError):
        nm.periodic_interp([0.1, 0.1, 0.5], [1, 2, 3], [0.2])
    with pytest.raises(nm.NoiseError):
        nm.periodic_interp([0.1, 0.5, 1.2], [1, 2, 3], [0.2])


def test_white_current_through_a_sine_sensitivity():
    frequency = np.array([1e4, 1e6])
    phases = np.arange(64) / 64
    sensitivity = 0.5e12 * np.sin(2 * np.pi * phases)
    white = np.full(64, 1e-22)
    phase_noise = nm.oscillator_phase_noise(frequency, sensitivity, white, np.zeros((64, 2)))
    expected = 1e-22 * (0.5e12) ** 2 / 2 / (2 * np.pi * frequency) ** 2
    assert phase_noise == pytest.approx(expected, rel=1e-9)


def test_flicker_passes_only_through_the_mean_sensitivity():
    frequency = np.array([1e4])
    phases = np.arange(64) / 64
    flicker = np.full((64, 1), 1e-20)
    odd = nm.oscillator_phase_noise(frequency, 0.5e12 * np.sin(2 * np.pi * phases), np.zeros(64), flicker)
    assert odd[0] == pytest.approx(0, abs=1e-30)
    offset = nm.oscillator_phase_noise(frequency, 0.2e12 + 0.5e12 * np.sin(2 * np.pi * phases), np.zeros(64), flicker)
    assert offset[0] == pytest.approx(1e-20 * (0.2e12) ** 2 / (2 * np.pi * 1e4) ** 2, rel=1e-9)
    with pytest.raises(nm.NoiseError):
        nm.oscillator_phase_noise(frequency, np.ones(64), np.ones(64), np.ones((63, 1)))
    with pytest.raises(nm.NoiseError):
        nm.oscillator_phase_noise(frequency, np.ones(64), -np.ones(64), np.ones((64, 1)))


def test_flat_phase_noise_integrates_to_its_rms():
    frequency = np.geomspace(1e4, 5e7, 50)
    density = np.full(frequency.size, 1e-30)
    jitter = nm.rms_jitter(frequency, density, 1e4, 5e7)
    assert jitter == pytest.approx(math.sqrt(1e-30 * (5e7 - 1e4)), rel=1e-9)


def test_power_law_integration_is_exact():
    frequency = np.geomspace(1e4, 5e7, 7)
    assert nm.integrate(frequency, 1e-20 / frequency ** 2, 1e4, 5e7) == pytest.approx(1e-20 * (1e-4 - 2e-8), rel=1e-9)
    assert nm.integrate(frequency, 1e-20 / frequency, 1e4, 5e7) == pytest.approx(1e-20 * math.log(5e3), rel=1e-9)


def test_integration_refuses_bad_input():
    frequency = np.geomspace(1e4, 5e7, 7)
    with pytest.raises(nm.NoiseError):
        nm.integrate(frequency, np.ones(6), 1e4, 5e7)
    with pytest.raises(nm.NoiseError):
        nm.integrate(frequency[::-1], np.ones(7), 1e4, 5e7)
    with pytest.raises(nm.NoiseError):
        nm.integrate(frequency, np.ones(7), 1e3, 5e7)
    with pytest.raises(nm.NoiseError):
        nm.integrate(frequency, -np.ones(7), 1e4, 5e7)


def test_gated_density():
    assert nm.gated_density(4.0, 4.0, 0.25) == pytest.approx(1.0 + 0.25)
    with pytest.raises(nm.NoiseError):
        nm.gated_density(1.0, 1.0, 1.5)


def test_edge_timing_density():
    density = nm.edge_timing_density(1e-16, np.array([0.0, 1e-14]), 1e10, 1e9, 1e8)
    assert density == pytest.approx([2 * 1e-16 * 1e9 / 1e20 / 1e8, 2 * 1e-16 * 1e9 / 1e20 / 1e8 + 1e-14 / 1e20])
    with pytest.raises(nm.NoiseError):
        nm.edge_timing_density(1e-16, 0.0, 0.0, 1e9, 1e8)


def test_loop_transfers_split_low_and_high():
    loop = loop_linear.Loop(280e-6, 40e6, 24.46, 9e3, 231e-12, 2.9e-12, 21.6e3, 1.5e-12)
    through_h, through_e = nm.loop_transfers(loop, np.array([1e3, 1e9]))
    assert abs(through_h[0]) == pytest.approx(1, abs=1e-3)
    assert abs(through_e[0]) < 1e-3
    assert abs(through_h[1]) < 1e-3
    assert abs(through_e[1]) == pytest.approx(1, abs=1e-3)
    assert through_h + through_e == pytest.approx(np.ones(2))


def test_shares_and_largest_in_both_orders():
    assert nm.shares({"a": 1.0, "b": 3.0}) == pytest.approx({"a": 25.0, "b": 75.0})
    assert nm.largest({"a": 1.0, "b": 3.0}) == "b"
    assert nm.largest({"b": 3.0, "a": 1.0}) == "b"
    assert nm.largest({"a": 3.0, "b": 1.0}) == "a"
    with pytest.raises(nm.NoiseError):
        nm.shares({})
    with pytest.raises(nm.NoiseError):
        nm.shares({"a": float("nan")})
    with pytest.raises(nm.NoiseError):
        nm.shares({"a": 0.0})


def test_quantisation_timing_of_a_known_sequence():
    error = nm.quantisation_timing(np.array([24, 25, 24, 25], dtype=float), 2.45e9)
    assert error == pytest.approx(np.array([-0.25, 0.25, -0.25, 0.25]) / 2.45e9)


def test_line_jitter_of_a_sine():
    sequence = 1e-12 * np.sin(2 * np.pi * np.arange(100) * 5 / 100)
    assert nm.line_jitter(sequence, 100e6, lambda f: np.ones_like(f), 1e4, 50e6) == pytest.approx(1e-12 / math.sqrt(2))
    assert nm.line_jitter(sequence, 100e6, lambda f: 0.5 * np.ones_like(f), 1e4, 50e6) == pytest.approx(
        0.5e-12 / math.sqrt(2))
    assert nm.line_jitter(sequence, 100e6, lambda f: np.ones_like(f), 6e6, 50e6) == pytest.approx(0, abs=1e-20)


def test_modulator_quantisation_falls_with_a_narrower_loop():
    ratios = mash_reference.ratios(24, 23, 50, 1400, 15)[400:1400]
    error = nm.quantisation_timing(np.array(ratios, dtype=float), 2.446e9)
    wide = loop_linear.Loop(280e-6, 40e6, 24.46, 9e3, 231e-12, 2.9e-12, 21.6e3, 1.5e-12)
    narrow = loop_linear.Loop(70e-6, 40e6, 24.46, 9e3, 231e-12, 2.9e-12, 21.6e3, 1.5e-12)
    assert (nm.line_jitter(error, 100e6, narrow.closed_loop, 1e4, 50e6) <
            nm.line_jitter(error, 100e6, wide.closed_loop, 1e4, 50e6))


def test_raw_file_and_groups():
    vectors = nm.read_ascii_raw(CASES / "noise_raw_small.raw")
    assert vectors["frequency"] == pytest.approx([1e3, 1e6])
    densities = nm.device_densities(vectors)
    assert sorted(densities) == ["m.xa.mdev", "r.xb.rbody"]
    assert densities["m.xa.mdev"] == pytest.approx([9e-18, 4e-18])
    groups = nm.group_densities(densities, {"a": r"xa", "rest": r"."})
    assert groups["a"] == pytest.approx([9e-18, 4e-18])
    assert groups["rest"] == pytest.approx([1e-18, 1e-18])
    with pytest.raises(nm.NoiseError):
        nm.group_densities(densities, {"a": r"xa"})


def test_raw_file_refuses_garbled_and_missing(tmp_path):
    with pytest.raises(nm.NoiseError):
        nm.read_ascii_raw(tmp_path / "none.raw")
    garbled = tmp_path / "garbled.raw"
    garbled.write_text((CASES / "noise_raw_small.raw").read_text().replace("1.000000e-09", "one"))
    with pytest.raises(nm.NoiseError):
        nm.read_ascii_raw(garbled)
    short = tmp_path / "short.raw"
    short.write_text("\n".join((CASES / "noise_raw_small.raw").read_text().splitlines()[:-3]))
    with pytest.raises(nm.NoiseError):
        nm.read_ascii_raw(short)
    with pytest.raises(nm.NoiseError):
        nm.device_densities({"frequency": np.ones(2), "onoise_spectrum": np.ones(2)})
