# ==============================================================================
# locktime.py  --  lock time from seven start phases at band centre
# ==============================================================================

import json
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from measure import (SettleError, lock_time, mean_frequency, read_waveform, relative_phase,
                     rising_crossings)

from .deck import ROOT, SweepError, checked_end, divider_deck, environment, report, run_all

FIN_GHZ      = 24.125
EDGE_NS      = 10.0
FORK_NS      = 9.9
RAMP_PS      = 20.0
STOP_NS      = 14.0
LONG_STOP_NS = 17.0
ERRORS_DEG   = (0, 10, 20, 30, 40, 50, 60)
SAVE         = "v(xdut.dp) v(xdut.dn) v(outp) v(outn) v(inp) v(inn)"

# A run to STOP_NS measures lock times up to 2 ns, because the final phase
# and the hold after it take 2 ns each. A start phase that has not settled by
# then runs again to LONG_STOP_NS, which measures up to the row's 5 ns, so the
# short run costs nothing in what the bench can judge.


def gated_source(phase_deg=None):
    """Antiphase sine pair switched on at the edge with a 20 ps amplitude ramp.

    With no phase, the phase is v(phase) in radians, from an external source
    that the shared-library run sets.
    """
    gate = f"min(max((time - {EDGE_NS}n) / {RAMP_PS}p, 0), 1)"
    lines = []
    for node, offset in (("sp", 0.0), ("sn", 180.0)):
        if phase_deg is None:
            shift = "v(phase)" + (" + pi" if offset else "")
        else:
            shift = f"{np.deg2rad(phase_deg + offset):.9f}"
        angle = f"2*pi*fin*(time - {EDGE_NS}n) + {shift}"
        lines.append(f"B{node} {node} 0 v = 0.4472 * {gate} * sin({angle})")
    if phase_deg is None:
        lines.append("Vphase phase 0 dc 0 external")
    return "\n".join(lines)


def deck(tag, phase_deg, top, stop_ns=STOP_NS):
    return divider_deck(f"locktime {tag}", gated_source(phase_deg),
                        {"fin": f"{FIN_GHZ}g"}, top=top, stop_ns=stop_ns)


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


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
# Every start phase free-runs identically up to the edge, so each top is one
# shared-library run that forks at FORK_NS into the reference and, once the
# reference gives the phases, the seven start phases (sweep.branches).

def branch_runs(top):
    """Reference wave and the wave of each start error (deg) for one top."""
    _, _, base = environment()
    folder = base / f"{top}_branches"
    folder.mkdir(parents=True, exist_ok=True)
    text = divider_deck(f"locktime {top}", gated_source(), {"fin": f"{FIN_GHZ}g"}, top=top)
    (folder / "run.sp").write_text(text[:text.index(".control")] + ".end\n")
    names = [f"error{error:02d}" for error in ERRORS_DEG]
    settings = {
        "fork_ns": FORK_NS, "reference_deg": 0.0, "branches": names,
        "commands": ["set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                     f"save {SAVE}", f"tran 1p {STOP_NS}n 0 1p uic",
                     "let vd = v(xdut.dp) - v(xdut.dn)", "let vo = v(outp) - v(outn)",
                     "let vi = v(inp) - v(inn)", "wrdata wave.dat vd vo vi"]}
    (folder / "branches.json").write_text(json.dumps(settings, indent=1))
    with open(folder / "branches.log", "w") as log:
        result = subprocess.run([sys.executable, "-m", "sweep.branches", str(folder)],
                                cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise SweepError(f"{folder}: shared-library run failed, see branches.log")
    columns = ("vd", "vo", "vi")
    def read(name):
        path = folder / name / "wave.dat"
        return checked_end(read_waveform(path, columns=columns), STOP_NS * 1e-9, path)

    reference = read("reference")
    waves = {error: read(name) for error, name in zip(ERRORS_DEG, names)}
    return reference, waves


def worst_lock_times(tops=("ilfd",)):
    """Worst lock time (s), each one, and f_free (Hz) for each top cell.

    The tops run side by side. A start phase that has not settled by STOP_NS
    runs again on its own to LONG_STOP_NS.
    """
    with ThreadPoolExecutor(len(tops)) as pool:
        results = dict(zip(tops, pool.map(branch_runs, tops)))
    times, longer = {}, []
    for top in tops:
        reference, waves = results[top]
        for error, phase in zip(ERRORS_DEG, start_phases(reference)):
            wave = waves[error]
            try:
                times[top, error] = lock_time(wave.time, wave["vd"], wave["vi"],
                                              EDGE_NS * 1e-9)
            except SettleError as problem:
                print(f"# {top} start error {error:2d} deg: {problem}; "
                      f"running to {LONG_STOP_NS:g} ns")
                longer.append((top, error, phase))

    # unsettled start phases, long run
    jobs = [(f"{top}_error{error:02d}_long",
             deck(f"error {error} deg, long", phase, top, LONG_STOP_NS))
            for top, error, phase in longer]
    for (top, error, _), wave in zip(longer, run_all(jobs)):
        times[top, error] = lock_time(wave.time, wave["vd"], wave["vi"], EDGE_NS * 1e-9)

    each = {top: [] for top in tops}
    for top in tops:
        for error in ERRORS_DEG:
            print(f"# {top} start error {error:2d} deg: lock {times[top, error] * 1e9:.3f} ns")
            each[top].append(times[top, error])
    return {top: (max(each[top]), each[top], free_frequency(results[top][0]))
            for top in tops}


def main():
    top = sys.argv[1] if len(sys.argv) > 1 else "ilfd"
    return report("locktime", lambda: [("lock_ns", worst_lock_times((top,))[top][0] * 1e9)])


if __name__ == "__main__":
    sys.exit(main())
