#!/usr/bin/env python3
"""Nowvane bench driver: the command of the sign-off's benches `loop` (architecture section 7) and
`stop` (review case 3: CLK_OUT's last and first pulses around a stop of the ring).

Bench loop:

At one corner and temperature it
  1. measures the blocks through the plain decks of benches/: the ring's tuning per band, the OTA's
     G_m, and the balance bench (V-I converter, FVC and OTA clocked through a real source impedance);
  2. finds the codes for its corner, as calibration will (architecture section 5): the band nearest
     64 MHz at V_CNTRL = VPRE, the R_N code with the smallest slope of the balance frequency between
     0 and 85 C, then the C_S code at 27 C that puts the balance frequency nearest 64 MHz;
  3. prints K_I and the bandwidth and phase margin of the sampled loop of architecture section 2;
  4. runs the whole transistor deck (benches/loop.sp) with those codes, from the lock voltage
     that the ring's tuning predicts, less the offset of a +2% frequency error; it settles, then
     measures frequency, V_CNTRL, the 4 MHz spur, supply power and the output's duty cycle.

Every figure is printed as `name = value`. Any failed simulation, measure or file ends the run
with a non-zero exit and a one-line reason: a check that can't run never passes.

Under `signoff` the corner comes from SIGNOFF_CORNER, SIGNOFF_TEMP, SIGNOFF_VDD and the header and
netlist from SIGNOFF_HEADER and SIGNOFF_NETLIST; standalone:
    python3 scripts/bench.py loop --corner tt [--temp 27]
    python3 scripts/bench.py stop --corner tt
"""
import argparse
import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

from measure import duty, edges, frequency, spur_dbc  # noqa: E402
from measure.frequency import MeasureError  # noqa: E402
from spice_run import CORNERS, SpiceError, run_deck  # noqa: E402

N_DIV = 16                # ring cycles per FVC period
F_TARGET = 64e6           # Hz
T_FVC = N_DIV / F_TARGET  # 250 ns
C_F = 7e-12               # the OTA's integrating capacitor (spice/ota.spice), with the pass gate's share
A_SHARE = 1 / 3           # a = C_L/(C_L + C_S): fvc_core's C_L ~ 1 pF against C_S ~ 2 pF
CS_CODES = 128
CS_BASE = 1.495e-12       # fvc_core's C_S at code 0 with its parasitics (fvc_core bench, tt: 1.498 pF)
CS_STEP = 9.37e-15        # one C_S code (fvc_core bench, tt)
RN_CODES = 256
TC_TEMPS = (0.0, 85.0)    # architecture section 5: symmetric about 42.5 C, the range's centre
TRIM_TEMP = 27.0


class BenchError(RuntimeError):
    pass


def log(msg):
    print(f"# {msg}", file=sys.stderr, flush=True)


class Point:
    """One corner and temperature, with its own run folder (benches share no results)."""

    def __init__(self, corner, temp, vdd, run_dir):
        self.corner, self.temp, self.vdd = corner, temp, vdd
        self.dir = Path(run_dir)
        self.dir.mkdir(parents=True, exist_ok=True)
        self.n = 0
        self.last_log = ""        # ngspice's log of the latest run

    def run(self, deck, params=None, temp=None, includes=(), expect=(), tag=None):
        self.n += 1
        name = f"{self.n:02d}_{tag or Path(deck).stem}"
        figs, self.last_log = run_deck(deck, self.dir, self.corner, temp=temp, vdd=self.vdd,
                                       params=params, expect=expect, extra_includes=includes, name=name)
        return figs

    def codes_file(self, band=None, rn=None, cs=None, name="codes"):
        """Static sources for the digital inputs of the analog top (as the logic drives them)."""
        lines = [f"* codes written by scripts/bench.py: band={band} rn={rn} cs={cs}"]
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
        p = self.dir / f"{name}_b{band}_rn{rn}_cs{cs}.spice"
        p.write_text("\n".join(lines) + "\n")
        return p


