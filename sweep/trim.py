# ==============================================================================
# trim.py  --  free-running frequency over the eight trim codes
# ==============================================================================

import sys

from measure import mean_frequency

from .deck import SweepError, divider_deck, inline, report, run_all

TARGET_GHZ = 24.125 / 2
STOP_NS = 12.0
CODES = range(8)


def code_deck(code):
    deck = divider_deck(f"trim code {code}", "Vsp sp 0 0\nVsn sn 0 0", {},
                        stop_ns=STOP_NS)
    held = ".param code  = {code_held}"
    if held not in deck:
        raise SweepError("fixture has no held-code line to replace")
    return deck.replace(held, f".param code  = {code}")


def figures():
    if ".param code  = {code_held}" not in inline("benches/fixture.spice"):
        raise SweepError("fixture has no held-code line")
    waves = run_all([(f"code{code}", code_deck(code)) for code in CODES])
    frequencies = [mean_frequency(wave.time, wave["vd"], span=4e-9) / 1e9
                   for wave in waves]
    best = min(CODES, key=lambda code: abs(frequencies[code] - TARGET_GHZ))
    return ([(f"f_code{code}_ghz", frequency)
             for code, frequency in zip(CODES, frequencies)]
            + [("best_code", best),
               ("residual_pct", 100 * (frequencies[best] / TARGET_GHZ - 1))])


if __name__ == "__main__":
    sys.exit(report("trim", figures))
