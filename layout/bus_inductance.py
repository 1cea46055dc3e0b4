#!/usr/bin/env python3
# ==============================================================================
# bus_inductance.py  --  series inductance of the drawn D and X buses
# ==============================================================================

import argparse
import json
import math
import os
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

TOP_CELL       = "ilfd_core"
TOP_METAL1     = (126, 0)
TOP_VIA2       = (133, 0)
TOP_METAL2     = (134, 0)
LABEL_DATATYPE = 25
SCRATCH        = (1000, 0)     # TopMetal2 without the shields, in memory only

BUSES          = ("dp", "dn", "xp", "xn")
OPPOSITE       = {"dp": "dn", "dn": "dp", "xp": "xn", "xn": "xp"}
D_BUSES        = ("dp", "dn")
X_BUSES        = ("xp", "xn")
BLOCKS         = {"ilfd_pair": "pair", "ilfd_trim": "trim", "ilfd_buf": "buffer",
                  "ilfd_inj": "injectors"}

TAP_GAP        = 1.2           # um, vias closer than this land on one pad
END_REACH      = 5.0           # um, a tie this near a shield's end ties that end
GMD_FACTOR     = 0.2235        # GMD of a rectangle over (w + t)
MU0_2PI        = 0.2           # pH/um

ITF            = "ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf"


class LayoutError(Exception):
    pass


# ------------------------------------------------------------------------------
# Closed forms, lengths in um, inductance in pH
# ------------------------------------------------------------------------------

def rectangle_gmd(width, thickness):
    """Geometric mean distance of a rectangular cross-section from itself."""
    return GMD_FACTOR * (width + thickness)


def filament_mutual(length, distance):
    """Grover's mutual inductance of two equal parallel filaments, side by side."""
    ratio = length / distance
    return MU0_2PI * length * (math.asinh(ratio) - math.sqrt(1.0 + 1.0 / ratio ** 2)
                               + 1.0 / ratio)


def bar_self(length, width, thickness):
    """Partial self-inductance of a rectangular bar (Ruehli): filaments at its own GMD."""
    return filament_mutual(length, rectangle_gmd(width, thickness))


def bar_mutual(length, distance):
    """Partial mutual inductance of two equal parallel bars at centre spacing distance."""
    return filament_mutual(length, distance)


def loop(self_one, self_two, mutual):
    return self_one + self_two - 2.0 * mutual


def loop_per_length(distance, gmd_one, gmd_two):
    """Long-bar limit of a two-bar loop, pH/um."""
    return MU0_2PI * (math.log(distance / gmd_one) + math.log(distance / gmd_two))


def side_per_length(distance, gmd):
    """One side's half of a symmetric two-bar loop, pH/um."""
    return MU0_2PI * math.log(distance / gmd)


def equivalent_inductance(segments, loads):
    """Sum of L_seg (C_down / C_node)^2 over segments ordered from the lead end.

    segments holds (inductance, tap at its far end); loads maps tap to capacitance.
    """
    total = sum(loads.values())
    if total <= 0:
        raise LayoutError("node carries no capacitance")
    beyond, result = total, 0.0
    for inductance, tap in segments:
        result += inductance * (beyond / total) ** 2
        beyond -= loads[tap]
    return result


# ------------------------------------------------------------------------------
# Kit
# ------------------------------------------------------------------------------

def metal_thickness(pdk_root):
    """(TopMetal2 thickness in um, its source) from the kit's typical ITF stack."""
    if not pdk_root:
        raise LayoutError("PDK_ROOT is not set and no --thickness given")
    path = Path(pdk_root) / ITF
    if not path.is_file():
        raise LayoutError(f"kit layer stack {path} not found")
    for line in path.read_text().splitlines():
        words = line.replace("{", " ").replace("}", " ").split()
        if words[:2] == ["CONDUCTOR", "TopMetal2"]:
            for word in words[2:]:
                if word.startswith("THICKNESS="):
                    return float(word.split("=", 1)[1]), f"CONDUCTOR TopMetal2 in $PDK_ROOT/{ITF}"
    raise LayoutError(f"no TopMetal2 thickness in {path}")


