"""Short tests of the model's fits and comparisons (benches/slotmeas/model.py)."""
import math
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
from slotmeas import MeasurementError  # noqa: E402
from slotmeas.model import (bit_sum, bracket_middle, cap_error_pct, first_order, fit_bits, peak_code,  # noqa: E402
                            power_law, tank_amplitude)

W = 2 * math.pi * 790e6


# ---- bit fit ----

def test_fit_bits_known_answer_from_basis_and_top():
    v0, weights = 1.0, [0.1, 0.2, 0.4, 0.8, 1.6]
    values = {c: bit_sum(v0, weights, c) for c in (0, 1, 2, 4, 8, 16, 31)}
    got0, got = fit_bits(values)
    assert got0 == pytest.approx(v0, rel=1e-12)
    assert got == pytest.approx(weights, rel=1e-12)


def test_fit_bits_spreads_a_top_code_error_by_least_squares():
    values = {c: bit_sum(1.0, [1, 2, 4, 8, 16], c) for c in (0, 1, 2, 4, 8, 16)}
    values[31] = 33.0  # one more than the sum: least squares moves v0 by -2/11 and each weight by +5/22
    v0, weights = fit_bits(values)
    assert v0 == pytest.approx(9 / 11, rel=1e-9)
    assert weights == pytest.approx([w + 5 / 22 for w in (1, 2, 4, 8, 16)], rel=1e-9)


@pytest.mark.parametrize("codes", [(0, 1, 2, 4, 8), (1, 2, 4, 8, 16, 31), (0, 1, 2, 4, 8, 16, 32)])
def test_fit_bits_refuses_missing_or_foreign_codes(codes):
    with pytest.raises(MeasurementError):
        fit_bits({c: 1.0 + c for c in codes})


def test_fit_bits_refuses_non_finite():
    values = {c: 1.0 for c in (0, 1, 2, 4, 8, 16)}
    values[4] = float("nan")
    with pytest.raises(MeasurementError):
        fit_bits(values)


# ---- tank amplitude ----

def test_tank_amplitude_at_resonance_is_the_divider_of_the_parallel_resistances():
    l_coil, q = 14.49e-9, 30.0
    c = 1 / (W ** 2 * l_coil)  # the coil's own resonance, lossless array
    r_coil = q * W * l_coil  # its parallel loss, to 1/Q^2
    expected = 0.6 * r_coil / (r_coil + 1050)
    got = tank_amplitude(0.0, c * (1 + 1 / q ** 2) ** -1, l_coil, q, 1050, 0.6, 790e6)
    assert got == pytest.approx(expected, rel=2e-3)


def test_tank_amplitude_falls_off_resonance_and_with_loss():
    l_coil = 14.49e-9
    c = 1 / (W ** 2 * l_coil)
    top = tank_amplitude(0.0, c, l_coil, 30, 1050, 0.6, 790e6)
    assert tank_amplitude(0.0, 1.1 * c, l_coil, 30, 1050, 0.6, 790e6) < top
    assert tank_amplitude(1e-3, c, l_coil, 30, 1050, 0.6, 790e6) < top


@pytest.mark.parametrize("args", [(0.0, -1e-12), (0.0, float("nan"))])
def test_tank_amplitude_refuses_garbled(args):
    with pytest.raises(MeasurementError):
        tank_amplitude(*args, 14.49e-9, 30, 1050, 0.6, 790e6)


# ---- fractional peak ----

def test_peak_code_vertex_known_answer():
    mags = [10 - (k - 16.3) ** 2 for k in range(32)]
    mags = [max(m, 0.01) for m in mags]
    assert peak_code(mags) == pytest.approx(16.3, abs=1e-9)


def test_peak_code_mirror_is_not_swapped():
    mags = [10 - (k - 12.7) ** 2 for k in range(32)]
    mags = [max(m, 0.01) for m in mags]
    assert peak_code(mags) == pytest.approx(12.7, abs=1e-9)
    assert peak_code(mags[::-1]) == pytest.approx(31 - 12.7, abs=1e-9)


def test_peak_code_at_an_end_is_that_end():
    assert peak_code([1, 2, 3, 4]) == 3.0
    assert peak_code([4, 3, 2, 1]) == 0.0


