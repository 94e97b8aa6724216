"""Best code from an AC sweep, the code on the array at a clock edge, and mean supply power."""
import math

import numpy as np

from . import MeasurementError


def best_code(magnitudes, min_ratio=1.05):
    """The code of the largest |V(RF)|. A sweep whose max/min is under min_ratio is flat (no
    operating point, no tone, or a dead tank) and gives no best code."""
    mags = [float(m) for m in magnitudes]
    if len(mags) < 2 or not all(math.isfinite(m) and m >= 0 for m in mags):
        raise MeasurementError("best code needs at least two finite, non-negative magnitudes")
    low, high = min(mags), max(mags)
    if low <= 0 or high / low < min_ratio:
        raise MeasurementError(f"the sweep is flat (max/min = {high / low if low > 0 else float('inf'):.4g}, "
                               f"needs {min_ratio:g}): no best code")
    return mags.index(high), high / low


def rising_edges(time, volts, threshold):
    """Times at which volts crosses threshold upwards, by linear interpolation."""
    time, volts = np.asarray(time, float), np.asarray(volts, float)
    if time.ndim != 1 or time.shape != volts.shape or time.size < 2 or np.any(np.diff(time) < 0):
        raise MeasurementError("edges need two equal, one-dimensional arrays with time not decreasing")
    below = volts[:-1] < threshold
    above = volts[1:] >= threshold
    index = np.nonzero(below & above)[0]
    t0, t1, v0, v1 = time[index], time[index + 1], volts[index], volts[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def code_at(time, bits_msb_first, when, threshold):
    """The code that the bit waveforms (MSB first) hold at time `when`."""
    if not time[0] <= when <= time[-1]:
        raise MeasurementError(f"t = {when:g} s is outside the waveform")
    code = 0
    for volts in bits_msb_first:
        code = 2 * code + int(np.interp(when, time, volts) >= threshold)
    return code


def landing(time, clock, bits_msb_first, reset_rise, vdd, edge=32):
    """Read the code after the `edge`-th rising clock edge that follows reset_rise.

    Returns (code read half a period after that edge, the number of the first edge after
    reset_rise from which the code no longer changes up to that reading).
    """
    edges = [t for t in rising_edges(time, clock, vdd / 2) if t > reset_rise]
    if len(edges) < edge + 1:
        raise MeasurementError(f"only {len(edges)} rising edges after reset; need {edge + 1}")
    period = edges[edge] - edges[edge - 1]
    when = edges[edge - 1] + period / 2
    final = code_at(time, bits_msb_first, when, vdd / 2)
    landed = edge
    for n in range(edge - 1, 0, -1):
        if code_at(time, bits_msb_first, edges[n - 1] + period / 2, vdd / 2) != final:
            break
        landed = n
    return final, landed


def mean_power(time, volts, amps_delivered, start, stop):
    """Mean of v * i between start and stop (trapezoids), in W; amps_delivered is the current out
    of the supply into the circuit (ngspice's i(Vsource) is its negative)."""
    time = np.asarray(time, float)
    power = np.asarray(volts, float) * np.asarray(amps_delivered, float)
    if time.shape != power.shape or time.ndim != 1 or not stop > start:
        raise MeasurementError("power needs equal arrays and stop after start")
    if start < time[0] or stop > time[-1]:
        raise MeasurementError("the power window is outside the waveform")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, power)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(grid)) / 2 / (stop - start))


