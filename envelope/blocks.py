# ==============================================================================
# blocks.py  --  block runs that give the envelope model its parameters
# ==============================================================================

import math
import os
import re
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from measure import (MeasureError, ReadError, SettleError, WindowError,
                     mean_frequency, read_waveform, resolve_window)
from measure.crossings import check_signal
from measure.reader import read_text
from sweep.deck import (SweepError, divider_deck, environment, inline, run, settings_after,
                        simulate, workers)

PARALLEL_RUNS = 4
CODES         = range(8)
HELD_LINE     = ".param code  = {code_held}"

FREE_NS       = 8.0
FREE_SPAN_NS  = 3.0
FREE_DRIFT    = 5e-4
BLOCK_NS      = 6.0
BLOCK_CYCLES  = 24
BLOCK_DRIFT   = 2e-3
HARMONICS     = 7

# The table runs to 1.6 times the free-running amplitude, which passes the
# locked amplitude at band centre; characterise checks that it does.
SMALLEST_V    = 0.05
AMPLITUDES    = 8
REACH         = 1.6

# Input phases at 2 f1, so 90 degrees of the output apart.
INPUT_PEAK_V  = 0.4472
INPUT_PHASES  = (0.0, 180.0)

SLOPE_SPAN    = 0.02
SLOPE_POINTS  = 7
VALUE         = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
PORT_NAMES    = ["vd1", "vx1", "vd2", "vx2"]
BIAS_NAMES    = ["dp_v", "dn_v", "xp_v", "xn_v"]


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------

def read_values(path, names):
    """Named numbers from 'name = value' lines; each must appear once, finite."""
    if not os.path.isfile(path):
        raise ReadError(f"{path}: missing file")
    found = {}
    with open(path, errors="replace") as handle:
        for line in handle:
            match = VALUE.match(line)
            if match and match.group(1) in names:
                if match.group(1) in found:
                    raise ReadError(f"{path}: '{match.group(1)}' printed twice")
                found[match.group(1)] = match.group(2)
    values = {}
    for name in names:
        if name not in found:
            raise ReadError(f"{path}: no line '{name} = ...'")
        try:
            values[name] = float(found[name])
        except ValueError:
            raise ReadError(f"{path}: '{name}' is '{found[name]}', "
                            f"not a number") from None
        if not math.isfinite(values[name]):
            raise ReadError(f"{path}: '{name}' is not finite")
    return values


def read_response(path, names, min_rows=1):
    """Frequency and complex columns of an ngspice wrdata file of an AC run.

    wrdata writes each complex vector as a real and an imaginary column under
    the same name.
    """
    text = read_text(path)

    # header
    lines = text.rstrip().split("\n")
    header = lines[0].split()
    wanted = ["frequency"] + [name for name in names for _ in range(2)]
    if header != wanted:
        raise ReadError(f"{path}: header '{' '.join(header)}', "
                        f"expected '{' '.join(wanted)}'")

    # rows
    rows = lines[1:]
    if len(rows) < min_rows:
        raise ReadError(f"{path}: {len(rows)} data rows, at least {min_rows} needed")
    table = []
    for number, line in enumerate(rows, start=2):
        fields = line.split()
        if len(fields) != len(wanted):
            raise ReadError(f"{path}: line {number}: {len(fields)} fields, "
                            f"header has {len(wanted)}")
        try:
            table.append([float(field) for field in fields])
        except ValueError:
            raise ReadError(f"{path}: line {number}: non-numeric field") from None
    table = np.array(table)
    if not np.isfinite(table).all():
        raise ReadError(f"{path}: NaN or infinite field")
    frequency = table[:, 0]
    if (np.diff(frequency) <= 0).any() or frequency[0] <= 0:
        raise ReadError(f"{path}: frequency is not positive and increasing")
    return frequency, {name: table[:, 1 + 2 * k] + 1j * table[:, 2 + 2 * k]
                       for k, name in enumerate(names)}


# ------------------------------------------------------------------------------
# Fundamentals and admittances
# ------------------------------------------------------------------------------

