#!/usr/bin/env python3
import argparse
import json
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

import jitter  # noqa: E402
from cost import cpu_minutes  # noqa: E402
import loop_run  # noqa: E402
from area import AreaError, areas  # noqa: E402
from blocks import (F_TARGET, N_DIV, OTA_FIGURES, PASS_GATE_C, RP_TEMPS, TRIM_TEMP, BenchError, Point,  # noqa: E402
                    balance, last_nodes, measure_corner, measure_decay, measure_ring, ota_on_bias, ring_lock)
from measure import box_tc_ppm  # noqa: E402
from measure.frequency import MeasureError, edges  # noqa: E402
from measure.step import step_error_pct  # noqa: E402
from measure.wake import wake_cycles  # noqa: E402
from model import LoopModel, ParamError, balance_frequency, fit, save_params  # noqa: E402
from model.analysis import (AnalysisError, dynamics, integrator_gain, lock_point, loop_gain,  # noqa: E402
                            loop_response, ramp_drift_pct, step_response, vcntrl_at)
from model.fit import SAMPLE_PHASE, delay_of_lag  # noqa: E402
import spice_run  # noqa: E402
from spice_run import CORNERS, SpiceError, extracted_cells, mismatch_sample  # noqa: E402

TC_SWEEP = (-40.0, -12.5, 15.0, 27.0, 57.5, 90.0, 125.0)
SUPPLY_SWEEP = (1.14, 1.26)
SUPPLY_RESOLUTION = 0.05  # %/V, the supply figure's own error at most (D16)
BALANCE_WORKERS = 3        # ngspice runs at once for the TC and supply points of one model point
STEP_LSB = 8
ANCHOR_TRIES = 3
START_ERROR = 0.01        # the closed loop starts 1% fast of lock
T_MEAS = 3.0e-6           # settled by then from the start: V_H dips 30 mV at the first periods (F39), and
                          # the loop is back within 0.05% of lock by 3 us at tt 27 C (F65)
T_WINDOW = 1.0e-6         # measured window, ended by the +8 LSB C_S step at the first PH2 after it
T_AFTER = 2.0e-6          # the step's response, about eight loop time constants at 200 kHz

# SETTLING (D8)
# The window is read only when the frequency of its second half is within 0.1% of its first half's.
# Otherwise the loop is run again with the window one window later, at most twice, and then the
# bench fails.
SETTLE_MAX_PCT = 0.1
SETTLE_EXTENSIONS = 2


# ---------------------------------------------------------------- MODEL AND CALIBRATION

def fitted_model(pt, states=None, rp_temps=(TRIM_TEMP,)):
    """The block benches of this corner, fitted into the model's parameter set."""
    t0 = time.time()
    data = measure_corner(pt.corner, pt.temp, pt.vdd, pt.dir / "blocks", states, rp_temps)
    params = fit(data)
    save_params(params, pt.dir / "model_params.json")
    print(f"fit_minutes = {(time.time() - t0) / 60:.2f}")
    return params


def calibrate(pt, params_file="model_params.json", name="calibration"):
    """The RTL's calibration under cocotb and Icarus, around the model fitted in this run."""
    t0 = time.time()
    out = pt.dir / f"{name}.json"
    cmd = [sys.executable, str(ROOT / "scripts" / "logic_bench.py"), "calibrate",
           "--params", str(pt.dir / params_file), "--out", str(out)]
    env = dict(os.environ, SIGNOFF_DIR=str(pt.dir / f"logic_{name}"))
    proc = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True, env=env)
    (pt.dir / f"{name}.log").write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0 or not out.exists():
        raise BenchError(f"the RTL calibration did not run (exit {proc.returncode}); "
                         f"see {pt.dir / f'{name}.log'}")
    codes = json.loads(out.read_text())
    for key in ("band", "rn", "cs", "rp", "t_enable_us", "t_run_alone_us", "t_cold_start_us",
                "t_cold_start_after_reset_us", "err_range", "err_ref", "err_div"):
        if key not in codes:
            raise BenchError(f"the RTL calibration gave no {key}")
    flags = [k for k in ("err_range", "err_ref", "err_div") if codes[k]]
    if flags:
        raise BenchError(f"the RTL calibration ended in {', '.join(flags)}")
    print(f"band = {codes['band']}")
    print(f"rn_code = {codes['rn']}")
    print(f"cs_code = {codes['cs']}")
    print(f"rp_code = {codes['rp']}")
    print(f"calibration_minutes = {(time.time() - t0) / 60:.2f}")
    return codes


def balance_at(pt, params, codes, temp, vdd=None, fine=False, start=None, f_clk=None):
    """Balance frequency with the trimmed codes, V_CNTRL held at the ring's lock voltage (D2). The
    clock is the model's balance unless f_clk is given."""
    lock = lock_point(params, codes["band"], codes["rn"], codes["cs"], temp, vdd, rp=codes["rp"])

    # A rerun at another clock moves V_CNTRL to the ring's voltage for that clock (F67).
    def vcn_of(f):
        return vcntrl_at(params, codes["band"], f, temp, vdd)

    f_clk = f_clk or lock["f_bal_hz"]
    return balance(pt, codes["rn"], codes["cs"], temp, lock["gm_s"], vcn_of(f_clk), f_clk=f_clk, vdd=vdd,
                   vcn_of=vcn_of, fine=fine, start=start, rp=codes["rp"])


def anchored(pt, params, codes, states):
    """The model scaled to a balance run at the calibrated codes, 27 C, and the RTL's calibration
    around it.

    The chip's own calibration counts its own clock. Here the RTL counts the model, whose balance law
    is fitted at C_S 64 and 104 and read 0.02 to 0.11% off at the codes that it found, more than the
    R_P trim's ±0.1% target allows. One balance run at those codes sets the model's absolute scale
    there, and the searches run again against it. A C_S code that then moves lands on a step of the
    bank that the law does not hold to 0.1% (F98), so the anchor moves with it, ANCHOR_TRIES times
    at most."""
    fitted = params
    anchors = {}              # codes -> (balance frequency of the anchor run, the model scaled there)
    for attempt in range(1, ANCHOR_TRIES + 1):
        worker = Point(pt.corner, pt.temp, pt.vdd, pt.dir / f"anchor_{attempt}")
        f_run, _ = balance_at(worker, fitted, codes, TRIM_TEMP, start=nearest_state(states, TRIM_TEMP, codes["rn"]))
        f_fit = balance_frequency(fitted, codes["rn"], codes["cs"], TRIM_TEMP, pt.vdd, codes["rp"])
        scale = f_run / f_fit
        law = dict(fitted["balance_law"])
        for key in ("r0", "r1", "r2"):
            law[key] = [r / scale for r in law[key]]
        params = dict(fitted, balance_law=law)
        name = f"anchored_{attempt}"
        save_params(params, pt.dir / f"model_params_{name}.json")
        print(f"anchor_{attempt}_codes = {codes['band']} {codes['rn']} {codes['cs']} {codes['rp']}")
        print(f"anchor_{attempt}_bal_mhz = {f_run / 1e6:.5f}")
        print(f"anchor_{attempt}_fit_err_pct = {(f_fit / f_run - 1) * 100:.4f}")
        key = tuple(codes[k] for k in ("band", "rn", "cs", "rp"))
        anchors[key] = (f_run, params, codes)
        codes = calibrate(pt, f"model_params_{name}.json", f"calibration_{name}")
        moved = tuple(codes[k] for k in ("band", "rn", "cs", "rp"))
        if moved[:3] == key[:3]:
            break

        # A search that returns to codes anchored before would cycle between two steps of the bank
        # that the law does not hold (F98). Both were measured, so the one whose balance is nearer
        # 64 MHz is kept with the model scaled there.
        if any(moved[:3] == k[:3] for k in anchors):
            f_run, params, codes = nearest_anchor(anchors.values())
            print(f"anchor_cycle_kept = {codes['band']} {codes['rn']} {codes['cs']} {codes['rp']}")
            break
    print(f"anchor_runs = {attempt}")
    return params, codes


