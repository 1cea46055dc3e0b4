# ==============================================================================
# test_measure_locktime.py  --  lock time after an injection edge
# ==============================================================================

import numpy as np
import pytest

from measure import SettleError, WindowError, lock_time

F_IN = 24.125e9
T_OUT = 2 / F_IN
EDGE = 10e-9
TOLERANCE = 0.05 * T_OUT


def _settling(t, start_error, tau, final, edge=EDGE):
    """Input switched on at edge; psi decays from final + start_error to final."""
    v_in = np.where(t >= edge, 0.3 * np.sin(2 * np.pi * F_IN * t), 0.0)
    psi = final + start_error * np.exp(-np.clip(t - edge, 0, None) / tau)
    v_out = 1.2 * np.sin(np.pi * F_IN * t + np.radians(psi))
    return v_out, v_in


def _expected(start_error, tau, band=5.0, stop=20e-9, span=2e-9):
    """Time after the edge at which |psi - final estimate| falls to band.

    The final estimate is the mean psi over the last span, which still holds
    a little of the decay.
    """
    late = np.exp(-(stop - span - EDGE) / tau) - np.exp(-(stop - EDGE) / tau)
    bias = start_error * tau / span * late
    return tau * np.log(abs(start_error) / (band + np.sign(start_error) * bias))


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
    measured = lock_time(t, *_settling(t, start_error, tau, final), EDGE)
    assert measured == pytest.approx(_expected(start_error, tau), abs=TOLERANCE)


@pytest.mark.parametrize("periods", [20.25, 20.5, 20.75])
def test_sub_period(t, periods):
    # band left a fraction of an output period after a crossing
    tau = periods * T_OUT / np.log(90.0 / 5.0)
    measured = lock_time(t, *_settling(t, 90.0, tau, 30.0), EDGE)
    assert measured == pytest.approx(periods * T_OUT, abs=TOLERANCE)


def test_band_argument(t):
    signals = _settling(t, 90.0, 1.0e-9, 30.0)
    measured = lock_time(t, *signals, EDGE, band_deg=1.0)
    assert measured == pytest.approx(_expected(90.0, 1.0e-9, band=1.0),
                                     abs=TOLERANCE)


def test_moved_to_other_state(t):
    # settles 180 degrees from where it was before the edge
    v_out, v_in = _settling(t, 180.0, 0.7e-9, 10.0)
    measured = lock_time(t, v_out, v_in, EDGE)
    assert measured == pytest.approx(_expected(180.0, 0.7e-9), abs=TOLERANCE)


def test_abrupt_jump_between_states(t):
    # psi 180 from final, jumps between two output crossings
    v_in = np.where(t >= EDGE, 0.3 * np.sin(2 * np.pi * F_IN * t), 0.0)
    jump = np.pi * np.clip((t - 168.1 * T_OUT) / 8e-12, 0, 1)
    v_out = np.sin(np.pi * F_IN * t + jump)
    # psi is seen only at crossings, so the step lies between the 168th and
    # 169th output crossings
    measured = lock_time(t, v_out, v_in, EDGE)
    assert 168 * T_OUT - EDGE < measured < 169 * T_OUT - EDGE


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
