#!/usr/bin/env python3
"""Block measurements of one corner point for the loop model."""
import argparse
import json
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

from measure import edges  # noqa: E402
from model.loop import Curve, poly_in_temp  # noqa: E402
from spice_run import CORNERS, SpiceError, corner_of, run_deck  # noqa: E402

N_DIV = 16                # ring cycles per FVC period
F_TARGET = 64e6           # Hz
PASS_GATE_C = 0.6e-12     # ring pass PMOS seen from V_CNTRL (spice/ota.spice)
CS_BASE = 1.495e-12       # C_S at code 0 with parasitics (fvc_core bench gives 1.498 pF at tt)
CS_STEP = 9.37e-15        # one C_S code (fvc_core bench, tt)
TC_TEMPS = (0.0, 85.0)    # symmetric about 42.5 C, the centre of the range
TRIM_TEMP = 27.0
RING_TEMPS = (-40.0, 27.0, 125.0)

# FIRST GUESSES OF THE BALANCE FREQUENCY
# Taken from the balance runs on the extracted core at tt in the CI run of ac30663.
F_TT_TRIM = (63.546e6, 16, 64)            # Hz at R_N 16, C_S 64
CS_GUESS_BASE = 127.0                     # zero of 1/F in codes below code 0 (C_L and wiring)
RN_RATIO = 17e3 / 116e3                   # R_N/R_P of vi_conv
SLOPE_RN0, SLOPE_RN255 = -188e-6, 142e-6  # I_FVC slopes at R_N codes 0 and 255
PASSIVES = {"typ": (1.0, 1.0, 1.0), "wcs": (1.1, 1.25, 1.1), "bcs": (0.9, 0.75, 0.9)}  # rppd, rhigh, MIM
# The passive corners alone miss the runs at R_N 16, C_S 64 and 27 C (53.093 MHz at ss and
# 77.385 MHz at ff, same CI run), and these factors of the process make up the rest. Other
# processes take 1, and the first balance run corrects every later guess.
PROCESS_FACTOR = {"tt": 1.0, "ss": 1.011, "ff": 0.986}

# BALANCE POINTS
# R_N code 16 stands in for code 0, where the operating point leaves the V-I converter stalled and
# the run must start from EN, 2.2 times as long (F66). The law is linear through codes 0 to 16.
# The middle R_N code at 27 C shows any curvature in beta.
CS_MID = 64
RN_LOW = 16
RP_MID = 16
BALANCE_POINTS = [(TRIM_TEMP, RN_LOW, CS_MID), (TRIM_TEMP, 255, CS_MID), (TRIM_TEMP, RN_LOW, CS_MID + 40),
                  (TRIM_TEMP, 128, CS_MID),
                  (TC_TEMPS[0], RN_LOW, CS_MID), (TC_TEMPS[0], 255, CS_MID),
                  (TC_TEMPS[1], RN_LOW, CS_MID), (TC_TEMPS[1], 255, CS_MID)]

# BALANCE GUARDS
BAL_START = 12e-6         # clock start after EN (the V-I converter starts in 6 to 10 us, D6)
BAL_TRIES = 12            # runs of one balance in all, four-period continuations among them
BAL_CHECK = 4

# RESOLUTION (D16)
# A run's estimate must agree with the estimate from its first BAL_CHECK periods fewer, with the
# given G_m or each with its own, to STANDARD's resolution. The printed resolution adds a tenth of the G_m correction,
# twice the spread of G_m between fits over the moving and the whole run (5% at tt).
# At reltol 1e-4 three integrator settings of one ss run at 1.14 V gave balances 175 ppm apart, at
# 1e-5 within 10 ppm (F86), so every run takes 1e-5 (benches/fvc_balance.sp) and 20 ppm: 0.033 %/V
# for two supply ends, 0.12 ppm/C of box TC and a sixth of an R_N code of the TC trim.
GM_SPREAD = 0.1
# The balance runs' in-situ G_m against the OTA bench's at the same temperature (D23). A cold run's
# fit to its own settling read 0.76 to 1.37 times it at the fifteen model points of e57e175, with
# SENSE moving under it (F91); a pair of settled runs at the held-out sf corner 1.0003 where that
# corner's cold run read 0.47 from a clock 1.4% off (F111).
GM_CHECK = (0.6, 1.5)
# SENSE may still move by sense_step a period, 17 ppm of VREF.
STANDARD = dict(periods=16, resolution=20e-6, sense_step=10e-6)
# A run that has not settled, or whose clock is off, is continued from its own last state at the
# balance it gives, for WARM_PERIODS. The continuation starts within a clock step of its balance, so
# its V_H settles in about six periods (F91).
WARM_PERIODS = 10
# A first run that starts hot from another run's end state at the same supply agreed with its
# 16-period figure within 10 ppm from 12 periods on in 12 of the 13 such runs of the tt points of
# 18ec603 (F105). With V_H and the OTA's current extrapolated together, 156 of the 190 such runs of
# e57e175 met the convergence test within 10 periods (F111).
HOT_PERIODS = 10
# A run from the operating point or EN, away from the supply ends (F111).
COLD_PERIODS = 12
# A run that is still settling at a clock near enough goes on from its last state for BAL_CHECK
# periods at that clock, judged with the periods before, rather than for WARM_PERIODS at a new one
# (F111).
CONTINUE_PERIODS = BAL_CHECK
# A run is repeated at the balance it gives when its clock is more than 0.5% away. V_H is not quite
# proportional to the period, and a clock 1.45% off moved the result by 0.39% (F64), one 2.8% off
# by 1.4% (F67).
CLOCK_TOL = 0.005
# The supply ends are clocked within 0.02% of their balance, so that the G_m correction and its
# error stay small (D16).
CLOCK_FINE = 0.0002
BLOCK_WORKERS = 3         # balance runs at once after the first has set the scale
# SENSE must come within 20 mV of VREF. A mismatch offset (sigma 1.5 mV) is far inside this and a
# stalled start (about 450 mV) far outside (F47).
SENSE_TOL = 20e-3
OTA_LINEAR = 30e-9        # |I_OTA| where the I/G_m correction (10 mV) is within 1% of linear
VH_STEP_TOL = 0.25e-3     # V_H step per FVC period (0.04% of F)
VH_MOVING = 20e-6         # V_H step of a period that still shows G_m
PAIR_MIN_DV = 0.3e-3      # V_H apart in two settled runs for G_m from their pair (F91)
RATIO_RANGE = (0.15, 0.7)
DECAY_MIN_STEP = 0.5e-3   # V_H step of a period that still shows a
DECAY_PERIODS = 10
# I_FVC of the decay run against the balance current, so that V_H settles 0.1 to 0.15 V below the
# preset level and shows five periods of its decay above DECAY_MIN_STEP
DECAY_RATIO = 0.75
RATIO_SPREAD = 0.15
# Nets that the balance deck drives, left out of a continuation's initial conditions
DRIVEN_NETS = ({"vdd", "en", "en_ring", "zero", "d2s", "d4s", "d8s", "d16s", "vcntrl"}
               | {f"rnc{i}" for i in range(16)} | {f"rnf{i}" for i in range(16)} | {f"cs{i}" for i in range(7)}
               | {f"rp{i}" for i in range(5)})
