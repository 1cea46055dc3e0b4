# ==============================================================================
# pair.py  --  cross-coupled pair and tail of the core
# ==============================================================================

import math

from common import ORDER, device, label, rect

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# Current ratings at 105 C: Metal1 strip 0.36 mA, Metal2 to Metal5 0.6 mA up
# to 0.3 um wide and 2 mA/um above, Via1 to Via4 0.4 mA, TopVia1 1.4 mA.
# Strapped layers share a strip's current by conductance: beside the cell's
# Metal2, Metal1 takes 53% (110 against 88 mOhm/sq), so the pair holds 0.68 mA
# and not the 0.96 mA of the two ratings added.
#
# A pair strip carries 0.94 mA, two 3.75 um fingers of 0.47 mA. Metal2 runs
# along every strip; over each exit end, from where a strip passes 0.54 mA,
# Metal3 and Metal4 join (Metal5 too on sources), so Metal1 carries 0.29 mA
# at most. A drain hands over through 8 Via1, 4 Via2 and 4 Via3 (1.6 mA) to a
# 0.5 um Metal4 riser (1 mA); a source through 4 Via2 to Via4 to a 0.5 um
# Metal5 drop.
#
# The gate ring is left out: its bars would stand 0.5 um into the D windows,
# and without it each side has 0.2 fF less from D to X and 5.5 fF less on X.
# The gates are contacted at the source end only.
HALF           = {"w": "15u",  "l": "0.13u", "ng": "4", "Met2Cont": "Yes", "gat_ring": "No"}
DUMMY          = {"w": "15u",  "l": "0.13u", "ng": "4", "Met2Cont": "No",  "gat_ring": "No"}
TAIL           = {"w": "120u", "l": "0.13u", "ng": "15"}

# Pair half: rfnmos turned a quarter, fingers along y; x from the half's
# centre, y from the row's lower edge.
ORIGIN_SHIFT   = 2.44      # cell origin right of the centre
ROW_PITCH      = 4.50      # neighbours share one guard ring
STRIP_PITCH    = 0.52
STRIP_SPAN     = (1.19, 4.84)
GUARD_BOTTOM   = 0.03
GUARD_OUTER    = 2.41
DUMMY_PLATE    = (1.20, 1.30)   # half width, top

# Pick-ups on a half
STACK_WIDTH    = 0.20
SOURCE_STACK   = 2.80      # Via2 to Via4 from the strip's Metal2 up to here
DRAIN_STACK    = 3.30      # Via2 and Via3 from here up
RISER          = 0.50      # Metal4, 1 mA
DROP           = 0.50      # Metal5, 1 mA
GATE_VIA       = (0.70, 0.89)   # on the lower gate column
GATE_PATCH     = (0.65, 0.96)   # Metal1 widened to enclose it
PATCH_HALF     = 0.145
STUB_WIDTH     = 0.20
STUB_TOP       = 0.94
STUB_PATCH     = 0.72      # Metal2 under a stacked Via2, at its least area
VIA_HALF       = 0.095

# Tail, kit nmos: 16 strips at a 0.51 um pitch, sources even and drains odd,
# fingers 8 um along y. An inner strip carries 1 mA (two 0.5 mA fingers), and
# Metal1 takes 43% beside Metal2 of its width, so Metal3 joins over the last
# 1.6 um, where a strip passes 0.8 mA: Metal1 then carries 0.34 mA at most.
# A strip hands over through 19 Via1 and 5 Via2 (drains) or 12 (sources); a
# drain enters the strap through 3 Via3 (1.2 mA).
TAIL_LEFT      = -3.975
TAIL_FINGER    = 8.00
TAIL_PITCH     = 0.51
TAIL_STRIPS    = 16
TAIL_STRIP     = 0.22      # widened from 0.16 um to take Via1
TAIL_METAL3    = 1.6
STRIP_FIRST    = 0.15
POLY_FIRST     = 0.34
POLY_LENGTH    = 0.13
POLY_OVERHANG  = 0.18
POLY_BAR       = 0.42
CONTACT_SIZE   = 0.16
CONTACT_SPACE  = 0.18
GATE_CONTACT   = (0.47, 0.31)   # depth below the tail's active
GATE_METAL     = (0.52, 0.26)

# Vias: layer, size, space in a line, space in an array, enclosure
VIA = {
    "Metal1": ((19, 0),  0.19, 0.22, 0.29, 0.05),
    "Metal2": ((29, 0),  0.19, 0.22, 0.29, 0.05),
    "Metal3": ((49, 0),  0.19, 0.22, 0.29, 0.05),
    "Metal4": ((66, 0),  0.19, 0.22, 0.29, 0.05),
    "Metal5": ((125, 0), 0.42, 0.42, 0.42, 0.10),
}
POLY           = (5, 0)
CONTACT        = (6, 0)
GRID           = 0.005

