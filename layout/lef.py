# ==============================================================================
# lef.py  --  LEF abstract of a drawn block
# ==============================================================================
# Run as: klayout -zz -rd input=GDS -rd output=LEF -rd ports="inp inn vdd vss"
#         [-rd cell=NAME] [-rd directions="inp:INPUT dp:OUTPUT"] -r layout/lef.py
# or as:  $PYTHON_EXE layout/lef.py GDS LEF --ports "inp inn vdd vss"

import sys

try:
    import pya as db
except ImportError:
    import klayout.db as db

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------
# Metal (layer, datatype) by the names of the kit's technology LEF.
METALS = {
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "Metal3":    (30, 0),
    "Metal4":    (50, 0),
    "Metal5":    (67, 0),
    "TopMetal1": (126, 0),
    "TopMetal2": (134, 0),
}
LABEL_DATATYPE = 25
USES           = {"vdd": "POWER", "vss": "GROUND"}
DIRECTIONS     = ("INPUT", "OUTPUT", "INOUT")


# ------------------------------------------------------------------------------
# Shapes
# ------------------------------------------------------------------------------

def merged_region(layout, cell, metal):
    """A metal's shapes under the cell, flattened and merged, in dbu."""
    index = layout.find_layer(*METALS[metal])
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def top_labels(layout, cell):
    """(text, metal, point) of every net label in the top cell itself."""
    found = []
    for metal, (number, _) in METALS.items():
        index = layout.find_layer(number, LABEL_DATATYPE)
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                text = shape.text
                found.append((text.string, metal, db.Point(text.x, text.y)))
    return found


def port_regions(layout, cell, ports, regions):
    """{port: {metal: region}}, the merged pieces that hold the port's labels."""
    found = {port: {} for port in ports}
    for text, metal, point in top_labels(layout, cell):
        if text not in found:
            continue
        probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        pieces = regions[metal].interacting(probe)
        if pieces.is_empty():
            raise ValueError(f"label {text} on {metal} at {point} lies on no {metal}")
        found[text][metal] = found[text].get(metal, db.Region()) + pieces
    for port, by_metal in found.items():
        for region in by_metal.values():
            region.merge()
    return found


def lef_shapes(region, dbu, shift):
    """RECT and POLYGON lines of a region, cut into rectangles where it is Manhattan."""
    lines = []
    pieces = region.decompose_trapezoids_to_region(0) if not region.is_empty() else region
    for polygon in pieces.each():
        points = [(point.x * dbu + shift[0], point.y * dbu + shift[1])
                  for point in polygon.each_point_hull()]
        if polygon.is_box():
            box = polygon.bbox()
            lines.append("RECT {:.3f} {:.3f} {:.3f} {:.3f} ;".format(
                box.left * dbu + shift[0], box.bottom * dbu + shift[1],
                box.right * dbu + shift[0], box.top * dbu + shift[1]))
        else:
            lines.append("POLYGON " + " ".join(f"{x:.3f} {y:.3f}" for x, y in points) + " ;")
    return lines


# ------------------------------------------------------------------------------
# Abstract
# ------------------------------------------------------------------------------

