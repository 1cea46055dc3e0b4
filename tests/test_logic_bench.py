# ==============================================================================
# test_logic_bench.py  --  expected outcomes of the band-select cases
# ==============================================================================

import pytest

from logic import bench
from logic.bench import BenchError

# Free-running frequencies 1% apart from 12.50 GHz down, with the tt counts
# of about 1000 to 932.
F1_HZ = [12.50e9 * 0.99 ** code for code in range(8)]
RANGES = {code: (2 * f - 1.5, 2 * f + 1.5)
          for code, f in enumerate(value / 1e9 for value in F1_HZ)}


def parameters():
    return {"f1_hz": F1_HZ}


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def test_count_of_band_centre():
    assert bench.count(12.0625e9) == pytest.approx(965.0)


def test_nearest_and_range():
    counts = bench.table(parameters())
    assert bench.nearest(counts, counts[3] + 1) == 3
    assert bench.in_range(counts, counts[0] + 0.9 * (counts[0] - counts[1]))
    assert not bench.in_range(counts, counts[0] + 1.1 * (counts[0] - counts[1]))
    assert not bench.in_range(counts, counts[7] - 1.1 * (counts[6] - counts[7]))


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

def test_between_two_codes_takes_the_nearer():
    counts = bench.table(parameters())
    near_low = bench.resolve({"name": "a", "between": [2, 3], "share": 0.3,
                              "input_ghz": 24.0}, parameters(), RANGES)
    near_high = bench.resolve({"name": "b", "between": [2, 3], "share": 0.7,
                               "input_ghz": 24.0}, parameters(), RANGES)
    assert (near_low["code"], near_high["code"]) == (2, 3)
    assert counts[3] < near_low["centre_count"] < counts[2]


def test_lock_expected_only_with_the_right_count():
    right = bench.resolve({"name": "a", "centre_count": 965, "input_ghz": 24.125},
                          parameters(), RANGES)
    wrong = bench.resolve({"name": "b", "centre_count": 965, "input_ghz": 24.125,
                           "input_count": 968}, parameters(), RANGES)
    cut = bench.resolve({"name": "c", "centre_count": 965, "input_ghz": 24.125,
                         "input_count": "free_running", "injection": "cut"},
                        parameters(), RANGES)
    assert right["locked"] and not wrong["locked"] and not cut["locked"]
    assert cut["input_count"] == round(bench.table(parameters())[cut["code"]])


def test_counts_wider_than_ten_bits_are_refused():
    with pytest.raises(BenchError):
        bench.resolve({"name": "a", "centre_output_ghz": 13.4, "input_ghz": 24.0},
                      parameters(), RANGES)


# ------------------------------------------------------------------------------
# Reading a run
# ------------------------------------------------------------------------------

def test_outcome_reads_the_done_line():
    text = "noise\nband_select done at 860.386 us: code 3 locked 1 mute 0\n"
    assert bench.outcome(text, "a") == {"done_us": 860.386, "code": 3,
                                        "locked": True, "mute": False}
    assert bench.outcome("no result here", "a") is None


@pytest.mark.parametrize("text", [
    "band_select done at 1.0 us: code 3 locked 1 mute 0\n"
    "band_select done at 2.0 us: code 3 locked 1 mute 0",
])
def test_outcome_refuses_two_done_lines(text):
    with pytest.raises(BenchError):
        bench.outcome(text, "a")


def test_unknown_outputs_are_not_read_as_a_result():
    assert bench.outcome("band_select done at 1.0 us: code x locked x mute 0", "a") is None
