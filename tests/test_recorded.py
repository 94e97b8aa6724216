"""Tests of benches/recorded.py, the recorder of runs too long for CI."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import recorded  # noqa: E402



def test_recorded_reads_figures_and_their_signs():
    log = "ngspice noise\ncode_error = 2\nread_diff_mv = -0.125\nbest_code=1.5e1\nnot a figure = x\n"
    figs = recorded.figures_of(log)
    assert figs == {"code_error": 2.0, "read_diff_mv": -0.125, "best_code": 15.0}


def test_recorded_marks_a_run_without_its_figure_failed(tmp_path):
    (tmp_path / "slow_s1").mkdir()
    (tmp_path / "slow_s1" / "run.log").write_text("code_error = 0\n")
    (tmp_path / "slow_s2").mkdir()
    (tmp_path / "slow_s2" / "run.log").write_text("code_err = garbled\n")
    (tmp_path / "slow_s3").mkdir()
    rows = recorded.collect(tmp_path, ["code_error"])
    assert [r["status"] for r in rows] == ["ok", "failed: no code_error", "failed: no log"]


def test_recorded_refuses_an_empty_bench_folder(tmp_path):
    with pytest.raises(SystemExit):
        recorded.collect(tmp_path / "none", ["code_error"])


def test_recorded_reads_a_post_script_and_a_command_log(tmp_path):
    (tmp_path / "fast").mkdir()
    (tmp_path / "fast" / "run.log").write_text("fwd_max_v = 0.07\n")
    (tmp_path / "fast" / "post.log").write_text("hd3_code0_dbc = -62.5\n")
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "command.log").write_text("code_error = 1\n")
    rows = recorded.collect(tmp_path, ["hd3_code0_dbc"])
    assert rows[0]["hd3_code0_dbc"] == "-62.5" and rows[0]["status"] == "ok"
    assert rows[1]["code_error"] == "1" and rows[1]["status"] == "failed: no hd3_code0_dbc"
