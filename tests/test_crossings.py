"""Crossings script tests"""
import json
import sys
import time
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


def fake_bench(command, minutes=1):
    return {"command": command, "cell": [], "minutes": minutes}


def test_bench_run_passes_the_corner_and_reads_its_figures(tmp_path, monkeypatch):
    print("a command that prints the corner's supply and temperature as figures")
    monkeypatch.setattr(crossings, "OUTPUT", tmp_path)
    command = ("python3 -c \"import os; print('vdd_v =', os.environ['SIGNOFF_VDD']); "
               "print('temp_c =', os.environ['SIGNOFF_TEMP']); print(open(os.environ['SIGNOFF_HEADER']).readline())\"")
    result = crossings.run_bench("ff_hot", "fake", fake_bench(command), [], "build/cells/{cell}.spice")
    assert result["status"] == "ok"
    assert result["figures"] == {"vdd_v": pytest.approx(1.71), "temp_c": pytest.approx(125)}
    assert "* ff_hot" in (tmp_path / "ff_hot" / "fake" / "command.log").read_text()


def test_failing_bench_is_recorded_with_its_last_error(tmp_path, monkeypatch):
    print("a command that prints a figure, then fails")
    monkeypatch.setattr(crossings, "OUTPUT", tmp_path)
    command = "python3 -c \"import sys; print('lead_ns = 2.5'); sys.exit('bench failed: no crossing')\""
    result = crossings.run_bench("ss_cold", "fake", fake_bench(command), [], "build/cells/{cell}.spice")
    assert result["status"] == "exit 1"
    assert result["error"] == "bench failed: no crossing"
    assert result["figures"] == {"lead_ns": pytest.approx(2.5)}


def test_bench_past_its_minutes_is_a_time_out(tmp_path, monkeypatch):
    print("a command that sleeps past a limit of 0.02 minutes")
    monkeypatch.setattr(crossings, "OUTPUT", tmp_path)
    result = crossings.run_bench("ss_low", "fake", fake_bench("sleep 5", minutes=0.02), [], "build/cells/{cell}.spice")
    assert result["status"].startswith("time-out")


def test_record_replaces_the_same_run_only(tmp_path):
    print("two results for different benches, then a rerun of the first")
    path = tmp_path / "results.json"
    crossings.record(path, {"crossing": "ss_cold", "bench": "pump", "status": "exit 1"})
    crossings.record(path, {"crossing": "ss_cold", "bench": "vco", "status": "ok"})
    crossings.record(path, {"crossing": "ss_cold", "bench": "pump", "status": "ok"})
    results = json.loads(path.read_text())
    assert sorted((entry["bench"], entry["status"]) for entry in results) == [("pump", "ok"), ("vco", "ok")]


def test_time_out_stops_what_the_bench_started(tmp_path, monkeypatch):
    print("a bench whose background child would write a file after 2 s, stopped at 0.6 s")
    monkeypatch.setattr(crossings, "OUTPUT", tmp_path)
    marker = tmp_path / "marker"
    command = f"(sleep 2; touch {marker}) & sleep 5"
    result = crossings.run_bench("ff_high", "fake", fake_bench(command, minutes=0.01), [], "build/cells/{cell}.spice")
    assert result["status"].startswith("time-out")
    time.sleep(3)
    assert not marker.exists()
