# ==============================================================================
# read.py  --  loop inductance per tap from Palace's port S-parameters
# ==============================================================================
# Run as: python3 em/read.py RECORD CHECK_FOLDER RUN_FOLDER...

import cmath
import csv
import json
import math
import os
import re
import sys

import numpy as np

HEADER = re.compile(r"S\[(\d+)\]\[(\d+)\]")
KNOWN  = (136.5, 133.5)    # shorted pair at 12 and 36 GHz, pH
RESISTANCE_LIMIT = 20.0    # ohm, above which a tap reads through the bus capacitance
COMMANDS = """\
    python3 -m venv build/em/venv
    build/em/venv/bin/pip install -r em/requirements.txt
    python3 em/cut.py build/gds/ilfd_core.gds build/em
    python3 em/pair.py build/em/check
    build/em/venv/bin/python em/model.py D build/em
    build/em/venv/bin/python em/model.py X build/em
    build/em/venv/bin/python em/model.py check build/em/check/shorted
    build/em/venv/bin/python em/model.py check build/em/check/open
    em/solve.sh build/em/venv/bin/palace 3 FOLDER     # each model in turn
    python3 em/read.py runs/em_buses.md build/em/check build/em/palace_model/buses_D_data \\
        build/em/palace_model/buses_X_data"""

REQUIRED_GHZ = (12.0, 36.0)     # the fundamental's and the third peak's band


class ReadError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Palace output
# ------------------------------------------------------------------------------

def output_folder(data):
    with open(os.path.join(data, "config.json")) as handle:
        config = json.load(handle)
    return os.path.join(data, config["Problem"]["Output"])


def s_matrix(data, count):
    """S by frequency in GHz from port-S.csv, every entry present."""
    path = os.path.join(output_folder(data), "port-S.csv")
    if not os.path.isfile(path):
        raise ReadError(f"no {path}: Palace has not finished in {data}")
    with open(path) as handle:
        rows = list(csv.reader(handle))
    header = [cell.strip() for cell in rows[0]]
    columns = {}
    for index, name in enumerate(header):
        match = HEADER.search(name)
        if match:
            key = (int(match.group(1)) - 1, int(match.group(2)) - 1)
            columns.setdefault(key, {})["dB" if name.startswith("|") else "deg"] = index
    result = {}
    for row in rows[1:]:
        if not row or not row[0].strip():
            continue
        values = [float(cell) for cell in row]
        matrix = np.full((count, count), np.nan, dtype=complex)
        for (i, j), where in columns.items():
            if i >= count or j >= count or set(where) != {"dB", "deg"}:
                raise ReadError(f"unexpected column S[{i + 1}][{j + 1}] in {path}")
            magnitude = 10 ** (values[where["dB"]] / 20)
            matrix[i, j] = cmath.rect(magnitude, math.radians(values[where["deg"]]))
        if np.isnan(matrix).any():
            raise ReadError(f"{path} lacks entries of the {count}-port S matrix")
        result[round(values[0], 6)] = matrix
    if not result:
        raise ReadError(f"{path} holds no frequency")
    return result


def impedance(s, z0):
    unit = np.eye(len(s))
    return z0 * (unit + s) @ np.linalg.inv(unit - s)


def mesh_and_time(data):
    """Mesh elements, unknowns, MPI processes and wall time of a run."""
    log = os.path.join(data, "palace.log")
    timing = os.path.join(data, "solve.json")
    for path in (log, timing):
        if not os.path.isfile(path):
            raise ReadError(f"no {path}")
    text = open(log).read()
    elements = re.search(r"^\s*elements\s+\d+\s+\d+\s+\d+\s+(\d+)", text, re.M)
    unknowns = re.search(r"ND \(p = \d+\): (\d+)", text)
    if not elements or not unknowns:
        raise ReadError(f"no element or unknown count in {log}")
    with open(timing) as handle:
        run = json.load(handle)
    return int(elements.group(1)), int(unknowns.group(1)), run["processes"], run["seconds"]


def loops(data):
    """Ports, and per tap k the loop from port 1 with k shorted, at each frequency."""
    with open(os.path.join(data, "ports.json")) as handle:
        entries = json.load(handle)["ports"]
    with open(os.path.join(data, "config.json")) as handle:
        lumped = json.load(handle)["Boundaries"]["LumpedPort"]
    z0 = {port["Index"]: port["R"] for port in lumped}
    if len(set(z0.values())) != 1 or len(z0) != len(entries):
        raise ReadError(f"{data}: {len(z0)} lumped ports against {len(entries)} in ports.json")
    reference = next(iter(z0.values()))
    matrices = s_matrix(data, len(entries))
    missing = [f"{f:g}" for f in REQUIRED_GHZ if not any(abs(f - g) < 1e-6 for g in matrices)]
    if missing:
        raise ReadError(f"{data}: no S matrix at {', '.join(missing)} GHz")
    table = {}
    for frequency, s in sorted(matrices.items()):
        z = impedance(s, reference)
        omega = 2 * math.pi * frequency * 1e9
        row = []
        if len(entries) == 1:
            row.append(z[0, 0])
        for k in range(1, len(entries)):
            row.append(z[0, 0] - z[0, k] * z[k, 0] / z[k, k])
        table[frequency] = [(value.imag / omega * 1e12, value.real) for value in row]
    return entries, table


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def run_lines(name, data):
    elements, unknowns, processes, seconds = mesh_and_time(data)
    return (f"| {name:22s} | {elements:>7,} tetrahedra, {unknowns:>9,} unknowns | {processes:>9d} | "
            f"{seconds // 60:d} min {seconds % 60:02d} s |")


