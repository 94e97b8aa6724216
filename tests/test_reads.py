"""Short tests of each read's amplitude against the settled amplitude of its code (benches/slotmeas/reads.py)."""
import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
from slotmeas import MeasurementError  # noqa: E402
from slotmeas.reads import (acquisitions, amplitude_shift_lsb, level_deviation, read_errors,  # noqa: E402
                             tone_amplitude)

F = 790e6
T_STEP = 100e-9


def stepped_tone(a_before=0.30, a_after=0.33, stop=200e-9):
    """A 790 MHz tone on 0.9 V whose amplitude steps at 100 ns, on uneven steps of 10-25 ps (as ngspice's)."""
    rng = np.random.default_rng(7)
    t = np.cumsum(rng.uniform(10e-12, 25e-12, size=int(stop / 17e-12)))
    t = np.concatenate(([0.0], t[t < stop], [stop]))
    amp = np.where(t < T_STEP, a_before, a_after)
    return t, 0.9 + amp * np.sin(2 * math.pi * F * t + 0.7)


def test_amplitude_known_on_each_side_of_a_step():
    t, v = stepped_tone()
    assert tone_amplitude(t, v, F, 150e-9, 200e-9) == pytest.approx(0.33, rel=2e-4)
    assert tone_amplitude(t, v, F, 40e-9, 90e-9) == pytest.approx(0.30, rel=2e-4)
    across = tone_amplitude(t, v, F, 75e-9, 125e-9)  # half the window each side
    assert 0.312 < across < 0.318


def test_amplitude_swapped_step():
    t, v = stepped_tone(0.33, 0.30)
    assert tone_amplitude(t, v, F, 150e-9, 200e-9) == pytest.approx(0.30, rel=2e-4)


@pytest.mark.parametrize("start, stop", [(180e-9, 250e-9),   # past the waveform's end
                                         (-10e-9, 40e-9),    # before its start
                                         (190e-9, 200e-9),   # under 10 whole periods
                                         (120e-9, 110e-9)])  # stop before start
def test_amplitude_refuses_missing_or_short_window(start, stop):
    t, v = stepped_tone()
    with pytest.raises(MeasurementError):
        tone_amplitude(t, v, F, start, stop)


