# ==============================================================================
# test_measure_lock.py  --  relative phase and lock test
# ==============================================================================

import numpy as np
import pytest

from measure import (CrossingError, WindowError, count_slips, lock_test,
                     relative_phase)

F_IN = 24.125e9


def _divider(t, psi_deg):
    """Input and a divided output whose phase against half the input is psi."""
    v_in = 0.3 * np.sin(2 * np.pi * F_IN * t)
    v_out = 1.2 * np.sin(np.pi * F_IN * t + np.radians(psi_deg))
    return v_out, v_in


@pytest.fixture(scope="module")
def t(time_grid):
    return time_grid(30e-9, seed=7)


# ------------------------------------------------------------------------------
# Relative phase
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("psi, expected", [(30, -150), (120, -60), (-45, -45),
                                           (100, -80)])
def test_phase_value_and_sign(t, psi, expected):
    track = relative_phase(t, *_divider(t, psi))
    assert np.abs(track.psi_deg - expected).max() < 0.05
    assert track.times.size == pytest.approx(0.5 * F_IN * 30e-9, abs=2)


def test_phase_on_rising_output_edge(t):
    # offset output: rising and falling crossings are not half a cycle apart
    v_in = 0.3 * np.sin(2 * np.pi * F_IN * t)
    v_out = np.sin(np.pi * F_IN * t + np.radians(30)) + 0.25
    track = relative_phase(t, v_out, v_in)
    expected = 30 + np.degrees(np.arcsin(0.25)) - 180
    assert np.abs(track.psi_deg - expected).max() < 0.05


def test_phase_follows_input_frequency(t):
    # input 1% high, output at half of it: still constant psi
    v_in = 0.3 * np.sin(2 * np.pi * 1.01 * F_IN * t)
    v_out = np.sin(np.pi * 1.01 * F_IN * t + np.radians(40))
    track = relative_phase(t, v_out, v_in)
    assert np.ptp(track.psi_deg) < 0.05


def test_phase_uses_input_span_only(t):
    v_out, v_in = _divider(t, 20)
    v_in = np.where((t > 5e-9) & (t < 25e-9), v_in, 0.0)
    track = relative_phase(t, v_out, v_in)
    assert track.times[0] > 5e-9 and track.times[-1] < 25e-9
    assert track.times.size == pytest.approx(0.5 * F_IN * 20e-9, abs=2)


def test_phase_needs_input(t):
    v_out, _ = _divider(t, 0)
    with pytest.raises(CrossingError, match="input"):
        relative_phase(t, v_out, np.zeros_like(t))


# ------------------------------------------------------------------------------
# Locked
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("psi", [0.0, 37.0, 90.0, 180.0, -100.0])
def test_locked(t, psi):
    result = lock_test(t, *_divider(t, psi))
    assert result.locked
    assert result.spread_deg < 0.05
    assert result.slips == 0
    assert abs(result.input_crossings - 144.75) <= 1
    assert abs(result.output_crossings - 72.4) <= 1


@pytest.mark.parametrize("wander, locked", [(8.0, True), (12.0, False)])
def test_band_of_ten_degrees(t, wander, locked):
    psi = 0.5 * wander * np.sin(2 * np.pi * 0.4e9 * t)
    result = lock_test(t, *_divider(t, psi))
    assert result.spread_deg == pytest.approx(wander, abs=0.2)
    assert result.locked is locked


def test_locked_at_wrap_boundary(t):
    # output crossings on input crossings
    psi = 3.0 * np.sin(2 * np.pi * 1.3e9 * t)
    result = lock_test(t, *_divider(t, psi))
    assert result.locked and result.spread_deg < 6.1


# ------------------------------------------------------------------------------
# Not locked
# ------------------------------------------------------------------------------

def test_frequency_offset_fails(t):
    v_in = 0.3 * np.sin(2 * np.pi * F_IN * t)
    # one beat cycle in the 6 ns window
    v_out = np.sin(2 * np.pi * (F_IN / 2 + 1 / 6e-9) * t)
    result = lock_test(t, v_out, v_in)
    assert not result.locked
    assert result.spread_deg == pytest.approx(360.0, abs=10.0)
    assert result.slips == 2


def test_free_running_far_fails(t):
    v_in = 0.3 * np.sin(2 * np.pi * F_IN * t)
    v_out = np.sin(2 * np.pi * 11.0e9 * t)
    result = lock_test(t, v_out, v_in)
    assert not result.locked
    assert result.output_crossings == pytest.approx(66, abs=1)


@pytest.mark.parametrize("duration", [0.5e-9, 0.17e-9])
def test_one_output_cycle_slip_fails(t, duration):
    slip = 2 * np.pi * np.clip((t - 26e-9) / duration, 0, 1)
    v_in = 0.3 * np.sin(2 * np.pi * F_IN * t)
    v_out = np.sin(np.pi * F_IN * t - slip)
    result = lock_test(t, v_out, v_in)
    assert not result.locked
    assert result.spread_deg == pytest.approx(360.0, abs=1.0)
    assert result.slips == 2


def test_half_slip_to_other_state_fails(t):
    slip = np.pi * np.clip((t - 26e-9) / 0.3e-9, 0, 1)
    v_in = 0.3 * np.sin(2 * np.pi * F_IN * t)
    v_out = np.sin(np.pi * F_IN * t + slip)
    result = lock_test(t, v_out, v_in)
    assert not result.locked
    assert result.slips == 1
    assert result.spread_deg == pytest.approx(180.0, abs=1.0)


def test_slip_before_window_ignored(t):
    slip = 2 * np.pi * np.clip((t - 5e-9) / 0.5e-9, 0, 1)
    v_in = 0.3 * np.sin(2 * np.pi * F_IN * t)
    v_out = np.sin(np.pi * F_IN * t - slip)
    assert lock_test(t, v_out, v_in).locked
    assert not lock_test(t, v_out, v_in, start=4e-9, stop=24e-9).locked


# ------------------------------------------------------------------------------
# Errors and slips
# ------------------------------------------------------------------------------

def test_lock_errors(t):
    v_out, v_in = _divider(t, 10)
    with pytest.raises(CrossingError, match="at least 20"):
        lock_test(t, v_out, v_in, start=29e-9, stop=30e-9)
    with pytest.raises(WindowError):
        lock_test(t, v_out, v_in, start=5e-9, stop=31e-9)
    with pytest.raises(WindowError):
        lock_test(t[t < 5e-9], v_out[t < 5e-9], v_in[t < 5e-9])
    with pytest.raises(CrossingError):
        lock_test(t, np.full_like(t, 0.2), v_in)


def test_count_slips():
    assert count_slips([0, 5, -5, 130, 0]) == 0
    assert count_slips([0, 90, 170, 180]) == 1
    assert count_slips([0, 180, 360]) == 2
    assert count_slips([0, -360]) == 2
    assert count_slips([0, 140, 60, 140]) == 1