NODE = re.compile(r"^[a-z][a-z0-9_.]*$")
FVC_NETS = {"vh", "ifvc", "ph1", "ph1b", "ph2", "ph2b", "phs", "phsb", "pre", "preb", "d2", "d4", "d8", "d16"}


class BenchError(RuntimeError):
    pass


def log(msg):
    print(f"# {msg}", file=sys.stderr, flush=True)


class Point:
    """One corner and temperature with a run folder of its own."""

    def __init__(self, corner, temp, vdd, run_dir):
        self.corner, self.temp, self.vdd = corner, temp, vdd
        c = corner_of(corner)
        self.process, self.res, self.cap = c["process"], c["res"], c["cap"]
        self.dir = Path(run_dir)
        self.dir.mkdir(parents=True, exist_ok=True)
        self.n = 0
        self.last_log = ""        # ngspice's log of the latest run
        # R_N codes whose balance runs start from EN rising. At RN_LOW the operating point left the
        # V-I converter stalled at every temperature of every point, so no cold run tries it (F105).
        self.en_start = {RN_LOW}

    def run(self, deck, params=None, temp=None, includes=(), expect=(), tag=None, vdd=None):
        self.n += 1
        name = f"{self.n:02d}_{tag or Path(deck).stem}"
        figs, self.last_log = run_deck(deck, self.dir, self.corner, temp=self.temp if temp is None else temp,
                                       vdd=vdd or self.vdd,
                                       params=params, expect=expect, extra_includes=includes, name=name)
        return figs

    def codes_file(self, band=None, rn=None, cs=None, rp=RP_MID, name="codes"):
        """Static sources on the digital inputs of the analog top."""
        lines = [f"* codes written by scripts/blocks.py: band={band} rn={rn} cs={cs} rp={rp}"]
        v = "{vdd}"
        if band is not None:
            for i in range(2):
                lines.append(f"Vband{i} band{i} 0 {v if (band >> i) & 1 else 0}")
        if rn is not None:
            k, j = divmod(rn, 16)
            for i in range(16):
                lines.append(f"Vrnc{i} rnc{i} 0 {v if i == k else 0}")
                lines.append(f"Vrnf{i} rnf{i} 0 {v if i == j else 0}")
        if cs is not None:
            for i in range(7):
                lines.append(f"Vcs{i} cs{i} 0 {v if (cs >> i) & 1 else 0}")
        if rp is not None:
            for i in range(5):
                lines.append(f"Vrp{i} rp{i} 0 {v if (rp >> i) & 1 else 0}")
        p = self.dir / (f"{name}_b{band}_rn{rn}_cs{cs}" + ("" if rp == RP_MID else f"_rp{rp}") + ".spice")
        p.write_text("\n".join(lines) + "\n")
        return p


# ---------------------------------------------------------------- RING

RING_LEVELS = (-0.15, -0.075, 0.0, 0.075, 0.15, 0.2)   # V_CNTRL about VPRE
RING_FIRST, RING_STAIR = 200e-9, 150e-9
RING_SETTLE = 50e-9


def ring_levels(vdd):
    return [round(vdd / 2 + d, 4) for d in RING_LEVELS]


def ring_tuning(pt, band, temp):
    """Frequency of one band at each V_CNTRL level of benches/ring_grid.sp, and the ring's lag.

    The lag is the area between 1 and the normalised step response of the frequency."""
    levels = ring_levels(pt.vdd)
    tstop = RING_FIRST + (len(levels) - 1) * RING_STAIR
    params = {f"v{k + 1}": f"{v:.4f}" for k, v in enumerate(levels)}
    params.update(tfirst=f"{RING_FIRST:.4e}", tstair=f"{RING_STAIR:.4e}", tstop=f"{tstop:.4e}",
                  b0=band & 1, b1=band >> 1)
    pt.run("benches/ring_grid.sp", params, temp=temp, expect=("grid_tstop_s",), tag=f"ring_b{band}_{temp:g}C")
    wave = pt.dir / "ring.dat"
    d = np.loadtxt(wave, skiprows=1)
    t, ro = d[:, 0], d[:, 1]
    e = edges(t, ro, pt.vdd / 2)
    period = np.diff(e)
    mid = e[1:] - period / 2
    f_levels, lags = [], []
    for k in range(len(levels)):
        start = 0.0 if k == 0 else RING_FIRST + (k - 1) * RING_STAIR
        end = RING_FIRST + k * RING_STAIR
        settled = (e[:-1] >= start + RING_SETTLE) & (e[1:] <= end)
        if settled.sum() < 2:
            f_levels.append(None)                      # too slow, off the curve
            continue
        f_levels.append(float(settled.sum() / period[settled].sum()))
        if k > 0 and f_levels[k - 1] is not None:
            w = (mid > start) & (mid < end)
            y = (1 / period[w] - f_levels[k - 1]) / (f_levels[k] - f_levels[k - 1])
            lags.append(float(np.sum((1 - y) * period[w])))
    return f_levels, (float(np.median(lags)) if lags else 0.0)


def measure_ring(pt):
    """Ring tuning of every band at the trim temperature and of the kept band at the range ends.

    The kept band is the one calibration will choose (the slowest at or above 64 MHz at VPRE). The
    other bands are scaled by its ratio at the ends, because a band only scales the stages' load."""
    # all bands at the trim temperature
    levels = ring_levels(pt.vdd)
    at_trim, lags = [], []
    for band in range(4):
        f, lag = ring_tuning(pt, band, TRIM_TEMP)
        at_trim.append(f)
        lags.append(lag)
    k_pre = levels.index(round(pt.vdd / 2, 4))
    fast_enough = [b for b in range(4) if at_trim[b][k_pre] is not None and at_trim[b][k_pre] >= F_TARGET]
    if not fast_enough:
        raise BenchError("no band reaches 64 MHz at VPRE: err_range")
    band = max(fast_enough)

    # kept band at the ends, others scaled
    f_hz = [[None] * len(RING_TEMPS) for _ in range(4)]
    it = RING_TEMPS.index(TRIM_TEMP)
    for b in range(4):
        f_hz[b][it] = at_trim[b]
    for temp in RING_TEMPS:
        if temp == TRIM_TEMP:
            continue
        f, lag = ring_tuning(pt, band, temp)
        lags.append(lag)
        k = RING_TEMPS.index(temp)
        for b in range(4):
            if b == band:
                f_hz[b][k] = f
                continue
            f_hz[b][k] = [None if (x is None or y is None or z is None) else x * y / z
                          for x, y, z in zip(at_trim[b], f, at_trim[band])]

    for k, temp in enumerate(RING_TEMPS):
        print(f"ring_b{band}_{temp:g}c_mhz = " + " ".join("nan" if x is None else f"{x / 1e6:.3f}" for x in f_hz[band][k]))
    for b in range(4):
        print(f"ring_b{b}_vpre_mhz = {at_trim[b][k_pre] / 1e6 if at_trim[b][k_pre] else float('nan'):.3f}")
    print(f"ring_band = {band}")
    print(f"ring_lag_ns = {np.median(lags) * 1e9:.2f}")
    return band, dict(temps=list(RING_TEMPS), vcntrl=levels, f_hz=f_hz, lag_s=float(np.median(lags)),
                      band=band, scaled_bands=[b for b in range(4) if b != band])


