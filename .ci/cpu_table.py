# ==============================================================================
# cpu_table.py  --  CPU minutes of a timed run by bench
# ==============================================================================
"""Print a Markdown table of a timed run's CPU minutes: each bench at each
corner (its mismatch samples together), each fault's reruns, the build, the
tests and the rest, from the files that timed_run wrote.

Usage: python3 .ci/cpu_table.py CLONE
       python3 .ci/cpu_table.py --compare LABEL=CLONE LABEL=CLONE ...
Reads CLONE.cpu.json and CLONE.time. With --compare, prints one table of
every bench's CPU minutes (corners, samples and faults summed) side by side. A process is charged to the signoff run
folder it ran for (its SIGNOFF_DIR, else its working folder), else to its
nearest parent that has one, else by its command line. The run's total comes
from /usr/bin/time; what the poll did not see is printed as not attributed.
"""

import json
import re
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

SAMPLE = re.compile(r"^(?P<corner>.+?)_sample_(?P<index>\d+)$")
DEFAULT_MINUTES = 30    # signoff's time-out of one run
ROOT_COMMANDS = (
    ("pytest",          "tests"),
    ("signoff run",     "signoff (own)"),
    ("signoff extract", "build"),
    ("signoff validate", "build"),
    ("klayout",         "build"),
    ("openvaf",         "build"),
    ("merge_fingers",   "build"),
    ("pip",             "install"),
)


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def read_time(path):
    """Wall minutes, CPU minutes and exit status from /usr/bin/time -v."""
    text = path.read_text()
    fields = {}
    for name, pattern in (("user", r"User time \(seconds\): (\S+)"),
                          ("system", r"System time \(seconds\): (\S+)"),
                          ("wall", r"Elapsed \(wall clock\) time \([^)]*\): (\S+)"),
                          ("exit", r"^exit (\d+)$")):
        match = re.search(pattern, text, re.MULTILINE)
        if not match:
            raise SystemExit(f"cpu_table: no {name} in {path}")
        fields[name] = match.group(1)
    wall = 0.0
    for part in fields["wall"].split(":"):
        wall = wall * 60 + float(part)
    cpu = (float(fields["user"]) + float(fields["system"])) / 60
    return wall / 60, cpu, int(fields["exit"])


# ------------------------------------------------------------------------------
# Charging
# ------------------------------------------------------------------------------

def folder_key(folder, clone):
    """(config, kind, name, corner) of a signoff run folder, else None."""
    try:
        parts = Path(folder).resolve().relative_to(clone / "build" / "signoff").parts
    except ValueError:
        return None
    if len(parts) >= 4 and parts[1] == "spec":
        corner = parts[3] if len(parts) >= 4 else ""
        match = SAMPLE.match(corner)
        if match:
            corner = f"{match.group('corner')} samples"
        return (parts[0], "bench", parts[2], corner)
    if len(parts) >= 3 and parts[1] == "faults":
        return (parts[0], "fault", parts[2], "")
    if parts:
        return (parts[0], "signoff (own)", "", "")
    return None


def charge(processes, clone):
    """CPU minutes by key."""
    memo = {}

    def key_of(key):
        if key in memo:
            return memo[key]
        entry = processes[key]
        found = None
        for folder in (entry.get("run_folder"), entry["folder"]):
            if folder:
                found = folder_key(folder, clone)
                if found:
                    break
        if found is None and entry.get("parent") in processes:
            parent = key_of(entry["parent"])
            if parent[1] != "root":
                found = parent
        if found is None:
            kind = "other"
            for text, name in ROOT_COMMANDS:
                if text in entry.get("line", ""):
                    kind = name
                    break
            found = ("", kind, "", "") if kind != "other" else ("", "root", "", "")
        memo[key] = found
        return found

    totals = defaultdict(float)
    for key, entry in processes.items():
        found = key_of(key)
        if found[1] == "root":
            found = ("", "other", "", "")
        totals[found] += entry.get("cpu_s", 0.0) / 60
    return totals


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def run_walls(clone):
    """(config, bench, corner, wall minutes, time-out minutes) of each run
    folder, the wall taken from its first to its last file written."""
    found = []
    for config_path in sorted((clone / "signoff").glob("*.toml")):
        config = tomllib.loads(config_path.read_text())
        spec = clone / "build" / "signoff" / config.get("name", config_path.stem) / "spec"
        if not spec.is_dir():
            continue
        minutes = {bench["name"]: bench.get("minutes", DEFAULT_MINUTES)
                   for bench in config.get("bench", [])}
        for folder in sorted(path for path in spec.glob("*/*") if path.is_dir()):
            times = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file()]
            if times:
                found.append((config_path.stem, folder.parent.name, folder.name,
                              (max(times) - min(times)) / 60,
                              minutes.get(folder.parent.name, DEFAULT_MINUTES)))
    return found


