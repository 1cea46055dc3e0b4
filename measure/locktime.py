# ==============================================================================
# locktime.py  --  lock time after an injection edge
# ==============================================================================

import numpy as np

from .crossings import check_signal
from .errors import CrossingError, SettleError, WindowError
from .phase import relative_phase

BAND_DEG = 5.0
FINAL_SPAN = 2e-9
HOLD = 2e-9
MIN_CROSSINGS = 10


def lock_time(t, v_out, v_in, t_edge, band_deg=BAND_DEG, final_span=FINAL_SPAN,
              hold=HOLD, min_crossings=MIN_CROSSINGS):
    """Seconds from t_edge to the moment psi last leaves band_deg from final.

    Final psi is the mean of the unwrapped psi over the last final_span of the
    data. psi is known at output crossings only, so the moment is interpolated
    linearly between the last crossing out of band and the next one.
    SettleError if psi has not stayed in band for hold at the end.
    """
    t, v_out, v_in = check_signal(t, v_out, v_in)
    t_edge = float(t_edge)
    t_end = t[-1]
    if not (t[0] <= t_edge < t_end - final_span):
        raise WindowError(
            f"edge at {t_edge * 1e9:.4f} ns leaves less than "
            f"{final_span * 1e9:.3f} ns before the end ({t_end * 1e9:.4f} ns)")

    # phase after edge
    after = t >= t_edge
    track = relative_phase(t[after], v_out[after], v_in[after])

    # final phase
    last = track.times >= t_end - final_span
    if np.count_nonzero(last) < min_crossings:
        raise CrossingError(
            f"{np.count_nonzero(last)} output crossings with phase in the "
            f"last {final_span * 1e9:.3f} ns, at least {min_crossings} needed")
    final = track.psi_deg[last].mean()

    # last crossing out of band
    error = np.abs(track.psi_deg - final)
    away = np.nonzero(error > band_deg)[0]
    if away.size == 0:
        settled = t_edge
    elif away[-1] + 1 < error.size:
        last = away[-1]
        share = (error[last] - band_deg) / (error[last] - error[last + 1])
        settled = track.times[last] + share * (track.times[last + 1] - track.times[last])
    else:
        settled = track.times[-1]
    held = track.times[-1] - settled
    if held < hold:
        raise SettleError(
            f"phase within {band_deg:g} deg of final for only "
            f"{held * 1e9:.3f} ns at the end of the run, "
            f"{hold * 1e9:.3f} ns needed")
    return settled - t_edge
