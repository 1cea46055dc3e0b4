# ==============================================================================
# test_bus_inductance.py  --  closed forms and layout reading of the bus estimate
# ==============================================================================

import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "bus_inductance.py"
CASES = ROOT / "tests" / "cases" / "bus_inductance"
sys.path.insert(0, str(ROOT / "layout"))

from bus_inductance import (LayoutError, bar_mutual, bar_self, equivalent_inductance,  # noqa: E402
                            loop, metal_thickness, read_layout, read_loads, segments,
                            side_per_length)

THICKNESS = 3.0


# ------------------------------------------------------------------------------
# Closed forms
# ------------------------------------------------------------------------------

def test_bar_self_inductance():
    # l = 100 um, w = 4 um, t = 3 um: g = 0.2235 x 7 = 1.5645 um
    # L = 0.2 l [asinh(l/g) - sqrt(1 + (g/l)^2) + g/l]
    #   = 20 x [4.850812 - 1.000122 + 0.015645] = 20 x 3.866335 = 77.327 pH
    assert bar_self(100.0, 4.0, 3.0) == pytest.approx(77.327, abs=0.002)

    # Grover's long-bar form, 0.2 l [ln(2l/(w+t)) + 0.5 + 0.2235 (w+t)/l] = 77.361 pH
    assert bar_self(100.0, 4.0, 3.0) == pytest.approx(77.361, rel=1e-3)


def test_parallel_bars_loop():
    # l = 150 um, two bars 4 x 3 um at d = 16 um, g = 1.5645 um
    # L = 30 x [asinh(95.877) - 1.0000544 + 0.010430] = 30 x 4.266619 = 127.999 pH
    # M = 30 x [asinh(9.375) - 1.0056728 + 0.1066667] = 30 x 2.035020 = 61.051 pH
    # loop = 2 L - 2 M = 133.896 pH
    self_inductance = bar_self(150.0, 4.0, 3.0)
    mutual = bar_mutual(150.0, 16.0)
    assert self_inductance == pytest.approx(127.999, abs=0.002)
    assert mutual == pytest.approx(61.051, abs=0.002)
    assert loop(self_inductance, self_inductance, mutual) == pytest.approx(133.896, abs=0.004)


def test_long_loop_per_side():
    # Per side of a very long pair, L1 + L2 - 2M tends to 0.2 ln(d/g) pH/um.
    length = 1e6
    per_side = loop(bar_self(length, 4.0, 3.0), bar_self(length, 4.0, 3.0),
                    bar_mutual(length, 16.0)) / 2 / length
    assert per_side == pytest.approx(side_per_length(16.0, 1.5645), rel=1e-4)
    assert side_per_length(16.0, 1.5645) == pytest.approx(0.46500, abs=1e-5)


def test_equivalent_inductance_by_hand():
    # Segments of 10, 20 and 30 pH ending at taps of 50, 30 and 20 fF:
    # C_down / C_node = 1, 0.5, 0.2, so L_eq = 10 + 20 x 0.25 + 30 x 0.04 = 16.2 pH
    loads = {"near": 50.0, "middle": 30.0, "far": 20.0}
    value = equivalent_inductance([(10.0, "near"), (20.0, "middle"), (30.0, "far")], loads)
    assert value == pytest.approx(16.2)


def test_kit_thickness():
    thickness, source = metal_thickness(os.environ.get("PDK_ROOT"))
    assert thickness == pytest.approx(3.0)
    assert "sg13g2_typ.itf" in source


def test_kit_without_stack_fails(tmp_path):
    with pytest.raises(LayoutError):
        metal_thickness(str(tmp_path))


# ------------------------------------------------------------------------------
# Small drawn core
# ------------------------------------------------------------------------------
# Buses from y = 5 (D) or 40 (X) up to 110 um, shields from 40 to 110 um tied
# to a vdd strap by a TopMetal1 bar at the top only. Blocks: the pair from
# 80 to 100 um, the buffer from 25 to 35 um, the injectors from 0 to 20 um.

BUS_X = {"dp": (-10.0, -6.0), "dn": (6.0, 10.0), "xp": (-23.0, -18.0), "xn": (18.0, 23.0)}
BLOCK_Y = {"ilfd_pair": (80.0, 100.0), "ilfd_buf": (25.0, 35.0), "ilfd_inj": (0.0, 20.0)}
TAPS = {"dp": {"pair": 95.0, "buffer": 30.0, "injectors": 10.0},
        "dn": {"pair": 95.0, "buffer": 30.0, "injectors": 10.0},
        "xp": {"pair": 90.0},
        "xn": {"pair": 90.0}}


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(layer).insert(db.DBox(x1, y1, x2, y2))


def via(cell, layer, x, y):
    box(cell, layer, x - 0.45, y - 0.45, x + 0.45, y + 0.45)


def write_core(path, buses=("dp", "dn", "xp", "xn")):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("ilfd_core")
    metal1 = layout.layer(126, 0)
    via2 = layout.layer(133, 0)
    metal2 = layout.layer(134, 0)
    text = layout.layer(134, 25)
    outline = layout.layer(189, 0)

    for name, (y1, y2) in BLOCK_Y.items():
        block = layout.create_cell(name)
        box(block, outline, -30.0, y1, 30.0, y2)
        top.insert(db.CellInstArray(block.cell_index(), db.Trans()))

    # buses, their labels and their taps, two vias side by side
    for name, (x1, x2) in BUS_X.items():
        bottom = 5.0 if name in ("dp", "dn") else 40.0
        box(top, metal2, x1, bottom, x2, 110.0)
        if name in buses:
            top.shapes(text).insert(db.DText(name, db.DTrans((x1 + x2) / 2, 109.0)))
        centre = (x1 + x2) / 2
        for y in TAPS[name].values():
            via(top, via2, centre - 0.98, y)
            via(top, via2, centre + 0.98, y)

    # shields, tied over a TopMetal1 bar to a vdd strap
    for x1, x2 in ((-15.0, -13.0), (13.0, 15.0)):
        box(top, metal2, x1, 40.0, x2, 110.0)
        via(top, via2, (x1 + x2) / 2, 106.0)
    box(top, metal1, -15.0, 105.0, 30.0, 107.0)
    box(top, metal2, 26.0, 60.0, 30.0, 108.0)
    via(top, via2, 28.0, 106.0)
    top.shapes(text).insert(db.DText("vdd", db.DTrans(28.0, 80.0)))
    layout.write(str(path))
    return path


