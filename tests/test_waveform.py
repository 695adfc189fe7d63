"""Waveform measurements of the characterisation bench (pavelint.char.measure):
threshold crossings between coarse time points and charge integration."""
from __future__ import annotations

import math

import numpy as np

from pavelint.char.measure import bdf2_charge, between, crossing


def _edge(t):
    """A smooth rising edge 0 -> 1 (tanh), 50 % at t = 1."""
    return 0.5 * (1 + np.tanh(3 * (t - 1)))


def _linear_crossing(t, v, th):
    j = int(np.nonzero((v[:-1] < th) & (v[1:] >= th))[0][-1])
    return t[j] + (th - v[j]) * (t[j + 1] - t[j]) / (v[j + 1] - v[j])


def test_cubic_crossing_between_coarse_points():
    """At the 20 % threshold on the curved part of an edge sampled with 0.13 steps,
    linear interpolation is off by > 2e-3; the monotone cubic must be within 6e-4."""
    t = np.arange(0, 2.5, 0.13)
    v = _edge(t)
    exact = 1 + math.atanh(2 * 0.2 - 1) / 3
    assert abs(_linear_crossing(t, v, 0.2) - exact) > 2e-3          # the defect the cubic removes
    assert abs(crossing(t, v, 0.2, True, 0, 2.5) - exact) < 6e-4
    # falling edge, last crossing in the window
    assert abs(crossing(t, 1 - v, 0.8, False, 0, 2.5) - exact) < 6e-4
    assert math.isnan(crossing(t, v, 1.5, True, 0, 2.5))            # never crossed


def test_bdf2_charge_of_a_current_spike_at_variable_steps():
    """Charge of a current pulse (exact integral 1) on an uneven grid: BDF2 within
    1e-3; a constant current integrates exactly; a wrong (halved) current is caught."""
    rng = np.random.default_rng(1)
    t = np.cumsum(np.concatenate(([0.0], rng.uniform(0.02, 0.05, 200))))
    y = np.exp(-((t - 3) / 0.3) ** 2) / (0.3 * math.sqrt(math.pi))
    q = bdf2_charge(t, y)
    assert abs(between(t, q, 0.0, t[-1]) - 1.0) < 1e-3
    assert abs(between(t, bdf2_charge(t, y / 2), 0.0, t[-1]) - 1.0) > 0.4
    c = bdf2_charge(t, np.full(len(t), 2.0))
    assert np.allclose(c, 2.0 * (t - t[0]))
