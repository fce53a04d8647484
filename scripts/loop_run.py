import re
import time

import numpy as np

from measure import duty, edges, frequency, spur_dbc
from measure.frequency import MeasureError
from measure.step import period_frequencies
from blocks import N_DIV, SENSE_TOL, log

# Ports of the top level are left out of the initial conditions, because the loop deck drives them.
PORT_NETS = {"vdd", "en", "lo", "hi"} | {f"rnc{i}" for i in range(16)} | {f"rnf{i}" for i in range(16)} \
    | {f"cs{i}" for i in range(7)}
OP_LINE = re.compile(r"^([a-z][a-z0-9_.]*) = ([-+0-9.e]+)$")
START_US = 30  # us after EN, once the V-I converter has started (row vi_startup, under 30.5 us)
ACQUIRE_TOL = 0.005           # an FVC period within 0.5% of lock
MONITOR_WINDOW = 16 / 32768   # the monitor's count, 16 reference cycles


class LoopError(RuntimeError):
    pass


def initial_conditions(pt, rn, cs, vc0):
    """Initial conditions of the loop deck from the analog core's operating point.

    Where that point leaves the V-I converter stalled, the core's state after a start from EN
    rising is used instead."""
    codes = pt.codes_file(rn=rn, cs=cs, name="op")
    pt.run("benches/loop_op.sp", dict(vc0=f"{vc0:.4f}"), includes=[codes], expect=("vcntrl", "vh"),
           tag="loop_op")

    # node voltages
    values = {}
    for line in pt.last_log.splitlines():
        m = OP_LINE.match(line.strip())
        if m and m.group(1) not in PORT_NETS:
            values[m.group(1)] = m.group(2)
    if len(values) < 100:
        raise LoopError(f"the analog core's operating point gave only {len(values)} node voltages")
    if "vsense" not in values or "vref" not in values:
        raise LoopError("the analog core's operating point printed no SENSE or VREF")

    # stalled V-I converter
    if abs(float(values["vsense"]) - float(values["vref"])) > SENSE_TOL:
        log(f"loop_op: SENSE {float(values['vsense']):.3f} V against VREF {float(values['vref']):.3f} V, "
            f"the V-I converter's stalled state; starting the core from EN rising instead (F61)")
        values = started_core(pt, codes, vc0, sorted(values))

    lines = ["* initial conditions written by scripts/loop_run.py from benches/loop_op.sp or loop_start.sp"]
    lines += [f".ic v(xdut.{name})={value}" for name, value in values.items()]
    ic = pt.dir / "loop_ic.spice"
    ic.write_text("\n".join(lines) + "\n")
    return ic


def started_core(pt, codes, vc0, names):
    """Every node of the analog core START_US after EN rises (benches/loop_start.sp)."""
    figs = pt.run("benches/loop_start.sp", dict(vc0=f"{vc0:.4f}", tstop=f"{START_US}u"),
                  includes=[codes], expect=("sense_v", "vref_v"), tag="loop_start")
    if abs(figs["sense_v"] - figs["vref_v"]) > SENSE_TOL:
        raise LoopError(f"the analog core started from EN has SENSE {figs['sense_v']:.3f} V against VREF "
                        f"{figs['vref_v']:.3f} V after {START_US} us")
    path = pt.dir / "start.dat"
    with open(path) as handle:
        columns = handle.readline().split()
    last = np.atleast_2d(np.loadtxt(path, skiprows=1))[-1]
    found = dict(zip(columns, last))
    missing = [name for name in names if name not in found]
    if missing:
        raise LoopError(f"start.dat has no value for {len(missing)} nodes, such as {missing[0]}")
    return {name: f"{found[name]:.6e}" for name in names}


# RSHUNT
# The closed loop's rshunt draws 1 pA a volt, enough for its operating point (F41). Below 0 C the
# sample gate of fvc_core needs 10 pA a volt at tt and ss (F58), and every process but ff takes it.
# It is not used at ff -40 C, where the larger current tripled the rejected time steps (F62).
RSHUNT = "1e12"
RSHUNT_COLD = "1e11"


