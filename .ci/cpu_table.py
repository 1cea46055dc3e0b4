# ==============================================================================
# cpu_table.py  --  CPU minutes of a timed run by bench
# ==============================================================================
"""Print a Markdown table of a timed run's CPU minutes: each bench at each
corner (its mismatch samples together), each fault's reruns, the build, the
tests and the rest, from the files that timed_run wrote.

Usage: python3 .ci/cpu_table.py CLONE
Reads CLONE.cpu.json and CLONE.time. A process is charged to the signoff run
folder it ran for (its SIGNOFF_DIR, else its working folder), else to its
nearest parent that has one, else by its command line. The run's total comes
from /usr/bin/time; what the poll did not see is printed as not attributed.
"""

import json
import re
import sys
from collections import defaultdict
from pathlib import Path

SAMPLE = re.compile(r"^(?P<corner>.+?)[._-]?(?:sample|s)(?P<index>\d+)$")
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

def main():
    clone = Path(sys.argv[1]).resolve()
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
    return 0


if __name__ == "__main__":
    sys.exit(main())