def ring_lock(ring, band, f_goal, temp):
    """V_CNTRL and |K_vco| where the measured tuning of a band gives f_goal."""
    f = np.array([[np.nan if x is None else x for x in c] for c in ring["f_hz"][band]])
    temps = np.asarray(ring["temps"], float)
    col = []
    for k in range(f.shape[1]):
        ok = np.isfinite(f[:, k])
        inside = ok.any() and temps[ok].min() - 5 <= temp <= temps[ok].max() + 5
        col.append(poly_in_temp(temps[ok], f[ok, k], temp) if inside else np.nan)
    curve = Curve(ring["vcntrl"], col)
    lo, hi = ring["vcntrl"][0] - 0.2, ring["vcntrl"][-1] + 0.2
    for _ in range(60):
        mid = (lo + hi) / 2
        if curve(mid) > f_goal:
            lo = mid
        else:
            hi = mid
    v = (lo + hi) / 2
    return v, abs(curve.slope(v))


# ---------------------------------------------------------------- OTA, STANDBY, V-I

OTA_START_US = 40          # us after EN; the V-I converter starts within 30.5 us (row vi_startup)
OTA_START_FIGURES = ("sense_v", "vref_v", "iota_a")
OTA_GM_FIGURES = ("gm_us", "iota_ua", "vos_mv", "vi_os_mv")
OTA_FIGURES = OTA_GM_FIGURES + ("gain_db_0p3", "gain_db_0p6", "gain_db_0p9", "vout_min_v", "c_f_pf")


def bias_chain(node):
    """The divider's and the V-I converter's nodes, which the C_F run holds at its start."""
    return node.startswith(("xvi.", "xvref.")) or node in ("vref", "sense")


def bias_state(pt, temp, tag, codes=None):
    """Nodesets, and initial conditions on the bias chain, from benches/ota_start.sp, a start from EN
    rising at temp with the V-I converter's codes (rnc, rnf, rp) if given.

    An operating point alone can rest in the converter's stalled state. A nodeset from another
    temperature's start did not hold it at ss from 125 to -40 C."""
    params = dict(tstop=f"{OTA_START_US}u", tsave=f"{OTA_START_US - 0.1:g}u", **(codes or {}))
    start = pt.run("benches/ota_start.sp", params, temp=temp, expect=OTA_START_FIGURES, tag=f"ota_start_{tag}")
    if abs(start["sense_v"] - start["vref_v"]) > SENSE_TOL:
        raise BenchError(f"the OTA's bias chain started from EN has SENSE {start['sense_v']:.3f} V against "
                         f"VREF {start['vref_v']:.3f} V after {OTA_START_US} us at {tag}")
    # The driven nets keep their nodesets too: without them the sweeps at some temperatures fell
    # into endless gmin stepping.
    _, state = last_nodes(pt.dir / "ota_start.dat", OTA_START_FIGURES)
    os.remove(pt.dir / "ota_start.dat")
    if not any(bias_chain(c) for c in state):
        raise BenchError(f"the start of the OTA's bias chain at {tag} holds none of its nodes")
    seed = pt.dir / f"ota_state_{tag}.spice"
    seed.write_text("* state of benches/ota_start.sp, written by scripts/blocks.py\n"
                    + "".join(f".nodeset v({c})={v:.8e}\n" for c, v in state.items())
                    + "".join(f".ic v({c})={v:.8e}\n" for c, v in state.items() if bias_chain(c)))
    return seed


def ota_on_bias(pt, temp, full=True):
    """The OTA bench on the V-I converter's IOTA and SENSE at temp (benches/ota_gm.sp), G_m, IOTA and
    the offsets alone unless full, from the state of a start from EN rising at the same temperature."""
    tag = f"{temp:g}C"
    seed = bias_state(pt, temp, tag)
    return pt.run("benches/ota_gm.sp", dict(full=int(full)), temp=temp, includes=[seed],
                  expect=OTA_FIGURES if full else OTA_GM_FIGURES, tag=f"ota_gm_{tag}" + ("" if full else "_gm"))


def measure_ota(pt):
    """Gain against V_CNTRL, offset and C_F from the OTA bench on the V-I converter's bias.

    The bench's G_m stands in where no balance run at a temperature shows the in-situ G_m."""
    gain_temps, gains, gm_bench = [], [], []
    c_f = vos = None
    for temp in RING_TEMPS:
        f = ota_on_bias(pt, temp)
        points = {0.3: f["gain_db_0p3"], 0.6: f["gain_db_0p6"], 0.9: f["gain_db_0p9"]}
        v40 = round(f["vout_min_v"], 3)
        if 0.3 < v40 < 0.9 and v40 not in points:
            points[v40] = 40.0
        gain_temps.append(temp)
        gains.append(points)
        gm_bench.append(f["gm_us"] * 1e-6)
        if temp == TRIM_TEMP:
            c_f = f["c_f_pf"] * 1e-12 + PASS_GATE_C
            vos = f["vos_mv"] * 1e-3
        print(f"ota_{temp:g}c_gain_db = " + " ".join(f"{v:g}:{g:.1f}" for v, g in sorted(points.items())))
        print(f"ota_{temp:g}c_gm_us = {f['gm_us']:.3f}")
    # common V_CNTRL grid
    grid = sorted({v for g in gains for v in g})
    gain_db = [list(np.interp(grid, sorted(g), [g[v] for v in sorted(g)])) for g in gains]
    print(f"c_f_loop_pf = {c_f * 1e12:.3f}")      # the OTA's C_F with the ring's pass gate
    return dict(gain_temps=gain_temps, gain_vcntrl=grid, gain_db=gain_db, vos_v=vos,
                gm_bench_temps=gain_temps, gm_bench_s=gm_bench), c_f