def nearest_anchor(anchors):
    """The anchor, (balance frequency, parameters, codes), whose balance run is nearest 64 MHz."""
    return min(anchors, key=lambda a: abs(a[0] - F_TARGET))


def nearest_state(states, temp, rn):
    """The end state of the block run nearest in temperature, then in R_N code: every node."""
    _, _, state = min(states, key=lambda s: (abs(s[0] - temp), abs(s[1] - rn)))
    return state


def supply_terms(lo, hi):
    """Supply sensitivity, its resolution and its split, from the balance runs at the two supply ends.

    F goes as SENSE/V_H at balance, and the OTA takes SENSE as its reference. The OTA term is what its
    offset (V_H at balance less SENSE) takes off as a share of SENSE, and the rest is the FVC, the
    current mirror and the switches. The V-I term is what the V-I converter's offset (SENSE less
    VREF) would add against VREF; it is printed beside the others and is not part of F."""
    (f_lo, i_lo), (f_hi, i_hi) = lo, hi
    dv = SUPPLY_SWEEP[1] - SUPPLY_SWEEP[0]
    f_mid = (f_hi + f_lo) / 2
    sens = (f_hi - f_lo) / f_mid / dv * 100
    resolution = (i_lo["resolution_hz"] + i_hi["resolution_hz"]) / f_mid / dv * 100

    def share(info, x, ref):
        return np.log(info[x] / info[ref])

    vi = (share(i_hi, "sense", "vref") - share(i_lo, "sense", "vref")) / dv * 100
    ota = -(share(i_hi, "vh_bal", "sense") - share(i_lo, "vh_bal", "sense")) / dv * 100
    print(f"f_bal_1v14_mhz = {f_lo / 1e6:.5f}")
    print(f"f_bal_1v26_mhz = {f_hi / 1e6:.5f}")
    for name, info in (("1v14", i_lo), ("1v26", i_hi)):
        print(f"vi_offset_{name}_mv = {(info['sense'] - info['vref']) * 1e3:.4f}")
        print(f"ota_offset_{name}_mv = {(info['vh_bal'] - info['sense']) * 1e3:.4f}")
        print(f"bal_runs_{name} = {info['runs']}")
    print(f"supply_signed_pct_per_v = {sens:.4f}")
    print(f"supply_pct_per_v = {abs(sens):.4f}")
    print(f"supply_resolution_pct_per_v = {resolution:.4f}")
    print(f"supply_ota_pct_per_v = {ota:.4f}")
    print(f"supply_rest_pct_per_v = {sens - ota:.4f}")
    print(f"supply_vi_pct_per_v = {vi:.4f}")
    if resolution > SUPPLY_RESOLUTION:
        raise BenchError(f"the supply figure's resolution {resolution:.3f} %/V is over {SUPPLY_RESOLUTION} %/V")
    return dict(sens=sens, resolution=resolution, ota=ota, rest=sens - ota, vi=vi)


