#!/usr/bin/env python3
# ==============================================================================
# plots.py  --  datasheet plots from the recorded runs
# ==============================================================================

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import read_waveform, relative_phase  # noqa: E402
from sweep.locktime import EDGE_NS  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
HELD = {"tt": 3, "slow_cold": 1, "fast_hot": 5}
BAND_GHZ = (24.00, 24.25)
SIZE = (6.4, 3.6)
DPI = 100
SECTION = re.compile(r"^# command\.log (\w+)$")
FIGURE = re.compile(r"^(\w+) = (-?[0-9.]+(?:e[-+]?[0-9]+)?)$")
ROW = re.compile(r"^\|\s*(\w+)\s*\|(.*)\|\s*$")


class PlotError(Exception):
    """A record that a plot needs is missing or garbled."""


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

def sections(path):
    """Per corner, the figures of each command.log section of a record."""
    corners, corner = {}, None
    for line in Path(path).read_text().splitlines():
        match = SECTION.match(line)
        if match:
            corner = match.group(1)
            corners[corner] = {}
            continue
        match = FIGURE.match(line)
        if match and corner is not None:
            corners[corner][match.group(1)] = float(match.group(2))
    return corners


def lockmap(path):
    """Per corner, the model bench's printed figures from make lockmap."""
    corners = sections(path)
    missing = [corner for corner in CORNERS if not corners.get(corner)]
    if missing:
        raise PlotError(f"{path}: no model figures for {', '.join(missing)}")
    return corners


def transistor_edges(benches, path):
    """Per corner, the transistors' lock range edges at the held code."""
    edges = {"tt": (figure(benches, "lockrange", "low_ghz", "tt"),
                    figure(benches, "lockrange", "high_ghz", "tt"))}
    for corner, values in sections(path).items():
        try:
            edges[corner] = (values["low_ghz"], values["high_ghz"])
        except KeyError:
            raise PlotError(f"{path}: no lock range edges at {corner}")
    missing = [corner for corner in CORNERS if corner not in edges]
    if missing:
        raise PlotError(f"{path}: no lock range at {', '.join(missing)}")
    return edges


def bench_figures(path):
    """{bench: {figure: {corner: value}}} from bench_figures.py's record."""
    benches, bench, corners = {}, None, []
    for line in Path(path).read_text().splitlines():
        if line.startswith("## "):
            bench, corners = line[3:].strip(), []
            benches[bench] = {}
            continue
        match = ROW.match(line)
        if not match or bench is None:
            continue
        cells = [cell.strip() for cell in match.group(2).split("|")]
        if match.group(1) == "Figure":
            corners = cells
            continue
        if set(match.group(1)) <= {"-"}:
            continue
        benches[bench][match.group(1)] = {
            corner: float(cell) for corner, cell in zip(corners, cells) if cell}
    return benches


def figure(benches, bench, name, corner):
    try:
        return benches[bench][name][corner]
    except KeyError:
        raise PlotError(f"no figure {bench}.{name} at {corner}")


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

