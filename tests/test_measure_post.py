# ==============================================================================
# test_measure_post.py  --  bench entry points and their output
# ==============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.post import main

ROOT = Path(__file__).resolve().parent.parent
F_IN = 24.125e9
LINE = re.compile(r"^([a-z0-9_]+) = (-?\d+(?:\.\d+)?)$")


def _figures(text):
    """Parse 'name = number' lines; every line must have that form."""
    figures = {}
    for line in text.splitlines():
        match = LINE.match(line)
        assert match, f"bad output line: {line!r}"
        figures[match.group(1)] = float(match.group(2))
    return figures


def _run(capsys, *argv):
    status = main(list(argv))
    output = capsys.readouterr()
    return status, _figures(output.out), output.err


def _divider_file(write_wrdata, path, t, swing=0.4, offset=0.0, h3_dbc=-25.0):
    """Synthetic divider run: vi at F_IN, vd and vo at F_IN / 2 + offset."""
    phase = 2 * np.pi * (F_IN / 2 + offset) * t + np.radians(35)
    vd = 1.2 * (np.sin(phase) + 10 ** (h3_dbc / 20) * np.sin(3 * phase))
    vo = swing * np.sin(phase - 0.6)
    vi = 0.3 * np.sin(2 * np.pi * F_IN * t)
    return write_wrdata(path, t, vd=vd, vo=vo, vi=vi)


@pytest.fixture(scope="module")
def t30(time_grid):
    return time_grid(30e-9, seed=21, min_step=0.5e-12, max_step=1e-12)


@pytest.fixture(scope="module")
def centre_dir(tmp_path_factory, t30, write_wrdata):
    folder = tmp_path_factory.mktemp("centre")
    _divider_file(write_wrdata, folder / "centre.dat", t30)
    return folder


# ------------------------------------------------------------------------------
# centre
# ------------------------------------------------------------------------------

def test_centre_locked(capsys, centre_dir):
    status, figures, err = _run(capsys, "centre", "--dir", str(centre_dir))
    assert status == 0 and err == ""
    assert list(figures) == ["locked", "swing_mv", "h3_dbc", "f_out_ghz"]
    assert figures["locked"] == 1
    assert figures["swing_mv"] == pytest.approx(400.0, abs=1.0)
    assert figures["h3_dbc"] == pytest.approx(-25.0, abs=0.5)
    assert figures["f_out_ghz"] == pytest.approx(12.0625, abs=1e-4)


def test_centre_unlocked(capsys, tmp_path, t30, write_wrdata):
    _divider_file(write_wrdata, tmp_path / "centre.dat", t30, offset=50e6)
    status, figures, _ = _run(capsys, "centre", "--dir", str(tmp_path))
    assert status == 0
    assert figures["locked"] == 0
    assert figures["f_out_ghz"] == pytest.approx(12.1125, abs=1e-3)


