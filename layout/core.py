# ==============================================================================
# core.py  --  draw the ilfd_core macro and its abstract
# ==============================================================================
# Run as: klayout -zz -rd output=GDS -rd lef=LEF -r layout/core.py

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import pya  # noqa: E402

import bias  # noqa: E402
import buffer  # noqa: E402
import decap  # noqa: E402
import injectors  # noqa: E402
import pair  # noqa: E402
import trim  # noqa: E402
from common import DBU, label, new_layout, rect, um, via_array  # noqa: E402
from lef import write_lef  # noqa: E402

# ------------------------------------------------------------------------------
# Floorplan, um
# ------------------------------------------------------------------------------
# Blocks stack from the lower edge, where the inputs enter, to the upper edge,
# where D and X leave on the axis for L1, L2 and L3. The buffer sits below the
# trim bank, where the X buses do not reach, so that its outputs leave to the
# right edge without crossing them. The bias sits beside the buffer and the
# decoupling columns beside the trim bank and the pair, outside the straps.
STACK          = (injectors, buffer, trim, pair)
BLOCK_GAP      = 4.0
BUSES          = {"dp": (-10.0, -6.0), "dn": (6.0, 10.0),
                  "xp": (-23.0, -18.0), "xn": (18.0, 23.0)}
SHIELDS        = ((-15.0, -13.0), (13.0, 15.0))
TOP_BAR        = 2.2       # vdd bar above the pair, ties the shields
TOP_MARGIN     = 2.0
NBIAS_TRACK    = (2.0, 3.0)    # Metal4, left of the widest block
SUPPLY_STRAP   = (5.0, 9.0)    # TopMetal2, outside the nbias track
EDGE_MARGIN    = 1.0
LEAD_PIN       = 5.0       # tank pins at the lead end only, the rest under OBS
OUTPUT_PIN     = 5.0       # output pins at the right edge only
BIAS_GAP       = 2.0       # bias left of the buffer, TopMetal1 pads apart
BIAS_LIFT      = 1.6       # bias above the buffer's nbias stub
DECAP_LIFT     = 10.0      # columns above the code leads
INNER_NETS     = ("tail", "buffer_tail", "reference", "gp", "gn", "sa", "sb",
                  "nwell", "pbias", "nshift")
RENAMED        = {"ilfd_buf": {"tail": "buffer_tail"}}

# ------------------------------------------------------------------------------
# Ports of the abstract
# ------------------------------------------------------------------------------
PORTS          = ("inp", "inn", "dp", "dn", "xp", "xn", "outp", "outn",
                  "code0", "code1", "code2", "pd", "iref", "vdd", "vss")
DIRECTIONS     = {"inp": "INPUT", "inn": "INPUT", "outp": "OUTPUT", "outn": "OUTPUT",
                  "code0": "INPUT", "code1": "INPUT", "code2": "INPUT",
                  "pd": "INPUT", "iref": "INPUT"}


def box_um(cell):
    """Bounding box of a cell in um."""
    return cell.bbox().to_dtype(DBU)


def shifted(pins, dx, dy):
    return {net: [(metal, x1 + dx, y1 + dy, x2 + dx, y2 + dy) for metal, x1, y1, x2, y2 in boxes]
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
    """Stack the blocks on the axis, the bias beside the buffer; return their pins."""
    placed, y = [], 0.0
    for module in STACK:
        cell, pins = module.draw(layout)
        bounds = box_um(cell)
        dy = y - bounds.bottom
        insert(core, cell, 0.0, dy)
        pins = renamed(cell.name, shifted(pins, 0.0, dy))
        placed.append((cell.name, pins, bounds.moved(0, dy)))
        y = bounds.top + dy + BLOCK_GAP
        if module is buffer:
            placed.append(beside(layout, core, bounds.moved(0, dy)))
    return placed


def beside(layout, core, neighbour):
    """The bias left of the buffer, lifted clear of its nbias stub."""
    cell, pins = bias.draw(layout)
    bounds = box_um(cell)
    dx = neighbour.left - BIAS_GAP - bounds.right
    dy = neighbour.bottom + BIAS_LIFT - bounds.bottom
    insert(core, cell, dx, dy)
    return cell.name, shifted(pins, dx, dy), bounds.moved(dx, dy)


def insert(core, cell, dx, dy):
    core.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(um(dx), um(dy))))


