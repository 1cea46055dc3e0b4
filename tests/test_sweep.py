# ==============================================================================
# test_sweep.py  --  range selection and start-phase arithmetic
# ==============================================================================

import numpy as np
import pytest

from measure import Waveform, relative_phase
from sweep import deck, lockrange, locktime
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
# Whole search
# ------------------------------------------------------------------------------
# A synthetic divider that locks between two known edges stands in for the
# runs. The search must land within its resolution inside each edge and
# count its runs.

@pytest.mark.parametrize("low_edge, high_edge, runs", [
    (22.65, 25.57, 18),
    (21.10, 26.61, 24),
    (23.70, 24.00, 18),
])
def test_search_brackets_known_edges(monkeypatch, low_edge, high_edge, runs):
    asked = []

    def fake_locked_at(frequencies, tag, top="ilfd"):
        asked.extend(frequencies)
        return [low_edge <= frequency <= high_edge for frequency in frequencies]

    monkeypatch.setattr(lockrange, "locked_at", fake_locked_at)
    low, high, width = lockrange.lock_range()
    resolution = lockrange.COARSE_GHZ / 18
    assert low_edge <= low < low_edge + resolution + 1e-9
    assert high_edge - resolution - 1e-9 < high <= high_edge
    assert width == pytest.approx(high - low)
    assert len(asked) == runs


@pytest.mark.parametrize("low_edge, high_edge", [(0.0, 99.0), (23.93, 24.31)])
def test_search_refuses_range_past_reach_or_between_points(monkeypatch, low_edge, high_edge):
    def fake_locked_at(frequencies, tag, top="ilfd"):
        return [low_edge <= frequency <= high_edge for frequency in frequencies]

    monkeypatch.setattr(lockrange, "locked_at", fake_locked_at)
    with pytest.raises(lockrange.SweepError):
        lockrange.lock_range()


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


# ------------------------------------------------------------------------------
# Long run on demand
# ------------------------------------------------------------------------------
# Runs stand in as their stop times. A start phase that has not settled in
# the short run must run again to the long stop, and one that has not settled
# there either must fail the bench.

def fake_runs(monkeypatch, settled_by_ns):
    stops = []

    def fake_deck(tag, phase_deg, top, stop_ns=locktime.STOP_NS):
        return (tag, stop_ns)

    def fake_branch_runs(top):
        stops.extend([locktime.STOP_NS] * (1 + len(locktime.ERRORS_DEG)))
        return (Wave(("reference", locktime.STOP_NS)),
                {error: Wave((f"error {error} deg", locktime.STOP_NS))
                 for error in locktime.ERRORS_DEG})

    def fake_run_all(jobs):
        stops.extend(deck[1] for _, deck in jobs)
        return [Wave(deck) for _, deck in jobs]

    def fake_lock_time(t, v_out, v_in, t_edge):
        tag, stop_ns = t
        needed = settled_by_ns.get(tag, 0.3)
        if needed + 2.0 > stop_ns - locktime.EDGE_NS:
            raise locktime.SettleError(f"{tag}: not settled by {stop_ns} ns")
        return needed * 1e-9

    class Wave:
        def __init__(self, deck):
            self.time, self.columns = deck, {}

        def __getitem__(self, name):
            return None

    monkeypatch.setattr(locktime, "deck", fake_deck)
    monkeypatch.setattr(locktime, "branch_runs", fake_branch_runs)
    monkeypatch.setattr(locktime, "run_all", fake_run_all)
    monkeypatch.setattr(locktime, "start_phases", lambda wave: [0.0] * 7)
    monkeypatch.setattr(locktime, "free_frequency", lambda wave: 12.06e9)
    monkeypatch.setattr(locktime, "lock_time", fake_lock_time)
    return stops


def test_unsettled_start_phase_runs_long(monkeypatch):
    stops = fake_runs(monkeypatch, {"error 40 deg": 3.5, "error 40 deg, long": 3.5})
    worst, each, _ = locktime.worst_lock_times()["ilfd"]
    assert worst == pytest.approx(3.5e-9)
    assert each[4] == pytest.approx(3.5e-9) and each[0] == pytest.approx(0.3e-9)
    assert stops.count(locktime.LONG_STOP_NS) == 1
    assert stops.count(locktime.STOP_NS) == 8


def test_start_phase_unsettled_in_long_run_fails(monkeypatch):
    fake_runs(monkeypatch, {"error 60 deg": 5.5, "error 60 deg, long": 5.5})
    with pytest.raises(locktime.SettleError):
        locktime.worst_lock_times()


# ------------------------------------------------------------------------------
# Lock window record
# ------------------------------------------------------------------------------

def test_window_grid_straddles_both_edges():
    from sweep import window
    points = window.frequencies(22.65, 25.57)
    low = [p for p in points if p < 24]
    high = [p for p in points if p > 24]
    assert len(low) == len(high) == window.INSIDE + window.OUTSIDE + 1
    assert min(low) == pytest.approx(22.65 - window.OUTSIDE * window.STEP_GHZ)
    assert max(high) == pytest.approx(25.57 + window.OUTSIDE * window.STEP_GHZ)


def test_window_deck_sets_frequency_and_length():
    from sweep import window
    text = "* t\n.param fin=22.6g\n.control\ntran 1p 12.0n 0 1p uic\n.endc\n"
    deck = window.deck_at(text, 22.7)
    assert ".param fin=22.7g" in deck and "tran 1p 20n 0 1p uic" in deck
    with pytest.raises(SystemExit):
        window.deck_at("* t\n.control\n.endc\n", 22.7)


# ------------------------------------------------------------------------------
# Settings after the netlist
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("netlist_text, expected", [
    (".param tank_lead_d = 0\n.subckt ilfd_tank dp dn\n.ends\n", ".param tank_lead_d=50p"),
    (".subckt ilfd_tank dp dn\n.ends\n", ""),
])
def test_settings_after_netlist(tmp_path, netlist_text, expected):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "netlist.spice"
    header.write_text(".temp 27\n.param vdd=1.2\n.param tank_lead_d=50p\n")
    netlist.write_text(netlist_text)
    assert deck.settings_after(header, netlist) == expected


# ------------------------------------------------------------------------------
# Wave files that stop short
# ------------------------------------------------------------------------------

def test_stop_of_last_transient():
    assert deck.stop_of("tran 1p 12n 0 1p uic\n* x\ntran 1p 14.0n 0 1p\n") == pytest.approx(14e-9)


def test_stop_of_missing_fails():
    with pytest.raises(deck.SweepError):
        deck.stop_of("op\n")


def test_short_wave_fails():
    t = np.linspace(0.0, 8e-9, 801)
    wave = Waveform("wave.dat", t, {"vd": np.zeros_like(t)})
    with pytest.raises(deck.SweepError):
        deck.checked_end(wave, 12e-9, "wave.dat")
    assert deck.checked_end(wave, 8e-9, "wave.dat") is wave