def one_code_step(magnitudes):
    """Tank amplitudes one code from the peak, from the 32 AC magnitudes |V(RF)| (code 0..31).

    The peak p is the vertex of the parabola through the best code and its two neighbours (the best
    code itself at either end). The comparison one code from the peak reads at k and k + 1 with
    k + 1/2 one code from p: r1, r2 = A(p - 1.5), A(p - 0.5) on the rising side, f1, f2 = A(p + 0.5),
    A(p + 1.5) on the falling side, A interpolated linearly between codes. Where a side runs past
    code 0 or 31 it is mirrored from the other. top is the largest magnitude.
    Returns {"peak", "r1", "r2", "f1", "f2", "top"}.
    """
    mags = np.asarray([float(m) for m in magnitudes])
    if mags.size < 4 or not np.all(np.isfinite(mags)) or np.any(mags <= 0):
        raise MeasurementError("the one-code step needs at least four finite, positive magnitudes")
    last = mags.size - 1
    best = int(np.argmax(mags))
    peak = float(best)
    if 0 < best < last:
        y0, y1, y2 = mags[best - 1], mags[best], mags[best + 1]
        curve = y0 - 2 * y1 + y2
        if curve < 0:
            peak = best + 0.5 * (y0 - y2) / curve
    codes = np.arange(mags.size, dtype=float)

    def amp(x):
        return float(np.interp(x, codes, mags))

    rise = (amp(peak - 1.5), amp(peak - 0.5)) if peak - 1.5 >= 0 else None
    fall = (amp(peak + 0.5), amp(peak + 1.5)) if peak + 1.5 <= last else None
    if rise is None and fall is None:
        raise MeasurementError("no code pair one code from the peak on either side")
    rise = rise or (fall[1], fall[0])
    fall = fall or (rise[1], rise[0])
    return {"peak": peak, "r1": rise[0], "r2": rise[1], "f1": fall[0], "f2": fall[1], "top": float(mags.max())}


def _window(time, volts, start, stop, min_points, what):
    """(t, v) of the samples with start <= t <= stop: at least min_points of them, all finite."""
    time, volts = np.asarray(time, float), np.asarray(volts, float)
    if time.ndim != 1 or time.shape != volts.shape or not stop > start:
        raise MeasurementError(f"{what} needs equal one-dimensional arrays and stop after start")
    inside = (time >= start) & (time <= stop)
    if int(np.sum(inside)) < min_points:
        raise MeasurementError(f"only {int(np.sum(inside))} samples between {start:g} and {stop:g}")
    t, v = time[inside], volts[inside]
    if not np.all(np.isfinite(v)):
        raise MeasurementError("the window holds non-finite values")
    return t, v


def peak_to_peak(time, volts, start, stop, min_points=10):
    """Peak-to-peak of volts over start <= t <= stop; needs min_points samples in the window."""
    _, v = _window(time, volts, start, stop, min_points, "peak-to-peak")
    return float(v.max() - v.min())


def ripple_pp(time, volts, start, stop, min_points=10):
    """Peak-to-peak of volts over start <= t <= stop after removing its least-squares straight line: the
    standing ripple without the slow settling that runs through the window."""
    t, v = _window(time, volts, start, stop, min_points, "ripple")
    slope, offset = np.polyfit(t - t[0], v, 1)
    return float(np.ptp(v - (offset + slope * (t - t[0]))))


def hold_drifts(time, volts, p_holds, n_holds, count=5):
    """Change of a bias between the two holds of each comparison: v(N's hold) - v(P's hold), in V, one a
    comparison, in order. Needs `count` P holds each followed by its N hold before the next P hold."""
    time, volts = np.asarray(time, float), np.asarray(volts, float)
    if time.ndim != 1 or time.shape != volts.shape or time.size < 2 or np.any(np.diff(time) < 0):
        raise MeasurementError("hold drift needs equal one-dimensional arrays with time not decreasing")
    if not np.all(np.isfinite(volts)):
        raise MeasurementError("hold drift: the waveform holds non-finite values")
    p_holds, n_holds = [float(x) for x in p_holds], [float(x) for x in n_holds]
    if len(p_holds) != count or len(n_holds) != count:
        raise MeasurementError(f"hold drift: {len(p_holds)} P and {len(n_holds)} N holds; {count} of each expected")
    for i, (p, n) in enumerate(zip(p_holds, n_holds)):
        following = p_holds[i + 1] if i + 1 < count else math.inf
        if not (time[0] <= p < n < following and n <= time[-1]):
            raise MeasurementError(f"hold drift: comparison {i + 1}'s holds ({p:g}, {n:g}) are out of order or "
                                   "outside the waveform")
    return [float(np.interp(n, time, volts) - np.interp(p, time, volts)) for p, n in zip(p_holds, n_holds)]


def worst_abs(values):
    """The largest magnitude of a list of finite figures (a worst drift)."""
    values = [float(v) for v in values]
    if not values or not all(math.isfinite(v) for v in values):
        raise MeasurementError("worst of an empty or non-finite list")
    return max(abs(v) for v in values)
