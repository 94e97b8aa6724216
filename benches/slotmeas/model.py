"""Fits of the Verilog-A model's parameters from block simulations, and the figures that compare it."""
import math

import numpy as np

from . import MeasurementError

BITS = 5


def fit_bits(values_by_code):
    """Least squares of v(code) = v0 + sum b_i dv_i over the codes given ({code: v}); the codes must hold 0 and
    each bit alone. Returns (v0, [dv_0 .. dv_4])."""
    codes = sorted(values_by_code)
    needed = {0} | {1 << b for b in range(BITS)}
    if not needed <= set(codes):
        raise MeasurementError(f"the bit fit needs codes {sorted(needed)}, got {codes}")
    if any(not 0 <= c < 1 << BITS for c in codes):
        raise MeasurementError(f"codes {codes} are not all 5-bit")
    values = np.array([float(values_by_code[c]) for c in codes])
    if not np.all(np.isfinite(values)):
        raise MeasurementError("the bit fit's values are not all finite")
    basis = np.array([[1.0] + [float((c >> b) & 1) for b in range(BITS)] for c in codes])
    solution, *_ = np.linalg.lstsq(basis, values, rcond=None)
    return float(solution[0]), [float(x) for x in solution[1:]]


def bit_sum(v0, weights, code):
    """v0 + sum b_i dv_i at a code."""
    return v0 + sum(w for b, w in enumerate(weights) if (code >> b) & 1)


def tank_amplitude(g, c, l_coil, q_coil, r_source, v_source, freq):
    """|V(RF)| of the bench's tank at freq: v_source (peak, open circuit) behind r_source into the coil (Q as a
    series R) in parallel with Y = g + j w c."""
    w = 2 * math.pi * freq
    if not all(math.isfinite(x) for x in (g, c, l_coil, q_coil, r_source, v_source, freq)):
        raise MeasurementError("the tank needs finite numbers")
    if c <= 0 or l_coil <= 0 or q_coil <= 0 or r_source <= 0 or freq <= 0:
        raise MeasurementError("the tank needs positive C, L, Q, source resistance and frequency")
    y_coil = 1 / complex(w * l_coil / q_coil, w * l_coil)
    return v_source / abs(1 + r_source * (complex(g, w * c) + y_coil))


def peak_code(mags):
    """Fractional code of the peak of |V(RF)| over codes 0..n-1: the vertex of the parabola through the best
    code and its two neighbours, the best code itself at either end."""
    mags = np.asarray([float(m) for m in mags])
    if mags.size < 3 or not np.all(np.isfinite(mags)) or np.any(mags <= 0):
        raise MeasurementError("the peak needs at least three finite, positive magnitudes")
    best = int(np.argmax(mags))
    if best in (0, mags.size - 1):
        return float(best)
    y0, y1, y2 = mags[best - 1], mags[best], mags[best + 1]
    curve = y0 - 2 * y1 + y2
    return best + 0.5 * (y0 - y2) / curve if curve < 0 else float(best)


def cap_error_pct(c_model, c_array):
    """Max over codes of |C_model - C_array| / C_array, in %, and the code where it is worst."""
    c_model, c_array = [float(c) for c in c_model], [float(c) for c in c_array]
    if not c_array or len(c_model) != len(c_array):
        raise MeasurementError(f"{len(c_model)} model and {len(c_array)} array capacitances")
    if not all(math.isfinite(c) for c in c_model + c_array) or min(c_array) <= 0:
        raise MeasurementError("capacitances must be finite and the array's positive")
    errors = [abs(m - a) / a * 100 for m, a in zip(c_model, c_array)]
    worst = max(range(len(errors)), key=errors.__getitem__)
    return errors[worst], worst


def first_order(y1, y2, y3, step):
    """A first-order settling y(t) = y_inf + (y_0 - y_inf) exp(-t / tau) sampled at three instants `step` apart:
    returns (y_inf, tau). Refuses samples that do not settle monotonically."""
    values = (y1, y2, y3, step)
    if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values) or step <= 0:
        raise MeasurementError(f"first-order fit needs finite samples and a positive step, got {values!r}")
    d1, d2 = y2 - y1, y3 - y2
    if d1 == 0 or not 0 < d2 / d1 < 1:
        raise MeasurementError(f"samples {y1:g}, {y2:g}, {y3:g} do not settle in one direction")
    r = d2 / d1
    return y3 + d2 * r / (1 - r), -step / math.log(r)


def power_law(y0, a1, y1, a2, y2):
    """y = y0 + gain * a^expo through (0, y0), (a1, y1), (a2, y2) with 0 < a1 < a2: returns (gain, expo). Refuses
    levels that do not rise with a."""
    values = (y0, a1, y1, a2, y2)
    if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values):
        raise MeasurementError(f"power law needs finite numbers, got {values!r}")
    if not 0 < a1 < a2:
        raise MeasurementError(f"amplitudes {a1:g}, {a2:g} are not positive and rising")
    if not y0 < y1 < y2:
        raise MeasurementError(f"levels {y0:g}, {y1:g}, {y2:g} do not rise with the amplitude")
    expo = math.log((y2 - y0) / (y1 - y0)) / math.log(a2 / a1)
    return (y1 - y0) / a1 ** expo, expo


def bracket_middle(lo, hi, span):
    """The middle of a bisection's last bracket [lo, hi] over +/-span; a bracket at either end of the span means
    the trip point lies outside it, and is refused."""
    values = (lo, hi, span)
    if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values) or span <= 0:
        raise MeasurementError(f"bracket needs finite numbers and a positive span, got {values!r}")
    if not -span <= lo < hi <= span:
        raise MeasurementError(f"[{lo:g}, {hi:g}] is no bracket within +/-{span:g}")
    if lo == -span or hi == span:
        raise MeasurementError(f"the trip point lies at or beyond the search's end ({lo:g}, {hi:g})")
    return (lo + hi) / 2
