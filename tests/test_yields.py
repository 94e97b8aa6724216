"""Tests of the model's calibration yield (benches/slotmeas/yields.py, benches/model_yield.py)."""
import json
import os
import shutil
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import model_yield  # noqa: E402
from slotmeas import MeasurementError  # noqa: E402
from slotmeas.yields import clopper_pearson, read_records, summary, worst  # noqa: E402

CASES = os.path.join(HERE, "cases", "model_yield")
FOUR = os.path.join(CASES, "four")


# ---- the interval ----

def test_clopper_pearson_all_landed():
    lower, upper = clopper_pearson(200, 200)
    assert lower == pytest.approx(0.025 ** (1 / 200), abs=1e-9)  # 0.98172
    assert round(lower, 4) == 0.9817 and upper == 1.0


def test_clopper_pearson_known_middle_and_edges():
    lower, upper = clopper_pearson(5, 10)
    assert lower == pytest.approx(0.18709, abs=2e-5) and upper == pytest.approx(0.81291, abs=2e-5)
    lower, upper = clopper_pearson(0, 10)
    assert lower == 0.0 and upper == pytest.approx(1 - 0.025 ** 0.1, abs=1e-9)  # 0.30850
    lower, upper = clopper_pearson(198, 200)  # two misses: the bound falls below 0.99's neighbourhood
    assert 0.96 < lower < 0.97 and 0.998 < upper < 0.9995


@pytest.mark.parametrize("counts", [(201, 200), (-1, 10), (3, 0), (2.0, 10), (True, 10)])
def test_clopper_pearson_refuses_no_share(counts):
    with pytest.raises(MeasurementError):
        clopper_pearson(*counts)


# ---- the records ----

def test_reads_four_draws_and_their_share():
    records = read_records(FOUR, 4)
    assert [r["sample"] for r in records] == [1, 2, 3, 4]
    result = summary(records)
    assert (result["landed"], result["draws"], result["share"]) == (3, 4, 0.75)
    assert [r["sample"] for r in result["misses"]] == [3]
    assert result["lower"] == pytest.approx(0.19412, abs=1e-4) and result["upper"] == pytest.approx(0.99369, abs=1e-4)


def test_a_missing_record_fails():
    with pytest.raises(MeasurementError, match="missing samples \\[5\\]"):
        read_records(FOUR, 5)


def test_a_record_beyond_the_count_fails():
    with pytest.raises(MeasurementError, match="beyond"):
        read_records(FOUR, 3)


def test_a_sample_folder_without_its_record_fails(tmp_path):
    shutil.copytree(FOUR, tmp_path / "four")
    os.remove(tmp_path / "four" / "slow_sample_2" / "model_cal.json")
    with pytest.raises(MeasurementError, match="no model_cal.json"):
        read_records(tmp_path / "four", 4)


def test_a_garbled_record_fails():
    with pytest.raises(MeasurementError, match="slow_sample_2"):
        read_records(os.path.join(CASES, "garbled"), 2)


def test_a_duplicated_seed_fails():
    with pytest.raises(MeasurementError, match="seed 101 twice"):
        read_records(os.path.join(CASES, "duplicate"), 2)


def test_a_duplicated_sample_number_fails(tmp_path):
    shutil.copytree(FOUR, tmp_path / "a")
    shutil.copytree(os.path.join(FOUR, "slow_sample_1"), tmp_path / "b" / "slow_sample_1")
    with pytest.raises(MeasurementError, match="sample 1 twice"):
        read_records(tmp_path, 4)


@pytest.mark.parametrize("change, match", [
    ({"landed": 1}, "landed = 1 but final 11"),   # sample 3 misses by 2
    ({"landed": True}, "not an integer"),
    ({"final_code": 32}, "not a code"),
    ({"offset_mv": "1.2"}, "not a finite number"),
    ({"offset_mv": float("nan")}, "not a finite number"),
    ({"corner": 3}, "not a name"),
])
def test_a_record_with_a_wrong_value_fails(tmp_path, change, match):
    shutil.copytree(FOUR, tmp_path / "four")
    path = tmp_path / "four" / "slow_sample_3" / "model_cal.json"
    record = json.loads(path.read_text())
    record.update(change)
    path.write_text(json.dumps(record))
    with pytest.raises(MeasurementError, match=match):
        read_records(tmp_path / "four", 4)


def test_a_record_without_a_key_fails(tmp_path):
    shutil.copytree(FOUR, tmp_path / "four")
    path = tmp_path / "four" / "slow_sample_4" / "model_cal.json"
    record = json.loads(path.read_text())
    del record["det_gain"]
    path.write_text(json.dumps(record))
    with pytest.raises(MeasurementError, match="no det_gain"):
        read_records(tmp_path / "four", 4)


# ---- the worst draw ----

def test_worst_in_both_orders():
    records = read_records(FOUR, 4)
    for order in (records, records[::-1]):
        assert worst(order, "code_error")["sample"] == 3          # |11 - 13| = 2
        assert worst(order, "offset_mv")["sample"] == 2           # 1.37 largest
        assert worst(order, "offset_mv", largest=False)["sample"] == 3   # -2.95 smallest
        assert worst(order, "q_cmax", largest=False)["sample"] == 2      # 30.9


def test_worst_of_an_unknown_figure_fails():
    with pytest.raises(MeasurementError):
        worst(read_records(FOUR, 4), "no_such_figure")


# ---- the command ----

def test_command_prints_share_misses_and_worst(capsys, tmp_path):
    out = tmp_path / "model_yield.csv"
    assert model_yield.main([FOUR, "--expect", "4", "--csv", str(out)]) == 0
    text = capsys.readouterr().out
    assert "landed 3 of 4: 0.7500" in text and "0.1941 to 0.9937" in text
    assert "missed: 1" in text and "sample 3: seed 103" in text
    assert "worst by code_error (largest): 2, sample 3" in text
    lines = out.read_text().splitlines()
    assert lines[0].startswith("# generated by benches/model_yield.py") and "model" in lines[0]
    assert lines[1].split(",")[:3] == ["sample", "seed", "corner"] and len(lines) == 6


def test_command_fails_on_a_bad_tree_and_below_its_minimum(capsys):
    assert model_yield.main([os.path.join(CASES, "garbled"), "--expect", "2"]) == 1
    assert model_yield.main([FOUR, "--expect", "200"]) == 1
    assert model_yield.main([FOUR, "--expect", "4", "--min", "0.99"]) == 1
    assert model_yield.main([FOUR, "--expect", "4", "--worst", "offset_mv:low"]) == 1
