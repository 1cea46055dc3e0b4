# ==============================================================================
# cut.py  --  cut the drawn D and X buses out for Palace
# ==============================================================================
# Run as: python3 em/cut.py [GDS] [OUTPUT_FOLDER]

import json
import os
import sys

import klayout.db as db

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "layout"))

import trim  # noqa: E402

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------
STACK = [
    ("Metal1",    (8, 0)),
    ("Via1",      (19, 0)),
    ("Metal2",    (10, 0)),
    ("Via2",      (29, 0)),
    ("Metal3",    (30, 0)),
    ("Via3",      (49, 0)),
    ("Metal4",    (50, 0)),
    ("Via4",      (66, 0)),
    ("Metal5",    (67, 0)),
    ("TopVia1",   (125, 0)),
    ("TopMetal1", (126, 0)),
    ("TopVia2",   (133, 0)),
    ("TopMetal2", (134, 0)),
]
NAMES          = [name for name, _ in STACK]
NUMBERS        = dict(STACK)
VMIM           = (129, 0)
MIM            = (36, 0)
BUS_LABELS     = (134, 25)
SIGNALS        = ("dp", "dn", "xp", "xn")
SUPPLY         = "vdd"
SUPPLY_LAYERS  = ("TopMetal1", "TopVia2", "TopMetal2")
SUPPLY_REACH   = 24.0      # vdd kept within this distance of the axis, um
DBU            = 0.001

# ------------------------------------------------------------------------------
# Floors and ports
# ------------------------------------------------------------------------------
# Each block keeps its D and X wiring down to the metal where its devices
# connect: the drain strips and gate stubs on Metal2, the trim caps' top
# plates on TopMetal1, and XCFX's xn lead on Metal3 to its bottom plate.
FLOORS         = {"ilfd_inj": "Metal2", "ilfd_buf": "Metal2",
                  "ilfd_trim": "TopMetal1", "ilfd_pair": "Metal2"}
FIXED_FLOOR    = "Metal3"
DEFAULT_FLOOR  = "TopMetal1"
LEAD_PORT      = 1.0       # D lead port height at the upper end, um
LEAD_STUB      = 1.0       # X buses carried past the upper end, um
LEAD_GAP       = 0.3       # X lead port clear of the D and shield ends, um
SCAN_STEP      = 0.005
PORT_CLEARANCE = 0.1       # tap port short of the run's ends, um
D_LAYERS       = 201
X_LAYERS       = 221


def bounds(region):
    return region.bbox().to_dtype(DBU)


def um_box(x1, y1, x2, y2):
    return db.Box(round(x1 / DBU), round(y1 / DBU), round(x2 / DBU), round(y2 / DBU))


# ------------------------------------------------------------------------------
# Nets
# ------------------------------------------------------------------------------