def tap_table(entries, table):
    frequencies = sorted(table)
    names = [entry["tap"] for entry in entries[1:]] or [entries[0]["tap"]]
    heads = " | ".join(f"{f:g} GHz loop, side (pH)" for f in frequencies)
    lines = [f"| Tap        | {heads} | R at {frequencies[0]:g} GHz (ohm) |",
             "|------------|" + "|".join("-" * (len(f"{f:g} GHz loop, side (pH)") + 2) for f in frequencies)
             + "|--------------------|"]
    for index, name in enumerate(names):
        cells = []
        for f in frequencies:
            loop = table[f][index][0]
            cells.append(f"{loop:7.1f}, {loop / 2:6.1f}".ljust(len(f"{f:g} GHz loop, side (pH)")))
        resistance = table[frequencies[0]][index][1]
        lines.append(f"| {name:10s} | " + " | ".join(cells) + f" | {resistance:18.2f} |")
    return lines


def main():
    if len(sys.argv) < 4:
        raise SystemExit("usage: read.py RECORD CHECK_FOLDER RUN_FOLDER...")
    record, check, runs = sys.argv[1], sys.argv[2], sys.argv[3:]
    checks = [(label, os.path.join(check, label, "palace_model", "buses_check_data"))
              for label in ("shorted", "open")]

    out = ["<!-- Generated by em/read.py from the Palace runs under build/em; drawn layout "
           "(the buses of build/gds/ilfd_core.gds) -->", "",
           "# EM check of the drawn D and X buses", ""]
    out += ["## 1. Runs", "",
            "The drawn D and X buses of `ilfd_core` were cut out of `build/gds/ilfd_core.gds` "
            "with their vias and the block wiring down to the metal where each block connects, "
            "and solved in Palace on the SG13G2 stackup that gds2palace ships "
            "(SG13G2_FEM_200um). The commands were the following.", "", "```", COMMANDS, "```", "",
            "Conductors are surface impedances (gds2palace's default), and each via array is one "
            "block with the stackup's fill-factor correction. The surface model overstates the "
            "resistance where a line or via is thinner than the skin depth, which holds for "
            "Metal2 to Metal5 and every via below TopMetal2 here, so the resistance column is a "
            "bound and not a figure. The runs took the following mesh, processes and wall time.", "",
            "| Run                    | Mesh                                   | Processes | Wall time   |",
            "|------------------------|----------------------------------------|-----------|-------------|"]
    for label, data in checks:
        out.append(run_lines(f"check, {label} pair", data))
    for data in runs:
        with open(os.path.join(data, "ports.json")) as handle:
            run = json.load(handle)["run"]
        out.append(run_lines(f"{run} buses", data))
    out.append("")

    out += ["## 2. Port convention", "",
            "A 150 um TopMetal2 pair (4 um lines, 16 um apart) is solved shorted at the far end "
            "with one port, and open with a second port across the far end. The loop from port 1 "
            "with port 2 shorted, Im(Z11 - Z12 Z21 / Z22) / w, must match the shorted pair. "
            "The loop inductance and the series resistance follow.", ""]
    pair = {}
    for label, data in checks:
        entries, table = loops(data)
        pair[label] = table
        out.append(f"The {label} pair gave the following.")
        out.append("")
        out += tap_table(entries, table)
        out.append("")
    low, high = min(pair["open"]), max(pair["open"])
    spread = [100 * (pair["open"][f][0][0] / pair["shorted"][f][0][0] - 1) for f in (low, high)]
    out += [f"The two-port loop reads {spread[0]:+.1f}% at {low:g} GHz and {spread[1]:+.1f}% at "
            f"{high:g} GHz against the shorted pair, whose TopMetal2 bar is 20 um long where the "
            "port bridges 12 um. The shorted pair alone reads "
            f"{pair['shorted'][low][0][0]:.1f} and {pair['shorted'][high][0][0]:.1f} pH, "
            f"against {KNOWN[0]} and {KNOWN[1]} pH from the reference run of the same geometry.", ""]

    section = 3
    for data in runs:
        entries, table = loops(data)
        with open(os.path.join(data, "ports.json")) as handle:
            run = json.load(handle)["run"]
        out += [f"## {section}. {run} buses", "",
                f"Each row is the loop from the lead port across the upper end of the {run} buses "
                "to the tap, with the tap's port shorted and the others open, out on the p side and "
                "back on the n side. The side figure is half of the loop. The trim units are "
                "numbered from the bottom of the bank, unit 7 nearest the pair.", ""]
        out += tap_table(entries, table)
        out.append("")
        first = min(table)
        lossy = [entry["tap"] for index, entry in enumerate(entries[1:])
                 if table[first][index][1] > RESISTANCE_LIMIT]
        if lossy:
            names = " and ".join(lossy)
            verb = "tap reads" if len(lossy) == 1 else "taps read"
            out += [f"The {names} {verb} more than {RESISTANCE_LIMIT:g} ohm in series at {first:g} GHz. "
                    "Through so much resistance the open buses' capacitance pulls the shorted-port "
                    "reading down, so those figures are not the path's inductance and are not compared.", ""]
        section += 1

    os.makedirs(os.path.dirname(os.path.abspath(record)), exist_ok=True)
    with open(record, "w") as handle:
        handle.write("\n".join(out))
    print("\n".join(out))


if __name__ == "__main__":
    try:
        main()
    except ReadError as error:
        raise SystemExit(f"read.py: {error}")
