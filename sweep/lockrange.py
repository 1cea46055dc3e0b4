# ==============================================================================
# lockrange.py  --  continuous input locking range at the held code
# ==============================================================================

import sys

from measure import lock_test

from .deck import (SweepError, divider_deck, report, run_all, sine_source,
                   workers)

CENTRE_GHZ = 24.125
COARSE_GHZ = 0.2
BISECTIONS = 4
REACH_GHZ = 4.0


def locked_at(frequencies, tag, top="ilfd"):
    """Lock verdict of one 30 ns run at each input frequency (GHz)."""
    jobs = [(f"{tag}_{index:02d}_{frequency:.5f}",
             divider_deck(f"lockrange {frequency:.5f} GHz", sine_source(),
                          {"fin": f"{frequency}g"}, top=top))
            for index, frequency in enumerate(frequencies)]
    verdicts = []
    for frequency, wave in zip(frequencies, run_all(jobs)):
        result = lock_test(wave.time, wave["vd"], wave["vi"])
        print(f"# {frequency:.5f} GHz locked {int(result.locked)} "
              f"spread {result.spread_deg:.2f} deg slips {result.slips}")
        verdicts.append(result.locked)
    return verdicts


# ------------------------------------------------------------------------------
# Coarse grid
# ------------------------------------------------------------------------------
# Step outwards from band centre in batches until both edges are bracketed.
# The range is the run of locked points that holds the centre, or the longest
# run when the centre itself does not lock.

def coarse(top="ilfd"):
    """Sorted coarse frequencies and verdicts that bracket both edges."""
    grid = {}
    batch = max(workers(), 4)
    low_step, high_step = -(batch // 2), batch - batch // 2 - 1
    steps = list(range(low_step, high_step + 1))
    while True:
        frequencies = [CENTRE_GHZ + step * COARSE_GHZ for step in steps]
        for frequency, verdict in zip(frequencies,
                                      locked_at(frequencies, "coarse", top)):
            grid[round(frequency, 6)] = verdict
        ordered = sorted(grid)
        span = locked_span(ordered, [grid[f] for f in ordered])
        if span is None:
            raise SweepError("no coarse point locks")
        first, last = span
        steps = []
        if first == 0:
            steps += [min(s for s in grid_steps(grid)) - 1 - k for k in range(batch // 2)]
        if last == len(ordered) - 1:
            steps += [max(s for s in grid_steps(grid)) + 1 + k for k in range(batch // 2)]
        if not steps:
            return ordered, [grid[f] for f in ordered], span
        if abs(min(steps)) * COARSE_GHZ > REACH_GHZ or max(steps) * COARSE_GHZ > REACH_GHZ:
            raise SweepError(f"lock extends beyond +-{REACH_GHZ} GHz of centre")


def grid_steps(grid):
    return [round((frequency - CENTRE_GHZ) / COARSE_GHZ) for frequency in grid]


def locked_span(frequencies, verdicts):
    """First and last index of the locked run chosen as the range."""
    runs, start = [], None
    for index, verdict in enumerate(verdicts + [False]):
        if verdict and start is None:
            start = index
        elif not verdict and start is not None:
            runs.append((start, index - 1))
            start = None
    if not runs:
        return None
    centre = min(range(len(frequencies)),
                 key=lambda index: abs(frequencies[index] - CENTRE_GHZ))
    for first, last in runs:
        if first <= centre <= last:
            return first, last
    return max(runs, key=lambda run: run[1] - run[0])


# ------------------------------------------------------------------------------
# Bisection, both edges at once
# ------------------------------------------------------------------------------

def lock_range(top="ilfd"):
    """Low edge, high edge and width (GHz) of the continuous locking range."""
    frequencies, verdicts, (first, last) = coarse(top)
    low_in, low_out = frequencies[first], frequencies[first - 1]
    high_in, high_out = frequencies[last], frequencies[last + 1]
    for step in range(BISECTIONS):
        low_mid, high_mid = (low_in + low_out) / 2, (high_in + high_out) / 2
        low_locked, high_locked = locked_at([low_mid, high_mid], f"bisect{step}", top)
        low_in, low_out = (low_mid, low_out) if low_locked else (low_in, low_mid)
        high_in, high_out = (high_mid, high_out) if high_locked else (high_in, high_mid)
    return low_in, high_in, high_in - low_in


def figures(top):
    low, high, width = lock_range(top)
    return [("low_ghz", low), ("high_ghz", high), ("range_ghz", width)]


def main():
    top = sys.argv[1] if len(sys.argv) > 1 else "ilfd"
    return report("lockrange", lambda: figures(top))


if __name__ == "__main__":
    sys.exit(main())
