from .fit import ParamError, fit, load_params, save_params, validate
from .loop import LoopModel, balance_frequency

__all__ = ["LoopModel", "ParamError", "balance_frequency", "fit", "load_params", "save_params", "validate"]
