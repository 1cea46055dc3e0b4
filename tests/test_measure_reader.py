# ==============================================================================
# test_measure_reader.py  --  strict wrdata reader tests
# ==============================================================================

from pathlib import Path

import numpy as np
import pytest

from measure import ColumnError, MeasureError, ReadError, read_waveform

CASES = Path(__file__).parent / "cases" / "measure"


# ------------------------------------------------------------------------------
# Good files
# ------------------------------------------------------------------------------

def test_reads_ngspice_layout():
    wave = read_waveform(CASES / "good.dat", ("vd", "vo", "vi"), min_rows=60)
    assert wave.names == ("vd", "vo", "vi")
    assert wave.time.shape == (60,)
    assert wave.time[1] == pytest.approx(1e-13, rel=1e-12)
    assert wave["vd"][1] == pytest.approx(9.092938758314e-03, rel=1e-12)
    assert wave["vo"][0] == pytest.approx(-1.917702154417e-01, rel=1e-12)
    assert wave["vi"][1] == pytest.approx(-4.547281222845e-03, rel=1e-12)


def test_round_trip(tmp_path, time_grid, write_wrdata):
    t = time_grid(1e-9, seed=3)
    vd = np.sin(2 * np.pi * 12e9 * t)
    vi = 0.3 * np.cos(2 * np.pi * 24e9 * t)
    path = write_wrdata(tmp_path / "run.dat", t, vd=vd, vi=vi)
    wave = read_waveform(path, ("vd", "vi"))
    assert np.allclose(wave.time, t, rtol=1e-11, atol=0)
    assert np.allclose(wave["vd"], vd, rtol=1e-11, atol=1e-22)
    assert np.allclose(wave["vi"], vi, rtol=1e-11, atol=1e-22)


# ------------------------------------------------------------------------------
# Defects
# ------------------------------------------------------------------------------

def test_truncated_last_line():
    with pytest.raises(ReadError, match="truncated"):
        read_waveform(CASES / "truncated.dat", min_rows=2)


def test_truncated_inside_last_number(tmp_path):
    # field count still right: only the missing newline shows the cut
    text = (CASES / "good.dat").read_text().rstrip("\n")
    path = tmp_path / "cut.dat"
    path.write_text(text[:-12])
    assert len(text[:-12].split("\n")[-1].split()) == 4
    with pytest.raises(ReadError, match="truncated"):
        read_waveform(path, min_rows=2)


def test_short_row_with_newline(tmp_path):
    text = (CASES / "good.dat").read_text().split("\n")
    text[10] = " ".join(text[10].split()[:3])
    path = tmp_path / "short.dat"
    path.write_text("\n".join(text))
    with pytest.raises(ReadError, match="line 11: 3 fields, header has 4"):
        read_waveform(path, min_rows=2)


def test_truncated_last_row_with_newline(tmp_path):
    text = (CASES / "good.dat").read_text().rstrip("\n").split("\n")
    text[-1] = text[-1][:30]
    path = tmp_path / "cut.dat"
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(ReadError, match="truncated last line"):
        read_waveform(path, min_rows=2)


def test_garbled_field():
    with pytest.raises(ReadError, match="line 32: non-numeric field '5.0299e-0x1'"):
        read_waveform(CASES / "garbled.dat", min_rows=2)


@pytest.mark.parametrize("word", ["nan", "inf", "-inf"])
def test_non_finite_field(tmp_path, word):
    text = (CASES / "good.dat").read_text().split("\n")
    fields = text[20].split()
    fields[1] = word
    text[20] = " ".join(fields)
    path = tmp_path / "nan.dat"
    path.write_text("\n".join(text))
    with pytest.raises(ReadError, match="line 21: NaN or infinite"):
        read_waveform(path, min_rows=2)


def test_missing_column():
    with pytest.raises(ColumnError, match="'vx'"):
        read_waveform(CASES / "good.dat", ("vd", "vx"), min_rows=2)
    wave = read_waveform(CASES / "good.dat", min_rows=2)
    with pytest.raises(ColumnError, match="no column 'vq'"):
        wave["vq"]


def test_missing_file(tmp_path):
    with pytest.raises(ReadError, match="missing file"):
        read_waveform(tmp_path / "absent.dat")


@pytest.mark.parametrize("content", ["", "\n", "   \n\n"])
def test_empty_file(tmp_path, content):
    path = tmp_path / "empty.dat"
    path.write_text(content)
    with pytest.raises(ReadError, match="empty file"):
        read_waveform(path, min_rows=1)


def test_no_header():
    with pytest.raises(ReadError, match="no header"):
        read_waveform(CASES / "no_header.dat", min_rows=2)


def test_header_without_time(tmp_path):
    text = (CASES / "good.dat").read_text().replace(" time ", " t    ", 1)
    path = tmp_path / "notime.dat"
    path.write_text(text)
    with pytest.raises(ReadError, match="'time'"):
        read_waveform(path, min_rows=2)


def test_header_only(tmp_path):
    path = tmp_path / "header.dat"
    path.write_text(" time vd vo vi\n")
    with pytest.raises(ReadError, match="0 data rows"):
        read_waveform(path, min_rows=1)


@pytest.mark.parametrize("row", [30, 59])
def test_time_not_increasing(tmp_path, row):
    text = (CASES / "good.dat").read_text().split("\n")
    fields = text[row].split()
    fields[0] = text[row - 1].split()[0]
    text[row] = " ".join(fields)
    path = tmp_path / "repeat.dat"
    path.write_text("\n".join(text))
    with pytest.raises(ReadError, match=f"line {row + 1}: time does not increase"):
        read_waveform(path, min_rows=2)


def test_too_few_rows():
    read_waveform(CASES / "good.dat", min_rows=60)
    with pytest.raises(ReadError, match="60 data rows, at least 61 needed"):
        read_waveform(CASES / "good.dat", min_rows=61)


def test_errors_share_base():
    assert issubclass(ReadError, MeasureError)
    assert issubclass(ColumnError, ReadError)
