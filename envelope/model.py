# ==============================================================================
# model.py  --  lock sweep of the envelope model in ngspice
# ==============================================================================

import math
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build/model/ilfd_env.osdi"
CODES = range(8)
POINTS = 8
STOP_NS = 200.0
SETTLED_NS = 50.0
DRIFT_RAD = 0.05
COARSE_GHZ = 0.1
BISECTIONS = 5
VALUE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
TABLES = ("g_m", "g_0", "g_i", "g_0_idle", "b_0", "b_0_idle")
NAMES = {"g_m": "gm", "g_0": "g0", "g_i": "gi", "g_0_idle": "gidle",
         "b_0": "b0", "b_0_idle": "bidle"}


class ModelError(Exception):
    """The model could not be built, run or read."""


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

def check(parameters):
    """Raise unless the block parameters are complete and finite."""
    for key in ("f1_hz", "s", "g_t"):
        values = parameters.get(key)
        if not isinstance(values, list) or len(values) != len(CODES):
            raise ModelError(f"parameter {key}: eight values wanted")
    for key in ("amplitude_v",) + TABLES:
        values = parameters.get(key)
        if not isinstance(values, list) or len(values) < 2:
            raise ModelError(f"parameter {key}: a table of two or more wanted")
    length = len(parameters["amplitude_v"])
    for key in TABLES:
        if len(parameters[key]) != length:
            raise ModelError(f"parameter {key}: {len(parameters[key])} values "
                             f"against {length} amplitudes")
    for key in ("f1_hz", "s", "g_t", "amplitude_v") + TABLES:
        if not all(isinstance(value, (int, float)) and math.isfinite(value)
                   for value in parameters[key]):
            raise ModelError(f"parameter {key}: not a finite number")
    for key in ("f1_hz", "s", "g_t"):
        if min(parameters[key]) <= 0:
            raise ModelError(f"parameter {key}: not positive")
    if np.any(np.diff(parameters["amplitude_v"]) <= 0):
        raise ModelError("amplitude_v: amplitudes do not rise")


def table(parameters):
    """The describing functions at the model's eight amplitudes."""
    amplitude = np.asarray(parameters["amplitude_v"], dtype=float)
    points = np.linspace(amplitude[0], amplitude[-1], POINTS)
    if len(amplitude) == POINTS:
        points = amplitude
    return {NAMES[key]: np.interp(points, amplitude, parameters[key])
            for key in TABLES} | {"a": points}


def free_amplitude(parameters, code):
    """Amplitude at which the pair just holds the tank and the idle injectors."""
    amplitude = parameters["amplitude_v"]
    net = [g_m - parameters["g_t"][code] - idle
           for g_m, idle in zip(parameters["g_m"], parameters["g_0_idle"])]
    for k in range(len(net) - 1):
        if net[k] > 0 >= net[k + 1]:
            share = net[k] / (net[k] - net[k + 1])
            return amplitude[k] + share * (amplitude[k + 1] - amplitude[k])
    raise ModelError(f"code {code}: free-running amplitude outside the table")


def free_susceptance(parameters, code):
    """Idle injectors' susceptance at the code's free-running amplitude."""
    return float(np.interp(free_amplitude(parameters, code),
                           parameters["amplitude_v"], parameters["b_0_idle"]))


def model_card(name, parameters, input_ghz):
    """One .model line of ilfd_env for one input frequency."""
    check(parameters)
    values = {"f_in": input_ghz * 1e9}
    for code in CODES:
        values[f"f1_code{code}"] = parameters["f1_hz"][code]
        values[f"s_code{code}"] = parameters["s"][code]
        values[f"gt_code{code}"] = parameters["g_t"][code]
        values[f"bfree_code{code}"] = free_susceptance(parameters, code)
    for key, column in table(parameters).items():
        for index, value in enumerate(column, start=1):
            values[f"{key}{index}"] = value
    text = " ".join(f"{key}={value:.9g}" for key, value in values.items())
    return f".model {name} ilfd_env {text}"


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
# Each input frequency is one instance of the model, and one deck holds them
# all. An instance is locked when its phase drifts by less than DRIFT_RAD over
# the last SETTLED_NS; an unlocked one slips at least a cycle in that time
# once it lies more than about 20 MHz outside its edge. The equations are odd
# in A, so a negative amplitude is the same state shifted by half a cycle.

