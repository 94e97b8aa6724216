"""Tests of slotmeas.logic: the logic's outputs read once a clock cycle."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
from slotmeas import MeasurementError  # noqa: E402
from slotmeas.logic import codes, first_edge_from, per_edge  # noqa: E402

T = 50e-9
VDD = 1.8


def clock(t):
    # rising edges at 10 + 50 k ns
    return np.where(((t - 10e-9) % T) < T / 2, VDD, 0.0)


def test_per_edge_reads_half_a_period_after_each_edge():
    t = np.linspace(0, 500e-9, 50001)
    # high from 140 ns: read at 135 and 185 ns (edges 110 and 160, start 100 ns): 0 then 1
    sig = np.where(t >= 140e-9, VDD, 0.0)
    out = per_edge(t, clock(t), {"s": sig}, 100e-9, VDD)
    assert out["s"][:3] == [0, 1, 1]
    assert len(out["s"]) == 8  # edges 110 .. 460 (460 read at 485, inside the 500 ns)
    # a waveform that ends at 480 ns drops edge 460
    t2 = np.linspace(0, 480e-9, 48001)
    assert len(per_edge(t2, clock(t2), {"s": np.zeros_like(t2)}, 100e-9, VDD)["s"]) == 7
    # a level that changes 5 ns after an edge is read as the new one (not at the edge itself)
    sig2 = np.where(t >= 165e-9, VDD, 0.0)
    assert per_edge(t, clock(t), {"s": sig2}, 100e-9, VDD)["s"][:2] == [0, 1]


@pytest.mark.parametrize("bad", ["short", "nan", "noedge"])
def test_per_edge_refuses_garbled(bad):
    t = np.linspace(0, 500e-9, 5001)
    sig = np.zeros_like(t)
    if bad == "short":
        with pytest.raises(MeasurementError):
            per_edge(t, clock(t), {"s": sig[:-1]}, 100e-9, VDD)
    elif bad == "nan":
        sig[10] = np.nan
        with pytest.raises(MeasurementError):
            per_edge(t, clock(t), {"s": sig}, 100e-9, VDD)
    else:
        with pytest.raises(MeasurementError):
            per_edge(t, np.zeros_like(t), {"s": sig}, 100e-9, VDD)


def test_codes_msb_first_and_refusals():
    assert codes([[1, 0], [0, 0], [0, 0], [0, 0], [1, 1]]) == [17, 1]
    assert codes([[0], [0], [0], [0], [1]]) != codes([[1], [0], [0], [0], [0]])
    with pytest.raises(MeasurementError):
        codes([[1, 0], [1]])
    with pytest.raises(MeasurementError):
        codes([])


def test_first_edge_from():
    values = [15, 15, 16, 23, 23, 23]
    assert first_edge_from(values, 23) == 4
    assert first_edge_from(values, 15) is None
    assert first_edge_from([5, 5, 5], 5) == 1
    assert first_edge_from([5, 5, 5], 5, after=2) == 3
    assert first_edge_from([], 5) is None
