# ==============================================================================
# common.py  --  layers, kit devices and via stacks for the core
# ==============================================================================

import math

import pya

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------
# Metals and vias bottom to top, as (layer, datatype).
METALS = {
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "Metal3":    (30, 0),
    "Metal4":    (50, 0),
    "Metal5":    (67, 0),
    "TopMetal1": (126, 0),
    "TopMetal2": (134, 0),
}
ORDER = list(METALS)
VIAS = {
    ("Metal1", "Metal2"):       ((19, 0), 0.19, 0.29, 0.05, 0.05),
    ("Metal2", "Metal3"):       ((29, 0), 0.19, 0.29, 0.05, 0.05),
    ("Metal3", "Metal4"):       ((49, 0), 0.19, 0.29, 0.05, 0.05),
    ("Metal4", "Metal5"):       ((66, 0), 0.19, 0.29, 0.05, 0.05),
    ("Metal5", "TopMetal1"):    ((125, 0), 0.42, 0.42, 0.10, 0.42),
    ("TopMetal1", "TopMetal2"): ((133, 0), 0.90, 1.06, 0.50, 0.50),
}
# Via rows: (layer, size, space, enclosure below, enclosure above), um.
MIN_WIDTH = {
    "Metal1":    0.16,
    "Metal2":    0.20,
    "Metal3":    0.20,
    "Metal4":    0.20,
    "Metal5":    0.20,
    "TopMetal1": 1.64,
    "TopMetal2": 2.00,
}
LABEL_DATATYPE = 25
PIN_DATATYPE = 2
DBU = 0.001


def um(value):
    """Database units of a length in um."""
    return int(round(value / DBU))


# ------------------------------------------------------------------------------
# Layout and kit devices
# ------------------------------------------------------------------------------

def new_layout():
    """Empty layout in the kit's technology, dbu 1 nm."""
    layout = pya.Layout()
    layout.dbu = DBU
    layout.technology_name = "sg13g2"
    return layout


def device(layout, parent, name, params, x, y, rotation=0, mirror=False):
    """Place a kit PCell (library SG13_dev) with its origin at (x, y) um.

    Parameters are strings, for example {"w": "2u", "l": "0.13u", "ng": "2"}.
    Returns the placed instance.
    """
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"kit cell {name} {params} not created")
    transform = pya.Trans(rotation, mirror, um(x), um(y))
    return parent.insert(pya.CellInstArray(cell.cell_index(), transform))


def placed_box(instance):
    """Bounding box of a placed instance, in um."""
    return instance.bbox().to_dtype(DBU)


def pin_shapes(instance, layer_name):
    """Pin boxes (datatype 2) of a placed instance on one metal, in um."""
    layout = instance.cell.layout()
    number = METALS[layer_name][0]
    index = layout.find_layer(number, PIN_DATATYPE)
    if index is None:
        return []
    boxes = []
    target = layout.cell(instance.cell_index)
    for shape in target.each_shape(index):
        boxes.append(shape.bbox().transformed(instance.trans).to_dtype(DBU))
    return boxes


# ------------------------------------------------------------------------------
# Shapes
# ------------------------------------------------------------------------------

def layer(layout, name, datatype=None):
    number, default = METALS[name] if name in METALS else (name, 0)
    return layout.layer(number, default if datatype is None else datatype)


def rect(cell, name, x1, y1, x2, y2):
    """Rectangle on a metal (by name) or on (layer, datatype), corners in um."""
    layout = cell.layout()
    index = layout.layer(*name) if isinstance(name, tuple) else layer(layout, name)
    box = pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))
    cell.shapes(index).insert(box)
    return box


def label(cell, name, text, x, y):
    """Net label on a metal's text purpose, at (x, y) um."""
    layout = cell.layout()
    index = layout.layer(METALS[name][0], LABEL_DATATYPE)
    cell.shapes(index).insert(pya.Text(text, pya.Trans(um(x), um(y))))


def via_array(cell, pair, x1, y1, x2, y2):
    """Fill a box with one via level's array, keeping both enclosures."""
    (number, datatype), size, space, below, above = VIAS[pair]
    margin = max(below, above)
    width, height = x2 - x1 - 2 * margin, y2 - y1 - 2 * margin
    columns = max(0, int(math.floor((width + space) / (size + space) + 1e-9)))
    rows = max(0, int(math.floor((height + space) / (size + space) + 1e-9)))
    if columns == 0 or rows == 0:
        raise ValueError(f"box {x2 - x1:.3f} x {y2 - y1:.3f} um holds no via {pair}")
    used_x = columns * size + (columns - 1) * space
    used_y = rows * size + (rows - 1) * space
    start_x = x1 + (x2 - x1 - used_x) / 2
    start_y = y1 + (y2 - y1 - used_y) / 2
    for column in range(columns):
        for row in range(rows):
            x = start_x + column * (size + space)
            y = start_y + row * (size + space)
            rect(cell, (number, datatype), x, y, x + size, y + size)
    return columns * rows


def via_stack(cell, x1, y1, x2, y2, bottom, top):
    """Metal on every level from bottom to top over the box, and vias between."""
    low, high = ORDER.index(bottom), ORDER.index(top)
    for name in ORDER[low:high + 1]:
        if min(x2 - x1, y2 - y1) < MIN_WIDTH[name] - 1e-9:
            raise ValueError(f"via stack {x2 - x1:.3f} x {y2 - y1:.3f} um narrower than {name}")
        rect(cell, name, x1, y1, x2, y2)
    for index in range(low, high):
        via_array(cell, (ORDER[index], ORDER[index + 1]), x1, y1, x2, y2)