def deck(parameters, code, frequencies):
    """Deck text of the model at one code over input frequencies (GHz)."""
    bits = [(code >> bit) & 1 for bit in range(3)]
    lines = ["* envelope model lock sweep",
             f"Vcode0 code0 0 {1.2 * bits[0]}",
             f"Vcode1 code1 0 {1.2 * bits[1]}",
             f"Vcode2 code2 0 {1.2 * bits[2]}",
             "Vinject inject 0 1.2"]
    for index, frequency in enumerate(frequencies):
        lines.append(f"Nenv{index} code0 code1 code2 inject a{index} p{index} "
                     f"f{index} envelope{index}")
        lines.append(model_card(f"envelope{index}", parameters, frequency))
    lines += [".control",
              f"pre_osdi {OSDI}",
              "set num_threads=1",
              f"tran 20p {STOP_NS}n 0 20p"]
    for index in range(len(frequencies)):
        lines.append(f"meas tran phase_start{index} find v(p{index}) "
                     f"at={STOP_NS - SETTLED_NS}n")
        lines.append(f"meas tran phase_end{index} find v(p{index}) at={STOP_NS}n")
        lines.append(f"meas tran amplitude{index} find v(a{index}) at={STOP_NS}n")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def run(parameters, code, frequencies, folder):
    """Lock verdict and amplitude at each input frequency (GHz)."""
    if not OSDI.is_file():
        raise ModelError(f"{OSDI} missing; run make model")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "model.sp").write_text(deck(parameters, code, frequencies))
    result = subprocess.run(["ngspice", "-b", "model.sp"], cwd=folder,
                            capture_output=True, text=True)
    (folder / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ModelError(f"{folder}: ngspice failed, see model.log")
    return verdicts(result.stdout, len(frequencies))


def verdicts(text, count):
    """(locked, amplitude) of each instance from the meas lines of a run."""
    values = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            values[match.group(1).lower()] = match.group(2)
    results = []
    for index in range(count):
        try:
            start = float(values[f"phase_start{index}"])
            end = float(values[f"phase_end{index}"])
            amplitude = float(values[f"amplitude{index}"])
        except (KeyError, ValueError):
            raise ModelError(f"instance {index}: no phase or amplitude read")
        if not all(map(math.isfinite, (start, end, amplitude))):
            raise ModelError(f"instance {index}: phase or amplitude not finite")
        results.append((abs(end - start) < DRIFT_RAD and abs(amplitude) > 0.01,
                        abs(amplitude)))
    return results


# ------------------------------------------------------------------------------
# Lock range
# ------------------------------------------------------------------------------

def locked_span(frequencies, locked, centre):
    """Index range of the locked run that holds, or lies nearest, centre."""
    runs, start = [], None
    for index, verdict in enumerate(list(locked) + [False]):
        if verdict and start is None:
            start = index
        if not verdict and start is not None:
            runs.append((start, index - 1))
            start = None
    if not runs:
        return None

    def distance(span):
        low, high = frequencies[span[0]], frequencies[span[1]]
        return 0.0 if low <= centre <= high else min(abs(low - centre),
                                                     abs(high - centre))
    return min(runs, key=distance)


def lock_range(parameters, code, folder, low_ghz=20.0, high_ghz=28.0):
    """(low, high) input edges (GHz) of the model's range at one code."""
    centre = 2 * parameters["f1_hz"][code] / 1e9
    grid = list(np.round(np.arange(low_ghz, high_ghz + 1e-9, COARSE_GHZ), 6))
    locked = [verdict for verdict, _ in run(parameters, code, grid,
                                            Path(folder) / "coarse")]
    span = locked_span(grid, locked, centre)
    if span is None:
        return None
    first, last = span
    if first == 0 or last == len(grid) - 1:
        raise ModelError(f"code {code}: range reaches the end of the grid")

    inside_low, outside_low = grid[first], grid[first - 1]
    inside_high, outside_high = grid[last], grid[last + 1]
    for step in range(BISECTIONS):
        middle_low = (inside_low + outside_low) / 2
        middle_high = (inside_high + outside_high) / 2
        (low_locked, _), (high_locked, _) = run(
            parameters, code, [middle_low, middle_high],
            Path(folder) / f"bisect{step}")
        inside_low, outside_low = ((middle_low, outside_low) if low_locked
                                   else (inside_low, middle_low))
        inside_high, outside_high = ((middle_high, outside_high) if high_locked
                                     else (inside_high, middle_high))
    return ((inside_low + outside_low) / 2, (inside_high + outside_high) / 2)
