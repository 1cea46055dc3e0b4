# ==============================================================================
# test_envelope_blocks.py  --  envelope parameter arithmetic and readers
# ==============================================================================

from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import quad

from envelope.blocks import (admittance, crossing, injector_conductances,
                             pair_conductance, passive_drain, phasor,
                             read_response, read_values, slope_and_conductance)
from measure import MeasureError, ReadError, SettleError, Waveform, WindowError

CASES = Path(__file__).parent / "cases" / "envelope"
F1 = 12.04e9
W1 = 2 * np.pi * F1
BAND = np.linspace(10e9, 14.5e9, 451)


def driven_wave(time_grid, current, amplitude=0.5, stop=6e-9, seed=5):
    """D driven at amplitude and F1; current(t, vd) gives the block's current."""
    t = time_grid(stop, seed=seed)
    vd = amplitude * np.cos(W1 * t)
    return Waveform(path="synthetic", time=t,
                    columns={"vd": vd, "id": current(t, vd)})


# ------------------------------------------------------------------------------
# Tank seen from D
# ------------------------------------------------------------------------------

def two_port(y):
    """Voltages at D and X for unit currents at D (1) and X (2)."""
    z = np.linalg.inv(np.moveaxis(y, -1, 0))
    return z[:, 0, 0], z[:, 1, 0], z[:, 0, 1], z[:, 1, 1]


def test_parallel_rlc_gives_its_slope_and_conductance():
    conductance, capacitance = 2.8e-3, 190e-15
    inductance = 1 / (W1 ** 2 * capacitance)
    w = 2 * np.pi * BAND
    y = np.zeros((2, 2, BAND.size), dtype=complex)
    y[0, 0] = conductance + 1j * w * capacitance + 1 / (1j * w * inductance)
    y[1, 1] = 1e-3 + 1j * w * 300e-15
    y[0, 1] = -9e-3
    y_d, ratio = passive_drain(*two_port(y))
    assert np.allclose(y_d, y[0, 0], rtol=1e-9)
    assert np.allclose(ratio, 0, atol=1e-12)
    slope, found = slope_and_conductance(BAND, y_d, F1)
    assert slope == pytest.approx(capacitance + 1 / (W1 ** 2 * inductance), rel=1e-6)
    assert found == pytest.approx(conductance, rel=1e-9)


def test_pair_drive_removed_from_coupled_tank():
    w = 2 * np.pi * BAND
    coupling = -1j * w * 20e-15
    passive = np.zeros((2, 2, BAND.size), dtype=complex)
    passive[0, 0] = 1e-3 + 1j * w * 150e-15 + 1 / (1j * w * 0.5e-9) - coupling
    passive[1, 1] = 0.5e-3 + 1j * w * 400e-15 + 1 / (1j * w * 0.3e-9) - coupling
    passive[0, 1] = passive[1, 0] = coupling
    active = passive.copy()
    active[0, 1] += -9e-3
    y_d, ratio = passive_drain(*two_port(active))
    vd1, vx1, _, _ = two_port(passive)
    assert np.allclose(y_d, 1 / vd1, rtol=1e-9)
    assert np.allclose(ratio, vx1 / vd1, rtol=1e-9)


def test_slope_outside_band_raises():
    with pytest.raises(WindowError, match="outside"):
        slope_and_conductance(BAND, np.ones(BAND.size, dtype=complex), 14.4e9)


# ------------------------------------------------------------------------------
# Fundamentals
# ------------------------------------------------------------------------------

def test_phasor_of_known_fundamental(time_grid):
    t = time_grid(3e-9, seed=2)
    v = (0.3 + 0.8 * np.cos(W1 * t + 0.7) + 0.1 * np.cos(3 * W1 * t - 1.1)
         + 0.05 * np.sin(5 * W1 * t))
    assert phasor(t, v, F1, 24) == pytest.approx(0.8 * np.exp(0.7j), abs=1e-6)


def test_admittance_of_known_block(time_grid):
    wanted = 2.1e-3 - 4.4e-3j

    def current(t, vd):
        return (np.real(wanted * 0.5 * np.exp(1j * W1 * t))
                + 1e-4 * np.cos(2 * W1 * t) + 3e-5 * np.cos(3 * W1 * t + 0.4))

    wave = driven_wave(time_grid, current)
    assert admittance(wave, F1) == pytest.approx(wanted, abs=1e-8)


def test_unsettled_admittance_raises(time_grid):
    def current(t, vd):
        return 2e-3 * vd * (1 + t / 6e-9)

    with pytest.raises(SettleError, match="moves"):
        admittance(driven_wave(time_grid, current), F1)


