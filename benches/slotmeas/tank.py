"""The coil that puts the tank's peak at a fractional code."""
import math

from . import MeasurementError


def coil_for_code(caps, target, freq, q):
    """L that resonates at freq with the capacitance interpolated at the fractional code `target`, from caps
    {code: C} of the whole core at its RF port; the coil's Q as a series resistance: Im Y = 0 where
    L = 1 / (w^2 C (1 + 1/Q^2))."""
    low = math.floor(target)
    if low not in caps or (target > low and low + 1 not in caps):
        raise MeasurementError(f"no capacitance at the codes around {target:g}")
    c_low = caps[low]
    c_high = caps.get(low + 1, c_low)
    if not (math.isfinite(c_low) and math.isfinite(c_high) and 0 < c_low < c_high):
        raise MeasurementError(f"C({low}) = {c_low:g} and C({low + 1}) = {c_high:g} do not rise")
    if not (freq > 0 and q > 0):
        raise MeasurementError("the coil needs a positive frequency and Q")
    c = c_low + (target - low) * (c_high - c_low)
    return 1 / ((2 * math.pi * freq) ** 2 * c * (1 + 1 / q ** 2))
