# ==============================================================================
# phase.py  --  output phase against half the input phase
# ==============================================================================

from dataclasses import dataclass

import numpy as np

from .crossings import check_signal, rising_crossings
from .errors import CrossingError

# ------------------------------------------------------------------------------
# Convention
# ------------------------------------------------------------------------------
# The input phase is 0 at each rising crossing of v_in and grows linearly to
# 360 degrees at the next one. At the k-th rising crossing t_k of v_out,
# psi_k = -(input phase at t_k) / 2, in output degrees, known modulo 180.
#
# Unwrapping is done by counting cycles, not by guessing from step sizes:
# each output rising crossing adds 360 degrees and each input rising crossing
# subtracts 180 degrees, so
#     psi_k = 360 k - 180 (m_k - m_0) - 180 f_k
# with m_k the index of the last input crossing at or before t_k and f_k the
# fraction of the input cycle elapsed. psi_0 lies in (-180, 0].
# A locked divider has psi constant. A jump between the two stable states (the
# output slips one input cycle) is a 180 degree step; a slip of one whole
# output cycle against the input is a 360 degree step, however fast it is.
# Larger psi means an earlier output crossing (output ahead).


@dataclass(frozen=True)
class PhaseTrack:
    """Rising crossing times of the output (s) and unwrapped psi (degrees)."""

    times: np.ndarray
    psi_deg: np.ndarray


def relative_phase(t, v_out, v_in):
    """Unwrapped psi at each output rising crossing inside the input crossings' span."""
    t, v_out, v_in = check_signal(t, v_out, v_in)
    inputs = rising_crossings(t, v_in)
    if inputs.size < 2:
        raise CrossingError(
            f"{inputs.size} rising crossings of the input, at least 2 needed")
    outputs = rising_crossings(t, v_out)
    outputs = outputs[(outputs >= inputs[0]) & (outputs < inputs[-1])]
    if outputs.size == 0:
        raise CrossingError("no output rising crossing inside the input's span")

    # input cycle index
    m = np.searchsorted(inputs, outputs, side="right") - 1
    fraction = (outputs - inputs[m]) / (inputs[m + 1] - inputs[m])

    # cycle counting
    k = np.arange(outputs.size)
    psi = 360.0 * k - 180.0 * (m - m[0]) - 180.0 * fraction
    return PhaseTrack(times=outputs, psi_deg=psi)


# ------------------------------------------------------------------------------
# Slips
# ------------------------------------------------------------------------------

def count_slips(psi_deg):
    """Number of 180 degree steps of psi from its first value (input-cycle slips).

    A step counts past 135 degrees from the current level (90 degrees of
    hysteresis); a slip of one output cycle counts two.
    """
    psi = np.asarray(psi_deg, dtype=np.float64)
    if psi.size == 0:
        raise CrossingError("no phase values to count slips on")
    level = psi[0]
    slips = 0
    for value in psi:
        while value - level > 135.0:
            level += 180.0
            slips += 1
        while value - level < -135.0:
            level -= 180.0
            slips += 1
    return slips
