import numpy as np

from .frequency import MeasureError


def phase_error(edge_times):
    e = np.asarray(edge_times, dtype=float)
    if len(e) < 8:
        raise MeasureError(f"only {len(e)} edges for a phase record")
    # phi_n = 2*pi*(t_n - t_0 - n*T)/T, the linear part removed by a line fit
    n = np.arange(len(e))
    slope, icpt = np.polyfit(n, e, 1)
    return e, 2 * np.pi * (e - (icpt + slope * n)) / slope


def spur_dbc(edge_times, f_mod):
    """Sideband level at f_mod offset in dBc, from the rising-edge times of a clock."""
    e, phi = phase_error(edge_times)
    if (e[-1] - e[0]) * f_mod < 2:
        raise MeasureError("the record holds fewer than two cycles of the modulation")

    # Fit a sine and a cosine at f_mod by least squares, which allows any record length and leaks
    # nothing between the tone and the mean.
    w = 2 * np.pi * f_mod
    a = np.column_stack([np.cos(w * e), np.sin(w * e), np.ones_like(e), e - e.mean()])
    coef, *_ = np.linalg.lstsq(a, phi, rcond=None)

    # each sideband (phi_peak/2)^2 of the carrier for small PM
    peak = np.hypot(coef[0], coef[1])
    if peak == 0:
        return -300.0
    return 20 * np.log10(peak / 2)
