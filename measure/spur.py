"""Spur level of a clock from its edge times.

A clock whose edges move periodically at f_m carries phase modulation phi(t); for a small
modulation, each sideband at +-f_m has the power (phi_peak/2)^2 relative to the carrier
(narrow-band FM/PM). The phase error of edge n is phi_n = 2*pi*(t_n - t_0 - n*T_mean)/T_mean
(the linear part removed by a straight-line fit), sampled once a cycle at the carrier; its
component at f_m is taken by a least-squares fit of a sine and a cosine at f_m (any window
length, no leakage between the fitted tone and the mean).
"""
import numpy as np

from .frequency import MeasureError


def phase_error(edge_times):
    e = np.asarray(edge_times, dtype=float)
    if len(e) < 8:
        raise MeasureError(f"only {len(e)} edges for a phase record")
    n = np.arange(len(e))
    slope, icpt = np.polyfit(n, e, 1)
    return e, 2 * np.pi * (e - (icpt + slope * n)) / slope


def spur_dbc(edge_times, f_mod):
    """Level of the sideband at f_mod offset, in dBc, from rising-edge times of the clock."""
    e, phi = phase_error(edge_times)
    if (e[-1] - e[0]) * f_mod < 2:
        raise MeasureError("the record holds fewer than two cycles of the modulation")
    w = 2 * np.pi * f_mod
    a = np.column_stack([np.cos(w * e), np.sin(w * e), np.ones_like(e), e - e.mean()])
    coef, *_ = np.linalg.lstsq(a, phi, rcond=None)
    peak = np.hypot(coef[0], coef[1])
    if peak == 0:
        return -300.0
    return 20 * np.log10(peak / 2)