def renamed(name, pins):
    names = RENAMED.get(name, {})
    return {names.get(net, net): boxes for net, boxes in pins.items()}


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
    """vss strap on the left, vdd strap on the right, shields tied to vdd.

    Returns the two straps' x spans and the vdd bar's y span.
    """
    vss_x = (left - SUPPLY_STRAP[1], left - SUPPLY_STRAP[0])
    vdd_x = (right + SUPPLY_STRAP[0], right + SUPPLY_STRAP[1])
    spans = {"vss": [], "vdd": []}
    for name, pins, _ in placed:
        for net, (x1, x2), pick in (("vss", vss_x, min), ("vdd", vdd_x, max)):
            pads = on(pins, net, "TopMetal1")
            if not pads or (name == "ilfd_bias" and net == "vdd"):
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
    return vss_x, vdd_x, bar


# ------------------------------------------------------------------------------
# Decoupling
# ------------------------------------------------------------------------------
# One column on each side, outside the straps. The left column's vss strip
# lies under the vss strap and the right column's vdd strip under the vdd
# strap. Each column's other strip gets a strap of its own: the left vdd strap
# takes the bias's vdd and the vdd bar, extended left over dp and xp, and the
# right vss strap takes the injectors' right vss pad below the buffer's
# outputs.

def decoupling(layout, core, placed, vss_x, vdd_x, bar):
    """Both decap columns and their straps; returns the macro's x extent."""
    cell, pins = decap.draw(layout)
    width = box_um(cell).width()
    trim_bounds = next(bounds for name, _, bounds in placed if name == "ilfd_trim")
    bottom = trim_bounds.bottom + DECAP_LIFT
    top = bottom + box_um(cell).height()
    left_x = vss_x[1] - width
    right_x = vdd_x[0]
    for x in (left_x, right_x):
        insert(core, cell, x, bottom)
    (_, vdd_1, _, vdd_2, _), = pins["vdd"]
    (_, vss_1, _, vss_2, _), = pins["vss"]

    # inner strips under the main straps
    via_array(core, ("TopMetal1", "TopMetal2"), left_x + vss_1, bottom, left_x + vss_2, top)
    via_array(core, ("TopMetal1", "TopMetal2"), right_x + vdd_1, bottom, right_x + vdd_2, top)
    rect(core, "TopMetal2", vss_x[0], bottom, vss_x[1], top)

    # left vdd strap, from the bias's vdd pad to the bar
    name, bias_pins, _ = next(entry for entry in placed if entry[0] == "ilfd_bias")
    pad = min(on(bias_pins, "vdd", "TopMetal1"), key=lambda box: box[1])
    _, px1, py1, px2, py2 = pad
    strap = (left_x + vdd_1, left_x + vdd_2)
    rect(core, "TopMetal1", strap[0], py1, px2, py2)
    rect(core, "TopMetal1", strap[0], bar[0], SHIELDS[0][0], bar[1])
    rect(core, "TopMetal2", strap[0], py1, strap[1], bar[1])
    for y1, y2 in ((py1, py2), (bottom, top), bar):
        via_array(core, ("TopMetal1", "TopMetal2"), strap[0], y1, strap[1], y2)
    label(core, "TopMetal2", "vdd", (strap[0] + strap[1]) / 2, (bottom + top) / 2)

    # right vss strap, from the injectors' right vss pad
    name, inj_pins, _ = next(entry for entry in placed if entry[0] == "ilfd_inj")
    pad = max(on(inj_pins, "vss", "TopMetal1"), key=lambda box: box[1])
    _, px1, py1, px2, py2 = pad
    strap = (right_x + vss_1, right_x + vss_2)
    rect(core, "TopMetal1", px1, py1, strap[1], py2)
    rect(core, "TopMetal2", strap[0], py1, strap[1], top)
    for y1, y2 in ((py1, py2), (bottom, top)):
        via_array(core, ("TopMetal1", "TopMetal2"), strap[0], y1, strap[1], y2)
    label(core, "TopMetal2", "vss", (strap[0] + strap[1]) / 2, (bottom + top) / 2)
    return left_x, right_x + width


