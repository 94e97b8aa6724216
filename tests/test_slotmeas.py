"""Short tests of slot-tune's own measurements (benches/slotmeas): known answers tight enough to
catch a factor of 2 or a swapped sign or edge, worst-picking in both orders, and refused inputs."""
import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
from slotmeas import MeasurementError  # noqa: E402
from slotmeas.admittance import array_figures, c_and_q, read_sweep, step_error_lsb  # noqa: E402
from slotmeas.calibration import (best_code, code_at, landing, mean_power, one_code_step, peak_to_peak,  # noqa: E402
                                  ripple_pp, hold_drifts, worst_abs,
                                  rising_edges)
from slotmeas.spectrum import hd3_dbc  # noqa: E402

CASES = os.path.join(HERE, "cases")
W = 2 * math.pi * 790e6


# ---- C and Q from admittance ----

def test_c_and_q_known_answer():
    c, q = c_and_q(W * 1e-12 / 25, W * 1e-12, 790e6)  # 1 pF, Q 25
    assert c == pytest.approx(1e-12, rel=1e-9)
    assert q == pytest.approx(25, rel=1e-9)


@pytest.mark.parametrize("y_re, y_im", [(1e-4, -5e-3), (-1e-4, 5e-3), (float("nan"), 5e-3), (1e-4, 0.0)])
def test_c_and_q_refuses_non_capacitive_or_garbled(y_re, y_im):
    with pytest.raises(MeasurementError):
        c_and_q(y_re, y_im, 790e6)


# ---- step error ----

def test_step_error_known_answer_and_position():
    caps = [1.0 + 0.1 * k + (0.04 if k >= 10 else 0) for k in range(32)]
    worst, at = step_error_lsb(caps)
    lsb = 3.14 / 31
    assert worst == pytest.approx((0.14 - lsb) / lsb, rel=1e-9)
    assert at == 9


def test_step_error_picks_worst_in_either_order():
    def caps(steps):
        return [sum(steps[:k]) for k in range(len(steps) + 1)]
    a = caps([1, 1.2, 1, 1, 1, 0.6, 1])  # a long step at 1 and a short one, further off, at 5
    b = caps([1, 0.6, 1, 1, 1, 1.2, 1])  # the same two, the other way round
    lsb = 6.8 / 7
    assert step_error_lsb(a) == (pytest.approx((lsb - 0.6) / lsb, rel=1e-9), 5)
    assert step_error_lsb(b) == (pytest.approx((lsb - 0.6) / lsb, rel=1e-9), 1)


def test_step_error_refuses_falling_or_short():
    with pytest.raises(MeasurementError):
        step_error_lsb([3.0, 2.0, 1.0])
    with pytest.raises(MeasurementError):
        step_error_lsb([1.0, 2.0])


# ---- the array_ac sweep file ----

def test_array_figures_from_known_sweep():
    figures = array_figures(read_sweep(os.path.join(CASES, "array_ac_known.txt")), 790e6)
    assert figures["cmax_over_cmin"] == pytest.approx(4.14, rel=1e-6)
    assert figures["q_cmax"] == pytest.approx(40, rel=1e-6)
    assert figures["step_error_lsb"] == pytest.approx(0.38217, rel=1e-3)
    assert figures["step_error_code"] == 9
    assert figures["c_min_pf"] == pytest.approx(1.0, rel=1e-6)


@pytest.mark.parametrize("name", ["array_ac_garbled.txt", "array_ac_short.txt", "no_such_file.txt"])
def test_sweep_refuses_garbled_short_or_missing(name):
    with pytest.raises(MeasurementError):
        read_sweep(os.path.join(CASES, name))


# ---- HD3 by a coherent DFT ----

def _tone(hd3_db, sign=1.0, points=20000, periods=40):
    t = np.sort(np.random.default_rng(1).uniform(0, periods / 790e6, points))
    a3 = sign * 10 ** (hd3_db / 20)
    return t, np.sin(W * t) + a3 * np.sin(3 * W * t + 0.3) + 0.2 * np.sin(2 * W * t)


@pytest.mark.parametrize("level", [-40.0, -55.0])
def test_hd3_known_answer(level):
    t, v = _tone(level)
    assert hd3_dbc(t, v, 790e6, 20) == pytest.approx(level, abs=0.1)


def test_hd3_catches_a_factor_of_two():
    t, v = _tone(-50.0)
    t2, v2 = _tone(-50.0 + 20 * math.log10(2))
    assert hd3_dbc(t2, v2, 790e6, 20) - hd3_dbc(t, v, 790e6, 20) == pytest.approx(6.02, abs=0.1)


def test_hd3_refuses_short_or_garbled_input():
    t, v = _tone(-50.0, periods=5)
    with pytest.raises(MeasurementError):
        hd3_dbc(t, v, 790e6, 20)
    v[3] = float("nan")
    with pytest.raises(MeasurementError):
        hd3_dbc(t, v, 790e6, 2)
    with pytest.raises(MeasurementError):
        hd3_dbc(t[::-1], v, 790e6, 2)


