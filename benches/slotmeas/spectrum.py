"""Harmonic distortion by a coherent DFT over a whole number of periods."""
import math

import numpy as np

from . import MeasurementError


def hd3_dbc(time, volts, freq_hz, periods, points_per_period=256):
    """Third harmonic against the fundamental, in dBc, over the last `periods` whole periods.

    The waveform is interpolated onto a uniform grid of points_per_period samples a period
    (ngspice's steps are not uniform), so the window holds an integer number of cycles of both
    tones and no window function is needed.
    """
    time, volts = np.asarray(time, float), np.asarray(volts, float)
    if time.ndim != 1 or time.shape != volts.shape or time.size < 16:
        raise MeasurementError("hd3 needs two equal, one-dimensional arrays of at least 16 points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(volts))):
        raise MeasurementError("hd3 input holds a non-finite value")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("hd3 input time does not increase")
    if not (freq_hz > 0 and int(periods) == periods and periods >= 1):
        raise MeasurementError("hd3 needs a positive frequency and a whole number of periods")
    span = periods / freq_hz
    start = time[-1] - span
    if start < time[0] - 1e-15:
        raise MeasurementError(f"the waveform ({time[-1] - time[0]:g} s) is shorter than {periods} periods")
    count = int(periods * points_per_period)
    grid = start + np.arange(count) * (span / count)
    samples = np.interp(grid, time, volts)
    phase = 2 * math.pi * freq_hz * (grid - start)
    first = abs(np.sum(samples * np.exp(-1j * phase)))
    third = abs(np.sum(samples * np.exp(-3j * phase)))
    if first <= 0:
        raise MeasurementError("no fundamental in the window")
    return 20 * math.log10(max(third, 1e-30) / first)
