"""Tests of the datasheet's recorders (benches/records.py): what they read from a run and how they fail."""
import os
import shutil
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import records  # noqa: E402

CASES = os.path.join(HERE, "cases")


def test_point_names():
    assert records.point_of("tt") == ("tt", "", "")
    assert records.point_of("slow_temp_-40_vdd_1.62") == ("slow", "-40", "1.62")
    assert records.point_of("fast_temp_85.0_vdd_1.98") == ("fast", "85.0", "1.98")


def test_available_power_of_the_port_source():
    assert records.vsig_of(10) == pytest.approx(2.0, rel=1e-4)      # array_hd3's own +10 dBm
    assert records.dbm_of(1.0) == pytest.approx(3.98, abs=0.01)     # half the volts: 6 dB less
    assert records.dbm_of(records.vsig_of(4)) == pytest.approx(4, abs=1e-9)


def test_hd3_deck_copy_takes_the_amplitude_as_parameter():
    text = "x\nVSIG SRC 0 dc 0 sin(0 2 {fin})\n.include ../cells/slot_tune_core.spice\n"
    copy = records.hd3_power_deck(text)
    assert ".param vsig=2\nVSIG SRC 0 dc 0 sin(0 {vsig} {fin})" in copy
    assert f".include {records.ROOT}/cells/slot_tune_core.spice" in copy
    with pytest.raises(records.RecordError):
        records.hd3_power_deck(text.replace("sin(0 2 ", "sin(0 1 "))


def test_cq_rows_from_a_known_sweep_and_a_garbled_one(tmp_path):
    (tmp_path / "tt").mkdir()
    shutil.copy(os.path.join(CASES, "array_ac_known.txt"), tmp_path / "tt" / "array_ac.txt")
    (tmp_path / "slow_temp_-40_vdd_1.62").mkdir()
    shutil.copy(os.path.join(CASES, "array_ac_garbled.txt"), tmp_path / "slow_temp_-40_vdd_1.62" / "array_ac.txt")
    rows = records.cq_rows(tmp_path, "extracted")
    bad = [r for r in rows if r["status"] != "ok"]
    good = [r for r in rows if r["status"] == "ok"]
    assert len(bad) == 1 and bad[0]["corner"] == "slow" and bad[0]["status"].startswith("failed")
    assert len(good) == 32 and good[0]["corner"] == "tt"
    assert float(good[0]["c_pf"]) == pytest.approx(1.0, rel=1e-5)   # the known sweep: 1 pF at code 0
    assert float(good[31]["q"]) == pytest.approx(40, rel=1e-4)      # Q 40 at code 31
    with pytest.raises(records.RecordError):
        records.cq_rows(tmp_path / "none", "extracted")


def tran(tmp_path, rise=True):
    """A small tran.txt: supply 1.8 V, RST_N rising at 1 us, code 5 then 22 from 1.5 us, DP - DN 3 mV."""
    t = np.linspace(0, 2e-6, 2001)
    vdd = np.full_like(t, 1.8)
    rstn = np.where(t >= 1e-6, 1.8, 0.0) if rise else np.zeros_like(t)
    code = np.where(t >= 1.5e-6, 22, 5)
    bits = [((code >> b) & 1) * 1.8 for b in range(4, -1, -1)]
    columns = {"time": t, "v(clk)": vdd * 0, "v(rstn)": rstn, "v(xcore.dp)": vdd / 2 + 0.003,
               "v(xcore.dn)": vdd / 2, "v(en)": vdd, "v(vdd)": vdd,
               **{f"v(b{b})": bits[4 - b] for b in range(5)}}
    path = tmp_path / "tran.txt"
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        np.savetxt(handle, np.column_stack(list(columns.values())))
    return path


def test_cal_transient_code_and_difference(tmp_path):
    rows, reset = records.cal_transient_rows(records.read_tran(tran(tmp_path)))
    assert reset == pytest.approx(1e-6, abs=1e-9)
    by_time = {round(float(r["time_us"]), 4): r for r in rows}
    assert by_time[1.2]["code"] == 5 and by_time[1.8]["code"] == 22   # MSB first: 10110 = 22, not 01101 = 13
    assert float(by_time[1.2]["dp_dn_mv"]) == pytest.approx(3.0, abs=1e-3)
    steps = np.diff([float(r["time_us"]) for r in rows])
    assert steps.max() == pytest.approx(0.02, rel=1e-6) and steps.min() == pytest.approx(0.0005, rel=1e-3)


def test_cal_transient_fails_without_reset_or_code_lines(tmp_path):
    with pytest.raises(records.RecordError, match="RST_N rises 0 times"):
        records.cal_transient_rows(records.read_tran(tran(tmp_path, rise=False)))
    path = tran(tmp_path)
    lines = path.read_text().splitlines()
    path.write_text(lines[0].replace("v(b0)", "v(x0)") + "\n" + "\n".join(lines[1:]) + "\n")
    with pytest.raises(records.RecordError, match="no v\\(b0\\)"):
        records.read_tran(path)
    with pytest.raises(records.RecordError):
        records.read_tran(tmp_path / "missing.txt")


def test_ci_values_copy_needs_a_clone_and_signoff_tables(tmp_path, monkeypatch):
    build = tmp_path / "clone" / "build"
    for config in records.CI_CONFIGS:
        folder = build / "signoff" / config / "spec"
        folder.mkdir(parents=True)
        (folder / "values.csv").write_text("row,where,value,unit,netlist\ntuning_ratio,tt,3.3,,schematic\n")
    monkeypatch.setattr(records, "RUNS", tmp_path / "runs")
    (tmp_path / "runs").mkdir()
    with pytest.raises(records.RecordError, match="no clone"):
        records.record_ci_values(build)
    os.system(f"git -C {tmp_path / 'clone'} init -q && git -C {tmp_path / 'clone'} -c user.name=t -c user.email=t "
              f"commit -q --allow-empty -m x")
    records.record_ci_values(build)
    first, *rest = (tmp_path / "runs" / "ci_values_slot_tune.csv").read_text().splitlines()
    assert first.startswith("# copied by `make ci-values") and "CI run of commit" in first
    assert rest == ["row,where,value,unit,netlist", "tuning_ratio,tt,3.3,,schematic"]
    (build / "signoff" / "dtc_array" / "spec" / "values.csv").write_text("name,value\nx,1\n")
    with pytest.raises(records.RecordError, match="not signoff's values table"):
        records.record_ci_values(build)
