# ==============================================================================
# trim.py  --  switched cap_cmim trim bank of the tank
# ==============================================================================

from common import DBU, METALS, device, label, rect, via_array, via_stack

# ------------------------------------------------------------------------------
# Sizes, as in spice/ilfd_trim.spice (um)
# ------------------------------------------------------------------------------
# Cap sides are rounded to the 5 nm drawing grid. D has no fixed cap: the
# extracted wiring on D took its place.
FIXED_X_CAP   = 6.65            # XCFX, xp to xn
UNIT_D_CAP    = 2.3             # XCDP, XCDN
UNIT_X_CAP    = 3.8             # XCXP, XCXN
SWITCH_D      = (12.0, 4)       # XSD w, ng
SWITCH_X      = (32.0, 10)      # XSX w, ng
BIAS_RES      = (0.5, 8.3)      # XRDP .. XRXN, rhigh w, l
INVERTER_P    = 1.0             # XIP0 .. XIP2 w
INVERTER_N    = 0.5             # XIN0 .. XIN2 w
GATE_LENGTH   = 0.13

# Units bottom to top: the binary groups share the stack's middle.
UNIT_CODES    = [2, 1, 2, 0, 2, 1, 2]

# ------------------------------------------------------------------------------
# Floor plan (um, distances from the axis unless noted)
# ------------------------------------------------------------------------------
D_WINDOW      = (6.0, 10.0)
X_WINDOW      = (18.0, 23.0)
SHIELD_WINDOW = (13.0, 15.0)
D_CENTRE      = 8.0
X_CENTRE      = 20.5
LANDING       = 1.9             # TopMetal1 under a TopVia2 of the core's bus
EDGE          = 33.5            # block half width
SUPPLY_PAD    = 4.0
TM1_SPACE     = 1.64

RES_X         = 17.3            # centre of XRXP
RES_D         = 11.05           # centre of XRDP
CB_BUS        = {0: 13.6, 1: 14.6, 2: 15.6}
CODE_BUS      = {0: 0.6, 1: 0.0, 2: -0.6}    # x, not mirrored
VSS_LINE      = 5.3
BUS_WIDTH     = 0.3

UNIT_PITCH    = 9.83            # rhigh with its heads and EXTBlock space
UNIT_CENTRE   = 3.5             # caps' centre in a unit
SWITCH_X_Y    = 0.3             # XSX active bottom in a unit
RES_Y         = 0.6             # rhigh body bottom in a unit
DUMMY_STRIP   = (0.6, 2.0)      # Metal5 tie strip of a dummy cap, above its MIM
TIE_X         = 3.0             # switch substrate ties, inner edge

CHANNEL_CODE  = {0: 5.9, 1: 7.1, 2: 8.3}     # y, Metal3 code tracks
CHANNEL_CB    = {0: 6.5, 1: 7.7, 2: 8.9}     # y, Metal4 inverted-code tracks
INVERTER_X    = {0: -12.0, 1: -9.8, 2: -7.6}  # x
STACK_BOTTOM  = 9.8             # bottom dummy, above the channel
CROSSING      = ("Metal3", 0.2) # XCFX's xn lead across the D windows

GRID          = 0.005
MIM_MIN       = 1.14
VIA_PAD       = 0.38            # square landing pads, Metal1 to Metal5
TOP_VIA       = (125, 0)
MIM           = (36, 0)
POLY          = (5, 0)
CONT          = (6, 0)
NWELL         = (31, 0)


def snap(value):
    return round(value / GRID) * GRID


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def shapes(instance, layer_pair):
    """Boxes of one layer of a placed kit cell, in the parent's um."""
    layout = instance.cell.layout()
    index = layout.find_layer(*layer_pair)
    if index is None:
        return []
    target = layout.cell(instance.cell_index)
    boxes = [s.bbox().transformed(instance.trans).to_dtype(DBU)
             for s in target.each_shape(index) if not s.is_text()]
    return sorted(boxes, key=lambda box: (box.left, box.bottom))


def side_rect(cell, name, side, distance1, y1, distance2, y2):
    """Rectangle given by distances from the axis, on the left (-1) or right (+1)."""
    return rect(cell, name, side * distance1, y1, side * distance2, y2)


