import json
from pathlib import Path

import numpy as np
import pytest

from measure import box_tc_ppm, duty, edges, frequency, spur_dbc
from measure.frequency import MeasureError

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
