"""Tests of benches/solver_check.py's judgement of a figure's change between the bench's solver setting and the
converged reference (the record make read-pair-solver writes)."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import solver_check as sc  # noqa: E402


def run(rd, cs, rip, status="ok"):
    row = {"corner": "tt", "status": status, "read_difference_mv": rd, "code_signal_mv": cs, "ripple_mv": rip}
    return row | {f: 0.0 for f in sc.FIGURES if f not in row}


def test_known_answer_within_and_beyond_the_tolerance():
    # the record of 2026-12-21 at tt: read difference -0.09 and ripple +0.03 mV hold; code signal +1.25 mV moves
    row = sc.change(run(0.2519, 7.0278, 0.2733), run(0.1604, 8.2826, 0.3048))
    assert float(row["read_difference_mv"]) == pytest.approx(-0.0915, abs=1e-3)
    assert float(row["code_signal_mv"]) == pytest.approx(1.2548, abs=1e-3)
    assert row["status"] == "changed: code_signal_mv (safe)"
    assert sc.change(run(0.25, 7.0, 0.27), run(0.19, 7.05, 0.30))["status"] == "unchanged"


def test_safe_or_flattering_in_both_orders():
    # a minimum (code signal): the bench reading low is safe, high flatters
    assert "code_signal_mv (safe)" in sc.change(run(0.2, 5.0, 0.2), run(0.2, 6.0, 0.2))["status"]
    assert "code_signal_mv (flatters)" in sc.change(run(0.2, 6.0, 0.2), run(0.2, 5.0, 0.2))["status"]
    # a maximum (ripple, read difference): the bench reading high is safe, low flatters
    assert "ripple_mv (flatters)" in sc.change(run(0.2, 5.0, 0.27), run(0.2, 5.0, 0.50))["status"]
    assert "ripple_mv (safe)" in sc.change(run(0.2, 5.0, 0.50), run(0.2, 5.0, 0.27))["status"]
    assert "read_difference_mv (flatters)" in sc.change(run(0.1, 5.0, 0.2), run(0.4, 5.0, 0.2))["status"]


def test_a_failed_or_garbled_run_is_never_unchanged():
    assert sc.change(run(0.2, 5.0, 0.2, status="failed (exit 1)"), run(0.2, 5.0, 0.2))["status"] == "-"
    with pytest.raises(ValueError):
        sc.change(run("x", 5.0, 0.2), run(0.2, 5.0, 0.2))
