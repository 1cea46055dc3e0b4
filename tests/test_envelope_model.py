# ==============================================================================
# test_envelope_model.py  --  lock sweep of the envelope model
# ==============================================================================

import math

import pytest

from envelope import model
from envelope.model import ModelError


def adler(g_i=1e-3, s=1e-12, f1=12.0e9):
    """Parameters with a flat injection, whose range is 4 g_i/(2 pi S)."""
    amplitudes = [0.1, 0.3, 0.5, 0.7, 0.9, 1.1, 1.3, 1.5]
    return {
        "f1_hz": [f1 - 0.1e9 * code for code in range(8)],
        "s": [s] * 8,
        "g_t": [2e-3] * 8,
        "amplitude_v": amplitudes,
        "g_m": [6e-3 * min(1.0, 0.3 / a) for a in amplitudes],
        "g_0": [0.0] * 8,
        "g_i": [g_i] * 8,
        "g_0_idle": [0.0] * 8,
        "b_0": [0.0] * 8,
        "b_0_idle": [0.0] * 8,
    }


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

def test_check_takes_complete_parameters():
    model.check(adler())


@pytest.mark.parametrize("key, value", [
    ("f1_hz", [12e9] * 7),
    ("s", [1e-12] * 7 + [float("nan")]),
    ("g_t", [2e-3] * 7 + [0.0]),
    ("g_i", [1e-3] * 3),
    ("b_0_idle", None),
    ("amplitude_v", [0.1, 0.3, 0.2, 0.7, 0.9, 1.1, 1.3, 1.5]),
])
def test_check_refuses_garbled_parameters(key, value):
    parameters = adler()
    parameters[key] = value
    with pytest.raises(ModelError):
        model.check(parameters)


def test_table_resamples_to_eight_points():
    parameters = adler()
    parameters["amplitude_v"] = [0.1, 0.8, 1.5]
    parameters["g_m"] = [6e-3, 4e-3, 2e-3]
    for key in ("g_0", "g_0_idle", "b_0", "b_0_idle"):
        parameters[key] = [0.0] * 3
    parameters["g_i"] = [1e-3] * 3
    columns = model.table(parameters)
    assert len(columns["a"]) == 8
    assert columns["gm"][0] == pytest.approx(6e-3)
    assert columns["gm"][-1] == pytest.approx(2e-3)


# ------------------------------------------------------------------------------
# Reading a run
# ------------------------------------------------------------------------------

def test_verdicts_read_phase_drift():
    text = "\n".join(["phase_start0 = 1.0", "phase_end0 = 1.01",
                      "amplitude0 = 1.2", "phase_start1 = 0.0",
                      "phase_end1 = 40.0", "amplitude1 = 1.1"])
    assert model.verdicts(text, 2) == [(True, 1.2), (False, 1.1)]


@pytest.mark.parametrize("text", [
    "phase_start0 = 1.0\nphase_end0 = 1.01",
    "phase_start0 = 1.0\nphase_end0 = nan\namplitude0 = 1.0",
    "phase_start0 = 1.0\nphase_end0 = failed\namplitude0 = 1.0",
    "",
])
def test_verdicts_refuse_truncated_runs(text):
    with pytest.raises(ModelError):
        model.verdicts(text, 1)


def test_free_amplitude_balances_the_tank():
    parameters = adler()
    amplitude = model.free_amplitude(parameters, 0)
    assert 6e-3 * 0.3 / amplitude == pytest.approx(2e-3, rel=0.02)
    parameters["g_t"] = [9e-3] * 8
    with pytest.raises(ModelError):
        model.free_amplitude(parameters, 0)


def test_locked_span_takes_the_run_at_the_centre():
    frequencies = [23.0, 23.5, 24.0, 24.5, 25.0, 25.5]
    locked = [True, False, True, True, False, True]
    assert model.locked_span(frequencies, locked, 24.2) == (2, 3)
    assert model.locked_span(frequencies, [False] * 6, 24.2) is None


# ------------------------------------------------------------------------------
# Known answer
# ------------------------------------------------------------------------------
# With g_i flat over the amplitudes that the lock reaches, the amplitude
# settles where cos 2psi balances it and the edge lies at sin 2psi = 1, so the
# input range is 4 g_i / (2 pi S) about twice f1.

def test_model_gives_the_adler_range(tmp_path):
    parameters = adler()
    low, high = model.lock_range(parameters, 3, tmp_path, 22.5, 25.5)
    expected = 4 * 1e-3 / 1e-12 / (2 * math.pi) / 1e9
    assert high - low == pytest.approx(expected, rel=0.02)
    assert (low + high) / 2 == pytest.approx(2 * 11.7, abs=0.01)