def phasor(t, v, frequency, cycles, end=None, harmonics=HARMONICS):
    """Complex amplitude X of v at frequency, v = Re(X exp(jwt)), whole cycles.

    Least-squares fit of DC and the first harmonics over cycles periods that
    end at end (default the last sample), weighted by the time steps.
    """
    t, v = check_signal(t, v)
    if not (frequency > 0 and cycles >= 1):
        raise MeasureError(f"no window of {cycles} cycles at {frequency} Hz")
    stop = t[-1] if end is None else float(end)
    start, stop = resolve_window(t, stop - cycles / frequency, stop, None)
    inner = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inner], [stop]))
    values = np.concatenate(([np.interp(start, t, v)], v[inner],
                             [np.interp(stop, t, v)]))
    if times.size < 8 * harmonics * cycles:
        raise MeasureError(f"{times.size} samples over {cycles} cycles, "
                           f"too few for {harmonics} harmonics")
    steps = np.diff(times)
    weights = np.zeros_like(times)
    weights[:-1] += 0.5 * steps
    weights[1:] += 0.5 * steps

    basis = [np.ones_like(times)]
    for n in range(1, harmonics + 1):
        angle = 2.0 * np.pi * n * frequency * times
        basis += [np.cos(angle), np.sin(angle)]
    root = np.sqrt(weights)
    solution = np.linalg.lstsq(np.column_stack(basis) * root[:, None],
                               values * root, rcond=None)[0]
    if not np.isfinite(solution).all():
        raise MeasureError("fit gives no usable fundamental")
    return complex(solution[1], -solution[2])


def admittance(wave, frequency, cycles=BLOCK_CYCLES, drift=BLOCK_DRIFT):
    """Fundamental admittance id/vd of a driven run, checked for settling.

    The last cycles and the cycles before them must agree within drift of
    the admittance's magnitude.
    """
    end = wave.time[-1]
    earlier = end - cycles / frequency
    values = []
    for stop in (end, earlier):
        voltage = phasor(wave.time, wave["vd"], frequency, cycles, stop)
        if not abs(voltage) > 0:
            raise MeasureError(f"{wave.path}: no fundamental at D")
        values.append(phasor(wave.time, wave["id"], frequency, cycles, stop)
                      / voltage)
    last, before = values
    if abs(last - before) > drift * abs(last):
        raise SettleError(f"{wave.path}: admittance moves by "
                          f"{abs(last - before) / abs(last):.2%} between the "
                          f"last two windows of {cycles} cycles")
    return last


# ------------------------------------------------------------------------------
# Tank seen from D
# ------------------------------------------------------------------------------

def passive_drain(vd1, vx1, vd2, vx2):
    """Admittance at D and X to D ratio of the tank with the pair's drive removed.

    Inputs are the D and X voltages for a unit current at D (1) and at X (2).
    The pair, whose gates sit on X, is the only non-reciprocal element, so
    setting Y_DX to Y_XD removes its drive and keeps its passive loading.
    """
    det = vd1 * vx2 - vd2 * vx1
    if not np.all(np.abs(det) > 0):
        raise MeasureError("singular two-port")
    ydd = vx2 / det
    yxd = -vx1 / det
    yxx = vd1 / det
    return ydd - yxd ** 2 / yxx, -yxd / yxx


def slope_and_conductance(frequency, y, f0, span=SLOPE_SPAN):
    """Susceptance slope dB/dw (F) and conductance (S) of y at f0.

    Quadratic fits of G and B against w over f0 +- span.
    """
    frequency = np.asarray(frequency, dtype=float)
    y = np.asarray(y, dtype=complex)
    if not (frequency[0] < f0 * (1 - span) and f0 * (1 + span) < frequency[-1]):
        raise WindowError(f"{f0 / 1e9:.4f} GHz +-{span:.0%} lies outside the "
                          f"AC band {frequency[0] / 1e9:.3f} to "
                          f"{frequency[-1] / 1e9:.3f} GHz")
    near = np.abs(frequency / f0 - 1) <= span
    if near.sum() < SLOPE_POINTS:
        raise MeasureError(f"{near.sum()} AC points within +-{span:.0%} of "
                           f"{f0 / 1e9:.4f} GHz, {SLOPE_POINTS} needed")
    w0 = 2 * np.pi * f0
    x = 2 * np.pi * frequency[near] / w0 - 1
    conductance = np.polyfit(x, y[near].real, 2)
    susceptance = np.polyfit(x, y[near].imag, 2)
    return float(susceptance[1] / w0), float(conductance[2])