def measure_standby(pt, vc0):
    rates = []
    for temp in RING_TEMPS:
        f = pt.run("benches/ota_standby.sp", dict(vc0=f"{vc0:.4f}"), temp=temp,
                   expect=("standby_drift_mv_per_ms",), tag=f"standby_{temp:g}C")
        rates.append(f["standby_drift_mv_per_ms"])
        print(f"standby_{temp:g}c_mv_per_ms = {rates[-1]:.3f}")
    return dict(temps=list(RING_TEMPS), rate=rates)


def measure_vi_startup(pt):
    """V-I converter start-up from EN, the longer of -40 C and the trim temperature."""
    worst = 0.0
    for temp in (-40.0, TRIM_TEMP):
        f = pt.run("benches/vi_conv.sp", {}, temp=temp, expect=("t_start_us", "i_fvc_ua"), tag=f"vi_{temp:g}C")
        print(f"vi_startup_{temp:g}c_us = {f['t_start_us']:.3f}")
        worst = max(worst, f["t_start_us"] * 1e-6)
    return worst


# ---------------------------------------------------------------- R_P FINE TRIM

RP_CODES = 32
RP_TEMPS = (-40.0, TRIM_TEMP, 125.0)


def measure_rp_trim(pt, rn=128, temps=RP_TEMPS):
    """I_FVC at every R_P code over I_FVC at RP_MID, at the trim temperature (benches/vi_rp.sp).

    F follows I_FVC, so the model scales its balance frequency by this ratio. Where temps holds the
    ends of the temperature range, the same table there gives the TC shift across the codes,
    d/dT ln(I(31)/I(0))."""
    if TRIM_TEMP not in temps:
        raise BenchError(f"the R_P trim's table needs the trim temperature {TRIM_TEMP:g} C")
    names = [f"rp_ppm_{c:02d}" for c in range(RP_CODES)]
    tables = {}
    for temp in temps:
        f = pt.run("benches/vi_rp.sp", dict(rn=rn), temp=temp, expect=names, tag=f"rp_{temp:g}C")
        missing = [k for k in names if k not in f]
        if missing:
            raise BenchError(f"R_P trim at {temp:g} C: no figure printed for {', '.join(missing)}")
        ratio = 1 + 1e-6 * np.array([f[k] for k in names])
        if not np.all(np.isfinite(ratio)) or np.any(ratio <= 0) or ratio[RP_MID] != 1:
            raise BenchError(f"R_P trim at {temp:g} C: the ratios to code {RP_MID} are not a table of I_FVC")
        tables[temp] = ratio

    # steps, range and DNL at the trim temperature, in shares of F at RP_MID
    ratio = tables[TRIM_TEMP]
    steps = ratio[:-1] - ratio[1:]
    span = ratio[0] - ratio[-1]
    if span <= 0:
        raise BenchError(f"R_P trim: F at code {RP_CODES - 1} is not below F at code 0")
    dnl = steps / (span / (RP_CODES - 1)) - 1

    # TC shift across the codes, the chord between the ends of the range
    low, high = min(temps), max(temps)
    if high > low:
        shift = (np.log(tables[high][-1] / tables[high][0]) - np.log(tables[low][-1] / tables[low][0])) / (high - low)

    print(f"rp_step_min_pct = {steps.min() * 100:.5f}")
    print(f"rp_step_max_pct = {steps.max() * 100:.5f}")
    print(f"rp_range_pct = {span * 100:.4f}")
    print(f"rp_dnl_min_lsb = {dnl.min():.4f}")
    print(f"rp_dnl_max_lsb = {dnl.max():.4f}")
    print(f"rp_monotonic = {int(np.all(steps > 0))}")
    for temp in temps:
        print(f"rp_range_{temp:g}c_pct = {(tables[temp][0] - tables[temp][-1]) * 100:.4f}")
    if high > low:
        print(f"rp_tc_shift_ppm_per_c = {shift * 1e6:.3f}")
    return [float(r) for r in ratio]


# ---------------------------------------------------------------- BALANCE

class Unsettled(BenchError):
    def __init__(self, msg, f_bal=None):
        super().__init__(msg)
        self.f_bal = f_bal


def period_averages(t, y, t_fvc):
    n = int(t[-1] / t_fvc + 1e-9)
    out = []
    for k in range(n):
        w = (t >= k * t_fvc) & (t <= (k + 1) * t_fvc)
        tw = t[w]
        out.append(float(np.trapezoid(y[w], tw) / (tw[-1] - tw[0])))
    return np.array(out)


def run_periods(t, vh, vref, sense, iota, f_clk):
    """Period averages of a balance run: V_H, VREF, SENSE - VREF and the OTA's current."""
    t_fvc = N_DIV / f_clk
    return dict(vh_p=period_averages(t, vh, t_fvc), vref_p=period_averages(t, vref, t_fvc),
                sense_p=period_averages(t, sense - vref, t_fvc), i_p=period_averages(t, iota, t_fvc))


def settle_check(t, vh, vref, sense, iota, f_clk, standard=None):
    """Guards of a balance run (review finding D6), raising Unsettled with the one that failed."""
    return settle_periods(run_periods(t, vh, vref, sense, iota, f_clk), standard or STANDARD)


def settle_periods(p, standard):
    vh_p, sense_p, i_p = p["vh_p"], p["sense_p"], p["i_p"]
    if len(vh_p) < 5:
        raise Unsettled(f"only {len(vh_p)} whole FVC periods")
    sense_err = sense_p[-1]
    steps = np.diff(vh_p)

    # guards
    if abs(sense_err) > SENSE_TOL or abs(sense_p[-1] - sense_p[-2]) > standard["sense_step"]:
        raise Unsettled(f"SENSE is {sense_err * 1e3:.2f} mV from VREF and moved "
                        f"{(sense_p[-1] - sense_p[-2]) * 1e3:.3f} mV over the last period: "
                        f"the V-I converter has not settled")
    if abs(steps[-1]) > VH_STEP_TOL:
        raise Unsettled(f"V_H moved {steps[-1] * 1e3:.3f} mV over the last period")
    if abs(i_p[-1]) > OTA_LINEAR:
        raise Unsettled(f"the OTA's current {i_p[-1] * 1e9:.1f} nA is outside its linear range")

    tail, ratio, i_tail = geometric_tail(vh_p, i_p)
    return dict(p, vh_inf=vh_p[-1] + tail, i_inf=i_p[-1] + i_tail, tail=tail, ratio=ratio, sense_err=sense_err)