def trace(layout, top):
    """Metal and via shapes of the signal nets and vdd, by net and layer."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {name: l2n.make_layer(layout.layer(*NUMBERS[name]), name) for name in NAMES}
    vmim = l2n.make_layer(layout.layer(*VMIM), "Vmim")
    mim = l2n.make_layer(layout.layer(*MIM), "MIM")
    labels = l2n.make_text_layer(layout.layer(*BUS_LABELS), "labels")
    for name in NAMES:
        l2n.connect(layers[name])
    for lower, upper in zip(NAMES, NAMES[1:]):
        l2n.connect(layers[lower], layers[upper])
    l2n.connect(vmim)
    l2n.connect(mim)
    l2n.connect(layers["TopMetal1"], vmim)
    l2n.connect(vmim, mim)
    l2n.connect(layers["TopMetal2"], labels)
    l2n.extract_netlist()

    circuit = l2n.netlist().circuit_by_name(top.name)
    shapes = {}
    for net_name in (*SIGNALS, SUPPLY):
        nets = [net for net in circuit.each_net() if net.name == net_name]
        if len(nets) != 1:
            raise RuntimeError(f"{len(nets)} nets named {net_name} on TopMetal2, 1 expected")
        shapes[net_name] = {name: l2n.shapes_of_net(nets[0], layers[name], True) for name in NAMES}
    return shapes


# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------

def bands(top):
    """Horizontal bands of the macro with the lowest metal kept in each."""
    blocks = {}
    for instance in top.each_inst():
        blocks.setdefault(instance.cell.name, []).append(instance.dbbox())
    for name in FLOORS:
        if len(blocks.get(name, [])) != 1:
            raise RuntimeError(f"block {name} placed {len(blocks.get(name, []))} times, 1 expected")
    box = {name: blocks[name][0] for name in FLOORS}
    trim_units = units(box["ilfd_trim"])
    fixed_bottom = trim_units[-1][1]
    result = [
        ("ilfd_inj", box["ilfd_inj"].bottom, box["ilfd_inj"].top, FLOORS["ilfd_inj"]),
        ("ilfd_buf", box["ilfd_buf"].bottom, box["ilfd_buf"].top, FLOORS["ilfd_buf"]),
        ("ilfd_trim", box["ilfd_trim"].bottom, fixed_bottom, FLOORS["ilfd_trim"]),
        ("XCFX", fixed_bottom, box["ilfd_trim"].top, FIXED_FLOOR),
        ("ilfd_pair", box["ilfd_pair"].bottom, box["ilfd_pair"].top, FLOORS["ilfd_pair"]),
    ]
    return result, box, trim_units, (fixed_bottom, box["ilfd_trim"].top)


def units(trim_box):
    """Bottom and top of every trim unit, dummies included, bottom up."""
    first = trim_box.bottom + trim.STACK_BOTTOM
    count = len(trim.UNIT_CODES) + 2
    return [(first + index * trim.UNIT_PITCH, first + (index + 1) * trim.UNIT_PITCH)
            for index in range(count)]


def cut(shapes, band_list, top_box):
    """Every kept shape by layer: signals above each band's floor, vdd near the axis."""
    kept = {name: db.Region() for name in NAMES}
    for name in NAMES:
        level = NAMES.index(name)
        window = db.Region()
        for _, y1, y2, floor in band_list:
            if level >= NAMES.index(floor):
                window.insert(um_box(top_box.left, y1, top_box.right, y2))
        above = NAMES.index(DEFAULT_FLOOR)
        if level >= above:
            window.insert(um_box(top_box.left, top_box.bottom, top_box.right, top_box.top))
        window.merge()
        for net in SIGNALS:
            kept[name] += shapes[net][name] & window
    reach = um_box(-SUPPLY_REACH, top_box.bottom, SUPPLY_REACH, top_box.top)
    for name in SUPPLY_LAYERS:
        kept[name] += shapes[SUPPLY][name] & db.Region(reach)
    for name in NAMES:
        kept[name].merge()
    return kept


# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

def edges_at(region, y):
    """x spans of a region's polygons along the line at height y, in um."""
    line = db.Region(um_box(-1000.0, y - SCAN_STEP / 4, 1000.0, y + SCAN_STEP / 4))
    spans = []
    for polygon in (region & line).each():
        box = polygon.bbox().to_dtype(DBU)
        spans.append((box.left, box.right))
    return sorted(spans)