# ------------------------------------------------------------------------------
# Reading the layout
# ------------------------------------------------------------------------------

@dataclass
class Bar:
    name: str
    left: float
    right: float
    bottom: float
    top: float

    @property
    def centre(self):
        return (self.left + self.right) / 2

    @property
    def width(self):
        return self.right - self.left


@dataclass
class Shield(Bar):
    net: str = ""
    ties: list = field(default_factory=list)

    def tied(self, end):
        point = self.bottom if end == "lower" else self.top
        return any(net == "vdd" and abs(y - point) <= END_REACH for y, net in self.ties)


@dataclass
class Tap:
    bus: str
    name: str
    block: str
    y: float
    vias: int


@dataclass
class Drawn:
    buses: dict
    shields: list
    taps: dict


def load(path):
    if not os.path.isfile(path):
        raise LayoutError(f"GDS {path} not found")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"GDS {path} unreadable: {str(error).splitlines()[0]}") from None
    top = layout.cell(TOP_CELL)
    if top is None:
        raise LayoutError(f"GDS {path} has no cell {TOP_CELL}")
    return layout, top


def region(layout, top, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def texts(layout, top, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return []
    found = []
    iterator = top.begin_shapes_rec(index)
    while not iterator.at_end():
        shape = iterator.shape()
        if shape.is_text():
            point = iterator.trans() * db.Point(shape.text.x, shape.text.y)
            found.append((shape.text.string, point))
        iterator.next()
    return found


def bars(layout, top):
    """Labelled buses and the unlabelled shields between D and X, in um."""
    metal = region(layout, top, TOP_METAL2).merged()
    dbu = layout.dbu
    buses = {}
    for text, point in texts(layout, top, (TOP_METAL2[0], LABEL_DATATYPE)):
        if text not in BUSES:
            continue
        probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        hits = list(metal.interacting(probe).each())
        if not hits:
            raise LayoutError(f"label {text} lies on no TopMetal2 shape")
        if not hits[0].is_box():
            raise LayoutError(f"{text} bus on TopMetal2 is not one rectangle")
        box = hits[0].bbox().to_dtype(dbu)
        buses[text] = Bar(text, box.left, box.right, box.bottom, box.top)
    missing = [name for name in BUSES if name not in buses]
    if missing:
        raise LayoutError(f"no TopMetal2 bus labelled {' '.join(missing)}")

    shields = []
    for side, d_bus, x_bus in ((-1, "dp", "xp"), (1, "dn", "xn")):
        low, high = sorted((buses[d_bus].centre, buses[x_bus].centre))
        for polygon in metal.each():
            box = polygon.bbox().to_dtype(dbu)
            if (polygon.is_box() and box.height() > box.width()
                    and low < box.left and box.right < high):
                shields.append(Shield("left" if side < 0 else "right",
                                      box.left, box.right, box.bottom, box.top))
    return buses, shields


def via_boxes(layout, top, bar):
    """TopVia2 boxes whose centre lies on a bar, in um."""
    dbu = layout.dbu
    boxes = []
    for polygon in region(layout, top, TOP_VIA2).each():
        box = polygon.bbox().to_dtype(dbu)
        x, y = box.center().x, box.center().y
        if bar.left < x < bar.right and bar.bottom < y < bar.top:
            boxes.append(box)
    return boxes


def clusters(boxes):
    """Vias grouped into landings, as (centre y, count, centre x), bottom up."""
    groups = []
    for box in sorted(boxes, key=lambda box: box.bottom):
        if groups and box.bottom - groups[-1][1] <= TAP_GAP:
            groups[-1][1] = max(groups[-1][1], box.top)
            groups[-1][2].append(box)
        else:
            groups.append([box.bottom, box.top, [box]])
    result = []
    for bottom, top, members in groups:
        centre_x = sum(box.center().x for box in members) / len(members)
        result.append(((bottom + top) / 2, len(members), centre_x))
    return result


def block_of(layout, top, x, y):
    dbu = layout.dbu
    for instance in top.each_inst():
        box = instance.bbox().to_dtype(dbu)
        if box.left <= x <= box.right and box.bottom <= y <= box.top:
            if instance.cell.name in BLOCKS:
                return instance.cell.name
    raise LayoutError(f"TopVia2 landing at ({x:.2f}, {y:.2f}) um lies in no tank block")


def name_taps(bus, found):
    """Tap names for one bus's landings, given as (y, vias, block), bottom up."""
    named = []
    by_block = {}
    for y, vias, block in found:
        by_block.setdefault(block, []).append((y, vias))
    for block, landings in by_block.items():
        kind = BLOCKS[block]
        if kind in ("pair", "buffer", "injectors"):
            if kind != "pair" and bus in X_BUSES:
                raise LayoutError(f"{block} lands on the X bus {bus}")
            if len(landings) != 1:
                raise LayoutError(f"{block} lands {len(landings)} times on {bus}, once expected")
            named.append((kind, block, *landings[0]))
            continue
        stack = list(landings)
        if bus in X_BUSES:
            named.append(("fixed", block, *stack.pop()))
        if len(stack) < 3:
            raise LayoutError(f"{block} lands {len(stack)} times on {bus}: "
                              "a unit stack between two dummies expected")
        named.append(("dummy_bottom", block, *stack[0]))
        named.append(("dummy_top", block, *stack[-1]))
        for index, landing in enumerate(stack[1:-1]):
            named.append((f"unit{index}", block, *landing))
    return [Tap(bus, name, block, y, vias) for name, block, y, vias in named]


def shield_ties(layout, top, shields):
    """Each shield's TopVia2 ties, with the net each reaches without the shield."""
    dbu = layout.dbu
    metal = region(layout, top, TOP_METAL2)
    for shield in shields:
        metal -= db.Region(db.DBox(shield.left, shield.bottom, shield.right,
                                   shield.top).to_itype(dbu))
    scratch = layout.layer(*SCRATCH)
    top.shapes(scratch).insert(metal)

    netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    lower = netlist.make_polygon_layer(layout.layer(*TOP_METAL1), "lower")
    lower_text = netlist.make_text_layer(layout.layer(TOP_METAL1[0], LABEL_DATATYPE), "lower_t")
    via = netlist.make_polygon_layer(layout.layer(*TOP_VIA2), "via")
    upper = netlist.make_polygon_layer(scratch, "upper")
    upper_text = netlist.make_text_layer(layout.layer(TOP_METAL2[0], LABEL_DATATYPE), "upper_t")
    for one in (lower, via, upper):
        netlist.connect(one)
    netlist.connect(lower, via)
    netlist.connect(via, upper)
    netlist.connect(lower, lower_text)
    netlist.connect(upper, upper_text)
    netlist.extract_netlist()

    for shield in shields:
        for y, _, x in clusters(via_boxes(layout, top, shield)):
            net = netlist.probe_net(lower, db.DPoint(x, y))
            if net is None:
                name = "no TopMetal1"
            else:
                name = net.name or "unnamed"
            shield.ties.append((y, name))
        names = {name for _, name in shield.ties}
        shield.net = ", ".join(sorted(names)) if names else "floating"
    top.shapes(scratch).clear()


def read_layout(path):
    layout, top = load(path)
    buses, shields = bars(layout, top)
    taps = {}
    for name, bar in buses.items():
        found = [(y, vias, block_of(layout, top, x, y))
                 for y, vias, x in clusters(via_boxes(layout, top, bar))]
        if not found:
            raise LayoutError(f"no block lands on the {name} bus")
        taps[name] = sorted(name_taps(name, found), key=lambda tap: -tap.y)
    shield_ties(layout, top, shields)
    return Drawn(buses, shields, taps)


# ------------------------------------------------------------------------------
# Segments
# ------------------------------------------------------------------------------

def beside(drawn, bus):
    """The shield on the bus's side, between its D and X buses, or None."""
    bar = drawn.buses[bus]
    for shield in drawn.shields:
        if (shield.centre < 0) == (bar.centre < 0):
            return shield
    return None


def per_length(drawn, bus, thickness, path):
    """[(bottom, top, pH/um, return)] pieces along the bus for one return path."""
    bar = drawn.buses[bus]
    gmd = rectangle_gmd(bar.width, thickness)
    opposite = drawn.buses[OPPOSITE[bus]]
    spacing = abs(bar.centre - opposite.centre)
    on_bus = side_per_length(spacing, gmd)
    if path == "opposite":
        return [(bar.bottom, bar.top, on_bus, OPPOSITE[bus])]
    shield = beside(drawn, bus)
    if shield is None:
        return [(bar.bottom, bar.top, on_bus, OPPOSITE[bus])]
    on_shield = loop_per_length(abs(bar.centre - shield.centre), gmd,
                                rectangle_gmd(shield.width, thickness))
    pieces = []
    low, high = max(bar.bottom, shield.bottom), min(bar.top, shield.top)
    if low > bar.bottom:
        pieces.append((bar.bottom, low, on_bus, OPPOSITE[bus]))
    if high > low:
        pieces.append((low, high, on_shield, "shield"))
    if bar.top > high:
        pieces.append((high, bar.top, on_bus, OPPOSITE[bus]))
    return pieces


def inductance_between(pieces, low, high):
    return sum(per_um * max(0.0, min(high, top) - max(low, bottom))
               for bottom, top, per_um, _ in pieces)


def segments(drawn, bus, thickness, path):
    """[(from, to, length, pH, cumulative pH)] from the lead end down."""
    pieces = per_length(drawn, bus, thickness, path)
    rows, above, name, cumulative = [], drawn.buses[bus].top, "lead", 0.0
    for tap in drawn.taps[bus]:
        inductance = inductance_between(pieces, tap.y, above)
        cumulative += inductance
        rows.append((name, tap.name, above - tap.y, inductance, cumulative))
        above, name = tap.y, tap.name
    return rows


def variant_segments(drawn, thickness, path, gds):
    """Segments of every bus for the segmented schematic, with each dummy
    unit's landing folded into the segment below it, since the schematic has
    no dummy units."""
    nets = {}
    for bus in BUSES:
        rows, length, inductance = [], 0.0, 0.0
        for _, to, segment_length, segment_inductance, _ in segments(drawn, bus, thickness, path):
            length += segment_length
            inductance += segment_inductance
            if not to.startswith("dummy"):
                rows.append({"tap": to, "length_um": round(length, 4),
                             "inductance_ph": round(inductance, 4)})
                length, inductance = 0.0, 0.0
        nets[bus] = rows
    return {"generator": "layout/bus_inductance.py", "gds": str(gds), "return": path,
            "nets": nets}


# ------------------------------------------------------------------------------
# Loads
# ------------------------------------------------------------------------------

def read_loads(path, drawn):
    """({bus: {tap: fF}}, source) from a TOML file with one table per bus."""
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except FileNotFoundError:
        raise LayoutError(f"loads file {path} not found") from None
    except tomllib.TOMLDecodeError as error:
        raise LayoutError(f"loads file {path} unparsed: {error}") from None
    source = data.get("source")
    if not isinstance(source, str) or not source.strip():
        raise LayoutError(f"loads file {path} has no source line")
    loads = {}
    for bus in BUSES:
        table = data.get(bus)
        if not isinstance(table, dict):
            raise LayoutError(f"loads file {path} has no [{bus}] table")
        names = {tap.name for tap in drawn.taps[bus]}
        missing = sorted(names - set(table))
        extra = sorted(set(table) - names)
        if missing:
            raise LayoutError(f"loads file {path} gives no load for {bus} {' '.join(missing)}")
        if extra:
            raise LayoutError(f"loads file {path} names {bus} taps not drawn: {' '.join(extra)}")
        for name, value in table.items():
            if not isinstance(value, (int, float)) or value < 0:
                raise LayoutError(f"loads file {path}: {bus}.{name} is not a capacitance")
        loads[bus] = {name: float(value) for name, value in table.items()}
    unknown = sorted(set(data) - set(BUSES) - {"source"})
    if unknown:
        raise LayoutError(f"loads file {path} has unknown entries {' '.join(unknown)}")
    return loads, source


def node_inductance(drawn, bus, thickness, path, loads):
    rows = segments(drawn, bus, thickness, path)
    return equivalent_inductance([(inductance, to) for _, to, _, inductance, _ in rows],
                                 loads[bus])


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

RETURNS = (("opposite", "the opposite bus"), ("shield", "the vdd shield beside each bus"))


def numeric(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def table(header, rows):
    rows = [[str(cell) for cell in row] for row in rows]
    right = [bool(rows) and all(numeric(row[index]) for row in rows)
             for index in range(len(header))]
    lines = ["| " + " | ".join(header) + " |",
             "|" + "|".join("---:" if flag else "---" for flag in right) + "|"]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def report(drawn, thickness, source, gds, loads=None, loads_source=None):
    out = [f"# Bus inductance of {TOP_CELL}", "",
           f"Read from {gds} by layout/bus_inductance.py, drawn layout.",
           f"TopMetal2 is {thickness:.3f} um thick ({source}).", ""]

    out += ["## 1. Buses", "", "The buses are the TopMetal2 shapes that carry the labels dp, dn, xp and xn.", ""]
    out.append(table(["Bus", "x (um)", "Width (um)", "y (um)", "Length (um)"],
                     [(bar.name, f"{bar.left:.2f} to {bar.right:.2f}", f"{bar.width:.2f}",
                       f"{bar.bottom:.2f} to {bar.top:.2f}", f"{bar.top - bar.bottom:.2f}")
                      for bar in drawn.buses.values()]))
    out.append("")
    if drawn.shields:
        out += ["The shields are the TopMetal2 lines between a D and an X bus. A tie is a "
                "TopVia2 landing on the shield, with the net its TopMetal1 reaches without "
                f"the shield, and it ties an end when it lies within {END_REACH:.0f} um of it.", ""]
        out.append(table(["Shield", "x (um)", "Width (um)", "y (um)", "Ties, y (um) and net",
                          "Lower end tied", "Upper end tied"],
                         [(shield.name, f"{shield.left:.2f} to {shield.right:.2f}",
                           f"{shield.width:.2f}", f"{shield.bottom:.2f} to {shield.top:.2f}",
                           ", ".join(f"{y:.2f} {net}" for y, net in shield.ties) or "none",
                           "yes" if shield.tied("lower") else "no",
                           "yes" if shield.tied("upper") else "no")
                          for shield in drawn.shields]))
    else:
        out.append("No shield runs between the D and X buses.")
    out.append("")

    out += ["## 2. Taps", "", "Each tap is a cluster of TopVia2 over a bus, in the block whose "
            "instance box holds it, listed from the lead end down.", ""]
    out.append(table(["Bus", "Tap", "Block", "y (um)", "Vias", "From lead end (um)"],
                     [(tap.bus, tap.name, tap.block, f"{tap.y:.2f}", tap.vias,
                       f"{drawn.buses[tap.bus].top - tap.y:.2f}")
                      for bus in BUSES for tap in drawn.taps[bus]]))
    out.append("")

    out += ["## 3. Segments", ""]
    rows = []
    for bus in BUSES:
        for path, _ in RETURNS:
            for bottom, top, per_um, against in per_length(drawn, bus, thickness, path):
                rows.append((bus, path, against, f"{bottom:.2f} to {top:.2f}", f"{per_um:.4f}"))
    out += ["The inductance per length of each bus follows for both return paths. Against the "
            "opposite bus each side carries half of the loop, and against a shield the bus "
            "carries the whole loop.", ""]
    out.append(table(["Bus", "Return path", "Returns on", "y (um)", "L' (pH/um)"], rows))
    out.append("")
    for number, (path, words) in enumerate(RETURNS, start=1):
        out += [f"### 3.{number} Return on {words}", "",
                f"The segments with the return on {words} run from the lead end down.", ""]
        rows = [(bus, start, end, f"{length:.2f}", f"{inductance:.2f}", f"{cumulative:.2f}")
                for bus in BUSES
                for start, end, length, inductance, cumulative
                in segments(drawn, bus, thickness, path)]
        out.append(table(["Bus", "From", "To", "Length (um)", "L (pH)", "L at To (pH)"], rows))
        out.append("")

    out += ["### 3.3 Whole-bus check", "", "The finite-bar closed form, L1 + L2 - 2M over the "
            "whole length of each pair of buses, is set beside L' times that length.", ""]
    rows = []
    for one, two in (D_BUSES, X_BUSES):
        first, second = drawn.buses[one], drawn.buses[two]
        length = min(first.top, second.top) - max(first.bottom, second.bottom)
        closed = loop(bar_self(length, first.width, thickness),
                      bar_self(length, second.width, thickness),
                      bar_mutual(length, abs(first.centre - second.centre)))
        per_um = loop_per_length(abs(first.centre - second.centre),
                                 rectangle_gmd(first.width, thickness),
                                 rectangle_gmd(second.width, thickness))
        rows.append((f"{one} on {two}", f"{length:.2f}", f"{per_um * length:.2f}",
                     f"{closed:.2f}"))
    out.append(table(["Loop", "Length (um)", "L' x length (pH)", "L1 + L2 - 2M (pH)"], rows))
    out.append("")

    out += ["## 4. Equivalent lead inductance", ""]
    if loads is None:
        out.append("L_eq needs loads: give a loads file with --loads.")
        return "\n".join(out) + "\n"
    tied = drawn.shields and all(shield.tied("lower") and shield.tied("upper")
                                 for shield in drawn.shields)
    applies = "shield" if tied else "opposite"
    out += [f"The loads are {loads_source}.",
            "",
            "L_eq is the sum over segments of L_seg (C_down / C_node)^2. The differential "
            "mode returns on the opposite bus unless a shield tied to vdd at both ends runs "
            f"beside the bus, so the {applies} return applies to this layout.", ""]
    rows = []
    for bus in BUSES:
        rows.append((bus, f"{sum(loads[bus].values()):.1f}",
                     *(f"{node_inductance(drawn, bus, thickness, path, loads):.2f}"
                       for path, _ in RETURNS)))
    out.append(table(["Node", "C_node (fF)", "L_eq, opposite bus (pH)", "L_eq, shield (pH)"],
                     rows))
    return "\n".join(out) + "\n"


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Series inductance of the drawn tank buses.")
    parser.add_argument("gds")
    parser.add_argument("--loads", help="TOML of tap capacitances in fF, one table per bus")
    parser.add_argument("--thickness", type=float,
                        help="TopMetal2 thickness in um instead of the kit's")
    parser.add_argument("--json", metavar="PATH",
                        help="also write the segments of one return path for bus_variant.py")
    parser.add_argument("--return", dest="path", choices=("opposite", "shield"),
                        default="opposite", help="return path of the --json segments")
    args = parser.parse_args(argv)
    try:
        if args.thickness is not None:
            thickness, source = args.thickness, "given with --thickness"
        else:
            thickness, source = metal_thickness(os.environ.get("PDK_ROOT"))
        drawn = read_layout(args.gds)
        loads, loads_source = (read_loads(args.loads, drawn) if args.loads else (None, None))
        sys.stdout.write(report(drawn, thickness, source, args.gds, loads, loads_source))
        if args.json:
            with open(args.json, "w") as handle:
                json.dump(variant_segments(drawn, thickness, args.path, args.gds), handle, indent=1)
    except (LayoutError, OSError) as error:
        print(f"bus_inductance: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