def geometric_tail(vh_p, i_p=None):
    """The rest of a geometric settling after the last period average, none where the steps are in
    the noise. With i_p, the OTA's current, which follows V_H, gets the rest of its settling at the
    same ratio as a third value."""
    steps = np.diff(vh_p)
    r1 = steps[-1] / steps[-2] if steps[-2] != 0 else 0.0
    r0 = steps[-2] / steps[-3] if steps[-3] != 0 else 0.0
    geometric = (RATIO_RANGE[0] <= r1 <= RATIO_RANGE[1] and RATIO_RANGE[0] <= r0 <= RATIO_RANGE[1]
                 and abs(r1 - r0) <= RATIO_SPREAD)
    if i_p is None:
        return (steps[-1] * r1 / (1 - r1), (r0 + r1) / 2) if geometric else (0.0, None)
    if not geometric:
        return 0.0, None, 0.0
    return steps[-1] * r1 / (1 - r1), (r0 + r1) / 2, (i_p[-1] - i_p[-2]) * r1 / (1 - r1)


def balance_estimate(p, f_clk, gm, standard=STANDARD):
    """Balance frequency from a run's period averages, corrected for the OTA's remaining current,
    and its resolution.

    A run whose estimate moved more than the standard's resolution against the same estimate from
    its first BAL_CHECK periods fewer raises Unsettled. Without a given G_m each estimate fits its own.
    The resolution is that change plus GM_SPREAD of the G_m correction."""
    s = settle_periods(p, standard)

    # The given G_m comes first: with the OTA on SENSE the fit to a run's own settling reads low, by
    # 19% at tt against the pair of two settled runs, where the OTA bench's was within 0.3% (F91).
    # V_H and the OTA's current both take the rest of their settling: with the current of the last
    # period alone, V_H at balance moved with the part of V_H's step that the given G_m does not
    # match, and 70 runs of e57e175 needed a continuation for it (F111).
    def estimate(vh_p, i_p):
        g = gm or in_situ_gm(vh_p, i_p, moving_only=True)
        if g is None:
            raise BenchError("V_H settled too little to give G_m, and none was given")
        tail, _, i_tail = geometric_tail(vh_p, i_p)
        vh_bal = vh_p[-1] + tail + (i_p[-1] + i_tail) / g
        return f_clk * (vh_p[-1] + tail) / vh_bal, g, vh_bal

    f_bal, g, vh_bal = estimate(s["vh_p"], s["i_p"])
    n = len(s["vh_p"]) - BAL_CHECK
    if n < 5:
        raise Unsettled(f"only {len(s['vh_p'])} whole FVC periods, too few to check convergence", f_bal)
    f_early, _, _ = estimate(s["vh_p"][:n], s["i_p"][:n])
    if abs(f_bal - f_early) > standard["resolution"] * f_bal:
        raise Unsettled(f"the balance moved {(f_bal / f_early - 1) * 1e6:+.1f} ppm over the last {BAL_CHECK} "
                        f"periods", f_bal)
    resolution = abs(f_bal - f_early) + GM_SPREAD * abs(f_bal - f_clk)
    return f_bal, dict(s, gm=g, vh_bal=vh_bal, f_early=f_early, resolution_hz=resolution)


def held_samples(t, vh, f_clk):
    """V_H just before each PHS sample at count 13.5, which holds the previous period's sample."""
    tr = 1 / f_clk
    t_fvc = N_DIV * tr
    n = int(t[-1] / t_fvc)
    return np.interp([k * t_fvc + 13.5 * tr for k in range(n)], t, vh)


def sample_decay(held, min_step=DECAY_MIN_STEP):
    """a from the held samples: the median ratio of one period's step to the one before, over steps
    larger than min_step. The first sample carries PRE's release and is left out."""
    steps = np.diff(held[1:])
    decay = [steps[k + 1] / steps[k] for k in range(len(steps) - 1) if abs(steps[k]) > min_step]
    return float(np.median(decay)) if decay else None


def measure_decay(pt, temp, cs=CS_MID):
    """a at C_S code cs from the held V_H of the FVC core and its phases after PRE's release
    (benches/fvc_decay.sp), with I_FVC DECAY_RATIO of the balance current at 64 MHz."""
    tr = 1 / F_TARGET
    t_fvc = N_DIV * tr
    i_fvc = DECAY_RATIO * pt.vdd / 2 * (CS_BASE + cs * CS_STEP) / t_fvc
    tstop = DECAY_PERIODS * t_fvc + tr / 2
    pt.run("benches/fvc_decay.sp", dict(iin=f"{i_fvc:.5e}", tr=f"{tr:.8e}", code=cs, tstop=f"{tstop:.6e}",
                                        tmax=f"{tr / 50:.4e}"), temp=temp, expect=("vh_end",), tag=f"decay_{temp:g}C")
    d = np.loadtxt(pt.dir / "decay.dat", skiprows=1)
    a = sample_decay(held_samples(d[:, 0], d[:, 1], F_TARGET))
    if a is None or not 0 < a < 1:
        raise BenchError(f"the held V_H at {temp:g} C gives no decay ratio between 0 and 1 ({a})")
    return a


def in_situ_gm(vh_p, i_p, moving_only=False):
    """G_m from the OTA current against V_H while V_H settles, with the V-I converter's bias.

    With moving_only the fit takes only the periods in which V_H still moves. Settled periods add no
    slope, and their weight pulls the fit toward the OTA's curvature as a run grows: 25 ppm of the
    balance between 12 and 16 periods with the clock 0.16% off."""
    w = np.abs(i_p) < 100e-9
    if moving_only:
        w &= np.abs(np.diff(vh_p, prepend=vh_p[0])) > VH_MOVING
    w[:2] = False
    if w.sum() < 3 or np.ptp(vh_p[w]) < 2e-3:
        return None
    return float(-np.polyfit(vh_p[w], i_p[w], 1)[0])


def read_wave(path):
    d = np.loadtxt(path, skiprows=1)
    return d[:, 0], d[:, 1], d[:, 2], d[:, 3], d[:, 4]


def last_nodes(path, excluded=()):
    """Time and node voltages of the last row of a `wrdata all` file, without the nets in excluded."""
    last = None
    with open(path) as handle:
        columns = handle.readline().split()
        for line in handle:
            last = line
    row = [float(x) for x in last.split()] if last else []
    if len(row) != len(columns):
        raise BenchError(f"{path}: the last row has {len(row)} of {len(columns)} columns")
    return row[0], {c: v for c, v in zip(columns, row) if c != "time" and c not in excluded and NODE.match(c)}


def end_state(path, tstop, tr):
    """Node voltages of the last row of a run's state.dat, which must be the state at tstop."""
    t_last, state = last_nodes(path, DRIVEN_NETS)
    if abs(t_last - tstop) > 1e-3 * tr:
        raise BenchError(f"{path}: the last row is not the state at the run's end {tstop:.6e} s")
    if len(state) < 100:
        raise BenchError(f"{path}: only {len(state)} node voltages")
    return state


def fvc_node(node):
    """The FVC core's and the phase generator's nets, whose switched state a hot start holds."""
    return node.startswith(("xfvc.", "xph.")) or node in FVC_NETS


