#!/usr/bin/env python3
# ==============================================================================
# trial_placement.py  --  bus inductance of a floorplan before drawing
# ==============================================================================
"""Usage: python3 layout/trial_placement.py TRIALS [--loads runs/bus_loads.toml]

TRIALS is a TOML file of trial floorplans: the D and X buses' widths and
centre spacings, and for each trial the distance of every tap from the lead
end. The closed forms and L_eq are those of bus_inductance.py, with the
differential mode returning on the opposite bus, and the loads those
measured behind each segment of the drawn macro (dp and xp tables).
"""

import argparse
import os
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from bus_inductance import (LayoutError, equivalent_inductance, metal_thickness,  # noqa: E402
                            rectangle_gmd, side_per_length)

NETS = {"d": "dp", "x": "xp"}


def read_toml(path, what):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise LayoutError(f"{what} {path} not found") from None
    except tomllib.TOMLDecodeError as error:
        raise LayoutError(f"{what} {path} unparsed: {error}") from None


def per_length(buses, net, thickness):
    """pH/um a side of one bus against the opposite bus."""
    width = buses[f"{net}_width_um"]
    spacing = buses[f"{net}_spacing_um"]
    return side_per_length(spacing, rectangle_gmd(width, thickness))


def trial_rows(taps, loads, per_um):
    """[(tap, distance, L to tap)] from the lead end, and L_eq, for one bus."""
    ordered = sorted(taps.items(), key=lambda item: item[1])
    missing = sorted(set(loads) - set(taps))
    extra = sorted(set(taps) - set(loads))
    if missing or extra:
        raise LayoutError(f"taps {' '.join(extra) or '-'} have no load, "
                          f"loads {' '.join(missing) or '-'} have no tap")
    rows, segments, above = [], [], 0.0
    for tap, distance in ordered:
        if distance < above:
            raise LayoutError(f"tap {tap} at {distance} um")
        segments.append(((distance - above) * per_um, tap))
        rows.append((tap, distance, distance * per_um))
        above = distance
    return rows, equivalent_inductance(segments, loads)


def report(trials, loads, source, thickness):
    buses = trials["buses"]
    lines = []
    summary = [f"Each figure is one side's half of the loop against the opposite bus, from "
               f"the lead end, with TopMetal2 {thickness:.3f} um thick. The loads are {source}. "
               "They stay at the drawn taps' values, so a trial's L_eq is a guide until the "
               "floorplan is drawn and its loads measured. The following table gives each "
               "trial's farthest tap and L_eq.", "",
               "| Trial | Farthest tap on D | Farthest tap on X | L_eq, D (pH) | L_eq, X (pH) |",
               "|---|---|---|---:|---:|"]
    for number, trial in enumerate(trials["trial"], start=1):
        lines += [f"## {number}. {trial['name']}", "",
                  f"{trial['about']} The following table gives its taps.", "",
                  "| Bus | Tap | Distance (um) | L to tap (pH) |", "|---|---|---:|---:|"]
        result = {}
        for key, net in NETS.items():
            rows, equivalent = trial_rows(trial[key], loads[net], per_length(buses, key, thickness))
            result[key] = (rows[-1], equivalent)
            lines += [f"| {key.upper()} | {tap} | {distance:.1f} | {inductance:.1f} |"
                      for tap, distance, inductance in rows]
        lines += ["", f"L_eq is {result['d'][1]:.1f} pH on D and {result['x'][1]:.1f} pH on X.", ""]
        summary.append(f"| {trial['name']} | {result['d'][0][0]}, {result['d'][0][2]:.1f} pH "
                       f"| {result['x'][0][0]}, {result['x'][0][2]:.1f} pH "
                       f"| {result['d'][1]:.1f} | {result['x'][1]:.1f} |")
    return "\n".join(summary + [""] + lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Bus inductance of trial floorplans.")
    parser.add_argument("trials")
    parser.add_argument("--loads", default="runs/bus_loads.toml")
    args = parser.parse_args(argv)
    try:
        trials = read_toml(args.trials, "trials file")
        data = read_toml(args.loads, "loads file")
        loads = {net: {tap: float(value) for tap, value in data[net].items()
                       if not tap.startswith("dummy")} for net in NETS.values()}
        thickness, _ = metal_thickness(os.environ.get("PDK_ROOT"))
        sys.stdout.write(report(trials, loads, data.get("source", args.loads), thickness))
    except (LayoutError, KeyError) as error:
        print(f"trial_placement: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
