# ==============================================================================
# test_tank_bench.py  --  tank bench on an ideal core through its leads
# ==============================================================================

import re
import subprocess
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parent.parent
CONFIG = "tests/cases/tank/ideal_core.toml"

# The ideal core carries 180 fF per side on D, 190 fF with the tank's lead
# load, and L1 is 0.576 nH. Both must read the same with the leads zeroed
# and with inductance in them, where a D shunt taken at the core's nodes
# reads about 90 fF low.
LEADS = {"zero":    (),
         "carried": ("--at", "tank_lead_d=50p", "--at", "tank_lead_x=45p")}


def figures(folder):
    logs = list(Path(folder).glob("spec/tank/tt*/run.log"))
    assert len(logs) == 1, f"no tank run log in {folder}"
    return {name: float(value) for name, value in
            re.findall(r"^(\w+) = (-?[0-9.]+(?:e[-+]?[0-9]+)?)$", logs[0].read_text(), re.MULTILINE)}


@pytest.mark.parametrize("leads", sorted(LEADS))
def test_ideal_core_through_leads(tmp_path, leads):
    done = subprocess.run(["signoff", "sim", CONFIG, "tank", "--corner", "tt", *LEADS[leads],
                           "--out", str(tmp_path / leads)],
                          cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    values = figures(tmp_path / leads)
    assert values["c_d_ff"] == pytest.approx(190.0, rel=0.01)
    assert values["l1_diff_nh"] == pytest.approx(0.5764, rel=0.001)
