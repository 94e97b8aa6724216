"""Tests of the datasheet's generator (doc/datasheet.py) on hand-made records (tests/cases/datasheet)."""
import os
import shutil
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.join(HERE, "..")
sys.path.insert(0, os.path.join(ROOT, "doc"))
import datasheet  # noqa: E402

CASES = os.path.join(HERE, "cases", "datasheet")
LAYOUT = os.path.join(ROOT, "doc", "dtc_array_layout.png")


@pytest.fixture
def folders(tmp_path):
    runs, out = tmp_path / "runs", tmp_path / "doc"
    shutil.copytree(CASES, runs)
    out.mkdir()
    shutil.copy(LAYOUT, out)
    return runs, out


def test_datasheet_from_the_records(folders):
    runs, out = folders
    assert datasheet.main(["--runs", str(runs), "--out", str(out)]) == 0
    text = (out / "datasheet.md").read_text()
    # yield: 3 of 4, exact interval; the miss listed
    assert "3 of 4 mismatch draws" in text and "0.1941 to 0.9937" in text
    assert "| 3 | 103 | 13 | 11 | -2.95 | 12.9 |" in text
    # the logic's power beside the core's, and the electrical table's min / typ / max of a row
    assert "| Logic: power_uw | 41.5 uW |" in text and "| 0.205 mW |" in text
    assert "together during calibration: 0.247 mW" in text      # 0.205 mW + 41.5 uW, not + 41.5 mW
    assert "| 3.09 | 3.29 to 3.33 | 3.54 | - | >= 3 |" in text
    # min over the 12 points of the CI run
    assert "| HD3 at code 0 | +10 dBm available from 50 ohm, core after DONE | -73.7 |" in text
    # Cmin / Cmax table from the nominal runs (tt extracted: 0.85 pF, 0.85 + 31 * 0.08)
    assert "| tt | extracted | 0.850 | 3.33 | 3.92 | 80 |" in text
    for name in ("datasheet_cq.png", "datasheet_hd3.png", "datasheet_cal.png", "datasheet_yield.png"):
        size = (out / name).stat().st_size
        assert 10_000 < size < datasheet.PNG_LIMIT


@pytest.mark.parametrize("record", ["model_yield.csv", "logic_flow.csv", "array_cq.csv", "hd3_power.csv",
                                    "cal_transient_tt.csv", "ci_values_slot_tune.csv"])
def test_a_missing_record_stops_the_datasheet(folders, record, capsys):
    runs, out = folders
    os.remove(runs / record)
    assert datasheet.main(["--runs", str(runs), "--out", str(out)]) == 1
    assert record in capsys.readouterr().err
    assert not (out / "datasheet.md").exists()


def test_a_record_without_its_generator_line_fails(folders, capsys):
    runs, out = folders
    path = runs / "logic_flow.csv"
    path.write_text("\n".join(path.read_text().splitlines()[1:]) + "\n")
    assert datasheet.main(["--runs", str(runs), "--out", str(out)]) == 1
    assert "names no generator" in capsys.readouterr().err


@pytest.mark.parametrize("old, new, says", [
    ("3,103,slow,13,11,0,", "3,103,slow,13,11,1,", "landed = 1 but final 11"),
    ("2,102,slow,13,14,1,", "1,102,slow,13,14,1,", "sample 1 twice"),
    ("4,104,slow,12,12,1,0,0.870", "4,104,slow,12,12,1,0,x", "not a number"),
])
def test_a_garbled_yield_record_fails(folders, old, new, says, capsys):
    runs, out = folders
    path = runs / "model_yield.csv"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    assert datasheet.main(["--runs", str(runs), "--out", str(out)]) == 1
    assert says in capsys.readouterr().err


def test_logic_without_a_power_figure_fails(folders, capsys):
    runs, out = folders
    path = runs / "logic_flow.csv"
    path.write_text(path.read_text().replace("power_uw,41.5,uW\n", ""))
    assert datasheet.main(["--runs", str(runs), "--out", str(out)]) == 1
    assert "no power figure" in capsys.readouterr().err


def test_a_corner_without_its_own_cq_run_fails(folders, capsys):
    runs, out = folders
    path = runs / "array_cq.csv"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(l for l in lines if "fast_temp_85_vdd_1.98" not in l) + "\n")
    assert datasheet.main(["--runs", str(runs), "--out", str(out)]) == 1
    assert "no extracted run at fast" in capsys.readouterr().err


def test_a_later_row_shows_when_the_ci_run_has_it(folders):
    runs, out = folders
    path = runs / "ci_values_slot_tune.csv"
    path.write_text(path.read_text() + "model_agreement,tt,1.25,%,schematic\nmodel_agreement,slow,2.5,%,schematic\n")
    assert datasheet.main(["--runs", str(runs), "--out", str(out)]) == 0
    text = (out / "datasheet.md").read_text()
    assert "| Model C against the extracted array, worst code | 790 MHz, 32 codes | 1.25 | 1.25 | 2.50 | % | <= 3 |" \
        in text
    assert "so not given here: logic_bench," in text and "model_agreement," not in text


def test_stress_against_power_names_the_last_power_within_the_bound():
    spec = {"array_switch_stress_on": {"max": 1.98}}
    rows = [{"corner": c, "p_dbm": p, "stress_max_v": v, "status": "ok"}
            for c, p, v in (("tt", "10", "1.78"), ("fast", "10", "1.96"), ("tt", "13", "1.88"), ("fast", "13", "2.09"))]
    for order in (rows, rows[::-1]):
        text = datasheet.stress_line(order, spec)
        assert "1.96 V at +10 dBm, 2.09 V at +13 dBm" in text and "exceeded above +10 dBm" in text
        assert text.endswith("At the fs corner, hot and at 1.98 V, the off branches and the detector's input switch"
                             " exceed 1.98 V at +10 dBm after DONE; the project's benches do not run fs.")
