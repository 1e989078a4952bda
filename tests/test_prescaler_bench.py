"""Prescaler bench deck tests"""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import prescaler  # noqa: E402
import spice  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
NETLIST = ".subckt prescaler vdd vss ck mc ps_out\n.ends\n"
ENV = {"header": Path("header.spice"), "netlist": Path("cells.spice"), "vdd": 1.8}


def test_counters_input_keeps_the_gates_on_ps_out():
    print("three of seven devices have their gate on ps_out")
    load, count = prescaler.counters_input((CASES / "prescaler_counters.spice").read_text())
    assert count == 3
    lines = load.splitlines()
    assert lines[0] == ".subckt counters_input vdd vss ps_out"
    assert lines[1].startswith("XMP11 vdd ps_out vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84")
    assert lines[1].endswith("mult=1 m=1")
    assert lines[2].startswith("XMP1Y vdd ps_out vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.55")
    assert lines[3].startswith("XMN1YC vss ps_out vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.52")


def test_counters_without_a_gate_on_ps_out_fail():
    with pytest.raises(spice.SimulationError):
        prescaler.counters_input((CASES / "prescaler_counters_garbled.spice").read_text())


def test_deck_sets_each_start_state_and_modulus():
    print("16 cases, q1b and q3b inverted")
    deck = prescaler.deck(ENV, NETLIST, "* load", 2.5e9)
    assert deck.count("\nxp") == 16
    assert deck.count(".ic ") == 16
    index = prescaler.cases().index((0b100, 0))
    assert f".ic v(xp{index}.q1b)=0.0000 v(xp{index}.q2)=0.0000 v(xp{index}.q3b)=1.8000" in deck
    assert f"xp{index} vdd 0 ck{index} 0 ps{index} prescaler" in deck
    index = prescaler.cases().index((0b011, 1))
    assert f".ic v(xp{index}.q1b)=1.8000 v(xp{index}.q2)=1.8000 v(xp{index}.q3b)=0.0000" in deck
    assert f"xp{index} vdd 0 ck{index} mc_high ps{index} prescaler" in deck


def test_deck_steps_fifty_times_a_cycle():
    print("trap, 8 ps steps at 2.5 GHz")
    deck = prescaler.deck(ENV, NETLIST, "* load", 2.5e9)
    assert "method=trap" in deck
    assert f"tran 8.0000e-12 {prescaler.STOP_CYCLES * 400e-12:.4e} 0 8.0000e-12" in deck


def test_deck_refuses_a_cell_with_another_port():
    with pytest.raises(spice.SimulationError):
        prescaler.deck(ENV, ".subckt prescaler vdd vss ck mc ps_out reset\n.ends\n", "* load", 2.5e9)
