# ==============================================================================
# injectors.py  --  PMOS and NMOS injectors with their bias replicas
# ==============================================================================

import pya

from common import DBU, METALS, device, label, placed_box, rect, um, via_stack

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
PMOS_INJECTOR   = {"w": "16u",  "l": "0.13u", "ng": "8"}     # XMP
NMOS_INJECTOR   = {"w": "8u",   "l": "0.13u", "ng": "4"}     # XMN
PMOS_REPLICA    = {"w": "120u", "l": "0.13u", "ng": "12"}    # XMPR
PMOS_SINK       = {"w": "1.6u", "l": "0.13u", "ng": "1"}     # XMPS
NMOS_REPLICA    = {"w": "120u", "l": "0.13u", "ng": "24"}    # XMNR
NMOS_SINK       = {"w": "3.2u", "l": "0.13u", "ng": "1"}     # XMNS
GATE_CAP_P      = {"w": "14u",  "l": "14u"}                  # XCP
GATE_CAP_N      = {"w": "10u",  "l": "10u"}                  # XCN
SHIFT_CAP       = {"w": "12u",  "l": "12u"}                  # XCSA, XCSB
WELL_FEED       = {"w": "0.5u", "l": "40u"}                  # XRW
GATE_FEED_P     = {"w": "0.5u", "l": "2u"}                   # XRP
GATE_FEED_N     = {"w": "0.5u", "l": "4u"}                   # XRN
SHIFT_FEED      = {"w": "0.5u", "l": "8u"}                   # XRSA, XRSB

# Draw the RF devices without their Metal2 strip covers. Metal2 then goes only
# on each strip's own side, which halves the dp to dn capacitance inside XMP.
RF_OPTIONS      = {"Met2Cont": "No"}

# ------------------------------------------------------------------------------
# Layers and rules
# ------------------------------------------------------------------------------
ACTIV           = (1, 0)
GATPOLY         = (5, 0)
CONT            = (6, 0)
PSD             = (14, 0)
NWELL           = (31, 0)
VIA1            = (19, 0)
MIM             = (36, 0)
POLYRES         = (128, 0)

CONTACT_SIZE    = 0.16
CONTACT_SPACE   = 0.20
CONTACT_MARGIN  = 0.07
VIA_SIZE        = 0.19
TOP_METAL_SPACE = 1.64

# ------------------------------------------------------------------------------
# Frame
# ------------------------------------------------------------------------------
# Lengths in um, in the block's frame; windows are the core's TopMetal2 buses.
WINDOW_D        = (6.0, 10.0)
HALF_WIDTH      = 53.14
PAD_WIDTH       = 4.0
PAD_HEIGHT      = 2.2
VSS_RAIL        = (0.3, 1.3)
NBIAS_TRACK     = (0.5, 1.1)     # Metal4 over the vss rail
GN_TRACK        = (3.0, 3.6)     # Metal5
NSHIFT_HEIGHT   = 0.4
GP_HEIGHT       = 0.4
RAIL_HEIGHT     = 1.0

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------
NMOS_BOTTOM     = 5.5
CAP_BOTTOM      = 11.5           # MIM of XCSA and XCSB
CAP_INSET       = 1.2            # MIM edge from the axis
PMOS_GAP        = 0.9            # Metal5 plates to XMP
FEED_GAP        = 0.8            # XMP n-well to XRW
RAIL_GAP        = 0.7            # XRW to the vdd rail
NMOS_REACH      = 2.6            # XMN source and drain bars from the axis
PMOS_REACH      = 2.9            # XMP drain bars from the axis
DRAIN_STACK     = (3.3, 5.3)     # XMP drain stacks from the axis
SHIFT_FEED_X    = 15.0           # XRSA body centre, mirrored for XRSB
GATE_CAP_N_X    = -35.5          # XCN MIM left edge
GATE_CAP_P_X    = 25.5           # XCP MIM left edge
GATE_CAP_Y      = 4.5
INPUT_STACK     = 2.0            # TopMetal1 to Metal3 under the input caps
FEED_N_X        = -39.95         # XRN body centre
FEED_P_X        = 25.85          # XRP body centre
REPLICA_N_Y     = 16.0           # XMNR active bottom
REPLICA_P_X     = 27.6           # XMPR active left edge
SINK_N_X        = -44.5          # XMNS active left edge
SINK_P_X        = 41.0           # XMPS active left edge
SINK_BOTTOM     = 2.9
VDD_SPINE       = (-42.0, -41.2)
GP_SPINE        = (24.0, 24.4)
PBIAS_SPINE     = (41.9, 42.3)