def state_ic(pt, state, name, held=None):
    """Initial conditions from a run's end state: .ic on every node, or only on the nodes that held
    accepts and .nodeset on the others."""
    ic = pt.dir / f"{name}.ic.spice"
    ic.write_text(f"* state at the end of {name}, written by scripts/blocks.py\n"
                  + "".join(f".ic v({c})={v:.8e}\n" if held is None or held(c) else f".nodeset v({c})={v:.8e}\n"
                            for c, v in state.items()))
    return ic


def balance(pt, rn, cs, temp, gm, vcn, f_clk=F_TARGET, vdd=None, vcn_of=None, fine=False, start=None, rp=RP_MID):
    """Balance frequency of the V-I/FVC/OTA bench for these codes, with V_CNTRL held at vcn.

    The first run starts from the operating point, or from EN rising where that point leaves the V-I
    converter stalled (for good at that R_N code). A run that has not converged, whose OTA current is
    outside its linear range or whose clock is more than clock_tol off its balance is continued from
    its own last state, at its estimate or nearer balance, up to BAL_TRIES runs in all. Where vcn_of
    is given (V_CNTRL at which the ring runs a clock), V_CNTRL moves with the clock (F67). A fine run
    is clocked within CLOCK_FINE of its balance, any other within CLOCK_TOL. With start, node voltages
    of another run's end, the first run starts hot from them instead of cold: the FVC's and the
    phases' nodes held there, and the others a first guess for the operating point, which then finds
    the DC bias at these codes and this temperature with the V-I converter running (F93)."""
    clock_tol = CLOCK_FINE if fine else CLOCK_TOL
    # A supply end starts hot from another supply, whose kick needs the whole standard (F105).
    hot_periods = STANDARD["periods"] if fine else HOT_PERIODS
    enstart = int(rn in pt.en_start)
    codes = pt.codes_file(rn=rn, cs=cs, rp=rp, name="bal")
    last = None
    # initial conditions of a continuation, or of the first run where another run's end state is given
    seed = state_ic(pt, start, f"start_rn{rn}_cs{cs}_{temp:g}C", held=fvc_node) if start else None
    cold = None               # G_m, decay and kick of the last run from the operating point or EN
    settled = None            # V_H and the OTA's current of the last settled run
    carried = None            # period averages of the runs that this one continues at the same clock
    gm_pair = None            # G_m from two settled runs at different clocks
    for attempt in range(BAL_TRIES):
        tr = 1 / f_clk
        t_fvc = N_DIV * tr
        warm = seed is not None
        # Each run ends half a ring cycle into count 0 (benches/fvc_balance.sp). A continuation
        # starts there, and a start from EN clocks from a whole number of half cycles.
        if warm:
            t_clk = -tr / 2
        else:
            t_clk = np.ceil(BAL_START / t_fvc) * t_fvc if enstart else 0.0
        if carried:
            periods = CONTINUE_PERIODS
        elif warm:
            periods = WARM_PERIODS if attempt else hot_periods
        else:
            periods = STANDARD["periods"] if fine else COLD_PERIODS
        t_end = t_clk + periods * t_fvc
        tstop = t_end + tr / 2
        p = dict(fring=f"{f_clk:.8g}", tr=f"{tr:.8e}", vcn=f"{vcn:.4f}", enstart=0 if warm else enstart,
                 warm=int(warm), tclk=f"{t_clk:.9e}", thalf=f"{tr / 2:.9e}", t1=f"{t_end - t_fvc:.9e}",
                 t2=f"{t_end:.9e}", tstop=f"{tstop:.9e}")
        tag = (f"bal_rn{rn}_cs{cs}" + ("" if rp == RP_MID else f"_rp{rp}") + f"_{temp:g}C" + (f"_{vdd:g}V" if vdd else "")
               + (f"_try{attempt}" if attempt else ""))
        try:
            f = pt.run("benches/fvc_balance.sp", p, temp=temp, includes=[codes] + ([seed] if warm else []),
                       vdd=vdd, tag=tag)
        except SpiceError as err:
            # Start from EN rising where ngspice finds no operating point with EN high, because
            # everything starts off there (F48). A hot start holds another run's state, at other
            # codes or another temperature, so its operating point can fail too (F91).
            if (warm and attempt) or enstart or "op failed" not in str(err):
                raise
            last = err
            log(f"{tag}: {err}")
            enstart, seed = 1, None
            continue

        # stalled V-I converter at the operating point
        if "stalled_op_v" in f and not enstart and not warm:
            last = f"SENSE {f['stalled_op_v'] * 1e3:.1f} mV from VREF at the operating point"
            log(f"{tag}: {last}; start from EN rising")
            enstart = 1
            pt.en_start.add(rn)
            continue
        missing = [k for k in ("vh_v", "vref_v", "iout_na") if k not in f]
        if missing:
            raise SpiceError(f"{tag}: no figure printed for {', '.join(missing)}")

        # waveform after the clock starts, and the state at its end
        wave = pt.dir / f"{pt.n:02d}_{tag}.dat"
        os.replace(pt.dir / "balance.dat", wave)
        state = end_state(pt.dir / "state.dat", tstop, tr)
        os.remove(pt.dir / "state.dat")
        t, vh, vref, sense, iota = read_wave(wave)
        clocked = t >= t_clk
        t, vh, vref, sense, iota = t[clocked] - t_clk, vh[clocked], vref[clocked], sense[clocked], iota[clocked]
        periods_p = run_periods(t, vh, vref, sense, iota, f_clk)
        if carried:
            periods_p = {k: np.concatenate([carried[k], v]) for k, v in periods_p.items()}
        carried = None
        if not warm:
            cold = dict(gm=in_situ_gm(periods_p["vh_p"], periods_p["i_p"]), t=t, vh=vh, f_clk=f_clk)

        # guards, convergence and continuations
        try:
            f_bal, s = balance_estimate(periods_p, f_clk, gm, STANDARD)
        except Unsettled as err:
            last = err
            log(f"{tag}: {err}")
            vh_p, vref_p, i_p = periods_p["vh_p"], periods_p["vref_p"], periods_p["i_p"]
            if abs(np.mean(sense[t >= t[-1] - t_fvc] - vref[t >= t[-1] - t_fvc])) > SENSE_TOL:
                enstart, seed = 1, None
                pt.en_start.add(rn)
                continue
            if abs(i_p[-1]) > OTA_LINEAR:
                # Move the clock to where V_H would sit at VREF, as V_H is linear in the period.
                f_clk = f_clk * vh_p[-1] / vref_p[-1]
            elif err.f_bal and abs(err.f_bal / f_clk - 1) > clock_tol:
                f_clk = err.f_bal
            else:
                # Still settling at a clock near enough: the run goes on at that clock for
                # CONTINUE_PERIODS and is judged with the periods before (F111).
                carried = periods_p
            vcn = vcn_of(f_clk) if vcn_of else vcn
            seed = state_ic(pt, state, f"{pt.n:02d}_{tag}")
            continue
        except BenchError as err:
            raise BenchError(f"{tag}: {err}")

        # With the OTA on SENSE the in-situ G_m can read half the true one where V_H swings far
        # (F89). Two settled runs at different clocks give it from their DC points instead.
        here = (s["vh_inf"], s["i_inf"])
        if settled and abs(here[0] - settled[0]) > PAIR_MIN_DV:
            g_pair = -(here[1] - settled[1]) / (here[0] - settled[0])
            if g_pair > 0:
                s["gm"], s["vh_bal"] = g_pair, s["vh_inf"] + s["i_inf"] / g_pair
                gm_pair = g_pair
                f_bal = f_clk * s["vh_inf"] / s["vh_bal"]
        settled = here

        if abs(f_bal / f_clk - 1) > clock_tol:
            last = f"the clock {(f_clk / f_bal - 1) * 100:+.3f}% from the balance that it gives"
            f_clk = f_bal
            vcn = vcn_of(f_clk) if vcn_of else vcn
            log(f"{tag}: {last}; continue at {f_bal / 1e6:.4f} MHz, V_CNTRL {vcn:.4f} V")
            seed = state_ic(pt, state, f"{pt.n:02d}_{tag}")
            continue

        # Take a from the steps of the held samples, not from their distance to the period average,
        # because on the extracted core ct couples onto V_H and offsets the two steadily (F54). The
        # decay, the first sample's kick and the in-situ G_m come from the last run that started
        # cold, as a continuation starts settled. A hot start begins near balance, so it shows none of
        # them, and its V_H swing gave 1.4 to 2.3 uS where cold starts give 2.7 to 2.9 (F93).
        info = dict(f_clk=f_clk, vh_inf=s["vh_inf"], vh_bal=s["vh_bal"], i_last=s["i_p"][-1], gm=s["gm"],
                    gm_in_situ=None, gm_pair=gm_pair, tail=s["tail"], a=None, first_sample=None, held_last=None,
                    vref=float(s["vref_p"][-1]), vcntrl=vcn, periods=periods, runs=attempt + 1, enstart=enstart,
                    hot=start is not None, sense_err=s["sense_err"], sense=float(s["vref_p"][-1] + s["sense_err"]),
                    resolution_hz=s["resolution_hz"], wave=str(wave), vh_v=f["vh_v"], iout_na=f["iout_na"],
                    state=state)
        if cold:
            held = held_samples(cold["t"], cold["vh"], cold["f_clk"])
            info.update(gm_in_situ=cold["gm"], a=sample_decay(held),
                        first_sample=float(held[1]), held_last=float(held[-1]))
        return f_bal, info
    raise BenchError(f"balance run at R_N {rn}, C_S {cs}, {temp:g} C not settled after {BAL_TRIES} runs: {last}")


