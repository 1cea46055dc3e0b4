# ==============================================================================
# lock.py  --  lock test on output zero crossings
# ==============================================================================

from dataclasses import dataclass

import numpy as np

from .crossings import check_signal, resolve_window, rising_crossings
from .errors import CrossingError, MeasureError
from .phase import count_slips, relative_phase

LOCK_SPAN = 6e-9
BAND_DEG = 10.0
MIN_CROSSINGS = 20


@dataclass(frozen=True)
class LockResult:
    """Lock verdict, psi spread (deg), slips and crossing counts in the window."""

    locked: bool
    spread_deg: float
    slips: int
    output_crossings: int
    input_crossings: int


def lock_test(t, v_out, v_in, start=None, stop=None, band_deg=BAND_DEG,
              min_crossings=MIN_CROSSINGS):
    """Locked if psi stays in band_deg, never slips, and output count is half input +-1.

    Window: start to stop, default the last 6 ns of the data.
    """
    t, v_out, v_in = check_signal(t, v_out, v_in)
    if not band_deg > 0:
        raise MeasureError(f"band must be positive, got {band_deg}")
    start, stop = resolve_window(t, start, stop, LOCK_SPAN)

    # phase in window
    track = relative_phase(t, v_out, v_in)
    inside = (track.times >= start) & (track.times <= stop)
    psi = track.psi_deg[inside]
    if psi.size < min_crossings:
        raise CrossingError(
            f"{psi.size} output rising crossings with phase from "
            f"{start * 1e9:.3f} to {stop * 1e9:.3f} ns, "
            f"at least {min_crossings} needed")

    # crossing counts
    outputs = rising_crossings(t, v_out)
    inputs = rising_crossings(t, v_in)
    output_count = int(np.count_nonzero((outputs >= start) & (outputs <= stop)))
    input_count = int(np.count_nonzero((inputs >= start) & (inputs <= stop)))

    # verdict
    spread = float(psi.max() - psi.min())
    slips = count_slips(psi)
    counts_match = abs(2 * output_count - input_count) <= 2
    return LockResult(
        locked=bool(spread <= band_deg and slips == 0 and counts_match),
        spread_deg=spread, slips=slips,
        output_crossings=output_count, input_crossings=input_count)
