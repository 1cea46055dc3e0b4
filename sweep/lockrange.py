# ==============================================================================
# lockrange.py  --  continuous input locking range at the held code
# ==============================================================================

import sys

from measure import lock_test

from .deck import SweepError, divider_deck, report, run_all, sine_source

CENTRE_GHZ    = 24.125
COARSE_GHZ    = 0.5
COARSE_POINTS = 8
EXTENSION     = 2
ROUND_SPLITS  = (3, 3, 2)
REACH_GHZ     = 4.0


def locked_at(frequencies, tag, top="ilfd"):
    """Lock verdict of one lock run at each input frequency (GHz)."""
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
# Run the whole coarse grid at once, so that one round brackets both edges of
# a range of up to 4 GHz. The grid straddles the centre by half a step, so
# that eight points fill eight cores. The range is the run of locked points
# that holds the point nearest the centre, or the longest run when that point
# does not lock. A run that reaches the end of the grid extends it on that
# side.

def coarse(top="ilfd"):
    """Sorted coarse frequencies and verdicts that bracket both edges."""
    grid = {}
    steps = list(range(-(COARSE_POINTS // 2), COARSE_POINTS - COARSE_POINTS // 2))
    while True:
        frequencies = [CENTRE_GHZ + (step + 0.5) * COARSE_GHZ for step in steps]
        for frequency, verdict in zip(frequencies,
                                      locked_at(frequencies, "coarse", top)):
            grid[round(frequency, 6)] = verdict
        ordered = sorted(grid)
        span = locked_span(ordered, [grid[f] for f in ordered])
        if span is None:
            raise SweepError(f"no coarse point locks (a range under {COARSE_GHZ} GHz "
                             "can fall between points)")
        first, last = span
        lowest, highest = min(grid_steps(grid)), max(grid_steps(grid))
        steps = []
        if first == 0:
            steps += [lowest - 1 - k for k in range(EXTENSION)]
        if last == len(ordered) - 1:
            steps += [highest + 1 + k for k in range(EXTENSION)]
        if not steps:
            return ordered, [grid[f] for f in ordered], span
        if max(abs(step + 0.5) for step in steps) * COARSE_GHZ > REACH_GHZ:
            raise SweepError(f"lock extends beyond +-{REACH_GHZ} GHz of centre")


def grid_steps(grid):
    return [round((frequency - CENTRE_GHZ) / COARSE_GHZ - 0.5) for frequency in grid]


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
# Refinement, both edges at once
# ------------------------------------------------------------------------------
# Splits of 3, 3 and 2 take each 500 MHz bracket to 27.8 MHz in ten runs.

def split(inside, outside, splits):
    """Points that cut the bracket from inside to outside into equal parts."""
    return [inside + (outside - inside) * k / splits for k in range(1, splits)]


def narrow(inside, outside, points, verdicts):
    """New (inside, outside) bracket after running points between them.

    The edge stays continuous with the range: walking out from inside, the
    first point that fails to lock is the new outside, and the locked point
    before it the new inside.
    """
    order = sorted(zip(points, verdicts), key=lambda pair: abs(pair[0] - inside))
    for point, verdict in order:
        if not verdict:
            return inside, point
        inside = point
    return inside, outside


def lock_range(top="ilfd"):
    """Low edge, high edge and width (GHz) of the continuous locking range."""
    frequencies, _, (first, last) = coarse(top)
    low = (frequencies[first], frequencies[first - 1])
    high = (frequencies[last], frequencies[last + 1])
    for round_index, splits in enumerate(ROUND_SPLITS):
        low_points, high_points = split(*low, splits), split(*high, splits)
        verdicts = locked_at(low_points + high_points, f"refine{round_index}", top)
        low = narrow(*low, low_points, verdicts[:len(low_points)])
        high = narrow(*high, high_points, verdicts[len(low_points):])
    return low[0], high[0], high[0] - low[0]


def figures(top):
    low, high, width = lock_range(top)
    return [("low_ghz", low), ("high_ghz", high), ("range_ghz", width)]


def main():
    top = sys.argv[1] if len(sys.argv) > 1 else "ilfd"
    return report("lockrange", lambda: figures(top))


if __name__ == "__main__":
    sys.exit(main())
