#!/usr/bin/env python3
"""Parameter set of the loop model at one corner for the logic bench."""
import argparse
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

from model import LoopModel, ParamError, balance_frequency, fit, save_params  # noqa: E402
from model.analysis import AnalysisError, dynamics, ramp_drift_pct, settling_time, step_response  # noqa: E402
from blocks import F_TARGET, TC_TEMPS, TRIM_TEMP  # noqa: E402
from spice_run import extracted_cells  # noqa: E402


def calibrate(p):
    """Calibration's three steps on the model."""
    # band
    m = LoopModel(p, temp_c=TRIM_TEMP, keep_trace=False)
    vpre = m.vdd / 2
    fast_enough = [b for b in range(4) if m.f_ring(vpre, b) >= F_TARGET]
    if not fast_enough:
        raise AnalysisError("no band reaches 64 MHz at VPRE")
    band = max(fast_enough)

    # TC trim
    def slope(rn):
        lo, hi = (balance_frequency(p, rn, 64, T) for T in TC_TEMPS)
        return (hi - lo) / ((hi + lo) / 2) / (TC_TEMPS[1] - TC_TEMPS[0])

    slopes = np.array([slope(rn) for rn in range(256)])
    if slopes[0] * slopes[-1] > 0:
        raise AnalysisError("TC slopes at R_N codes 0 and 255 share a sign")
    rn = int(np.argmin(np.abs(slopes)))

    # C_S
    f = np.array([balance_frequency(p, rn, cs, TRIM_TEMP) for cs in range(128)])
    cs = int(np.argmin(np.abs(f - F_TARGET)))
    return band, rn, cs, slopes


def figures(p, corner):
    # codes
    band, rn, cs, slopes = calibrate(p)
    out = dict(band=band, rn=rn, cs=cs, tc_slope_rn0_ppm=slopes[0] * 1e6, tc_slope_rn255_ppm=slopes[-1] * 1e6,
               tc_slope_trim_ppm=slopes[rn] * 1e6)

    # small signal at three temperatures
    for temp in (-40.0, TRIM_TEMP, 125.0):
        d = dynamics(p, band, rn, cs, temp)
        key = f"{temp:g}c".replace("-", "m")
        out.update({f"f_bal_{key}_mhz": d["f_bal_hz"] / 1e6, f"vcntrl_{key}_v": d["vcntrl_v"],
                    f"kvco_{key}_mhz_per_v": d["kvco_hz_per_v"] / 1e6, f"k_i_{key}": d["ki"],
                    f"bw_{key}_khz": d["bw_hz"] / 1e3, f"pm_{key}_deg": d["pm_deg"]})
        if not d["stable"]:
            raise AnalysisError(f"the sampled loop is unstable at {temp:g} C")

    # C_S step of 8 codes
    t, f, f0 = step_response(p, band, rn, cs, TRIM_TEMP, step=8, span_s=20e-6)
    final = f[-1]
    out["step8_df_pct"] = (final / f0 - 1) * 100
    out["step8_settle_us"] = settling_time(t, f, final, tol=0.1 * abs(final - f0) / final) * 1e6
    out["step8_overshoot_pct"] = float(np.max((f - final) / (f0 - final) * -100)) if final != f0 else 0.0

    # temperature ramp
    drift, lag = ramp_drift_pct(p, band, rn, cs)
    out["ramp_drift_pct"] = drift
    out["ramp_lag_pct"] = lag
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--corner", required=True, choices=["tt", "ss", "ff"])
    ap.add_argument("--data", help="measured data of scripts/blocks.py (default: measure now)")
    ap.add_argument("--out", default=None)
    a = ap.parse_args(argv)
    try:
        if a.data:
            data = json.loads(Path(a.data).read_text())
        else:
            import bench
            import blocks
            from spice_run import CORNERS
            c = CORNERS[a.corner]
            runs = ROOT / "build" / "runs" / f"blocks_{a.corner}"
            data = blocks.measure_corner(a.corner, c["temp"], c["vdd"], runs)
            # the short wake's terms at the hot end, where the droop is largest
            data["standby_wake"] = bench.standby_wake(blocks.Point(a.corner, 125.0, c["vdd"], runs / "wake"))
        if data.get("corner") != a.corner:
            raise ParamError(f"the measured data are of corner {data.get('corner')}, not {a.corner}")
        p = fit(data)
        figs = figures(p, a.corner)
        p["figures"] = figs
    except (ParamError, AnalysisError, RuntimeError, OSError, ValueError) as err:
        print(f"FAILED: {err}")
        return 1
    out = Path(a.out or ROOT / "tests" / "cases" / f"model_{a.corner}.json")
    cmd = f"python3 scripts/model_cases.py --corner {a.corner}"
    if extracted_cells():
        cmd = "make cases"
    if a.data:
        cmd += f" --data {a.data}` on the output of `python3 scripts/blocks.py --corner {a.corner}"
    save_params(p, out, generated_by=cmd)
    for k, v in figs.items():
        print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
