import math

import numpy as np
import pytest

from measure.frequency import MeasureError
from measure.jitter import kick_phases, kick_shifts, period_jitter, periodic_interp, phase_noise_dbc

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
