"""Clock phase of the counter hold run"""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from vco import clock_start  # noqa: E402


def test_clock_start_centres_one_instant():
    # An instant 3.4 ns in, on a 1 ns clock from 1 ns, sits best half a period from the edges
    start = clock_start(1e-9, [3.4e-9], 1e-9)
    phase = (3.4e-9 - start) % 1e-9
    assert phase == pytest.approx(0.5e-9, abs=0.02e-9)
    assert 1e-9 <= start < 2e-9


def test_clock_start_balances_two_instants():
    # Instants 0.3 periods apart are each best 0.35 periods from the nearest edge
    period = 2e-9
    instants = [5.0e-9, 5.0e-9 + 0.3 * period]
    start = clock_start(period, instants, 1e-9)
    margins = [min((t - start) % period, period - (t - start) % period) for t in instants]
    assert min(margins) == pytest.approx(0.35 * period, abs=0.02 * period)
    assert clock_start(period, instants[::-1], 1e-9) == pytest.approx(start)


def test_clock_start_rejects_bad_input():
    with pytest.raises(ValueError):
        clock_start(0.0, [1e-9], 0.0)
    with pytest.raises(ValueError):
        clock_start(1e-9, [], 0.0)