def test_centre_truncated(capsys, tmp_path, centre_dir):
    data = (centre_dir / "centre.dat").read_bytes()
    (tmp_path / "centre.dat").write_bytes(data[:len(data) // 2 + 7])
    status, figures, err = _run(capsys, "centre", "--dir", str(tmp_path))
    assert status == 1 and figures == {}
    assert "truncated" in err


def test_centre_missing_column(capsys, tmp_path, t30, write_wrdata):
    vd = 1.2 * np.sin(np.pi * F_IN * t30)
    vi = 0.3 * np.sin(2 * np.pi * F_IN * t30)
    write_wrdata(tmp_path / "centre.dat", t30, vd=vd, vi=vi)
    status, figures, err = _run(capsys, "centre", "--dir", str(tmp_path))
    assert status == 1
    assert set(figures) == {"locked", "h3_dbc"}
    assert "swing_mv" in err and "f_out_ghz" in err and "'vo'" in err


def test_centre_missing_file(capsys, tmp_path):
    status, figures, err = _run(capsys, "centre", "--dir", str(tmp_path))
    assert status == 1 and figures == {}
    assert "missing file" in err


def test_folder_required(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    status, figures, err = _run(capsys, "centre")
    assert status == 1 and figures == {}
    assert "SIGNOFF_DIR" in err


def test_module_entry_point(centre_dir):
    env = dict(os.environ, SIGNOFF_DIR=str(centre_dir))
    done = subprocess.run([sys.executable, "-m", "measure.post", "centre"],
                          cwd=ROOT, env=env, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert list(_figures(done.stdout)) == ["locked", "swing_mv", "h3_dbc",
                                           "f_out_ghz"]


# ------------------------------------------------------------------------------
# band
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("low, high", [(0.35, 0.5), (0.5, 0.35)])
def test_band_worst_swing(capsys, tmp_path, t30, write_wrdata, low, high):
    _divider_file(write_wrdata, tmp_path / "band_low.dat", t30, swing=low)
    _divider_file(write_wrdata, tmp_path / "band_high.dat", t30, swing=high)
    status, figures, err = _run(capsys, "band", "--dir", str(tmp_path))
    assert status == 0 and err == ""
    assert figures == pytest.approx({"locked_low": 1, "locked_high": 1,
                                     "locked_both": 1, "swing_mv": 350.0},
                                    abs=1.0)


@pytest.mark.parametrize("unlocked", ["low", "high"])
def test_band_one_edge_unlocked(capsys, tmp_path, t30, write_wrdata, unlocked):
    for edge in ("low", "high"):
        offset = 60e6 if edge == unlocked else 0.0
        _divider_file(write_wrdata, tmp_path / f"band_{edge}.dat", t30,
                      offset=offset)
    status, figures, _ = _run(capsys, "band", "--dir", str(tmp_path))
    assert status == 0
    assert figures[f"locked_{unlocked}"] == 0
    assert figures["locked_low"] + figures["locked_high"] == 1
    assert figures["locked_both"] == 0


def test_band_missing_edge(capsys, tmp_path, t30, write_wrdata):
    _divider_file(write_wrdata, tmp_path / "band_low.dat", t30)
    status, figures, err = _run(capsys, "band", "--dir", str(tmp_path))
    assert status == 1
    assert figures == {"locked_low": 1}
    assert "band_high.dat" in err


# ------------------------------------------------------------------------------
# startup
# ------------------------------------------------------------------------------

def _startup_file(write_wrdata, path, t, f, output_share=0.3):
    tau, final = 0.3e-9, 1.5
    t1 = tau * np.log(final / 1e-3 - 1)
    amplitude = final / (1 + np.exp(-(t - t1) / tau))
    vd = amplitude * np.sin(2 * np.pi * f * t)
    write_wrdata(path, t, vd=vd, vo=output_share * vd)
    return t1 + tau * np.log(9.0)


def test_startup(capsys, tmp_path, time_grid, write_wrdata):
    t = time_grid(12e-9, seed=22, min_step=0.5e-12)
    expected = _startup_file(write_wrdata, tmp_path / "startup.dat", t, 12.06e9)
    status, figures, err = _run(capsys, "startup", "--dir", str(tmp_path))
    assert status == 0 and err == ""
    assert list(figures) == ["f_free_ghz", "startup_ns", "free_swing_mv"]
    assert figures["f_free_ghz"] == pytest.approx(12.06, abs=1e-3)
    assert figures["startup_ns"] == pytest.approx(expected * 1e9, abs=0.02)
    assert figures["free_swing_mv"] == pytest.approx(450.0, abs=2.0)


@pytest.mark.parametrize("share, expected_mv", [(0.15, 225.0), (0.4, 600.0)])
def test_startup_free_swing(capsys, tmp_path, time_grid, write_wrdata, share,
                            expected_mv):
    t = time_grid(12e-9, seed=25, min_step=0.5e-12)
    _startup_file(write_wrdata, tmp_path / "startup.dat", t, 12.06e9, share)
    status, figures, err = _run(capsys, "startup", "--dir", str(tmp_path))
    assert status == 0 and err == ""
    assert figures["free_swing_mv"] == pytest.approx(expected_mv, abs=2.0)


def test_startup_missing_output(capsys, tmp_path, time_grid, write_wrdata):
    t = time_grid(12e-9, seed=26, min_step=0.5e-12)
    vd = 1.5 * np.sin(2 * np.pi * 12.06e9 * t) * np.minimum(t / 3e-9, 1.0)
    write_wrdata(tmp_path / "startup.dat", t, vd=vd)
    status, figures, err = _run(capsys, "startup", "--dir", str(tmp_path))
    assert status == 1
    assert "free_swing_mv" not in figures
    assert "free_swing_mv" in err and "'vo'" in err


@pytest.mark.parametrize("f", [14.0e9, 10.5e9])
def test_startup_wrong_mode(capsys, tmp_path, time_grid, write_wrdata, f):
    t = time_grid(12e-9, seed=23, min_step=0.5e-12)
    _startup_file(write_wrdata, tmp_path / "startup.dat", t, f)
    status, figures, err = _run(capsys, "startup", "--dir", str(tmp_path))
    assert status == 1
    assert figures == pytest.approx({"f_free_ghz": f / 1e9}, abs=1e-3)
    assert "wrong mode" in err


# ------------------------------------------------------------------------------
# powerdown and supply
# ------------------------------------------------------------------------------

def _wake_file(write_wrdata, path, t, settle, vs=None):
    """Divider that wakes at 1 ns with psi 40 deg off until settle (s), then on."""
    psi = np.where(t < settle, np.radians(40.0), 0.0)
    phase = np.pi * F_IN * t + psi
    columns = dict(vd=1.2 * np.sin(phase), vo=0.4 * np.sin(phase - 0.6),
                   vi=0.3 * np.sin(2 * np.pi * F_IN * t))
    if vs is not None:
        columns["vs"] = vs
    return write_wrdata(path, t, **columns)


@pytest.fixture(scope="module")
def t10(time_grid):
    return time_grid(10e-9, seed=23, min_step=0.5e-12, max_step=1e-12)


@pytest.mark.parametrize("plus, minus", [(3.0e-9, 2.5e-9), (2.5e-9, 3.0e-9)])
def test_powerdown_worse_sign(capsys, tmp_path, t10, write_wrdata, plus, minus):
    _wake_file(write_wrdata, tmp_path / "wake_plus.dat", t10, plus)
    _wake_file(write_wrdata, tmp_path / "wake_minus.dat", t10, minus)
    status, figures, err = _run(capsys, "powerdown", "--dir", str(tmp_path))
    assert status == 0 and err == ""
    assert figures["wake_lock_plus_ns"] == pytest.approx((plus - 1e-9) * 1e9, abs=0.09)
    assert figures["wake_lock_minus_ns"] == pytest.approx((minus - 1e-9) * 1e9, abs=0.09)
    assert figures["wake_lock_ns"] == pytest.approx(2.0, abs=0.09)


def test_powerdown_missing_sign(capsys, tmp_path, t10, write_wrdata):
    _wake_file(write_wrdata, tmp_path / "wake_plus.dat", t10, 2e-9)
    status, figures, err = _run(capsys, "powerdown", "--dir", str(tmp_path))
    assert status == 1 and "wake_lock_ns" not in figures
    assert "wake_minus.dat" in err


def test_powerdown_truncated(capsys, tmp_path, t10, write_wrdata):
    for sign in ("plus", "minus"):
        path = _wake_file(write_wrdata, tmp_path / f"wake_{sign}.dat", t10, 2e-9)
    text = Path(path).read_text()
    Path(path).write_text(text[:len(text) // 2].rsplit("\n", 1)[0] + "\n1.0e-9 0.1")
    status, figures, _ = _run(capsys, "powerdown", "--dir", str(tmp_path))
    assert status == 1 and "wake_lock_ns" not in figures


@pytest.mark.parametrize("offset, locked", [(0.0, 1), (50e6, 0)])
def test_supply_band_and_ripple(capsys, tmp_path, t30, write_wrdata, offset, locked):
    vs = 1.2 + 2.5e-3 * np.sin(2 * np.pi * F_IN * t30)
    phase = 2 * np.pi * (F_IN / 2 + offset) * t30
    write_wrdata(tmp_path / "supply_band.dat", t30, vd=np.sin(phase),
                 vo=0.4 * np.sin(phase), vi=0.3 * np.sin(2 * np.pi * F_IN * t30), vs=vs)
    status, figures, err = _run(capsys, "supply", "--dir", str(tmp_path))
    assert status == 0 and err == ""
    assert figures["locked"] == locked
    assert figures["ripple_mv"] == pytest.approx(5.0, abs=0.05)


def test_supply_wake_and_droop(capsys, tmp_path, t10, write_wrdata):
    vs = np.where(t10 < 1e-9, 1.08, 1.08 - 0.05 * np.exp(-((t10 - 1.5e-9) / 0.3e-9) ** 2))
    _wake_file(write_wrdata, tmp_path / "supply_wake.dat", t10, 3e-9, vs=vs)
    status, figures, err = _run(capsys, "supply", "--dir", str(tmp_path))
    assert status == 0 and err == ""
    assert figures["wake_lock_ns"] == pytest.approx(2.0, abs=0.09)
    assert figures["wake_droop_mv"] == pytest.approx(50.0, abs=0.5)


def test_supply_no_files(capsys, tmp_path):
    status, figures, err = _run(capsys, "supply", "--dir", str(tmp_path))
    assert status == 1 and not figures and "no supply" in err


def test_supply_band_truncated(capsys, tmp_path, t30, write_wrdata):
    phase = np.pi * F_IN * t30
    path = tmp_path / "supply_band.dat"
    write_wrdata(path, t30, vd=np.sin(phase), vo=np.sin(phase),
                 vi=np.sin(2 * phase), vs=np.full_like(t30, 1.2))
    text = path.read_text()
    path.write_text(text[:len(text) // 2].rsplit("\n", 1)[0] + "\n1.0e-9 0.1")
    status, figures, err = _run(capsys, "supply", "--dir", str(tmp_path))
    assert status == 1 and "locked" not in figures and "ripple_mv" not in figures
