import math

import numpy as np
from scipy.optimize import brentq

from .fit import RP_MID
from .loop import LoopModel, balance_frequency


class AnalysisError(RuntimeError):
    pass


# ---------------------------------------------------------------- LOCK POINT

def _vcntrl_for(m, band, f_hz, temp_c):
    """V_CNTRL at which the model's ring in this band runs f_hz."""
    lo, hi = 0.05, m.vdd - 0.05
    g_lo, g_hi = m.f_ring(lo) - f_hz, m.f_ring(hi) - f_hz
    if g_lo * g_hi > 0:
        raise AnalysisError(f"band {band} does not reach {f_hz / 1e6:.2f} MHz at {temp_c:g} C")
    return brentq(lambda x: m.f_ring(x) - f_hz, lo, hi, xtol=1e-7)


def vcntrl_at(params, band, f_hz, temp_c, vdd=None):
    """V_CNTRL at which the ring of this band runs f_hz."""
    m = LoopModel(params, temp_c=temp_c, vdd=vdd, keep_trace=False)
    m.set_inputs(band=band)
    return _vcntrl_for(m, band, f_hz, temp_c)


def lock_point(params, band, rn, cs, temp_c, vdd=None, rp=RP_MID):
    """V_CNTRL where the ring runs the balance frequency, and |K_vco| there."""
    m = LoopModel(params, temp_c=temp_c, vdd=vdd, keep_trace=False)
    m.set_inputs(band=band, rn=rn, cs=cs, rp=rp)
    f_bal = m.f_bal_hz
    v = _vcntrl_for(m, band, f_bal, temp_c)
    return dict(f_bal_hz=f_bal, vcntrl_v=v, kvco_hz_per_v=abs(m.kvco(v)), gm_s=m.gm, v_ref=m.vdd / 2,
                vdd=m.vdd)


# ---------------------------------------------------------------- SMALL SIGNAL

def loop_gain(params, ki, z):
    """L(z) = K_I(1 - a)(phase + (1 - phase)z)D(z)/((z - 1)(z - a)).

    D(z) is the ring's view of the V_CNTRL ramp, set by the model's delay."""
    a, phase, delay = params["a"], params["sample_phase"], params["delay"]
    if delay <= 0:
        d = 1 - delay * (z - 1)
    else:
        d = 1 - delay + delay / z
    return ki * (1 - a) * (phase + (1 - phase) * z) * d / ((z - 1) * (z - a))


def integrator_gain(gm_s, period_s, c_f, kvco_hz_per_v, v_ref, f_hz):
    """K_I = (G_m*T/C_F)*|K_vco|*V_REF/F, the loop gain per sample."""
    return gm_s * period_s / c_f * kvco_hz_per_v * v_ref / f_hz


def loop_response(params, ki, fs):
    """Closed-loop -3 dB bandwidth (C_S code to output frequency), phase margin, stability and peaking
    of the sampled loop at K_I, sampled at fs, below fs/2."""
    f = np.logspace(2, math.log10(fs / 2 * 0.9999), 40000)
    z = np.exp(2j * np.pi * f / fs)
    lg = loop_gain(params, ki, z)
    closed = np.abs(lg / (1 + lg))
    below = np.nonzero(closed < 10 ** (-3 / 20))[0]
    cross = np.nonzero(np.abs(lg) < 1)[0]
    if len(below) == 0 or len(cross) == 0:
        raise AnalysisError(f"the sampled loop at K_I = {ki:.3f} has no bandwidth below fs/2")

    # stable with every closed-loop pole inside the unit circle
    poles = _closed_loop_poles(ki, params["a"], params["sample_phase"], params["delay"])
    return dict(bw_hz=float(f[below[0]]), pm_deg=float(180 + math.degrees(np.angle(lg[cross[0]]))),
                stable=bool(np.all(np.abs(poles) < 1)), peaking_db=float(20 * np.log10(closed.max())))


