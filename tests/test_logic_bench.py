"""Logic bench tests"""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import logic  # noqa: E402


def test_reset_test_passes_the_logic(tmp_path):
    assert logic.reset_unknowns(tmp_path) == 0


def test_reset_test_counts_undriven_outputs(tmp_path):
    # One output bit registered without a reset, one left open
    assert logic.reset_unknowns(tmp_path, [ROOT / "tests/cases/logic_undriven.sv"]) == 2


def test_reset_test_fails_without_a_top(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.reset_unknowns(tmp_path, [ROOT / "rtl/synchroniser.sv"])


def test_read_figure():
    assert logic.read_figure("x\nreset_unknowns = 3\n", "reset_unknowns") == 3
    with pytest.raises(logic.BenchError):
        logic.read_figure("reset_unknowns = \n", "reset_unknowns")
    with pytest.raises(logic.BenchError):
        logic.read_figure("reset_unknowns = 1\nreset_unknowns = 0\n", "reset_unknowns")


def test_judge_passes_a_clean_case():
    output = "pass lock: lock within 40 us\ncase lock failures = 0\n"
    assert logic.judge("lock", 0, output) == (True, "")


def test_judge_fails_a_failed_check_or_count():
    output = "pass lock: a\nFAIL lock: lock held for 20 us\ncase lock failures = 1\n"
    assert logic.judge("lock", 0, output) == (False, "lock held for 20 us")
    assert logic.judge("lock", 0, "case lock failures = 2\n")[0] is False


def test_judge_fails_a_run_that_did_not_finish():
    assert logic.judge("lock", 0, "pass lock: a\n")[0] is False
    assert logic.judge("lock", 1, "case lock failures = 0\n")[0] is False
    assert logic.judge("lock", 0, "case other failures = 0\n")[0] is False


def test_cases_cover_the_window_phase():
    shifts = [shift for name, shift in logic.CASES if name == "window_phase"]
    assert len(shifts) == logic.WINDOW_PHASES
    assert max(shifts) < logic.PRESCALER_PERIOD and len(set(shifts)) == len(shifts)


def test_judge_fails_a_case_that_the_model_stopped_without_calling_it_unfinished():
    output = "pass lock: a\n[1200] %Fatal: loop_filter_rn.sv:131: loop_filter_rn: vtune -0.0001 V outside the rails at 1200\n"
    passed, reason = logic.judge("lock", 1, output)
    assert passed is False
    assert reason.startswith("stopped by the model's assertion")
    assert "did not finish" not in reason
    other = "%Fatal: model parameters: cannot open nofile\n"
    assert logic.judge("lock", 1, other) == (False, "did not finish (exit 1)")


def test_judge_fails_a_case_stopped_by_the_lock_assertion():
    output = ("pass split: a\n[29845000000] %Fatal: nicfracn_model.sv:78: Assertion failed in logic_tb.dut: "
              "nicfracn_model: sequencer LOCKED with its detector unlocked at 29845000000\n")
    passed, reason = logic.judge("split", 1, output)
    assert passed is False
    assert "sequencer LOCKED with its detector unlocked" in reason
    assert logic.judge("split", 0, "case split failures = 0\n") == (True, "")


def test_cases_are_unique_and_include_the_drop_path():
    names = [name for name, _ in logic.CASES if name != "window_phase"]
    assert len(names) == len(set(names))
    for name in ("lock_loss_search", "lock_loss_acquire", "slip_drop", "acquire_timeout_search", "false_lock"):
        assert name in names
