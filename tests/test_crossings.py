"""Crossings script tests"""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import crossings

CASES = ROOT / "tests" / "cases"


def test_header_names_the_corner_files():
    print("ss devices with low passives at 1.71 V and 125 C")
    text = crossings.header("ss_low", "ss", "low", 1.71, 125, ["/kit/cells.spice"])
    lines = text.splitlines()
    assert lines[0] == "* ss_low"
    assert any(line.endswith("continuous/parameters_fet_ss.spice") for line in lines)
    assert any(line.endswith("continuous/parameters_res_low.spice") for line in lines)
    assert any(line.endswith("rescap/res_low__cap_low__lin.spice") for line in lines)
    assert ".temp 125" in lines and ".param vdd=1.71" in lines
    assert lines[-1] == '.include "/kit/cells.spice"'
    assert not any("parameters_fet_ff" in line or "res_high" in line for line in lines)


def test_header_of_a_signoff_corner_matches_the_kept_one():
    print("header rebuilt for ss_hot against the case file in signoff's form")
    expected = (CASES / "header_ss_hot.spice").read_text()
    kit = crossings.KIT.as_posix()
    expected = expected.replace("KIT", kit)
    assert crossings.header("ss_hot", "ss", "high", 1.71, 125, ["/kit/cells.spice"]) == expected


@pytest.mark.parametrize("process, passives", [("nokit", "high"), ("ss", "nokit")])
def test_unknown_corner_raises(process, passives):
    print(f"transistors {process}, passives {passives}")
    with pytest.raises(crossings.CrossingError):
        crossings.header("bad", process, passives, 1.8, 27, [])


def test_figures_keep_numbers_only():
    print("bench output with figures, prose and a garbled line")
    text = "bias bench at ss_cold\nstart_us = 0.8933\npump_up_ua = 269.5\nicp_r1_v = oops\n  run pump: x = y\n"
    assert crossings.figures(text) == {"start_us": pytest.approx(0.8933), "pump_up_ua": pytest.approx(269.5)}


def test_missing_netlist_raises(tmp_path):
    print("a cell without a netlist")
    with pytest.raises(crossings.CrossingError):
        crossings.netlist("bias", ["nokit_cell"], str(tmp_path.relative_to(tmp_path.anchor)) + "/{cell}.spice")