def pad_stack(cell, x, y, bottom, top):
    """Single vias from bottom to top metal, centred at (x, y)."""
    names = list(METALS)
    half = VIA_PAD / 2
    for name in names[names.index(bottom):names.index(top) + 1]:
        rect(cell, name, x - half, y - half, x + half, y + half)
    for low, high in zip(names[names.index(bottom):names.index(top)],
                         names[names.index(bottom) + 1:names.index(top) + 1]):
        via_array(cell, (low, high), x - half, y - half, x + half, y + half)


def strip_vias(cell, x, y1, y2):
    """Via1 column on a 0.16 um source or drain strip, with its Metal1 widening."""
    count = int((y2 - y1 - 0.19) / 0.41) + 1
    used = 0.19 + (count - 1) * 0.41
    start = y1 + (y2 - y1 - used) / 2
    rect(cell, "Metal1", x - 0.105, start - 0.05, x + 0.105, start + used + 0.05)
    for index in range(count):
        bottom = start + index * 0.41
        rect(cell, (19, 0), x - 0.095, bottom, x + 0.095, bottom + 0.19)


def um_text(value):
    return f"{snap(value):.3f}u"


def switch_rows(y0):
    """Bottom and top of the X and the D switch fingers in a unit at y0."""
    x_bottom = y0 + SWITCH_X_Y
    x_top = x_bottom + SWITCH_X[0] / SWITCH_X[1]
    d_bottom = x_top + 0.72
    d_top = d_bottom + SWITCH_D[0] / SWITCH_D[1]
    return x_bottom, x_top, d_bottom, d_top


def cap_landing(cell, cap):
    """A cap's TopMetal1 top plate, grown to a landing where it is smaller."""
    plate = shapes(cap, METALS["TopMetal1"])[0]
    if min(plate.width(), plate.height()) >= LANDING - 1e-9:
        return (plate.left, plate.bottom, plate.right, plate.top)
    centre = shapes(cap, MIM)[0].center()
    x1, y1 = snap(centre.x - LANDING / 2), snap(centre.y - LANDING / 2)
    rect(cell, "TopMetal1", x1, y1, x1 + LANDING, y1 + LANDING)
    return (x1, y1, x1 + LANDING, y1 + LANDING)


def lead_landing(cell, x1, y_centre, bottom):
    """Landing from x1 rightward, for a lead on metal bottom ending at its centre."""
    x, y1 = x1 + LANDING / 2, snap(y_centre - LANDING / 2)
    if bottom != "Metal5":
        pad_stack(cell, x, y_centre, bottom, "Metal5")
    rect(cell, "Metal5", x - 0.31, y_centre - 0.31, x + 0.31, y_centre + 0.31)
    rect(cell, TOP_VIA, x - 0.21, y_centre - 0.21, x + 0.21, y_centre + 0.21)
    rect(cell, "TopMetal1", x1, y1, x1 + LANDING, y1 + LANDING)
    return (x1, y1, x1 + LANDING, y1 + LANDING)


# ------------------------------------------------------------------------------
# Trim unit
# ------------------------------------------------------------------------------

