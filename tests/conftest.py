# ==============================================================================
# conftest.py  --  synthetic waveform fixtures for the tests
# ==============================================================================

import numpy as np
import pytest


# ------------------------------------------------------------------------------
# Time grids
# ------------------------------------------------------------------------------

def _time_grid(stop, seed=1, min_step=0.2e-12, max_step=1e-12):
    """Non-uniform grid from 0 to exactly stop, random steps, fixed seed."""
    rng = np.random.default_rng(seed)
    count = int(stop / (0.5 * (min_step + max_step)) * 1.1) + 100
    t = np.concatenate(([0.0], np.cumsum(rng.uniform(min_step, max_step, count))))
    t = t[t < stop - 0.5 * min_step]
    return np.append(t, stop)


@pytest.fixture(scope="session")
def time_grid():
    """Factory of seeded non-uniform time grids (steps 0.2 to 1 ps)."""
    return _time_grid


# ------------------------------------------------------------------------------
# wrdata files
# ------------------------------------------------------------------------------

def _write_wrdata(path, t, **columns):
    """Write time and named columns as ngspice wrdata (wr_singlescale, wr_vecnames)."""
    names = ["time", *columns]
    data = np.column_stack([t, *columns.values()])
    with open(path, "w") as handle:
        handle.write("".join(f" {name:<19}" for name in names).rstrip() + "\n")
        np.savetxt(handle, data, fmt="% .12e", delimiter=" ")
    return path


@pytest.fixture(scope="session")
def write_wrdata():
    """Factory writing ngspice-style wrdata files."""
    return _write_wrdata
