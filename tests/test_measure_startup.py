# ==============================================================================
# test_measure_startup.py  --  start-up time and frequency check
# ==============================================================================

import numpy as np
import pytest

from measure import (MeasureError, SettleError, check_start_frequency,
                     startup)

F = 12.06e9
FINAL = 1.5
START = 1e-3


def _growth(t, tau, f=F, seed=12, noise=50e-6):
    """Logistic amplitude from 1 mV to FINAL; returns signal and 90% time."""
    t1 = tau * np.log(FINAL / START - 1)
    amplitude = FINAL / (1 + np.exp(-(t - t1) / tau))
    rng = np.random.default_rng(seed)
    v = amplitude * np.sin(2 * np.pi * f * t + 0.7) + rng.normal(0, noise, t.size)
    return v, t1 + tau * np.log(9.0)


@pytest.fixture(scope="module")
def t(time_grid):
    return time_grid(12e-9, seed=13)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("tau", [0.15e-9, 0.3e-9, 0.6e-9])
def test_logistic_growth(t, tau):
    v, expected = _growth(t, tau)
    result = startup(t, v)
    assert result.startup_time == pytest.approx(expected, abs=20e-12)
    assert result.final_amplitude == pytest.approx(FINAL, rel=3e-3)
    assert result.frequency == pytest.approx(F, rel=1e-4)


def test_start_time_origin(t):
    v, expected = _growth(t, 0.3e-9)
    result = startup(t, v, t0=1e-9)
    assert result.startup_time == pytest.approx(expected - 1e-9, abs=20e-12)


def test_last_rise_counts(t):
    # dips below 90% after a first rise
    v, _ = _growth(t, 0.3e-9, noise=0.0)
    dip = 1 - 0.4 * np.exp(-((t - 5e-9) / 0.3e-9) ** 2)
    result = startup(t, v * dip)
    expected = 5e-9 + 0.3e-9 * np.sqrt(np.log(4.0))
    assert result.startup_time == pytest.approx(expected, abs=20e-12)


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

def test_still_growing_at_end(t):
    v, _ = _growth(t, 1.5e-9)
    with pytest.raises(SettleError):
        startup(t, v)


def test_no_start_observed(t):
    with pytest.raises(SettleError, match="not observed"):
        startup(t, FINAL * np.sin(2 * np.pi * F * t))


def test_decaying_end(t):
    v, _ = _growth(t, 0.3e-9, noise=0.0)
    fade = np.where(t > 10e-9, 1 - 0.35 * (t - 10e-9) / 2e-9, 1.0)
    with pytest.raises(SettleError, match="falls below"):
        startup(t, v * fade)


# ------------------------------------------------------------------------------
# Frequency check
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("f, inside", [
    (12.06e9, True), (13.2e9, True), (10.9e9, True),
    (13.3e9, False), (10.8e9, False), (6.03e9, False), (24.12e9, False),
])
def test_start_frequency_check(f, inside):
    assert check_start_frequency(f) is inside


def test_start_frequency_arguments():
    assert check_start_frequency(10e9, nominal=10.5e9, tolerance=0.05)
    assert not check_start_frequency(10e9, nominal=10.6e9, tolerance=0.05)
    with pytest.raises(MeasureError):
        check_start_frequency(float("nan"))
    with pytest.raises(MeasureError):
        check_start_frequency(0.0)
