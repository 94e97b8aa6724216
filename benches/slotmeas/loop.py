"""Loop gain from Middlebrook's two injections at one break point, and its phase margin."""
import numpy as np

from . import MeasurementError


def _complex(name, values, n=None):
    a = np.asarray(values, dtype=complex)
    if a.ndim != 1 or a.size < 3 or not np.all(np.isfinite(a)):
        raise MeasurementError(f"{name} needs at least 3 finite points, got {a.size}")
    if n is not None and a.size != n:
        raise MeasurementError(f"{name} has {a.size} points, the sweep {n}")
    return a


def middlebrook(v_gate, v_drive, i_gate, i_drive):
    """T = (Tv Ti - 1) / (Tv + Ti + 2) from a series voltage injection and a shunt current injection at one point.

    Voltage run: v_gate and v_drive are the break's two sides (the loop's input, e.g. a gate, and the node
    that drives it); Tv = -v_drive / v_gate. Current run (same point, 1 A into the drive side): i_gate and
    i_drive are the currents into the two sides; Ti = i_drive / i_gate. T is positive at low frequency for
    negative feedback, and exact whatever the two sides' impedances."""
    v_gate = _complex("v_gate", v_gate)
    n = v_gate.size
    v_drive, i_gate, i_drive = (_complex(k, x, n) for k, x in
                                (("v_drive", v_drive), ("i_gate", i_gate), ("i_drive", i_drive)))
    if np.any(v_gate == 0) or np.any(i_gate == 0):
        raise MeasurementError("a zero at the injection's input side: the break is not in the loop")
    tv = -v_drive / v_gate
    ti = i_drive / i_gate
    den = tv + ti + 2
    if np.any(den == 0):
        raise MeasurementError("Tv + Ti + 2 = 0: the injections do not describe one loop")
    return (tv * ti - 1) / den


def phase_margin(freq, t):
    """(phase margin in degrees, crossover frequency, |T| at the lowest frequency) of loop gain t over freq.

    The phase is unwrapped from the lowest frequency, where a negative-feedback loop sits near 0 degrees; the
    margin is 180 + phase at the first crossing of |T| = 1 from above (log-interpolated)."""
    f = np.asarray(freq, dtype=float)
    t = _complex("loop gain", t, f.size)
    if not np.all(np.isfinite(f)) or np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise MeasurementError("frequencies must be positive and rising")
    mag = np.abs(t)
    phase = np.degrees(np.unwrap(np.angle(t)))
    if abs(phase[0]) > 45:
        raise MeasurementError(f"loop gain's phase at {f[0]:g} Hz is {phase[0]:.1f} deg: not a negative-feedback loop")
    if mag[0] <= 1:
        raise MeasurementError(f"|T| = {mag[0]:.3g} at {f[0]:g} Hz: no gain to cross")
    below = np.nonzero(mag <= 1)[0]
    if below.size == 0:
        raise MeasurementError(f"|T| never falls to 1 up to {f[-1]:g} Hz")
    k = below[0]
    lm = np.log(mag[k - 1:k + 1])
    x = lm[0] / (lm[0] - lm[1])
    fc = float(np.exp(np.log(f[k - 1]) + x * (np.log(f[k]) - np.log(f[k - 1]))))
    ph = float(phase[k - 1] + x * (phase[k] - phase[k - 1]))
    return 180 + ph, fc, float(mag[0])