# ------------------------------------------------------------------------------
# Floor plan, um
# ------------------------------------------------------------------------------
# The gates of a half may not lie under a D window, so a dummy stands between
# each A and its B: the windows then cover dummies and gaps only, and the gate
# buses cross them below the row. Row from left to right: D A D B B D A D.
EDGE           = 30.0
ROW            = "DADBBDAD"
ROW_BOTTOM     = 15.3
WINDOWS        = {"dp": (-10.0, -6.0), "dn": (6.0, 10.0), "xp": (-23.0, -18.0), "xn": (18.0, 23.0)}

# Bottom band: ground rail, bias track, tail
GROUND_RAIL    = (0.0, 2.0)     # Metal1 takes 1.7 of 3.75 mA a side (2 mA)
NBIAS_TRACK    = (0.4, 1.0)
NBIAS_DROP     = (-4.75, -4.35)
NBIAS_TURN     = 2.65
NBIAS_PIN      = 1.2
TAIL_BOTTOM    = 3.4
STRAP          = (10.6, 11.8)   # two layers of 1.2 um take 4.8 mA a side
STRAP_HALF     = 12.45
SUPPLY_PAD     = (26.0, 1.5)
PAD_HEIGHT     = 2.2
RING_LINK      = (17.5, 18.5)
RING_COLUMN    = (24.0, 25.0)

# Gate buses, 0.2 um wide under the D windows
XN_BUS         = (13.60, 13.80)   # Metal3
XP_BUS         = (14.40, 14.60)   # Metal2
STACK          = 0.62
STACK_INSET    = 0.32      # TopVia1 0.42 um inside the pad's inner edge

# Drain collectors: Metal4 and Metal5 of 1 um (4 mA), three TopVia1 (4.2 mA)
# under a pad; the dp link on Metal5 of 1.2 um (2.4 mA)
COLLECTOR      = (21.5, 22.5)
LINK           = (24.8, 26.0)
DP_COLUMN      = (-9.9, -8.4)
DN_STACK       = (6.1, 8.9)
RIGHT_COLUMN   = (10.55, 11.95)


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def on_grid(value):
    return round(round(value / GRID) * GRID, 4)


def vias(cell, lower, x1, y1, x2, y2, margin=None):
    """Vias above one metal, filling a box, on the 5 nm grid; returns the count.

    One row or column keeps the plain space; a two-dimensional array takes the
    wider array space. The margin may differ along x and y.
    """
    layer, size, line_space, array_space, enclosure = VIA[lower]
    margin = enclosure if margin is None else margin
    margin_x, margin_y = margin if isinstance(margin, tuple) else (margin, margin)

    def fit(low, high, space, margin):
        return max(0, math.floor((high - low - 2 * margin + space) / (size + space) + 1e-6))

    space = line_space
    columns, rows = fit(x1, x2, space, margin_x), fit(y1, y2, space, margin_y)
    if columns > 1 and rows > 1:
        space = array_space
        columns, rows = fit(x1, x2, space, margin_x), fit(y1, y2, space, margin_y)
    if columns == 0 or rows == 0:
        raise ValueError(f"no via above {lower} in {x1:.3f} {y1:.3f} {x2:.3f} {y2:.3f}")

    def start(low, high, count):
        slack = (high - low) - count * size - (count - 1) * space
        return on_grid(low + math.floor(round(slack / 2 / GRID, 6)) * GRID)

    left, bottom = start(x1, x2, columns), start(y1, y2, rows)
    for column in range(columns):
        for row in range(rows):
            x = left + column * (size + space)
            y = bottom + row * (size + space)
            rect(cell, layer, x, y, x + size, y + size)
    return columns * rows


def stack(cell, x1, y1, x2, y2, bottom, top):
    """Metal on every level from bottom to top over the box, and vias between."""
    levels = ORDER[ORDER.index(bottom):ORDER.index(top) + 1]
    for name in levels:
        rect(cell, name, x1, y1, x2, y2)
    for lower in levels[:-1]:
        vias(cell, lower, x1, y1, x2, y2)


def column(cell, centre, width, y1, y2, metals):
    """A vertical strip on several metals, one via column between each pair."""
    left, right = on_grid(centre - width / 2), on_grid(centre + width / 2)
    for name in metals:
        rect(cell, name, left, y1, right, y2)
    for lower in metals[:-1]:
        vias(cell, lower, left, y1, right, y2, margin=(0.0, 0.05))


