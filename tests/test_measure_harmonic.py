# ==============================================================================
# test_measure_harmonic.py  --  harmonic level tests
# ==============================================================================

import numpy as np
import pytest

from measure import CrossingError, harmonic_dbc


@pytest.fixture(scope="module")
def t(time_grid):
    return time_grid(8e-9, seed=10)


def _wave(t, f, h2_dbc, h3_dbc, phase3):
    return (1.1 * np.cos(2 * np.pi * f * t)
            + 1.1 * 10 ** (h2_dbc / 20) * np.cos(4 * np.pi * f * t + 1.0)
            + 1.1 * 10 ** (h3_dbc / 20) * np.cos(6 * np.pi * f * t + phase3)
            + 0.02)


@pytest.mark.parametrize("h3", [-10.0, -30.0])
@pytest.mark.parametrize("phase3", [0.0, 1.0, 2.5])
@pytest.mark.parametrize("f", [12.0625e9, 11.3e9])
def test_third_harmonic(t, h3, phase3, f):
    v = _wave(t, f, -35.0, h3, phase3)
    assert harmonic_dbc(t, v) == pytest.approx(h3, abs=0.5)


def test_adaptive_grid_with_higher_harmonics():
    # dense steps where v > 0, as an adaptive simulator might take
    rng = np.random.default_rng(14)
    f = 12.0625e9
    t = [0.0]
    while t[-1] < 8e-9:
        step = 0.15e-12 if np.cos(2 * np.pi * f * t[-1]) > 0 else 1.0e-12
        t.append(t[-1] + step * rng.uniform(0.8, 1.2))
    t = np.array(t)
    for h3 in (-10.0, -30.0):
        v = (np.cos(2 * np.pi * f * t)
             + 10 ** (h3 / 20) * np.cos(6 * np.pi * f * t + 1.0)
             + 10 ** (-20 / 20) * np.cos(8 * np.pi * f * t)
             + 10 ** (-15 / 20) * np.cos(10 * np.pi * f * t + 0.5))
        assert harmonic_dbc(t, v) == pytest.approx(h3, abs=0.5)


def test_orders_not_mixed(t):
    v = _wave(t, 12.0625e9, -10.0, -40.0, 0.3)
    assert harmonic_dbc(t, v, order=3) == pytest.approx(-40.0, abs=0.5)
    assert harmonic_dbc(t, v, order=2) == pytest.approx(-10.0, abs=0.5)


def test_growing_tail_uses_end(t):
    # h3 only in the last 3 ns
    v = _wave(t, 12.0625e9, -40.0, -20.0, 0.0)
    early = _wave(t, 12.0625e9, -40.0, -60.0, 0.0)
    v = np.where(t < 4.5e-9, early, v)
    assert harmonic_dbc(t, v) == pytest.approx(-20.0, abs=0.5)


def test_few_cycles_raises(t):
    with pytest.raises(CrossingError):
        harmonic_dbc(t, np.sin(2 * np.pi * 2e9 * t))
    with pytest.raises(CrossingError):
        harmonic_dbc(t, np.zeros_like(t))