# ------------------------------------------------------------------------------
# Kit cells
# ------------------------------------------------------------------------------

def place(layout, cell, name, params, rotation=0):
    return device(layout, cell, name, params, 0, 0, rotation)


def shift(instance, dx, dy):
    instance.transform(pya.Trans(um(dx), um(dy)))


def shapes(instance, spec):
    """Boxes of one layer of a placed kit cell, in the parent's um."""
    layout = instance.cell.layout()
    if spec in METALS:
        spec = METALS[spec]
    index = layout.find_layer(*spec)
    if index is None:
        return []
    found = []
    iterator = layout.cell(instance.cell_index).begin_shapes_rec(index)
    while not iterator.at_end():
        box = iterator.shape().bbox().transformed(iterator.trans())
        found.append(box.transformed(instance.trans).to_dtype(DBU))
        iterator.next()
    return found


def layer_box(instance, spec):
    """Bounding box of one layer of a placed kit cell, in um."""
    total = pya.DBox()
    for box in shapes(instance, spec):
        total += box
    return total


def heads(instance):
    """Metal1 ends of a resistor, bottom to top, then left to right."""
    return sorted(shapes(instance, "Metal1"), key=lambda box: (box.center().y, box.center().x))


# ------------------------------------------------------------------------------
# Small shapes
# ------------------------------------------------------------------------------

def contacts(cell, x1, y1, x2, y2):
    """Cont array centred in a box that already leaves the enclosures out."""
    pitch = CONTACT_SIZE + CONTACT_SPACE
    columns = max(1, int((x2 - x1 + CONTACT_SPACE) / pitch + 1e-9))
    rows = max(1, int((y2 - y1 + CONTACT_SPACE) / pitch + 1e-9))
    start_x = (x1 + x2 - columns * pitch + CONTACT_SPACE) / 2
    start_y = (y1 + y2 - rows * pitch + CONTACT_SPACE) / 2
    for column in range(columns):
        for row in range(rows):
            x = start_x + column * pitch
            y = start_y + row * pitch
            rect(cell, CONT, x, y, x + CONTACT_SIZE, y + CONTACT_SIZE)