def draw_unit(layout, cell, y0, code, dummy):
    """One unit with its bottom at y0; a dummy shorts every device.

    Returns the unit's TopMetal1 landings by net.
    """
    centre = y0 + UNIT_CENTRE
    half_d, half_x = UNIT_D_CAP / 2, UNIT_X_CAP / 2

    width_x, fingers_x = SWITCH_X
    width_d, fingers_d = SWITCH_D
    x_bottom, x_top, d_bottom, d_top = switch_rows(y0)

    # Substrate ties run beside the switches rather than between units, which
    # keeps the unit pitch 0.95 um shorter.
    for side in (-1, 1):
        device(layout, cell, "ptap1", {"w": "0.4u", "l": um_text(d_top - x_bottom)},
               side * (TIE_X + 0.2) - 0.2, x_bottom)
        side_rect(cell, "Metal1", side, TIE_X + 0.2, x_top + 0.18, VSS_LINE + 0.25, x_top + 0.4)
        rect(cell, (19, 0), side * VSS_LINE - 0.095, x_top + 0.195, side * VSS_LINE + 0.095,
             x_top + 0.385)

    # switches and their shared gate bar
    switch_x = device(layout, cell, "nmos",
                      {"w": um_text(width_x), "l": um_text(GATE_LENGTH), "ng": str(fingers_x)},
                      -snap((fingers_x * 0.51 + 0.3) / 2), x_bottom)
    switch_d = device(layout, cell, "nmos",
                      {"w": um_text(width_d), "l": um_text(GATE_LENGTH), "ng": str(fingers_d)},
                      -snap((fingers_d * 0.51 + 0.3) / 2), d_bottom)
    gates_x = shapes(switch_x, POLY)
    rect(cell, POLY, gates_x[0].left, x_top + 0.12, gates_x[-1].right, x_top + 0.6)

    # The gate contact sits in the 0.72 um gap between the two switches, so its
    # Metal1 is kept to 0.22 um height to clear both rows of strips.
    gate_y = x_top + 0.29
    gate_x = 0.0 if dummy else CODE_BUS[code]
    rect(cell, CONT, gate_x - 0.08, gate_y - 0.08, gate_x + 0.08, gate_y + 0.08)
    if dummy:
        rect(cell, "Metal1", -VSS_LINE - 0.25, x_top + 0.18, VSS_LINE + 0.25, x_top + 0.4)
    else:
        rect(cell, "Metal1", gate_x - 0.22, x_top + 0.18, gate_x + 0.22, x_top + 0.4)
        rect(cell, (19, 0), gate_x - 0.095, gate_y - 0.095, gate_x + 0.095, gate_y + 0.095)
        pad_stack(cell, gate_x, gate_y, "Metal2", "Metal3")

    # straps: p-side nodes leave left, n-side nodes right
    strips_x = shapes(switch_x, (8, 0))
    strips_d = shapes(switch_d, (8, 0))
    straps = [
        (strips_x[0::2], x_bottom + 1.73, x_top - 0.15,         -1, 3.5),
        (strips_x[1::2], x_bottom + 0.1,  x_bottom + 1.47,      1,  3.5),
        (strips_d[0::2], d_bottom + 0.1,  d_bottom + 1.37,      -1, 2.3),
        (strips_d[1::2], d_bottom + 1.63, d_top - 0.1,          1,  2.3),
    ]
    exits = []
    for strips, y1, y2, side, reach in straps:
        for strip in strips:
            strip_vias(cell, strip.center().x, y1 + 0.08, y2 - 0.08)
        inner = strips[0].center().x - 0.145 if side > 0 else strips[-1].center().x + 0.145
        if dummy:
            reach = VSS_LINE + 0.25
        rect(cell, "Metal2", min(inner, side * reach), y1, max(inner, side * reach), y2)
        exits.append((y1 + y2) / 2)

    # caps and their landings
    landings = {}
    for side in (-1, 1):
        for window, size, distance in (("d", UNIT_D_CAP, D_CENTRE), ("x", UNIT_X_CAP, X_CENTRE)):
            origin = snap(distance - size / 2)
            x = -origin - size if side < 0 else origin
            cap = device(layout, cell, "cmim", {"w": um_text(size), "l": um_text(size)},
                         x, snap(centre - size / 2))
            landings[window + ("p" if side < 0 else "n")] = cap_landing(cell, cap)

    if dummy:
        return draw_dummy_ties(layout, cell, y0, centre, landings)

    # X switch nodes on Metal4, under the D cap plate that shields them from the D bus
    run_y = exits[0]
    for side, strap_y in ((-1, exits[0]), (1, exits[1])):
        pad_stack(cell, side * 3.25, strap_y, "Metal2", "Metal4")
        pad_stack(cell, side * (X_WINDOW[0] + 0.3), run_y, "Metal4", "Metal5")
        side_rect(cell, "Metal4", side, X_WINDOW[0] + 0.49, run_y - 0.2, 3.6, run_y + 0.2)
        if abs(strap_y - run_y) > 1e-6:
            side_rect(cell, "Metal4", side, 3.6, min(strap_y, run_y) - 0.2, 4.0,
                      max(strap_y, run_y) + 0.2)
        side_rect(cell, "Metal4", side, 3.06, strap_y - 0.2, 4.0, strap_y + 0.2)

    # D switch nodes: Metal5 tabs from the D cap plates
    d_plate = (D_CENTRE + half_d + 0.6, centre - half_d - 0.6, centre + half_d + 0.6)
    for side, strap_y in ((-1, exits[2]), (1, exits[3])):
        pad_stack(cell, side * 2.05, strap_y, "Metal2", "Metal5")
        side_rect(cell, "Metal5", side, 1.86, strap_y - 0.2, D_WINDOW[0] + 0.5, strap_y + 0.2)
        if strap_y + 0.2 > d_plate[2]:
            side_rect(cell, "Metal5", side, D_WINDOW[0] - 0.1, d_plate[2] - 0.4,
                      D_WINDOW[0] + 0.5, strap_y + 0.2)

    # bias resistors, switch node at the bottom, inverted code at the top
    width, length = BIAS_RES
    resistor_bottom = y0 + RES_Y
    resistor_top = resistor_bottom + length
    x_plate_bottom = centre - half_x - 0.6
    for side in (-1, 1):
        for distance in (RES_X, RES_D):
            device(layout, cell, "rhigh", {"w": um_text(width), "l": um_text(length)},
                   side * distance - width / 2, resistor_bottom)
            pad_stack(cell, side * distance, resistor_bottom - 0.28, "Metal1", "Metal5")
        side_rect(cell, "Metal5", side, RES_X - 0.2, resistor_bottom - 0.47, RES_X + 0.2,
                  x_plate_bottom + 0.45)
        side_rect(cell, "Metal5", side, RES_X - 0.2, x_plate_bottom + 0.05, X_WINDOW[0] + 0.2,
                  x_plate_bottom + 0.45)
        side_rect(cell, "Metal5", side, RES_D - 0.2, resistor_bottom - 0.47, RES_D + 0.2,
                  d_plate[1] + 0.4)
        side_rect(cell, "Metal5", side, RES_D + 0.2, d_plate[1], d_plate[0] - 0.25,
                  d_plate[1] + 0.4)

        bus = CB_BUS[code]
        stub_y = resistor_top + 0.28
        side_rect(cell, "Metal1", side, RES_D - 0.23, stub_y - 0.13, bus, stub_y + 0.13)
        side_rect(cell, "Metal1", side, bus, stub_y - 0.13, RES_X + 0.23, stub_y + 0.13)
        rect(cell, (19, 0), side * bus - 0.095, stub_y - 0.095, side * bus + 0.095,
             stub_y + 0.095)
    return landings