def bench_model(pt, args):
    t_start = time.time()
    table = areas()     # fvc_core and ring as drawn, the other cells estimated from their devices
    states = []
    # The R_P trim's TC shift across its codes is read at the corners, not in the samples.
    params = fitted_model(pt, states, (TRIM_TEMP,) if mismatch_sample() else RP_TEMPS)
    codes = calibrate(pt)

    # The TC and supply runs are independent: a few at once, each in a run folder of its own. A
    # supply end at the corner's own supply is the TC run at the trim temperature, clocked as finely.
    # A mismatch sample at a corner that args.tc_sample_corners leaves out runs the trim temperature
    # only, because no TC row reads it.
    sweep = TC_SWEEP
    if mismatch_sample() and args.tc_sample_corners is not None and pt.corner not in args.tc_sample_corners.split(","):
        sweep = (TRIM_TEMP,)
        print(f"# TC sweep left out: a mismatch sample at {pt.corner}, and TC rows read samples at "
              f"{args.tc_sample_corners} only", file=sys.stderr)
    points = [(T, None) for T in sweep]
    ends = []
    for v in SUPPLY_SWEEP:
        if abs(v - pt.vdd) < 1e-6:
            ends.append(sweep.index(TRIM_TEMP))
        else:
            ends.append(len(points))
            points.append((TRIM_TEMP, v))

    # Each run starts hot from another run's end, the FVC held in its state and the other nodes a
    # first guess for the operating point. From its own operating point a third of the runs found
    # the V-I converter stalled and started from EN instead (F91), and with the FVC's state alone 61
    # of 150 in the CI of 0e1b9f3, each after 16 periods (F93). The trim temperature's run starts
    # from the nearest block run, and each other temperature from the run of the same codes at the
    # next temperature toward the trim, so that a start moves by one step of the sweep and not by
    # the codes as well (F111).
    def run_point(k, prior=None):
        temp, vdd = points[k]
        start = prior.result()[1]["state"] if prior is not None else nearest_state(states, temp, codes["rn"])
        worker = Point(pt.corner, pt.temp, pt.vdd, pt.dir / f"balance_{k}")
        return balance_at(worker, params, codes, temp, vdd, fine=k in ends, start=start)

    # A supply end away from the corner's supply starts from the end of the run at the trim
    # temperature and its balance, the same codes 60 to 120 mV away, so that it needs no clock
    # continuation (F105).
    trim = sweep.index(TRIM_TEMP)

    # The second such end is clocked where the first end's result puts it on a line through the trim
    # temperature's run (F111).
    def run_end(k, first, prior=None):
        temp, vdd = points[k]
        f_first, info = first.result()
        f_clk = f_first
        if prior is not None:
            f_prior = prior[1].result()[0]
            f_clk = f_first + (f_prior - f_first) * (vdd - pt.vdd) / (points[prior[0]][1] - pt.vdd)
        worker = Point(pt.corner, pt.temp, pt.vdd, pt.dir / f"balance_{k}")
        return balance_at(worker, params, codes, temp, vdd, fine=True, start=info["state"], f_clk=f_clk)

    # the two chains of the sweep from the trim temperature outward, taken in turn
    below = sorted((k for k in range(len(sweep)) if sweep[k] < TRIM_TEMP), key=lambda k: -sweep[k])
    above = sorted((k for k in range(len(sweep)) if sweep[k] > TRIM_TEMP), key=lambda k: sweep[k])
    with ThreadPoolExecutor(max_workers=BALANCE_WORKERS) as pool:
        jobs = {trim: pool.submit(run_point, trim)}
        for step in range(max(len(below), len(above))):
            for chain in (below, above):
                if step < len(chain):
                    k = chain[step]
                    jobs[k] = pool.submit(run_point, k, jobs[chain[step - 1]] if step else jobs[trim])
        prior = None
        for k in range(len(sweep), len(points)):
            jobs[k] = pool.submit(run_end, k, jobs[trim], prior)
            prior = (k, jobs[k])
        results = [jobs[k].result() for k in range(len(points))]
    f_points = [f for f, _ in results]

    # TC by the box method after trim
    f_tc = f_points[:len(sweep)]
    for T, f in zip(sweep, f_tc):
        print(f"f_bal_{T:g}c_mhz = {f / 1e6:.5f}")
    if sweep == TC_SWEEP:
        print(f"tc_ppm = {box_tc_ppm(TC_SWEEP, f_tc):.3f}")
        print(f"tc_resolution_ppm = {max(i['resolution_hz'] / f for f, i in results[:len(TC_SWEEP)]) * 1e6:.1f}")
    print(f"balance_runs = {sum(i['runs'] for _, i in results)}")

    # supply sensitivity after trim, 1.14 to 1.26 V at 27 C
    supply_terms(results[ends[0]], results[ends[1]])

    # the fitted loop at this corner's temperature
    dyn = dynamics(params, codes["band"], codes["rn"], codes["cs"], pt.temp, rp=codes["rp"])
    print(f"k_i = {dyn['ki']:.4f}")
    print(f"bw_khz = {dyn['bw_hz'] / 1e3:.2f}")
    print(f"pm_deg = {dyn['pm_deg']:.2f}")
    print(f"t_enable_us = {codes['t_enable_us']:.2f}")
    for key in ("t_run_alone_us", "t_cold_start_us", "t_cold_start_after_reset_us"):
        print(f"{key} = {codes[key]:.2f}")

    # Period jitter at this corner's lock, an estimate (the ring's impulse sensitivity and .noise, and
    # the in-band sources' .noise, through the fitted loop). The jitter row holds the corners only, so
    # a mismatch sample leaves it out.
    if mismatch_sample():
        print("# jitter estimate left out: a mismatch sample, which no jitter row reads", file=sys.stderr)
    else:
        lock = lock_point(params, codes["band"], codes["rn"], codes["cs"], pt.temp, rp=codes["rp"])
        loop = dict(gain=lambda z: loop_gain(params, dyn["ki"], z), ki=dyn["ki"], a=params["a"],
                    fs=dyn["f_bal_hz"] / N_DIV, bw_hz=dyn["bw_hz"])
        jitter.estimate(pt, codes, lock["vcntrl_v"], loop, F_TARGET)

    drift, lag = ramp_drift_pct(params, codes["band"], codes["rn"], codes["cs"], rp=codes["rp"])
    print(f"ramp_drift_pct = {drift:.4f}")
    print(f"ramp_lag_pct = {lag:.4f}")

    for cell, (source, um2) in table.items():
        print(f"area_{cell}_{source}_um2 = {um2:.0f}")
    print(f"area_um2 = {sum(um2 for _, um2 in table.values()):.0f}")
    print(f"minutes = {(time.time() - t_start) / 60:.2f}")


# ---------------------------------------------------------------- CLOSED LOOP

def model_step(params, codes, band, temp, vdd, index):
    """The model's frequency per FVC period around the same +8 LSB step, from lock: before the step
    its lock frequency, then one value a period from the step on."""
    n_after = int(index.max()) + 1
    t, f, f0 = step_response(params, band, codes["rn"], codes["cs"], temp, step=STEP_LSB,
                             span_s=(n_after + 2) * N_DIV / F_TARGET * 1.2, vdd=vdd, rp=codes["rp"])
    after = f[t > 0]
    if len(after) < n_after:
        raise BenchError(f"the model's step response has {len(after)} periods, not {n_after}")
    return np.array([f0 if k < 0 else after[k] for k in index])


def bench_loop(pt, args):
    t_start = time.time()
    states = []
    params = fitted_model(pt, states)
    codes = calibrate(pt)
    params, codes = anchored(pt, params, codes, states)
    band = codes["band"] + args.band_step
    if not 0 <= band <= 3:
        raise BenchError(f"band {band} does not exist")
    print(f"band_run = {band}")
    lock = lock_point(params, band, codes["rn"], codes["cs"], pt.temp, rp=codes["rp"])
    dyn = dynamics(params, band, codes["rn"], codes["cs"], pt.temp, rp=codes["rp"])
    print(f"vcntrl_pred_v = {lock['vcntrl_v']:.4f}")
    print(f"kvco_mhz_per_v = {lock['kvco_hz_per_v'] / 1e6:.2f}")
    print(f"k_i = {dyn['ki']:.4f}")
    print(f"ota_gain_db = {LoopModel(params, temp_c=pt.temp).gain(lock['vcntrl_v']):.2f}")
    # the ring runs faster below the lock voltage
    if args.start_droop_mv is None:
        vc0 = lock["vcntrl_v"] - START_ERROR * lock["f_bal_hz"] / lock["kvco_hz_per_v"]
    else:
        vc0 = lock["vcntrl_v"] - args.start_droop_mv * 1e-3
    print(f"vcntrl_start_v = {vc0:.4f}")
    cs_after = codes["cs"] + STEP_LSB
    if cs_after > 127:
        raise BenchError(f"C_S code {codes['cs']} has no room for a +{STEP_LSB} LSB step")
    blocks_min = (time.time() - t_start) / 60

    # closed loop, its window moved on while it drifts
    t_meas = args.t_meas_us * 1e-6
    for extension in range(args.extensions + 1):
        r = loop_run.run(pt, band, codes["rn"], codes["cs"], vc0, cs_after, t_meas, t_meas + T_WINDOW,
                         args.t_after_us * 1e-6, rp=codes["rp"])
        log_drift = f"window {t_meas * 1e6:.2f} to {(t_meas + T_WINDOW) * 1e6:.2f} us, drift {r['drift_pct']:+.4f}%"
        print(f"# {log_drift}", file=sys.stderr, flush=True)
        if abs(r["drift_pct"]) <= SETTLE_MAX_PCT:
            break
        if extension < args.extensions:
            t_meas += T_WINDOW
    print(f"settle_window_us = {t_meas * 1e6:.2f}")
    print(f"settle_extensions = {extension}")
    print(f"settle_drift_pct = {r['drift_pct']:.4f}")
    print(f"settle_drift_abs_pct = {abs(r['drift_pct']):.4f}")
    if abs(r["drift_pct"]) > SETTLE_MAX_PCT:
        raise BenchError(f"the closed loop still drifts {r['drift_pct']:+.3f}% within its window after "
                         f"{args.extensions} extensions ({log_drift})")
    for k in ("freq_mhz", "vcntrl_v", "spur_4mhz_dbc", "power_uw", "duty_pct"):
        print(f"{k} = {r[k]:.5g}")
    print(f"f_model_mhz = {lock['f_bal_hz'] / 1e6:.5f}")
    print(f"f_model_err_pct = {(r['freq_mhz'] * 1e6 / lock['f_bal_hz'] - 1) * 100:.4f}")
    print(f"div_ratio = {r['div_ratio']:.4f}")
    print(f"acquire_us = {r['acquire_us']:.3f}")
    print(f"first_count_err_pct = {r['first_count_err_pct']:.4f}")

    # the +8 LSB step against the model
    index, f_meas = r["block_index"], r["block_f"]
    n_before = int(((index < 0) & (index >= -4)).sum())
    f_mod = model_step(params, codes, band, pt.temp, pt.vdd, index)
    step_hz = (balance_frequency(params, codes["rn"], cs_after, pt.temp, pt.vdd, codes["rp"])
               - balance_frequency(params, codes["rn"], codes["cs"], pt.temp, pt.vdd, codes["rp"]))
    try:
        err = step_error_pct(index, f_meas, f_mod, step_hz, n_before)
    except MeasureError as e:
        raise BenchError(f"step comparison: {e}")
    np.savetxt(pt.dir / "step.txt", np.column_stack([index, r["block_t"], f_meas, f_mod]),
               header="index t_s f_transistors_hz f_model_hz")
    print(f"step_hz = {step_hz:.0f}")
    print(f"model_err_pct = {err:.2f}")
    print(f"blocks_minutes = {blocks_min:.2f}")
    print(f"loop_minutes = {r['loop_minutes']:.2f}")
    print(f"loop_sim_us = {r['loop_sim_us']:.2f}")
    print(f"minutes = {(time.time() - t_start) / 60:.2f}")


