# ==============================================================================
# test_measure_crossings.py  --  zero crossing and frequency tests
# ==============================================================================

import numpy as np
import pytest

from measure import (CrossingError, MeasureError, WindowError,
                     falling_crossings, mean_frequency, rising_crossings)

F = 12.06e9
PHASE = 0.7


def _sine(time_grid):
    t = time_grid(2e-9, seed=4)
    return t, 0.8 * np.sin(2 * np.pi * F * t + PHASE)


# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

def test_rising_crossing_times(time_grid):
    t, v = _sine(time_grid)
    crossings = rising_crossings(t, v)
    k = np.arange(1, crossings.size + 1)
    expected = (k - PHASE / (2 * np.pi)) / F
    assert crossings.size == 24
    assert np.abs(crossings - expected).max() < 0.05e-12


def test_falling_crossing_times(time_grid):
    t, v = _sine(time_grid)
    crossings = falling_crossings(t, v)
    k = np.arange(crossings.size)
    expected = (k + 0.5 - PHASE / (2 * np.pi)) / F
    assert crossings.size == 24
    assert np.abs(crossings - expected).max() < 0.05e-12


def test_falling_is_rising_of_negated(time_grid):
    t, v = _sine(time_grid)
    assert np.allclose(falling_crossings(t, v), rising_crossings(t, -v),
                       rtol=0, atol=1e-18)


def test_hysteresis_rejects_chatter(time_grid):
    t = time_grid(2e-9, seed=5)
    rng = np.random.default_rng(11)
    v = 0.5 * np.sin(2 * np.pi * F * t) + rng.normal(0, 30e-3, t.size)
    assert rising_crossings(t, v).size > 30
    clean = rising_crossings(t, v, hysteresis=0.15)
    assert clean.size == 24
    expected = np.arange(1, 25) / F
    assert np.abs(clean - expected).max() < 3e-12


# ------------------------------------------------------------------------------
# Frequency
# ------------------------------------------------------------------------------

def test_mean_frequency(time_grid):
    t, v = _sine(time_grid)
    assert mean_frequency(t, v, span=1.5e-9) == pytest.approx(F, rel=1e-5)


def test_mean_frequency_window(time_grid):
    t = time_grid(4e-9, seed=6)
    v = np.where(t < 2e-9, np.sin(2 * np.pi * 10e9 * t), np.sin(2 * np.pi * 14e9 * t))
    assert mean_frequency(t, v, 0.1e-9, 1.9e-9) == pytest.approx(10e9, rel=1e-4)
    assert mean_frequency(t, v, 2.1e-9, 3.9e-9) == pytest.approx(14e9, rel=1e-4)


def test_frequency_errors(time_grid):
    t, v = _sine(time_grid)
    with pytest.raises(WindowError):
        mean_frequency(t, v, span=3e-9)
    with pytest.raises(CrossingError):
        mean_frequency(t, np.full_like(t, 0.1), span=1e-9)
    with pytest.raises(CrossingError):
        mean_frequency(t, v, span=0.5e-9)


def test_bad_signal_raises(time_grid):
    t, v = _sine(time_grid)
    v[100] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        rising_crossings(t, v)
    with pytest.raises(MeasureError, match="points"):
        rising_crossings(t, v[:-1])