# ---- best code ----

def test_best_code_known_answer_both_orders():
    sweep = [2.0 - 0.05 * abs(k - 10) for k in range(32)]
    assert best_code(sweep)[0] == 10
    assert best_code(sweep[::-1])[0] == 21


def test_best_code_refuses_a_flat_sweep():
    with pytest.raises(MeasurementError):
        best_code([1.0] * 31 + [1.001])
    with pytest.raises(MeasurementError):
        best_code([1.0, float("nan"), 2.0])


# ---- edges, code at the 32nd edge, power ----

def _clock(period=50e-9, stop=2e-6, vdd=1.8, step=1e-9):
    t = np.arange(0, stop, step)
    return t, np.where((t % period) < period / 2, vdd, 0.0)


def test_rising_edges_are_rising_not_falling():
    t, v = _clock()
    edges = rising_edges(t, v, 0.9)
    assert np.allclose(np.diff(edges), 50e-9, rtol=1e-6)
    assert edges[0] == pytest.approx(49.5e-9, abs=1e-9)  # the clock starts high, so the first rise is at the period


def test_landing_reads_after_the_32nd_edge_and_finds_the_landing_edge():
    t, clk = _clock()
    reset = 10e-9
    edges = rising_edges(t, clk, 0.9)
    # code 5 until the 31st edge after reset, then 22 (binary 10110)
    final = np.where(t >= edges[30] + 1e-9, 22, 5)
    bits = [np.where((final >> b) & 1, 1.8, 0.0) for b in range(4, -1, -1)]
    code, landed = landing(t, clk, bits, reset, 1.8)
    assert code == 22 and landed == 31
    late = np.where(t >= edges[32] + 1e-9, 22, 5)  # changing only at the 33rd edge: the 32nd reads 5
    bits = [np.where((late >> b) & 1, 1.8, 0.0) for b in range(4, -1, -1)]
    assert landing(t, clk, bits, reset, 1.8)[0] == 5


def test_landing_refuses_too_few_edges():
    t, clk = _clock(stop=0.5e-6)
    with pytest.raises(MeasurementError):
        landing(t, clk, [clk] * 5, 0.0, 1.8)


def test_code_at_msb_first():
    t = np.array([0.0, 1.0])
    ones, zeros = np.array([1.8, 1.8]), np.array([0.0, 0.0])
    assert code_at(t, [ones, zeros, zeros, zeros, zeros], 0.5, 0.9) == 16
    assert code_at(t, [zeros, zeros, zeros, zeros, ones], 0.5, 0.9) == 1


def test_mean_power_known_answer_and_window():
    t = np.linspace(0, 2e-6, 2001)
    i = np.where(t < 1e-6, 100e-6, 300e-6)
    assert mean_power(t, 1.8 * np.ones_like(t), i, 0.5e-6, 1.5e-6) == pytest.approx(1.8 * 200e-6, rel=2e-3)
    assert mean_power(t, 1.8 * np.ones_like(t), i, 1.2e-6, 1.8e-6) == pytest.approx(1.8 * 300e-6, rel=1e-6)
    with pytest.raises(MeasurementError):
        mean_power(t, 1.8 * np.ones_like(t), i, 1.5e-6, 2.5e-6)


# ---- read_pair: the one-code step near the peak and the ripple ----

def _lorentz(peak, width=3.0, n=32):
    return [1.0 / math.sqrt(1 + ((c - peak) / width) ** 2) for c in range(n)]


def test_one_code_step_known_answer():
    mags = _lorentz(15.5)
    step = one_code_step(mags)
    # symmetric about 15.5: the parabola's vertex is at the peak within a tenth of a code
    assert step["peak"] == pytest.approx(15.5, abs=0.1)
    # r1, r2 = A(14), A(15): the reads one code from the peak; f1, f2 mirror them
    assert step["r1"] == pytest.approx(mags[14], rel=0.02)
    assert step["r2"] == pytest.approx(mags[15], rel=0.02)
    assert step["r2"] > step["r1"] and step["f1"] > step["f2"]
    assert step["top"] == pytest.approx(max(mags))
    # the step is about 2.5% here: a factor of two or a swapped side would show
    assert 100 * (step["r2"] / step["r1"] - 1) == pytest.approx(100 * (mags[15] / mags[14] - 1), rel=0.05)


def test_one_code_step_follows_the_peak_in_both_directions():
    low, high = one_code_step(_lorentz(9.2)), one_code_step(_lorentz(22.7))
    assert low["peak"] == pytest.approx(9.2, abs=0.15)
    assert high["peak"] == pytest.approx(22.7, abs=0.15)


def test_one_code_step_mirrors_at_the_ends():
    step = one_code_step(_lorentz(0.3))
    assert step["r1"] == step["f2"] and step["r2"] == step["f1"]
    assert step["f1"] > step["f2"]


