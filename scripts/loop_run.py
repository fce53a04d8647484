import re
import time

import numpy as np

from measure import duty, edges, frequency, spur_dbc
from measure.frequency import MeasureError
from measure.step import period_frequencies
from blocks import N_DIV, RP_MID, SENSE_TOL, last_nodes
from spice_run import SpiceError

# nets that the loop deck drives or sets itself, left out of the initial conditions
PORT_NETS = {"vdd", "en", "lo", "hi", "en_ring", "en_out", "en_ph", "vcntrl", "band0", "band1"} \
    | {f"rnc{i}" for i in range(16)} | {f"rnf{i}" for i in range(16)} | {f"cs{i}" for i in range(7)} \
    | {f"rp{i}" for i in range(5)}
# outputs of the top level, which are nets of the loop deck itself
TOP_NETS = {"clk_out", "clk_div"}
STEPPING = re.compile(r"gmin stepping|source stepping|transient op started", re.I)
START_US = 40  # us after EN; the V-I converter starts within 30.5 us (row vi_startup, 1.14 V, -40 C)
RING_US = 1.0  # us of the clock path: VRING settled (0.8 mV in its last 0.3 us), two whole divider periods
ACQUIRE_TOL = 0.005           # an FVC period within 0.5% of lock
MONITOR_WINDOW = 16 / 32768   # the monitor's count, 16 reference cycles
XMU = 0.45
XMU_RETRY = 0.40              # the second run's damping after a timestep too small (F116)
RING_TMAX = 0.3e-9            # the clock path's start: 52 steps a cycle at 64 MHz, for its state only
# The closed loop's largest step, 156 a cycle. At 0.3 ns a step across RO's edge flipped the output
# buffer's held master and CLK_OUT lost a pulse at tt -40 C; at 0.1 ns every pulse stays (F117).
LOOP_TMAX = 0.1e-9


class LoopError(RuntimeError):
    pass


def initial_conditions(pt, band, rn, cs, vc0, rp):
    """Initial conditions for every node of the loop deck (D19).

    The analog core's come from a start from EN rising (benches/loop_start.sp), the clock path's from
    the ring, divider, phases and output buffer running at vc0 (benches/loop_ring.sp). Both decks
    start from power-on, so neither rests on an operating point, and with every node held the loop
    deck's own operating point is the state given."""
    codes = pt.codes_file(band=band, rn=rn, cs=cs, rp=rp, name="start")
    values = started_core(pt, codes, vc0)
    for name, value in running_clock(pt, codes, vc0).items():
        if name in values:
            raise LoopError(f"node {name} is in both the analog core and the clock path")
        values[name] = value
    lines = ["* initial conditions by scripts/loop_run.py from benches/loop_start.sp and loop_ring.sp"]
    lines += [f".ic v({name})={value}" for name, value in sorted(values.items())]
    ic = pt.dir / "loop_ic.spice"
    ic.write_text("\n".join(lines) + "\n")
    return ic


def last_state(path, figures):
    """Node voltages at the last time point of a `wrdata all`, named as in the loop deck."""
    _, nodes = last_nodes(path, PORT_NETS | set(figures))
    return {(name if name in TOP_NETS else f"xdut.{name}"): f"{value:.6e}" for name, value in nodes.items()}


def started_core(pt, codes, vc0):
    """Every node of the analog core START_US after EN rises (benches/loop_start.sp).

    A start from EN rising takes the V-I converter through its own start-up, so it never rests in its
    stalled state (F61), and from power-on no operating point is needed."""
    figures = ("sense_v", "vref_v")
    params = dict(vc0=f"{vc0:.4f}", tstop=f"{START_US}u", tsave=f"{START_US - 0.1:g}u")
    figs = pt.run("benches/loop_start.sp", params, includes=[codes], expect=figures, tag="loop_start")
    if abs(figs["sense_v"] - figs["vref_v"]) > SENSE_TOL:
        raise LoopError(f"the analog core started from EN has SENSE {figs['sense_v']:.3f} V against VREF "
                        f"{figs['vref_v']:.3f} V after {START_US} us")
    state = last_state(pt.dir / "start.dat", figures)
    if len(state) < 100:
        raise LoopError(f"the analog core's start gave only {len(state)} node voltages")
    return state


def running_clock(pt, codes, vc0):
    """Every node of the ring, divider, phases and output buffer after RING_US at vc0
    (benches/loop_ring.sp), once the divider counts 16 ring cycles a period."""
    figures = ("vring_v",)
    pt.run("benches/loop_ring.sp", dict(vc0=f"{vc0:.4f}", tstop=f"{RING_US}u", tstep=f"{RING_TMAX:.3e}"),
           includes=[codes], expect=figures, tag="loop_ring")
    state = last_state(pt.dir / "ring.dat", figures)
    d = np.loadtxt(pt.dir / "ring_edges.dat", skiprows=1)
    ro, div = edges(d[:, 0], d[:, 1], pt.vdd / 2), edges(d[:, 0], d[:, 2], pt.vdd / 2)
    # The first period after the power-on is part of one: the count starts anywhere.
    counts = [int(((ro > a) & (ro <= b)).sum()) for a, b in zip(div[-3:-1], div[-2:])]
    if len(counts) < 2 or any(c != N_DIV for c in counts):
        raise LoopError(f"the clock path's last divider periods hold {counts} ring cycles, not {N_DIV}")
    return state


def run(pt, band, rn, cs, vc0, cs_after, t_meas, t_step, t_after, tstep=LOOP_TMAX, rp=RP_MID):
    """Transistor loop from vc0, measured from t_meas to a C_S step, then through the step."""
    ic = initial_conditions(pt, band, rn, cs, vc0, rp)
    codes = pt.codes_file(band=band, rn=rn, cs=cs, rp=rp, name="loop")
    params = dict(vc0=f"{vc0:.4f}", tstop=f"{t_step + t_after:.4e}", tstep=f"{tstep:.3e}",
                  t_step=f"{t_step:.4e}", vhalf=f"{pt.vdd / 2:.4f}")
    for i in range(7):
        params[f"cs{i}_after"] = f"{pt.vdd if (cs_after >> i) & 1 else 0}"
    t0 = time.time()
    try:
        figs = pt.run("benches/loop.sp", dict(params, xmu=XMU), includes=["spice/nowvane.spice", codes, ic],
                      expect=("t_step_s",), tag="loop")
        print("loop_xmu = %.2f" % XMU)
    except SpiceError as err:
        # A run that stops on a timestep too small runs once more, a little more damped (F116).
        if "timestep too small" not in str(err).lower():
            raise
        print(f"# the closed loop stopped short of its end ({pt.n:02d}_loop.log), so it runs again at xmu {XMU_RETRY}")
        figs = pt.run("benches/loop.sp", dict(params, xmu=XMU_RETRY), includes=["spice/nowvane.spice", codes, ic],
                      expect=("t_step_s",), tag="loop_retry")
        print("loop_xmu = %.2f" % XMU_RETRY)
    # Stepping here means that a node was left out of the initial conditions.
    stepping = [l.strip() for l in pt.last_log.splitlines() if STEPPING.search(l)]
    if stepping:
        raise LoopError(f"the closed loop's operating point took {stepping[0]!r} (F90)")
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
