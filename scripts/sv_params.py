#!/usr/bin/env python3
"""Write rtl/model/nowvane_params.svh, the analog model's parameter sets, from tests/cases/model_*.json."""
import argparse
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import ParamError, load_params  # noqa: E402

CORNERS = ("tt", "ss", "ff")
OUT = ROOT / "rtl" / "model" / "nowvane_params.svh"
COMMAND = "build/venv/bin/python scripts/sv_params.py"
MAX_POINTS = 8                          # array size of every table in nowvane_analog

# The model is used over the specification's ranges. The ring and OTA fits span -40 to 125 C, and
# the balance law, fitted at 0, 27 and 85 C, is extrapolated over the same range as in model/loop.py.
TEMP_RANGE_C = (-40.0, 125.0)
VDD_RANGE_V = (1.14, 1.26)

# Period jitter, all sources, at each corner's own point (datasheet, "Jitter and phase noise", CI of 83075d8)
JITTER_PS = {"tt": 8.49, "ss": 10.79, "ff": 6.96}


def number(x):
    if not math.isfinite(x):
        raise ParamError(f"{x!r} is not finite")
    return repr(float(x))


def quadratic(temps, values, degree=2):
    """Coefficients c2, c1, c0 of model.loop.poly_in_temp's polynomial."""
    temps = np.asarray(temps, float)
    values = np.asarray(values, float)
    deg = min(degree, len(temps) - 1)
    coefficients = [float(values[0])] if deg == 0 else [float(c) for c in np.polyfit(temps, values, deg)]
    return [0.0] * (3 - len(coefficients)) + coefficients


def check_points(name, values):
    if not 1 <= len(values) <= MAX_POINTS:
        raise ParamError(f"{name} has {len(values)} points, the model holds 1 to {MAX_POINTS}")


class Writer:
    def __init__(self):
        self.lines = []

    def put(self, name, value):
        if isinstance(value, bool):
            text = "1'b1" if value else "1'b0"
        elif isinstance(value, int):
            text = str(value)
        else:
            text = number(value)
        self.lines.append(f"      {name} = {text};")

    def put_list(self, name, values):
        for k, value in enumerate(values):
            self.put(f"{name}[{k}]", value)


