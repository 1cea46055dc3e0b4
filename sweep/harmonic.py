# ==============================================================================
# harmonic.py  --  lock time against the conventional tank
# ==============================================================================

import sys

from measure import MeasureError

from .deck import SweepError
from .locktime import worst_lock_time


def main():
    try:
        harmonic, _, free_harmonic = worst_lock_time("ilfd")
        conventional, _, free_conventional = worst_lock_time("ilfd_conv")
    except (SweepError, MeasureError) as error:
        print(f"harmonic: {error}", file=sys.stderr)
        return 1
    if conventional <= 0:
        print("harmonic: conventional core locked at the edge", file=sys.stderr)
        return 1
    print(f"f_free_ghz_harmonic = {free_harmonic / 1e9:.4f}")
    print(f"f_free_ghz_conventional = {free_conventional / 1e9:.4f}")
    print(f"lock_ns_harmonic = {harmonic * 1e9:.4f}")
    print(f"lock_ns_conventional = {conventional * 1e9:.4f}")
    print(f"lock_ratio = {harmonic / conventional:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
