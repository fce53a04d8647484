import math
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.frequency import MeasureError
from measure.jitter import (held_white, kick_phases, kick_shifts, locked_jitter, period_jitter, periodic_interp,
                            phase_noise_dbc, sampled_loop)

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import jitter  # noqa: E402

PERIOD = 1 / 64e6
FREQ = np.geomspace(1e3, 1e10, 141)


# PERIOD JITTER

def test_white_rate_gives_half_period():
    # sigma_T^2 = S T / 2 for a white timing rate without the loop
    s = 2e-15
    sigma = period_jitter(FREQ, np.full_like(FREQ, s), PERIOD)
    assert sigma == pytest.approx(math.sqrt(s * PERIOD / 2), rel=0.01)


def test_white_rate_through_loop_highpass():
    # integral of sin^2(pi f T)/(f^2 + b^2) df = pi (1 - exp(-2 pi b T)) / (4 b)
    s, b = 2e-15, 10e6
    expect = math.sqrt(s * (1 - math.exp(-2 * math.pi * b * PERIOD)) / (4 * math.pi * b))
    assert period_jitter(FREQ, np.full_like(FREQ, s), PERIOD, bandwidth=b) == pytest.approx(expect, rel=0.01)


def test_jitter_scales_with_density_and_period():
    s = np.full_like(FREQ, 1e-15)
    one = period_jitter(FREQ, s, PERIOD)
    assert period_jitter(FREQ, 4 * s, PERIOD) == pytest.approx(2 * one, rel=1e-6)
    assert period_jitter(FREQ, s, 2 * PERIOD) == pytest.approx(math.sqrt(2) * one, rel=0.01)


def test_loop_removes_flicker_and_not_white():
    flicker = 1e-15 * (1e6 / FREQ)
    white = np.full_like(FREQ, 1e-15)
    assert period_jitter(FREQ, flicker, PERIOD, 200e3) < 0.8 * period_jitter(FREQ, flicker, PERIOD)
    assert period_jitter(FREQ, white, PERIOD, 200e3) == pytest.approx(period_jitter(FREQ, white, PERIOD), rel=0.01)


def test_phase_noise_of_white_rate():
    s, f0 = 3e-15, 64e6
    pn = phase_noise_dbc(FREQ, np.full_like(FREQ, s), f0)
    k = np.argmin(abs(FREQ - 1e6))
    assert pn[k] == pytest.approx(10 * math.log10((f0 / FREQ[k]) ** 2 * s / 2), abs=0.01)


# SOURCES INSIDE THE LOOP
FS = 4e6


def integrator_loop(ki, freq):
    """L of a bare integrator on the continuous axis, with no sampling or sharing pole"""
    return ki * FS / (2j * np.pi * np.asarray(freq))


def test_loop_gains_of_a_bare_integrator():
    # L purely imaginary: the ring's and V_H's power gains add to one below fs/2
    ki = 0.22
    below = FREQ[FREQ < FS / 2]
    ring, on_vh, pole = sampled_loop(below, integrator_loop(ki, below), ki, 0.0, FS)
    assert ring + on_vh == pytest.approx(np.ones_like(below))
    k = np.argmin(abs(below - ki * FS / (2 * np.pi)))
    assert ring[k] == pytest.approx(0.5, rel=0.05) and on_vh[k] == pytest.approx(0.5, rel=0.05)
    # a = 0 leaves the pole a period's delay
    assert np.abs(pole) == pytest.approx(np.ones_like(below))


def test_loop_gains_in_band_and_above_half_the_rate():
    ki, a = 0.22, 0.4
    ring, on_vh, pole = sampled_loop(FREQ, integrator_loop(ki, FREQ), ki, a, FS)
    # in band the loop removes the ring's own noise and passes the sources on V_H
    assert ring[0] == pytest.approx(0, abs=1e-3) and on_vh[0] == pytest.approx(1, abs=1e-3)
    assert abs(pole[0] - 1) < 0.01
    half = np.argmin(abs(FREQ - FS / 2))
    assert abs(pole[half]) == pytest.approx((1 - a) / (1 + a), rel=0.01)
    # from fs/2 up the loop no longer corrects, and V_H's sources see the OTA's integrator alone
    above = FREQ >= FS / 2
    assert ring[above] == pytest.approx(np.ones(above.sum()))
    assert on_vh[above] == pytest.approx((ki * FS / (2 * np.pi * FREQ[above])) ** 2)


def test_loop_gains_refuse_a_bad_loop():
    with pytest.raises(MeasureError):
        sampled_loop(FREQ, np.full(len(FREQ), np.nan), 0.2, 0.4, FS)
    with pytest.raises(MeasureError):
        sampled_loop(FREQ, np.ones(3), 0.2, 0.4, FS)
    with pytest.raises(MeasureError):
        sampled_loop(FREQ, integrator_loop(0.2, FREQ), 0.2, 1.0, FS)


def test_held_white_through_the_loop():
    # a held white fractional frequency of variance v at rate fs, passed up to b << fs:
    # sigma_T^2 = T^2 v pi b / fs
    v, b = 1e-8, 20e3
    ki = 2 * np.pi * b / FS
    _, on_vh, _ = sampled_loop(FREQ, integrator_loop(ki, FREQ), ki, 0.0, FS)
    density = held_white(FREQ, v, FS)
    assert density[0] * FS / 2 == pytest.approx(v, rel=1e-6)
    assert held_white([FS, 2 * FS], v, FS) == pytest.approx([0.0, 0.0], abs=1e-30)
    got = period_jitter(FREQ, density * on_vh, PERIOD)
    assert got == pytest.approx(PERIOD * math.sqrt(v * math.pi * b / FS), rel=0.01)
    with pytest.raises(MeasureError):
        held_white(FREQ, v, 0)