def pad(cell, net, bottom):
    """TopMetal1 filling a window, 2.2 um tall."""
    left, right = WINDOWS[net]
    rect(cell, "TopMetal1", left, bottom, right, bottom + PAD_HEIGHT)
    return ("TopMetal1", left, bottom, right, bottom + PAD_HEIGHT)


def centres():
    first = -(len(ROW) - 1) / 2 * ROW_PITCH
    return [(kind, first + index * ROW_PITCH) for index, kind in enumerate(ROW)]


def strip_x(centre, index):
    """Strip 0 to 4 from right to left; even strips are sources."""
    return centre + 2 * STRIP_PITCH - index * STRIP_PITCH


# ------------------------------------------------------------------------------
# Pair row
# ------------------------------------------------------------------------------

def row(layout, cell):
    bottom = ROW_BOTTOM
    halves = {"A": [], "B": []}
    for kind, centre in centres():
        params = DUMMY if kind == "D" else HALF
        device(layout, cell, "rfnmos", params, centre + ORIGIN_SHIFT, bottom, rotation=1)
        if kind == "D":
            # Dummy: strips, gate and guard ring joined on Metal1
            rect(cell, "Metal1", centre - DUMMY_PLATE[0], bottom + GUARD_BOTTOM,
                 centre + DUMMY_PLATE[0], bottom + DUMMY_PLATE[1])
        else:
            halves[kind].append(centre)
            half(cell, kind, centre)
    return halves


def half(cell, kind, centre):
    bottom = ROW_BOTTOM

    # Sources down to the strap on Metal5
    for index in (0, 2, 4):
        x = strip_x(centre, index)
        top = bottom + SOURCE_STACK
        column(cell, x, STACK_WIDTH, bottom + STRIP_SPAN[0], top, ["Metal2", "Metal3", "Metal4", "Metal5"])
        rect(cell, "Metal5", x - DROP / 2, STRAP[1] - 0.1, x + DROP / 2, top)

    # Drains up to the collector on Metal4
    for index in (1, 3):
        x = strip_x(centre, index)
        column(cell, x, STACK_WIDTH, bottom + DRAIN_STACK, bottom + STRIP_SPAN[1], ["Metal2", "Metal3", "Metal4"])
        rect(cell, "Metal4", x - RISER / 2, bottom + DRAIN_STACK, x + RISER / 2, COLLECTOR[1])

    # Gate contact under the inner drain strip
    x = gate_x(centre)
    low, high = bottom + GATE_VIA[0], bottom + GATE_VIA[1]
    rect(cell, "Metal1", x - PATCH_HALF, bottom + GATE_PATCH[0], x + PATCH_HALF, bottom + GATE_PATCH[1])
    rect(cell, VIA["Metal1"][0], x - VIA_HALF, low, x + VIA_HALF, high)
    if kind == "A":
        # On up to Metal3, to pass over the xp bus
        rect(cell, "Metal2", x - STUB_WIDTH / 2, bottom + STUB_TOP - STUB_PATCH,
             x + STUB_WIDTH / 2, bottom + STUB_TOP)
        rect(cell, VIA["Metal2"][0], x - VIA_HALF, low, x + VIA_HALF, high)


def gate_x(centre):
    """The inner drain strip's x, towards the axis."""
    return centre - STRIP_PITCH if centre > 0 else centre + STRIP_PITCH


# ------------------------------------------------------------------------------
# Gate buses
# ------------------------------------------------------------------------------
# xn joins the outer halves and crosses both D windows; xp leaves the inner
# halves to the left and crosses the dp window. Both run straight through.

def gates(cell, halves):
    stub_top = ROW_BOTTOM + STUB_TOP

    # xp on Metal2, stubs from the inner halves
    stubs = [gate_x(centre) for centre in halves["B"]]
    left = WINDOWS["xp"][1] - STACK_INSET - STACK
    rect(cell, "Metal2", left, XP_BUS[0], max(stubs) + STUB_WIDTH / 2, XP_BUS[1])
    for x in stubs:
        rect(cell, "Metal2", x - STUB_WIDTH / 2, XP_BUS[0], x + STUB_WIDTH / 2, stub_top)
    xp = gate_pad(cell, "xp", left, XP_BUS, "Metal2")

    # xn on Metal3, stubs from the outer halves over the xp bus
    stubs = [gate_x(centre) for centre in halves["A"]]
    right = WINDOWS["xn"][0] + STACK_INSET + STACK
    rect(cell, "Metal3", min(stubs) - STUB_WIDTH / 2, XN_BUS[0], right, XN_BUS[1])
    for x in stubs:
        rect(cell, "Metal3", x - STUB_WIDTH / 2, XN_BUS[0], x + STUB_WIDTH / 2, stub_top)
    xn = gate_pad(cell, "xn", right - STACK, XN_BUS, "Metal3")
    return xp, xn


