# ==============================================================================
# deck.py  --  build and run divider decks for command benches
# ==============================================================================

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from measure import MeasureError, read_waveform

ROOT = Path(__file__).resolve().parent.parent
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
RUN_NS = 12.0


class SweepError(Exception):
    """A run of a sweep failed or gave no usable waveform."""


# ------------------------------------------------------------------------------
# Environment
# ------------------------------------------------------------------------------

def environment():
    """Header, netlist and run folder that signoff passes to a command bench."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SweepError(f"not run by signoff: {', '.join(missing)} unset")
    return tuple(Path(os.environ[name]) for name in names)


def workers():
    """Parallel ngspice runs, one thread each, one a core up to eight.

    Count the cores that this process may run on: under taskset,
    os.cpu_count() still reports every core of the machine.
    """
    return max(1, min(8, len(os.sched_getaffinity(0))))


# ------------------------------------------------------------------------------
# Deck text
# ------------------------------------------------------------------------------

def inline(path):
    """File text with project-relative .include lines expanded in place."""
    lines = []
    for line in (ROOT / path).read_text().splitlines():
        match = INCLUDE.match(line)
        if match and not match.group(1).startswith("/"):
            lines.append(inline(match.group(1)))
        else:
            lines.append(line)
    return "\n".join(lines)


PARAMETER = re.compile(r"^\.param\s+(\w+)\s*=", re.IGNORECASE | re.MULTILINE)


def settings_after(header, netlist):
    """The header's .param lines that a cell of the netlist also defines.

    signoff writes a run's --at settings into the header, which a deck
    includes before the netlist; repeat them after it, because the last
    .param of a name wins and a cell's default would otherwise hold.
    """
    defined = set(PARAMETER.findall(Path(netlist).read_text(errors="replace")))
    return "\n".join(line for line in Path(header).read_text(errors="replace").splitlines()
                     if (match := PARAMETER.match(line.strip())) and match.group(1) in defined)


def divider_deck(title, source, parameters, top="ilfd", stop_ns=RUN_NS,
                 save="v(xdut.dp) v(xdut.dn) v(outp) v(outn) v(inp) v(inn)"):
    """Deck of the divider in the bench fixture, writing wave.dat (vd, vo, vi)."""
    header, netlist, _ = environment()
    values = " ".join(f"{name}={value}" for name, value in parameters.items())
    fixture = inline("benches/rails.spice") + "\n" + inline("benches/fixture.spice")
    if top != "ilfd":
        fixture = fixture.replace(" ilfd\n", f" {top}\n")
    return "\n".join([
        f"* {title}",
        f".include {header}",
        f".include {netlist}",
        settings_after(header, netlist),
        inline(f"spice/{top}.spice"),
        f".param {values}" if values else "",
        fixture,
        source,
        ".option method=gear reltol=1e-4",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {save}",
        f"tran 1p {stop_ns}n 0 1p uic",
        "let vd = v(xdut.dp) - v(xdut.dn)",
        "let vo = v(outp) - v(outn)",
        "let vi = v(inp) - v(inn)",
        "wrdata wave.dat vd vo vi",
        ".endc",
        ".end",
        "",
    ])


# ------------------------------------------------------------------------------
# Running
# ------------------------------------------------------------------------------

def simulate(name, deck):
    """Run one deck in its own folder of the run folder; return the folder."""
    _, _, base = environment()
    folder = base / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^\s*Error", text, re.MULTILINE):
        raise SweepError(f"{folder}: ngspice failed, see run.log")
    return folder


TRAN = re.compile(r"^\s*tran\s+\S+\s+([0-9.]+)n\b", re.IGNORECASE | re.MULTILINE)


def stop_of(deck):
    """Stop time (s) of a deck's last transient."""
    stops = TRAN.findall(deck)
    if not stops:
        raise SweepError("deck has no transient with a stop time in ns")
    return float(stops[-1]) * 1e-9


def checked_end(wave, stop, path):
    """The waveform, if it reaches the deck's stop time.

    A wave file cut at a line end reads as a shorter run, whose last window
    would be judged in place of the run's own.
    """
    if wave.time[-1] < stop - 1e-12:
        raise SweepError(f"{path} ends at {wave.time[-1] * 1e9:.4f} ns, "
                         f"the run stops at {stop * 1e9:.4f} ns")
    return wave


def run(name, deck):
    """Run one divider deck in its own folder; return its waveform."""
    folder = simulate(name, deck)
    path = folder / "wave.dat"
    return checked_end(read_waveform(path, columns=("vd", "vo", "vi")), stop_of(deck), path)


def run_all(jobs):
    """Run (name, deck) pairs in parallel; waveforms in the same order."""
    with ThreadPoolExecutor(workers()) as pool:
        return list(pool.map(lambda job: run(*job), jobs))


def sine_source(amplitude="0.4472", frequency="fin"):
    """Antiphase sine pair on sp and sn, on from time zero."""
    return (f"Vsp sp 0 sin(0 {amplitude} {{{frequency}}} 0 0 0)\n"
            f"Vsn sn 0 sin(0 {amplitude} {{{frequency}}} 0 0 180)")


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def report(bench, compute):
    """Print compute()'s (name, value) pairs as figures; 1 on a failed run."""
    try:
        figures = compute()
    except (SweepError, MeasureError) as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0
