import math

import numpy as np
from scipy.interpolate import PchipInterpolator

from .fit import RP_MID, ParamError, validate

BOLTZMANN_OVER_Q = 8.617333e-5  # V/K
SLOPE_N = 1.3                   # weak-inversion slope, I_sat = 2*n*U_T*G_m for a tanh pair
INPUTS = ("en_vi", "en_amp", "preset", "hold", "en_ring", "en_out", "band", "rn", "cs", "rp")
WAKE_TERMS = ("stop_kick_v", "drift_v_per_s", "restart_step_v")


def poly_in_temp(temps, values, temp_c, degree=2):
    """Polynomial of the given degree in temperature, least squares where there are more points."""
    temps = np.asarray(temps, float)
    values = np.asarray(values, float)
    deg = min(degree, len(temps) - 1)
    if deg == 0:
        return float(values[0])
    return float(np.polyval(np.polyfit(temps, values, deg), temp_c))


class Curve:
    """A monotone cubic through measured points, tabulated for speed, linear beyond the outer ones."""

    POINTS = 256

    def __init__(self, x, y):
        x = np.asarray(x, float)
        y = np.asarray(y, float)
        keep = np.isfinite(y)
        x, y = x[keep], y[keep]
        if len(x) < 2:
            raise ParamError("a curve needs at least two finite points")
        shape = PchipInterpolator(x, y)
        self.lo, self.hi = float(x[0]), float(x[-1])
        self.step = (self.hi - self.lo) / (self.POINTS - 1)
        grid = np.linspace(self.lo, self.hi, self.POINTS)
        self.table = [float(v) for v in shape(grid)]
        self.s_lo, self.s_hi = float(shape(self.lo, 1)), float(shape(self.hi, 1))

    def __call__(self, x):
        if x <= self.lo:
            return self.table[0] + self.s_lo * (x - self.lo)
        if x >= self.hi:
            return self.table[-1] + self.s_hi * (x - self.hi)
        u = (x - self.lo) / self.step
        k = int(u)
        return self.table[k] + (u - k) * (self.table[k + 1] - self.table[k])

    def slope(self, x):
        if x <= self.lo:
            return self.s_lo
        if x >= self.hi:
            return self.s_hi
        k = min(int((x - self.lo) / self.step), self.POINTS - 2)
        return (self.table[k + 1] - self.table[k]) / self.step