# ---------------------------------------------------------------- STOP

STOP_T0 = 430e-9                    # the stop runs' common start, before the earliest fall of EN_OUT
STOP_DRIVEN = {"vdd", "en_ring", "en_out", "vc", "b0", "b1"}   # nets that the decks drive


def bench_stop(pt, args):
    """Review case 3: EN_OUT falls at 16 phases of one 64 MHz period, EN_RING after it; CLK_OUT's last
    pulse, and its first after a restart (benches/outbuf_stop.sp)."""
    # The sixteen runs are the same up to the earliest fall of EN_OUT, so each takes up the state of
    # one run from power-on at STOP_T0 (benches/outbuf_stop_start.sp, F112).
    f = pt.run("benches/outbuf_stop_start.sp", dict(t0=f"{STOP_T0:.6e}"), temp=pt.temp, expect=("t_last_s",),
               tag="stop_start")
    t_last, state = last_nodes(pt.dir / "stop_state.dat", STOP_DRIVEN)
    if abs(t_last - STOP_T0) > 1e-12 or abs(f["t_last_s"] - STOP_T0) > 1e-12:
        raise BenchError(f"the stop bench's start ended at {t_last:.6e} s, not at {STOP_T0:.6e} s")
    if len(state) < 50:
        raise BenchError(f"the stop bench's start gave only {len(state)} node voltages")
    os.remove(pt.dir / "stop_state.dat")
    ic = pt.dir / "stop_ic.spice"
    ic.write_text("* state of benches/outbuf_stop_start.sp at t0, written by scripts/bench.py\n"
                  + "".join(f".ic v({c})={v:.8e}\n" for c, v in sorted(state.items())))
    last, first, ro_stop = [], [], []
    for k in range(16):
        toff = 500e-9 + k * 15.625e-9 / 16
        f = pt.run("benches/outbuf_stop.sp", dict(toff=f"{toff:.6e}", t0=f"{STOP_T0:.6e}"), temp=pt.temp,
                   includes=[ic], expect=("last_pct", "first_pct", "ro_stopped_v"), tag=f"stop_k{k}")
        last.append(f["last_pct"])
        first.append(f["first_pct"])
        ro_stop.append(f["ro_stopped_v"])
    print(f"last_pct_min = {min(last):.2f}")
    print(f"first_pct_min = {min(first):.2f}")
    print(f"first_pct_max = {max(first):.2f}")
    print(f"ro_stopped_max_v = {max(ro_stop):.4g}")
    print(f"runs = {pt.n}")


# ---------------------------------------------------------------- GATE (D15)

GATE_CONTROLS = (0.3, 0.632)     # V_CNTRL at the ends that the restart and stop benches use
GATE_RECORD = {0.3: 350e-9, 0.632: 650e-9}   # ring run: settled within 300 ns at ss, then the tile
GATE_TILE = 16                   # replayed periods, one whole cycle of div16's load on RO
GATE_SETTLED = 2e-4              # periods two apart agree this well where the tile starts
GATE_PWL_TOL = 0.5e-3             # V, RO's replay against the recording
GATE_EDGE = 0.1e-9               # EN's 0 to 100% ramp, as in the restart and stop benches
GATE_TMAX = 0.1e-9
GATE_STEP = 0.2e-12
GATE_SPAN = 10e-12
GATE_REFERENCE = 18              # periods with EN high before the sweep: flush, then one tile
GATE_GUARD = 0.3e-9              # OUT's edges kept out of the runt check
GATE_CHANGE_RATE = 1e3           # EN_OUT changes a second, for the time between cut pulses


def ro_tile(t, v, vdd, tile=GATE_TILE, settled=GATE_SETTLED):
    """GATE_TILE settled periods of RO from T/4 before a fall, shifted to start at 0 and closed on
    the first value so that a PWL with r=0 repeats them. Returns times, values and the period."""
    rises = edges(t, v, vdd / 2, rising=True)
    falls = edges(t, v, vdd / 2, rising=False)
    periods = np.diff(rises)
    start = next((k for k in range(len(periods) - 3)
                  if abs(periods[k + 2] / periods[k] - 1) < settled
                  and abs(periods[k + 3] / periods[k + 1] - 1) < settled), None)
    if start is None:
        raise BenchError("RO did not settle in the ring run")
    later = falls[falls > rises[start]]
    if len(later) <= tile:
        raise BenchError(f"the ring run holds {len(later)} settled periods, not {tile + 1}")
    first, last = later[0], later[tile]
    period = (last - first) / tile
    t0, t1 = first - period / 4, last - period / 4
    if t1 > t[-1]:
        raise BenchError(f"the ring run ends {(t1 - t[-1]) * 1e9:.1f} ns before the tile does")
    inside = (t > t0) & (t < t1)
    tw = np.concatenate([[t0], t[inside], [t1]])
    vw = np.interp(tw, t, v)
    vw[-1] = vw[0]
    keep = polyline(tw, vw, GATE_PWL_TOL)
    return tw[keep] - t0, vw[keep], period


