# ==============================================================================
# harmonic.py  --  harmonic level by least-squares fit
# ==============================================================================

import numpy as np

from .crossings import check_signal, rising_crossings
from .errors import CrossingError, MeasureError

HARMONIC_SPAN = 3e-9
MIN_CYCLES = 10
HYSTERESIS_FRACTION = 0.1


def harmonic_dbc(t, v, order=3, span=HARMONIC_SPAN, min_cycles=MIN_CYCLES):
    """Harmonic `order` of v against its fundamental (dBc), whole cycles at the end.

    Fit of DC and sine/cosine at f, 2f, 3f (up to order) on the samples,
    weighted by their time steps; f is measured from the rising crossings.
    """
    t, v = check_signal(t, v)
    if int(order) != order or order < 2:
        raise MeasureError(f"harmonic order must be an integer >= 2, got {order}")
    order = int(order)

    # whole cycles at end
    inside = t >= t[-1] - span
    size = 0.5 * (v[inside].max() - v[inside].min())
    if not size > 0:
        raise CrossingError("signal is flat over the harmonic window")
    crossings = rising_crossings(t, v, hysteresis=HYSTERESIS_FRACTION * size)
    if crossings.size < 2:
        raise CrossingError(f"{crossings.size} rising crossings, at least 2 needed")
    stop = crossings[-1]
    crossings = crossings[crossings >= stop - span]
    cycles = crossings.size - 1
    if cycles < min_cycles:
        raise CrossingError(
            f"{cycles} whole cycles in the last {span * 1e9:.3f} ns, "
            f"at least {min_cycles} needed")
    start = crossings[0]
    f = cycles / (stop - start)

    # samples with exact ends
    inner = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inner], [stop])) - start
    values = np.concatenate(([0.0], v[inner], [0.0]))
    steps = np.diff(times)
    weights = np.zeros_like(times)
    weights[:-1] += 0.5 * steps
    weights[1:] += 0.5 * steps

    # weighted least squares
    basis = [np.ones_like(times)]
    for n in range(1, max(3, order) + 1):
        angle = 2.0 * np.pi * n * f * times
        basis += [np.cos(angle), np.sin(angle)]
    matrix = np.column_stack(basis) * np.sqrt(weights)[:, None]
    solution = np.linalg.lstsq(matrix, values * np.sqrt(weights), rcond=None)[0]
    fundamental = np.hypot(solution[1], solution[2])
    harmonic = np.hypot(solution[2 * order - 1], solution[2 * order])
    if not (fundamental > 0 and harmonic > 0 and np.isfinite(solution).all()):
        raise MeasureError("fit gives no usable fundamental or harmonic")
    return float(20.0 * np.log10(harmonic / fundamental))
