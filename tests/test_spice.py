"""Netlist helpers of the benches"""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import spice  # noqa: E402

NETLIST = """* two cells
.subckt inverter vdd vss in out
.ends inverter
.SUBCKT top vdd vss a b
+ c d params: w=1
.ends top
"""


def test_ports_in_order_across_continuation_lines():
    assert spice.subckt_ports(NETLIST, "top") == ["vdd", "vss", "a", "b", "c", "d"]
    assert spice.subckt_ports(NETLIST, "inverter") == ["vdd", "vss", "in", "out"]


def test_missing_subckt_fails():
    with pytest.raises(spice.SimulationError):
        spice.subckt_ports(NETLIST, "nocell")


def test_instance_connects_by_name_not_by_order():
    nets = {"out": "y", "in": "x", "vss": "0", "vdd": "vdd"}
    assert spice.instance("x1", "inverter", NETLIST, nets) == "x1 vdd 0 x y inverter\n"


def test_unconnected_port_fails_without_spare():
    with pytest.raises(spice.SimulationError, match="out"):
        spice.instance("x1", "inverter", NETLIST, {"vdd": "vdd", "vss": "0", "in": "x"})


def test_one_port_goes_to_spare_but_not_two():
    nets = {"vdd": "vdd", "vss": "0", "a": "a", "b": "b", "c": "c"}
    assert spice.instance("x2", "top", NETLIST, nets, spare="nc") == "x2 vdd 0 a b c nc top\n"
    del nets["c"]
    with pytest.raises(spice.SimulationError):
        spice.instance("x2", "top", NETLIST, nets, spare="nc")


def test_divider_wire_reads_each_net_apart():
    print("divider wire estimates")
    text = "c_wire_ck ck vss 12f\nc_wire_ps_out ps_out vss 15f\n"
    assert spice.divider_wire("ck", text) == "12f"
    assert spice.divider_wire("ps_out", text) == "15f"
    assert spice.divider_wire("ps_out")
    with pytest.raises(spice.SimulationError, match="c_wire_mc not found"):
        spice.divider_wire("mc", text)
    with pytest.raises(spice.SimulationError):
        spice.divider_wire("ck", "c_wire_ck ck_div vss 12f\n")
