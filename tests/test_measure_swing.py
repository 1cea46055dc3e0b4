# ==============================================================================
# test_measure_swing.py  --  per-cycle swing tests
# ==============================================================================

import numpy as np
import pytest

from measure import CrossingError, cycle_amplitudes, swing

F = 12.0625e9
STOP = 10e-9


def _cycle_index(t):
    # rising crossings at k / F
    return np.floor(t * F).astype(int)


@pytest.fixture(scope="module")
def t(time_grid):
    return time_grid(STOP, seed=9)


# ------------------------------------------------------------------------------
# Known amplitudes
# ------------------------------------------------------------------------------

def test_constant_amplitude(t):
    v = 0.45 * np.sin(2 * np.pi * F * t)
    assert swing(t, v) == pytest.approx(0.45, rel=2e-3)


@pytest.mark.parametrize("where", ["first", "last"])
def test_smallest_cycle_found(t, where):
    cycle = _cycle_index(t)
    last_complete = int(np.floor(STOP * F)) - 1
    first_complete = int(np.ceil((STOP - 2e-9) * F))
    dip = first_complete if where == "first" else last_complete
    amplitude = np.where(cycle == dip, 0.30, 0.45)
    v = amplitude * np.sin(2 * np.pi * F * t)
    assert swing(t, v) == pytest.approx(0.30, rel=2e-3)


def test_cycles_before_window_ignored(t):
    cycle = _cycle_index(t)
    dip = int(np.ceil((STOP - 2e-9) * F)) - 2
    v = np.where(cycle == dip, 0.10, 0.45) * np.sin(2 * np.pi * F * t)
    assert swing(t, v) == pytest.approx(0.45, rel=2e-3)
    assert swing(t, v, span=2.5e-9) == pytest.approx(0.10, rel=2e-3)


def test_offset_does_not_change_swing(t):
    v = 0.45 * np.sin(2 * np.pi * F * t) + 0.05
    assert swing(t, v) == pytest.approx(0.45, rel=2e-3)


def test_cycle_amplitudes_values(t):
    cycle = _cycle_index(t)
    v = (0.1 + 0.01 * cycle) * np.sin(2 * np.pi * F * t)
    boundaries = np.arange(3, 8) / F
    mids, amplitudes = cycle_amplitudes(t, v, boundaries)
    assert np.allclose(mids, (np.arange(3, 7) + 0.5) / F)
    assert np.allclose(amplitudes, 0.1 + 0.01 * np.arange(3, 7), rtol=2e-3)


# ------------------------------------------------------------------------------
# Errors
# ------------------------------------------------------------------------------

def test_flat_output_raises(t):
    with pytest.raises(CrossingError, match="flat"):
        swing(t, np.full_like(t, 0.3))


def test_too_few_cycles_raises(t):
    with pytest.raises(CrossingError, match="complete cycles"):
        swing(t, 0.45 * np.sin(2 * np.pi * 2e9 * t))
