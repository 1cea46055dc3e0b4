# ==============================================================================
# reader.py  --  strict reader of ngspice wrdata files
# ==============================================================================

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .errors import ColumnError, ReadError

MIN_ROWS = 100


# ------------------------------------------------------------------------------
# Waveform
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Waveform:
    """Time vector (s) and named columns of one wrdata file."""

    path: str
    time: np.ndarray
    columns: dict

    @property
    def names(self):
        """Column names in file order, without time."""
        return tuple(self.columns)

    def __getitem__(self, name):
        """Column by name; ColumnError when absent."""
        try:
            return self.columns[name]
        except KeyError:
            raise ColumnError(
                f"{self.path}: no column '{name}' "
                f"(columns: {', '.join(self.names) or 'none'})") from None


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _bad_token(path, rows):
    # slow path, error only
    for number, line in enumerate(rows, start=2):
        for token in line.split():
            if not _is_number(token):
                return ReadError(
                    f"{path}: line {number}: non-numeric field '{token}'")
    return ReadError(f"{path}: non-numeric field")


def read_text(path):
    """Whole ASCII text of a wrdata file; ReadError if missing, empty or cut."""
    path = Path(path)
    if not path.is_file():
        raise ReadError(f"{path}: missing file")
    try:
        raw = path.read_bytes()
    except OSError as error:
        raise ReadError(f"{path}: cannot read ({error.strerror})") from None
    try:
        text = raw.decode("ascii")
    except UnicodeDecodeError as error:
        raise ReadError(
            f"{path}: non-ASCII byte at offset {error.start}") from None
    if not text.strip():
        raise ReadError(f"{path}: empty file")
    if not text.endswith("\n"):
        raise ReadError(f"{path}: last line has no newline (truncated file)")
    return text


def read_waveform(path, columns=(), min_rows=MIN_ROWS):
    """Read a wrdata file (header first, time first); raise ReadError on any defect.

    columns: names that must be present (ColumnError otherwise).
    """
    path = Path(path)
    text = read_text(path)

    # header line
    lines = text.rstrip().split("\n")
    header = lines[0].split()
    if not header or header[0].lower() != "time" or any(
            _is_number(name) for name in header):
        raise ReadError(
            f"{path}: no header line starting with column name 'time'")
    if len(set(header)) != len(header):
        raise ReadError(f"{path}: repeated column name in header")
    width = len(header)

    # field counts
    rows = lines[1:]
    counts = np.fromiter((len(line.split()) for line in rows),
                         dtype=np.int64, count=len(rows))
    wrong = np.nonzero(counts != width)[0]
    if wrong.size:
        index = int(wrong[0])
        where = " (truncated last line)" if index == len(rows) - 1 else ""
        raise ReadError(
            f"{path}: line {index + 2}: {counts[index]} fields, "
            f"header has {width}{where}")
    if len(rows) < min_rows:
        raise ReadError(
            f"{path}: {len(rows)} data rows, at least {min_rows} needed")

    # numbers
    try:
        values = np.array(" ".join(rows).split(), dtype=np.float64)
    except ValueError:
        raise _bad_token(path, rows) from None
    values = values.reshape(len(rows), width)
    finite = np.isfinite(values).all(axis=1)
    if not finite.all():
        index = int(np.nonzero(~finite)[0][0])
        raise ReadError(f"{path}: line {index + 2}: NaN or infinite field")

    # time order
    time = np.ascontiguousarray(values[:, 0])
    steps = np.diff(time)
    if (steps <= 0).any():
        index = int(np.nonzero(steps <= 0)[0][0])
        raise ReadError(
            f"{path}: line {index + 3}: time does not increase "
            f"({time[index]:.6e} then {time[index + 1]:.6e})")

    wave = Waveform(
        path=str(path), time=time,
        columns={name: np.ascontiguousarray(values[:, j])
                 for j, name in enumerate(header[1:], start=1)})
    missing = [name for name in columns if name not in wave.columns]
    if missing:
        raise ColumnError(
            f"{path}: no column {', '.join(repr(n) for n in missing)} "
            f"(columns: {', '.join(wave.names) or 'none'})")
    return wave
