"""C and Q of a one-port from its admittance at one frequency, and the array's sweep figures."""
import math

from . import MeasurementError


def c_and_q(y_re, y_im, freq_hz):
    """Capacitance (F) and quality factor of Y = G + jB at freq_hz: C = B / w, Q = B / G.

    A capacitive port has B > 0 and a lossy one G > 0; anything else is no capacitor and is refused.
    """
    values = (y_re, y_im, freq_hz)
    if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values):
        raise MeasurementError(f"admittance needs finite numbers, got {values!r}")
    if freq_hz <= 0:
        raise MeasurementError(f"frequency must be positive, got {freq_hz!r}")
    if y_im <= 0:
        raise MeasurementError(f"Im(Y) = {y_im:g} S is not capacitive")
    if y_re <= 0:
        raise MeasurementError(f"Re(Y) = {y_re:g} S: a passive lossy capacitor has positive conductance")
    return y_im / (2 * math.pi * freq_hz), y_im / y_re


def step_error_lsb(caps):
    """Worst |C(k+1) - C(k) - LSB| / LSB over the steps, with LSB = (C_last - C_first) / steps.

    Returns (worst error in LSB, the code k of the worst step k -> k+1).
    """
    caps = [float(c) for c in caps]
    if len(caps) < 3 or not all(math.isfinite(c) for c in caps):
        raise MeasurementError(f"step error needs at least 3 finite capacitances, got {len(caps)}")
    lsb = (caps[-1] - caps[0]) / (len(caps) - 1)
    if lsb <= 0:
        raise MeasurementError("the capacitance does not rise from the first code to the last")
    errors = [abs(caps[k + 1] - caps[k] - lsb) / lsb for k in range(len(caps) - 1)]
    worst = max(range(len(errors)), key=errors.__getitem__)
    return errors[worst], worst


def read_sweep(path, codes=32):
    """Read 'code re(Y) im(Y)' lines, one per code 0..codes-1, each exactly once."""
    rows = {}
    try:
        text = open(path).read()
    except OSError as error:
        raise MeasurementError(f"no sweep file: {error}") from None
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        try:
            if len(words) != 3:
                raise ValueError
            code, y_re, y_im = int(float(words[0])), float(words[1]), float(words[2])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not 'code re(Y) im(Y)': {line!r}") from None
        if code in rows:
            raise MeasurementError(f"{path}:{number}: code {code} twice")
        rows[code] = (y_re, y_im)
    if sorted(rows) != list(range(codes)):
        raise MeasurementError(f"{path}: codes {sorted(rows)} are not 0..{codes - 1}")
    return [rows[code] for code in range(codes)]


def array_figures(sweep, freq_hz):
    """The array's rows from a 32-code admittance sweep: Cmax/Cmin, Q at the top code, step error."""
    measured = [c_and_q(y_re, y_im, freq_hz) for y_re, y_im in sweep]
    caps = [c for c, _ in measured]
    worst, at = step_error_lsb(caps)
    return {
        "cmax_over_cmin": caps[-1] / caps[0],
        "q_cmax": measured[-1][1],
        "q_cmin": measured[0][1],
        "step_error_lsb": worst,
        "step_error_code": at,
        "c_min_pf": caps[0] * 1e12,
        "c_max_pf": caps[-1] * 1e12,
        **{f"c_code_{k}_pf": c * 1e12 for k, c in enumerate(caps)},
    }
