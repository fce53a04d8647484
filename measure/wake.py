import numpy as np

from .frequency import MeasureError


def wake_cycles(edge_times, t_wake, t_settled, t_end, n_div=16, tol=0.005):
    """Cycles gained or lost by a ring restarted at t_wake, against its settled frequency.

    The settled frequency is taken over the edges from t_settled to t_end, and every cycle before
    them counts against it: more cycles than the settled ring would make are a gain (positive).
    Returns the cycles, the settled frequency, its drift (second half of the window against the
    first, as a fraction), the frequency of the first n_div cycles as a fraction of the settled one,
    and the time from t_wake to the end of the last n_div-cycle block more than tol off."""
    if not t_wake < t_settled < t_end:
        raise MeasureError("the settled window must lie after the wake")
    e = np.asarray(edge_times, dtype=float)
    e = e[(e > t_wake) & (e <= t_end)]
    window = e[e >= t_settled]
    middle = (t_settled + t_end) / 2
    first, second = window[window <= middle], window[window >= middle]
    if len(first) < 3 or len(second) < 3:
        raise MeasureError(f"only {len(window)} edges in the settled window")
    f_settled = (len(window) - 1) / (window[-1] - window[0])
    drift = ((len(second) - 1) / (second[-1] - second[0])) / ((len(first) - 1) / (first[-1] - first[0])) - 1

    before = e[e < t_settled]
    if len(before) <= n_div:
        raise MeasureError(f"only {len(before)} edges between the wake and the settled window")
    cycles = len(before) - f_settled * (before[-1] - t_wake)
    f_first = n_div / (before[n_div] - before[0]) / f_settled

    blocks = before[::n_div]
    f_blocks = n_div / np.diff(blocks) / f_settled
    off = np.nonzero(np.abs(f_blocks - 1) > tol)[0]
    t_recover = (blocks[off[-1] + 1] if len(off) else blocks[0]) - t_wake
    return float(cycles), float(f_settled), float(drift), float(f_first), float(t_recover)