@pytest.mark.parametrize("mags", [[1.0, 2.0, 3.0], [1.0, float("nan"), 2.0, 1.0], [1.0, 0.0, 2.0, 1.0], ["x"] * 5])
def test_one_code_step_refuses_garbled_input(mags):
    with pytest.raises((MeasurementError, ValueError)):
        one_code_step(mags)


def test_peak_to_peak_known_answer_and_window():
    t = np.linspace(0, 100e-9, 10001)
    v = 0.4 + 0.25e-3 * np.sin(2 * math.pi * 790e6 * t) + (t > 90e-9) * 0.05
    assert peak_to_peak(t, v, 60e-9, 80e-9) == pytest.approx(0.5e-3, rel=0.01)
    # the window matters: a step after 90 ns is outside the first window and inside the second
    assert peak_to_peak(t, v, 80e-9, 100e-9) > 0.04


def test_peak_to_peak_refuses_short_or_garbled():
    t = np.linspace(0, 1e-9, 5)
    with pytest.raises(MeasurementError):
        peak_to_peak(t, t, 0, 1e-9)
    with pytest.raises(MeasurementError):
        peak_to_peak(np.arange(20.0), np.arange(19.0), 0, 10)
    with pytest.raises(MeasurementError):
        peak_to_peak(np.arange(20.0), np.arange(20.0), 10, 5)


def test_ripple_removes_the_trend_not_the_ripple():
    t = np.linspace(0, 100e-9, 20001)
    sine = 0.2e-3 * np.sin(2 * math.pi * 790e6 * t)
    trend = 0.4 + 3e4 * t  # 3 mV over the 100 ns: settling, not ripple
    assert ripple_pp(t, trend + sine, 60e-9, 80e-9) == pytest.approx(0.4e-3, rel=0.03)
    # the plain peak-to-peak counts the trend too; a doubled ripple doubles the figure
    assert peak_to_peak(t, trend + sine, 60e-9, 80e-9) > 0.9e-3
    assert ripple_pp(t, trend + 2 * sine, 60e-9, 80e-9) == pytest.approx(0.8e-3, rel=0.03)


def test_ripple_refuses_short_or_garbled():
    with pytest.raises(MeasurementError):
        ripple_pp(np.linspace(0, 1e-9, 5), np.zeros(5), 0, 1e-9)
    with pytest.raises(MeasurementError):
        ripple_pp(np.arange(20.0), np.full(20, np.nan), 0, 19)
    with pytest.raises(MeasurementError):
        ripple_pp(np.arange(20.0), np.arange(19.0), 0, 10)


# ---- cal_top: bias drift between the two holds of each comparison ----

def _holds():
    p = [100e-9 + 250e-9 * i for i in range(5)]
    return p, [x + 100e-9 for x in p]


def test_hold_drifts_known_answer_and_sign():
    t = np.linspace(0, 1.5e-6, 15001)
    v = 0.7 + 2e3 * t  # 2 mV per us: +0.2 mV over each 100 ns pair
    p, n = _holds()
    drifts = hold_drifts(t, v, p, n)
    assert len(drifts) == 5
    assert all(d == pytest.approx(0.2e-3, rel=1e-6) for d in drifts)
    assert all(d == pytest.approx(-0.2e-3, rel=1e-6) for d in hold_drifts(t, 1.4 - v, p, n))


def test_hold_drifts_one_comparison_alone_and_worst_in_both_orders():
    t = np.linspace(0, 1.5e-6, 15001)
    p, n = _holds()
    # a 3 mV step inside comparison 1 only, between its P and N holds
    v = 0.7 + np.where(t > 150e-9, 3e-3, 0.0)
    drifts = hold_drifts(t, v, p, n)
    assert drifts[0] == pytest.approx(3e-3, rel=1e-9)
    assert drifts[1:] == pytest.approx([0.0] * 4, abs=1e-12)
    assert worst_abs([-0.4e-3, 0.1e-3]) == pytest.approx(0.4e-3)
    assert worst_abs([0.1e-3, -0.4e-3]) == pytest.approx(0.4e-3)
    assert worst_abs([0.3e-3, -0.1e-3, 0.0]) == pytest.approx(0.3e-3)


@pytest.mark.parametrize("case", ["few", "swapped", "outside", "nan", "shape"])
def test_hold_drifts_refuses_missing_or_garbled(case):
    t = np.linspace(0, 1.5e-6, 15001)
    v = 0.7 + 0 * t
    p, n = _holds()
    if case == "few":
        p, n = p[:4], n[:4]
    elif case == "swapped":
        p, n = n, p
    elif case == "outside":
        n = n[:4] + [2e-6]
    elif case == "nan":
        v = v.copy()
        v[100] = np.nan
    elif case == "shape":
        v = v[:-1]
    with pytest.raises(MeasurementError):
        hold_drifts(t, v, p, n)


def test_worst_abs_refuses_empty_or_nan():
    with pytest.raises(MeasurementError):
        worst_abs([])
    with pytest.raises(MeasurementError):
        worst_abs([0.1, float("nan")])