def pair_conductance(driven, passive):
    """G_m: the driven pair's negative conductance beyond its passive part."""
    return float(passive - driven.real)


def injector_conductances(first, second, idle):
    """g0 beyond the idle conductance, and g_i, from two phases 90 degrees apart.

    Turning the output 90 degrees against half the input turns the injected
    current 180 degrees, so it cancels in the mean and doubles in the
    difference.
    """
    return (float((first + second).real / 2 - idle),
            float(abs(first - second) / 2))


def crossing(amplitude, net):
    """Amplitude at which net falls through zero, by linear interpolation."""
    for k in range(len(net) - 1):
        if net[k] > 0 >= net[k + 1]:
            share = net[k] / (net[k] - net[k + 1])
            return amplitude[k] + share * (amplitude[k + 1] - amplitude[k])
    return None


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def held_code_deck():
    header, _, _ = environment()
    return "\n".join([
        "* held trim code of the corner",
        f".include {header}",
        inline("trim/held_codes.spice"),
        "Vheld   held    0       {code_held}",
        "Rheld   held    0       1k",
        ".control",
        "set num_threads=1",
        "op",
        "let held_code = v(held)",
        'echo "held_code = $&held_code"',
        ".endc",
        ".end",
        "",
    ])


def at_code(deck, code):
    if HELD_LINE not in deck:
        raise SweepError("fixture has no held-code line to replace")
    return deck.replace(HELD_LINE, f".param code  = {code}")


def free_running_deck(code):
    return at_code(divider_deck(f"free-running code {code}",
                                "Vsp sp 0 0\nVsn sn 0 0", {}, stop_ns=FREE_NS),
                   code)


def two_port_deck(code):
    header, netlist, _ = environment()
    return at_code("\n".join([
        f"* two-port at D and X, code {code}",
        f".include {header}",
        f".include {netlist}",
        settings_after(header, netlist),
        inline("spice/ilfd.spice"),
        inline("benches/rails.spice"),
        inline("benches/fixture.spice"),
        inline("benches/model/two_port.spice"),
        ".end",
        "",
    ]), code)


def block_deck(title, bench, parameters, control):
    header, netlist, _ = environment()
    values = " ".join(f"{name}={value:.9g}" for name, value in parameters.items())
    return "\n".join([
        f"* {title}",
        f".include {header}",
        f".include {netlist}",
        settings_after(header, netlist),
        f".param {values}",
        inline(f"benches/model/{bench}.spice"),
        ".option method=gear reltol=1e-4",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        *control,
        ".endc",
        ".end",
        "",
    ])


def driven_control():
    return ["save v(dp) v(dn) i(vdp) i(vdn)",
            f"tran 1p {BLOCK_NS}n 0 1p",
            "let vd = v(dp) - v(dn)",
            "let id = (i(vdn) - i(vdp)) / 2",
            "wrdata wave.dat vd id"]


def small_signal_control(frequency, gates):
    """AC at one frequency: D driven (currents yd1, yx1), then X (yd2, yx2)."""
    analysis = f"ac lin 1 {frequency:.9g} {frequency:.9g}"
    if not gates:
        return ["save i(vdp) i(vdn)", analysis,
                "let yd1 = (i(vdn) - i(vdp)) / 2",
                "wrdata ac.dat yd1"]
    return ["save i(vdp) i(vdn) i(vxp) i(vxn)", analysis,
            "let yd1 = (i(vdn) - i(vdp)) / 2",
            "let yx1 = (i(vxn) - i(vxp)) / 2",
            "set drive_d = $curplot",
            "alter @vdp[acmag] = 0", "alter @vdn[acmag] = 0",
            "alter @vxp[acmag] = 0.5", "alter @vxn[acmag] = 0.5",
            analysis,
            "let yd2 = (i(vdn) - i(vdp)) / 2",
            "let yx2 = (i(vxn) - i(vxp)) / 2",
            "let yd1 = {$drive_d}.yd1",
            "let yx1 = {$drive_d}.yx1",
            "wrdata ac.dat yd1 yx1 yd2 yx2"]


