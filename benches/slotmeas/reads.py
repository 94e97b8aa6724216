"""Each read's tone amplitude over its acquisition against the settled amplitude of its code, and a bias
level's deviation over the acquisitions."""
import math

import numpy as np

from . import MeasurementError

MIN_PERIODS = 10         # a fit over fewer whole periods is refused
MAX_STEP_PER_PERIOD = 0.125  # the waveform must hold at least 8 points a period


def _checked(time, volts, what):
    time, volts = np.asarray(time, float), np.asarray(volts, float)
    if time.ndim != 1 or time.shape != volts.shape or time.size < 16:
        raise MeasurementError(f"{what} needs two equal, one-dimensional arrays of at least 16 points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(volts))):
        raise MeasurementError(f"{what}: input holds a non-finite value")
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{what}: time goes back")
    return time, volts


def _window(time, freq_hz, start, stop, what):
    """The whole periods that end at `stop` and start at or after `start`: (first, last, index mask)."""
    if not freq_hz > 0 or not stop > start:
        raise MeasurementError(f"{what}: needs a positive frequency and stop after start")
    if start < time[0] or stop > time[-1]:
        raise MeasurementError(f"{what}: window {start:g}..{stop:g} s lies outside the waveform "
                               f"{time[0]:g}..{time[-1]:g} s")
    periods = math.floor((stop - start) * freq_hz + 1e-9)
    if periods < MIN_PERIODS:
        raise MeasurementError(f"{what}: window holds {periods} whole periods, needs {MIN_PERIODS}")
    first = stop - periods / freq_hz
    mask = (time >= first) & (time <= stop)
    steps = np.diff(time[mask])
    if mask.sum() < 8 * periods or steps.size == 0 or steps.max() > MAX_STEP_PER_PERIOD / freq_hz:
        raise MeasurementError(f"{what}: the waveform has fewer than 8 points a period in the window")
    return first, periods, mask


def _weights(t):
    """Trapezoidal weights of unevenly spaced points (ngspice's steps), so that dense regions do not dominate."""
    w = np.zeros_like(t)
    d = np.diff(t)
    w[:-1] += d / 2
    w[1:] += d / 2
    return w


def tone_amplitude(time, volts, freq_hz, start, stop):
    """Peak amplitude of the tone at freq_hz, by a weighted least-squares fit of offset, cosine and sine over
    the whole periods of [start, stop] that end at stop."""
    time, volts = _checked(time, volts, "tone amplitude")
    first, _, mask = _window(time, freq_hz, start, stop, "tone amplitude")
    t, v = time[mask], volts[mask]
    keep = np.concatenate(([True], np.diff(t) > 0))  # ngspice writes some points twice
    t, v = t[keep], v[keep]
    phase = 2 * math.pi * freq_hz * (t - first)
    basis = np.column_stack([np.ones_like(t), np.cos(phase), np.sin(phase)])
    root = np.sqrt(_weights(t))
    coef, *_ = np.linalg.lstsq(basis * root[:, None], v * root, rcond=None)
    return float(math.hypot(coef[1], coef[2]))


def level_deviation(time, volts, freq_hz, start, stop, settled):
    """Largest |mean over one period - settled| over the whole periods of [start, stop] that end at stop
    (the tone's ripple on a bias line averages out; its level does not)."""
    time, volts = _checked(time, volts, "level deviation")
    if not math.isfinite(settled):
        raise MeasurementError("level deviation: the settled level is not finite")
    first, periods, _ = _window(time, freq_hz, start, stop, "level deviation")
    grid = first + (np.arange(periods * 64) + 0.5) / (64 * freq_hz)
    means = np.interp(grid, time, volts).reshape(periods, 64).mean(axis=1)
    return float(np.max(np.abs(means - settled)))


def acquisitions(time, drst, holds, threshold, after):
    """Acquisition windows (DRST falling, T opening) after `after`: each hold edge (SHP or SHN falling) with
    the last DRST falling edge before it. `holds` is a sorted list of hold times."""
    time, drst = _checked(time, drst, "acquisitions")
    rel = np.asarray(drst) - threshold
    idx = np.nonzero((rel[:-1] >= 0) & (rel[1:] < 0))[0]
    falls = time[idx] + rel[idx] * (time[idx + 1] - time[idx]) / (rel[idx] - rel[idx + 1])
    falls = falls[falls > after]
    windows = []
    for hold in holds:
        if hold <= after:
            continue
        before = falls[falls < hold]
        if before.size == 0:
            raise MeasurementError(f"no DRST falling edge before the hold at {hold:g} s")
        windows.append((float(before[-1]), float(hold)))
    if not windows:
        raise MeasurementError("no acquisition found")
    return windows


def read_errors(amplitudes, codes, settled):
    """Each read's error in % against the settled amplitude of its code, `settled[code]` (the AC reference),
    scaled by the run's own ratio: the median over the reads of amplitude / settled. A uniform difference of
    level between transient and AC (tone level, detector load) cancels; code-dependent errors stay.

    Returns (scale, errors in %, index of the worst |error|)."""
    amps = [float(a) for a in amplitudes]
    codes = [int(c) for c in codes]
    if len(amps) != len(codes) or len(amps) < 3:
        raise MeasurementError("read errors need at least three reads, each with its code")
    if not all(math.isfinite(a) and a > 0 for a in amps):
        raise MeasurementError("a read's amplitude is not a positive number")
    refs = []
    for c in codes:
        if not 0 <= c < len(settled) or not (math.isfinite(settled[c]) and settled[c] > 0):
            raise MeasurementError(f"no settled amplitude for code {c}")
        refs.append(float(settled[c]))
    scale = float(np.median([a / r for a, r in zip(amps, refs)]))
    errors = [100 * (a / (scale * r) - 1) for a, r in zip(amps, refs)]
    worst = max(range(len(errors)), key=lambda k: abs(errors[k]))
    return scale, errors, worst


def amplitude_shift_lsb(shifts, codes, settled):
    """Each read's amplitude shift in LSB: the shift over the settled amplitude's slope at its code, the
    central difference (settled[c + 1] - settled[c - 1]) / 2, one-sided at codes 0 and the last. `shifts` and
    `settled` in one unit. Near the peak the slope is small and the same shift reads as more LSB.

    Returns (shifts in LSB, index of the worst |shift|)."""
    shifts = [float(s) for s in shifts]
    codes = [int(c) for c in codes]
    if not shifts or len(shifts) != len(codes):
        raise MeasurementError("amplitude shifts need one code each")
    ref = [float(a) for a in settled]
    if len(ref) < 3 or not all(math.isfinite(a) and a > 0 for a in ref):
        raise MeasurementError("the settled amplitudes need three or more positive codes")
    out = []
    for s, c in zip(shifts, codes):
        if not math.isfinite(s):
            raise MeasurementError("an amplitude shift is not a number")
        if not 0 <= c < len(ref):
            raise MeasurementError(f"no settled amplitude for code {c}")
        lo, hi = max(c - 1, 0), min(c + 1, len(ref) - 1)
        slope = abs(ref[hi] - ref[lo]) / (hi - lo)
        if slope == 0:
            raise MeasurementError(f"the settled amplitude is flat at code {c}")
        out.append(s / slope)
    worst = max(range(len(out)), key=lambda k: abs(out[k]))
    return out, worst
