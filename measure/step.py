import numpy as np

from .frequency import MeasureError


def period_frequencies(edge_times, t_ref, n_div=16):
    """Index, first edge and mean frequency of each whole block of n_div cycles.

    Block 0 starts at the first edge after t_ref, and earlier blocks have negative indices.
    """
    e = np.asarray(edge_times, dtype=float)
    after = np.nonzero(e >= t_ref)[0]
    if len(after) == 0:
        raise MeasureError("no edge after the reference time")
    first = after[0] - n_div * (after[0] // n_div)
    starts = np.arange(first, len(e) - n_div, n_div)
    if len(starts) < 2:
        raise MeasureError(f"fewer than two whole blocks of {n_div} cycles")
    f = n_div / (e[starts + n_div] - e[starts])
    index = (starts - after[0]) // n_div
    return index, e[starts], f


def step_error_pct(index, f_measured, f_model, step_hz, n_before):
    """Largest difference of two step responses in percent of the step, per block index.

    Each response is taken from its own mean over the n_before blocks before the step.
    """
    index = np.asarray(index)
    fm = np.asarray(f_measured, dtype=float)
    fo = np.asarray(f_model, dtype=float)
    if fm.shape != fo.shape or fm.shape != index.shape:
        raise MeasureError("the two responses are not of equal length")
    if step_hz == 0 or not np.isfinite(step_hz):
        raise MeasureError("the step has no size")
    before = (index < 0) & (index >= -n_before)
    after = index >= 0
    if before.sum() < 2 or after.sum() < 2:
        raise MeasureError("too few blocks before or after the step")
    dm = fm[after] - fm[before].mean()
    do = fo[after] - fo[before].mean()
    return float(np.max(np.abs(dm - do)) / abs(step_hz) * 100)