class LoopModel:
    """Sampled model of the loop, one update per FVC period T = N/F while the ring runs:

        V_e[n+1]     = a*V_e[n] + (1 - a)*V_REF*F_bal/F[n]
        V_H[n+1]     = V_e[n+1]
        V_CNTRL[n+1] = V_CNTRL[n] + (T/C_F)*I_OTA(V_REF - V_H, V_CNTRL)
        F[n]         = F_ring(V_CNTRL; BAND, temperature, VDD)

    V_H takes the new sample for the last (1 - phase) of each period. The ring sees V_CNTRL `delay`
    periods after the start of the period, or within it as the OTA ramps where delay is negative.

    With a standby_wake section, V_CNTRL on C_F steps by stop_kick_v as the ring stops under HOLD,
    drifts at drift_v_per_s while it is stopped, and steps by restart_step_v as the ring restarts
    with HOLD released, as the droop bench measures them with the ring's load. Without one, C_F
    droops at the OTA's own standby_droop_v_per_s whenever it floats.
    """

    def __init__(self, params, temp_c=27.0, vdd=None, keep_trace=True):
        self.p = validate(params)
        self.vdd = float(self.p["vdd"] if vdd is None else vdd)
        self.n_div = int(self.p["n_div"])
        self.keep_trace = keep_trace
        self.trace = []
        self.t = 0.0

        # inputs
        self.en_vi = self.en_amp = self.preset = self.hold = self.en_ring = self.en_out = 0
        self.band, self.rn, self.cs, self.rp = 0, 128, 64, RP_MID
        self.t_vi_on = None

        # state
        self.vcntrl_v = 0.0
        self.v_e = 0.0
        self.v_prev = 0.0
        self.f_ring_hz = 0.0
        self.f_div_hz = 0.0
        self._ring_was_running = False
        self._band_curves = {}
        self.set_temp(temp_c)

    # ------------------------------------------------------------------ SETTINGS

    def set_temp(self, temp_c):
        self.temp_c = float(temp_c)
        p = self.p
        ota = p["ota"]
        # Fit G_m with a line, because the in-situ values at 0, 27 and 85 C scatter by 10% and a
        # quadratic through them put the loop's G_m 30% low at -40 and 125 C (F59).
        self.gm = poly_in_temp(ota["temps"], ota["gm_s"], self.temp_c, degree=1)

        # I_sat = 2*n*U_T*G_m unless measured
        u_t = BOLTZMANN_OVER_Q * (self.temp_c + 273.15)
        self.i_sat = float(ota.get("isat_a") or self.gm * 2 * SLOPE_N * u_t)

        # finite gain, balance point, standby droop
        gain_db = np.asarray(ota["gain_db"], float)
        if gain_db.ndim == 2:
            gain_db = [poly_in_temp(ota["gain_temps"], gain_db[:, k], self.temp_c) for k in range(gain_db.shape[1])]
        self.gain = Curve(ota["gain_vcntrl"], gain_db)
        self.v_bench = poly_in_temp(p["balance_law"]["temps"], p["balance_law"]["vcntrl"], self.temp_c)
        droop = p["standby_droop_v_per_s"]
        rates = np.asarray(droop["rate"], float)
        log_rate = np.interp(self.temp_c, droop["temps"], np.log(np.maximum(np.abs(rates), 1e-9)))
        self.droop = math.copysign(math.exp(log_rate), np.interp(self.temp_c, droop["temps"], rates))
        wake = p.get("standby_wake")
        self.wake = None if wake is None else {
            k: float(np.interp(self.temp_c, wake["temps"], wake[k])) for k in WAKE_TERMS}
        self._band_curves = {}
        self._update_balance()

    def set_inputs(self, **inputs):
        for k in inputs:
            if k not in INPUTS:
                raise TypeError(f"unknown input {k}")
        if "band" in inputs and not 0 <= int(inputs["band"]) <= 3:
            raise ValueError("band is 0 to 3")
        if "rn" in inputs and not 0 <= int(inputs["rn"]) <= 255:
            raise ValueError("rn is 0 to 255")
        if "cs" in inputs and not 0 <= int(inputs["cs"]) <= 127:
            raise ValueError("cs is 0 to 127")
        if "rp" in inputs and not 0 <= int(inputs["rp"]) <= 31:
            raise ValueError("rp is 0 to 31")
        if inputs.get("en_vi") and not self.en_vi:
            self.t_vi_on = self.t
        ring_before, floated_before = bool(self.en_ring), bool(self.hold) and not self.preset
        for k, v in inputs.items():
            setattr(self, k, int(v))
        if not self.en_vi:
            self.t_vi_on = None
        if self.wake is not None and not self.preset:
            # the ring's pass PMOS moves charge on C_F as it stops and as it restarts
            if ring_before and not self.en_ring and self.hold:
                self._shift(self.wake["stop_kick_v"])
            elif not ring_before and self.en_ring and floated_before:
                self._shift(self.wake["restart_step_v"])
        self._update_balance()

    def _shift(self, dv):
        self.vcntrl_v = min(max(self.vcntrl_v + dv, 0.0), self.vdd)

    # ------------------------------------------------------------------ BLOCKS

    def _update_balance(self):
        self.f_bal_hz = balance_frequency(self.p, self.rn, self.cs, self.temp_c, self.vdd, self.rp)

    def ring_curve(self, band):
        if band not in self._band_curves:
            ring = self.p["ring"]
            f = np.asarray(ring["f_hz"][band], float)        # [temp][vcntrl]
            temps = np.asarray(ring["temps"], float)
            col = []
            for k in range(f.shape[1]):
                # A level the ring missed at some temperatures is fitted to the others and used
                # at most 5 C beyond them.
                ok = np.isfinite(f[:, k])
                inside = ok.any() and temps[ok].min() - 5 <= self.temp_c <= temps[ok].max() + 5
                col.append(poly_in_temp(temps[ok], f[ok, k], self.temp_c) if inside else float("nan"))
            self._band_curves[band] = Curve(ring["vcntrl"], col)
        return self._band_curves[band]

    def f_ring(self, vcntrl, band=None):
        """The pass PMOS sees VDD - V_CNTRL, so the curve moves with the supply."""
        v = vcntrl - (self.vdd - self.p["ring"]["vdd"])
        return max(self.ring_curve(self.band if band is None else band)(v), 0.0)

    def kvco(self, vcntrl, band=None):
        v = vcntrl - (self.vdd - self.p["ring"]["vdd"])
        return self.ring_curve(self.band if band is None else band).slope(v)

    @property
    def v_ref(self):
        return self.vdd / 2 if self.en_vi else 0.0

    def _vi_ready(self):
        return self.en_vi and self.t_vi_on is not None and self.t >= self.t_vi_on + self.p["vi_startup_s"]

    def i_ota(self, v_in, vcntrl):
        """OTA current into C_F.

        The balance law was measured with V_CNTRL held at v_bench, so only the finite gain's shift
        away from that point enters here."""
        if not (self.en_amp and self._vi_ready()):
            return 0.0
        # I = I_sat*tanh(G_m*V_x/I_sat), V_x = V_in - (V_CNTRL - V_bench)/A
        gain = 10 ** (max(self.gain(vcntrl), 0.0) / 20)
        v_x = v_in - (vcntrl - self.v_bench) / gain
        return self.i_sat * math.tanh(self.gm * v_x / self.i_sat)

    @property
    def clk_out_running(self):
        return bool(self.f_ring_hz > 0 and self.en_out)

    # ------------------------------------------------------------------ TIME

    def _ring_runs(self):
        return bool(self.en_ring) and not self.p.get("ring_dead", False)

    def advance_to(self, t_s):
        """Whole FVC periods while the ring runs, so time can end up to one period past t_s.

        With the ring stopped and the OTA not integrating, V_CNTRL is tied or drooping at a fixed
        rate, so the whole interval is one exact step. A standby of a second costs one call."""
        while self.t < t_s:
            if self._ring_runs():
                f = self.f_ring(self.vcntrl_v)
                if f >= self.p["div_min_hz"]:
                    self._step_running(f)
                    continue
            elif not self._integrating():
                self._step_stopped(t_s - self.t)
                continue
            self._step_stopped(min(self.p["stopped_step_s"], t_s - self.t))

    def _drive_fixed(self, dt):
        """V_CNTRL tied by PRESET, else drooping on C_F, while the OTA does not integrate."""
        if self.preset:
            self.vcntrl_v = self.v_ref
        elif self.hold or not self.en_amp:
            if self.wake is None:
                rate = self.droop
            else:
                # C_F holds while the ring still runs under HOLD; that cycle is part of the stop kick
                rate = 0.0 if self._ring_runs() else self.wake["drift_v_per_s"]
            self.vcntrl_v = min(max(self.vcntrl_v + rate * dt, 0.0), self.vdd)

    def _integrating(self):
        return self.en_amp and not self.preset and not self.hold

    def _step_stopped(self, dt):
        ring = self._ring_runs()
        # PRE holds V_e at V_REF while the ring is off, but not while it runs too slowly to divide
        if not ring:
            self.v_e = self.v_ref
            self._ring_was_running = False

        # V_CNTRL += dt/C_F*I_OTA
        if self._integrating():
            self.vcntrl_v += dt / self.p["c_f"] * self.i_ota(self.v_ref - self.v_e, self.vcntrl_v)
            self.vcntrl_v = min(max(self.vcntrl_v, 0.0), self.vdd)
        else:
            self._drive_fixed(dt)

        self.t += dt
        self.f_ring_hz = self.f_ring(self.vcntrl_v) if ring else 0.0
        self.f_div_hz = 0.0
        self.v_prev = self.vcntrl_v
        if self.keep_trace:
            self.trace.append((self.t, self.f_ring_hz, self.vcntrl_v))

    def _step_running(self, f_start):
        p = self.p
        a, phase, delay = p["a"], p["sample_phase"], p["delay"]
        kick = 0.0
        if not self._ring_was_running:
            # The first sample after PRE releases V_e reads low by the kick.
            self.v_e = self.v_ref
            self.v_prev = self.vcntrl_v
            self._ring_was_running = True
            kick = p["pre_kick_v"]

        # ramp on the old sample
        v_now = self.vcntrl_v
        period = self.n_div / f_start
        integrating = self._integrating()
        i_old = self.i_ota(self.v_ref - self.v_e, v_now) if integrating else 0.0
        v_next = v_now + period / p["c_f"] * i_old if integrating else v_now

        # V_CNTRL seen by the ring
        if delay <= 0:
            v_seen = v_now - delay * (v_next - v_now)
        else:
            v_seen = v_now - delay * (v_now - self.v_prev)
        f = self.f_ring(v_seen)
        if f < p["div_min_hz"]:
            f = f_start
        period = self.n_div / f

        # V_e[n+1] = a*V_e[n] + (1 - a)*V_REF*F_bal/F[n]
        i_fvc = 1.0 if self._vi_ready() else 0.0
        v_e_new = max(a * self.v_e + (1 - a) * self.v_ref * i_fvc * self.f_bal_hz / f - kick, 0.0)

        # V_CNTRL[n+1] = V_CNTRL[n] + (T/C_F)*(phase*I_old + (1 - phase)*I_new)
        if integrating:
            i_new = self.i_ota(self.v_ref - v_e_new, v_now)
            dv = period / p["c_f"] * (phase * i_old + (1 - phase) * i_new)
            self.vcntrl_v = min(max(v_now + dv, 0.0), self.vdd)
        else:
            self._drive_fixed(period)

        self.v_prev = v_now
        self.v_e = v_e_new
        self.t += period
        self.f_ring_hz = f
        self.f_div_hz = f / self.n_div
        if self.keep_trace:
            self.trace.append((self.t, f, self.vcntrl_v))


