"""Tests of array_hd3's post script (benches/post_array_hd3.py): switch stress and junction bias."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import post_array_hd3 as post  # noqa: E402
from slotmeas import MeasurementError  # noqa: E402

T = np.linspace(0, 4 / 790e6, 4001)
SINE = np.sin(2 * np.pi * 790e6 * T)


def unit(prefix, t_amp, m_amp, b_amp=0.0, g1=0.0, g2=0.0, pw=0.0, dc=1.0, sep="."):
    """Waveforms of one dtc_unit: channel nodes at dc plus sines, gates and well as given; sep "_" names the nodes
    as the extracted array's flat netlist does."""
    return {f"{prefix}{sep}t": dc + t_amp * SINE, f"{prefix}{sep}m": dc + m_amp * SINE,
            f"{prefix}{sep}b": dc + b_amp * SINE, f"{prefix}{sep}g1": g1 + 0 * SINE,
            f"{prefix}{sep}g2": g2 + 0 * SINE, f"{prefix}{sep}pw": pw + 0 * SINE}


def test_stress_known_answer():
    waves = unit("xcore.xarr.xu0_0", t_amp=1.6, m_amp=0.8)
    worst = post.peak_stress(post.devices(waves, "xcore.xarr.", post.UNIT_DEVICES))
    # m1: drain T = 1 + 1.6 sin, gate 0, source M = 1 + 0.8 sin -> |Vgd| peak 2.6, |Vgs| peak 1.8, |Vds| peak 0.8
    assert worst["vgd"][0] == pytest.approx(2.6, abs=1e-3)
    assert worst["vgs"][0] == pytest.approx(1.8, abs=1e-3)
    assert worst["vds"][0] == pytest.approx(0.8, abs=1e-3)
    assert worst["vgd"][1] == "xu0_0.m1"


def test_stress_catches_a_factor_of_two():
    one = post.peak_stress(post.devices(unit("xcore.xarr.xu0_0", 0.4, 0.2, dc=0.0), "xcore.xarr.", post.UNIT_DEVICES))
    two = post.peak_stress(post.devices(unit("xcore.xarr.xu0_0", 0.8, 0.4, dc=0.0), "xcore.xarr.", post.UNIT_DEVICES))
    assert two["vgd"][0] == pytest.approx(2 * one["vgd"][0], rel=1e-3)


@pytest.mark.parametrize("order", [("xu4_0", "xu0_0"), ("xu0_0", "xu4_0")])
def test_stress_and_forward_pick_the_worst_in_both_orders(order):
    big, small = order
    waves = unit(f"xcore.xarr.{big}", 1.6, 0.8, pw=0.2) | unit(f"xcore.xarr.{small}", 0.4, 0.2, pw=-0.5)
    devs = post.devices(waves, "xcore.xarr.", post.UNIT_DEVICES)
    assert post.peak_stress(devs)["vgd"][1] == f"{big}.m1"
    fwd, where = post.peak_forward(devs)
    # big's T swings to 1 - 1.6 = -0.6 under a well at 0.2: 0.8 V forward
    assert fwd == pytest.approx(0.8, abs=1e-3) and where.startswith(big)


def test_forward_sign():
    # channel at 1 V DC, well at 0 V: every junction reverse biased by 1 V less the swing
    devs = post.devices(unit("xcore.xarr.xu0_0", 0.3, 0.1), "xcore.xarr.", post.UNIT_DEVICES)
    assert post.peak_forward(devs)[0] == pytest.approx(-0.7, abs=1e-3)
    # the well above the channel: forward, positive
    devs = post.devices(unit("xcore.xarr.xu0_0", 0.0, 0.0, pw=1.4), "xcore.xarr.", post.UNIT_DEVICES)
    assert post.peak_forward(devs)[0] == pytest.approx(0.4, abs=1e-3)


def test_extracted_names_give_the_same_answer():
    flat = unit("xcore.xarr.xu4_10", t_amp=1.6, m_amp=0.8, sep="_")
    devs = post.devices(flat, "xcore.xarr.", post.UNIT_DEVICES)
    assert [d[0] for d in devs] == ["xu4_10.m1", "xu4_10.m2"]
    worst = post.peak_stress(devs)
    assert worst["vgd"][0] == pytest.approx(2.6, abs=1e-3) and worst["vgd"][1] == "xu4_10.m1"
    assert post.branch_is_on(devs[0][0], 16) and not post.branch_is_on(devs[0][0], 15)


def test_schematic_and_extracted_names_together_fail():
    waves = unit("xcore.xarr.xu0_0", 1.0, 0.5) | unit("xcore.xarr.xu1_0", 1.0, 0.5, sep="_")
    with pytest.raises(MeasurementError):
        post.devices(waves, "xcore.xarr.", post.UNIT_DEVICES)


def test_detector_switch_nodes():
    waves = {f"xcore.xdet.{n}": v for n, v in
             (("a", 1 + 1.8 * SINE), ("ng1", 0.4 * SINE), ("m", 1 + 0.9 * SINE), ("ng2", 0.2 * SINE),
              ("fg", 1 + 0 * SINE), ("pws", 0.5 * SINE))}
    devs = post.devices_flat(waves, "xcore.xdet.", post.DET_DEVICES)
    worst = post.peak_stress(devs)
    # ms1: Vgd = 0.4 sin - 1 - 1.8 sin = -1 - 1.4 sin -> peak 2.4
    assert worst["vgd"][0] == pytest.approx(2.4, abs=1e-3) and worst["vgd"][1] == "ms1"


def test_missing_node_fails():
    waves = unit("xcore.xarr.xu0_0", 1.0, 0.5)
    del waves["xcore.xarr.xu0_0.g2"]
    with pytest.raises(MeasurementError):
        post.devices(waves, "xcore.xarr.", post.UNIT_DEVICES)
    with pytest.raises(MeasurementError):
        post.peak_stress([])


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "hd3_code0.txt"
    path.write_text("time rf xcore.xarr.xu0_0.t\n1 2\n3 x 5\n")
    with pytest.raises(MeasurementError):
        post.read(str(path))
    with pytest.raises(MeasurementError):
        post.read(str(tmp_path / "missing.txt"))


def _write(path, times):
    rows = "\n".join(f"{t:.6e} {0.1 * k:.3f}" for k, t in enumerate(times))
    path.write_text("time v(rf)\n" + rows + "\n")


def test_repeated_time_point_kept_once_and_time_going_back_fails(tmp_path):
    times = list(np.linspace(0, 1e-9, 200))
    _write(tmp_path / "a.txt", times[:100] + [times[99]] + times[100:])
    waves = post.read(str(tmp_path / "a.txt"))
    assert len(waves["time"]) == 200 and np.all(np.diff(waves["time"]) > 0)
    assert "rf" in waves
    _write(tmp_path / "b.txt", times[:100] + [times[50]] + times[100:])
    with pytest.raises(MeasurementError):
        post.read(str(tmp_path / "b.txt"))