def draw_dummy_ties(layout, cell, y0, centre, landings):
    """Short every device of a dummy unit so that LVS drops it."""
    half_d, half_x = UNIT_D_CAP / 2, UNIT_X_CAP / 2

    # Caps on their window's net, both plates, so that LVS drops them. Each
    # landing grows up over a Metal5 strip from the bottom plate.
    low, high = DUMMY_STRIP
    for side in (-1, 1):
        for window, distance, half in (("d", D_CENTRE, half_d), ("x", X_CENTRE, half_x)):
            name = window + ("p" if side < 0 else "n")
            x1, y1, x2, _ = landings[name]
            strip = (centre + half + low, centre + half + high)
            side_rect(cell, "Metal5", side, distance - half - 0.6, strip[0],
                      distance + half + 0.6, strip[1])
            rect(cell, "TopMetal1", x1, y1, x2, strip[1])
            via_array(cell, ("Metal5", "TopMetal1"), x1, strip[0], x2, strip[1])
            landings[name] = (x1, y1, x2, strip[1])

    # resistors with both ends on a local substrate tie
    width, length = BIAS_RES
    resistor_bottom = y0 + RES_Y
    resistor_top = resistor_bottom + length
    for side in (-1, 1):
        for distance, toward in ((RES_X, -1), (RES_D, 1)):
            device(layout, cell, "rhigh", {"w": um_text(width), "l": um_text(length)},
                   side * distance - width / 2, resistor_bottom)
            line = distance + toward * 1.15
            side_rect(cell, "Metal1", side, line - 0.15, resistor_bottom - 0.41, line + 0.15,
                      resistor_top + 0.41)
            for y in (resistor_bottom - 0.41, resistor_top + 0.15):
                side_rect(cell, "Metal1", side, distance, y, line, y + 0.26)
            device(layout, cell, "ptap1", {"w": "0.4u", "l": "2u"}, side * line - 0.2,
                   resistor_bottom + 2.0)
    return landings


