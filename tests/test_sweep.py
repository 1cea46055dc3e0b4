# ==============================================================================
# test_sweep.py  --  range selection and start-phase arithmetic
# ==============================================================================

import numpy as np
import pytest

from measure import Waveform, relative_phase
from sweep import locktime
from sweep.lockrange import locked_span, narrow, split

# ------------------------------------------------------------------------------
# Locked run selection
# ------------------------------------------------------------------------------

GRID = [23.725, 23.925, 24.125, 24.325, 24.525, 24.725]


def test_span_holds_centre():
    verdicts = [False, True, True, True, False, False]
    assert locked_span(GRID, verdicts) == (1, 3)


def test_span_prefers_centre_over_longer_run():
    grid = GRID + [24.925, 25.125, 25.325]
    verdicts = [False, False, True, False, True, True, True, True, True]
    assert locked_span(grid, verdicts) == (2, 2)


def test_span_longest_when_centre_unlocked_both_orders():
    verdicts = [True, True, False, False, True, False]
    assert locked_span(GRID, verdicts) == (0, 1)
    verdicts = [True, False, False, True, True, False]
    assert locked_span(GRID, verdicts) == (3, 4)


def test_span_none_when_nothing_locks():
    assert locked_span(GRID, [False] * len(GRID)) is None


# ------------------------------------------------------------------------------
# Edge refinement
# ------------------------------------------------------------------------------

def test_split_both_directions():
    assert split(25.0, 25.25, 4) == pytest.approx([25.0625, 25.125, 25.1875])
    assert split(22.5, 22.25, 4) == pytest.approx([22.4375, 22.375, 22.3125])
    assert split(25.0, 25.3, 3) == pytest.approx([25.1, 25.2])


@pytest.mark.parametrize("inside, outside, points, verdicts, expected", [
    (25.0, 25.25, [25.0625, 25.125, 25.1875], [True, True, False], (25.125, 25.1875)),
    (25.0, 25.25, [25.0625, 25.125, 25.1875], [False, True, True], (25.0, 25.0625)),
    (25.0, 25.25, [25.0625, 25.125, 25.1875], [True, True, True], (25.1875, 25.25)),
    (22.5, 22.25, [22.4375, 22.375, 22.3125], [True, False, False], (22.4375, 22.375)),
    (22.5, 22.25, [22.3125, 22.375, 22.4375], [False, False, True], (22.4375, 22.375)),
    (22.5, 22.25, [22.4375, 22.375, 22.3125], [True, False, True], (22.4375, 22.375)),
])
def test_narrow(inside, outside, points, verdicts, expected):
    assert narrow(inside, outside, points, verdicts) == pytest.approx(expected)


# ------------------------------------------------------------------------------
# Start phases
# ------------------------------------------------------------------------------
# A synthetic reference: the output free-runs at f_free up to the edge, then
# runs at half the input with a known phase. The input starts at the edge
# with phase 0. Each computed source phase, applied to an input, must put
# psi at the first free-running crossing after the edge at the stable phase
# plus the requested error. The check input runs from time zero, so that the
# first crossing after the edge has an input crossing before it.

F_IN = locktime.FIN_GHZ * 1e9
EDGE = locktime.EDGE_NS * 1e-9
STOP = locktime.STOP_NS * 1e-9


def reference(f_free, theta_free, beta):
    t = np.sort(np.concatenate([np.linspace(0.0, STOP, 260001),
                                np.random.default_rng(7).uniform(0, STOP, 5000)]))
    before = t < EDGE
    vd = np.where(before, np.sin(2 * np.pi * f_free * t + theta_free),
                  np.sin(np.pi * F_IN * (t - EDGE) + beta))
    vi = np.where(before, 0.0, np.sin(2 * np.pi * F_IN * (t - EDGE)))
    return t, vd, vi


@pytest.mark.parametrize("f_free,theta_free,beta", [
    (12.00e9, 0.3, 1.1), (12.10e9, 2.5, -0.7), (11.95e9, -1.9, 2.9)])
def test_start_phases_hit_requested_error(f_free, theta_free, beta):
    t, vd, vi = reference(f_free, theta_free, beta)
    wave = Waveform(path="synthetic", time=t, columns={"vd": vd, "vo": vd, "vi": vi})
    phases = locktime.start_phases(wave)

    after = t >= EDGE
    track = relative_phase(t[after], vd[after], vi[after])
    stable = track.psi_deg[-1] % 180.0

    free = np.sin(2 * np.pi * f_free * t + theta_free)
    for error, phase in zip(locktime.ERRORS_DEG, phases):
        shifted = np.sin(2 * np.pi * F_IN * (t - EDGE) + np.deg2rad(phase))
        track = relative_phase(t, free, shifted)
        start = track.psi_deg[np.searchsorted(track.times, EDGE)]
        offset = (start - stable - error) % 180.0
        assert min(offset, 180.0 - offset) < 0.5


def test_start_phases_refuse_short_free_run():
    t, vd, vi = reference(12.0e9, 0.0, 0.0)
    vd = np.where(t < EDGE - 1.0e-9, 0.0, vd)
    wave = Waveform(path="synthetic", time=t, columns={"vd": vd, "vo": vd, "vi": vi})
    with pytest.raises(Exception, match="free-running"):
        locktime.start_phases(wave)