def polyline(t, v, tol):
    """Mask of the points of a polyline that stays within tol of every point of (t, v)."""
    keep = np.zeros(len(t), bool)
    keep[[0, -1]] = True
    stack = [(0, len(t) - 1)]
    while stack:
        a, b = stack.pop()
        if b - a < 2:
            continue
        line = v[a] + (v[b] - v[a]) * (t[a + 1:b] - t[a]) / (t[b] - t[a])
        err = np.abs(v[a + 1:b] - line)
        worst = int(np.argmax(err))
        if err[worst] > tol:
            m = a + 1 + worst
            keep[m] = True
            stack += [(a, m), (m, b)]
    return keep


def pwl_source(name, node, t, v, repeat=False):
    rows = [f"{name} {node} 0 PWL("] + [f"+ {a:.9e} {b:.6e}" for a, b in zip(t, v)]
    rows.append("+ )" + (" r=0" if repeat else ""))
    return "\n".join(rows) + "\n"


def en_points(changes, vdd, high=False, edge=GATE_EDGE):
    """EN's PWL from its level at 0 and the mid-ramp times of its changes."""
    level = vdd if high else 0.0
    points = [(0.0, level)]
    for at in changes:
        points += [(at - edge / 2, level), (at + edge / 2, vdd - level)]
        level = vdd - level
    return np.array(points)


def pulses(t, v, vdd):
    """Rising and falling half-VDD crossings of the whole high pulses of v."""
    up = edges(t, v, vdd / 2, rising=True)
    down = edges(t, v, vdd / 2, rising=False)
    down = down[down > up[0]] if len(up) else down
    n = min(len(up), len(down))
    return up[:n], down[:n]


def gate_shares(t, v_in, v_out, vdd, en_rises, en_falls, n_reference, tile=GATE_TILE, guard=GATE_GUARD):
    """CLK_OUT's pulses of a sweep as shares of a whole one.

    Each replayed cycle's whole pulse comes from cycles 2 to n_reference - 1 (one tile of them),
    where EN is high. Every pulse from one EN rise of the sweep to the next is divided by its
    cycle's whole pulse. Returns, for each sweep point, the shares of its pulses in order and the
    times from EN's rise to the first pulse's rise and from EN's fall to the last pulse's fall, and
    the highest excursion of OUT between pulses over the whole sweep."""
    in_rises = edges(t, v_in, vdd / 2, rising=True)
    up, down = pulses(t, v_out, vdd)
    cycle = np.searchsorted(in_rises, up) - 1       # the IN cycle in which each pulse rises
    whole = {}
    for c, a, b in zip(cycle, up, down):
        if 2 <= c < n_reference and c % tile not in whole:
            whole[c % tile] = b - a
    if len(whole) < tile:
        raise BenchError(f"only {len(whole)} of {tile} reference pulses")
    points = []
    bounds = list(en_rises) + [t[-1]]
    for a, b, off in zip(bounds[:-1], bounds[1:], en_falls):
        inside = (up > a) & (up < b)
        if not inside.any():
            raise BenchError(f"no CLK_OUT pulse after EN's rise at {a * 1e9:.3f} ns")
        shares = [100 * (f - r) / whole[c % tile] for r, f, c in zip(up[inside], down[inside], cycle[inside])]
        points.append(dict(shares=shares, start=up[inside][0] - a, stop=down[inside][-1] - off))
    runt = 0.0
    for a, b in zip(np.concatenate([[t[0]], down]), np.concatenate([up, [t[-1]]])):
        gap = (t > en_rises[0]) & (t > a + guard) & (t < b - guard)
        if gap.any():
            runt = max(runt, float(v_out[gap].max()))
    return points, runt


def resolution_tau(distances, delays, excess=None):
    """tau and intercept of delay = a - tau*ln(distance), fitted where the delay exceeds its value
    far from the edge (the largest distance) by more than excess (default: none kept out)."""
    d = np.asarray(distances, float)
    y = np.asarray(delays, float)
    if excess is not None:
        keep = y - y[np.argmax(d)] > excess
        d, y = d[keep], y[keep]
    if len(d) < 3:
        raise BenchError("fewer than three resolution points to fit")
    slope, intercept = np.polyfit(np.log(d), y, 1)
    return -slope, intercept


def cut_interval_log10_years(tau, intercept, period, resolve, change_rate=GATE_CHANGE_RATE):
    """log10 of the mean time between cut pulses: an EN change cuts one only if the first flop is
    still unresolved after resolve, which happens within a window of 2*exp((a - resolve)/tau) about
    the sampling edge (either side), at a uniform phase of the period."""
    log_window = np.log(2) + (intercept - resolve) / tau
    log_seconds = np.log(period) - log_window - np.log(change_rate)
    return log_seconds / np.log(10) - np.log10(365.25 * 86400)


