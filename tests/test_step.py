import numpy as np
import pytest

from measure.frequency import MeasureError
from measure.step import period_frequencies, step_error_pct


def clock_edges(f_before, f_after, t_change, t_end):
    """Rising edges of a clock that changes frequency at t_change."""
    e, t = [], 0.0
    while t < t_end:
        e.append(t)
        t += 1 / (f_before if t < t_change else f_after)
    return np.array(e)


def test_period_frequencies_known_blocks():
    e = clock_edges(64e6, 60e6, 2e-6, 4e-6)
    index, t0, f = period_frequencies(e, 2e-6)
    assert index[0] < 0 and 0 in index
    assert f[index == -2][0] == pytest.approx(64e6, rel=1e-9)
    assert f[index == 1][0] == pytest.approx(60e6, rel=1e-9)
    # block 0 starts at the first edge after the reference time
    assert t0[index == 0][0] >= 2e-6
    assert t0[index == 0][0] - 2e-6 < 1 / 60e6


def test_period_frequencies_blocks_of_sixteen():
    e = clock_edges(64e6, 64e6, 0, 2e-6)
    index, t0, f = period_frequencies(e, 1e-6, n_div=16)
    assert np.allclose(np.diff(t0), 16 / 64e6)
    assert np.allclose(f, 64e6)


def test_period_frequencies_needs_edges():
    with pytest.raises(MeasureError):
        period_frequencies(np.array([0.0, 1e-8, 2e-8]), 5e-6)
    with pytest.raises(MeasureError):
        period_frequencies(np.arange(20) * 1e-8, 0.0)


def test_step_error_zero_for_equal_responses():
    index = np.arange(-4, 8)
    f = np.where(index < 0, 64e6, 62e6)
    assert step_error_pct(index, f, f, -2e6, 4) == 0


def test_step_error_known_share_and_sign():
    index = np.arange(-4, 8)
    model = np.where(index < 0, 64e6, 62e6).astype(float)
    measured = model.copy()
    measured[index == 3] -= 0.5e6                  # a quarter of a 2 MHz step
    assert step_error_pct(index, measured, model, -2e6, 4) == pytest.approx(25.0)
    assert step_error_pct(index, model, measured, -2e6, 4) == pytest.approx(25.0)
    # offset before the step, no error
    assert step_error_pct(index, model + 1e6, model, -2e6, 4) == pytest.approx(0.0, abs=1e-9)


def test_step_error_worst_in_either_order():
    index = np.arange(-4, 8)
    model = np.where(index < 0, 64e6, 62e6).astype(float)
    early, late = model.copy(), model.copy()
    early[index == 0] += 0.2e6
    early[index == 6] += 0.6e6
    late[index == 0] += 0.6e6
    late[index == 6] += 0.2e6
    assert step_error_pct(index, early, model, -2e6, 4) == pytest.approx(30.0)
    assert step_error_pct(index, late, model, -2e6, 4) == pytest.approx(30.0)


def test_step_error_bad_input_fails():
    index = np.arange(-4, 8)
    f = np.full(index.shape, 64e6)
    with pytest.raises(MeasureError):
        step_error_pct(index, f, f[:-1], -2e6, 4)
    with pytest.raises(MeasureError):
        step_error_pct(index, f, f, 0.0, 4)
    with pytest.raises(MeasureError):
        step_error_pct(np.arange(0, 12), f, f, -2e6, 4)
