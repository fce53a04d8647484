import numpy as np


class MeasureError(ValueError):
    """The waveform cannot give the figure asked for (too few edges, empty window)."""


def edges(t, v, threshold, rising=True):
    """Times at which v crosses threshold, interpolated between the two samples that straddle it."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float) - threshold
    if rising:
        idx = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    else:
        idx = np.nonzero((v[:-1] > 0) & (v[1:] <= 0))[0]
    v0, v1 = v[idx], v[idx + 1]
    return t[idx] + (t[idx + 1] - t[idx]) * (-v0) / (v1 - v0)


def frequency(t, v, threshold, t_from=None, t_to=None):
    """Average frequency over whole cycles between the first and last rising edge in the window."""
    e = edges(t, v, threshold, rising=True)
    if t_from is not None:
        e = e[e >= t_from]
    if t_to is not None:
        e = e[e <= t_to]
    if len(e) < 3:
        raise MeasureError(f"only {len(e)} rising edges in the window")
    return (len(e) - 1) / (e[-1] - e[0])


def duty(t, v, threshold, t_from=None, t_to=None):
    """Share of the time v is above threshold, over whole cycles (rising edge to rising edge)."""
    r = edges(t, v, threshold, rising=True)
    f = edges(t, v, threshold, rising=False)
    if t_from is not None:
        r, f = r[r >= t_from], f[f >= t_from]
    if t_to is not None:
        r, f = r[r <= t_to], f[f <= t_to]
    if len(r) < 3:
        raise MeasureError(f"only {len(r)} rising edges in the window")
    high = 0.0
    for a, b in zip(r[:-1], r[1:]):
        fall = f[(f > a) & (f < b)]
        if len(fall) != 1:
            raise MeasureError("a cycle without exactly one falling edge")
        high += fall[0] - a
    return high / (r[-1] - r[0])