# ------------------------------------------------------------------------------
# Running
# ------------------------------------------------------------------------------

def in_parallel(jobs):
    """Call each job on at most PARALLEL_RUNS threads; results in order."""
    with ThreadPoolExecutor(min(PARALLEL_RUNS, workers())) as pool:
        futures = [pool.submit(job) for job in jobs]
        return [future.result() for future in futures]


def divider_job(name, deck):
    return lambda: run(name, deck)


def block_job(name, deck, reader):
    return lambda: reader(simulate(name, deck))


# ------------------------------------------------------------------------------
# Divider runs
# ------------------------------------------------------------------------------

def read_held_code(folder):
    code = read_values(folder / "run.log", ["held_code"])["held_code"]
    if code != round(code) or round(code) not in CODES:
        raise SweepError(f"held code {code} is not a trim code")
    return round(code)


def read_two_port(folder):
    """AC band, tank admittance at D, X to D ratio and D and X bias."""
    frequency, port = read_response(folder / "two_port.dat", PORT_NAMES,
                                    min_rows=50)
    y_d, ratio = passive_drain(*(port[name] for name in PORT_NAMES))
    bias = read_values(folder / "run.log", BIAS_NAMES)
    return frequency, y_d, ratio, bias


def free_running(wave):
    """Settled frequency (Hz) and fundamental amplitude (V) of a free run."""
    t, vd = wave.time, wave["vd"]
    span = FREE_SPAN_NS * 1e-9
    frequency = mean_frequency(t, vd, span=span)
    first = mean_frequency(t, vd, start=t[-1] - span, stop=t[-1] - span / 2)
    second = mean_frequency(t, vd, start=t[-1] - span / 2, stop=t[-1])
    if abs(second / first - 1) > FREE_DRIFT:
        raise SettleError(f"{wave.path}: frequency moves from "
                          f"{first / 1e9:.4f} to {second / 1e9:.4f} GHz "
                          f"over the last {FREE_SPAN_NS} ns")
    cycles = math.floor(span * frequency)
    return frequency, abs(phasor(t, vd, frequency, cycles))


def divider_runs():
    """Held code, then the two-port and the free run of every code."""
    jobs = [block_job("held_code", held_code_deck(), read_held_code)]
    jobs += [block_job(f"two_port_code{code}", two_port_deck(code),
                       read_two_port) for code in CODES]
    jobs += [divider_job(f"free_code{code}", free_running_deck(code))
             for code in CODES]
    held, *results = in_parallel(jobs)
    ports = results[:len(CODES)]
    free = [free_running(wave) for wave in results[len(CODES):]]
    return held, ports, free


# ------------------------------------------------------------------------------
# Block runs
# ------------------------------------------------------------------------------
# Every block run is at the held code's f1, about the divider's bias of D and
# X. Each driven run gives one fundamental admittance; the two AC runs give
# the small-signal parts that the tank's conductance already holds.

def block_runs(drive, amplitudes):
    frequency = drive["frequency"]

    def small_signal(names):
        return lambda folder: {name: complex(value[0]) for name, value in
                               read_response(folder / "ac.dat", names)[1].items()}

    def driven(folder):
        wave = read_waveform(folder / "wave.dat", columns=("vd", "id"))
        return admittance(wave, frequency)

    pair = drive | {"ac_d": 1, "ac_x": 0, "amplitude": 0}
    injectors = drive | {"ac_d": 1, "amplitude": 0, "input_peak": 0,
                         "input_phase": 0}
    jobs = [block_job("pair_ac", block_deck(
                "pair, small signal", "pair", pair,
                small_signal_control(frequency, gates=True)),
                small_signal(["yd1", "yx1", "yd2", "yx2"])),
            block_job("injectors_ac", block_deck(
                "injectors idle, small signal", "injectors", injectors,
                small_signal_control(frequency, gates=False)),
                small_signal(["yd1"]))]
    for k, amplitude in enumerate(amplitudes, start=1):
        jobs.append(block_job(f"pair_a{k}", block_deck(
            f"pair at {amplitude:.4f} V", "pair",
            pair | {"ac_d": 0, "amplitude": amplitude}, driven_control()),
            driven))
        jobs.append(block_job(f"injectors_a{k}_idle", block_deck(
            f"injectors idle at {amplitude:.4f} V", "injectors",
            injectors | {"ac_d": 0, "amplitude": amplitude}, driven_control()),
            driven))
        for phase in INPUT_PHASES:
            jobs.append(block_job(f"injectors_a{k}_input{phase:.0f}", block_deck(
                f"injectors at {amplitude:.4f} V, input at {phase:.0f} deg",
                "injectors",
                injectors | {"ac_d": 0, "amplitude": amplitude,
                             "input_peak": INPUT_PEAK_V, "input_phase": phase},
                driven_control()), driven))
    pair_small, injectors_small, *results = in_parallel(jobs)
    return pair_small, injectors_small, [results[4 * k:4 * k + 4]
                                         for k in range(len(amplitudes))]


