# ==============================================================================
# bench.py  --  band_select in Icarus around the envelope model
# ==============================================================================

import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from envelope import model
from envelope.model import ModelError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/logic_bench/cases.toml"
MODEL = ROOT / "tests/cases/logic_bench/model_tt.toml"
TOP = ROOT / "benches/cosim/band_select_top.sv"
RTL = ROOT / "rtl/band_select.sv"
REFERENCE_HZ = 100e6
WINDOW_CYCLES = 4096
CHAIN = 512
VDD = 1.2
RESET_NS = 100
STOP_US = 1300
WORKERS = 4
DONE = re.compile(r"band_select done at ([\d.]+) us: code (\d+) locked (\d+) "
                  r"mute (\d+)")


class BenchError(Exception):
    """A case could not be built, run or read."""


# ------------------------------------------------------------------------------
# The model's own table
# ------------------------------------------------------------------------------

def count(output_hz):
    """Edges of the divided output in one window of reference cycles."""
    return output_hz / CHAIN * WINDOW_CYCLES / REFERENCE_HZ


def table(parameters):
    """Free-running count of each code, as the model runs it."""
    return [count(frequency) for frequency in parameters["f1_hz"]]


def nearest(counts, target):
    """Code whose free-running count lies nearest the target."""
    return min(range(len(counts)), key=lambda code: abs(counts[code] - target))


def in_range(counts, target):
    """False when the target lies beyond an end code by more than its step."""
    code = nearest(counts, target)
    if code == 0 and target > counts[0]:
        return target - counts[0] <= counts[0] - counts[1]
    if code == len(counts) - 1 and target < counts[-1]:
        return counts[-1] - target <= counts[-2] - counts[-1]
    return True


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------
# A case gives its target as a band-centre count, an input frequency, or a
# share of the way between two codes' free-running counts. Its expected code
# and lock come from the model's table and the model's own lock range.

def resolve(case, parameters, ranges):
    """Counts, input and expected outputs of one case."""
    counts = table(parameters)
    if "between" in case:
        low, high = case["between"]
        target = counts[low] + case["share"] * (counts[high] - counts[low])
        centre_count = round(target)
    elif "centre_output_ghz" in case:
        centre_count = round(count(case["centre_output_ghz"] * 1e9))
    else:
        centre_count = case["centre_count"]
    input_ghz = case["input_ghz"]
    input_count = case.get("input_count", round(count(input_ghz / 2 * 1e9)))
    code = nearest(counts, centre_count)
    if case.get("input_count") == "free_running":
        input_count = round(counts[code])
    for name, value in (("centre_count", centre_count), ("input_count", input_count)):
        if not 0 <= value < 1024:
            raise BenchError(f"{case['name']}: {name} {value} does not fit 10 bits")
    inside = in_range(counts, centre_count)
    edges = ranges.get(code)
    model_locks = edges is not None and edges[0] <= input_ghz <= edges[1]
    exact = abs(count(input_ghz / 2 * 1e9) - input_count) * 16 <= 1
    locked = (inside and case.get("injection", "on") == "on" and model_locks
              and exact)
    return {"name": case["name"], "centre_count": centre_count,
            "input_count": input_count, "input_ghz": input_ghz,
            "cut": case.get("injection", "on") == "cut",
            "code": code, "locked": locked, "inside": inside}


# The reset pulse starts high, because the logic's registers see a reset only
# on its falling edge, and d_cosim's inputs start low with no event.

def deck(parameters, case):
    """ngspice deck of the logic, its bridges and the model."""
    return "\n".join([
        f"* band_select around the envelope model, case {case['name']}",
        f"Vreset  reset  0 pwl(0 {VDD} 10n {VDD} 11n 0 {RESET_NS}n 0 "
        f"{RESET_NS + 1}n {VDD})",
        "Areset  [reset] [reset_d] threshold",
        ".model threshold adc_bridge in_low=0.3 in_high=0.9",
        "Aclock  0 clock_d reference",
        f".model reference d_osc cntl_array=[-1 1] "
        f"freq_array=[{REFERENCE_HZ:.6g} {REFERENCE_HZ:.6g}]",
        "Alogic  [clock_d reset_d divided_d] [code2_d code1_d code0_d mute_d "
        "inject_d locked_d done_d] logic",
        '.model logic d_cosim simulation="ivlng" sim_args=["band_select"]',
        "Acode   [code0_d code1_d code2_d inject_d] [code0 code1 code2 inject] "
        "levels",
        f".model levels dac_bridge out_low=0 out_high={VDD}",
        "Nenv    code0 code1 code2 inject amp phase freq envelope",
        model.model_card("envelope", parameters, case["input_ghz"]),
        "* divide-by-512 chain, output frequency in GHz",
        "Achain  freq divided_d chain",
        f".model chain d_osc cntl_array=[8 16] "
        f"freq_array=[{8e9 / CHAIN:.9g} {16e9 / CHAIN:.9g}]",
        ".control",
        f"pre_osdi {model.OSDI}",
        "set num_threads=1",
        "save v(amp)",
        f"tran 10n {STOP_US}u 0 10n",
        ".endc",
        ".end",
        "",
    ])