def test_window_longer_than_run_raises(time_grid):
    t = time_grid(1e-9, seed=4)
    with pytest.raises(WindowError):
        phasor(t, np.cos(W1 * t), F1, 24)


# ------------------------------------------------------------------------------
# Describing functions
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("amplitude", [0.05, 0.4, 1.2])
def test_tanh_pair_gives_its_describing_function(time_grid, amplitude):
    tail, knee, passive = 7.5e-3, 0.2, 0.7e-3

    def current(t, vd):
        return passive * vd - 0.5 * tail * np.tanh(vd / knee)

    integral = quad(lambda x: np.tanh(amplitude * np.cos(x) / knee) * np.cos(x),
                    0, 2 * np.pi)[0]
    wanted = 0.5 * tail * integral / (np.pi * amplitude)
    wave = driven_wave(time_grid, current, amplitude=amplitude)
    found = pair_conductance(admittance(wave, F1), passive)
    assert found == pytest.approx(wanted, rel=1e-4)
    if amplitude < 0.1:
        assert found == pytest.approx(0.5 * tail / knee, rel=0.02)


def test_mixing_injector_gives_mean_and_injection(time_grid):
    idle, mean, mixing = 0.35e-3, 2.5e-3, 3.8e-3

    def injector(phase_deg):
        def current(t, vd):
            drive = np.cos(2 * W1 * t + np.radians(phase_deg))
            return (idle + mean) * vd + mixing * vd * drive
        return admittance(driven_wave(time_grid, current), F1)

    g_0, g_i = injector_conductances(injector(0), injector(180), idle)
    assert g_0 == pytest.approx(mean, rel=1e-4)
    assert g_i == pytest.approx(mixing / 2, rel=1e-4)


def test_crossing():
    assert crossing([0.1, 0.5, 0.9], [2.0, 1.0, -1.0]) == pytest.approx(0.7)
    assert crossing([0.1, 0.5, 0.9], [2.0, 1.0, 0.5]) is None


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------

def test_reads_ac_wrdata():
    frequency, columns = read_response(CASES / "response.dat", ["yd1"])
    assert frequency == pytest.approx([10e9, 11e9, 12e9])
    assert columns["yd1"][2] == pytest.approx(1e-2 + 7.5398223686e-3j, rel=1e-10)


@pytest.mark.parametrize("name, message", [
    ("response_truncated.dat", "truncated"),
    ("response_garbled.dat", "non-numeric"),
    ("missing.dat", "missing"),
])
def test_bad_ac_wrdata_raises(name, message):
    with pytest.raises(ReadError, match=message):
        read_response(CASES / name, ["yd1"])


def test_ac_wrdata_defects_raise(tmp_path):
    good = (CASES / "response.dat").read_text().splitlines()
    cases = {
        "header": [good[0].replace("yd1", "yx1", 1)] + good[1:],
        "fields": good[:2] + [good[2].rsplit(" ", 1)[0]],
        "nan": good[:2] + [good[2].replace("6.9115038379e-03", "nan")],
        "order": [good[0], good[2], good[1]],
        "empty": [],
    }
    for name, lines in cases.items():
        path = tmp_path / f"{name}.dat"
        path.write_text("\n".join(lines) + "\n")
        with pytest.raises(ReadError):
            read_response(path, ["yd1"])
    with pytest.raises(ReadError, match="rows"):
        read_response(CASES / "response.dat", ["yd1"], min_rows=50)


def test_reads_printed_values():
    values = read_values(CASES / "operating_point.log", ["dp_v", "xn_v"])
    assert values == {"dp_v": pytest.approx(1.18226), "xn_v": pytest.approx(1.1932)}


@pytest.mark.parametrize("name, message", [
    ("operating_point_garbled.log", "not a number"),
    ("operating_point_truncated.log", "no line 'xp_v"),
    ("missing.log", "missing"),
])
def test_bad_printed_values_raise(name, message):
    with pytest.raises(ReadError, match=message):
        read_values(CASES / name, ["dp_v", "dn_v", "xp_v", "xn_v"])


def test_repeated_or_nan_value_raises(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("dp_v = 1.18\ndp_v = 1.19\n")
    with pytest.raises(ReadError, match="twice"):
        read_values(path, ["dp_v"])
    path.write_text("dp_v = nan\n")
    with pytest.raises(ReadError, match="finite"):
        read_values(path, ["dp_v"])


def test_flat_drive_raises(time_grid):
    t = time_grid(6e-9, seed=6)
    wave = Waveform(path="flat", time=t,
                    columns={"vd": np.zeros_like(t), "id": np.zeros_like(t)})
    with pytest.raises(MeasureError, match="no fundamental"):
        admittance(wave, F1)