def test_locked_sum_of_independent_sources():
    ring = 1e-15 * (1e6 / FREQ) + 1e-17
    ota, vi = np.full_like(FREQ, 4e-14), 1e-13 * (1e4 / FREQ)
    whole, shares, density = locked_jitter(FREQ, {"ring": ring, "OTA": ota, "V-I": vi}, PERIOD)
    assert shares["OTA"] == pytest.approx(period_jitter(FREQ, ota, PERIOD))
    assert whole ** 2 == pytest.approx(sum(v ** 2 for v in shares.values()))
    assert density == pytest.approx(ring + ota + vi)
    assert period_jitter(FREQ, density, PERIOD) == pytest.approx(whole, rel=0.01)
    with pytest.raises(MeasureError):
        locked_jitter(FREQ, {}, PERIOD)


@pytest.mark.parametrize("bad", ["negative", "nan", "short", "falling", "mismatch"])
def test_garbled_spectrum_fails(bad):
    f, s = FREQ.copy(), np.full_like(FREQ, 1e-15)
    if bad == "negative":
        s[10] = -1e-15
    elif bad == "nan":
        s[10] = np.nan
    elif bad == "short":
        f, s = f[:3], s[:3]
    elif bad == "falling":
        f = f[::-1]
    elif bad == "mismatch":
        s = s[:-1]
    with pytest.raises(MeasureError):
        period_jitter(f, s, PERIOD)


# ISF FROM KICKS

def clock(shifts, kick_times, cycles=60, delay=0.3):
    """Crossings of a clean clock (two a period) that moves by each shift `delay` periods after its kick."""
    t = np.arange(2 * cycles) * PERIOD / 2 + 0.1 * PERIOD
    moved = t.copy()
    for tk, dt in zip(kick_times, shifts):
        moved[t > tk + delay * PERIOD] += dt
    return t, moved


def test_kick_shifts_sign_and_size():
    kicks = 30e-9 + np.arange(8) * 3.618 * PERIOD
    shifts = np.array([2e-12, -1e-12, 3e-12, 0.5e-12, -2.5e-12, 1e-12, 4e-12, -3e-12])
    ref, moved = clock(shifts, kicks, cycles=40)
    got = kick_shifts([ref, ref + 0.2 * PERIOD], [moved, moved + 0.2 * PERIOD], kicks, PERIOD)
    assert got == pytest.approx(shifts, abs=1e-15)
    # swapped runs give the opposite sign
    assert kick_shifts([moved], [ref], kicks, PERIOD) == pytest.approx(-shifts, abs=1e-15)


def test_kick_phases():
    rising = np.arange(20) * PERIOD
    kicks = np.array([2.25, 5.75, 9.5]) * PERIOD
    phases, period = kick_phases(rising, kicks)
    assert period == pytest.approx(PERIOD)
    assert phases == pytest.approx([0.25, 0.75, 0.5])


def test_kicks_too_close_or_too_large_fail():
    kicks = 30e-9 + np.arange(4) * 1.5 * PERIOD
    ref, moved = clock(np.full(4, 1e-12), kicks, cycles=20)
    with pytest.raises(MeasureError):
        kick_shifts([ref], [moved], kicks, PERIOD)
    kicks = 30e-9 + np.arange(4) * 3.618 * PERIOD
    ref, moved = clock(np.full(4, 0.2 * PERIOD), kicks, cycles=20)
    with pytest.raises(MeasureError):
        kick_shifts([ref], [moved], kicks, PERIOD)


def test_missing_crossings_fail():
    kicks = 30e-9 + np.arange(4) * 3.618 * PERIOD
    ref, moved = clock(np.full(4, 1e-12), kicks, cycles=20)
    with pytest.raises(MeasureError):
        kick_shifts([ref], [moved[:len(moved) // 2]], kicks, PERIOD)
    with pytest.raises(MeasureError):
        kick_phases(ref[:2], kicks)


def test_periodic_interp_wraps():
    assert periodic_interp([0.1, 0.5, 0.9], [1.0, 3.0, 2.0], [0.0, 0.3, 0.95]) == pytest.approx([1.5, 2.0, 1.75])


# IN-BAND DEVICES

def test_in_band_devices_by_group(tmp_path):
    one = np.ones(4)
    columns = {"frequency": np.geomspace(1e3, 1e6, 4), "onoise_spectrum": np.sqrt(3) * one,
               "onoise_n.xota.xmi1l.nsg13_lv_nmos": one, "onoise_n.xota.xmi1l.nsg13_lv_nmos_flicker": one,
               "onoise_n.xvi.xmo.nsg13_lv_pmos": one, "onoise_n.xvi.xrp.nr1": one,
               "onoise_n.xvi.xrp.nr1_body thermal noise": one}
    devices, total = jitter.device_densities(columns, path=slice(1, 3))
    assert sorted(devices) == ["xota.xmi1l", "xvi.xmo", "xvi.xrp"]
    assert [jitter.in_band_group(d) for d in sorted(devices)] == ["OTA", "V-I converter", "V-I converter"]
    with pytest.raises(jitter.BenchError):
        jitter.in_band_group("xring.xp1")
    with pytest.raises(jitter.BenchError):
        jitter.read_raw(tmp_path / "inband_noise.raw")