def in_plane_port(kept, shapes, metal, positive, negative, y1, y2):
    """A free gap on one metal from a positive-net edge to a negative-net edge.

    Along each line in the band, the conductor right of a positive-net span
    must belong to the negative net. Lines with the same two edges form a run,
    and the middle run by height in the band becomes the port, kept clear of
    the conductors above and below it.
    """
    own = {net: shapes[net][metal] & kept[metal] for net in (positive, negative)}
    runs, current = [], None
    steps = int(round((y2 - y1) / SCAN_STEP))
    for step in range(steps):
        y = y1 + (step + 0.5) * SCAN_STEP
        every = edges_at(kept[metal], y)
        plus = {right for _, right in edges_at(own[positive], y)}
        minus = {left for left, _ in edges_at(own[negative], y)}
        found = None
        for (_, right), (left, _) in zip(every, every[1:]):
            if right in plus and left in minus and left > right:
                found = (right, left)
                break
        if found and current and current[0] == found and abs(current[2] - (y - SCAN_STEP / 2)) < 1e-6:
            current[2] = y + SCAN_STEP / 2
        elif found:
            current = [found, y - SCAN_STEP / 2, y + SCAN_STEP / 2]
            runs.append(current)
        else:
            current = None
    if not runs:
        raise RuntimeError(f"no free gap from {positive} to {negative} on {metal} in y {y1:.2f} to {y2:.2f}")
    (left, right), low, high = runs[len(runs) // 2]
    clearance = min(PORT_CLEARANCE, (high - low) / 4)
    return (round(left, 3), round(low + clearance, 3), round(right, 3), round(high - clearance, 3))


def via_port(kept, shapes, lower, upper, lower_net, upper_net, y1, y2):
    """A line in y where the lower net's plate lies under the upper net's plate."""
    band = db.Region(um_box(-1000.0, y1, 1000.0, y2))
    overlap = (shapes[lower_net][lower] & kept[lower] & band) & (shapes[upper_net][upper] & kept[upper] & band)
    overlap -= kept[NAMES[NAMES.index(lower) + 1]]
    if overlap.is_empty():
        raise RuntimeError(f"no {lower_net} {lower} under {upper_net} {upper} in y {y1:.2f} to {y2:.2f}")
    box = max(overlap.each(), key=lambda polygon: polygon.area()).bbox().to_dtype(DBU)
    x = round(box.center().x, 3)
    return (x, round(box.bottom + box.height() / 4, 3), x, round(box.top - box.height() / 4, 3))


def ports(kept, shapes, block_box, trim_units, fixed_band, top_box):
    """Lead and tap ports of both runs, each on a layer of its own."""
    top = top_box.top
    d_left = bounds(shapes["dp"]["TopMetal2"]).right
    d_right = bounds(shapes["dn"]["TopMetal2"]).left
    x_left = bounds(shapes["xp"]["TopMetal2"])
    x_right = bounds(shapes["xn"]["TopMetal2"])

    # X buses carried past the upper end, to lay the lead port clear of D and the shields
    for box in (x_left, x_right):
        kept["TopMetal2"].insert(um_box(box.left, top - 1.0, box.right, top + LEAD_STUB))
    kept["TopMetal2"].merge()

    table = []

    def add(run, name, kind, metal, box, lower=None):
        layer = (D_LAYERS if run == "D" else X_LAYERS) + sum(1 for entry in table if entry["run"] == run)
        table.append({"run": run, "tap": name, "layer": layer, "kind": kind,
                      "metal": metal, "lower": lower, "box": box})

    add("D", "lead", "x", "TopMetal2", (d_left, top - LEAD_PORT, d_right, top))
    add("X", "lead", "x", "TopMetal2", (x_left.right, top + LEAD_GAP, x_right.left, top + LEAD_STUB))

    pair = block_box["ilfd_pair"]
    add("D", "pair", "x", "Metal2", in_plane_port(kept, shapes, "Metal2", "dp", "dn", pair.bottom, pair.top))
    add("X", "pair", "x", "Metal2", in_plane_port(kept, shapes, "Metal2", "xp", "xn", pair.bottom, pair.top))
    add("X", "XCFX", "z", "TopMetal1",
        via_port(kept, shapes, "Metal5", "TopMetal1", "xn", "xp", *fixed_band), lower="Metal5")

    # trim units from the top down, dummies left out
    for index in range(len(trim_units) - 2, 0, -1):
        y1, y2 = trim_units[index]
        name = f"unit {index}"
        add("D", name, "x", "TopMetal1", in_plane_port(kept, shapes, "TopMetal1", "dp", "dn", y1, y2))
        add("X", name, "x", "TopMetal1", in_plane_port(kept, shapes, "TopMetal1", "xp", "xn", y1, y2))

    for block, name in (("ilfd_buf", "buffer"), ("ilfd_inj", "injectors")):
        box = block_box[block]
        add("D", name, "x", "Metal2", in_plane_port(kept, shapes, "Metal2", "dp", "dn", box.bottom, box.top))
    return table


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

def write(kept, table, output):
    layout = db.Layout()
    layout.dbu = DBU
    cell = layout.create_cell("buses")
    for name in NAMES:
        cell.shapes(layout.layer(*NUMBERS[name])).insert(kept[name])
    for entry in table:
        x1, y1, x2, y2 = entry["box"]
        index = layout.layer(entry["layer"], 0)
        if entry["kind"] == "z":
            cell.shapes(index).insert(db.DBox(x1, y1, x1 + 0.01, y2))
        else:
            cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    layout.write(os.path.join(output, "buses.gds"))
    with open(os.path.join(output, "ports.json"), "w") as handle:
        json.dump({"generator": "em/cut.py", "ports": table}, handle, indent=1)


def main():
    source = sys.argv[1] if len(sys.argv) > 1 else "build/gds/ilfd_core.gds"
    output = sys.argv[2] if len(sys.argv) > 2 else "build/em"
    if not os.path.isfile(source):
        raise SystemExit(f"no layout {source}")
    layout = db.Layout()
    layout.read(source)
    top = layout.top_cell()
    top_box = top.dbbox()

    shapes = trace(layout, top)
    band_list, block_box, trim_units, fixed_band = bands(top)
    kept = cut(shapes, band_list, top_box)
    table = ports(kept, shapes, block_box, trim_units, fixed_band, top_box)

    os.makedirs(output, exist_ok=True)
    write(kept, table, output)
    for entry in table:
        x1, y1, x2, y2 = entry["box"]
        print(f"{entry['run']}  {entry['layer']}  {entry['tap']:10s} {entry['metal']:9s} "
              f"{x1:8.3f} {y1:8.3f} {x2:8.3f} {y2:8.3f}")
    for name in NAMES:
        print(f"{name:9s} {kept[name].count():5d} polygons")


if __name__ == "__main__":
    main()
