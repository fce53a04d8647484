import json
from pathlib import Path

import numpy as np
import pytest

from measure import box_tc_ppm, duty, edges, frequency, spur_dbc
from measure.frequency import MeasureError
from measure.wake import wake_cycles

CASES = json.loads((Path(__file__).parent / "cases" / "measure_cases.json").read_text())


def square(f, duty_ratio, spc, cycles, phase=0.0, vdd=1.2):
    t = np.arange(int(spc * cycles)) / (spc * f)
    frac = (t * f + phase) % 1.0
    return t, np.where(frac < duty_ratio, vdd, 0.0)


def sine(f, spc, cycles, phase=0.0):
    t = np.arange(int(spc * cycles)) / (spc * f)
    return t, 0.6 + 0.6 * np.sin(2 * np.pi * (f * t + phase))


@pytest.mark.parametrize("c", CASES["frequency"], ids=lambda c: c["name"])
def test_frequency(c):
    t, v = sine(c["f_hz"], c["samples_per_cycle"], c["cycles"], c["phase"])
    f = frequency(t, v, 0.6)
    assert abs(f / c["f_hz"] - 1) < c["rel_tol"]


@pytest.mark.parametrize("c", CASES["duty"], ids=lambda c: c["name"])
def test_duty(c):
    t, v = square(c["f_hz"], c["duty"], c["samples_per_cycle"], c["cycles"], phase=0.013)
    assert abs(duty(t, v, 0.6) - c["duty"]) < c["abs_tol"]


def test_frequency_too_few_edges_fails():
    t, v = sine(64e6, 50, 1.5)
    with pytest.raises(MeasureError):
        frequency(t, v, 0.6)


@pytest.mark.parametrize("c", CASES["box_tc"], ids=lambda c: c["name"])
def test_box_tc(c):
    temps = np.union1d(np.linspace(-40, 125, 34), [27.0])
    tv = c.get("t_vertex", 27.0)
    x = 1 + c["tc1"] * (temps - 27) + c["tc2"] * ((temps - tv) ** 2 - (27 - tv) ** 2)
    got = box_tc_ppm(temps, x)
    if c.get("expect") == "analytic":
        # spread of the parabola over its value at 27 C and the 165 C span
        want = (x.max() - x.min()) / x[np.isclose(temps, 27)][0] / 165 * 1e6
        assert 18 < got < 24  # rppd/rhigh pair, about 21 ppm/C
    else:
        want = c["expect_ppm"]
    assert abs(got - want) < c["abs_tol"] * max(1.0, abs(want))


def clock_edges(f, cycles, tones):
    """Rising-edge times of a clock phase-modulated by tones of (f_m, dBc)."""
    n = np.arange(cycles)
    t = n / f
    phi = np.zeros_like(t)
    for fm, dbc in tones:
        beta = 2 * 10 ** (dbc / 20)
        phi += beta * np.sin(2 * np.pi * fm * t + 0.3)
    return t + phi / (2 * np.pi * f)


@pytest.mark.parametrize("c", CASES["spur"], ids=lambda c: c["name"])
def test_spur(c):
    tones = [(c["f_mod"], c["level_dbc"])]
    if "other_mod" in c:
        tones.append((c["other_mod"], c["other_dbc"]))
    e = clock_edges(c["f_hz"], c["cycles"], tones)
    assert abs(spur_dbc(e, c["f_mod"]) - c["level_dbc"]) < c["abs_tol_db"]


def test_spur_from_waveform_edges():
    """Sampled PM clock through edge interpolation to the sideband."""
    f, fm, dbc = 64e6, 4e6, -40.0
    beta = 2 * 10 ** (dbc / 20)
    t = np.arange(0, 16e-6, 1 / (f * 64))
    v = 0.6 + 0.6 * np.sin(2 * np.pi * f * t + beta * np.sin(2 * np.pi * fm * t))
    e = edges(t, v, 0.6)
    assert abs(spur_dbc(e, fm) - dbc) < 0.3


# ---------------------------------------------------------------- WAKE

def restart_edges(f_lock, error, t_error, t_wake=1e-6, t_end=11e-6):
    """Rising edges of a ring restarted at t_wake with a frequency error that holds for t_error."""
    edge_times, t = [], t_wake + 0.3 / f_lock
    while t < t_end:
        edge_times.append(t)
        t += 1 / (f_lock * (1 + error) if t < t_wake + t_error else f_lock)
    return np.array(edge_times)


@pytest.mark.parametrize("error", [-0.15, 0.08])
def test_wake_cycles_of_a_known_error(error):
    e = restart_edges(64e6, error, 2e-6)
    cycles, f, drift, first, recover = wake_cycles(e, 1e-6, 8e-6, 11e-6)
    # 64 MHz off by the error for 2 us, and the 0.3 of a cycle before the first edge
    assert cycles == pytest.approx(error * 64e6 * 2e-6 - 0.3, abs=1.1)
    assert f == pytest.approx(64e6, rel=1e-9) and abs(drift) < 1e-9
    assert first - 1 == pytest.approx(error, rel=0.01)
    assert recover == pytest.approx(2e-6, abs=16 / 64e6 * (1 + abs(error)) + 0.3 / 64e6)


def test_wake_cycles_tell_a_longer_error_and_its_sign():
    short = wake_cycles(restart_edges(64e6, -0.15, 1e-6), 1e-6, 8e-6, 11e-6)[0]
    long = wake_cycles(restart_edges(64e6, -0.15, 2e-6), 1e-6, 8e-6, 11e-6)[0]
    fast = wake_cycles(restart_edges(64e6, 0.15, 2e-6), 1e-6, 8e-6, 11e-6)[0]
    assert long == pytest.approx(2 * short, rel=0.05) and long < short < 0 < fast


def test_wake_cycles_refuse_a_window_without_edges():
    e = restart_edges(64e6, -0.15, 2e-6, t_end=5e-6)
    with pytest.raises(MeasureError):
        wake_cycles(e, 1e-6, 8e-6, 11e-6)
    with pytest.raises(MeasureError):
        wake_cycles(e, 1e-6, 0.5e-6, 11e-6)
    with pytest.raises(MeasureError):
        wake_cycles(np.array([]), 1e-6, 3e-6, 5e-6)