# ------------------------------------------------------------------------------
# Signals
# ------------------------------------------------------------------------------

def side_signals(core, placed, left, edge):
    """nbias track, code, iref and pd leads on the left, inputs at the lower edge."""
    track = (left - NBIAS_TRACK[1], left - NBIAS_TRACK[0])
    ends = []
    for _, pins, _ in placed:
        for _, x1, y1, x2, y2 in on(pins, "nbias", "Metal4"):
            rect(core, "Metal4", track[0], y1, x2, y2)
            ends += [y1, y2]
        for lead in ("code0", "code1", "code2", "iref", "pd"):
            for _, x1, y1, x2, y2 in on(pins, lead, "Metal3"):
                rect(core, "Metal3", edge, y1, x2, y2)
                label(core, "Metal3", lead, edge + 0.5, (y1 + y2) / 2)
        for net in ("inp", "inn"):
            for box in on(pins, net, "Metal3"):
                label(core, "Metal3", net, *centre(box))
    if not ends:
        raise RuntimeError("no block carries nbias")
    rect(core, "Metal4", track[0], min(ends), track[1], max(ends))
    label(core, "Metal4", "nbias", (track[0] + track[1]) / 2, (min(ends) + max(ends)) / 2)


def outputs(core, placed, edge):
    """Buffer outputs on TopMetal1 to the right edge."""
    found = 0
    for _, pins, _ in placed:
        for net in ("outp", "outn"):
            for _, x1, y1, x2, y2 in on(pins, net, "TopMetal1"):
                rect(core, "TopMetal1", x1, y1, edge, y2)
                label(core, "TopMetal1", net, edge - 1.0, (y1 + y2) / 2)
                found += 1
    if found != 2:
        raise RuntimeError(f"{found} buffer outputs found, 2 expected")


def inner_labels(core, placed):
    """Label the inner nets that benches probe, in the top cell."""
    for _, pins, _ in placed:
        for net in INNER_NETS:
            if net in pins:
                metal, *_ = pins[net][0]
                label(core, metal, net, *centre(pins[net][0]))


def pin_windows(core):
    """LEF windows: each tank pin at the lead end, each output at its edge."""
    bounds = box_um(core)
    windows = {}
    for net, (x1, x2) in BUSES.items():
        windows[net] = (x1, bounds.top - LEAD_PIN, x2, bounds.top)
    for net in ("outp", "outn"):
        windows[net] = (bounds.right - OUTPUT_PIN, bounds.bottom, bounds.right, bounds.top)
    return windows


def draw():
    layout = new_layout()
    core = layout.create_cell("ilfd_core")
    placed = place(layout, core)
    left = min(bounds.left for _, _, bounds in placed)
    right = max(bounds.right for _, _, bounds in placed)
    top = max(bounds.top for _, _, bounds in placed) + TOP_MARGIN + TOP_BAR + TOP_MARGIN
    buses(core, placed, top)
    vss_x, vdd_x, bar = supplies(core, placed, left, right, top)
    low, high = decoupling(layout, core, placed, vss_x, vdd_x, bar)
    side_signals(core, placed, left, low - EDGE_MARGIN)
    outputs(core, placed, high + EDGE_MARGIN)
    inner_labels(core, placed)
    return layout, core


if __name__ == "__main__":
    macro_layout, macro = draw()
    macro_layout.write(output)  # noqa: F821 (set by klayout -rd)
    os.makedirs(os.path.dirname(os.path.abspath(lef)), exist_ok=True)  # noqa: F821
    missing = write_lef(macro_layout, macro, PORTS, lef, DIRECTIONS,  # noqa: F821
                        clips=pin_windows(macro))
    if missing:
        raise RuntimeError(f"ports without a label: {' '.join(missing)}")
