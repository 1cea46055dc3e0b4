# ==============================================================================
# __init__.py  --  measurements on ngspice wrdata waveforms
# ==============================================================================

from .crossings import (falling_crossings, mean_frequency, resolve_window,
                        rising_crossings)
from .errors import (ColumnError, CrossingError, MeasureError, ReadError,
                     SettleError, WindowError)
from .harmonic import harmonic_dbc
from .lock import LockResult, lock_test
from .locktime import lock_time
from .phase import PhaseTrack, count_slips, relative_phase
from .reader import Waveform, read_waveform
from .startup import StartUp, check_start_frequency, startup
from .swing import cycle_amplitudes, swing

__all__ = [
    "ColumnError", "CrossingError", "LockResult", "MeasureError",
    "PhaseTrack", "ReadError", "SettleError", "StartUp", "Waveform",
    "WindowError", "check_start_frequency", "count_slips",
    "cycle_amplitudes", "falling_crossings", "harmonic_dbc", "lock_test",
    "lock_time", "mean_frequency", "read_waveform", "relative_phase",
    "resolve_window", "rising_crossings", "startup", "swing",
]