def balance_guess(process, res, cap, rn, cs, temp):
    """First clock of a balance run from the tt trim, the process and the kit's passive corners."""
    for name, corner in (("resistor", res), ("capacitor", cap)):
        if corner not in PASSIVES:
            raise BenchError(f"no first guess for the {name} corner {corner}")
    k_rppd, k_rhigh, _ = PASSIVES[res]
    k_cap = PASSIVES[cap][2]
    f_ref = F_TT_TRIM[0] * PROCESS_FACTOR.get(process, 1.0)
    _, rn_ref, cs_ref = F_TT_TRIM
    ratio = RN_RATIO * k_rhigh / k_rppd
    base = CS_GUESS_BASE
    f = f_ref / (k_rppd * k_cap) * (base + cs_ref) / (base + cs) * (1 + ratio * rn_ref / 256) / (1 + ratio * rn / 256)
    slope = SLOPE_RN0 + (SLOPE_RN255 - SLOPE_RN0) * rn / 255
    return f * (1 + slope * (temp - TRIM_TEMP))


def bench_gm(ota, temp):
    """OTA bench G_m at temp, the stand-in where a balance run's V_H moved too little to show one."""
    return float(np.interp(temp, ota["gm_bench_temps"], ota["gm_bench_s"]))


def measure_balance(pt, ring, band, ota):
    """Balance runs of BALANCE_POINTS.

    The first runs alone because its result scales every later guess. The other runs at the trim
    temperature follow, and a run at 0 or 85 C is then guessed from the run of its codes at the trim
    temperature, which saves the reruns of a guess more than CLOCK_TOL off. Up to BLOCK_WORKERS run
    at once, each in a separate run folder. A point after the first at its temperature starts hot
    from the end of the run at the trim temperature nearest its R_N code."""
    def one(k, scale):
        temp, rn, cs = BALANCE_POINTS[k]
        worker = pt if k == 0 else Point(pt.corner, pt.temp, pt.vdd, pt.dir / f"bal_{k}")
        guess = balance_guess(pt.process, pt.res, pt.cap, rn, cs, temp) * scale
        vcn, _ = ring_lock(ring, band, guess, temp)
        f_bal, info = balance(worker, rn, cs, temp, bench_gm(ota, temp), vcn, f_clk=guess,
                              vcn_of=lambda f: ring_lock(ring, band, f, temp)[0], start=hot_start(k))
        return guess, info["vcntrl"], f_bal, info

    def hot_start(k):
        """The end state of the finished trim-temperature run nearest in R_N code, for every point but
        the first: it starts there instead of from EN (F93). The first starts cold, for the decay and
        the first sample's kick. G_m comes from the OTA bench at each temperature (D23), so the first
        points at 0 and 85 C start hot too, as the TC sweep's do (F111)."""
        if k == 0:
            return None
        _, rn, cs = BALANCE_POINTS[k]
        _, j = min((abs(BALANCE_POINTS[j][1] - rn), j) for j in done if BALANCE_POINTS[j][0] == TRIM_TEMP)
        return done[j][3]["state"]

    def scale_of(k):
        _, rn, cs = BALANCE_POINTS[k]
        for j, (temp, rn_j, cs_j) in enumerate(BALANCE_POINTS):
            if j in done and temp == TRIM_TEMP and (rn_j, cs_j) == (rn, cs):
                return done[j][2] / balance_guess(pt.process, pt.res, pt.cap, rn, cs, temp)
        return done[0][2] / done[0][0]

    # first alone, then the trim temperature, then the others
    done = {0: one(0, 1.0)}
    rest = range(1, len(BALANCE_POINTS))
    for stage in ([k for k in rest if BALANCE_POINTS[k][0] == TRIM_TEMP],
                  [k for k in rest if BALANCE_POINTS[k][0] != TRIM_TEMP]):
        scales = [scale_of(k) for k in stage]
        with ThreadPoolExecutor(max_workers=BLOCK_WORKERS) as pool:
            done.update(zip(stage, pool.map(one, stage, scales)))
    first, rest = done[0], [done[k] for k in rest]

    entries, runs = [], []
    for (temp, rn, cs), (guess, vcn, f_bal, info) in zip(BALANCE_POINTS, [first] + rest):
        entries.append(dict(temp=temp, rn=rn, cs=cs, vdd=pt.vdd, vcntrl=round(vcn, 4), f_bal_hz=f_bal))
        runs.append(info)
        print(f"bal_rn{rn}_cs{cs}_{temp:g}c_mhz = {f_bal / 1e6:.5f}")
        log(f"balance R_N {rn} C_S {cs} {temp:g} C: {f_bal / 1e6:.4f} MHz at V_CNTRL {vcn:.3f} V "
            f"(guess {guess / 1e6:.4f}), {info['runs']} runs, the last of {info['periods']} periods, G_m {info['gm'] * 1e6:.2f} uS, a {info['a']}, "
            f"tail {info['tail'] * 1e3:.3f} mV, start from {'a state' if info['hot'] else 'EN' if info['enstart'] else 'op'}")
    return entries, runs