def tap(cell, x1, y1, x2, y2, well=False):
    """Substrate tie, or n-well tie when told, under Metal1."""
    rect(cell, ACTIV, x1, y1, x2, y2)
    if well:
        rect(cell, NWELL, x1 - 0.31, y1 - 0.31, x2 + 0.31, y2 + 0.31)
    else:
        rect(cell, PSD, x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
    contacts(cell, x1 + CONTACT_MARGIN, y1 + CONTACT_MARGIN, x2 - CONTACT_MARGIN, y2 - CONTACT_MARGIN)
    rect(cell, "Metal1", x1, y1, x2, y2)


def via1(cell, x, y, landing=True):
    """One Via1 at (x, y) with its Metal2 landing and, unless told, its Metal1 one."""
    half = VIA_SIZE / 2
    rect(cell, VIA1, x - half, y - half, x + half, y + half)
    if landing:
        rect(cell, "Metal1", x - half - 0.01, y - half - 0.05, x + half + 0.01, y + half + 0.05)
    rect(cell, "Metal2", x - half - 0.05, y - half - 0.01, x + half + 0.05, y + half + 0.01)


# ------------------------------------------------------------------------------
# Plain MOS wiring
# ------------------------------------------------------------------------------
# Fingers of the kit's nmos and pmos stand vertically. Even strips run to a
# source bar across one end; odd strips join the gate bar at the other end
# when the device is diode-connected.

def mos_strips(instance):
    """Source and drain strips, left to right, and the active box."""
    active = layer_box(instance, ACTIV)
    # The pmos cell draws its first two strips twice.
    unique = {(box.left, box.bottom, box.right, box.top): box
              for box in shapes(instance, "Metal1") if box.height() >= active.height() - 1e-6}
    return sorted(unique.values(), key=lambda box: box.left), active


def mos_wiring(cell, instance, gate_on_top, diode, source_depth=0.55):
    """Gate bar and source bar of a multi-finger device, in um."""
    strips, active = mos_strips(instance)
    fingers = sorted(shapes(instance, GATPOLY), key=lambda box: box.left)
    sign = 1 if gate_on_top else -1
    gate_edge = active.top if gate_on_top else active.bottom
    source_edge = active.bottom if gate_on_top else active.top
    left = fingers[0].left - 0.085
    right = fingers[-1].right + 0.085

    def span(edge, direction, near, far):
        return sorted((edge + direction * near, edge + direction * far))

    # Gate bar
    low, high = span(gate_edge, sign, 0.18, 0.48)
    rect(cell, GATPOLY, left, low, right, high)
    low, high = span(gate_edge, sign, 0.25, 0.41)
    for finger in fingers:
        middle = finger.center().x
        rect(cell, CONT, middle - CONTACT_SIZE / 2, low, middle + CONTACT_SIZE / 2, high)
    low, high = span(gate_edge, sign, 0.20, 0.46)
    gate = pya.DBox(left, low, right, high)
    rect(cell, "Metal1", gate.left, gate.bottom, gate.right, gate.top)

    # Source bar and strips
    low, high = span(source_edge, -sign, 0.20, 0.20 + source_depth)
    source = pya.DBox(strips[0].left, low, strips[-1].right, high)
    rect(cell, "Metal1", source.left, source.bottom, source.right, source.top)
    for index, strip in enumerate(strips):
        if index % 2 == 0:
            low, high = span(source_edge, -sign, 0.0, 0.25)
        elif diode:
            low, high = span(gate_edge, sign, 0.0, 0.25)
        else:
            continue
        rect(cell, "Metal1", strip.left, low, strip.right, high)
    return gate, source


def single_gate(cell, instance):
    """Gate contact of a one-finger device above its channel, under a Metal1 pad."""
    strips, active = mos_strips(instance)
    middle = shapes(instance, GATPOLY)[0].center().x
    top = active.top
    rect(cell, GATPOLY, middle - 0.15, top + 0.18, middle + 0.15, top + 0.48)
    rect(cell, CONT, middle - CONTACT_SIZE / 2, top + 0.25, middle + CONTACT_SIZE / 2, top + 0.41)
    pad = pya.DBox(middle - 0.25, top + 0.20, middle + 0.25, top + 0.70)
    rect(cell, "Metal1", pad.left, pad.bottom, pad.right, pad.top)
    return pad, strips


# ------------------------------------------------------------------------------
# RF MOS wiring
# ------------------------------------------------------------------------------

def rf_fans(cell, instance, left_even, reach):
    """Metal2 from each strip's outer half to a bar on its side; returns both bars."""
    strips = [box for box in shapes(instance, "Metal1") if 0.25 < box.height() < 0.3 and box.width() < 2.5]
    strips.sort(key=lambda box: box.bottom)
    middle = instance.bbox().center().x * DBU
    rows = {-1: [], 1: []}
    for index, strip in enumerate(strips):
        side = -1 if (index % 2 == 0) == left_even else 1
        y = strip.center().y
        edge = strip.left if side < 0 else strip.right
        for step in (0.05, 0.53):
            x = edge - side * (step + VIA_SIZE / 2)
            rect(cell, VIA1, x - VIA_SIZE / 2, y - VIA_SIZE / 2, x + VIA_SIZE / 2, y + VIA_SIZE / 2)
        rect(cell, "Metal2", edge - side * 0.77, y - 0.13, middle + side * reach, y + 0.13)
        rows[side].append(y)
    bars = []
    for side in (-1, 1):
        x1, x2 = sorted((middle + side * reach, middle + side * (reach - 0.4)))
        bar = pya.DBox(x1, min(rows[side]) - 0.13, x2, max(rows[side]) + 0.13)
        rect(cell, "Metal2", bar.left, bar.bottom, bar.right, bar.top)
        bars.append(bar)
    return bars


def rf_rings(instance):
    """Gate ring bounding box and the guard ring's bottom and top bars, in um."""
    boxes = shapes(instance, "Metal1")
    width = instance.bbox().width() * DBU
    gate = max((box for box in boxes if box.width() < width - 0.1), key=lambda box: box.area())
    bars = sorted((box for box in boxes if box.height() < 0.4 and box.width() > gate.width()),
                  key=lambda box: box.bottom)
    return gate, bars[0], bars[-1]


# ------------------------------------------------------------------------------
# Block
# ------------------------------------------------------------------------------

def draw(layout):
    cell = layout.create_cell("ilfd_inj")
    pins = {}

    def pin(net, metal, x1, y1, x2, y2, drawn=True):
        if drawn:
            rect(cell, metal, x1, y1, x2, y2)
        x1, x2 = sorted((round(x1, 3), round(x2, 3)))
        y1, y2 = sorted((round(y1, 3), round(y2, 3)))
        pins.setdefault(net, []).append((metal, x1, y1, x2, y2))

    # --------------------------------------------------------------------------
    # Injectors and shift caps on the axis
    # --------------------------------------------------------------------------

    # XMN
    # Put sb on XMN's three strips and dp on XMP's five: with the shift caps,
    # each D side then sees seven drain strips.
    nmos = place(layout, cell, "rfnmos", dict(NMOS_INJECTOR, **RF_OPTIONS))
    frame = placed_box(nmos)
    shift(nmos, -frame.center().x, NMOS_BOTTOM - frame.bottom)
    sa_bar, sb_bar = rf_fans(cell, nmos, left_even=False, reach=NMOS_REACH)
    nmos_gate, nmos_guard, _ = rf_rings(nmos)

    # XCSA and XCSB
    plates, tops = [], []
    for side in (-1, 1):
        cap = place(layout, cell, "cmim", SHIFT_CAP)
        mim = layer_box(cap, MIM)
        target = -CAP_INSET - mim.width() if side < 0 else CAP_INSET
        shift(cap, target - mim.left, CAP_BOTTOM - mim.bottom)
        plates.append(layer_box(cap, "Metal5"))
        tops.append(layer_box(cap, "TopMetal1"))

    # XMP right above the plates, nearest the D pads
    pmos = place(layout, cell, "rfpmos", dict(PMOS_INJECTOR, **RF_OPTIONS))
    frame = placed_box(pmos)
    shift(pmos, -frame.center().x, plates[0].top + PMOS_GAP - frame.bottom)
    dp_bar, dn_bar = rf_fans(cell, pmos, left_even=True, reach=PMOS_REACH)
    pmos_gate, _, pmos_guard = rf_rings(pmos)
    pmos_frame = placed_box(pmos)

    # XMP drains to the D pads
    # The stacks sit beside the plates' upper edge, so that the TopMetal1 joining
    # them to the plates and the pads stays small.
    stack_low = tops[0].top + TOP_METAL_SPACE
    stack_high = stack_low + PAD_HEIGHT
    for side, bar, top, net in ((-1, dp_bar, tops[0], "dp"), (1, dn_bar, tops[1], "dn")):
        inner, outer = side * DRAIN_STACK[0], side * DRAIN_STACK[1]
        rect(cell, "Metal2", bar.left, stack_low, bar.right, bar.bottom)
        rect(cell, "Metal2", inner, stack_low, bar.center().x, stack_low + 0.8)
        via_stack(cell, min(inner, outer), stack_low, max(inner, outer), stack_high, "Metal2", "TopMetal1")
        rect(cell, "TopMetal1", inner, stack_low, side * WINDOW_D[0], stack_high)
        rect(cell, "TopMetal1", side * WINDOW_D[0], top.top - 1.0, side * WINDOW_D[1], stack_high)
        window = sorted((side * WINDOW_D[0], side * WINDOW_D[1]))
        pin(net, "TopMetal1", window[0], plates[0].top + 0.2, window[1], stack_high)

    # XMN source and drain up to the plates
    stack_low = plates[0].bottom - 0.5
    stack_high = stack_low + 0.9
    for side, bar, net in ((-1, sa_bar, "sa"), (1, sb_bar, "sb")):
        rect(cell, "Metal2", bar.left, bar.bottom, bar.right, stack_high)
        middle = bar.center().x
        via_stack(cell, middle - 0.45, stack_low, middle + 0.45, stack_high, "Metal2", "Metal5")
        pin(net, "Metal2", bar.left, bar.bottom, bar.right, bar.top)

    # XRSA and XRSB at the plates' outer corners
    nshift_ends = []
    for side, plate in ((-1, plates[0]), (1, plates[1])):
        feed = place(layout, cell, "rppd", SHIFT_FEED)
        centre = side * SHIFT_FEED_X
        body = layer_box(feed, POLYRES)
        shift(feed, centre - body.center().x, (stack_low + stack_high) / 2 - heads(feed)[1].center().y)
        via_stack(cell, centre - 0.45, stack_low, centre + 0.45, stack_high, "Metal1", "Metal5")
        edge = plate.left + 0.3 if side < 0 else plate.right - 0.3
        rect(cell, "Metal5", centre, stack_low, edge, stack_high)
        nshift_ends.append(heads(feed)[0])
    nshift_y = nshift_ends[0].center().y
    nshift = (nshift_y - NSHIFT_HEIGHT / 2, nshift_y + NSHIFT_HEIGHT / 2)

    # XMN guard ring to the vss rail
    rect(cell, "Metal1", 0.5, VSS_RAIL[1] - 0.1, 1.5, nmos_guard.top)

    # gn down from the gate ring and out on Metal5
    gn_x = nmos_gate.left + 0.4
    via1(cell, gn_x, nmos_gate.bottom + 0.15)
    rect(cell, "Metal2", gn_x - 0.15, GN_TRACK[0], gn_x + 0.15, nmos_gate.bottom + 0.25)
    via_stack(cell, gn_x - 0.45, GN_TRACK[0], gn_x + 0.45, GN_TRACK[0] + 0.9, "Metal2", "Metal5")

    # --------------------------------------------------------------------------
    # Input caps and gate feeds
    # --------------------------------------------------------------------------

    # XCN and XCP
    input_caps = []
    for params, left in ((GATE_CAP_N, GATE_CAP_N_X), (GATE_CAP_P, GATE_CAP_P_X)):
        cap = place(layout, cell, "cmim", params)
        mim = layer_box(cap, MIM)
        shift(cap, left - mim.left, GATE_CAP_Y - mim.bottom)
        input_caps.append((layer_box(cap, MIM), layer_box(cap, "Metal5")))
    plate_n, plate_p = input_caps[0][1], input_caps[1][1]

    # inp and inn down to the lower edge
    input_low = NBIAS_TRACK[1] + 0.7
    for (mim, plate), net in zip(input_caps, ("inp", "inn")):
        x = mim.center().x
        x1, x2 = x - INPUT_STACK / 2, x + INPUT_STACK / 2
        via_stack(cell, x1, input_low, x2, plate.bottom - 0.4, "Metal3", "TopMetal1")
        rect(cell, "TopMetal1", x1, input_low, x2, mim.bottom + 1.0)
        pin(net, "Metal3", x - 0.5, 0.0, x + 0.5, input_low + 0.5)

    # gn track into the XCN plate
    rect(cell, "Metal5", plate_n.right - 1.0, GN_TRACK[0], gn_x, GN_TRACK[1])
    rect(cell, "Metal5", plate_n.right - 1.0, GN_TRACK[0], plate_n.right, plate_n.bottom + 0.5)
    pin("gn", "Metal5", plate_n.right - 1.0, GN_TRACK[0], gn_x, GN_TRACK[1], drawn=False)

    # XRN: gn at the XCN plate's lower corner, vdd to the spine
    feed = place(layout, cell, "rppd", GATE_FEED_N)
    body = layer_box(feed, POLYRES)
    shift(feed, FEED_N_X - body.center().x, plate_n.bottom + 0.45 - heads(feed)[0].center().y)
    vdd_end = heads(feed)[1]
    via_stack(cell, FEED_N_X - 0.45, plate_n.bottom, FEED_N_X + 0.45, plate_n.bottom + 0.9, "Metal1", "Metal5")
    rect(cell, "Metal5", FEED_N_X, plate_n.bottom, plate_n.left + 0.3, plate_n.bottom + 0.9)
    rect(cell, "Metal1", VDD_SPINE[0], vdd_end.bottom, vdd_end.right, vdd_end.top)
    via1(cell, sum(VDD_SPINE) / 2, vdd_end.center().y)
    vdd_spine_low = vdd_end.bottom

    # XRP above the XCP plate: gp below, pbias above
    feed = place(layout, cell, "rppd", GATE_FEED_P)
    body = layer_box(feed, POLYRES)
    shift(feed, FEED_P_X - body.center().x, plate_p.top + 0.7 - heads(feed)[0].bottom)
    gp_end, pbias_end = heads(feed)

    # --------------------------------------------------------------------------
    # PMOS replica and block height
    # --------------------------------------------------------------------------

    # XMPR: drain and gate bar below on pbias, source and well tie above on vdd
    replica_p = place(layout, cell, "pmos", PMOS_REPLICA)
    active = layer_box(replica_p, ACTIV)
    shift(replica_p, REPLICA_P_X - active.left, pbias_end.center().y + 0.33 - active.bottom)
    active = layer_box(replica_p, ACTIV)
    if active.right > PBIAS_SPINE[0] - 1.0:
        raise ValueError(f"XMPR is {active.width():.2f} um wide and reaches the pbias spine")
    pbias_gate, vdd_source = mos_wiring(cell, replica_p, gate_on_top=False, diode=True, source_depth=1.2)
    tap(cell, active.left, active.top + 0.6, active.right, active.top + 1.1, well=True)
    rect(cell, "Metal1", pbias_end.left, pbias_gate.bottom, pbias_gate.left + 0.3, pbias_gate.top)
    pin("pbias", "Metal1", pbias_gate.left, pbias_gate.bottom, pbias_gate.right, pbias_gate.top, drawn=False)

    feed_y = pmos_frame.top + FEED_GAP
    vdd_low = max(feed_y + 0.5 + RAIL_GAP, vdd_source.top)
    height = vdd_low + RAIL_HEIGHT
    rect(cell, "Metal1", vdd_source.left, vdd_source.bottom, vdd_source.right, vdd_low)

    # --------------------------------------------------------------------------
    # Rails and edge pads
    # --------------------------------------------------------------------------

    # vss rail over a substrate tie
    tap(cell, -HALF_WIDTH + 0.3, VSS_RAIL[0] + 0.1, HALF_WIDTH - 0.3, VSS_RAIL[1] - 0.1)
    via_stack(cell, -HALF_WIDTH, VSS_RAIL[0], HALF_WIDTH, VSS_RAIL[1], "Metal1", "Metal2")

    # vdd rail
    via_stack(cell, -HALF_WIDTH, vdd_low, HALF_WIDTH, height, "Metal1", "Metal2")

    # Pads, vss outermost and clear of the nbias track
    vss_low = NBIAS_TRACK[1] + 0.9
    for side in (-1, 1):
        x1, x2 = sorted((side * HALF_WIDTH, side * (HALF_WIDTH - PAD_WIDTH)))
        rect(cell, "Metal1", x1, VSS_RAIL[0], x2, vss_low)
        rect(cell, "Metal2", x1, VSS_RAIL[0], x2, vss_low)
        via_stack(cell, x1, vss_low, x2, vss_low + PAD_HEIGHT, "Metal1", "TopMetal1")
        pin("vss", "TopMetal1", x1, vss_low, x2, vss_low + PAD_HEIGHT, drawn=False)
        inner = HALF_WIDTH - PAD_WIDTH - TOP_METAL_SPACE
        x1, x2 = sorted((side * inner, side * (inner - PAD_WIDTH)))
        via_stack(cell, x1, height - PAD_HEIGHT, x2, height, "Metal2", "TopMetal1")
        pin("vdd", "TopMetal1", x1, height - PAD_HEIGHT, x2, height, drawn=False)

    # --------------------------------------------------------------------------
    # XMP gate and well
    # --------------------------------------------------------------------------

    # XRW along the top, n-well end at the XMP guard ring
    # Run it flat over the windows: its body is poly, and a 40 um strip costs
    # less height here than anywhere else.
    feed = place(layout, cell, "rppd", WELL_FEED, rotation=1)
    body = layer_box(feed, POLYRES)
    ends = sorted(heads(feed), key=lambda end: end.left)
    shift(feed, pmos_guard.left - 0.2 - ends[1].right, feed_y - body.bottom)
    vdd_end, well_end = sorted(heads(feed), key=lambda end: end.left)
    rect(cell, "Metal1", well_end.left, pmos_guard.bottom, pmos_guard.left + 0.5, well_end.top)
    rect(cell, "Metal1", vdd_end.left, vdd_end.bottom, vdd_end.right, vdd_low)
    pin("nwell", "Metal1", pmos_guard.left, pmos_guard.bottom, pmos_guard.right, pmos_guard.top, drawn=False)

    # gp over the top and down the spine to XRP and the XCP plate
    gp_x = pmos_gate.right - 0.4
    gp_low, gp_high = feed_y, feed_y + GP_HEIGHT
    via1(cell, gp_x, pmos_gate.top - 0.15)
    rect(cell, "Metal2", gp_x - 0.15, pmos_gate.top - 0.25, gp_x + 0.15, gp_high)
    pin("gp", "Metal2", gp_x - 0.15, gp_low, GP_SPINE[1], gp_high)
    rect(cell, "Metal2", GP_SPINE[0], plate_p.top - 0.5, GP_SPINE[1], gp_high)
    via_stack(cell, GP_SPINE[0], plate_p.top - 0.9, plate_p.left + 0.5, plate_p.top, "Metal2", "Metal5")
    rect(cell, "Metal1", GP_SPINE[0], gp_end.bottom, gp_end.right, gp_end.top)
    via1(cell, sum(GP_SPINE) / 2, gp_end.center().y)

    # --------------------------------------------------------------------------
    # NMOS replica and sinks
    # --------------------------------------------------------------------------

    # XMNR: drain and gate on vdd, source bar on nshift
    # Give it its own substrate tie: the rail's tie is near 20 um (LU.b) from
    # its upper fingers, and further once they grow.
    replica_n = place(layout, cell, "nmos", NMOS_REPLICA)
    active = layer_box(replica_n, ACTIV)
    shift(replica_n, plate_n.right - 0.4 - active.right, REPLICA_N_Y - active.bottom)
    active = layer_box(replica_n, ACTIV)
    tie_x = active.left - 1.1
    if tie_x < FEED_N_X + 1.0:
        raise ValueError(f"XMNR is {active.width():.2f} um wide and reaches XRN")
    vdd_gate, nshift_source = mos_wiring(cell, replica_n, gate_on_top=True, diode=True)
    rect(cell, "Metal1", VDD_SPINE[0], vdd_gate.bottom, vdd_gate.left, vdd_gate.top)
    via1(cell, sum(VDD_SPINE) / 2, vdd_gate.center().y)
    tap(cell, tie_x, active.bottom, tie_x + 0.5, active.top)
    rect(cell, "Metal1", tie_x, VSS_RAIL[1] - 0.1, tie_x + 0.5, active.bottom)
    nshift_x = plate_n.right + 0.5
    rect(cell, "Metal1", nshift_source.right - 0.3, nshift_source.bottom, nshift_x + 0.2, nshift_source.top)
    via1(cell, nshift_x, nshift_source.center().y)
    rect(cell, "Metal2", nshift_x - 0.2, nshift[0], nshift_x + 0.2, nshift_source.top)

    # vdd spine
    rect(cell, "Metal2", VDD_SPINE[0], vdd_spine_low, VDD_SPINE[1], height)

    # XMNS: nbias gate, nshift drain, vss source
    sink_n = place(layout, cell, "nmos", NMOS_SINK)
    active = layer_box(sink_n, ACTIV)
    shift(sink_n, SINK_N_X - active.left, SINK_BOTTOM - active.bottom)
    gate, (source, drain) = single_gate(cell, sink_n)
    rect(cell, "Metal1", source.left, VSS_RAIL[1] - 0.1, source.right, source.bottom + 0.1)
    rect(cell, "Metal1", drain.left, nshift[0], drain.right, drain.bottom + 0.1)
    rect(cell, "Metal1", drain.left, nshift[0], drain.left + 0.21, nshift[1])
    via1(cell, drain.left + 0.105, nshift_y)
    via_stack(cell, gate.left, gate.bottom, gate.right, gate.top, "Metal1", "Metal4")
    rect(cell, "Metal4", gate.left, NBIAS_TRACK[0], gate.right, gate.top)

    # nshift bar
    pin("nshift", "Metal2", drain.left - 0.2, nshift[0], nshift_ends[1].right, nshift[1])
    for end in nshift_ends:
        via1(cell, end.center().x, nshift_y)

    # XMPS: nbias gate, pbias drain up the spine, vss source
    sink_p = place(layout, cell, "nmos", PMOS_SINK)
    active = layer_box(sink_p, ACTIV)
    shift(sink_p, SINK_P_X - active.left, SINK_BOTTOM - active.bottom)
    gate, (source, drain) = single_gate(cell, sink_p)
    rect(cell, "Metal1", source.left, VSS_RAIL[1] - 0.1, source.right, source.bottom + 0.1)
    rect(cell, "Metal1", drain.left, drain.bottom, PBIAS_SPINE[1], drain.bottom + 0.3)
    via1(cell, sum(PBIAS_SPINE) / 2, drain.bottom + 0.15)
    rect(cell, "Metal2", PBIAS_SPINE[0], drain.bottom, PBIAS_SPINE[1], pbias_gate.top)
    rect(cell, "Metal2", pbias_gate.right - 0.3, pbias_gate.bottom, PBIAS_SPINE[1], pbias_gate.top)
    via1(cell, pbias_gate.right - 0.15, pbias_gate.center().y, landing=False)
    via_stack(cell, gate.left, gate.bottom, gate.right, gate.top, "Metal1", "Metal4")
    rect(cell, "Metal4", gate.left, NBIAS_TRACK[0], gate.right, gate.top)

    # nbias track, leaving at the left edge
    rect(cell, "Metal4", -HALF_WIDTH, NBIAS_TRACK[0], gate.right, NBIAS_TRACK[1])
    pin("nbias", "Metal4", -HALF_WIDTH, NBIAS_TRACK[0], -HALF_WIDTH + 1.0, NBIAS_TRACK[1], drawn=False)

    # --------------------------------------------------------------------------
    # Labels
    # --------------------------------------------------------------------------
    for net, boxes in pins.items():
        metal, x1, y1, x2, y2 = boxes[0]
        label(cell, metal, net, (x1 + x2) / 2, (y1 + y2) / 2)

    return cell, pins