def test_reads_buses_and_taps(tmp_path):
    drawn = read_layout(write_core(tmp_path / "core.gds"))
    assert drawn.buses["dp"].width == pytest.approx(4.0)
    assert drawn.buses["xn"].bottom == pytest.approx(40.0)
    assert [tap.name for tap in drawn.taps["dp"]] == ["pair", "buffer", "injectors"]
    assert [tap.block for tap in drawn.taps["dn"]] == ["ilfd_pair", "ilfd_buf", "ilfd_inj"]
    assert [tap.vias for tap in drawn.taps["xp"]] == [2]


def test_shields_tied_at_top_only(tmp_path):
    drawn = read_layout(write_core(tmp_path / "core.gds"))
    assert len(drawn.shields) == 2
    for shield in drawn.shields:
        assert shield.ties == [(pytest.approx(106.0), "vdd")]
        assert shield.tied("upper") and not shield.tied("lower")


def test_segments_opposite_return(tmp_path):
    # D per side 0.2 ln(16 / 1.5645) = 0.465004 pH/um over 15, 65 and 20 um
    # X per side 0.2 ln(41 / 1.788) = 0.626495 pH/um over 20 um
    drawn = read_layout(write_core(tmp_path / "core.gds"))
    rows = segments(drawn, "dp", THICKNESS, "opposite")
    assert [row[:2] for row in rows] == [("lead", "pair"), ("pair", "buffer"),
                                         ("buffer", "injectors")]
    assert [row[2] for row in rows] == pytest.approx([15.0, 65.0, 20.0])
    assert [row[3] for row in rows] == pytest.approx([6.9751, 30.2253, 9.3001], abs=1e-3)
    assert rows[-1][4] == pytest.approx(46.5004, abs=1e-3)
    assert segments(drawn, "xn", THICKNESS, "opposite")[0][3] == pytest.approx(12.5299, abs=1e-3)


def test_segments_shield_return(tmp_path):
    # Beside the shield (40 to 110 um) D has 0.2 [ln(6 / 1.5645) + ln(6 / 1.1175)]
    # = 0.604972 pH/um, below it the opposite bus's 0.465004 pH/um. The segment
    # from the pair down to the buffer has 55 um of the one and 10 um of the other.
    drawn = read_layout(write_core(tmp_path / "core.gds"))
    rows = segments(drawn, "dp", THICKNESS, "shield")
    assert [row[3] for row in rows] == pytest.approx([9.0746, 37.9235, 9.3001], abs=1e-3)
    assert rows[-1][4] == pytest.approx(56.2982, abs=1e-3)


def test_loads_file(tmp_path):
    drawn = read_layout(write_core(tmp_path / "core.gds"))
    path = tmp_path / "loads.toml"
    path.write_text('source = "test figures"\n'
                    "[dp]\npair = 50\nbuffer = 30\ninjectors = 20\n"
                    "[dn]\npair = 50\nbuffer = 30\ninjectors = 20\n"
                    "[xp]\npair = 100\n[xn]\npair = 100\n")
    loads, source = read_loads(path, drawn)
    assert source == "test figures"
    path.write_text(path.read_text().replace("injectors = 20\n[dn]", "[dn]"))
    with pytest.raises(LayoutError, match="injectors"):
        read_loads(path, drawn)


def test_round_loads_name_the_drawn_taps():
    text = (CASES / "round_loads.toml").read_text()
    for name in ["pair", "fixed", "buffer", "injectors", "dummy_top", "dummy_bottom",
                 *(f"unit{index}" for index in range(7))]:
        assert f"\n{name} " in text


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                          capture_output=True, text=True)


def failed_once(done):
    lines = done.stderr.strip().splitlines()
    return done.returncode != 0 and len(lines) == 1 and lines[0].startswith("bus_inductance:")


def test_command_prints_tables(tmp_path):
    done = run(write_core(tmp_path / "core.gds"), "--thickness", THICKNESS)
    assert done.returncode == 0, done.stderr
    assert "| dp | pair | ilfd_pair | 95.00 | 2 | 15.00 |" in done.stdout
    assert "L_eq needs loads" in done.stdout


def test_missing_gds_fails(tmp_path):
    assert failed_once(run(tmp_path / "none.gds", "--thickness", THICKNESS))


def test_truncated_gds_fails(tmp_path):
    whole = write_core(tmp_path / "core.gds").read_bytes()
    cut = tmp_path / "cut.gds"
    cut.write_bytes(whole[:len(whole) // 2])
    assert failed_once(run(cut, "--thickness", THICKNESS))


def test_gds_without_bus_fails(tmp_path):
    done = run(write_core(tmp_path / "core.gds", buses=("dp", "dn", "xp")),
               "--thickness", THICKNESS)
    assert failed_once(done) and "xn" in done.stderr


def test_missing_loads_fails(tmp_path):
    done = run(write_core(tmp_path / "core.gds"), "--thickness", THICKNESS,
               "--loads", tmp_path / "none.toml")
    assert failed_once(done)