def dynamics(params, band, rn, cs, temp_c, vdd=None, rp=RP_MID):
    """K_I, closed-loop -3 dB bandwidth (C_S code to output frequency) and phase margin."""
    lp = lock_point(params, band, rn, cs, temp_c, vdd, rp)
    period = params["n_div"] / lp["f_bal_hz"]
    ki = integrator_gain(lp["gm_s"], period, params["c_f"], lp["kvco_hz_per_v"], lp["v_ref"], lp["f_bal_hz"])
    return dict(ki=ki, **loop_response(params, ki, 1 / period), **lp)


def _closed_loop_poles(ki, a, phase, delay):
    """Roots of z(z - 1)(z - a) + K_I(1 - a)(phase + (1 - phase)z) z D(z) = 0."""
    num_pf = np.poly1d([1 - phase, phase])
    if delay <= 0:
        d = np.poly1d([-delay, 1 + delay])
        num = ki * (1 - a) * num_pf * d * np.poly1d([1, 0])
    else:
        d = np.poly1d([1 - delay, delay])           # times 1/z
        num = ki * (1 - a) * num_pf * d
    den = np.poly1d([1, -1]) * np.poly1d([1, -a]) * np.poly1d([1, 0])
    return (den + num).roots


# ---------------------------------------------------------------- TIME RESPONSES

def locked_model(params, band, rn, cs, temp_c, vdd=None, settle_periods=400, rp=RP_MID):
    """A model in run mode, started at its lock point and settled."""
    lp = lock_point(params, band, rn, cs, temp_c, vdd, rp)
    m = LoopModel(params, temp_c=temp_c, vdd=vdd)
    m.set_inputs(en_vi=1, en_amp=1, preset=0, hold=0, en_ring=1, en_out=1, band=band, rn=rn, cs=cs, rp=rp)
    m.t_vi_on = -1.0
    m.vcntrl_v = lp["vcntrl_v"]
    m.v_prev = lp["vcntrl_v"]
    m.v_e = m.v_ref
    m._ring_was_running = True
    m.advance_to(settle_periods * params["n_div"] / lp["f_bal_hz"])
    m.trace.clear()
    return m


def step_response(params, band, rn, cs, temp_c, step=8, span_s=10e-6, vdd=None, rp=RP_MID):
    """Output frequency against time after a C_S code step at t = 0."""
    m = locked_model(params, band, rn, cs, temp_c, vdd, rp=rp)
    t0, f0 = m.t, m.f_ring_hz
    m.set_inputs(cs=cs + step)
    m.advance_to(t0 + span_s)
    t = np.array([x[0] for x in m.trace]) - t0
    f = np.array([x[1] for x in m.trace])
    return t, f, f0


def settling_time(t, f, f_final, tol=0.005):
    outside = np.nonzero(np.abs(f / f_final - 1) > tol)[0]
    return 0.0 if len(outside) == 0 else float(t[min(outside[-1] + 1, len(t) - 1)])


def ramp_drift_pct(params, band, rn, cs, rate_c_per_s=10.0, t_lo=-40.0, t_hi=125.0, points=12,
                   window_s=100e-6, t_ref=27.0, vdd=None, rp=RP_MID):
    """Frequency drift through a temperature ramp against the frequency at t_ref, and lag behind balance.

    The loop settles in microseconds and the ramp takes seconds, so only a window of the ramp is run
    from lock at each of `points` temperatures."""
    f_ref = locked_model(params, band, rn, cs, t_ref, vdd, rp=rp).f_ring_hz
    worst, lag = 0.0, 0.0
    for temp in np.linspace(t_lo, t_hi, points):
        m = locked_model(params, band, rn, cs, temp, vdd, rp=rp)
        t_start = m.t
        while m.t < t_start + window_s:
            m.set_temp(temp + rate_c_per_s * (m.t - t_start))
            m.advance_to(m.t + 4e-6)
        static = balance_frequency(params, rn, cs, m.temp_c, m.vdd, rp)
        worst = max(worst, abs(m.f_ring_hz / f_ref - 1))
        lag = max(lag, abs(m.f_ring_hz / static - 1))
    return 100 * worst, 100 * lag
