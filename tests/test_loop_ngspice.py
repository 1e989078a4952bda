"""CPU accounting of the loop bench's ngspice runs"""
import os
import sys
import threading
import time
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import loop  # noqa: E402
from spice import SimulationError  # noqa: E402

# Stand-in for ngspice: burns the CPU seconds named in the deck, then sleeps, and prints the deck's last line
FAKE = """#!/usr/bin/env python3
import sys, time
words = open(sys.argv[-1]).read().split()
burn, rest, code = float(words[1]), float(words[2]), int(words[3])
end = time.process_time() + burn
while time.process_time() < end:
    pass
time.sleep(rest)
print(" ".join(words[4:]))
sys.exit(code)
"""


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(FAKE)
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    return tmp_path


def deck(burn, rest=0.0, code=0, text="done"):
    return f"* {burn} {rest} {code} {text}\n"


def test_cpu_time_of_known_runs(fake_ngspice):
    # 0.8 s of CPU and 0.5 s asleep add 0.8 s to an idle run's start-up, so a wall clock or a doubled count fails
    runs = loop.Ngspice(2)
    runs.run(deck(0.0), fake_ngspice / "idle", "idle")
    idle = runs.cpu_seconds
    log = runs.run(deck(0.8, 0.5), fake_ngspice / "busy", "busy")
    assert "done" in log
    assert runs.cpu_seconds - 2 * idle == pytest.approx(0.8, abs=0.2)
    assert runs.runs == 2


def test_runs_side_by_side_stay_within_the_limit(fake_ngspice):
    runs = loop.Ngspice(2)
    runner = loop.Runner(fake_ngspice, threading.BoundedSemaphore(2), runs)
    start = time.monotonic()
    runner.run([(f"run{index}", deck(0.0, 0.3)) for index in range(4)])
    assert runs.most == 2
    assert runs.runs == 4
    assert time.monotonic() - start > 0.6


def test_a_third_process_is_refused(fake_ngspice):
    runs = loop.Ngspice(1)
    errors = []

    def one(name):
        try:
            runs.run(deck(0.0, 0.5), fake_ngspice / name, name)
        except SimulationError as error:
            errors.append(str(error))

    threads = [threading.Thread(target=one, args=(name,)) for name in ("first", "second")]
    for thread in threads:
        thread.start()
        time.sleep(0.1)
    for thread in threads:
        thread.join()
    assert len(errors) == 1 and "more than 1 ngspice" in errors[0]


def test_failed_or_erroneous_runs_fail(fake_ngspice):
    runs = loop.Ngspice(2)
    with pytest.raises(SimulationError, match="exited 3"):
        runs.run(deck(0.0, 0.0, 3), fake_ngspice / "exit", "exit")
    with pytest.raises(SimulationError, match="timestep too small"):
        runs.run(deck(0.0, 0.0, 0, "Error: timestep too small"), fake_ngspice / "log", "log")
    assert runs.running == 0
