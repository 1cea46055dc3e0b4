# ==============================================================================
# test_wiring.py  --  wiring capacitance sums of the drawn core
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
from merge_fingers import NetlistError  # noqa: E402
from wiring import capacitors, figures  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "extraction" / "wiring.spice"

# Sums worked out by hand in the case's header.
EXPECTED = {"wiring_dp_ff": 12.5, "wiring_dn_ff": 10.25, "wiring_xp_ff": 15.25,
            "wiring_xn_ff": 20.5, "wiring_nbias_ff": 3.0, "wiring_d_x_ff": 0.75,
            "wiring_d_ff": 12.5, "wiring_x_ff": 20.5}


def test_known_sums():
    rows = dict(figures(*capacitors(CASE.read_text())))
    assert rows == pytest.approx(EXPECTED)


def test_other_cells_ignored():
    caps, _ = capacitors(CASE.read_text())
    assert ("dp", "vss") in caps and caps[("dp", "vss")] == pytest.approx(10e-15)


def test_missing_cell_fails():
    with pytest.raises(NetlistError):
        capacitors(".subckt other a b\nC1 a b 1f\n.ends other\n")


def test_no_capacitor_fails():
    with pytest.raises(NetlistError):
        capacitors(".subckt ilfd_core dp dn\nX0 dp dn x vss sg13_lv_nmos w=1u\n.ends\n")


def test_truncated_cell_fails():
    text = CASE.read_text()
    with pytest.raises(NetlistError):
        capacitors(text[:text.index(".ends ilfd_core")])


def test_port_without_capacitor_fails():
    text = ".subckt ilfd_core dp dn xp xn vss\nC1 dp vss 1f\nC2 dn vss 1f\nC3 xp vss 1f\n.ends\n"
    with pytest.raises(NetlistError):
        figures(*capacitors(text))


def test_command_prints_and_fails():
    done = subprocess.run([sys.executable, str(ROOT / "layout" / "wiring.py"), str(CASE)],
                          capture_output=True, text=True)
    assert done.returncode == 0 and "wiring_d_x_ff = 0.750" in done.stdout
    missing = subprocess.run([sys.executable, str(ROOT / "layout" / "wiring.py"), "/nonexistent"],
                             capture_output=True, text=True)
    assert missing.returncode != 0 and "=" not in missing.stdout


def test_other_cell_by_name():
    done = subprocess.run([sys.executable, str(ROOT / "layout" / "wiring.py"), "--cell", "other", str(CASE)],
                          capture_output=True, text=True)
    assert done.returncode == 0 and "wiring_dp_ff = 100.000" in done.stdout
    assert "wiring_xp_ff" not in done.stdout