def test_amplitude_refuses_undersampled_or_garbled():
    t = np.linspace(0, 200e-9, 1000)  # 200 ps steps: ~6 points a period
    with pytest.raises(MeasurementError):
        tone_amplitude(t, np.sin(2 * math.pi * F * t), F, 100e-9, 200e-9)
    t, v = stepped_tone()
    v[len(v) // 2 + 10] = float("nan")
    with pytest.raises(MeasurementError):
        tone_amplitude(t, v, F, 100e-9, 200e-9)
    with pytest.raises(MeasurementError):
        tone_amplitude(t, v[:-1], F, 100e-9, 200e-9)


def test_read_errors_known_answer_and_scale():
    settled = [1.0 + 0.1 * k for k in range(32)]
    codes = [15, 16, 7, 8, 11, 12, 13, 14, 12, 13]
    amps = [2 * settled[c] for c in codes]
    amps[1] *= 0.95  # the second read 5% low
    scale, errors, worst = read_errors(amps, codes, settled)
    assert scale == pytest.approx(2.0, rel=1e-12)
    assert worst == 1
    assert errors[1] == pytest.approx(-5.0, abs=1e-9)
    assert max(abs(e) for k, e in enumerate(errors) if k != 1) < 1e-9


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_read_errors_worst_in_both_orders(order):
    settled = [1.0] * 32
    amps = [1.0] * 6
    amps[order[0]] = 1.03  # +3%
    amps[order[1]] = 0.96  # -4%: the worst, whichever comes first
    _, errors, worst = read_errors(amps, [0, 1, 2, 3, 4, 5], settled)
    assert worst == order[1]
    assert errors[worst] == pytest.approx(-4.0, abs=1e-9)


@pytest.mark.parametrize("amps, codes", [([1.0, 1.0, 1.0], [0, 1, 40]),      # a code outside the sweep
                                         ([1.0, -1.0, 1.0], [0, 1, 2]),      # a garbled amplitude
                                         ([1.0, 1.0], [0, 1]),               # too few reads
                                         ([1.0, 1.0, 1.0], [0, 1])])         # a read without its code
def test_read_errors_refuses(amps, codes):
    with pytest.raises(MeasurementError):
        read_errors(amps, codes, [1.0] * 32)


@pytest.mark.parametrize("sign", [1, -1])
def test_level_deviation_known_answer_ignores_ripple(sign):
    t, _ = stepped_tone()
    level = 1.0 + sign * 0.005 * (t > T_STEP)  # a 5 mV step of level at 100 ns
    v = level + 0.02 * np.sin(2 * math.pi * F * t)  # 20 mV of ripple, which averages out
    assert level_deviation(t, v, F, 40e-9, 90e-9, 1.0) < 2e-5
    assert level_deviation(t, v, F, 150e-9, 200e-9, 1.0) == pytest.approx(0.005, abs=2e-5)
    with pytest.raises(MeasurementError):
        level_deviation(t, v, F, 150e-9, 250e-9, 1.0)


def test_acquisitions_pairs_each_hold_with_its_drst_fall():
    t = np.linspace(0, 600e-9, 6001)
    drst = np.where(((t > 25e-9) & (t < 50e-9)) | ((t > 125e-9) & (t < 150e-9)) | (t > 400e-9), 1.8, 0.0)
    windows = acquisitions(t, drst, [100e-9, 200e-9], 0.9, 0.0)
    assert len(windows) == 2
    assert windows[0][0] == pytest.approx(50e-9, abs=0.2e-9) and windows[0][1] == 100e-9
    assert windows[1][0] == pytest.approx(150e-9, abs=0.2e-9) and windows[1][1] == 200e-9
    with pytest.raises(MeasurementError):
        acquisitions(t, drst, [20e-9], 0.9, 0.0)  # a hold with no DRST fall before it
    with pytest.raises(MeasurementError):
        acquisitions(t, drst, [], 0.9, 0.0)


def test_shift_lsb_known_answer():
    settled = [1.0 + 0.02 * c for c in range(32)]  # 0.02 a code
    lsb, worst = amplitude_shift_lsb([0.001, -0.004, 0.002], [5, 0, 31], settled)
    assert lsb == pytest.approx([0.05, -0.2, 0.1])
    assert worst == 1


def test_shift_lsb_central_slope_at_a_peak():
    settled = [1.0, 1.2, 1.3, 1.2, 1.0]  # slopes 0.2, 0.15, 0.0 (flat), 0.15, 0.2
    lsb, _ = amplitude_shift_lsb([0.03, 0.03], [1, 3], settled)
    assert lsb == pytest.approx([0.2, 0.2])
    with pytest.raises(MeasurementError):
        amplitude_shift_lsb([0.03], [2], settled)


def test_shift_lsb_worst_both_orders():
    settled = [1.0 + 0.01 * c for c in range(8)]
    assert amplitude_shift_lsb([0.001, -0.003], [2, 3], settled)[1] == 1
    assert amplitude_shift_lsb([-0.003, 0.001], [3, 2], settled)[1] == 0


@pytest.mark.parametrize("shifts, codes, settled", [
    ([0.1], [40], [1.0, 1.1, 1.2]),            # code off the sweep
    ([0.1, 0.2], [1], [1.0, 1.1, 1.2]),        # a code missing
    ([float("nan")], [1], [1.0, 1.1, 1.2]),    # garbled shift
    ([0.1], [1], [1.0, float("nan"), 1.2]),    # garbled sweep
    ([], [], [1.0, 1.1, 1.2]),                 # nothing
])
def test_shift_lsb_bad_input_fails(shifts, codes, settled):
    with pytest.raises(MeasurementError):
        amplitude_shift_lsb(shifts, codes, settled)
