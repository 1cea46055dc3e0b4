# ==============================================================================
# test_measure_locktime.py  --  lock time after an injection edge
# ==============================================================================

import numpy as np
import pytest

from measure import SettleError, WindowError, lock_time

F_IN = 24.125e9
T_OUT = 2 / F_IN
EDGE = 10e-9


def _settling(t, start_error, tau, final, edge=EDGE):
    """Input switched on at edge; psi decays from final + start_error to final."""
    v_in = np.where(t >= edge, 0.3 * np.sin(2 * np.pi * F_IN * t), 0.0)
    psi = final + start_error * np.exp(-np.clip(t - edge, 0, None) / tau)
    v_out = 1.2 * np.sin(np.pi * F_IN * t + np.radians(psi))
    return v_out, v_in


@pytest.fixture(scope="module")
def t(time_grid):
    return time_grid(20e-9, seed=8)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("start_error, tau, final", [
    (90.0, 1.0e-9, 30.0),
    (-120.0, 0.5e-9, 70.0),
    (60.0, 1.0e-9, 0.0),      # final on the wrap boundary
    (170.0, 0.8e-9, -20.0),   # from near the other stable state
    (300.0, 0.6e-9, 45.0),    # more than one stable state away
])
def test_exponential_settling(t, start_error, tau, final):
    expected = tau * np.log(abs(start_error) / 5.0)
    measured = lock_time(t, *_settling(t, start_error, tau, final), EDGE)
    # last crossing out of band lies within one output period before
    assert expected - T_OUT - 1e-12 <= measured <= expected + 1e-12


def test_band_argument(t):
    signals = _settling(t, 90.0, 1.0e-9, 30.0)
    measured = lock_time(t, *signals, EDGE, band_deg=1.0)
    expected = 1.0e-9 * np.log(90.0)
    assert expected - T_OUT - 1e-12 <= measured <= expected + 1e-12


def test_moved_to_other_state(t):
    # settles 180 degrees from where it was before the edge
    v_out, v_in = _settling(t, 180.0, 0.7e-9, 10.0)
    expected = 0.7e-9 * np.log(36.0)
    measured = lock_time(t, v_out, v_in, EDGE)
    assert expected - T_OUT - 1e-12 <= measured <= expected + 1e-12


def test_abrupt_jump_between_states(t):
    # psi 180 from final, jumps between two output crossings
    v_in = np.where(t >= EDGE, 0.3 * np.sin(2 * np.pi * F_IN * t), 0.0)
    jump = np.pi * np.clip((t - 168.1 * T_OUT) / 8e-12, 0, 1)
    v_out = np.sin(np.pi * F_IN * t + jump)
    measured = lock_time(t, v_out, v_in, EDGE)
    assert measured == pytest.approx(168 * T_OUT - EDGE, abs=1e-12)


def test_locked_from_start(t):
    assert lock_time(t, *_settling(t, 3.0, 1e-9, 50.0), EDGE) == 0.0


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

def test_run_too_short(t):
    # settles at about 12.9 ns, run ends at 14 ns
    keep = t <= 14e-9
    v_out, v_in = _settling(t, 90.0, 1e-9, 0.0)
    with pytest.raises(SettleError, match="2.000 ns needed"):
        lock_time(t[keep], v_out[keep], v_in[keep], EDGE)


def test_never_locks(t):
    v_in = np.where(t >= EDGE, 0.3 * np.sin(2 * np.pi * F_IN * t), 0.0)
    v_out = np.sin(2 * np.pi * (F_IN / 2 + 80e6) * t)
    with pytest.raises(SettleError):
        lock_time(t, v_out, v_in, EDGE)


def test_edge_too_late(t):
    with pytest.raises(WindowError):
        lock_time(t, *_settling(t, 90.0, 1e-9, 0.0), 19e-9)
