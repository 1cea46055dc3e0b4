# ==============================================================================
# pair.py  --  shorted and open TopMetal2 pair with a known loop
# ==============================================================================
# Run as: python3 em/pair.py FOLDER

import json
import os
import sys

import klayout.db as db

# ------------------------------------------------------------------------------
# Geometry, um
# ------------------------------------------------------------------------------
# Two TopMetal2 lines 4 um wide, 16 um apart centre to centre and 150 um long.
# Closed by a TopMetal2 bar, the pair read 136.5 pH at 12 GHz and 133.5 pH at
# 36 GHz from its one port. Left open with a second port across the far end,
# the loop from port 1 with port 2 shorted must read the same.
LINES          = ((-10.0, -6.0), (6.0, 10.0))
LENGTH         = 150.0
END            = 4.0
TOP_METAL2     = (134, 0)
PORT_LAYERS    = (201, 202)


def draw(folder, shorted):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("pair")
    metal = layout.layer(*TOP_METAL2)
    for x1, x2 in LINES:
        cell.shapes(metal).insert(db.DBox(x1, 0.0, x2, LENGTH))
    ports = [(0.0, END)]
    if shorted:
        cell.shapes(metal).insert(db.DBox(LINES[0][0], LENGTH - END, LINES[1][1], LENGTH))
    else:
        ports.append((LENGTH - END, LENGTH))
    table = []
    for layer, (y1, y2) in zip(PORT_LAYERS, ports):
        box = (LINES[0][1], y1, LINES[1][0], y2)
        cell.shapes(layout.layer(layer, 0)).insert(db.DBox(*box))
        table.append({"run": "check", "tap": "lead" if y1 == 0.0 else "far end", "layer": layer,
                      "kind": "x", "metal": "TopMetal2", "lower": None, "box": box})
    os.makedirs(folder, exist_ok=True)
    layout.write(os.path.join(folder, "buses.gds"))
    with open(os.path.join(folder, "ports.json"), "w") as handle:
        json.dump({"generator": "em/pair.py", "ports": table}, handle, indent=1)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: pair.py FOLDER")
    draw(os.path.join(sys.argv[1], "shorted"), True)
    draw(os.path.join(sys.argv[1], "open"), False)
