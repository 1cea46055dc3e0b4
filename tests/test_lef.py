# ==============================================================================
# test_lef.py  --  LEF pins cut to their windows
# ==============================================================================

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
from lef import LABEL_DATATYPE, write_lef  # noqa: E402


def bus_cell():
    """A 4 x 100 um TopMetal2 bus labelled dp near its upper end."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("bus")
    cell.shapes(layout.layer(134, 0)).insert(db.DBox(-10, 0, -6, 100))
    cell.shapes(layout.layer(134, LABEL_DATATYPE)).insert(db.DText("dp", db.DTrans(db.DVector(-8, 99))))
    return layout, cell


def test_pin_cut_to_window(tmp_path):
    layout, cell = bus_cell()
    path = tmp_path / "bus.lef"
    assert write_lef(layout, cell, ["dp"], str(path), clips={"dp": (-10, 95, -6, 100)}) == []
    text = path.read_text()
    pin = text[text.index("PIN dp"):text.index("END dp")]
    obstruction = text[text.index("  OBS"):]
    assert "RECT -10.000 95.000 -6.000 100.000 ;" in pin
    assert "RECT -10.000 0.000 -6.000 95.000 ;" in obstruction


def test_pin_whole_without_window(tmp_path):
    layout, cell = bus_cell()
    path = tmp_path / "bus.lef"
    write_lef(layout, cell, ["dp"], str(path))
    text = path.read_text()
    assert "RECT -10.000 0.000 -6.000 100.000 ;" in text[text.index("PIN dp"):text.index("END dp")]
