# ==============================================================================
# errors.py  --  exceptions of the measurement package
# ==============================================================================


class MeasureError(Exception):
    """Base of every measurement failure; the figure is then not printed."""


class ReadError(MeasureError):
    """A waveform file is missing, empty, truncated or malformed."""


class ColumnError(ReadError):
    """A requested column is absent from a waveform file."""


class CrossingError(MeasureError):
    """Too few zero crossings or cycles to measure."""


class WindowError(MeasureError):
    """A time window lies outside the data or is too short."""


class SettleError(MeasureError):
    """A signal does not settle within the run."""
