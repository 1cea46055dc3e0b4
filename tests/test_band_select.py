# ==============================================================================
# test_band_select.py  --  Icarus runs of the code search and lock check
# ==============================================================================

import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from logic import reset

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "logic"
SOURCES = [ROOT / "rtl" / "band_select.sv", ROOT / "benches" / "logic" / "band_select_tb.sv"]
FOLDER = ROOT / "build" / "logic" / "unit"

DEFAULTS = {"phase": 0.3, "delay": 1000.0}
FIELDS = ["input_count", "input", "injection", "range", "code", "locked", "checked"]

# A sum of sixteen windows resolves 1/16 count, so a divider that free-runs
# at a whole count equal to input_count reads as locked.
MISSES = {
    "injection_whole_count-injection cut":
        "free-running at exactly input_count, sixteen windows read the locked sum",
}

# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------


def load_runs():
    runs = []
    for path in sorted(CASES.glob("*.toml")):
        table = tomllib.loads(path.read_text())
        if len(table["counts"]) != 8 or not table.get("run"):
            raise ValueError(f"{path.name}: needs eight counts and one run at least")
        for entry in table["run"]:
            missing = [field for field in FIELDS if field not in entry]
            if missing:
                raise ValueError(f"{path.name}: run {entry.get('name')} lacks {missing}")
            settings = DEFAULTS | {"centre": table["centre"]} | entry
            settings |= {f"count{code}": count for code, count in enumerate(table["counts"])}
            name = f"{path.stem}-{entry['name']}"
            marks = [pytest.mark.xfail(reason=MISSES[name], strict=True)] if name in MISSES else []
            runs.append(pytest.param(settings, id=name, marks=marks))
    return runs


RUNS = load_runs()


def test_every_listed_miss_is_a_case():
    assert set(MISSES) <= {run.id for run in RUNS}


# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------


@pytest.fixture(scope="session")
def testbench():
    for name in ("iverilog", "vvp"):
        assert shutil.which(name), f"{name} not found on PATH"
    FOLDER.mkdir(parents=True, exist_ok=True)
    program = FOLDER / "band_select_tb.vvp"
    program.unlink(missing_ok=True)
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(program), *map(str, SOURCES)],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    return program


def simulate(program, settings):
    arguments = [f"+{key}={value}" for key, value in settings.items() if key != "name"]
    done = subprocess.run(["vvp", "-n", str(program), *arguments], cwd=FOLDER,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return done.stdout


@pytest.mark.parametrize("settings", RUNS)
def test_search_and_lock(testbench, settings):
    output = simulate(testbench, settings)
    failures = re.findall(r"^failures = (\d+)$", output, re.MULTILINE)
    assert len(failures) == 1, output
    assert "error:" not in output, output
    assert int(failures[0]) == 0, output


# ------------------------------------------------------------------------------
# Reset test
# ------------------------------------------------------------------------------


def test_reset_leaves_no_unknown():
    assert reset.unknowns(ROOT / "build" / "logic" / "reset") == 0


def test_reset_parse_needs_result_line():
    assert reset.parse("reset applied: unknown=0\nunknowns = 2\n") == 2
    with pytest.raises(reset.ResetError):
        reset.parse("reset applied: unknown=0\n")
    with pytest.raises(reset.ResetError):
        reset.parse("unknowns = 0\nunknowns = 0\n")


def test_reset_fails_without_icarus(monkeypatch):
    monkeypatch.setenv("PATH", "")
    with pytest.raises(reset.ResetError):
        reset.unknowns(ROOT / "build" / "logic" / "reset")