def run_table(clone):
    """Per-run tables of one timed clone."""
    wall, cpu, status = read_time(Path(f"{clone}.time"))
    processes = json.loads(Path(f"{clone}.cpu.json").read_text())
    totals = charge(processes, clone)
    attributed = sum(totals.values())
    print(f"Run of {clone.name}: exit {status}, {wall:.1f} minutes wall, "
          f"{cpu:.1f} CPU-minutes.")
    print()
    print("| configuration | part | name | corner | CPU-minutes |")
    print("|---|---|---|---|---:|")
    for key in sorted(totals, key=lambda k: -totals[k]):
        config, kind, name, corner = key
        print(f"| {config} | {kind} | {name} | {corner} | {totals[key]:.2f} |")
    print(f"| | not attributed | | | {cpu - attributed:.2f} |")
    print(f"| | total | | | {cpu:.2f} |")
    print()
    print("Wall minutes of each run folder, from its first file written to its "
          "last, against its time-out; runs over half their time-out are marked.")
    print()
    print("| configuration | bench | run | wall minutes | time-out | share |")
    print("|---|---|---|---:|---:|---|")
    for config, bench, run, minutes, limit in sorted(run_walls(clone), key=lambda r: -r[3] / r[4]):
        mark = " (over half)" if minutes > limit / 2 else ""
        print(f"| {config} | {bench} | {run} | {minutes:.1f} | {limit} | "
              f"{100 * minutes / limit:.0f}%{mark} |")


def part_of(key):
    """Comparison row of a charge key."""
    config, kind, name, _ = key
    if kind == "bench":
        return f"{config} {name}"
    if kind == "fault":
        return f"{config} faults"
    return "build, tests, install and signoff's own"


def compare_table(runs):
    """CPU minutes of each bench in several timed clones, side by side."""
    columns = {}
    for label, clone in runs:
        wall, cpu, status = read_time(Path(f"{clone}.time"))
        processes = json.loads(Path(f"{clone}.cpu.json").read_text())
        parts = defaultdict(float)
        for key, minutes in charge(processes, clone).items():
            parts[part_of(key)] += minutes
        parts["not attributed"] = cpu - sum(parts.values())
        parts["total"] = cpu
        parts["wall minutes"] = wall
        parts["exit status"] = status
        columns[label] = parts
    first = columns[runs[0][0]]
    closing = ("not attributed", "total", "wall minutes", "exit status")
    rows = sorted((name for parts in columns.values() for name in parts
                   if name not in closing), key=lambda name: -first.get(name, 0.0))
    rows = list(dict.fromkeys(rows)) + list(closing)
    print("| Part | " + " | ".join(label for label, _ in runs) + " |")
    print("|---|" + "---:|" * len(runs))
    for name in rows:
        cells = []
        for label, _ in runs:
            value = columns[label].get(name)
            cells.append("" if value is None else
                         f"{value}" if name == "exit status" else f"{value:.1f}")
        print(f"| {name} | " + " | ".join(cells) + " |")


def main():
    if len(sys.argv) > 2 and sys.argv[1] == "--compare":
        runs = []
        for item in sys.argv[2:]:
            label, _, clone = item.rpartition("=")
            if not label:
                raise SystemExit(f"cpu_table: {item} is not LABEL=CLONE")
            runs.append((label, Path(clone).resolve()))
        compare_table(runs)
    elif len(sys.argv) == 2:
        run_table(Path(sys.argv[1]).resolve())
    else:
        raise SystemExit(__doc__)
    return 0


if __name__ == "__main__":
    sys.exit(main())
