from .frequency import edges, frequency, duty
from .tc import box_tc_ppm
from .spur import spur_dbc

__all__ = ["edges", "frequency", "duty", "box_tc_ppm", "spur_dbc"]