def run(parameters, case, base):
    """Run one case; return what the logic reported."""
    folder = Path(base) / case["name"]
    folder.mkdir(parents=True, exist_ok=True)
    defines = [f"-DCENTRE_COUNT={case['centre_count']}",
               f"-DINPUT_COUNT={case['input_count']}"]
    if case["cut"]:
        defines.append("-DINJECTION_CUT")
    compiled = subprocess.run(["iverilog", "-g2012", *defines, "-s",
                               "band_select_top", "-o", "band_select",
                               str(TOP), str(RTL)],
                              cwd=folder, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"{case['name']}: iverilog failed: {compiled.stderr}")
    (folder / "run.sp").write_text(deck(parameters, case))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder,
                            capture_output=True, text=True)
    text = result.stdout + result.stderr
    (folder / "run.log").write_text(text)
    if result.returncode != 0 or re.search(r"^\s*Error", text, re.MULTILINE):
        raise BenchError(f"{case['name']}: ngspice failed, see {folder}/run.log")
    return outcome(text, case["name"])


def outcome(text, name):
    """What the logic reported when done rose, or None if it never did."""
    reports = DONE.findall(text)
    if len(reports) > 1:
        raise BenchError(f"{name}: done rose {len(reports)} times")
    if not reports:
        return None
    at, code, locked, mute = reports[0]
    return {"done_us": float(at), "code": int(code), "locked": bool(int(locked)),
            "mute": bool(int(mute))}


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def parameters_file():
    """Model parameters that the cases run on."""
    try:
        parameters = tomllib.loads(MODEL.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"{MODEL}: {error}")
    model.check(parameters)
    return parameters


def figures():
    from logic.reset import unknowns

    base = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic/bench"))
    parameters = parameters_file()
    cases = tomllib.loads(CASES.read_text()).get("case")
    if not cases:
        raise BenchError(f"{CASES}: no cases")

    codes = {nearest(table(parameters), resolve(case, parameters, {})["centre_count"])
             for case in cases}
    ranges = {code: model.lock_range(parameters, code, base / f"range{code}")
              for code in sorted(codes)}
    resolved = [resolve(case, parameters, ranges) for case in cases]
    with ThreadPoolExecutor(min(WORKERS, len(os.sched_getaffinity(0)))) as pool:
        results = list(pool.map(lambda case: run(parameters, case, base), resolved))

    failures = 0
    for case, result in zip(resolved, results):
        expected = (f"code {case['code']} locked {int(case['locked'])}")
        if result is None:
            failures += 1
            print(f"# {case['name']}: done never rose (expected {expected})")
            continue
        misses = []
        if result["code"] != case["code"]:
            misses.append(f"code {result['code']}")
        if result["locked"] != case["locked"]:
            misses.append(f"locked {int(result['locked'])}")
        if result["mute"]:
            misses.append("mute still asserted")
        failures += len(misses)
        verdict = "pass" if not misses else "FAIL " + ", ".join(misses)
        print(f"# {case['name']}: centre_count {case['centre_count']} "
              f"input_count {case['input_count']} at {case['input_ghz']} GHz"
              f"{' cut' if case['cut'] else ''}, expected {expected}, "
              f"done at {result['done_us']:.1f} us: {verdict}")
    for code, edges in ranges.items():
        if edges is None:
            print(f"# model code {code}: no lock")
        else:
            print(f"# model code {code}: locks {edges[0]:.3f} to {edges[1]:.3f} GHz")

    return [("cases", len(resolved)), ("failures", failures),
            ("unknowns", unknowns(base / "reset"))]


def main():
    try:
        values = figures()
    except (BenchError, ModelError, OSError, RuntimeError, ValueError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    for name, value in values:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