# ---------------------------------------------------------------- block benches

def ring_freq(pt, band, vc, temp):
    f = pt.run("benches/ring_tune.sp", dict(vc=vc, b0=band & 1, b1=(band >> 1) & 1), temp=temp,
               expect=("f_mhz",), tag=f"ring_b{band}_{vc:.3f}_{temp:g}C")
    return f["f_mhz"] * 1e6


def choose_band(pt):
    """Calibration step 1: with V_CNTRL at VPRE = VDD/2, the band whose frequency is nearest 64 MHz."""
    vpre = pt.vdd / 2
    best = None
    for band in range(4):
        f = ring_freq(pt, band, vpre, TRIM_TEMP)
        print(f"ring_b{band}_vpre_mhz = {f / 1e6:.4f}")
        if best is None or abs(f - F_TARGET) < abs(best[1] - F_TARGET):
            best = (band, f)
    if abs(best[1] / F_TARGET - 1) > 0.30:
        raise BenchError(f"no band within 30% of 64 MHz at VPRE (best {best[1] / 1e6:.2f} MHz): err_range")
    return best[0]


def lock_voltage(pt, band, f_goal, temp):
    """V_CNTRL where the ring runs f_goal at this temperature, and |K_vco| there (secant search)."""
    v0, v1 = pt.vdd / 2 - 0.05, pt.vdd / 2 + 0.05
    f0, f1 = ring_freq(pt, band, v0, temp), ring_freq(pt, band, v1, temp)
    for _ in range(4):
        if f1 == f0:
            raise BenchError("the ring's frequency does not move with V_CNTRL")
        v2 = v1 + (f_goal - f1) * (v1 - v0) / (f1 - f0)
        v2 = min(max(v2, 0.1), pt.vdd - 0.1)
        f2 = ring_freq(pt, band, v2, temp)
        v0, f0, v1, f1 = v1, f1, v2, f2
        if abs(f2 / f_goal - 1) < 0.002:
            break
    kvco = abs((f1 - f0) / (v1 - v0))
    return v1, kvco


def ota_gm(pt, temp):
    f = pt.run("benches/ota_gm.sp", {}, temp=temp, expect=("gm_us",), tag=f"ota_gm_{temp:g}C")
    return f["gm_us"] * 1e-6


def balance(pt, rn, cs, temp, gm, f_clk=F_TARGET, vcn=None):
    """Balance frequency of the V-I/FVC/OTA bench for these codes: where the OTA's current is zero."""
    tr = 1 / f_clk
    t_fvc = N_DIV * tr
    codes = pt.codes_file(rn=rn, cs=cs, name="bal")
    t_on = 20e-9                           # the deck's EN_RING rises at 20 ns
    # V_H's error shrinks about 0.42 a period after PRE's release (65 mV at the first sample), so the
    # ninth period is within 0.1 mV of balance (docs/failures.md F30)
    p = dict(fring=f"{f_clk:.6g}", tr=f"{tr:.6e}", vcn=f"{(vcn or pt.vdd / 2):.4f}",
             t1=f"{t_on + 8 * t_fvc:.6e}", t2=f"{t_on + 9 * t_fvc:.6e}", tstop=f"{t_on + 9 * t_fvc:.6e}")
    f = pt.run("benches/fvc_balance.sp", p, temp=temp, includes=[codes],
               expect=("vh_v", "vref_v", "iout_na"), tag=f"bal_rn{rn}_cs{cs}_{temp:g}C")
    # i(vcn) is the OTA's current into V_CNTRL: positive while VREF + Vos > VH. The OTA's G_m is taken
    # from its own bench, so the correction is only trusted near balance (callers run there).
    i_ota = f["iout_na"] * 1e-9
    vh_bal = f["vh_v"] + i_ota / gm
    return f_clk * f["vh_v"] / vh_bal, f