def gate_pad(cell, net, left, bus, metal):
    """Single-via stack from the bus up to TopMetal1 at the window's inner edge."""
    middle = (bus[0] + bus[1]) / 2
    bottom = on_grid(middle - STACK / 2)
    stack(cell, left, bottom, left + STACK, bottom + STACK, metal, "Metal5")
    vias(cell, "Metal5", left, bottom, left + STACK, bottom + STACK)
    return pad(cell, net, on_grid(middle - PAD_HEIGHT / 2))


# ------------------------------------------------------------------------------
# Drain collectors
# ------------------------------------------------------------------------------
# dn collects the inner halves and rises at the dn window. dp collects the left
# outer half at the dp window and brings the right one over on Metal5, above
# the dn pad.

def collector(cell, x1, x2):
    low, high = COLLECTOR
    rect(cell, "Metal4", x1, low, x2, high)
    rect(cell, "Metal5", x1, low, x2, high)
    vias(cell, "Metal4", x1, low, x2, high)


def drains(cell, halves):
    low, high = COLLECTOR
    reach = STRIP_PITCH + RISER / 2

    # dn
    inner = sorted(halves["B"])
    collector(cell, inner[0] - reach, DN_STACK[1])
    vias(cell, "Metal5", DN_STACK[0], low, DN_STACK[1], high)
    dn = pad(cell, "dn", on_grid((low + high) / 2 - PAD_HEIGHT / 2))

    # dp, left half
    left, right = sorted(halves["A"])
    collector(cell, left - reach, DP_COLUMN[1])
    rect(cell, "Metal5", DP_COLUMN[0], low, DP_COLUMN[1], LINK[1])

    # dp, right half and link
    collector(cell, right - reach, right + reach)
    rect(cell, "Metal5", RIGHT_COLUMN[0], low, RIGHT_COLUMN[1], LINK[1])
    rect(cell, "Metal5", DP_COLUMN[0], LINK[0], RIGHT_COLUMN[1], LINK[1])
    vias(cell, "Metal5", DP_COLUMN[0], LINK[0], WINDOWS["dp"][1] - 0.1, LINK[1])
    dp = pad(cell, "dp", on_grid((LINK[0] + LINK[1]) / 2 - PAD_HEIGHT / 2))
    return dp, dn


# ------------------------------------------------------------------------------
# Tail
# ------------------------------------------------------------------------------

