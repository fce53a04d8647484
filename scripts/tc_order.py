#!/usr/bin/env python3
import argparse
import json
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

import blocks  # noqa: E402
from blocks import CS_MID, TC_TEMPS, BenchError, Point, balance  # noqa: E402
from model import ParamError, load_params  # noqa: E402
from model.analysis import AnalysisError, lock_point  # noqa: E402
from spice_run import CORNERS, SpiceError  # noqa: E402

SHIFT_LIMIT = 5.0         # ppm/C between the trim's slope and the final one (finding D12)
RN_SPAN = 16              # R_N codes either side of the trimmed one for the model's slope per code

# Each slope here is a difference of two balance runs 85 C apart, so 5 ppm/C is 0.04% of frequency.
# Runs at ss clocked 0.11 to 0.17% from balance gave results 0.002 to 0.05% away from those of runs
# clocked at those results. Every run is therefore clocked within 0.01% of the balance it gives, not
# the bench's usual 0.5%, and may take more tries to get there.
CLOCK_TOL = 1e-4
BAL_TRIES = 6

# After the bench's 10 periods the V-I converter's SENSE still moved 0.1 mV a period at C_S 22, and
# those runs came out up to 0.06% low against runs of 24 periods, whose SENSE and V_H are flat over
# their last eight periods.
PERIODS = 24

# CASES
# name: C_S code, and the C_S code whose lock voltage V_CNTRL is held at
CASES = {
    "trim": ("mid", "mid"),                 # what the TC trim sees, before the C_S search
    "final": ("final", "final"),            # what the trimmed part runs at
    "cs_mid_v_final": ("mid", "final"),     # offset alone, at the trim's C_S
    "cs_final_v_mid": ("final", "mid"),     # offset alone, at the final C_S
}


def log(msg):
    print(f"# {msg}", file=sys.stderr, flush=True)


def slope_ppm(f0, f85):
    return (f85 - f0) / ((f85 + f0) / 2) / (TC_TEMPS[1] - TC_TEMPS[0]) * 1e6


def read_figures(path):
    figs = {}
    for line in Path(path).read_text().splitlines():
        name, sep, value = line.partition(" = ")
        if sep and not line.startswith("#"):
            try:
                figs[name.strip()] = float(value)
            except ValueError:
                raise ValueError(f"{path}: no number in the line {line!r}")
    return figs


def read_model(folder):
    """Fitted model and the RTL calibration's codes of one model point."""
    folder = Path(folder)
    params = load_params(folder / "model_params.json")
    codes = json.loads((folder / "calibration.json").read_text())
    for key in ("band", "rn", "cs", "err_range", "err_ref", "err_div"):
        if key not in codes:
            raise BenchError(f"{folder / 'calibration.json'} gives no {key}")
    flags = [k for k in ("err_range", "err_ref", "err_div") if codes[k]]
    if flags:
        raise BenchError(f"the calibration in {folder} ended in {', '.join(flags)}")
    return params, codes


def use_model_netlist(folder):
    """Run on the header and netlist that the model was fitted on, where its folder keeps them.

    A sign-off point's folder holds both (with the extracted FVC core); a standalone model run
    leaves none, and the corner's own header and spice/ are used."""
    header, netlist = Path(folder) / "header.spice", Path(folder) / "cells.spice"
    if os.environ.get("SIGNOFF_HEADER"):
        return os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    if header.exists() and netlist.exists():
        os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"] = str(header), str(netlist)
        return str(header), str(netlist)
    return "standalone", "spice/"


def model_slope_per_code(params, band, rn, cs):
    """The model's TC slope change for one R_N code, from codes RN_SPAN either side."""
    lo, hi = max(rn - RN_SPAN, 0), min(rn + RN_SPAN, 255)
    slopes = []
    for code in (lo, hi):
        f0, f85 = (lock_point(params, band, code, cs, T)["f_bal_hz"] for T in TC_TEMPS)
        slopes.append(slope_ppm(f0, f85))
    return (slopes[1] - slopes[0]) / (hi - lo)


def tree_state():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--", "benches", "spice", "scripts", "model"],
                           cwd=ROOT, capture_output=True, text=True)
    return head.stdout.strip() or "unknown", len(dirty.stdout.splitlines())