def corner_body(corner, p):
    out = Writer()

    # SCALARS
    out.put("vdd_nominal", p["vdd"])
    out.put("n_div", int(p["n_div"]))
    out.put("c_f", p["c_f"])
    out.put("a_pole", p["a"])
    out.put("sample_phase", p["sample_phase"])
    out.put("delay", p["delay"])
    out.put("pre_kick_v", p["pre_kick_v"])
    out.put("vi_startup_s", p["vi_startup_s"])
    out.put("div_min_hz", p["div_min_hz"])
    out.put("stopped_step_s", p["stopped_step_s"])
    out.put("ring_dead", bool(p.get("ring_dead", False)))
    out.put("jitter_rms_s", JITTER_PS[corner] * 1e-12)
    out.put("temp_min_c", TEMP_RANGE_C[0])
    out.put("temp_max_c", TEMP_RANGE_C[1])
    out.put("vdd_min_v", VDD_RANGE_V[0])
    out.put("vdd_max_v", VDD_RANGE_V[1])

    # OTA
    ota = p["ota"]
    out.put_list("gm_poly", quadratic(ota["temps"], ota["gm_s"], degree=1))
    out.put("isat_a", float(ota.get("isat_a") or 0.0))
    gain_db = np.asarray(ota["gain_db"], float)
    if gain_db.ndim == 1:
        gain_db = gain_db[np.newaxis, :]
        gain_temps = [27.0]
    else:
        gain_temps = ota["gain_temps"]
    check_points("ota.gain_vcntrl", ota["gain_vcntrl"])
    out.put("gain_points", len(ota["gain_vcntrl"]))
    out.put_list("gain_vcntrl", ota["gain_vcntrl"])
    for k in range(gain_db.shape[1]):
        out.put_list(f"gain_poly[{k}]", quadratic(gain_temps, gain_db[:, k]))

    # BALANCE LAW
    law = p["balance_law"]
    out.put_list("vbench_poly", quadratic(law["temps"], law["vcntrl"]))
    out.put_list("r0_poly", quadratic(law["temps"], law["r0"]))
    out.put_list("r1_poly", quadratic(law["temps"], law["r1"]))
    out.put_list("r2_poly", quadratic(law["temps"], law["r2"]) if "r2" in law else [0.0] * 3)
    out.put("cs_base", law["cs_base"])
    out.put("t_ref", law["t_ref"])
    out.put("supply_per_v", law.get("supply_per_v", 0.0))
    out.put("tc_scale", p.get("tc_scale", 1.0))
    out.put("cs_scale", p.get("cs_scale", 1.0))
    out.put_list("rp_gain", p["rp_gain"])

    # STANDBY
    droop = p["standby_droop_v_per_s"]
    check_points("standby_droop_v_per_s.temps", droop["temps"])
    out.put("droop_points", len(droop["temps"]))
    out.put_list("droop_temps", droop["temps"])
    out.put_list("droop_rate", droop["rate"])
    wake = p.get("standby_wake")
    out.put("has_wake", wake is not None)
    if wake is not None:
        check_points("standby_wake.temps", wake["temps"])
        out.put("wake_points", len(wake["temps"]))
        out.put_list("wake_temps", wake["temps"])
        out.put_list("stop_kick_v", wake["stop_kick_v"])
        out.put_list("drift_v_per_s", wake["drift_v_per_s"])
        out.put_list("restart_step_v", wake["restart_step_v"])

    # RING
    # A level that the ring missed at some temperatures is fitted to the others and used at most
    # 5 C beyond them; ring_temp_lo > ring_temp_hi marks a level with no point at all.
    ring = p["ring"]
    temps = np.asarray(ring["temps"], float)
    check_points("ring.vcntrl", ring["vcntrl"])
    out.put("ring_vdd", ring["vdd"])
    out.put("ring_levels", len(ring["vcntrl"]))
    out.put_list("ring_vcntrl", ring["vcntrl"])
    for band in range(4):
        f = np.asarray(ring["f_hz"][band], float)
        for k in range(f.shape[1]):
            ok = np.isfinite(f[:, k])
            index = f"[{band}][{k}]"
            if ok.any():
                out.put_list(f"ring_poly{index}", quadratic(temps[ok], f[ok, k]))
                out.put(f"ring_temp_lo{index}", float(temps[ok].min() - 5))
                out.put(f"ring_temp_hi{index}", float(temps[ok].max() + 5))
            else:
                out.put_list(f"ring_poly{index}", [0.0] * 3)
                out.put(f"ring_temp_lo{index}", 1.0)
                out.put(f"ring_temp_hi{index}", 0.0)
    return out.lines


def render(sources):
    lines = [f"// Generated by `{COMMAND}` from "
             + ", ".join(str(path.relative_to(ROOT)) for path in sources.values()) + "; do not edit.",
             "// Included in the body of nowvane_analog, whose variables it sets.",
             "",
             "task automatic load_corner(input string name);"]
    for k, (corner, path) in enumerate(sources.items()):
        lines.append(f"  {'if' if k == 0 else 'else if'} (name == \"{corner}\")")
        lines.append("    begin")
        lines += corner_body(corner, load_params(path))
        lines.append("    end")
    lines += ["  else",
              f"    $fatal(1, \"nowvane_analog: unknown corner '%s', the model has {', '.join(sources)}\", name);",
              "endtask", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cases", type=Path, default=ROOT / "tests" / "cases")
    parser.add_argument("--out", type=Path, default=OUT)
    args = parser.parse_args()
    sources = {corner: args.cases / f"model_{corner}.json" for corner in CORNERS}
    try:
        text = render(sources)
    except (ParamError, KeyError, ValueError) as error:
        sys.exit(f"sv_params: {error}")
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
