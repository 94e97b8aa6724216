"""Short tests of the loop-gain measurement (benches/slotmeas/loop.py) and of voff_loop's loop break."""
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
from slotmeas import MeasurementError  # noqa: E402
from slotmeas.loop import middlebrook, phase_margin  # noqa: E402
from voff_loop import BenchError, break_loop  # noqa: E402

F = np.logspace(3, 9, 601)
S = 2j * np.pi * F


def two_pole(t0, p1, p2):
    return t0 / ((1 + S / (2 * np.pi * p1)) * (1 + S / (2 * np.pi * p2)))


def injections(g, z_drive, z_gate):
    """The two runs' quantities for a loop whose drive side is a transconductance -g into z_drive, loaded by
    the gate side z_gate: true T = g z_drive z_gate / (z_drive + z_gate)."""
    v_gate = np.ones_like(z_gate)  # voltage run: any gate voltage
    v_drive = -z_drive * (v_gate / z_gate + g * v_gate)
    v = 1 / (1 / z_gate + 1 / z_drive + g)  # current run: both sides at v, g's current into the drive side
    i_gate = v / z_gate
    return v_gate, v_drive, i_gate, 1 - i_gate


def test_middlebrook_recovers_a_loaded_loop():
    g, z_drive = 1e-4, 1e5 / (1 + S * 1e5 * 50e-15)
    z_gate = 1 / (S * 200e-15)
    t = middlebrook(*injections(g, z_drive, z_gate))
    assert np.allclose(t, g * z_drive * z_gate / (z_drive + z_gate), rtol=1e-9)
    # the voltage run alone is wrong where the gate loads the drive side
    v_gate, v_drive, _, _ = injections(g, z_drive, z_gate)
    assert abs(-v_drive[-1] / v_gate[-1] - t[-1]) > 0.5 * abs(t[-1])


def test_phase_margin_two_poles_known_answer():
    # T0 = 100, poles 10 kHz and 1 MHz: crossover ~0.786 MHz, margin 180 - 90 - 38.2 = 51.8 deg
    pm, fc, t0 = phase_margin(F, two_pole(100, 1e4, 1e6))
    wc = np.sqrt((-(1e4 ** 2 + 1e6 ** 2) + np.sqrt((1e4 ** 2 + 1e6 ** 2) ** 2 + 4 * (100 ** 2 - 1) * 1e8 * 1e12)) / 2)
    expected = 180 - np.degrees(np.arctan(wc / 1e4) + np.arctan(wc / 1e6))
    assert fc == pytest.approx(wc, rel=0.01)
    assert pm == pytest.approx(expected, abs=0.3)
    assert t0 == pytest.approx(100 / np.sqrt(1.01), rel=1e-3)  # at 1 kHz, a tenth of the first pole


def test_phase_margin_falls_as_second_pole_nears():
    wide, _, _ = phase_margin(F, two_pole(100, 1e4, 10e6))
    near, _, _ = phase_margin(F, two_pole(100, 1e4, 0.3e6))
    assert wide > 75 and near < 35


def test_positive_feedback_refused():
    with pytest.raises(MeasurementError):
        phase_margin(F, -two_pole(100, 1e4, 1e6))


def test_no_crossing_refused():
    with pytest.raises(MeasurementError):
        phase_margin(F, two_pole(0.5, 1e4, 1e6))
    with pytest.raises(MeasurementError):
        phase_margin(F[:100], two_pole(100, 1e4, 1e6)[:100])  # still above 1 at the sweep's end


def test_garbled_inputs_refused():
    t = two_pole(100, 1e4, 1e6)
    bad = t.copy()
    bad[10] = np.nan
    with pytest.raises(MeasurementError):
        phase_margin(F, bad)
    with pytest.raises(MeasurementError):
        phase_margin(F[::-1], t)
    with pytest.raises(MeasurementError):
        phase_margin(F, t[:-1])
    with pytest.raises(MeasurementError):
        middlebrook([1, 1, 1], [1, 1], [1, 1, 1], [1, 1, 1])


NETLIST = """* two cells
.subckt other A B
XMSOF A VXO B B sky130_fd_pr__pfet_01v8_lvt w=1 l=1
.ends
.subckt bias_ref VDD VSS EN IBD VBD VCM VOFF
XMFOF VXO VGO VOFF VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5
XMSOF VOFF VXO VDD VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=0.5
.ends
"""


def test_break_loop_moves_only_the_shunt_gate():
    out = break_loop(NETLIST).splitlines()
    assert "XMSOF VOFF vxo_g VDD VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=0.5" in out
    assert "XMSOF A VXO B B sky130_fd_pr__pfet_01v8_lvt w=1 l=1" in out  # another cell's device untouched
    assert "XMFOF VXO VGO VOFF VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5" in out
    ends = [k for k, line in enumerate(out) if line == ".ends"]
    assert out[ends[1] - 2:ends[1]] == ["VLB vxo_g vxo dc 0 ac {lb_v}", "ILB 0 vxo dc 0 ac {lb_i}"]


def test_break_loop_refuses_a_missing_shunt():
    with pytest.raises(BenchError):
        break_loop(NETLIST.replace("XMSOF VOFF", "XMXXX VOFF"))
    with pytest.raises(BenchError):
        break_loop(NETLIST.replace("XMSOF VOFF VXO", "XMSOF VOFF VYY"))
    with pytest.raises(BenchError):
        break_loop(NETLIST.replace("bias_ref", "bias_x"))


def test_read_run_refuses_missing_and_garbled_files():
    from voff_loop import read_run
    with pytest.raises(BenchError):
        read_run(os.path.join(HERE, "cases", "voff_loop_garbled.txt"))
    with pytest.raises(BenchError):
        read_run(os.path.join(HERE, "cases", "no_such_voff_loop_run.txt"))
