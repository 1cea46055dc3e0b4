# ==============================================================================
# test_bus_variant.py  --  segmented schematic and equivalent lead inductance
# ==============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
from bus_variant import (VariantError, core_netlist, equivalent, loads_toml,  # noqa: E402
                         read_segments, trim_netlist)

CASES    = ROOT / "tests" / "cases" / "bus_inductance"
SEGMENTS = CASES / "segments.json"
LOG      = CASES / "loads_run.log"
WIRING   = {"dp": 50.0, "dn": 50.0, "xp": 30.0, "xn": 30.0}


# ------------------------------------------------------------------------------
# Equivalent inductance
# ------------------------------------------------------------------------------
# Worked by hand from the case: D has eight 5 pH and two 10 pH segments, X
# nine 6 pH ones. At 36 GHz the shares fall by 0.1 a segment from 1; at
# 12 GHz they are 1 and then 0.5.
#   dp 36: 5 (1 + .81 + .64 + .49 + .36 + .25 + .16 + .09) + 10 (.04 + .01) = 19.5
#   dp 12: 5 + .25 (7 x 5 + 2 x 10)                                           = 18.75
#   xp 36: 6 (1 + .81 + .64 + .49 + .36 + .25 + .16 + .09 + .04)              = 23.04
#   xp 12: 6 + .25 (8 x 6)                                                    = 18.0

def test_equivalent_by_hand():
    _, segments = read_segments(SEGMENTS)
    result = equivalent(segments, LOG)
    assert result["dp", "36"] == pytest.approx(19.5)
    assert result["dp", "12"] == pytest.approx(18.75)
    assert result["xn", "36"] == pytest.approx(23.04)
    assert result["xn", "12"] == pytest.approx(18.0)


def test_loads_sum_to_node():
    _, segments = read_segments(SEGMENTS)
    text = loads_toml(segments, LOG)
    values = [float(line.split("=")[1]) for line in text.splitlines()
              if line.startswith(("pair", "unit", "fixed", "buffer", "injectors"))]
    assert sum(values) == pytest.approx(4 * 200.0)


def test_missing_share_fails(tmp_path):
    _, segments = read_segments(SEGMENTS)
    log = tmp_path / "run.log"
    log.write_text("".join(line + "\n" for line in LOG.read_text().splitlines()
                           if not line.startswith("share_xn_9_36")))
    with pytest.raises(VariantError):
        equivalent(segments, log)


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

def test_tap_missing_fails(tmp_path):
    text = SEGMENTS.read_text().replace('"tap": "buffer"', '"tap": "buffers"')
    path = tmp_path / "segments.json"
    path.write_text(text)
    with pytest.raises(VariantError):
        read_segments(path)


def test_core_netlist_segments():
    _, segments = read_segments(SEGMENTS)
    text = core_netlist(segments, WIRING, 1.0, short=False)
    assert text.count("\nVseg_") == 38 and text.count("\nLseg_") == 38
    assert "Lseg_dp_10 dp_segment10     dp_injectors     10.0000p" in text
    short = core_netlist(segments, WIRING, 1.0, short=True)
    assert "Lseg_" not in short and short.count("\nVseg_") == 38


def test_wiring_spread():
    _, segments = read_segments(SEGMENTS)
    text = core_netlist(segments, WIRING, 1.0, short=True)
    total = sum(float(line.split("c=")[1].rstrip("f")) for line in text.splitlines()
                if line.startswith("XCW_dp_"))
    assert total == pytest.approx(WIRING["dp"], rel=1e-3)


def test_trim_netlist_every_unit():
    text = trim_netlist(ROOT / "spice" / "ilfd_trim.spice")
    for unit in range(7):
        assert f"dp_unit{unit} dn_unit{unit} xp_unit{unit} xn_unit{unit}" in text
    assert "XCFX    xp_fixed xn_fixed" in text