def write_lef(layout, cell, ports, path, directions=None, symmetry="X Y", clips=None):
    """Write a LEF 5.8 abstract of cell to path.

    ports lists the port nets; a port gets a PIN made of the merged metal that
    holds its labels in the top cell, and every other metal goes under OBS.
    directions maps a port to INPUT, OUTPUT or INOUT (the default). clips maps
    a port to a box (x1, y1, x2, y2) in um in the cell's frame; its PIN is cut
    to that box, and the rest of its metal goes under OBS.
    """
    directions = {name: value.upper() for name, value in (directions or {}).items()}
    for name, value in directions.items():
        if value not in DIRECTIONS:
            raise ValueError(f"direction {value} of {name} is none of {', '.join(DIRECTIONS)}")
    dbu = layout.dbu
    box = cell.bbox()
    if box.empty():
        raise ValueError(f"cell {cell.name} is empty")

    # Shapes are written in the cell's own frame, and ORIGIN moves the lower
    # left corner to 0 0, as LEF readers and the layout's checkers both expect.
    origin = (-box.left * dbu, -box.bottom * dbu)
    frame = (0.0, 0.0)
    regions = {metal: merged_region(layout, cell, metal) for metal in METALS}
    pins = port_regions(layout, cell, ports, regions)
    for port, (x1, y1, x2, y2) in (clips or {}).items():
        window = db.Region(db.Box(round(x1 / dbu), round(y1 / dbu), round(x2 / dbu), round(y2 / dbu)))
        for metal in list(pins[port]):
            pins[port][metal] = pins[port][metal] & window
            if pins[port][metal].is_empty():
                del pins[port][metal]

    lines = [
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {cell.name}",
        "  CLASS BLOCK ;",
        f"  ORIGIN {origin[0]:.3f} {origin[1]:.3f} ;",
        f"  FOREIGN {cell.name} {origin[0]:.3f} {origin[1]:.3f} ;",
        f"  SIZE {box.width() * dbu:.3f} BY {box.height() * dbu:.3f} ;",
        f"  SYMMETRY {symmetry} ;",
    ]

    # pins
    missing = []
    for port in ports:
        if not pins[port]:
            missing.append(port)
            continue
        lines += [
            f"  PIN {port}",
            f"    DIRECTION {directions.get(port, 'INOUT')} ;",
            f"    USE {USES.get(port, 'SIGNAL')} ;",
            "    PORT",
        ]
        for metal, region in pins[port].items():
            lines.append(f"      LAYER {metal} ;")
            lines += ["        " + line for line in lef_shapes(region, dbu, frame)]
        lines += ["    END", f"  END {port}"]

    # obstructions, all metal outside the pins
    lines.append("  OBS")
    for metal, region in regions.items():
        taken = db.Region()
        for by_metal in pins.values():
            if metal in by_metal:
                taken += by_metal[metal]
        rest = region - taken
        if rest.is_empty():
            continue
        lines.append(f"    LAYER {metal} ;")
        lines += ["      " + line for line in lef_shapes(rest, dbu, frame)]
    lines += ["  END", f"END {cell.name}", "", "END LIBRARY", ""]

    with open(path, "w") as handle:
        handle.write("\n".join(lines))
    return missing


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def parse_directions(text):
    pairs = [item.split(":", 1) for item in (text or "").split()]
    return {name: value for name, value in pairs}


def run(gds, output, ports, cell_name=None, directions=None):
    layout = db.Layout()
    layout.read(gds)
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise SystemExit(f"{gds} has no cell {cell_name}")
    else:
        tops = list(layout.each_top_cell())
        if len(tops) != 1:
            raise SystemExit(f"{gds} has {len(tops)} top cells: name one with cell=")
        cell = layout.cell(tops[0])
    missing = write_lef(layout, cell, ports.split(), output, parse_directions(directions))
    for port in missing:
        print(f"lef.py: port {port} has no label in {cell.name}, so it has no PIN",
              file=sys.stderr)


if __name__ == "__main__":
    if "output" in globals():
        # klayout -rd sets these as globals
        run(input, output, ports,  # noqa: F821
            globals().get("cell"), globals().get("directions"))
    else:
        import argparse

        parser = argparse.ArgumentParser(description="LEF abstract of a drawn block")
        parser.add_argument("gds")
        parser.add_argument("lef")
        parser.add_argument("--ports", required=True, help="port nets, space separated")
        parser.add_argument("--cell", help="cell (default: the only top cell)")
        parser.add_argument("--directions", help='for example "inp:INPUT dp:OUTPUT"')
        arguments = parser.parse_args()
        run(arguments.gds, arguments.lef, arguments.ports, arguments.cell, arguments.directions)
