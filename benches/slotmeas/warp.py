"""Trapezoidal warp of a tank: the tone's amplitude in a transient, a resonance's peak, and the steps taken."""
import math

import numpy as np

from . import MeasurementError


def tone_amplitude(time, volts, freq, start, periods):
    """Peak amplitude of the component at freq over `periods` whole periods from start: a DFT on the accepted
    time points, trapezoids between them, the window's ends interpolated."""
    time, volts = np.asarray(time, float), np.asarray(volts, float)
    if time.ndim != 1 or time.shape != volts.shape or time.size < 2 or np.any(np.diff(time) <= 0):
        raise MeasurementError("the amplitude needs equal one-dimensional arrays with time rising")
    if not (freq > 0 and periods >= 1):
        raise MeasurementError("the amplitude needs a positive frequency and at least one period")
    stop = start + periods / freq
    if start < time[0] or stop > time[-1]:
        raise MeasurementError(f"the window {start:g}..{stop:g} s is outside the waveform")
    inside = (time > start) & (time < stop)
    if int(np.sum(inside)) < 4 * periods:
        raise MeasurementError(f"only {int(np.sum(inside))} points in {periods} periods")
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.interp(t, time, volts)
    if not np.all(np.isfinite(v)):
        raise MeasurementError("the window holds non-finite values")
    phase = 2 * math.pi * freq * t
    re = np.sum((v[1:] * np.cos(phase[1:]) + v[:-1] * np.cos(phase[:-1])) * np.diff(t)) / 2
    im = np.sum((v[1:] * np.sin(phase[1:]) + v[:-1] * np.sin(phase[:-1])) * np.diff(t)) / 2
    return float(2 * math.hypot(re, im) / (stop - start))


def resonance_peak(xs, amplitudes, min_spread=1e-3):
    """Where the amplitude of a driven tank peaks along a swept capacitance (or any reactance linear in x):
    1/A^2 is a quadratic in x, fitted by least squares over every point; its vertex is the peak. Refused
    where the fit has no minimum, or its vertex lies outside the swept range."""
    x, a = np.asarray(xs, float), np.asarray(amplitudes, float)
    if x.ndim != 1 or x.shape != a.shape or x.size < 4 or len(set(x.tolist())) != x.size:
        raise MeasurementError("the peak needs at least four distinct points, one amplitude each")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(a)) and np.all(a > 0)):
        raise MeasurementError("the peak needs finite positive amplitudes")
    if a.max() / a.min() < 1 + min_spread:
        raise MeasurementError(f"the sweep is flat (max/min {a.max() / a.min():.6g}): no peak")
    centre, span = x.mean(), np.ptp(x)
    u = (x - centre) / span
    c2, c1, _ = np.polyfit(u, 1 / a ** 2, 2)
    if not c2 > 0:
        raise MeasurementError("1/A^2 has no minimum over the sweep: no peak")
    peak = centre - span * c1 / (2 * c2)
    if not x.min() <= peak <= x.max():
        raise MeasurementError(f"the peak {peak:g} lies outside the sweep {x.min():g}..{x.max():g}")
    return float(peak)


def steps_in(time, start, stop, min_steps=100):
    """The steps between accepted time points that lie wholly within start..stop."""
    time = np.asarray(time, float)
    if time.ndim != 1 or time.size < 2 or np.any(np.diff(time) < 0) or not stop > start:
        raise MeasurementError("steps need a one-dimensional time not falling, and stop after start")
    if start < time[0] or stop > time[-1]:
        raise MeasurementError(f"the window {start:g}..{stop:g} s is outside the waveform")
    inside = time[(time >= start) & (time <= stop)]
    steps = np.diff(inside)
    steps = steps[steps > 0]
    if steps.size < min_steps:
        raise MeasurementError(f"only {steps.size} steps between {start:g} and {stop:g} s")
    return steps


def step_figures(steps):
    """Median, 95th percentile and largest step."""
    steps = np.asarray(steps, float)
    if steps.size < 1 or not np.all(steps > 0):
        raise MeasurementError("step figures need positive steps")
    return {"median": float(np.median(steps)), "p95": float(np.percentile(steps, 95)), "max": float(steps.max())}


def warp_fraction(steps, freq):
    """The tank's capacitance seen larger by trapezoidal integration, as a fraction: (w h)^2 / 6, each step
    weighted by its length (the phase it adds), over the steps given."""
    h = np.asarray(steps, float)
    if h.size < 1 or not np.all(np.isfinite(h)) or not np.all(h > 0) or not freq > 0:
        raise MeasurementError("the warp needs positive steps and a positive frequency")
    w = 2 * math.pi * freq
    return float(np.sum(h * (w * h) ** 2 / 6) / np.sum(h))
