# ==============================================================================
# crossings.py  --  zero crossings, windows and mean frequency
# ==============================================================================

import numpy as np

from .errors import CrossingError, MeasureError, WindowError

ROUNDING = 1e-15


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------

def check_signal(t, *signals):
    """Return t and signals as float arrays; raise MeasureError if unusable."""
    t = np.asarray(t, dtype=np.float64)
    if t.ndim != 1 or t.size < 2:
        raise MeasureError("time vector needs at least two points")
    if not np.isfinite(t).all() or (np.diff(t) <= 0).any():
        raise MeasureError("time vector is not finite and strictly increasing")
    arrays = []
    for v in signals:
        v = np.asarray(v, dtype=np.float64)
        if v.shape != t.shape:
            raise MeasureError(
                f"signal has {v.size} points, time has {t.size}")
        if not np.isfinite(v).all():
            raise MeasureError("signal holds NaN or infinite values")
        arrays.append(v)
    return (t, *arrays)


def resolve_window(t, start, stop, span):
    """Window (start, stop): default stop is the last time, start is stop - span.

    Ends may pass the data by up to 1 fs (rounding) and are then clipped.
    """
    stop = t[-1] if stop is None else float(stop)
    start = stop - span if start is None else float(start)
    if not (np.isfinite(start) and np.isfinite(stop)) or stop <= start:
        raise WindowError(f"empty window {start:.4e} to {stop:.4e} s")
    if start < t[0] - ROUNDING or stop > t[-1] + ROUNDING:
        raise WindowError(
            f"window {start * 1e9:.4f} to {stop * 1e9:.4f} ns lies outside "
            f"the data ({t[0] * 1e9:.4f} to {t[-1] * 1e9:.4f} ns)")
    return max(start, t[0]), min(stop, t[-1])


# ------------------------------------------------------------------------------
# Zero crossings
# ------------------------------------------------------------------------------

def _rising_indices(v):
    # v[i] < 0 <= v[i+1]
    return np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]


def _armed_indices(v, indices, hysteresis):
    # keep crossings from below -h to above +h
    state = np.where(v > hysteresis, 1, np.where(v < -hysteresis, -1, 0))
    levels = np.nonzero(state)[0]
    sides = state[levels]
    rises = levels[np.nonzero((sides[1:] == 1) & (sides[:-1] == -1))[0] + 1]
    last = np.searchsorted(indices, rises, side="left") - 1
    return indices[last]


def rising_crossings(t, v, hysteresis=0.0):
    """Times of rising zero crossings of v, linearly interpolated.

    With hysteresis h > 0 only crossings from below -h to above +h count.
    """
    t, v = check_signal(t, v)
    if not hysteresis >= 0:
        raise MeasureError(f"hysteresis must be >= 0, got {hysteresis}")
    indices = _rising_indices(v)
    if hysteresis > 0:
        indices = _armed_indices(v, indices, hysteresis)
    before, after = v[indices], v[indices + 1]
    share = -before / (after - before)
    return t[indices] + share * (t[indices + 1] - t[indices])


def falling_crossings(t, v, hysteresis=0.0):
    """Times of falling zero crossings of v: the rising crossings of -v."""
    t, v = check_signal(t, v)
    return rising_crossings(t, -v, hysteresis)


# ------------------------------------------------------------------------------
# Frequency
# ------------------------------------------------------------------------------

def mean_frequency(t, v, start=None, stop=None, span=2e-9, min_crossings=10):
    """Mean frequency (Hz) from rising crossings inside a window (default last span)."""
    t, v = check_signal(t, v)
    start, stop = resolve_window(t, start, stop, span)
    crossings = rising_crossings(t, v)
    crossings = crossings[(crossings >= start) & (crossings <= stop)]
    if crossings.size < max(min_crossings, 2):
        raise CrossingError(
            f"{crossings.size} rising crossings from {start * 1e9:.3f} to "
            f"{stop * 1e9:.3f} ns, at least {max(min_crossings, 2)} needed")
    return (crossings.size - 1) / (crossings[-1] - crossings[0])