def balance_frequency(params, rn, cs, temp_c, vdd=None, rp=RP_MID):
    """1/F_bal = (cs_base + cs)*(r0(T) + r1(T)*beta + r2(T)*beta^2)/rp_gain[rp], beta = rn/256.

    r2 is the V-I converter's small curvature in beta. rp_gain is F(code)/F(16) of the R_P fine
    trim at 27 C, taken to hold at every temperature."""
    law = params["balance_law"]
    t_ref = law["t_ref"]
    r0 = poly_in_temp(law["temps"], law["r0"], temp_c)
    r1 = poly_in_temp(law["temps"], law["r1"], temp_c)
    r2 = poly_in_temp(law["temps"], law["r2"], temp_c) if "r2" in law else 0.0
    tc_scale = params.get("tc_scale", 1.0)
    if tc_scale != 1.0:
        # scale the untrimmed term's temperature dependence, which the R_N trim cancels
        r0_ref = poly_in_temp(law["temps"], law["r0"], t_ref)
        r0 = r0_ref + tc_scale * (r0 - r0_ref)
    c = (law["cs_base"] + cs) * params.get("cs_scale", 1.0)
    beta = rn / 256.0
    f = 1.0 / (c * (r0 + r1 * beta + r2 * beta * beta))
    if rp != RP_MID:
        f *= params["rp_gain"][rp]

    # supply coefficient
    v0 = params["vdd"]
    if vdd is not None:
        f *= 1 + law.get("supply_per_v", 0.0) * (vdd - v0)
    return f