def cs_for(f_bal, cs, f_goal=F_TARGET):
    """The C_S code that moves a balance frequency f_bal (at code cs) to f_goal: 1/F is linear in C_S."""
    c_eff = CS_BASE + cs * CS_STEP
    return (c_eff * f_bal / f_goal - CS_BASE) / CS_STEP


def coarse_cs(pt, gm27):
    """A first C_S code near 64 MHz at mid R_N code, so that every later balance run sits near balance."""
    f0, _ = balance(pt, RN_CODES // 2, 64, TRIM_TEMP, gm27)
    f1, _ = balance(pt, RN_CODES // 2, 64, TRIM_TEMP, gm27, f_clk=f0)
    c = int(round(min(max(cs_for(f1, 64), 0), CS_CODES - 1)))
    log(f"coarse C_S: balance {f1 / 1e6:.3f} MHz at code 64, code {c} for 64 MHz")
    return c


def trim_rn(pt, cs_mid, gm):
    """Calibration step 2: the R_N code whose balance frequency moves least from 0 to 85 C."""
    def slope(rn):
        fa, _ = balance(pt, rn, cs_mid, TC_TEMPS[0], gm[TC_TEMPS[0]])
        fb, _ = balance(pt, rn, cs_mid, TC_TEMPS[1], gm[TC_TEMPS[1]])
        s = (fb - fa) / ((fa + fb) / 2) / (TC_TEMPS[1] - TC_TEMPS[0]) * 1e6   # ppm/C
        log(f"rn {rn}: slope {s:+.2f} ppm/C")
        return s

    lo, hi = 0, RN_CODES - 1
    s_lo, s_hi = slope(lo), slope(hi)
    print(f"tc_slope_rn0_ppm = {s_lo:.3f}")
    print(f"tc_slope_rn255_ppm = {s_hi:.3f}")
    if s_lo * s_hi > 0:
        raise BenchError(f"TC slopes at R_N codes 0 and 255 share a sign ({s_lo:+.1f}, {s_hi:+.1f} ppm/C): err_range")
    measured = {lo: s_lo, hi: s_hi}
    for _ in range(3):
        c = int(round(lo + (0 - s_lo) * (hi - lo) / (s_hi - s_lo)))
        c = min(max(c, lo + 1), hi - 1) if hi - lo > 1 else lo
        if c in measured:
            break
        s = slope(c)
        measured[c] = s
        if s * s_lo > 0:
            lo, s_lo = c, s
        else:
            hi, s_hi = c, s
        if hi - lo <= 1:
            break
    # the code where the slope, interpolated between the bracketing pair, is smallest
    c_zero = lo + (0 - s_lo) * (hi - lo) / (s_hi - s_lo)
    code = int(round(c_zero))
    print(f"tc_slope_trim_ppm = {np.interp(code, sorted(measured), [measured[k] for k in sorted(measured)]):.3f}")
    return code


def trim_cs(pt, rn, cs_guess, gm27):
    """Calibration step 3: the C_S code at 27 C whose balance frequency is nearest 64 MHz. The
    logic's seven binary steps end on a code c; c and c + 1 are then compared and the nearer kept
    (R4). Here the step to c is taken from the C_S law (1/F linear in the code) from one run near
    balance; c and c + 1 are run, and c moves a code at a time until the pair brackets 64 MHz."""
    f_g, _ = balance(pt, rn, cs_guess, TRIM_TEMP, gm27)
    c = cs_for(f_g, cs_guess)
    print(f"cs_guess_bal_mhz = {f_g / 1e6:.4f}")
    if not (0 <= c <= CS_CODES - 1):
        raise BenchError(f"64 MHz needs C_S code {c:.1f}, beyond the trim range: err_range")
    lo = min(int(math.floor(c)), CS_CODES - 2)
    cands = {}
    for _ in range(6):
        for k in (lo, lo + 1):
            if k not in cands:
                cands[k], _ = balance(pt, rn, k, TRIM_TEMP, gm27)
        # a larger code is a larger C_S and a lower frequency: step until c, c + 1 bracket 64 MHz
        if cands[lo] < F_TARGET and lo > 0:
            lo -= 1
        elif cands[lo + 1] > F_TARGET and lo + 1 < CS_CODES - 1:
            lo += 1
        else:
            break
    else:
        raise BenchError("the C_S search found no pair of codes around 64 MHz")
    code = min((lo, lo + 1), key=lambda k: abs(cands[k] - F_TARGET))
    for k in sorted(cands):
        print(f"cs_bal_code{k}_mhz = {cands[k] / 1e6:.4f}")
    return code, cands[code]


def loop_dynamics(gm, kvco, vref):
    """Architecture section 2: K_I and the sampled loop's -3 dB bandwidth and phase margin."""
    ki = (gm * T_FVC / C_F) * kvco * vref / F_TARGET
    fs = 1 / T_FVC
    f = np.logspace(3, math.log10(fs / 2 * 0.999), 20000)
    z = np.exp(1j * 2 * np.pi * f / fs)
    lg = ki * (1 - A_SHARE) * z ** -2 / ((1 - 1 / z) * (1 - A_SHARE / z))
    mag = np.abs(lg / (1 + lg))
    below = np.nonzero(mag < 10 ** (-3 / 20))[0]
    cross = np.nonzero(np.abs(lg) < 1)[0]
    if len(below) == 0 or len(cross) == 0:
        raise BenchError(f"the sampled loop at K_I = {ki:.3f} has no bandwidth below fs/2")
    return ki, f[below[0]] / 1e3, 180 + math.degrees(np.angle(lg[cross[0]]))


# ---------------------------------------------------------------- closed loop

# nets of benches/loop_op.sp that are the top level's ports (driven by the loop deck's own sources)
PORT_NETS = {"vdd", "en", "lo", "hi"} | {f"rnc{i}" for i in range(16)} | {f"rnf{i}" for i in range(16)} \
    | {f"cs{i}" for i in range(7)}
OP_LINE = re.compile(r"^([a-z][a-z0-9_.]*) = ([-+0-9.e]+)$")


def initial_conditions(pt, rn, cs, vc0):
    """Operating point of the analog core (benches/loop_op.sp) as initial conditions of the deck."""
    codes = pt.codes_file(rn=rn, cs=cs, name="op")
    pt.run("benches/loop_op.sp", dict(vc0=f"{vc0:.4f}"), includes=[codes], expect=("vcntrl", "vh"),
           tag="loop_op")
    lines = ["* initial conditions written by scripts/bench.py from benches/loop_op.sp"]
    for line in pt.last_log.splitlines():
        m = OP_LINE.match(line.strip())
        if m and m.group(1) not in PORT_NETS:
            lines.append(f".ic v(xdut.{m.group(1)})={m.group(2)}")
    if len(lines) < 100:
        raise BenchError(f"the analog core's operating point gave only {len(lines) - 1} node voltages")
    ic = pt.dir / "loop_ic.spice"
    ic.write_text("\n".join(lines) + "\n")
    return ic


def closed_loop(pt, band, rn, cs, vc0, tstop=12e-6, t_meas=5e-6, tstep=0.3e-9):
    ic = initial_conditions(pt, rn, cs, vc0)
    codes = pt.codes_file(band=band, rn=rn, cs=cs, name="loop")
    t0 = time.time()
    pt.run("benches/loop.sp", dict(vc0=f"{vc0:.4f}", tstop=f"{tstop:.4e}", tstep=f"{tstep:.3e}"),
           includes=["spice/nowvane.spice", codes, ic], tag="loop")
    minutes = (time.time() - t0) / 60
    data = pt.dir / "loop.dat"
    if not data.exists():
        raise BenchError("the closed loop wrote no waveform")
    d = np.loadtxt(data, skiprows=1)
    t, clk, ivdd, vcn, cdiv = d[:, 0], d[:, 1], d[:, 2], d[:, 3], d[:, 4]
    w = t >= t_meas
    half = t_meas + (tstop - t_meas) / 2
    try:
        f_all = frequency(t, clk, pt.vdd / 2, t_from=t_meas)
        f_a = frequency(t, clk, pt.vdd / 2, t_from=t_meas, t_to=half)
        f_b = frequency(t, clk, pt.vdd / 2, t_from=half)
        dc = duty(t, clk, pt.vdd / 2, t_from=t_meas)
        e = edges(t, clk, pt.vdd / 2)
        e = e[e >= t_meas]
        spur = spur_dbc(e, F_TARGET / N_DIV * (f_all / F_TARGET))
        f_div = frequency(t, cdiv, pt.vdd / 2, t_from=t_meas)
    except MeasureError as err:
        raise BenchError(f"closed loop: {err}")
    # supply power: the mean of the supply current over whole FVC periods of the window
    n_per = int((tstop - t_meas) * f_all / N_DIV)
    t_end = t_meas + n_per * N_DIV / f_all
    sel = (t >= t_meas) & (t <= t_end)
    p_uw = -np.trapezoid(ivdd[sel], t[sel]) / (t[sel][-1] - t[sel][0]) * pt.vdd * 1e6
    steps = len(t)
    return dict(freq_mhz=f_all / 1e6, drift_pct=(f_b / f_a - 1) * 100, vcntrl_v=float(np.mean(vcn[w])),
                spur_4mhz_dbc=spur, power_uw=p_uw, duty_pct=dc * 100, div_ratio=f_all / f_div,
                loop_minutes=minutes, loop_sim_us=tstop * 1e6, loop_points=steps)


def block_benches(pt):
    """The review's block figures, printed in every loop run so that CI's log carries them:
    R2 (V_H against the C_S top plate) and R3 (VREF with PRE high and low) from the FVC bench,
    R9 (the OTA's G_m at -40, 27 and 125 C), the divider's ratio and the output buffer."""
    wanted = {
        "benches/fvc_core.sp": ("fvc", ("r2_vh_minus_ct_mv", "vref_pre_hi_v", "vref_pre_lo_v",
                                        "r3_vref_shift_mv", "vcap_min_v", "vcap_max_v", "cs_pf_eff")),
        "benches/ota_gm.sp": ("ota", ("gm_us_tm40", "gm_us_t27", "gm_us_t125", "gm_spread_pct",
                                      "gain_db", "vos_mv", "i_vdd_ua")),
        "benches/div16.sp": ("div16", ("ratio", "power_uw")),
        "benches/outbuf.sp": ("outbuf", ("duty_pct", "power_uw")),
    }
    for deck, (prefix, names) in wanted.items():
        t0 = time.time()
        temp = TRIM_TEMP if prefix == "ota" else None
        params = {"fclk": "64e6"} if prefix == "div16" else {}
        f = pt.run(deck, params, temp=temp, expect=names, tag=f"block_{prefix}")
        for n in names:
            print(f"{prefix}_{n} = {f[n]:.6g}")
        print(f"{prefix}_minutes = {(time.time() - t0) / 60:.2f}")


def bench_loop(corner, temp, vdd, run_dir):
    pt = Point(corner, temp, vdd, run_dir)
    t_start = time.time()
    block_benches(pt)
    band = choose_band(pt)
    print(f"band = {band}")
    gm = {T: ota_gm(pt, T) for T in sorted(set(TC_TEMPS + (TRIM_TEMP, temp)))}
    print(f"gm_us = {gm[temp] * 1e6:.4f}")
    cs0 = coarse_cs(pt, gm[TRIM_TEMP])
    rn = trim_rn(pt, cs0, gm)
    print(f"rn_code = {rn}")
    cs, f_bal27 = trim_cs(pt, rn, cs0, gm[TRIM_TEMP])
    print(f"cs_code = {cs}")
    f_bal, _ = balance(pt, rn, cs, temp, gm[temp]) if temp != TRIM_TEMP else (f_bal27, None)
    print(f"f_bal_mhz = {f_bal / 1e6:.4f}")
    v_lock, kvco = lock_voltage(pt, band, f_bal, temp)
    print(f"vcntrl_pred_v = {v_lock:.4f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.2f}")
    ki, bw, pm = loop_dynamics(gm[temp], kvco, vdd / 2)
    print(f"k_i = {ki:.4f}")
    print(f"bw_khz_pred = {bw:.1f}")
    print(f"pm_deg_pred = {pm:.1f}")
    vc0 = v_lock - 0.02 * f_bal / kvco       # +2% frequency error: the ring runs faster below v_lock
    print(f"vcntrl_start_v = {vc0:.4f}")
    blocks_min = (time.time() - t_start) / 60
    figs = closed_loop(pt, band, rn, cs, vc0)
    for k in ("freq_mhz", "vcntrl_v", "spur_4mhz_dbc", "power_uw", "duty_pct"):
        print(f"{k} = {figs[k]:.5g}")
    print(f"settle_drift_pct = {figs['drift_pct']:.4f}")
    print(f"div_ratio = {figs['div_ratio']:.4f}")
    print(f"blocks_minutes = {blocks_min:.2f}")
    print(f"loop_minutes = {figs['loop_minutes']:.2f}")
    print(f"loop_sim_us = {figs['loop_sim_us']:.1f}")
    print(f"loop_points = {figs['loop_points']}")
    print(f"runs = {pt.n}")


def bench_stop(corner, temp, vdd, run_dir):
    """Review case 3: CLK_OUT's last pulse when EN_RING falls, and its first after a restart, with
    the fall swept over 16 phases of one 64 MHz period (benches/outbuf_stop.sp)."""
    pt = Point(corner, temp, vdd, run_dir)
    last, first, ro_stop = [], [], []
    for k in range(16):
        toff = 500e-9 + k * 15.625e-9 / 16
        f = pt.run("benches/outbuf_stop.sp", dict(toff=f"{toff:.6e}"), temp=temp,
                   expect=("last_pct", "first_pct", "ro_stopped_v"), tag=f"stop_k{k}")
        last.append(f["last_pct"])
        first.append(f["first_pct"])
        ro_stop.append(f["ro_stopped_v"])
    print(f"last_pct_min = {min(last):.2f}")
    print(f"first_pct_min = {min(first):.2f}")
    print(f"first_pct_max = {max(first):.2f}")
    print(f"ro_stopped_max_v = {max(ro_stop):.4g}")
    print(f"runs = {pt.n}")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("bench", choices=["loop", "stop"])
    ap.add_argument("--corner", choices=sorted(CORNERS))
    ap.add_argument("--temp", type=float)
    ap.add_argument("--dir")
    a = ap.parse_args(argv)
    corner = os.environ.get("SIGNOFF_CORNER") or a.corner or "tt"
    temp = float(os.environ["SIGNOFF_TEMP"]) if os.environ.get("SIGNOFF_TEMP") else (
        a.temp if a.temp is not None else CORNERS[corner]["temp"])
    vdd = float(os.environ["SIGNOFF_VDD"]) if os.environ.get("SIGNOFF_VDD") else CORNERS[corner]["vdd"]
    run_dir = os.environ.get("SIGNOFF_DIR") or a.dir or ROOT / "build" / "runs" / f"{a.bench}_{corner}_{temp:g}"
    try:
        {"loop": bench_loop, "stop": bench_stop}[a.bench](corner, temp, vdd, run_dir)
    except (SpiceError, BenchError) as err:
        print(f"bench {a.bench} failed at {corner} {temp:g} C: {err}", file=sys.stderr)
        print(f"FAILED: {err}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