def run(pt, band, rn, cs, vc0, cs_after, t_meas, t_step, t_after, tstep=0.3e-9):
    """Transistor loop from vc0, measured from t_meas to a C_S step, then through the step."""
    ic = initial_conditions(pt, rn, cs, vc0)
    codes = pt.codes_file(band=band, rn=rn, cs=cs, name="loop")
    cold = pt.temp < 0 and pt.process != "ff"
    params = dict(vc0=f"{vc0:.4f}", tstop=f"{t_step + t_after:.4e}", tstep=f"{tstep:.3e}",
                  t_step=f"{t_step:.4e}", vhalf=f"{pt.vdd / 2:.4f}", rshunt=RSHUNT_COLD if cold else RSHUNT)
    for i in range(7):
        params[f"cs{i}_after"] = f"{pt.vdd if (cs_after >> i) & 1 else 0}"
    t0 = time.time()
    figs = pt.run("benches/loop.sp", params, includes=["spice/nowvane.spice", codes, ic],
                  expect=("t_step_s",), tag="loop")
    r = analyse(pt, figs["t_step_s"], t_meas, t_step + t_after)
    r["loop_minutes"] = (time.time() - t0) / 60
    return r


def analyse(pt, t_s, t_meas, t_stop):
    """Figures of the settled loop and the step response per FVC period."""
    data = pt.dir / "loop.dat"
    if not data.exists():
        raise LoopError("the closed loop wrote no waveform")
    d = np.loadtxt(data, skiprows=1)
    t, clk, ivdd, vcn, cdiv = d[:, 0], d[:, 1], d[:, 2], d[:, 3], d[:, 4]
    if not t_meas < t_s < t_meas + (t_stop - t_meas) / 2:
        raise LoopError(f"the C_S step came at {t_s * 1e6:.3f} us")
    if t[-1] < t_stop * 0.999:
        raise LoopError(f"the closed loop stopped at {t[-1] * 1e6:.3f} us")

    # settled window
    vth = pt.vdd / 2
    try:
        f_all = frequency(t, clk, vth, t_from=t_meas, t_to=t_s)
        f_a = frequency(t, clk, vth, t_from=t_meas, t_to=(t_meas + t_s) / 2)
        f_b = frequency(t, clk, vth, t_from=(t_meas + t_s) / 2, t_to=t_s)
        dc = duty(t, clk, vth, t_from=t_meas, t_to=t_s)
        e = edges(t, clk, vth)
        spur = spur_dbc(e[(e >= t_meas) & (e <= t_s)], f_all / N_DIV)
        f_div = frequency(t, cdiv, vth, t_from=t_meas, t_to=t_s)
        index, t_block, f_block = period_frequencies(e, t_s, N_DIV)
    except MeasureError as err:
        raise LoopError(f"closed loop: {err}")

    # acquisition from the start
    # The monitor's first count after a wake is 16 reference cycles long. The cycles gained or lost
    # before the window are taken as the whole error of that count, the rest of it at lock.
    e_fvc = e[(e <= t_meas)][::N_DIV]
    if len(e_fvc) < 3:
        raise LoopError(f"only {len(e_fvc)} FVC periods before {t_meas * 1e6:.2f} us")
    f_fvc = N_DIV / np.diff(e_fvc)
    off = np.nonzero(np.abs(f_fvc / f_all - 1) > ACQUIRE_TOL)[0]
    t_acquire = e_fvc[off[-1] + 1] if len(off) else e_fvc[1]
    extra = float(np.sum(N_DIV - f_all * np.diff(e_fvc)))
    count_err_pct = extra / (f_all * MONITOR_WINDOW) * 100

    # 16 CLK_OUT cycles per CLK_DIV period (F33)
    e_div = edges(t, cdiv, vth)
    e_div = e_div[(e_div >= t_meas) & (e_div <= t_s)]
    counts = [int(((e > a) & (e <= b)).sum()) for a, b in zip(e_div[:-1], e_div[1:])]
    if not counts or any(c != N_DIV for c in counts):
        raise LoopError(f"CLK_OUT cycles per CLK_DIV period in the window: {counts}")
    w = (t >= t_meas) & (t <= t_s)

    # supply power over whole FVC periods
    n_per = int((t_s - t_meas) * f_all / N_DIV)
    t_end = t_meas + n_per * N_DIV / f_all
    sel = (t >= t_meas) & (t <= t_end)
    p_uw = -np.trapezoid(ivdd[sel], t[sel]) / (t[sel][-1] - t[sel][0]) * pt.vdd * 1e6
    return dict(freq_mhz=f_all / 1e6, drift_pct=(f_b / f_a - 1) * 100,
                acquire_us=t_acquire * 1e6, first_count_err_pct=count_err_pct, vcntrl_v=float(np.mean(vcn[w])),
                spur_4mhz_dbc=spur, power_uw=p_uw, duty_pct=dc * 100, div_ratio=f_all / f_div,
                loop_sim_us=t_stop * 1e6, t_step_s=t_s,
                block_index=index, block_t=t_block, block_f=f_block)