# ------------------------------------------------------------------------------
# Code inverters and supply rails
# ------------------------------------------------------------------------------

def draw_inverters(layout, cell):
    rect(cell, "Metal1", -EDGE, 0.0, EDGE, 0.6)
    rect(cell, "Metal1", -EDGE + SUPPLY_PAD + TM1_SPACE, 4.4, EDGE - SUPPLY_PAD - TM1_SPACE, 5.0)
    # The kit's sub! text sits at the tie's centre. Under a window Magic would
    # move it up onto the core's TopMetal2 bus and name that bus sub!.
    device(layout, cell, "ptap1", {"w": "6u", "l": "0.4u"}, -14.0, 0.1)
    rect(cell, NWELL, -13.4, 2.3, -6.4, 5.8)
    device(layout, cell, "ntap1", {"w": "1u", "l": "1u"}, -11.2, 4.4)

    for code, x in INVERTER_X.items():
        device(layout, cell, "nmos",
               {"w": um_text(INVERTER_N), "l": um_text(GATE_LENGTH), "ng": "1"}, x, 1.2)
        device(layout, cell, "pmos",
               {"w": um_text(INVERTER_P), "l": um_text(GATE_LENGTH), "ng": "1"}, x, 2.8)

        # gate, contacted left of the pair
        rect(cell, POLY, x + 0.34, 1.8, x + 0.47, 2.7)
        rect(cell, POLY, x - 0.55, 2.0, x + 0.47, 2.36)
        rect(cell, CONT, x - 0.45, 2.1, x - 0.29, 2.26)
        rect(cell, "Metal1", x - 0.6, 2.035, x - 0.14, 2.325)
        rect(cell, (19, 0), x - 0.465, 2.085, x - 0.275, 2.275)
        rect(cell, "Metal2", x - 0.56, 1.99, x - 0.18, CHANNEL_CODE[code] + 0.19)
        rect(cell, (29, 0), x - 0.465, CHANNEL_CODE[code] - 0.095, x - 0.275,
             CHANNEL_CODE[code] + 0.095)

        # sources to the rails, drains joined
        rect(cell, "Metal1", x + 0.07, 0.3, x + 0.23, 1.7)
        rect(cell, "Metal1", x + 0.07, 2.8, x + 0.23, 4.6)
        rect(cell, "Metal1", x + 0.58, 1.2, x + 0.74, 3.8)
        rect(cell, "Metal1", x + 0.555, 3.155, x + 0.765, 3.445)
        rect(cell, (19, 0), x + 0.565, 3.205, x + 0.755, 3.395)
        rect(cell, "Metal2", x + 0.47, 3.11, x + 0.85, CHANNEL_CB[code] + 0.19)
        pad_stack(cell, x + 0.66, CHANNEL_CB[code], "Metal2", "Metal4")


# ------------------------------------------------------------------------------
# Block
# ------------------------------------------------------------------------------