def tail(layout, cell):
    bottom, top = TAIL_BOTTOM, TAIL_BOTTOM + TAIL_FINGER
    device(layout, cell, "nmos", TAIL, TAIL_LEFT, bottom)

    # Gate bar
    first = TAIL_LEFT + POLY_FIRST
    last = first + (TAIL_STRIPS - 2) * TAIL_PITCH + POLY_LENGTH
    rect(cell, POLY, first, bottom - POLY_OVERHANG - POLY_BAR, last, bottom - POLY_OVERHANG)
    pitch = CONTACT_SIZE + CONTACT_SPACE
    count = int((last - first - 2 * 0.07 + CONTACT_SPACE) // pitch)
    start = on_grid(math.floor(((first + last - (count * pitch - CONTACT_SPACE)) / 2) / GRID) * GRID)
    for index in range(count):
        x = start + index * pitch
        rect(cell, CONTACT, x, bottom - GATE_CONTACT[0], x + CONTACT_SIZE, bottom - GATE_CONTACT[1])
    rect(cell, "Metal1", NBIAS_DROP[0], bottom - GATE_METAL[0], last + 0.05, bottom - GATE_METAL[1])

    # Strips: sources down to the ground rail, drains up to the strap
    for index in range(TAIL_STRIPS):
        centre = TAIL_LEFT + STRIP_FIRST + index * TAIL_PITCH
        column(cell, centre, TAIL_STRIP, bottom, top, ["Metal1", "Metal2"])
        if index % 2:
            column(cell, centre, TAIL_STRIP, top - TAIL_METAL3, STRAP[1], ["Metal2", "Metal3"])
            column(cell, centre, TAIL_STRIP, STRAP[0], STRAP[1], ["Metal3", "Metal4"])
        else:
            column(cell, centre, TAIL_STRIP, GROUND_RAIL[0] + 0.2, bottom + TAIL_METAL3, ["Metal2", "Metal3"])
            rect(cell, "Metal2", centre - TAIL_STRIP / 2, GROUND_RAIL[1] - 0.1,
                 centre + TAIL_STRIP / 2, bottom)

    # Tail strap
    rect(cell, "Metal4", -STRAP_HALF, STRAP[0], STRAP_HALF, STRAP[1])
    rect(cell, "Metal5", -STRAP_HALF, STRAP[0], STRAP_HALF, STRAP[1])
    vias(cell, "Metal4", -STRAP_HALF, STRAP[0], STRAP_HALF, STRAP[1])

    # Bias out to the left edge
    left, right = NBIAS_DROP
    vias(cell, "Metal1", left, bottom - GATE_METAL[0], right, bottom - GATE_METAL[1], margin=0.03)
    rect(cell, "Metal2", left, NBIAS_TURN - 0.4, right, bottom - GATE_METAL[1])
    vias(cell, "Metal2", left, NBIAS_TURN - 0.4, right, NBIAS_TURN)
    rect(cell, "Metal3", left, NBIAS_TRACK[0], right, NBIAS_TURN)
    rect(cell, "Metal3", -EDGE, NBIAS_TRACK[0], right, NBIAS_TRACK[1])
    stack(cell, -EDGE, NBIAS_TRACK[0], -EDGE + NBIAS_PIN, NBIAS_TRACK[1], "Metal3", "Metal4")


# ------------------------------------------------------------------------------
# Ground
# ------------------------------------------------------------------------------

def ground(cell):
    # Rail and edge pads. The rail's Via1 stop short of the pad stacks, whose
    # own arrays would land on them off pitch.
    for name in ("Metal1", "Metal2"):
        rect(cell, name, -EDGE, GROUND_RAIL[0], EDGE, GROUND_RAIL[1])
    inner = SUPPLY_PAD[0] - 0.5
    vias(cell, "Metal1", -inner, GROUND_RAIL[0], inner, GROUND_RAIL[1])
    pads = []
    for sign in (-1, 1):
        left, right = sorted((sign * SUPPLY_PAD[0], sign * EDGE))
        top = SUPPLY_PAD[1] + PAD_HEIGHT
        stack(cell, left, GROUND_RAIL[0], right, top, "Metal1", "Metal2")
        stack(cell, left, SUPPLY_PAD[1], right, top, "Metal2", "Metal5")
        vias(cell, "Metal5", left, SUPPLY_PAD[1], right, top, margin=0.42)
        rect(cell, "TopMetal1", left, SUPPLY_PAD[1], right, top)
        pads.append(("TopMetal1", left, SUPPLY_PAD[1], right, top))

    # Guard rings out to the rail at both ends of the row
    outer = (len(ROW) - 1) / 2 * ROW_PITCH + GUARD_OUTER - 0.05
    for sign in (-1, 1):
        left, right = sorted((sign * outer, sign * RING_COLUMN[1]))
        rect(cell, "Metal1", left, RING_LINK[0], right, RING_LINK[1])
        left, right = sorted((sign * RING_COLUMN[0], sign * RING_COLUMN[1]))
        rect(cell, "Metal1", left, GROUND_RAIL[0], right, RING_LINK[1])
    return pads


# ------------------------------------------------------------------------------
# Block
# ------------------------------------------------------------------------------

def draw(layout):
    cell = layout.create_cell("ilfd_pair")
    halves = row(layout, cell)
    xp, xn = gates(cell, halves)
    dp, dn = drains(cell, halves)
    tail(layout, cell)
    vss = ground(cell)

    pins = {
        "dp":    [dp],
        "dn":    [dn],
        "xp":    [xp],
        "xn":    [xn],
        "nbias": [("Metal4", -EDGE, NBIAS_TRACK[0], -EDGE + NBIAS_PIN, NBIAS_TRACK[1])],
        "vss":   vss,
        "tail":  [("Metal5", -STRAP_HALF, STRAP[0], STRAP_HALF, STRAP[1])],
    }
    pins = {net: [(name, *(round(value, 3) for value in corners)) for name, *corners in boxes]
            for net, boxes in pins.items()}
    for net, boxes in pins.items():
        name, x1, y1, x2, y2 = boxes[0]
        label(cell, name, net, (x1 + x2) / 2, (y1 + y2) / 2)
    return cell, pins