def main(argv=None):
    ap = argparse.ArgumentParser(description="Finding D12: the trimmed R_N's TC slope at the trim's C_S "
                                             "and V_CNTRL against the final ones, from balance runs at 0 and 85 C.")
    ap.add_argument("--model", required=True, help="folder with model_params.json and calibration.json")
    ap.add_argument("--corner", choices=sorted(CORNERS), default="ss")
    ap.add_argument("--dir", help="run folder (default: build/runs/tc_order_CORNER)")
    ap.add_argument("--workers", type=int, default=2)
    ap.add_argument("--periods", type=int, default=PERIODS, help="FVC periods of a balance run's first try")
    ap.add_argument("--clocks", help="first clocks from an earlier run's printout (NAME_mhz lines)")
    a = ap.parse_args(argv)
    run_dir = Path(a.dir or ROOT / "build" / "runs" / f"tc_order_{a.corner}").resolve()
    blocks.CLOCK_TOL, blocks.BAL_TRIES = CLOCK_TOL, BAL_TRIES
    blocks.STANDARD = dict(blocks.STANDARD, periods=a.periods)
    t_start = time.time()

    # model, codes and netlist
    try:
        params, codes = read_model(a.model)
    except (ParamError, BenchError, OSError, json.JSONDecodeError) as err:
        print(f"FAILED: {err}")
        return 1
    if params["corner"] != a.corner:
        print(f"FAILED: the model in {a.model} is of corner {params['corner']}, not {a.corner}")
        return 1
    header, netlist = use_model_netlist(a.model)
    head, dirty = tree_state()
    log(f"tree {head} ({dirty} changed files in benches, spice, scripts, model); header {header}; netlist {netlist}")
    band, rn = codes["band"], codes["rn"]
    cs_codes = {"mid": CS_MID, "final": codes["cs"]}
    vdd = params["vdd"]

    # lock points of the model
    try:
        lock = {(k, T): lock_point(params, band, rn, cs, T) for k, cs in cs_codes.items() for T in TC_TEMPS}
        per_code = model_slope_per_code(params, band, rn, CS_MID)
    except AnalysisError as err:
        print(f"FAILED: {err}")
        return 1

    # first clocks, the model's unless an earlier run gives them
    runs = [(name, T) for name in CASES for T in TC_TEMPS]
    first = {key: lock[(CASES[key[0]][0], key[1])]["f_bal_hz"] for key in runs}
    if a.clocks:
        try:
            earlier = read_figures(a.clocks)
        except (OSError, ValueError) as err:
            print(f"FAILED: {err}")
            return 1
        for name, T in runs:
            tag = f"{name}_{T:g}c_mhz"
            if tag not in earlier:
                print(f"FAILED: {a.clocks} gives no {tag}")
                return 1
            first[(name, T)] = earlier[tag] * 1e6

    # balance runs, each in a folder of its own
    def run(k):
        name, T = runs[k]
        cs_key, v_key = CASES[name]
        vcn = lock[(v_key, T)]["vcntrl_v"]
        worker = Point(a.corner, T, vdd, run_dir / f"{name}_{T:g}C")
        t0 = time.time()

        # The model's G_m stands in where a run clocked this close to balance moves V_H too little
        # to show its own.
        f, info = balance(worker, rn, cs_codes[cs_key], T, lock[(cs_key, T)]["gm_s"], vcn, f_clk=first[(name, T)])
        info["spice_runs"] = worker.n
        log(f"{name} {T:g} C: {f / 1e6:.5f} MHz at V_CNTRL {vcn:.4f} V in {(time.time() - t0) / 60:.1f} min, "
            f"{worker.n} runs")
        return f, vcn, info

    results, failed = {}, []
    with ThreadPoolExecutor(max_workers=a.workers) as pool:
        futures = {runs[k]: pool.submit(run, k) for k in range(len(runs))}
        for key, fut in futures.items():
            try:
                results[key] = fut.result()
            except (SpiceError, BenchError) as err:
                failed.append(f"{key[0]} at {key[1]:g} C: {err}")

    # figures of each run
    print(f"band = {band}")
    print(f"rn_code = {rn}")
    print(f"cs_mid_code = {CS_MID}")
    print(f"cs_final_code = {codes['cs']}")
    print(f"first_periods = {a.periods}")
    for (name, T), (f, vcn, info) in results.items():
        cs_key = CASES[name][0]
        tag = f"{name}_{T:g}c"
        print(f"{tag}_mhz = {f / 1e6:.5f}")
        print(f"{tag}_model_mhz = {lock[(cs_key, T)]['f_bal_hz'] / 1e6:.5f}")
        print(f"{tag}_vcntrl_v = {vcn:.4f}")
        print(f"{tag}_clock_off_pct = {(info['f_clk'] / f - 1) * 100:+.4f}")
        print(f"{tag}_iout_na = {info['i_last'] * 1e9:.2f}")
        print(f"{tag}_gm_us = {info['gm'] * 1e6:.3f}")
        print(f"{tag}_gm_in_situ = {int(info['gm_in_situ'] is not None)}")
        print(f"{tag}_periods = {info['periods']}")
        print(f"{tag}_spice_runs = {info['spice_runs']}")
    for T in TC_TEMPS:
        dv = lock[("mid", T)]["vcntrl_v"] - lock[("final", T)]["vcntrl_v"]
        print(f"vcntrl_mid_minus_final_{T:g}c_mv = {dv * 1e3:.1f}")
    if failed:
        for line in failed:
            print(f"FAILED: {line}")
        return 1

    # slopes and their differences
    slope = {name: slope_ppm(results[(name, TC_TEMPS[0])][0], results[(name, TC_TEMPS[1])][0]) for name in CASES}
    for name in CASES:
        print(f"{name}_slope_ppm_per_c = {slope[name]:.3f}")
    shift = slope["final"] - slope["trim"]
    print(f"order_shift_ppm_per_c = {shift:.3f}")
    print(f"offset_shift_cs_mid_ppm_per_c = {slope['cs_mid_v_final'] - slope['trim']:.3f}")
    print(f"offset_shift_cs_final_ppm_per_c = {slope['final'] - slope['cs_final_v_mid']:.3f}")
    print(f"cs_shift_v_final_ppm_per_c = {slope['final'] - slope['cs_mid_v_final']:.3f}")
    print(f"model_slope_per_rn_code_ppm_per_c = {per_code:.4f}")
    # chosen code minus the one that zeroes the final slope
    print(f"rn_bias_codes = {shift / per_code:.2f}")
    print(f"coarse_cs_step_first = {int(abs(shift) > SHIFT_LIMIT)}")
    print(f"minutes = {(time.time() - t_start) / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
