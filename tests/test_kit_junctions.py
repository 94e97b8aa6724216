"""Tests of layout/kit_junctions.py and layout/well_geometry.py's check of the drawn islands."""
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "layout"))
import kit_junctions as kj  # noqa: E402
import well_geometry as wg  # noqa: E402

CASE = os.path.join(HERE, "cases", "extract_two_wells.spice")
GEOMETRY = {"pw_area_um2": 126.5, "pw_perim_um": 50.2, "dnw_area_um2": 206.5, "dnw_perim_um": 61.6}


def text():
    with open(CASE) as handle:
        return handle.read()


def test_known_answer():
    out = kj.with_kit_junctions(text(), GEOMETRY, units=["xu4_0", "xu0_0"]).splitlines()
    caps = [ln.split()[0] for ln in out if ln.startswith("Cw")]
    # the four well capacitors of the two active units go, in either node order; the rest stay
    assert caps == ["Cw3", "Cw4", "Cw7", "Cw8"]
    pw = next(ln for ln in out if ln.startswith("Xjpw_xu4_0"))
    # anode on the p-well, cathode on the deep n-well; area and perimeter of the p-well
    assert pw.split()[1:4] == ["xu4_0_pw", "xu4_0_dnw", kj.PW2DN]
    assert "area=126.5000" in pw and "perim=50.2000" in pw
    dn = next(ln for ln in out if ln.startswith("Xjdn_xu0_0"))
    assert dn.split()[1:4] == ["VSS", "xu0_0_dnw", kj.PS2DN]
    assert "area=206.5000" in dn and "perim=61.6000" in dn
    # the diodes sit inside the subcircuit, and what follows it is kept
    assert out.index(dn) < next(i for i, ln in enumerate(out) if ln.startswith(".ends"))
    assert out[-1] == "XOTHER a b c other"


def test_missing_unit_fails():
    with pytest.raises(kj.JunctionError, match="xu3_0"):
        kj.with_kit_junctions(text(), GEOMETRY, units=["xu4_0", "xu3_0"])


def test_no_array_fails():
    with pytest.raises(kj.JunctionError, match="dtc_array"):
        kj.with_kit_junctions("* nothing here\n", GEOMETRY, units=["xu4_0"])


def test_twice_fails():
    doubled = text().replace("Cw3 VSS xu4_0_pw", "Cw9 xu4_0_pw xu4_0_dnw")
    with pytest.raises(kj.JunctionError, match="two capacitors"):
        kj.with_kit_junctions(doubled, GEOMETRY, units=["xu4_0"])


def test_bad_geometry_fails():
    with pytest.raises(kj.JunctionError, match="pw_perim_um"):
        kj.with_kit_junctions(text(), {**GEOMETRY, "pw_perim_um": 0}, units=["xu4_0"])


def island(pw=126.5, dnw=206.5):
    return {"pw_area_um2": pw, "pw_perim_um": 50.2, "dnw_area_um2": dnw, "dnw_perim_um": 61.6}


def test_geometry_alike_islands():
    assert wg.unit_geometry([island()] * 3, units=3) == island()


def test_geometry_refuses_unlike_islands_in_both_orders():
    for rows in ([island(), island(pw=100.0)], [island(pw=100.0), island()]):
        with pytest.raises(wg.GeometryError, match="differ"):
            wg.unit_geometry(rows, units=2)


def test_geometry_refuses_a_count():
    with pytest.raises(wg.GeometryError, match="islands"):
        wg.unit_geometry([island()] * 2, units=3)
