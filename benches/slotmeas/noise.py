"""Noise of one decision, from .noise spectra and a comparator transient (an estimate: ngspice's devices are
silent in transient, and .noise linearises each state at its operating point)."""
import math

import numpy as np

from . import MeasurementError
from .calibration import rising_edges

BOLTZMANN = 1.380649e-23


def kelvin(temp_c):
    temp_c = float(temp_c)
    if not math.isfinite(temp_c) or temp_c < -273.15:
        raise MeasurementError(f"no temperature: {temp_c!r}")
    return temp_c + 273.15


def read_spectrum(path, min_rows=10):
    """(frequency, density in V/sqrt(Hz)) from ngspice's wrdata of onoise_spectrum: a header line, then two
    columns, frequency rising, densities finite and not negative."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"no spectrum: {error}") from None
    if header != ["frequency", "onoise_spectrum"]:
        raise MeasurementError(f"{path}: header {header!r} is not 'frequency onoise_spectrum'")
    try:
        data = np.array([[float(w) for w in row] for row in rows])
    except ValueError:
        raise MeasurementError(f"{path}: a line is not two numbers") from None
    if data.ndim != 2 or data.shape[1] != 2 or data.shape[0] < min_rows:
        raise MeasurementError(f"{path}: {data.shape} is not {min_rows} or more rows of two numbers")
    freq, density = data[:, 0], data[:, 1]
    if not (np.all(np.isfinite(data)) and np.all(np.diff(freq) > 0) and freq[0] > 0 and np.all(density >= 0)):
        raise MeasurementError(f"{path}: frequencies not rising or densities not finite and positive")
    return freq, density


def integrated_variance(freq, density):
    """Integral of density^2 over the grid (V^2): the variance of one sample."""
    freq, density = np.asarray(freq, float), np.asarray(density, float)
    return float(np.trapezoid(density ** 2, freq))


def sampled_difference_variance(freq, density, dt):
    """Variance of v(t + dt) - v(t) for stationary noise of this one-sided density:
    integral of density^2 * 2 (1 - cos(2 pi f dt)) df."""
    if not dt > 0:
        raise MeasurementError(f"the samples' spacing must be positive, got {dt!r}")
    freq, density = np.asarray(freq, float), np.asarray(density, float)
    weight = 2 * (1 - np.cos(2 * math.pi * freq * dt))
    return float(np.trapezoid(density ** 2 * weight, freq))


def strongarm_variance(time, ck, gm_p, gm_q, node_p, node_q, vdd, temp_c, drop=0.5, gamma=1.0):
    """Input-referred noise variance (V^2) of a StrongARM's input pair over its integration: from CK rising
    through vdd/2, or later once both integrating nodes are back under vdd + 50 mV (the pair's channel charge
    lifts them over VDD, against the precharge devices' junctions, and a clamped node integrates nothing), until
    the first of them falls `drop` under vdd (the latch's nfets turn on). Each device's drain noise 4kT gamma gm
    on its node against the signal gm dv: sigma^2 = 4 k T gamma / G, G = integral of the pair's mean gm over the
    window. Returns (variance, window length)."""
    t = np.asarray(time, float)
    arrays = [np.asarray(a, float) for a in (ck, gm_p, gm_q, node_p, node_q)]
    if t.ndim != 1 or any(a.shape != t.shape for a in arrays) or t.size < 10:
        raise MeasurementError("the comparator's waveforms need equal one-dimensional arrays")
    ck, gm_p, gm_q, node_p, node_q = arrays
    starts = rising_edges(t, ck, vdd / 2)
    if len(starts) != 1:
        raise MeasurementError(f"{len(starts)} rising CK edges, one expected")
    start = starts[0]
    low = np.minimum(node_p, node_q)
    after = np.nonzero((t > start) & (low < vdd - drop))[0]
    if after.size == 0:
        raise MeasurementError("neither integrating node fell after CK rose")
    k = after[0]
    stop = t[k - 1] + (vdd - drop - low[k - 1]) * (t[k] - t[k - 1]) / (low[k] - low[k - 1])
    high = np.maximum(node_p, node_q)
    clamped = np.nonzero((t > start) & (t < stop) & (high > vdd + 0.05))[0]
    if clamped.size:
        j = clamped[-1]
        start = t[j] + (high[j] - vdd - 0.05) * (t[j + 1] - t[j]) / (high[j] - high[j + 1])
    grid = np.linspace(start, stop, 400)
    gm = (np.interp(grid, t, gm_p) + np.interp(grid, t, gm_q)) / 2
    total = float(np.trapezoid(gm, grid))
    if not total > 0:
        raise MeasurementError("the input pair has no gm over its integration")
    return 4 * BOLTZMANN * kelvin(temp_c) * gamma / total, stop - start
