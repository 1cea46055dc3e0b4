# ==============================================================================
# swing.py  --  per-cycle amplitude and output swing
# ==============================================================================

import numpy as np

from .crossings import check_signal, resolve_window, rising_crossings
from .errors import CrossingError

SWING_SPAN = 2e-9
MIN_CYCLES = 10
HYSTERESIS_FRACTION = 0.1


def cycle_amplitudes(t, v, boundaries):
    """Mid times and half peak-to-peak of v for each cycle between boundary times."""
    t, v = check_signal(t, v)
    boundaries = np.asarray(boundaries, dtype=np.float64)
    if boundaries.size < 2:
        raise CrossingError(
            f"{boundaries.size} cycle boundaries, at least 2 needed")
    if (np.diff(boundaries) <= 0).any() or boundaries[0] < t[0] \
            or boundaries[-1] > t[-1]:
        raise CrossingError("cycle boundaries must increase inside the data")
    first = np.searchsorted(t, boundaries, side="left")
    samples = np.diff(first)
    if (samples < 3).any():
        index = int(np.nonzero(samples < 3)[0][0])
        raise CrossingError(
            f"cycle at {boundaries[index] * 1e9:.4f} ns holds fewer than "
            f"3 samples")

    # extremes per cycle
    starts = first[:-1]
    peaks = np.maximum.reduceat(v, starts)
    troughs = np.minimum.reduceat(v, starts)
    peaks[-1] = v[starts[-1]:first[-1]].max()
    troughs[-1] = v[starts[-1]:first[-1]].min()
    mids = 0.5 * (boundaries[:-1] + boundaries[1:])
    return mids, 0.5 * (peaks - troughs)


def swing(t, v, span=SWING_SPAN, min_cycles=MIN_CYCLES,
          hysteresis_fraction=HYSTERESIS_FRACTION):
    """Smallest half peak-to-peak (V) over the complete cycles of the last span.

    Cycles run between rising crossings of v itself, detected with a
    hysteresis of hysteresis_fraction times the half peak-to-peak of the span.
    """
    t, v = check_signal(t, v)
    start, stop = resolve_window(t, None, None, span)
    inside = t >= start
    size = 0.5 * (v[inside].max() - v[inside].min())
    if not size > 0:
        raise CrossingError("signal is flat over the swing window")
    crossings = rising_crossings(t, v, hysteresis=hysteresis_fraction * size)
    boundaries = crossings[crossings >= start]
    if boundaries.size - 1 < min_cycles:
        raise CrossingError(
            f"{max(boundaries.size - 1, 0)} complete cycles in the last "
            f"{span * 1e9:.3f} ns, at least {min_cycles} needed")
    _, amplitudes = cycle_amplitudes(t, v, boundaries)
    return float(amplitudes.min())
