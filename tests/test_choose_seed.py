"""Seed choice tests"""
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import choose_seed  # noqa: E402

FLAT = {"icp": 1.0, "kvco": 1e12, "ratio": 1.0, "r1": 1.0, "c1": 1.0, "c2": 1e-30, "r3": 1e-30, "c3": 1e-30}


def test_crossover_of_the_loop_filter():
    # Values of the loop filter give 687 kHz by the same open-loop equation
    assert choose_seed.crossover() == pytest.approx(687e3, rel=0.01)


def test_closed_loop_passes_low_and_stops_high():
    assert abs(choose_seed.closed_loop(1e3)) == pytest.approx(1.0, abs=1e-3)
    assert abs(choose_seed.closed_loop(50e6)) < 0.01


def test_line_of_a_known_tone():
    # A tone of 0.01 oscillator cycles peak at 8 MHz with unity transfer: 20 log10(pi 0.01) dBc
    samples = np.arange(100)
    excess = 0.01 * np.sin(2 * np.pi * 8 * samples / 100)
    frequency, level = choose_seed.lines_dbc(excess, loop=FLAT)
    index = int(np.argmax(level))
    print(f"  line {level[index]:.2f} dBc at {frequency[index] / 1e6:.1f} MHz", flush=True)
    assert frequency[index] == pytest.approx(8e6)
    assert level[index] == pytest.approx(20 * np.log10(np.pi * 0.01), abs=0.01)


def test_larger_tone_reads_higher_in_either_order():
    samples = np.arange(100)
    small = 0.01 * np.sin(2 * np.pi * 3 * samples / 100)
    large = 0.02 * np.sin(2 * np.pi * 5 * samples / 100)
    frequency, level = choose_seed.lines_dbc(small + large, loop=FLAT)
    assert frequency[int(np.argmax(level))] == pytest.approx(5e6)
    frequency, level = choose_seed.lines_dbc(large[::-1] * 0.25 + small, loop=FLAT)
    assert frequency[int(np.argmax(level))] == pytest.approx(3e6)


def test_choice_takes_the_lowest_worst_line():
    lines = {0: -40.0, 1: -52.0, 2: -47.0}
    original = choose_seed.worst_line
    choose_seed.worst_line = lambda num, den, seed, loop=None: (1e6, lines[seed])
    try:
        assert choose_seed.choose(23, 50, [0, 1, 2], report=lambda text: None)[0] == 1
        assert choose_seed.choose(23, 50, [2, 1, 0], report=lambda text: None)[0] == 1
    finally:
        choose_seed.worst_line = original


def test_divider_phase_covers_whole_periods():
    excess = choose_seed.divider_phase(23, 50, 0)
    assert len(excess) == 100
    assert excess[-1] == pytest.approx(0.0, abs=1e-9)


def test_missing_and_garbled_input_fail():
    with pytest.raises(ValueError):
        choose_seed.lines_dbc([0.5])
    with pytest.raises(ValueError):
        choose_seed.worst_line(60, 50, 0)
    with pytest.raises(ValueError):
        choose_seed.choose(23, 50, [])
    result = subprocess.run([sys.executable, str(ROOT / "scripts/choose_seed.py"), "--den", "1"],
                            capture_output=True, text=True)
    assert result.returncode != 0


def test_seed_at_23_over_50_is_the_reset_value():
    seed, frequency, level = choose_seed.choose(23, 50, range(50), report=lambda text: None)
    print(f"  seed {seed}: {level:.2f} dBc at {frequency / 1e6:.1f} MHz", flush=True)
    text = (ROOT / "rtl/nicfracn_logic.sv").read_text()
    assert f"RESET_SEED       = 16'd{seed}" in text
    assert f"build_one n24p46 24 23 50 {seed}" in (ROOT / "scripts/build_cosim.sh").read_text()
