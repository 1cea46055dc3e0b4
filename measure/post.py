# ==============================================================================
# post.py  --  bench figures from wrdata files
# ==============================================================================

import argparse
import os
import sys

from .crossings import mean_frequency, resolve_window
from .errors import MeasureError
from .harmonic import harmonic_dbc
from .lock import LOCK_SPAN, lock_test
from .locktime import lock_time
from .reader import read_waveform
from .startup import (FINAL_SPAN, NOMINAL, TOLERANCE, check_start_frequency,
                      startup)
from .swing import swing

MIN_ROWS = 1000
WAKE_EDGE = 1e-9          # wake_time of the powerdown and supply decks
RIPPLE_SPAN = 6e-9


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

class Report:
    """Figures to stdout, failures to stderr."""

    def __init__(self, command):
        self.command = command
        self.failed = False

    def figure(self, name, value, digits):
        print(f"{name} = {value:.{digits}f}", flush=True)

    def fail(self, name, message):
        self.failed = True
        print(f"measure.post {self.command}: {name}: {message}",
              file=sys.stderr, flush=True)

    def attempt(self, name, compute):
        """Value of compute(), or None after reporting its MeasureError."""
        try:
            return compute()
        except MeasureError as error:
            self.fail(name, error)
            return None


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

def centre(report, folder):
    """locked, swing_mv, h3_dbc, f_out_ghz from centre.dat."""
    path = os.path.join(folder, "centre.dat")
    wave = report.attempt(
        "centre.dat", lambda: read_waveform(path, (), MIN_ROWS))
    if wave is None:
        return
    t = wave.time
    lock = report.attempt("locked", lambda: lock_test(t, wave["vd"], wave["vi"]))
    if lock is not None:
        report.figure("locked", int(lock.locked), 0)
    level = report.attempt("swing_mv", lambda: swing(t, wave["vo"]))
    if level is not None:
        report.figure("swing_mv", level * 1e3, 2)
    h3 = report.attempt("h3_dbc", lambda: harmonic_dbc(t, wave["vd"], 3))
    if h3 is not None:
        report.figure("h3_dbc", h3, 2)

    def output_frequency():
        start, stop = resolve_window(t, None, None, LOCK_SPAN)
        return mean_frequency(t, wave["vo"], start, stop)
    f_out = report.attempt("f_out_ghz", output_frequency)
    if f_out is not None:
        report.figure("f_out_ghz", f_out / 1e9, 5)


def band(report, folder):
    """locked_low, locked_high, locked_both, swing_mv from the two band files."""
    results = {}
    for edge in ("low", "high"):
        file_name = f"band_{edge}.dat"
        path = os.path.join(folder, file_name)
        wave = report.attempt(
            file_name, lambda: read_waveform(path, (), MIN_ROWS))
        if wave is None:
            results[edge] = (None, None)
            continue
        t = wave.time
        lock = report.attempt(
            f"locked_{edge}", lambda: lock_test(t, wave["vd"], wave["vi"]))
        level = report.attempt(
            f"swing_mv ({edge})", lambda: swing(t, wave["vo"]))
        results[edge] = (lock, level)
        if lock is not None:
            report.figure(f"locked_{edge}", int(lock.locked), 0)

    locks = [results[edge][0] for edge in ("low", "high")]
    levels = [results[edge][1] for edge in ("low", "high")]
    if all(lock is not None for lock in locks):
        report.figure("locked_both", int(all(lock.locked for lock in locks)), 0)
    else:
        report.fail("locked_both", "a band edge has no lock verdict")
    if all(level is not None for level in levels):
        report.figure("swing_mv", min(levels) * 1e3, 2)
    else:
        report.fail("swing_mv", "a band edge has no swing")


