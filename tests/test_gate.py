import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import bench  # noqa: E402
from blocks import BenchError  # noqa: E402

VDD = 1.2
PERIOD = 10e-9
EDGE = 50e-12


def square(t, rises, widths):
    """A clock of trapezoids: a 50 ps ramp up at each rise, high for its width (half VDD to half VDD)."""
    v = np.zeros_like(t)
    for r, w in zip(rises, widths):
        up = np.clip((t - (r - EDGE / 2)) / EDGE, 0, 1)
        down = np.clip((t - (r + w - EDGE / 2)) / EDGE, 0, 1)
        v = np.maximum(v, VDD * (up - down))
    return v


# SHARES

def test_gate_shares_known_pulses():
    t = np.arange(0, 40 * PERIOD, 5e-12)
    in_rises = PERIOD * (np.arange(40) + 0.5)
    v_in = square(t, in_rises, [PERIOD / 2] * 40)

    # OUT: whole pulses of 5.0 ns (odd cycles 5.2 ns) in cycles 1 to 19, then two sweep points
    whole = [5.0e-9 if c % 2 == 0 else 5.2e-9 for c in range(40)]
    cycles = list(range(1, 20)) + [24, 25] + [31]
    widths = [whole[c] for c in cycles]
    widths[cycles.index(24)] = 0.9 * whole[24]      # first pulse of point 0 cut to 90%
    widths[cycles.index(31)] = 1.01 * whole[31]     # the single pulse of point 1 1% long
    out_rises = in_rises[cycles] + 0.1e-9
    v_out = square(t, out_rises, widths)

    en_rises = [in_rises[22] + 0.6 * PERIOD, in_rises[28] + 0.6 * PERIOD]
    en_falls = [in_rises[24] + 0.6 * PERIOD, in_rises[30] + 0.6 * PERIOD]
    points, runt = bench.gate_shares(t, v_in, v_out, VDD, en_rises, en_falls, n_reference=18, tile=2)
    assert len(points) == 2
    assert points[0]["shares"] == pytest.approx([90.0, 100.0], abs=0.01)
    assert points[1]["shares"] == pytest.approx([101.0], abs=0.01)
    assert points[0]["start"] == pytest.approx(out_rises[cycles.index(24)] - en_rises[0], abs=1e-12)
    assert runt < 1e-6


def test_gate_shares_runt_between_pulses():
    t = np.arange(0, 30 * PERIOD, 5e-12)
    in_rises = PERIOD * (np.arange(30) + 0.5)
    v_in = square(t, in_rises, [PERIOD / 2] * 30)
    cycles = list(range(1, 20)) + [24]
    v_out = square(t, in_rises[cycles] + 0.1e-9, [5e-9] * len(cycles))
    bump = (t > in_rises[22]) & (t < in_rises[22] + 1e-9)
    v_out[bump] = 0.3                                  # a runt that never reaches half VDD
    points, runt = bench.gate_shares(t, v_in, v_out, VDD, [in_rises[21] + 0.6 * PERIOD],
                                     [in_rises[23] + 0.6 * PERIOD], n_reference=18, tile=2)
    assert runt == pytest.approx(0.3)


def test_gate_shares_needs_a_pulse_each_point():
    t = np.arange(0, 30 * PERIOD, 5e-12)
    in_rises = PERIOD * (np.arange(30) + 0.5)
    v_in = square(t, in_rises, [PERIOD / 2] * 30)
    cycles = list(range(1, 20))
    v_out = square(t, in_rises[cycles] + 0.1e-9, [5e-9] * len(cycles))
    with pytest.raises(BenchError):
        bench.gate_shares(t, v_in, v_out, VDD, [in_rises[21]], [in_rises[23]], n_reference=18, tile=2)


# RESOLUTION

def test_resolution_tau_known_line():
    distances = 10.0 ** np.arange(-11, -14.01, -0.5)
    delays = 0.2e-9 - 30e-12 * np.log(distances)
    tau, intercept = bench.resolution_tau(distances, delays)
    assert tau == pytest.approx(30e-12, rel=1e-9)
    assert intercept == pytest.approx(0.2e-9, rel=1e-9)


def test_cut_interval_by_hand():
    # window 2*exp((a - t)/tau) = 2e-20 s at a period of 10 ns: a change cuts with 2e-12, at 1e3 a second
    tau, resolve = 30e-12, 10e-9
    intercept = resolve + tau * np.log(1e-20)
    years = bench.cut_interval_log10_years(tau, intercept, 10e-9, resolve, change_rate=1e3)
    expected = np.log10(1 / (1e3 * 2e-20 / 10e-9) / (365.25 * 86400))
    assert years == pytest.approx(expected, abs=1e-9)


# REPLAY

def test_ro_tile_period_and_closure():
    t = np.arange(0, 400e-9, 10e-12)
    rises = np.arange(5e-9, 400e-9, 12.5e-9)
    v = square(t, rises, [6e-9] * len(rises))
    tile_t, tile_v, period = bench.ro_tile(t, v, VDD, tile=4)
    assert period == pytest.approx(12.5e-9, rel=1e-6)
    assert tile_t[0] == 0 and tile_t[-1] == pytest.approx(4 * 12.5e-9, rel=1e-6)
    assert tile_v[-1] == tile_v[0]
    falls = bench.edges(tile_t, tile_v, VDD / 2, rising=False)
    assert falls[0] == pytest.approx(period / 4, rel=1e-6)


def test_polyline_within_tolerance():
    t = np.linspace(0, 1, 2001)
    v = np.sin(2 * np.pi * t)
    keep = bench.polyline(t, v, 1e-3)
    assert keep.sum() < 200
    assert np.max(np.abs(np.interp(t, t[keep], v[keep]) - v)) <= 1e-3
