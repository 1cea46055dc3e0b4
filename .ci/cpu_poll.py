# ==============================================================================
# cpu_poll.py  --  CPU seconds of every process below one
# ==============================================================================
"""Poll /proc until a stop file appears; write each process's CPU seconds,
command line, parent, first working folder and signoff run folder
(SIGNOFF_DIR) as JSON.

A process is counted while it runs, so one that lives under half a second
may be missed; the whole run's total comes from /usr/bin/time, and the table
prints the difference as not attributed.
"""

import json
import os
import sys
import time

PERIOD_S = 0.5


def read_stat(pid):
    """Command, parent, CPU seconds and start tick of one process."""
    with open(f"/proc/{pid}/stat") as handle:
        text = handle.read()
    fields = text[text.rfind(")") + 2:].split()
    ticks = os.sysconf("SC_CLK_TCK")
    return (text[text.find("(") + 1:text.rfind(")")], int(fields[1]),
            (int(fields[11]) + int(fields[12])) / ticks, int(fields[19]))


def run_folder_of(pid):
    """SIGNOFF_DIR of a bench command, or None."""
    with open(f"/proc/{pid}/environ", "rb") as handle:
        for item in handle.read().split(b"\0"):
            if item.startswith(b"SIGNOFF_DIR="):
                return item[len(b"SIGNOFF_DIR="):].decode(errors="replace")
    return None


def descendants(table, root):
    """Process ids whose chain of parents reaches root."""
    found = set()
    for pid in table:
        chain, step = [], pid
        while step in table and step not in found and step != root and step > 1:
            chain.append(step)
            step = table[step][1]
        if step == root or step in found:
            found.update(chain)
    return found | ({root} if root in table else set())


def main():
    root, output, stop = int(sys.argv[1]), sys.argv[2], sys.argv[3]
    seen = {}
    while not os.path.exists(stop):
        table = {}
        for name in os.listdir("/proc"):
            if name.isdigit():
                try:
                    table[int(name)] = read_stat(name)
                except (OSError, IndexError, ValueError):
                    pass
        for pid in descendants(table, root):
            command, _, seconds, start = table[pid]
            key = f"{pid}:{start}"
            if key not in seen:
                try:
                    folder = os.readlink(f"/proc/{pid}/cwd")
                    with open(f"/proc/{pid}/cmdline", "rb") as handle:
                        line = handle.read().replace(b"\0", b" ").decode(errors="replace")
                    run_folder = run_folder_of(pid)
                except OSError:
                    continue
                parent = table[pid][1]
                parent_key = (f"{parent}:{table[parent][3]}"
                              if parent in table else None)
                seen[key] = {"folder": folder, "command": command,
                             "line": line.strip()[:300], "parent": parent_key,
                             "run_folder": run_folder}
            seen[key]["cpu_s"] = seconds
        time.sleep(PERIOD_S)
    with open(output, "w") as handle:
        json.dump(seen, handle, indent=0)


if __name__ == "__main__":
    main()
