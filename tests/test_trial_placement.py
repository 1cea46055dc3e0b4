# ==============================================================================
# test_trial_placement.py  --  bus inductance of trial floorplans
# ==============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
from bus_inductance import LayoutError  # noqa: E402
from trial_placement import main, trial_rows  # noqa: E402


def test_two_taps_by_hand():
    # 0.5 pH/um: 10 pH to a, 10 pH more to b; a and b carry half the load
    # each, so L_eq = 10 + 10 / 4 = 12.5 pH.
    rows, equivalent = trial_rows({"a": 20.0, "b": 40.0}, {"a": 5.0, "b": 5.0}, 0.5)
    assert rows == [("a", 20.0, 10.0), ("b", 40.0, 20.0)]
    assert equivalent == pytest.approx(12.5)


def test_tap_without_load_fails():
    with pytest.raises(LayoutError):
        trial_rows({"a": 20.0, "c": 30.0}, {"a": 5.0}, 0.5)


def test_drawn_trial_matches_layout_estimate(capsys):
    # The first trial holds the drawn taps, so its L_eq must be that of
    # bus_inductance.py on the GDS with the same loads (runs/bus_inductance.md).
    assert main([str(ROOT / "layout" / "trial_placement.toml"),
                 "--loads", str(ROOT / "runs" / "bus_loads.toml")]) == 0
    assert "| Drawn macro | injectors, 88.4 pH | unit0, 75.5 pH | 38.8 | 29.0 |" in capsys.readouterr().out


def test_missing_trials_fail(tmp_path):
    assert main([str(tmp_path / "none.toml")]) == 1