# ------------------------------------------------------------------------------
# Characterisation
# ------------------------------------------------------------------------------

def characterise():
    """Envelope model parameters at the corner that signoff gives."""
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise SweepError("not run by signoff: SIGNOFF_CORNER unset")

    # tank and free-running frequency of every code
    held, ports, free = divider_runs()
    f1 = [frequency for frequency, _ in free]
    s, g_t = [], []
    for code, (frequency, y_d, _, _) in zip(CODES, ports):
        slope, conductance = slope_and_conductance(frequency, y_d, f1[code])
        s.append(slope)
        g_t.append(conductance)
    frequency, _, ratio, bias = ports[held]
    ratio_xd = float(np.interp(f1[held], frequency, ratio.real))

    # blocks at the held code
    free_amplitude = free[held][1]
    amplitudes = [float(a) for a in np.linspace(
        SMALLEST_V, REACH * free_amplitude, AMPLITUDES)]
    drive = {"frequency": f1[held], "ratio": ratio_xd,
             "d_dc": (bias["dp_v"] + bias["dn_v"]) / 2,
             "x_dc": (bias["xp_v"] + bias["xn_v"]) / 2}
    pair_small, injectors_small, driven = block_runs(drive, amplitudes)

    # passive parts removed
    # g_t already holds every block's small-signal admittance at the operating
    # point, the pair's drive excepted. Each block therefore gives only its
    # departure from that: the pair beyond Y_DD + ratio Y_XD of its AC run,
    # the injectors beyond their idle AC admittance.
    pair_passive = (pair_small["yd1"] + ratio_xd * pair_small["yx1"]).real
    idle = injectors_small["yd1"]
    g_m, g_0, g_i, g_0_idle, b_0, b_0_idle = [], [], [], [], [], []
    for pair, injectors_idle, first, second in driven:
        g_m.append(pair_conductance(pair, pair_passive))
        mean, injection = injector_conductances(first, second, idle.real)
        g_0.append(mean)
        g_i.append(injection)
        g_0_idle.append(float(injectors_idle.real - idle.real))
        b_0.append(float((first + second).imag / 2 - idle.imag))
        b_0_idle.append(float(injectors_idle.imag - idle.imag))

    # table reaches the locked amplitude
    locked = [m - g_t[held] - o + i for m, o, i in zip(g_m, g_0, g_i)]
    if crossing(amplitudes, locked) is None:
        raise SweepError(f"net conductance at code {held} with the input "
                         f"does not fall through zero from {amplitudes[0]:.3f} "
                         f"to {amplitudes[-1]:.3f} V")

    return {
        "corner":           corner,
        "held_code":        held,
        "f1_hz":            f1,
        "s":                s,
        "g_t":              g_t,
        "ratio_xd":         ratio_xd,
        "amplitude_v":      amplitudes,
        "g_m":              g_m,
        "g_0":              g_0,
        "g_i":              g_i,
        "g_0_idle":         g_0_idle,
        "b_0":              b_0,
        "b_0_idle":         b_0_idle,
        "free_amplitude_v": free_amplitude,
        "g_m_small_signal": float(ratio_xd * (pair_small["yx1"]
                                              - pair_small["yd2"]).real),
    }