def draw(layout):
    for size in (FIXED_X_CAP, UNIT_D_CAP, UNIT_X_CAP):
        if size < MIM_MIN:
            raise ValueError(f"cap_cmim side {size} um is under the kit's {MIM_MIN} um")
    cell = layout.create_cell("ilfd_trim")
    pins = {name: [] for name in
            ("dp", "dn", "xp", "xn", "code0", "code1", "code2", "vdd", "vss")}

    # supply pads, vss outermost
    for side in (-1, 1):
        vss = (side * EDGE, 0.0, side * (EDGE - SUPPLY_PAD), 2.6)
        vdd = (side * (EDGE - SUPPLY_PAD - TM1_SPACE), 2.8,
               side * (EDGE - 2 * SUPPLY_PAD - TM1_SPACE), 5.4)
        for name, (x1, y1, x2, y2) in (("vss", vss), ("vdd", vdd)):
            x1, x2 = sorted((x1, x2))
            via_stack(cell, x1, y1, x2, y2, "Metal1", "TopMetal1")
            pins[name].append(("TopMetal1", x1, y1, x2, y2))

    draw_inverters(layout, cell)

    # code and inverted-code tracks
    for code in (0, 1, 2):
        y = CHANNEL_CODE[code]
        rect(cell, "Metal3", -EDGE, y - 0.15, CODE_BUS[code] + BUS_WIDTH / 2, y + 0.15)
        pins[f"code{code}"].append(("Metal3", -EDGE, y - 0.15, -EDGE + 1.0, y + 0.15))
        y = CHANNEL_CB[code]
        rect(cell, "Metal4", -CB_BUS[code] - 0.19, y - 0.15, CB_BUS[code] + 0.19, y + 0.15)
        for side in (-1, 1):
            pad_stack(cell, side * CB_BUS[code], y, "Metal2", "Metal4")

    # unit stack between two dummies, above the code channel
    first = STACK_BOTTOM
    count = len(UNIT_CODES) + 2
    for index in range(count):
        y0 = first + index * UNIT_PITCH
        dummy = index in (0, count - 1)
        code = None if dummy else UNIT_CODES[index - 1]
        for name, box in draw_unit(layout, cell, y0, code, dummy).items():
            pins[name].append(("TopMetal1", *box))
    last = first + (count - 1) * UNIT_PITCH

    # fixed cap, in a row above the stack
    fixed_x = snap(FIXED_X_CAP)
    mim_bottom = last + UNIT_PITCH + 0.6

    # XCFX as near the axis as its top plate, a TopMetal1 space clear of the
    # shield window, allows; xn crosses both D windows on one line at the top
    size = {"w": um_text(fixed_x), "l": um_text(fixed_x)}
    plate = layout.create_cell("cmim", "SG13_dev", size)
    reach = plate.dbbox_per_layer(layout.find_layer(*METALS["TopMetal1"])).right
    origin = snap(-SHIELD_WINDOW[1] - TM1_SPACE - reach)
    if origin - 0.6 < -EDGE:
        raise ValueError(f"XCFX of {fixed_x} um is wider than the block")
    cap = device(layout, cell, "cmim", size, origin, mim_bottom)
    x1, y1, x2, y2 = cap_landing(cell, cap)
    x1, x2 = max(x1, -X_WINDOW[1]), min(x2, -X_WINDOW[0])
    if x2 - x1 < LANDING:
        raise ValueError(f"XCFX top plate leaves {x2 - x1:.3f} um in the xp window")
    pins["xp"].append(("TopMetal1", x1, y1, x2, y2))

    metal, width = CROSSING
    plate_right = origin + fixed_x + 0.6
    crossing = snap(mim_bottom + fixed_x + 0.6 - VIA_PAD / 2)
    pad_stack(cell, plate_right - VIA_PAD / 2, crossing, metal, "Metal5")
    rect(cell, metal, plate_right - VIA_PAD, crossing - width / 2, X_WINDOW[0] + LANDING / 2,
         crossing + width / 2)
    pins["xn"].append(("TopMetal1", *lead_landing(cell, X_WINDOW[0], crossing, metal)))

    # vertical buses, up to the last real unit
    top_unit = last - UNIT_PITCH
    for code in (0, 1, 2):
        x = CODE_BUS[code]
        rect(cell, "Metal3", x - BUS_WIDTH / 2, CHANNEL_CODE[code] - 0.15, x + BUS_WIDTH / 2,
             switch_rows(top_unit)[1] + 0.7)
        for side in (-1, 1):
            x = side * CB_BUS[code]
            rect(cell, "Metal2", x - BUS_WIDTH / 2, CHANNEL_CB[code] - 0.19, x + BUS_WIDTH / 2,
                 top_unit + RES_Y + BIAS_RES[1] + 0.45)
    for side in (-1, 1):
        side_rect(cell, "Metal2", side, VSS_LINE - 0.25, 0.0, VSS_LINE + 0.25,
                  switch_rows(last)[3])
        via_array(cell, ("Metal1", "Metal2"), side * VSS_LINE - 0.25, 0.0,
                  side * VSS_LINE + 0.25, 0.6)

    # labels, one on every piece
    pins = {name: [(metal, *(round(value, 3) for value in box)) for metal, *box in boxes]
            for name, boxes in pins.items()}
    for name, boxes in pins.items():
        for metal, x1, y1, x2, y2 in boxes:
            label(cell, metal, name, (x1 + x2) / 2, (y1 + y2) / 2)
    return cell, pins