def startup_bench(report, folder):
    """f_free_ghz, startup_ns (only in the right mode) and free_swing_mv from startup.dat."""
    path = os.path.join(folder, "startup.dat")
    wave = report.attempt(
        "startup.dat", lambda: read_waveform(path, (), MIN_ROWS))
    if wave is None:
        return
    t = wave.time
    frequency = report.attempt(
        "f_free_ghz", lambda: mean_frequency(t, wave["vd"], span=FINAL_SPAN))
    if frequency is None:
        report.fail("startup_ns", "no free-running frequency to check the mode")
        return
    report.figure("f_free_ghz", frequency / 1e9, 5)
    if not check_start_frequency(frequency):
        report.fail(
            "startup_ns",
            f"free-running frequency {frequency / 1e9:.5f} GHz lies outside "
            f"{NOMINAL / 1e9:g} GHz +-{TOLERANCE:.0%} (start in the wrong mode)")
        return
    result = report.attempt("startup_ns", lambda: startup(t, wave["vd"]))
    if result is not None:
        report.figure("startup_ns", result.startup_time * 1e9, 4)
    level = report.attempt("free_swing_mv", lambda: swing(t, wave["vo"]))
    if level is not None:
        report.figure("free_swing_mv", level * 1e3, 2)


def wake(report, folder, file_name):
    """Lock time (s) after pd falls, from one wake-up file; None on failure."""
    path = os.path.join(folder, file_name)
    wave = report.attempt(file_name, lambda: read_waveform(path, (), MIN_ROWS))
    if wave is None:
        return None
    return report.attempt(
        f"lock after wake ({file_name})",
        lambda: lock_time(wave.time, wave["vd"], wave["vi"], WAKE_EDGE))


def powerdown(report, folder):
    """wake_lock_ns, the worse kick sign, from wake_plus.dat and wake_minus.dat."""
    times = {}
    for sign in ("plus", "minus"):
        times[sign] = wake(report, folder, f"wake_{sign}.dat")
        if times[sign] is not None:
            report.figure(f"wake_lock_{sign}_ns", times[sign] * 1e9, 4)
    if all(value is not None for value in times.values()):
        report.figure("wake_lock_ns", max(times.values()) * 1e9, 4)
    else:
        report.fail("wake_lock_ns", "a kick sign has no lock time")


def supply(report, folder):
    """Band edge and ripple at tt, or the wake-up elsewhere, through the bond wire."""
    banding = os.path.join(folder, "supply_band.dat")
    waking = os.path.join(folder, "supply_wake.dat")
    if not any(os.path.exists(path) for path in (banding, waking)):
        report.fail("input", f"{folder}: no supply_band or supply_wake file")
        return

    if os.path.exists(waking):
        seconds = wake(report, folder, "supply_wake.dat")
        if seconds is not None:
            report.figure("wake_lock_ns", seconds * 1e9, 4)
        wave = report.attempt(
            "supply_wake.dat", lambda: read_waveform(waking, ("vs",), MIN_ROWS))
        if wave is not None:
            before = wave["vs"][wave.time < WAKE_EDGE]
            after = wave["vs"][wave.time >= WAKE_EDGE]
            if before.size and after.size:
                report.figure("wake_droop_mv", (before.mean() - after.min()) * 1e3, 2)
            else:
                report.fail("wake_droop_mv", "no supply samples both sides of the wake edge")
        return

    wave = report.attempt(
        "supply_band.dat", lambda: read_waveform(banding, ("vs",), MIN_ROWS))
    if wave is None:
        report.fail("locked", "no lock verdict")
        report.fail("ripple_mv", "no supply ripple")
        return
    t = wave.time
    lock = report.attempt("locked", lambda: lock_test(t, wave["vd"], wave["vi"]))
    if lock is not None:
        report.figure("locked", int(lock.locked), 0)

    def ripple():
        start, stop = resolve_window(t, None, None, RIPPLE_SPAN)
        window = wave["vs"][(t >= start) & (t <= stop)]
        return float(window.max() - window.min())
    level = report.attempt("ripple_mv", ripple)
    if level is not None:
        report.figure("ripple_mv", level * 1e3, 3)


BENCHES = {"centre": centre, "band": band, "startup": startup_bench,
           "powerdown": powerdown, "supply": supply}


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    """Run one bench's measurements; return the exit status."""
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.post",
        description="Print bench figures as 'name = number' lines.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", help="folder of the .dat files "
                        "(default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    report = Report(args.bench)
    if not folder:
        report.fail("input", "no folder: give --dir or set SIGNOFF_DIR")
        return 1
    if not os.path.isdir(folder):
        report.fail("input", f"{folder}: not a folder")
        return 1
    BENCHES[args.bench](report, folder)
    return 1 if report.failed else 0


if __name__ == "__main__":
    sys.exit(main())