# ---------------------------------------------------------------- ONE CORNER

def measure_corner(corner, temp, vdd, run_dir, states=None, rp_temps=(TRIM_TEMP,)):
    """Measured data set of one corner point, the input of model/fit.py. Where states is a list, the
    balance runs' temperatures, R_N codes and end states are added to it. rp_temps are the
    temperatures of the R_P trim's table."""
    pt = Point(corner, temp, vdd, run_dir)
    t0 = time.time()
    band, ring = measure_ring(pt)
    t_ring = time.time()
    ota, c_f = measure_ota(pt)
    v_lock27, _ = ring_lock(ring, band, F_TARGET, TRIM_TEMP)
    droop = measure_standby(pt, v_lock27)
    vi_startup = measure_vi_startup(pt)
    t_small = time.time()

    # The R_P trim's table runs beside the first balance run, which runs alone.
    with ThreadPoolExecutor(max_workers=1) as pool:
        rp_run = pool.submit(measure_rp_trim, Point(corner, temp, vdd, pt.dir / "rp"), temps=rp_temps)
        entries, runs = measure_balance(pt, ring, band, ota)
        rp_gain = rp_run.result()
    t_bal = time.time()
    if states is not None:
        states.extend((e["temp"], e["rn"], r["state"]) for e, r in zip(entries, runs))

    # G_m comes from the OTA bench on the V-I converter's IOTA and SENSE at each of its temperatures
    # (D23). The balance runs' in-situ G_m is a cross-check: from the DC points of two settled runs
    # of one balance at different clocks where a run has them, else from the cold run's settling,
    # which at e57e175 read 0.76 to 1.37 times the bench's at 27 C over the fifteen model points
    # and jumped by up to half between the temperatures of one point, because the OTA's reference is
    # SENSE, which moves with V_H's swing (F89, F91).
    ota["temps"] = list(ota["gm_bench_temps"])
    ota["gm_s"] = list(ota["gm_bench_s"])
    ota["isat_a"] = None
    checks = [(e["temp"], e["rn"], e["cs"], "pair" if r["gm_pair"] else "settling", r["gm_pair"] or r["gm_in_situ"])
              for e, r in zip(entries, runs) if r["gm_pair"] or r["gm_in_situ"]]
    if not checks:
        raise BenchError("no balance run gave an in-situ G_m to cross-check the OTA bench's")
    for T, rn, cs, source, g in checks:
        ratio = g / bench_gm(ota, T)
        name = f"rn{rn}_cs{cs}_{T:g}c"
        print(f"gm_in_situ_{name}_us = {g * 1e6:.3f}")
        print(f"gm_in_situ_ratio_{name} = {ratio:.3f}")
        log(f"in-situ G_m at R_N {rn}, C_S {cs}, {T:g} C from its {source}: {ratio:.3f} times the OTA bench's")
        if not GM_CHECK[0] <= ratio <= GM_CHECK[1]:
            raise BenchError(f"the in-situ G_m at R_N {rn}, C_S {cs}, {T:g} C from its {source} is {ratio:.2f} "
                             f"times the OTA bench's, outside {GM_CHECK[0]} to {GM_CHECK[1]}")

    # a and the first sample's kick
    decays = [r["a"] for r in runs if r["a"] is not None]
    if not decays:
        raise BenchError("no balance run settled from a kick large enough to give a")
    a = float(np.median(decays))
    kicks = [r["held_last"] - r["first_sample"] for r in runs if r["held_last"] is not None]

    # data set and figures
    data = {
        "corner": corner, "vdd": vdd, "temp": temp,
        "ring": ring,
        "ota": ota,
        "balance": entries,
        "c_f": c_f,
        "a": a,
        "standby_droop_v_per_s": droop,
        "pre_kick_v": float(np.median(kicks)),
        "vi_startup_s": vi_startup,
        "rp_gain": rp_gain,
        "minutes": dict(ring=(t_ring - t0) / 60, small=(t_small - t_ring) / 60, balance=(t_bal - t_small) / 60,
                        total=(t_bal - t0) / 60),
        "runs": pt.n,
    }
    for T, g in zip(ota["temps"], ota["gm_s"]):
        print(f"gm_{T:g}c_us = {g * 1e6:.3f}")
    print(f"a = {a:.4f}")
    print(f"pre_kick_mv = {data['pre_kick_v'] * 1e3:.2f}")
    print(f"vi_startup_us = {vi_startup * 1e6:.2f}")
    for k, v in data["minutes"].items():
        print(f"minutes_{k} = {v:.2f}")
    print(f"runs = {pt.n}")
    return data


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--corner", choices=sorted(CORNERS))
    ap.add_argument("--temp", type=float)
    ap.add_argument("--dir")
    ap.add_argument("--out")
    a = ap.parse_args(argv)
    corner = os.environ.get("SIGNOFF_CORNER") or a.corner or "tt"
    temp = float(os.environ["SIGNOFF_TEMP"]) if os.environ.get("SIGNOFF_TEMP") else (
        a.temp if a.temp is not None else CORNERS[corner]["temp"])
    vdd = float(os.environ["SIGNOFF_VDD"]) if os.environ.get("SIGNOFF_VDD") else CORNERS[corner]["vdd"]
    run_dir = os.environ.get("SIGNOFF_DIR") or a.dir or ROOT / "build" / "runs" / f"blocks_{corner}"
    try:
        data = measure_corner(corner, temp, vdd, run_dir)
    except (SpiceError, BenchError) as err:
        print(f"blocks failed at {corner}: {err}", file=sys.stderr)
        print(f"FAILED: {err}")
        return 1
    out = Path(a.out or Path(run_dir) / "blocks.json")
    out.write_text(json.dumps(data, indent=1) + "\n")
    log(f"measured data in {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