@pytest.mark.parametrize("mags", [[1, 2], [1, float("nan"), 3], [1, 0, 2]])
def test_peak_code_refuses_garbled(mags):
    with pytest.raises(MeasurementError):
        peak_code(mags)


# ---- capacitance error ----

def test_cap_error_known_answer_and_worst_in_both_orders():
    array = [1.0, 2.0, 3.0]
    model = [1.01, 2.0, 2.97]  # 1% at code 0, 1% at code 2: the first is kept on a tie
    error, at = cap_error_pct(model, array)
    assert error == pytest.approx(1.0, rel=1e-9)
    model = [1.005, 2.0, 2.94]  # 0.5% then 2%
    assert cap_error_pct(model, array) == (pytest.approx(2.0, rel=1e-9), 2)
    assert cap_error_pct(model[::-1], array[::-1]) == (pytest.approx(2.0, rel=1e-9), 0)


def test_cap_error_is_relative_to_the_array_not_the_model():
    error, _ = cap_error_pct([2.0], [1.0])
    assert error == pytest.approx(100.0)
    error, _ = cap_error_pct([1.0], [2.0])
    assert error == pytest.approx(50.0)


@pytest.mark.parametrize("model, array", [([1.0], [1.0, 2.0]), ([], []), ([1.0], [0.0]), ([float("inf")], [1.0])])
def test_cap_error_refuses_garbled(model, array):
    with pytest.raises(MeasurementError):
        cap_error_pct(model, array)


# ---- first-order settling ----

@pytest.mark.parametrize("y0, y_inf", [(0.1, 0.5), (0.5, 0.1)])
def test_first_order_known_answer_rising_and_falling(y0, y_inf):
    tau, step = 10e-9, 15e-9

    def y(t):
        return y_inf + (y0 - y_inf) * math.exp(-t / tau)

    got_inf, got_tau = first_order(y(20e-9), y(35e-9), y(50e-9), step)
    assert got_inf == pytest.approx(y_inf, rel=1e-9)
    assert got_tau == pytest.approx(tau, rel=1e-9)


@pytest.mark.parametrize("samples", [(0.1, 0.2, 0.1), (0.1, 0.2, 0.35), (0.1, 0.1, 0.1), (0.1, float("nan"), 0.3)])
def test_first_order_refuses_samples_that_do_not_settle(samples):
    with pytest.raises(MeasurementError):
        first_order(*samples, 15e-9)


# ---- the bisection's bracket ----

def test_bracket_middle_known_answer_and_sign():
    assert bracket_middle(0.25e-3, 0.375e-3, 4e-3) == pytest.approx(0.3125e-3)
    assert bracket_middle(-0.375e-3, -0.25e-3, 4e-3) == pytest.approx(-0.3125e-3)


@pytest.mark.parametrize("lo, hi", [(-4e-3, -3.875e-3), (3.875e-3, 4e-3), (0.3e-3, 0.2e-3), (float("nan"), 0.1)])
def test_bracket_middle_refuses_an_unbracketed_or_garbled_search(lo, hi):
    with pytest.raises(MeasurementError):
        bracket_middle(lo, hi, 4e-3)


# ---- the detector's power law ----

@pytest.mark.parametrize("expo", [1.0, 1.5, 0.7])
def test_power_law_known_answer(expo):
    y0, gain = 0.18, 0.6

    def y(a):
        return y0 + gain * a ** expo

    got_gain, got_expo = power_law(y0, 0.24, y(0.24), 0.3, y(0.3))
    assert got_gain == pytest.approx(gain, rel=1e-9)
    assert got_expo == pytest.approx(expo, rel=1e-9)


@pytest.mark.parametrize("args", [(0.18, 0.3, 0.30, 0.24, 0.33), (0.18, 0.24, 0.33, 0.3, 0.30),
                                  (0.35, 0.24, 0.30, 0.3, 0.33), (0.18, 0.0, 0.30, 0.3, 0.33),
                                  (0.18, 0.24, float("nan"), 0.3, 0.33)])
def test_power_law_refuses_swapped_falling_or_garbled(args):
    with pytest.raises(MeasurementError):
        power_law(*args)
