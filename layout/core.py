# ==============================================================================
# core.py  --  draw ilfd_core from its three blocks
# ==============================================================================
# Run as: klayout -zz -rd output=GDS -r layout/core.py

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import pya  # noqa: E402

import injectors  # noqa: E402
import pair  # noqa: E402
import trim  # noqa: E402
from common import DBU, label, new_layout, rect, um, via_array  # noqa: E402

# ------------------------------------------------------------------------------
# Floorplan, um
# ------------------------------------------------------------------------------
# Blocks stack from the lower edge, where the inputs enter, to the upper edge,
# where D and X leave on the axis for L1, L2 and L3.
STACK          = (injectors, trim, pair)
BLOCK_GAP      = 4.0
BUSES          = {"dp": (-10.0, -6.0), "dn": (6.0, 10.0),
                  "xp": (-23.0, -18.0), "xn": (18.0, 23.0)}
SHIELDS        = ((-15.0, -13.0), (13.0, 15.0))
TOP_BAR        = 2.2       # vdd bar above the pair, ties the shields
TOP_MARGIN     = 2.0
NBIAS_TRACK    = (2.0, 3.0)    # Metal4, left of the widest block
SUPPLY_STRAP   = (5.0, 9.0)    # TopMetal2, outside the nbias track
EDGE_MARGIN    = 1.0
LABEL_METALS   = ("Metal3", "Metal4", "TopMetal2")
INNER_NETS     = ("tail", "gp", "gn", "sa", "sb", "nwell", "pbias", "nshift")


def box_um(cell):
    """Bounding box of a cell in um."""
    return cell.bbox().to_dtype(DBU)


def shifted(pins, dy):
    return {net: [(metal, x1, y1 + dy, x2, y2 + dy) for metal, x1, y1, x2, y2 in boxes]
            for net, boxes in pins.items()}


def on(pins, net, metal):
    return [box for box in pins.get(net, []) if box[0] == metal]


def centre(box):
    _, x1, y1, x2, y2 = box
    return (x1 + x2) / 2, (y1 + y2) / 2


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

def place(layout, core):
    """Stack the blocks on the axis; return their pins in the core's frame."""
    placed, y = [], 0.0
    for module in STACK:
        cell, pins = module.draw(layout)
        bounds = box_um(cell)
        dy = y - bounds.bottom
        core.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(0, um(dy))))
        placed.append((cell.name, shifted(pins, dy), bounds.moved(0, dy)))
        y = bounds.top + dy + BLOCK_GAP
    return placed


def buses(core, placed, top):
    """TopMetal2 D and X buses up to the upper edge, with vdd shields between."""
    lowest = {}
    for _, pins, _ in placed:
        for net, (x1, x2) in BUSES.items():
            for _, px1, py1, px2, py2 in on(pins, net, "TopMetal1"):
                left, right = max(px1, x1), min(px2, x2)
                via_array(core, ("TopMetal1", "TopMetal2"), left, py1, right, py2)
                lowest[net] = min(lowest.get(net, py1), py1)
    for net, (x1, x2) in BUSES.items():
        if net not in lowest:
            raise RuntimeError(f"no block reaches the {net} bus")
        rect(core, "TopMetal2", x1, lowest[net], x2, top)
        label(core, "TopMetal2", net, (x1 + x2) / 2, top - 1.0)
    shield_bottom = min(lowest["xp"], lowest["xn"])
    for x1, x2 in SHIELDS:
        rect(core, "TopMetal2", x1, shield_bottom, x2, top)
    return shield_bottom


def supplies(core, placed, left, right, top):
    """vss strap on the left, vdd strap on the right, shields tied to vdd."""
    vss_x = (left - SUPPLY_STRAP[1], left - SUPPLY_STRAP[0])
    vdd_x = (right + SUPPLY_STRAP[0], right + SUPPLY_STRAP[1])
    spans = {"vss": [], "vdd": []}
    for _, pins, _ in placed:
        for net, (x1, x2), pick in (("vss", vss_x, min), ("vdd", vdd_x, max)):
            pads = on(pins, net, "TopMetal1")
            if not pads:
                continue
            pad = pick(pads, key=lambda box: box[1])
            _, px1, py1, px2, py2 = pad
            rect(core, "TopMetal2", min(x1, px1), py1, max(x2, px2), py2)
            via_array(core, ("TopMetal1", "TopMetal2"), px1, py1, px2, py2)
            spans[net] += [py1, py2]

    # shields to the vdd strap over a TopMetal1 bar above the blocks
    bar = (top - TOP_MARGIN - TOP_BAR, top - TOP_MARGIN)
    rect(core, "TopMetal1", SHIELDS[0][0], bar[0], vdd_x[1], bar[1])
    for x1, x2 in (*SHIELDS, vdd_x):
        via_array(core, ("TopMetal1", "TopMetal2"), x1, bar[0], x2, bar[1])
    spans["vdd"] += list(bar)

    for net, (x1, x2) in (("vss", vss_x), ("vdd", vdd_x)):
        rect(core, "TopMetal2", x1, min(spans[net]), x2, max(spans[net]))
        label(core, "TopMetal2", net, (x1 + x2) / 2, (min(spans[net]) + max(spans[net])) / 2)
    return vss_x[0]


def side_signals(core, placed, left, edge):
    """nbias track and code leads on the left, inputs at the lower edge."""
    track = (left - NBIAS_TRACK[1], left - NBIAS_TRACK[0])
    ends = []
    for _, pins, _ in placed:
        for _, x1, y1, x2, y2 in on(pins, "nbias", "Metal4"):
            rect(core, "Metal4", track[0], y1, x2, y2)
            ends += [y1, y2]
        for code in ("code0", "code1", "code2"):
            for _, x1, y1, x2, y2 in on(pins, code, "Metal3"):
                rect(core, "Metal3", edge, y1, x2, y2)
                label(core, "Metal3", code, edge + 0.5, (y1 + y2) / 2)
        for net in ("inp", "inn"):
            for box in on(pins, net, "Metal3"):
                label(core, "Metal3", net, *centre(box))
    if not ends:
        raise RuntimeError("no block carries nbias")
    rect(core, "Metal4", track[0], min(ends), track[1], max(ends))
    label(core, "Metal4", "nbias", (track[0] + track[1]) / 2, (min(ends) + max(ends)) / 2)


def inner_labels(core, placed):
    """Label the inner nets that benches probe, in the top cell."""
    for _, pins, _ in placed:
        for net in INNER_NETS:
            if net in pins:
                metal, *_ = pins[net][0]
                label(core, metal, net, *centre(pins[net][0]))


def draw():
    layout = new_layout()
    core = layout.create_cell("ilfd_core")
    placed = place(layout, core)
    left = min(bounds.left for _, _, bounds in placed)
    right = max(bounds.right for _, _, bounds in placed)
    top = max(bounds.top for _, _, bounds in placed) + TOP_MARGIN + TOP_BAR + TOP_MARGIN
    buses(core, placed, top)
    edge = supplies(core, placed, left, right, top) - EDGE_MARGIN
    side_signals(core, placed, left, edge)
    inner_labels(core, placed)
    return layout


if __name__ == "__main__":
    draw().write(output)  # noqa: F821 (set by klayout -rd)
