#!/usr/bin/env python3
# ==============================================================================
# merge_fingers.py  --  join extracted MOS fingers into multi-finger devices
# ==============================================================================
# Magic writes a drawn multi-finger transistor as one device per finger. The
# kit's MOS subcircuits take the fingers as ng of one device, and a transient
# of the core with every finger apart ran five times slower, so parallel
# fingers are joined back: widths, junction areas and perimeters add, and ng
# counts the fingers. Wiring capacitors and every other line pass unchanged.
#
# Thick-oxide fingers (the decoupling) stay apart: the kit's hv model puts a
# fixed 35 ohm gate resistance on every instance, so a joined device would
# carry all of it and lose the decoupling's damping.

import argparse
import re
import sys
from collections import OrderedDict

MOS = re.compile(r"^sg13_lv_(nmos|pmos)$", re.IGNORECASE)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?$",
                    re.IGNORECASE)
SUMMED = ("w", "as", "ad", "ps", "pd")
SWAPPED = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}


class NetlistError(Exception):
    """The extracted netlist cannot be read."""


# ------------------------------------------------------------------------------
# Values
# ------------------------------------------------------------------------------

def value(text):
    """SPICE number with an optional scale suffix, as a float."""
    match = NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def parse_device(line):
    """(name, nodes, model, parameters) of an X line with name=value pairs."""
    words = line.split()
    split = next((index for index, word in enumerate(words) if "=" in word), len(words))
    if split < 3:
        raise NetlistError(f"device line without nodes and model: {line!r}")
    parameters = OrderedDict()
    for word in words[split:]:
        key, _, text = word.partition("=")
        if not key or not text:
            raise NetlistError(f"bad parameter {word!r} in: {line!r}")
        parameters[key.lower()] = text
    return words[0], words[1:split - 1], words[split - 1], parameters


# ------------------------------------------------------------------------------
# Merging
# ------------------------------------------------------------------------------

def merge_group(devices):
    """One device line standing for parallel fingers; the first sets d and s."""
    name, nodes, model, first = devices[0]
    totals = {key: 0.0 for key in SUMMED}
    fingers = 0
    for _, other, _, parameters in devices:
        flipped = other[0] != nodes[0]
        for key in SUMMED:
            source = SWAPPED.get(key, key) if flipped else key
            if source not in parameters:
                raise NetlistError(f"{name}: finger without {source}")
            totals[key] += value(parameters[source])
        fingers += int(round(value(parameters.get("ng", "1"))))
    length = [f"l={first['l']}"] if "l" in first else []
    areas = [f"{key}={totals[key]:.6g}" for key in ("as", "ad", "ps", "pd")]
    rest = [f"{key}={text}" for key, text in first.items()
            if key not in SUMMED + ("ng", "l")]
    return " ".join([name, *nodes, model, f"w={totals['w']:.6g}", *length,
                     f"ng={fingers}", *areas, *rest])


def group_key(nodes, model, parameters):
    drain, gate, source, bulk = nodes
    others = tuple((key, text) for key, text in parameters.items()
                   if key not in SUMMED + ("ng",))
    return (model.lower(), gate, bulk, frozenset((drain, source)), others)


def merge(text):
    """Netlist text with the parallel MOS fingers of each subcircuit joined."""
    lines = text.splitlines()
    if any(line.startswith("+") for line in lines):
        raise NetlistError("continuation lines are not expected in the extraction")
    output, groups, inside, devices = [], OrderedDict(), False, 0
    for line in lines:
        head = line.strip().lower()
        if head.startswith(".subckt"):
            if inside:
                raise NetlistError("nested .subckt")
            inside, groups = True, OrderedDict()
            output.append(line)
            continue
        if head.startswith(".ends"):
            if not inside:
                raise NetlistError(".ends without .subckt")
            output.extend(merge_group(group) for group in groups.values())
            inside = False
            output.append(line)
            continue
        if inside and head.startswith("x"):
            name, nodes, model, parameters = parse_device(line)
            if MOS.match(model):
                if len(nodes) != 4:
                    raise NetlistError(f"{name}: a MOS device needs four nodes")
                groups.setdefault(group_key(nodes, model, parameters), []).append(
                    (name, nodes, model, parameters))
                devices += 1
                continue
        output.append(line)
    if inside:
        raise NetlistError("netlist ends inside a .subckt (truncated)")
    if devices == 0:
        raise NetlistError("no MOS device found")
    return "\n".join(output) + "\n"


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Join the parallel MOS fingers of an extracted netlist.")
    parser.add_argument("source", help="extracted netlist from Magic")
    parser.add_argument("target", help="netlist with fingers joined")
    args = parser.parse_args(argv)
    try:
        with open(args.source) as handle:
            text = handle.read()
        merged = merge(text)
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    with open(args.target, "w") as handle:
        handle.write(f"* Generated by layout/merge_fingers.py from {args.source}\n")
        handle.write(merged)
    return 0


if __name__ == "__main__":
    sys.exit(main())