def gate_point(pt, control, tag):
    """One V_CNTRL: the ring's RO recorded, the sampling edges searched, the sweep run and read."""
    case = round(control * 1000)
    pt.run("benches/gate_ring.sp", dict(vcntrl=control, tstop=f"{GATE_RECORD[control]:.4e}", case=case),
           expect=("vdd_v",), tag=f"{tag}_ring")
    rec = np.loadtxt(pt.dir / f"gate_ring_{case}.dat", skiprows=1)
    tile_t, tile_v, period = ro_tile(rec[:, 0], rec[:, 1], pt.vdd)
    ro = pt.dir / f"gate_ro_{case}.spice"
    ro.write_text(pwl_source("Vin", "in", tile_t, tile_v, repeat=True))
    tile_falls = edges(tile_t, tile_v, pt.vdd / 2, rising=False)

    def fall(k):
        return tile_falls[k % GATE_TILE] + (k // GATE_TILE) * tile_t[-1]

    # search: EN rises near fall 1 and falls near fall 3, odd falls as in the sweep
    f = pt.run("benches/gate_search.sp", dict(tsample=f"{fall(1):.12e}", tsample_off=f"{fall(3):.12e}",
                                              tperiod=f"{period:.12e}", tmax=f"{GATE_TMAX:.3e}"),
               includes=[str(ro)], expect=("edge_rise_ps", "edge_fall_ps"), tag=f"{tag}_search")
    resolution = np.array([[float(x) for x in line.split()[1:]] for line in pt.last_log.splitlines()
                           if line.startswith("resolution ")])
    if len(resolution) < 3:
        raise BenchError(f"{tag}: the search printed {len(resolution)} resolution points")
    edge_rise, edge_fall = f["edge_rise_ps"] * 1e-12, f["edge_fall_ps"] * 1e-12

    # sweep: reference cycles with EN high, then one rise and one fall every four periods, at odd
    # falls as in the search (div16 loads RO alike every other period)
    n_steps = int(round(2 * GATE_SPAN / GATE_STEP)) + 1
    deltas = -GATE_SPAN + GATE_STEP * np.arange(n_steps)
    first = GATE_REFERENCE + 3
    rises = np.array([fall(first + 4 * j) + edge_rise + d for j, d in enumerate(deltas)])
    falls = np.array([fall(first + 2 + 4 * j) + edge_fall + d for j, d in enumerate(deltas)])
    changes = np.concatenate([[fall(GATE_REFERENCE) - 0.4 * period], np.column_stack([rises, falls]).ravel()])
    en = en_points(changes, pt.vdd, high=True)
    tstop = fall(first + 4 * n_steps + 2) + 0.7 * period
    sources = pt.dir / f"gate_sweep_{case}.spice"
    sources.write_text(pwl_source("Vin", "in", tile_t, tile_v, repeat=True)
                       + pwl_source("Ven", "en", en[:, 0], en[:, 1]))
    pt.run("benches/gate_sweep.sp", dict(tstop=f"{tstop:.6e}", tmax=f"{GATE_TMAX:.3e}", case=case),
           includes=[str(sources)], tag=f"{tag}_sweep")
    wave = np.loadtxt(pt.dir / f"gate_sweep_{case}.dat", skiprows=1)
    points, runt = gate_shares(wave[:, 0], wave[:, 1], wave[:, 4], pt.vdd, rises, falls, GATE_REFERENCE)
    return dict(period=period, edge_rise=edge_rise, edge_fall=edge_fall, resolution=resolution,
                points=points, runt=runt)


def bench_gate(pt, args):
    """Finding D15: EN_OUT's rise and fall swept in 0.2 ps steps across +/-10 ps of the first flop's
    sampling edges at both ends of V_CNTRL; CLK_OUT's pulses as shares of whole ones, and the
    first flop's resolution time constant."""
    start, cpu = time.time(), os.times()
    names = {c: f"vc{round(c * 1000)}" for c in GATE_CONTROLS}
    with ThreadPoolExecutor(max_workers=len(GATE_CONTROLS)) as pool:
        jobs = {c: pool.submit(gate_point, Point(pt.corner, pt.temp, pt.vdd, pt.dir / names[c]), c, names[c])
                for c in GATE_CONTROLS}
        results = {c: job.result() for c, job in jobs.items()}

    shares, all_taus, worst_log10 = [], [], None
    for c, r in results.items():
        name, period = names[c], r["period"]
        first = [p["shares"][0] for p in r["points"]]
        last = [p["shares"][-1] for p in r["points"]]
        shares += [s for p in r["points"] for s in p["shares"]]
        res = r["resolution"]
        taus = [resolution_tau(res[res[:, k] > 0, 0], res[res[:, k] > 0, k]) for k in (1, 2)]
        tau, intercept = max(taus)
        all_taus.append(tau)
        resolve = period + min(r["edge_rise"], r["edge_fall"])
        years = cut_interval_log10_years(tau, intercept, period, resolve)
        worst_log10 = years if worst_log10 is None else min(worst_log10, years)
        print(f"gate_period_ns_{name} = {period * 1e9:.4f}")
        print(f"gate_edge_rise_ps_{name} = {r['edge_rise'] * 1e12:.2f}")
        print(f"gate_edge_fall_ps_{name} = {r['edge_fall'] * 1e12:.2f}")
        print(f"gate_first_min_pct_{name} = {min(first):.3f}")
        print(f"gate_last_min_pct_{name} = {min(last):.3f}")
        print(f"gate_tau_rise_ps_{name} = {taus[0][0] * 1e12:.1f}")
        print(f"gate_tau_fall_ps_{name} = {taus[1][0] * 1e12:.1f}")
        print(f"gate_start_periods_max_{name} = {max(p['start'] for p in r['points']) / period:.3f}")
        print(f"gate_stop_periods_max_{name} = {max(p['stop'] for p in r['points']) / period:.3f}")
        print(f"gate_runt_max_v_{name} = {r['runt']:.4g}")
    low, high = min(shares), max(shares)
    print(f"gate_pulse_min_pct = {low:.3f}")
    print(f"gate_pulse_max_pct = {high:.3f}")
    print(f"gate_pulse_worst_pct = {low if 100 - low > high - 100 else high:.3f}")
    print(f"gate_runt_max_v = {max(r['runt'] for r in results.values()):.4g}")
    print(f"gate_tau_ps = {max(all_taus) * 1e12:.1f}")
    print(f"gate_cut_interval_log10_years = {worst_log10:.0f}")
    used = os.times()
    print(f"gate_minutes = {(time.time() - start) / 60:.2f}")
    print(f"gate_cpu_minutes = {(used.children_user + used.children_system - cpu.children_user - cpu.children_system) / 60:.2f}")


# ---------------------------------------------------------------- DROOP (D17)

DROOP_SEQUENCER = ROOT / "rtl" / "sequencer.sv"
DROOP_THOLD = 8e-6             # HOLD's rise, once the loop has settled from the ring's start
DROOP_OFFSET = 1.8e-3          # V_os,vi + V_os,ota, the largest of the samples (ff sample 1, doc/supply.md)
DROOP_RECOVER = 10e-6          # the loop's run after EN_RING
DROOP_SETTLED = 3e-6           # its last part, against which the cycles are counted
T_REF = 1 / 32768
T_FVC = N_DIV / F_TARGET
FVC_A = 1 / 3                  # C_L/(C_L + C_S), the FVC's memory from one period to the next


def short_standby_cycles():
    """SHORT_STANDBY as rtl/sequencer.sv sets it."""
    m = re.search(r"localparam\s+int\s+SHORT_STANDBY\s*=\s*(\d+)\s*;", DROOP_SEQUENCER.read_text())
    if not m:
        raise BenchError(f"no SHORT_STANDBY in {DROOP_SEQUENCER}")
    return int(m.group(1))


def wake(pt, vc0, band, kvco, floated, offset):
    """One short wake with the OTA's reference offset from VREF by `offset` (benches/ring_standby.sp),
    and the cycles that the ring gains or loses after EN_RING against the loop's settled frequency."""
    sign = "pos" if offset > 0 else "neg"
    point = Point(pt.corner, pt.temp, pt.vdd, pt.dir / f"wake_{sign}")
    params = dict(vc0=f"{vc0:.4f}", b0=band & 1, b1=band >> 1, nwake=floated, vos=f"{offset:.4e}",
                  fvc_gain=f"{pt.vdd / 2 * kvco / F_TARGET:.4f}", fvc_tau=f"{T_FVC / math.log(1 / FVC_A):.4e}",
                  thold=f"{DROOP_THOLD:.4e}", trecover=f"{DROOP_RECOVER:.4e}")
    f = point.run("benches/ring_standby.sp", params,
                  expect=("wake_droop_mv", "stop_kick_mv", "before_wake_mv", "restart_step_mv", "f_hold_mhz",
                          "standby_drift_mv_per_ms", "ota_out_before_wake_v", "hold_running_mv"),
                  tag=f"standby_n{floated}_{sign}")
    t_wake = DROOP_THOLD + floated * T_REF
    d = np.loadtxt(point.dir / "wake.dat")
    if d.ndim != 2 or d.shape[0] < 100:
        raise BenchError(f"the {sign} wake wrote no waveform")
    t_end = d[-1, 0]
    if t_end < t_wake + DROOP_RECOVER * 0.999:
        raise BenchError(f"the {sign} wake stopped at {t_end * 1e6:.3f} us")
    try:
        cycles, f_lock, drift, f_first, t_recover = wake_cycles(edges(d[:, 0], d[:, 1], pt.vdd / 2), t_wake,
                                                                 t_end - DROOP_SETTLED, t_end, N_DIV)
    except MeasureError as err:
        raise BenchError(f"the {sign} wake: {err}")
    if abs(drift) * 100 > SETTLE_MAX_PCT:
        raise BenchError(f"the {sign} wake drifts {drift * 100:.3f}% in its settled window")
    f["cycles"] = cycles
    f["count_err"] = cycles / N_DIV
    f["first_pct"] = (f_first - 1) * 100
    f["lock_shift_pct"] = (f_lock / (f["f_hold_mhz"] * 1e6) - 1) * 100
    f["recover_us"] = t_recover * 1e6
    f["drift_pct"] = drift * 100
    return sign, f


def bench_droop(pt, args):
    """Findings D17 and D21: the longest short standby, with the ring's load on C_F, then the wake as
    rtl/sequencer.sv steps it, HOLD falling with EN_RING's rise, the OTA's reference a sample's largest
    offset either side of VREF, and the loop closed by a stand-in for the FVC. A RUN taken
    SHORT_STANDBY cycles after HOLD's rise floats C_F for two cycles more (WAKE_VI and WAKE_AMP). The
    band is the one calibration keeps and the start is the ring's own V_CNTRL for 64 MHz at this
    temperature, both from the ring's tuning."""
    start = time.time()
    band, vc0, kvco, floated, runs = wake_runs(pt)
    print(f"droop_band = {band}")
    print(f"droop_vc0_v = {vc0:.4f}")
    print(f"droop_kvco_mhz_per_v = {kvco / 1e6:.1f}")
    print(f"floated_cycles = {floated}")
    print(f"droop_offset_mv = {DROOP_OFFSET * 1e3:.2f}")
    for sign, f in runs.items():
        for k in ("f_hold_mhz", "hold_running_mv", "stop_kick_mv", "standby_drift_mv_per_ms", "before_wake_mv",
                  "ota_out_before_wake_v", "release_100ns_mv", "restart_step_mv", "wake_droop_mv", "first_pct",
                  "recover_us", "lock_shift_pct", "drift_pct", "cycles", "count_err"):
            unit = next((u for u in ("_mv_per_ms", "_mv", "_v", "_mhz", "_pct", "_us") if k.endswith(u)), "")
            print(f"{k[:len(k) - len(unit)]}_{sign}{unit} = {f[k]:.6g}")
    print(f"wake_droop_abs_mv = {max(abs(f['wake_droop_mv']) for f in runs.values()):.3f}")
    print(f"wake_count_err_abs = {max(abs(f['count_err']) for f in runs.values()):.3f}")
    print(f"wake_recover_us = {max(f['recover_us'] for f in runs.values()):.3f}")
    print(f"droop_minutes = {(time.time() - start) / 60:.2f}")


def wake_runs(pt):
    """The ring's band and start, and the short wakes on both offset signs, as the droop bench runs
    them: band, vc0, |K_vco|, the floated cycles and the figures of each sign."""
    band, ring = measure_ring(pt)
    vc0, kvco = ring_lock(ring, band, F_TARGET, pt.temp)
    floated = short_standby_cycles() + 2
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = dict(pool.map(lambda offset: wake(pt, vc0, band, kvco, floated, offset),
                             (DROOP_OFFSET, -DROOP_OFFSET)))
    return band, vc0, kvco, floated, runs


def standby_wake(pt):
    """The model's short-wake terms at this point, the mean of the two offset signs: the stop kick
    with the DOWN_HOLD cycle before it, the drift while the ring is stopped and the restart step."""
    *_, runs = wake_runs(pt)

    def mean(*keys):
        return float(np.mean([sum(f[k] for k in keys) for f in runs.values()]))

    return dict(temps=[pt.temp], stop_kick_v=[mean("stop_kick_mv", "hold_running_mv") * 1e-3],
                drift_v_per_s=[mean("standby_drift_mv_per_ms")], restart_step_v=[mean("restart_step_mv") * 1e-3],
                source=f"benches/ring_standby.sp at {pt.corner}, {pt.temp:g} C, both offset signs")


# ---------------------------------------------------------------- OTA AND LOOP GAIN (D20, D23)

GM_TEMPS = (0.0, TRIM_TEMP, 85.0)   # the balance runs' temperatures


def bench_ota(pt, args):
    """The OTA on the V-I converter's IOTA and SENSE at the point's temperature, every figure of
    benches/ota_gm.sp, then G_m alone at the balance runs' temperatures."""
    start = time.time()
    temps = [T for T in GM_TEMPS if T != pt.temp]
    with ThreadPoolExecutor(max_workers=2) as pool:
        full = pool.submit(ota_on_bias, Point(pt.corner, pt.temp, pt.vdd, pt.dir / "point"), pt.temp)
        others = [pool.submit(ota_on_bias, Point(pt.corner, pt.temp, pt.vdd, pt.dir / f"gm_{T:g}C"), T, False)
                  for T in temps]
        f = full.result()
        gm = {pt.temp: f["gm_us"]}
        gm.update({T: job.result()["gm_us"] for T, job in zip(temps, others)})
    for k in OTA_FIGURES + ("gain_db", "vout_max_v", "i_vdd_ua", "i_off_na", "preset_err_mv", "preset_release_mv",
                            "hold_droop_mv", "hold_release_mv", "gm_over_cf_per_us"):
        print(f"{k} = {f[k]:.6g}")
    for T in sorted(gm):
        print(f"gm_us_{'m' if T < 0 else ''}{abs(T):g}c = {gm[T]:.4f}")
    values = list(gm.values())
    print(f"gm_spread_pct = {100 * (max(values) - min(values)) / np.mean(values):.2f}")
    print(f"ota_minutes = {(time.time() - start) / 60:.2f}")


def bench_gain(pt, args):
    """Finding D20: the loop gain's blocks at the point's corner and temperature, K_I at 64 MHz, and
    the sampled loop's bandwidth and phase margin from them. The ring runs beside the OTA and the
    FVC core's decay."""
    start = time.time()

    def ota_and_decay():
        f = ota_on_bias(Point(pt.corner, pt.temp, pt.vdd, pt.dir / "ota"), pt.temp)
        return f, measure_decay(Point(pt.corner, pt.temp, pt.vdd, pt.dir / "fvc"), pt.temp)

    with ThreadPoolExecutor(max_workers=2) as pool:
        blocks_job = pool.submit(ota_and_decay)
        band, ring = measure_ring(Point(pt.corner, pt.temp, pt.vdd, pt.dir / "ring"))
        ota, a = blocks_job.result()
    vcntrl, kvco = ring_lock(ring, band, F_TARGET, pt.temp)
    if not np.isfinite(kvco) or kvco <= 0:
        raise BenchError(f"band {band} gives no |K_vco| at 64 MHz and {pt.temp:g} C")
    gm = ota["gm_us"] * 1e-6
    c_f = ota["c_f_pf"] * 1e-12 + PASS_GATE_C
    t_fvc = N_DIV / F_TARGET
    params = dict(a=a, sample_phase=SAMPLE_PHASE, delay=delay_of_lag(ring["lag_s"], t_fvc))
    ki = integrator_gain(gm, t_fvc, c_f, kvco, pt.vdd / 2, F_TARGET)
    loop = loop_response(params, ki, 1 / t_fvc)

    print(f"gain_band = {band}")
    print(f"vcntrl_lock_v = {vcntrl:.4f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.2f}")
    print(f"gm_us = {gm * 1e6:.4f}")
    print(f"iota_ua = {ota['iota_ua']:.4f}")
    print(f"c_f_pf = {c_f * 1e12:.4f}")
    print(f"a = {a:.4f}")
    print(f"delay = {params['delay']:.4f}")
    print(f"k_i = {ki:.4f}")
    print(f"gain_bw_khz = {loop['bw_hz'] / 1e3:.2f}")
    print(f"gain_pm_deg = {loop['pm_deg']:.2f}")
    print(f"gain_stable = {int(loop['stable'])}")
    print(f"gain_peaking_db = {loop['peaking_db']:.3f}")
    print(f"gain_minutes = {(time.time() - start) / 60:.2f}")
    if not loop["stable"]:
        raise BenchError(f"the sampled loop at K_I = {ki:.3f} has a pole outside the unit circle")


# ---------------------------------------------------------------- D1

D1_FIGURES = ("band_run", "vcntrl_v", "ota_gain_db", "k_i", "settle_drift_pct", "freq_mhz", "model_err_pct")


def d1_table(out):
    """Finding D1: the loop at tt, 125 C, 1.14 and 1.26 V, one band either side of calibration's."""
    runs = {}
    for vdd in SUPPLY_SWEEP:
        for step in (-1, 1):
            cmd = [sys.executable, str(ROOT / "scripts" / "bench.py"), "loop", "--corner", "tt", "--temp", "125",
                   "--vdd", f"{vdd}", "--band-step", f"{step}",
                   "--dir", str(ROOT / "build" / "runs" / f"d1_{vdd:g}V_{step:+d}")]
            runs[(vdd, step)] = subprocess.Popen(cmd, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                                 text=True)
    extracted = extracted_cells()
    cells = (f"{', '.join(sorted(extracted))} extracted, the other cells from their schematics"
             if extracted else "Schematic cells")
    lines = ["<!-- Generated by `make d1` (scripts/bench.py d1); do not edit by hand. -->",
             "# Finding D1: lock one band either side of calibration's",
             "",
             f"The whole transistor loop at tt, 125 C, with the RTL's codes but the band one step faster (-1) "
             f"or slower (+1), run {time.strftime('%Y-%m-%d')}. {cells}.",
             "",
             "| VDD | Band step | " + " | ".join(D1_FIGURES) + " | Result |",
             "|---|---|" + "---|" * len(D1_FIGURES) + "---|"]
    for (vdd, step), proc in runs.items():
        text = proc.communicate()[0]
        figs = dict(line.split(" = ", 1) for line in text.splitlines() if " = " in line and not line.startswith("#"))
        failed = [line for line in text.splitlines() if line.startswith("FAILED")]
        lines.append(f"| {vdd:g} | {step:+d} | " + " | ".join(figs.get(k, "") for k in D1_FIGURES)
                     + f" | {failed[0] if failed else 'ran'} |")
    Path(out).write_text("\n".join(lines) + "\n")
    print(f"d1 table: {out}")


def main(argv=None):
    ap = argparse.ArgumentParser(description="The sign-off's benches model, loop, stop, gate, droop, ota and gain, and "
                                             "finding D1's loops.")
    ap.add_argument("bench", choices=["model", "loop", "stop", "gate", "droop", "ota", "gain", "d1"])
    ap.add_argument("--corner", choices=sorted(CORNERS))
    ap.add_argument("--temp", type=float)
    ap.add_argument("--vdd", type=float)
    ap.add_argument("--band-step", type=int, default=0, help="loop: run one band off calibration's (D1)")
    ap.add_argument("--t-meas-us", type=float, default=T_MEAS * 1e6, help="loop: start of the measured window")
    ap.add_argument("--t-after-us", type=float, default=T_AFTER * 1e6, help="loop: the step's response after it")
    ap.add_argument("--extensions", type=int, default=SETTLE_EXTENSIONS,
                    help="loop: times the window may move on while the loop drifts")
    ap.add_argument("--start-droop-mv", type=float,
                    help="loop: start this far below the lock voltage, as V_CNTRL after a standby (D9)")
    ap.add_argument("--tc-sample-corners",
                    help="model: corners, separated by commas, whose mismatch samples run the TC sweep")
    ap.add_argument("--dir")
    a = ap.parse_args(argv)
    if a.bench == "d1":
        d1_table(ROOT / "doc" / "d1.md")
        return 0
    corner = os.environ.get("SIGNOFF_CORNER") or a.corner or "tt"
    temp = float(os.environ["SIGNOFF_TEMP"]) if os.environ.get("SIGNOFF_TEMP") else (
        a.temp if a.temp is not None else CORNERS[corner]["temp"])
    vdd = float(os.environ["SIGNOFF_VDD"]) if os.environ.get("SIGNOFF_VDD") else (
        a.vdd if a.vdd is not None else CORNERS[corner]["vdd"])
    run_dir = os.environ.get("SIGNOFF_DIR") or a.dir or ROOT / "build" / "runs" / f"{a.bench}_{corner}_{temp:g}"
    pt = Point(corner, temp, vdd, Path(run_dir).resolve())
    start = time.time()
    try:
        {"model": bench_model, "loop": bench_loop, "stop": bench_stop, "gate": bench_gate,
         "droop": bench_droop, "ota": bench_ota, "gain": bench_gain}[a.bench](pt, a)
    except (SpiceError, BenchError, loop_run.LoopError, AnalysisError, ParamError, AreaError) as err:
        print(f"bench {a.bench} failed at {corner} {temp:g} C: {err}", file=sys.stderr)
        print(f"FAILED: {err}")
        return 1
    finally:
        print(f"spice_wait_minutes = {spice_run.slot_wait_s / 60:.2f}")
        print(f"bench_minutes = {(time.time() - start) / 60:.2f}")
        print(f"cpu_minutes = {cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
