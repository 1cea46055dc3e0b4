#!/usr/bin/env python3
# ==============================================================================
# wiring.py  --  extracted wiring capacitance on the tank nodes
# ==============================================================================
# Sums Magic's capacitors of the drawn core on each side of D and X, and from
# D to X, for the wiring budgets of the Architecture, section 8. A capacitor
# counts on a net if either end is on it, so the figure is the whole wiring
# capacitance that the net sees: the blocks' own metal as well as the buses.
# Run by signoff as a command bench (it reads $SIGNOFF_NETLIST), or by hand
# with a netlist's path; --detail adds each net's largest partners, and
# --cell NAME reads another subcircuit, such as a block extracted alone.

import os
import re
import sys
from collections import Counter

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from merge_fingers import NetlistError, value  # noqa: E402

CELL = "ilfd_core"
SIDES = ("dp", "dn", "xp", "xn", "nbias")
D_NETS = {"dp", "dn"}
X_NETS = {"xp", "xn"}


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def capacitors(text, cell=CELL):
    """({(net, net): farads}, ports) of the capacitors inside .subckt CELL."""
    inside, found, closed, ports, caps = False, False, False, [], Counter()
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        first = words[0].lower()
        if first == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell
            if inside:
                found, ports = True, [word.lower() for word in words[2:]]
        elif first == ".ends":
            closed |= inside
            inside = False
        elif inside and first[0] == "c":
            if len(words) < 4:
                raise NetlistError(f"capacitor line without a value: {line}")
            a, b = sorted(name.lower() for name in words[1:3])
            caps[(a, b)] += value(words[3])
    if not found:
        raise NetlistError(f"no .subckt {cell} in the netlist")
    if not closed:
        raise NetlistError(f".subckt {cell} has no .ends (truncated)")
    if not caps:
        raise NetlistError(f".subckt {cell} holds no wiring capacitor")
    return caps, ports


def figures(caps, ports):
    """(name, fF) of each tank node that is a port, and of D to X.

    A port with no capacitor at all is an extraction that lost its wiring,
    not a wire of zero capacitance, so it fails."""
    rows = {}
    for net in SIDES:
        if net not in ports:
            continue
        total = sum(farads for pair, farads in caps.items() if net in pair and pair[0] != pair[1])
        if total <= 0:
            raise NetlistError(f"port {net} carries no wiring capacitor")
        rows[f"wiring_{net}_ff"] = 1e15 * total
    rows["wiring_d_x_ff"] = 1e15 * sum(farads for (a, b), farads in caps.items()
                                       if {a, b} & D_NETS and {a, b} & X_NETS)
    for group, nets in (("d", ("dp", "dn")), ("x", ("xp", "xn"))):
        sides = [rows[f"wiring_{net}_ff"] for net in nets if f"wiring_{net}_ff" in rows]
        if sides:
            rows[f"wiring_{group}_ff"] = max(sides)
    return list(rows.items())


def partners(caps, net, count=6):
    """The largest capacitors on a net, as (other net, fF)."""
    found = [(b if a == net else a, 1e15 * farads) for (a, b), farads in caps.items()
             if net in (a, b) and a != b]
    return sorted(found, key=lambda item: -item[1])[:count]


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(argv):
    detail = "--detail" in argv
    argv = [word for word in argv if word != "--detail"]
    cell = CELL
    if "--cell" in argv:
        at = argv.index("--cell")
        if at + 1 >= len(argv):
            print("wiring: --cell needs a name", file=sys.stderr)
            return 2
        cell = argv[at + 1]
        argv = argv[:at] + argv[at + 2:]
    path = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_NETLIST")
    if not path:
        print("wiring: no netlist given and SIGNOFF_NETLIST unset", file=sys.stderr)
        return 2
    try:
        with open(path) as handle:
            caps, ports = capacitors(handle.read(), cell)
        rows = figures(caps, ports)
    except (OSError, NetlistError) as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 1
    for name, number in rows:
        print(f"{name} = {number:.3f}")
    if detail:
        for net in (net for net in SIDES if net in ports):
            print(f"# {net:6s}" + "".join(f"  {other} {farads:.2f}" for other, farads in partners(caps, net)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
