# ==============================================================================
# harmonic.py  --  lock time against the conventional tank
# ==============================================================================

import sys

from .deck import SweepError, report
from .locktime import worst_lock_times


def figures():
    results = worst_lock_times(("ilfd", "ilfd_conv"))
    harmonic, _, free_harmonic = results["ilfd"]
    conventional, _, free_conventional = results["ilfd_conv"]
    if conventional <= 0:
        raise SweepError("conventional core locked at the edge, no ratio")
    return [("f_free_ghz_harmonic", free_harmonic / 1e9),
            ("f_free_ghz_conventional", free_conventional / 1e9),
            ("lock_ns_harmonic", harmonic * 1e9),
            ("lock_ns_conventional", conventional * 1e9),
            ("lock_ratio", harmonic / conventional)]


if __name__ == "__main__":
    sys.exit(report("harmonic", figures))
