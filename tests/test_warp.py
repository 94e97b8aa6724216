"""Tests of the warp measurements (benches/slotmeas/warp.py): tone amplitude, resonance peak, steps."""
import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
from slotmeas import MeasurementError  # noqa: E402
from slotmeas.warp import resonance_peak, step_figures, steps_in, tone_amplitude, warp_fraction  # noqa: E402

F = 790e6
W = 2 * math.pi * F


def uneven_time(stop, seed=3):
    """Accepted time points of uneven steps, 5-25 ps (a fixed draw)."""
    rng = np.random.default_rng(seed)
    t = np.concatenate(([0.0], np.cumsum(rng.uniform(5e-12, 25e-12, int(stop / 5e-12)))))
    return t[t <= stop]


def test_tone_amplitude_known_answer_on_uneven_steps():
    t = uneven_time(60e-9)
    v = 0.3 + 0.25 * np.sin(W * t + 0.7) + 0.05 * np.sin(2 * W * t)
    assert tone_amplitude(t, v, F, 10e-9, 20) == pytest.approx(0.25, rel=2e-3)


def test_tone_amplitude_refuses_short_or_garbled():
    t = uneven_time(30e-9)
    v = np.sin(W * t)
    with pytest.raises(MeasurementError):
        tone_amplitude(t, v, F, 10e-9, 40)  # window past the end
    with pytest.raises(MeasurementError):
        tone_amplitude(t, v[:-1], F, 1e-9, 5)
    v_bad = v.copy()
    v_bad[len(v) // 2] = np.nan
    with pytest.raises(MeasurementError):
        tone_amplitude(t, v_bad, F, 1e-9, 20)
    with pytest.raises(MeasurementError):
        tone_amplitude(t[::-1], v, F, 1e-9, 5)


def tank_amplitudes(cs, l=14.49e-9, q=30, r=1050.0, w=W):
    """|V| of a tank (series-R coil, C) fed by 1 V through r: the exact AC answer."""
    out = []
    for c in cs:
        y = 1 / r + 1 / (w * l / q + 1j * w * l) + 1j * w * c
        out.append(abs((1 / r) / y))
    return out


def test_resonance_peak_known_answer():
    l, q = 14.49e-9, 30
    cs = np.linspace(0.97, 1.03, 13) * 2.8e-12
    # Peak of |V| along C: where the coil's admittance's imaginary part is cancelled.
    yl = 1 / (W * l / q + 1j * W * l)
    expected = -yl.imag / W
    assert resonance_peak(cs, tank_amplitudes(cs)) == pytest.approx(expected, rel=1e-9)
    # Not the argmax of the grid: the exact peak lies between two points.
    assert min(abs(cs - expected)) > 1e-15


def test_resonance_peak_either_side_and_order():
    cs = np.linspace(0.97, 1.03, 13) * 2.8e-12
    low = resonance_peak(cs, tank_amplitudes(cs, l=14.7e-9))
    high = resonance_peak(cs, tank_amplitudes(cs, l=14.3e-9))
    assert low < 2.77e-12 < 2.8e-12 < high  # a larger coil peaks at less C
    assert resonance_peak(cs[::-1], tank_amplitudes(cs[::-1], l=14.7e-9)) == pytest.approx(low, rel=1e-12)


def test_resonance_peak_refuses_flat_outside_or_garbled():
    cs = np.linspace(0.97, 1.03, 13) * 2.8e-12
    with pytest.raises(MeasurementError):
        resonance_peak(cs, np.ones(13))  # flat: no minimum of 1/A^2
    with pytest.raises(MeasurementError):
        resonance_peak(cs, tank_amplitudes(cs, l=16e-9))  # peak far below the sweep
    with pytest.raises(MeasurementError):
        resonance_peak(cs[:3], tank_amplitudes(cs[:3]))
    amps = tank_amplitudes(cs)
    amps[4] = float("nan")
    with pytest.raises(MeasurementError):
        resonance_peak(cs, amps)
    with pytest.raises(MeasurementError):
        resonance_peak(cs, tank_amplitudes(cs)[:-1])


def test_steps_and_their_figures():
    t = np.array([0, 1, 2, 3, 5, 6, 7, 10, 10, 11, 12]) * 1e-12
    steps = steps_in(t, 2e-12, 11e-12, min_steps=3)
    assert steps.tolist() == pytest.approx(np.array([1, 2, 1, 1, 3, 1]) * 1e-12)  # the repeated point dropped
    fig = step_figures(steps)
    assert fig["median"] == pytest.approx(1e-12)
    assert fig["max"] == pytest.approx(3e-12)
    assert 2e-12 < fig["p95"] < 3e-12
    with pytest.raises(MeasurementError):
        steps_in(t, 2e-12, 11e-12, min_steps=10)
    with pytest.raises(MeasurementError):
        steps_in(t, 2e-12, 20e-12, min_steps=3)
    with pytest.raises(MeasurementError):
        step_figures([])


def test_warp_fraction_known_answer_and_weighting():
    assert warp_fraction([20e-12] * 5, F) == pytest.approx((W * 20e-12) ** 2 / 6, rel=1e-12)
    # A 60 ps step weighs three times a 20 ps step: (1 * 20^2 + 3 * 60^2) / 4 in ps^2, either order.
    mixed = (W * 1e-12) ** 2 / 6 * (20 ** 2 + 3 * 60 ** 2) / 4
    assert warp_fraction([20e-12, 60e-12], F) == pytest.approx(mixed, rel=1e-12)
    assert warp_fraction([60e-12, 20e-12], F) == pytest.approx(mixed, rel=1e-12)
    with pytest.raises(MeasurementError):
        warp_fraction([20e-12, -1e-12], F)
    with pytest.raises(MeasurementError):
        warp_fraction([], F)


# ---- the coil for a fractional code ----

def test_coil_for_code_known_answer():
    from slotmeas.tank import coil_for_code
    caps = {16: 2.9e-12, 17: 3.0e-12, 18: 3.1e-12}
    l_166 = coil_for_code(caps, 16.6, F, 30)
    assert l_166 == pytest.approx(1 / (W ** 2 * 2.96e-12 * (1 + 1 / 900)), rel=1e-12)
    # exactly at a code, and a larger code takes a smaller coil
    assert coil_for_code(caps, 17.0, F, 30) == pytest.approx(1 / (W ** 2 * 3.0e-12 * (1 + 1 / 900)), rel=1e-12)
    assert coil_for_code(caps, 17.0, F, 30) < l_166
    # the peak of the exact tank with that coil sits where C = 2.96 pF
    cs = np.linspace(0.97, 1.03, 13) * 2.96e-12
    assert resonance_peak(cs, tank_amplitudes(cs, l=l_166)) == pytest.approx(2.96e-12, rel=1e-9)


def test_coil_for_code_refuses_missing_or_falling():
    from slotmeas.tank import coil_for_code
    with pytest.raises(MeasurementError):
        coil_for_code({16: 2.9e-12}, 16.6, F, 30)
    with pytest.raises(MeasurementError):
        coil_for_code({16: 3.0e-12, 17: 2.9e-12}, 16.6, F, 30)
    with pytest.raises(MeasurementError):
        coil_for_code({16: 2.9e-12, 17: float("nan")}, 16.6, F, 30)


# ---- cal_top's step figures ----

def test_cal_top_step_warp_known_answer(capsys):
    import cal_top
    quiet = np.arange(0, 3.8e-6, 1e-9)
    tone = np.arange(3.8e-6, 4.0e-6, 20e-12)
    t = np.concatenate((quiet, tone))
    caps = {"cal_0": 1.0e-12, "cal_15": 2.5e-12, "cal_31": 4.1e-12}  # LSB 0.1 pF, C(15.5) 2.55 pF
    cal_top.step_warp(t, caps, 3.8e-6, t[-1])
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["tone_step_median_ps"]) == pytest.approx(20, rel=1e-3)
    assert float(figures["tone_step_max_ps"]) == pytest.approx(20, rel=1e-3)
    assert float(figures["warp_lsb"]) == pytest.approx((W * 20e-12) ** 2 / 6 * 25.5, rel=1e-3)
    with pytest.raises(MeasurementError):
        cal_top.step_warp(quiet, caps, 3.8e-6, 4.0e-6)  # no tone window in the waveform
