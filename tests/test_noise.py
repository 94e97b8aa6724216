"""Tests of slotmeas.noise: the decision-noise estimate's integrals and the comparator's integration."""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
from slotmeas import MeasurementError  # noqa: E402
from slotmeas import noise  # noqa: E402

KT300 = noise.BOLTZMANN * 300.0


def white(f_lo, f_hi, density, points=20001):
    freq = np.linspace(f_lo, f_hi, points)
    return freq, np.full_like(freq, density)


def test_integrated_variance_known_answer():
    freq, dens = white(1e3, 1e9, 2e-9)
    assert noise.integrated_variance(freq, dens) == pytest.approx(4e-18 * (1e9 - 1e3), rel=1e-9)


def test_one_pole_gives_kt_over_c():
    r, c = 8e3, 1e-12
    freq = np.logspace(0, 13, 20001)
    dens = np.sqrt(4 * KT300 * r) / np.sqrt(1 + (2 * math.pi * freq * r * c) ** 2)
    assert noise.integrated_variance(freq, dens) == pytest.approx(KT300 / c, rel=0.01)


def test_difference_of_two_samples_of_white_noise_is_twice_one():
    freq, dens = white(1.0, 1e10, 1e-9, points=200001)
    one = noise.integrated_variance(freq, dens)
    assert noise.sampled_difference_variance(freq, dens, 100e-9) == pytest.approx(2 * one, rel=0.01)


def test_difference_cancels_slow_noise_and_doubles_at_half_the_rate():
    slow = white(1e3, 1e4, 1e-6, points=2001)
    assert noise.sampled_difference_variance(*slow, 100e-9) < 1e-4 * noise.integrated_variance(*slow)
    band = white(4.99e6, 5.01e6, 1e-6, points=2001)  # 1 / (2 x 100 ns): the two samples in anti-phase
    assert noise.sampled_difference_variance(*band, 100e-9) == pytest.approx(4 * noise.integrated_variance(*band),
                                                                           rel=1e-3)


def test_difference_needs_a_positive_spacing():
    with pytest.raises(MeasurementError):
        noise.sampled_difference_variance(*white(1, 10, 1.0, points=11), 0.0)


def comparator(first="p"):
    t = np.linspace(0, 10e-9, 1001)
    ck = np.where(t >= 2e-9, 1.8, 0.0)   # rises through 0.9 V at 1.99-2.0 ns
    falling = np.clip(1.8 - (t - 2e-9) * 0.5e9, 0, 1.8)   # 0.5 V under 1.8 at 3 ns
    steady = np.full_like(t, 1.8)
    p, q = (falling, steady) if first == "p" else (steady, falling)
    gm = np.where(t >= 2e-9, 1e-3, 0.0)
    return t, ck, gm, gm, p, q


@pytest.mark.parametrize("first", ["p", "q"])
def test_strongarm_known_answer_either_node_first(first):
    t, ck, gp, gq, p, q = comparator(first)
    var, window = noise.strongarm_variance(t, ck, gp, gq, p, q, 1.8, 26.85)
    # G = 1 mS x 1 ns: sigma^2 = 4 k T / G
    assert window == pytest.approx(1.005e-9, rel=0.01)
    assert var == pytest.approx(4 * KT300 / (1e-3 * window), rel=0.02)


def test_strongarm_window_starts_when_the_nodes_leave_the_clamp():
    t, ck, gp, gq, p, q = comparator()
    lifted = np.where((t > 2e-9) & (t < 2.4e-9), 2.6, p)   # both nodes over VDD until 2.4 ns, p first to fall
    var, window = noise.strongarm_variance(t, ck, gp, gq, lifted, np.maximum(q, lifted), 1.8, 26.85)
    assert window == pytest.approx(0.6e-9, rel=0.03)
    assert var == pytest.approx(4 * KT300 / (1e-3 * window), rel=0.03)


def test_strongarm_needs_a_rising_clock():
    t, ck, gp, gq, p, q = comparator()
    with pytest.raises(MeasurementError, match="rising CK"):
        noise.strongarm_variance(t, 1.8 - ck, gp, gq, p, q, 1.8, 27)


def test_strongarm_needs_a_falling_node():
    t, ck, gp, gq, p, q = comparator()
    with pytest.raises(MeasurementError, match="fell"):
        noise.strongarm_variance(t, ck, gp, gq, np.full_like(t, 1.8), q, 1.8, 27)


def test_read_spectrum(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" frequency onoise_spectrum\n" + "".join(f" {10 ** (3 + k / 4):e} 1e-9\n" for k in range(12)))
    freq, dens = noise.read_spectrum(str(good))
    assert len(freq) == 12 and dens[0] == 1e-9
    bad = tmp_path / "bad.txt"
    bad.write_text(" frequency onoise_spectrum\n 1e3 1e-9\n 2e3 x\n")
    with pytest.raises(MeasurementError):
        noise.read_spectrum(str(bad))
    wrong = tmp_path / "wrong.txt"
    wrong.write_text(" frequency inoise_spectrum\n" + "".join(f" {1e3 * (k + 1)} 1e-9\n" for k in range(12)))
    with pytest.raises(MeasurementError, match="header"):
        noise.read_spectrum(str(wrong))
    with pytest.raises(MeasurementError, match="no spectrum"):
        noise.read_spectrum(str(tmp_path / "missing.txt"))