def plot_lockmap(model, edges, output):
    """Model range of every code at each corner, transistors' edges over it."""
    fig, axes = plt.subplots(1, 3, figsize=(SIZE[0] * 1.5, SIZE[1]), sharey=True)
    for axis, corner in zip(axes, CORNERS):
        values = model[corner]
        for code in range(8):
            if values.get(f"locks_code{code}", 0) < 1:
                continue
            low, high = values[f"low_code{code}_ghz"], values[f"high_code{code}_ghz"]
            colour = "tab:blue" if code == HELD[corner] else "tab:gray"
            axis.plot([low, high], [code, code], color=colour, linewidth=5,
                      solid_capstyle="butt")
        axis.axvspan(*BAND_GHZ, color="tab:green", alpha=0.3)
        axis.plot(edges[corner], [HELD[corner] + 0.3] * 2, "|", color="tab:red",
                  markersize=12, markeredgewidth=2, label="transistors")
        axis.legend(loc="lower right", fontsize=7)
        axis.set_title(corner, fontsize=9)
        axis.set_xlim(21, 27)
        axis.set_xlabel("input frequency (GHz)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("trim code")
    axes[0].set_yticks(range(8))
    axes[0].invert_yaxis()
    fig.tight_layout()
    fig.savefig(output, dpi=DPI)
    plt.close(fig)


def plot_corners(model, benches, edges, output):
    """Swing and lock range at the held code over the corners."""
    fig, (left, right) = plt.subplots(1, 2, figsize=SIZE)
    positions = np.arange(len(CORNERS))
    locked = [figure(benches, "band", "swing_mv", corner) for corner in CORNERS]
    free = [figure(benches, "startup", "free_swing_mv", corner) for corner in CORNERS]
    left.bar(positions - 0.2, locked, 0.4, label="locked, worse band edge")
    left.bar(positions + 0.2, free, 0.4, label="free-running")
    left.axhline(300, color="tab:red", linewidth=1, label="limit")
    left.set_xticks(positions, CORNERS, fontsize=8)
    left.set_ylabel("output swing (mV peak differential)")
    left.legend(fontsize=7, loc="lower right")

    ranges = [model[corner]["range_ghz"] for corner in CORNERS]
    right.bar(positions, ranges, 0.5, label="model, held code")
    right.plot(positions, [edges[corner][1] - edges[corner][0] for corner in CORNERS],
               "o", color="tab:red", label="transistors")
    right.axhline(1.2, color="tab:red", linewidth=1)
    right.set_xticks(positions, CORNERS, fontsize=8)
    right.set_ylabel("locking range (GHz)")
    right.legend(fontsize=7, loc="lower right")
    fig.tight_layout()
    fig.savefig(output, dpi=DPI)
    plt.close(fig)


def plot_startup(run, output):
    """Free-running start of the drains and the output at each corner."""
    fig, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        path = run / "startup" / corner / "startup.dat"
        if not path.is_file():
            raise PlotError(f"{path} missing")
        wave = read_waveform(path, columns=("vd", "vo"))
        keep = wave.time <= 4e-9
        axis.plot(wave.time[keep] * 1e9, wave["vo"][keep], linewidth=0.7,
                  label=corner)
    axis.set_xlabel("time from supply ramp (ns)")
    axis.set_ylabel("v(outp, outn) (V)")
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(output, dpi=DPI)
    plt.close(fig)


def plot_locktime(run, output):
    """Output phase after the injection edge for the seven start phases."""
    fig, axis = plt.subplots(figsize=SIZE)
    folders = sorted((run / "locktime" / "tt" / "ilfd_branches").glob("error*"))
    if len(folders) != 7:
        raise PlotError(f"{len(folders)} locktime runs at tt, seven wanted")
    for folder in folders:
        wave = read_waveform(folder / "wave.dat", columns=("vd", "vo", "vi"))
        after = wave.time >= EDGE_NS * 1e-9
        track = relative_phase(wave.time[after], wave["vd"][after], wave["vi"][after])
        final = track.psi_deg[track.times >= track.times[-1] - 2e-9].mean()
        axis.plot((track.times - EDGE_NS * 1e-9) * 1e9, track.psi_deg - final,
                  marker=".", markersize=3, linewidth=0.8,
                  label=folder.name.replace("error", "") + " deg")
    axis.axhspan(-5, 5, color="tab:green", alpha=0.2)
    axis.set_xlim(0, 2)
    axis.set_xlabel("time from injection edge (ns)")
    axis.set_ylabel("output phase from final (deg)")
    axis.legend(fontsize=7, ncol=2)
    axis.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(output, dpi=DPI)
    plt.close(fig)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", default="build/signoff/ilfd/spec")
    parser.add_argument("--lockmap", default="runs/lockmap.log")
    parser.add_argument("--figures", default="runs/bench_figures_extracted.md")
    parser.add_argument("--lockrange", default="runs/lockrange_corners.log")
    parser.add_argument("--output", default="doc/images")
    arguments = parser.parse_args()
    output = Path(arguments.output)
    output.mkdir(parents=True, exist_ok=True)
    try:
        model = lockmap(arguments.lockmap)
        benches = bench_figures(arguments.figures)
        edges = transistor_edges(benches, arguments.lockrange)
        plot_lockmap(model, edges, output / "lockmap.png")
        plot_corners(model, benches, edges, output / "corners.png")
        plot_startup(Path(arguments.run), output / "startup.png")
        plot_locktime(Path(arguments.run), output / "locktime.png")
    except (PlotError, OSError, ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
