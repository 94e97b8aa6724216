"""Tests of layout/merge_fingers.py, the generator of the drawn array's netlist for simulation."""
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "layout"))
import merge_fingers as mf  # noqa: E402

CASE = os.path.join(HERE, "cases", "extract_two_switches.spice")


def merged():
    with open(CASE) as handle:
        return mf.merge(handle.readlines())


def device(text, name):
    line = next(line for line in text if line.startswith(name + " "))
    fields = line.split()
    return fields[1:6], dict(field.split("=") for field in fields[6:])


def test_known_answer():
    text, groups, fingers = merged()
    assert (groups, fingers) == (2, 5)
    nets, p = device(text, "Xxu4_0_m1")
    # three fingers of 4 um between M and T (one turned round): w adds, areas and perimeters add per net
    assert nets == ["xu4_0_m", "xu4_0_g1", "xu4_0_t", "xu4_0_pw", "sky130_fd_pr__nfet_01v8"]
    assert (float(p["w"]), int(p["nf"]), p["l"]) == (12.0, 3, "0.17")
    assert float(p["ad"]) == pytest.approx(0.62 + 1.2 + 0.62)   # M: drain of X0 and X5, source of X2
    assert float(p["as"]) == pytest.approx(0.62 + 0.62 + 0.62)  # T
    assert float(p["pd"]) == pytest.approx(4.31 + 8.6 + 4.31)
    nets, p = device(text, "Xxu4_0_m2")
    # B sorts before M, so B is the drain: its area is X3's source and X6's drain
    assert nets[0] == "xu4_0_b" and nets[2] == "xu4_0_m"
    assert float(p["ad"]) == pytest.approx(0.7 + 0.3) and float(p["as"]) == pytest.approx(0.5 + 0.5)


def test_other_lines_kept_in_place():
    text, _, _ = merged()
    kept = [line.split()[0] for line in text if not line.startswith("*")]
    assert kept == [".subckt", "Xxu4_0_m1", "X1", "Xxu4_0_m2", "X4", "Cw0", ".ends"]


def test_unequal_fingers_fail():
    with open(CASE) as handle:
        lines = handle.readlines()
    lines[7] = lines[7].replace("w=4", "w=2")
    with pytest.raises(mf.MergeError):
        mf.merge(lines)


def test_garbled_or_truncated_input_fails():
    with open(CASE) as handle:
        lines = handle.readlines()
    with pytest.raises(mf.MergeError):
        mf.merge(lines[:-1])                     # no .ends
    with pytest.raises(mf.MergeError):
        mf.merge([line.replace("ad=", "xx=") for line in lines])
    with pytest.raises(mf.MergeError):
        mf.merge([line.replace("xu4_0_g1", "net_7") for line in lines])   # a gate that names no unit
    with pytest.raises(mf.MergeError):
        mf.merge([])


def test_main_writes_nothing_on_failure(tmp_path):
    out = tmp_path / "out.spice"
    assert mf.main(["merge_fingers.py", str(tmp_path / "missing.spice"), str(out)]) == 1
    assert not out.exists()
    assert mf.main(["merge_fingers.py", CASE, str(out)]) == 0
    assert "Xxu4_0_m1" in out.read_text()
