import numpy as np

from .frequency import MeasureError


def box_tc_ppm(temps, values, t_ref=27.0):
    temps = np.asarray(temps, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(temps) != len(values) or len(temps) < 2:
        raise MeasureError("the box method needs at least two temperatures, one value each")
    if not np.all(np.isfinite(values)):
        raise MeasureError("a value is not finite")

    # TC = (max - min)/(x_nominal*(T_max - T_min)), x_nominal at t_ref or else the mean
    hit = np.isclose(temps, t_ref)
    nominal = values[hit][0] if hit.any() else values.mean()
    span = temps.max() - temps.min()
    if span <= 0:
        raise MeasureError("the temperatures span no range")
    return (values.max() - values.min()) / (abs(nominal) * span) * 1e6
