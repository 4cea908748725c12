# ==============================================================================
# test_logicsim.py      Verdicts read from the logic bench's transcripts
# ==============================================================================
import importlib.util
import re
from pathlib import Path

import pytest

from luarin import logicsim

ROOT = Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic_bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(logic_bench)

PASS_LOG = """CASE lock_n16 PASS checks=10 failures=0 lock_us=1.982 band=9 edge_errors=0
tb/logic_tb.sv:593: $finish called at 3000001000 (1fs)
"""

FAIL_LOG = """CHECK FAIL retry_exhausted: no search_fail when the retries ran out (at 8.115 us)
CHECK FAIL retry_exhausted: 3 retries (at 8.115 us)
CASE retry_exhausted FAIL checks=5 failures=2 pll_bands=4 edge_errors=0
"""


def test_a_passing_case():
    r = logicsim.parse_case("lock_n16", PASS_LOG)
    assert r.ran and r.passed
    assert (r.checks, r.failures, r.reasons) == (10, 0, [])
    assert r.notes.startswith("lock_us=1.982")


def test_a_failing_case_keeps_its_reasons():
    r = logicsim.parse_case("retry_exhausted", FAIL_LOG)
    assert r.ran and not r.passed
    assert r.failures == 2
    assert r.reasons == ["no search_fail when the retries ran out (at 8.115 us)", "3 retries (at 8.115 us)"]


def test_a_failed_check_under_a_pass_line_fails():
    log = "CHECK FAIL lock_n16: e_k 12.00 ps in lock (at 3.0 us)\n" + PASS_LOG
    r = logicsim.parse_case("lock_n16", log)
    assert not r.passed and r.failures == 1


def test_a_fail_line_without_counted_failures_still_fails():
    r = logicsim.parse_case("x", "CASE x FAIL checks=3 failures=0\n")
    assert not r.passed and r.failures == 1


def test_a_crash_is_one_failure_with_the_last_line():
    log = "CHECK FAIL lock_n16: N = 16: no lock (at 5.0 us)\nVVP ERROR: something broke\n"
    r = logicsim.parse_case("lock_n16", log, returncode=1)
    assert not r.ran and not r.passed and r.failures == 1
    assert r.reasons == ["no verdict: VVP ERROR: something broke"]


def test_no_output_at_all_fails():
    r = logicsim.parse_case("lock_n16", "", returncode=-1)
    assert not r.ran and r.failures == 1 and r.reasons == ["no verdict: no output"]


def test_an_unknown_case_line_is_no_verdict():
    r = logicsim.parse_case("lock_n15", "CASE lock_n15 FAIL unknown case\n")
    assert not r.ran and r.failures == 1


def test_a_pass_with_a_bad_exit_status_fails():
    r = logicsim.parse_case("lock_n16", PASS_LOG, returncode=2)
    assert not r.passed and r.reasons == ["exit status 2"]


def test_a_pass_with_no_checks_fails():
    r = logicsim.parse_case("x", "CASE x PASS checks=0 failures=0\n")
    assert not r.passed and r.reasons == ["no checks ran"]


def test_another_case_verdict_is_not_taken():
    r = logicsim.parse_case("lock_n14", PASS_LOG)
    assert not r.ran and not r.passed


def test_two_verdicts_for_one_case_are_no_verdict():
    r = logicsim.parse_case("lock_n16", PASS_LOG + PASS_LOG)
    assert not r.ran


def test_reset_line():
    assert logicsim.parse_reset("RESET outputs=13 unknown=0\n") == (13, 0, [])
    assert logicsim.parse_reset("x\nRESET outputs=13 unknown=2 cp_en band\n") == (13, 2, ["cp_en", "band"])


@pytest.mark.parametrize("text", [
    "",
    "RESET outputs=13\n",
    "RESET outputs=13 unknown=2 cp_en\n",
    "RESET outputs=0 unknown=0\n",
    "RESET outputs=1 unknown=2 a b\n",
    "RESET outputs=13 unknown=0\nRESET outputs=13 unknown=0\n",
])
def test_missing_or_garbled_reset_line_raises(text):
    with pytest.raises(ValueError):
        logicsim.parse_reset(text)


# a case the testbench knows but the bench does not list would never run
def test_the_bench_runs_every_case_of_the_testbench():
    tb = (ROOT / "tb" / "logic_tb.sv").read_text()
    known = set(re.findall(r'case_name == "(\w+)"', tb))
    assert len(logic_bench.CASES) == len(set(logic_bench.CASES))
    assert set(logic_bench.CASES) == known


def test_the_lock_timeout_cases_are_listed():
    assert {"lo_dead_slow", "lo_dead_stop", "hi_stuck", "lo_stuck_mdll", "retry_two"} <= set(logic_bench.CASES)
