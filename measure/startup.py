# ==============================================================================
# startup.py  --  free-running start-up time and frequency
# ==============================================================================

from dataclasses import dataclass

import numpy as np

from .crossings import check_signal, mean_frequency, rising_crossings
from .errors import CrossingError, MeasureError, SettleError, WindowError
from .swing import cycle_amplitudes

FINAL_SPAN = 2e-9
LEVEL = 0.9
HYSTERESIS_FRACTION = 0.02
MIN_CYCLES = 10
NOMINAL = 12.06e9
TOLERANCE = 0.10


@dataclass(frozen=True)
class StartUp:
    """Start-up time from t0 (s), final amplitude (V), final frequency (Hz)."""

    startup_time: float
    final_amplitude: float
    frequency: float


def startup(t, v, t0=0.0, final_span=FINAL_SPAN, level=LEVEL,
            hysteresis_fraction=HYSTERESIS_FRACTION, min_cycles=MIN_CYCLES):
    """Time when the per-cycle amplitude last rises through level x final.

    Cycles run between rising crossings of v with a hysteresis of
    hysteresis_fraction times the final half peak-to-peak; final amplitude is
    the mean per-cycle amplitude over the last final_span.
    """
    t, v = check_signal(t, v)
    t_end = t[-1]
    if t_end - final_span < max(t[0], t0):
        raise WindowError(
            f"data end at {t_end * 1e9:.4f} ns leaves no "
            f"{final_span * 1e9:.3f} ns final window after t0")

    # cycles
    inside = t >= t_end - final_span
    size = 0.5 * (v[inside].max() - v[inside].min())
    if not size > 0:
        raise CrossingError("signal is flat over the final window")
    crossings = rising_crossings(t, v, hysteresis=hysteresis_fraction * size)
    mids, amplitudes = cycle_amplitudes(t, v, crossings)

    # final amplitude
    last = crossings[:-1] >= t_end - final_span
    if np.count_nonzero(last) < min_cycles:
        raise CrossingError(
            f"{np.count_nonzero(last)} cycles in the last "
            f"{final_span * 1e9:.3f} ns, at least {min_cycles} needed")
    final = float(amplitudes[last].mean())
    threshold = level * final

    # last rise through threshold
    above = amplitudes >= threshold
    rises = np.nonzero(~above[:-1] & above[1:])[0]
    if rises.size == 0:
        raise SettleError(
            f"no cycle below {level:.0%} of the final amplitude: "
            f"start-up not observed")
    if not above[rises[-1] + 1:].all():
        raise SettleError(
            f"amplitude falls below {level:.0%} of final after its last rise")
    j = rises[-1]
    share = (threshold - amplitudes[j]) / (amplitudes[j + 1] - amplitudes[j])
    reached = mids[j] + share * (mids[j + 1] - mids[j])
    if reached > t_end - final_span:
        raise SettleError(
            f"amplitude reaches {level:.0%} of final at {reached * 1e9:.4f} ns, "
            f"inside the final {final_span * 1e9:.3f} ns window")

    if reached < t0:
        raise WindowError(
            f"amplitude reaches {level:.0%} of final at {reached * 1e9:.4f} ns, "
            f"before t0 = {t0 * 1e9:.4f} ns")

    frequency = mean_frequency(t, v, span=final_span, min_crossings=min_cycles)
    return StartUp(startup_time=float(reached - t0), final_amplitude=final,
                   frequency=float(frequency))


def check_start_frequency(f, nominal=NOMINAL, tolerance=TOLERANCE):
    """True if f lies within nominal +- tolerance (relative); False outside."""
    f = float(f)
    if not (np.isfinite(f) and f > 0):
        raise MeasureError(f"start-up frequency is not a positive number: {f}")
    return bool(abs(f - nominal) <= tolerance * nominal)
