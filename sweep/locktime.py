# ==============================================================================
# locktime.py  --  lock time from seven start phases at band centre
# ==============================================================================

import sys

import numpy as np

from measure import lock_time, mean_frequency, relative_phase, rising_crossings

from .deck import SweepError, divider_deck, report, run_all

FIN_GHZ = 24.125
EDGE_NS = 12.0
RAMP_PS = 20.0
STOP_NS = 20.0
ERRORS_DEG = (0, 10, 20, 30, 40, 50, 60)


def gated_source(phase_deg):
    """Antiphase sine pair switched on at the edge with a 20 ps amplitude ramp."""
    gate = f"min(max((time - {EDGE_NS}n) / {RAMP_PS}p, 0), 1)"
    lines = []
    for node, offset in (("sp", 0.0), ("sn", 180.0)):
        angle = f"2*pi*fin*(time - {EDGE_NS}n) + {np.deg2rad(phase_deg + offset):.9f}"
        lines.append(f"B{node} {node} 0 v = 0.4472 * {gate} * sin({angle})")
    return "\n".join(lines)


def deck(tag, phase_deg, top):
    return divider_deck(f"locktime {tag}", gated_source(phase_deg),
                        {"fin": f"{FIN_GHZ}g"}, top=top, stop_ns=STOP_NS)


# ------------------------------------------------------------------------------
# Start phases
# ------------------------------------------------------------------------------
# Every run free-runs identically up to the edge, so one reference run, with
# the input switched on at phase 0, gives both the free-running crossings at
# the edge and the stable phase. The input's own phase is taken from its
# crossings after the edge and extended back in time.

def start_phases(wave):
    """Source phases (deg) that put psi at 0 to 60 deg from the stable state."""
    t, vd, vi = wave.time, wave["vd"], wave["vi"]
    edge = EDGE_NS * 1e-9
    period_in = 1e-9 / FIN_GHZ

    # stable phase, modulo 180
    after = t >= edge
    track = relative_phase(t[after], vd[after], vi[after])
    stable = np.mean(track.psi_deg[track.times >= t[-1] - 2e-9]) % 180.0

    # free-running crossings at the edge
    before = rising_crossings(t[t < edge], vd[t < edge])
    if before.size < 20:
        raise SweepError("too few free-running crossings before the edge")
    period_out = np.mean(np.diff(before[-10:]))
    first_out = before[-1] + period_out

    # input phase zero, referred from the fifth crossing after the edge
    inputs = rising_crossings(t[after], vi[after])
    if inputs.size < 10:
        raise SweepError("too few input crossings after the edge")
    zero_in = inputs[5] - 5 * period_in

    # psi at first_out is -(input phase at first_out + phase) / 2
    lag = 360.0 * (first_out - zero_in) / period_in
    return [(-2.0 * (stable + error) - lag) % 360.0 for error in ERRORS_DEG]


def free_frequency(wave):
    """Free-running output frequency (Hz) over the 4 ns before the edge."""
    edge = EDGE_NS * 1e-9
    return mean_frequency(wave.time, wave["vd"], start=edge - 4e-9, stop=edge)


def worst_lock_times(tops=("ilfd",)):
    """Worst lock time (s), each one, and f_free (Hz) for each top cell.

    The reference runs of every top go together, then every start phase of
    every top, so that the chain is two runs long.
    """
    references = run_all([(f"{top}_reference", deck("reference", 0.0, top))
                          for top in tops])
    jobs, owners = [], []
    for top, reference in zip(tops, references):
        for error, phase in zip(ERRORS_DEG, start_phases(reference)):
            jobs.append((f"{top}_error{error:02d}", deck(f"error {error} deg", phase, top)))
            owners.append((top, error))
    times = {top: [] for top in tops}
    for (top, error), wave in zip(owners, run_all(jobs)):
        seconds = lock_time(wave.time, wave["vd"], wave["vi"], EDGE_NS * 1e-9)
        print(f"# {top} start error {error:2d} deg: lock {seconds * 1e9:.3f} ns")
        times[top].append(seconds)
    return {top: (max(times[top]), times[top], free_frequency(reference))
            for top, reference in zip(tops, references)}


def main():
    top = sys.argv[1] if len(sys.argv) > 1 else "ilfd"
    return report("locktime", lambda: [("lock_ns", worst_lock_times((top,))[top][0] * 1e9)])


if __name__ == "__main__":
    sys.exit(main())
