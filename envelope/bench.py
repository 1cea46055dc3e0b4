# ==============================================================================
# bench.py  --  block parameters, then the envelope model's lock ranges
# ==============================================================================

import json
import sys

from sweep.deck import SweepError, environment, report

from . import model
from .blocks import CODES, characterise, crossing
from .model import ModelError


def figures():
    parameters = characterise()
    _, _, folder = environment()
    (folder / "parameters.json").write_text(json.dumps(parameters, indent=2) + "\n")

    held = parameters["held_code"]
    amplitudes = parameters["amplitude_v"]
    lines = [("held_code", held)]

    # tank by code
    for code in CODES:
        lines += [(f"f1_code{code}_ghz", parameters["f1_hz"][code] / 1e9),
                  (f"s_code{code}_ff", parameters["s"][code] * 1e15),
                  (f"g_t_code{code}_ms", parameters["g_t"][code] * 1e3)]
    lines.append(("ratio_xd", parameters["ratio_xd"]))

    # describing functions
    for k, amplitude in enumerate(amplitudes, start=1):
        lines += [(f"amplitude_a{k}_v", amplitude)]
        lines += [(f"{key}_a{k}_ms", parameters[key][k - 1] * 1e3)
                  for key in ("g_m", "g_0", "g_i", "g_0_idle")]

    # checks against the divider
    g_t = parameters["g_t"][held]
    free = [m - g_t - o for m, o in zip(parameters["g_m"], parameters["g_0_idle"])]
    locked = [m - g_t - o + i for m, o, i in zip(
        parameters["g_m"], parameters["g_0"], parameters["g_i"])]
    lines += [("loop_gain_a1", parameters["g_m"][0] / g_t),
              ("loop_gain_small_signal", parameters["g_m_small_signal"] / g_t),
              ("free_amplitude_v", parameters["free_amplitude_v"])]
    predicted = crossing(amplitudes, free)
    held_locked = crossing(amplitudes, locked)
    if predicted is None or held_locked is None:
        raise SweepError("free-running or locked amplitude outside the table")
    lines += [("free_amplitude_model_v", predicted),
              ("locked_amplitude_model_v", held_locked)]

    # lock range of every code
    for code in CODES:
        try:
            edges = model.lock_range(parameters, code, folder / f"model_code{code}")
        except ModelError as error:
            raise SweepError(f"model at code {code}: {error}")
        lines.append((f"locks_code{code}", int(edges is not None)))
        if edges is None:
            if code == held:
                raise SweepError(f"the model does not lock at the held code {held}")
            continue
        lines += [(f"low_code{code}_ghz", float(edges[0])),
                  (f"high_code{code}_ghz", float(edges[1])),
                  (f"range_code{code}_ghz", float(edges[1] - edges[0]))]
        if code == held:
            held_edges = edges
    lines += [("low_ghz", float(held_edges[0])), ("high_ghz", float(held_edges[1])),
              ("range_ghz", float(held_edges[1] - held_edges[0]))]
    return lines


if __name__ == "__main__":
    sys.exit(report("model", figures))
