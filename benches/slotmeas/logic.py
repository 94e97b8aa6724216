"""The logic's outputs read from a transient, one sample per clock cycle."""
import numpy as np

from . import MeasurementError
from .calibration import rising_edges


def per_edge(time, clock, signals, start, vdd):
    """Each signal's logic level (1 above vdd / 2) half a clock period after each rising clock edge that follows
    `start`: {name: [level after edge 1, edge 2, ...]}. The clock's period is taken from its edges; the last edge
    is dropped when its half period runs past the waveform."""
    time = np.asarray(time, float)
    if vdd <= 0 or time.ndim != 1 or time.size < 2:
        raise MeasurementError("levels need a one-dimensional time and a positive supply")
    all_edges = rising_edges(time, clock, vdd / 2)
    if len(all_edges) < 2:
        raise MeasurementError("fewer than two rising clock edges")
    half = float(np.median(np.diff(all_edges))) / 2
    edges = [e for e in all_edges if e > start and e + half <= time[-1]]
    if not edges:
        raise MeasurementError("no rising clock edge after the start")
    out = {}
    for name, volts in signals.items():
        volts = np.asarray(volts, float)
        if volts.shape != time.shape or not np.all(np.isfinite(volts)):
            raise MeasurementError(f"{name}: not a finite waveform on the time axis")
        out[name] = [int(v > vdd / 2) for v in np.interp(np.asarray(edges) + half, time, volts)]
    return out


def codes(bits_msb_first):
    """Codes from per-edge bit lists (MSB first, as per_edge gives them)."""
    if not bits_msb_first or len({len(b) for b in bits_msb_first}) != 1:
        raise MeasurementError("code bits need equal, non-empty lists")
    values = []
    for levels in zip(*bits_msb_first):
        if any(v not in (0, 1) for v in levels):
            raise MeasurementError(f"a code bit is not 0 or 1: {levels}")
        values.append(int("".join(str(v) for v in levels), 2))
    return values


def first_edge_from(values, value, after=0):
    """The number (1-based) of the first edge, later than edge `after`, from which `values` (one per edge) holds
    `value` to the end; None when it does not end on it."""
    if not values or values[-1] != value:
        return None
    n = len(values)
    while n > after + 1 and values[n - 2] == value:
        n -= 1
    return n
