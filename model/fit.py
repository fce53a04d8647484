import copy
import json
import math
from pathlib import Path

import numpy as np

N_DIV = 16
T_REF = 27.0                  # trim temperature, reference of tc_scale
SAMPLE_PHASE = 15 / 16        # V_H takes its new sample in count 14, the last ring cycle of PH1
DIV_MIN_HZ = 5e6              # slowest ring the TSPC divider is taken to count (estimate, not simulated)
STOPPED_STEP_S = 1e-6
RP_CODES = 32                 # R_P fine trim, 5 bits
RP_MID = 16


class ParamError(ValueError):
    """A missing, garbled or out-of-range parameter set or measured data set."""


# ---------------------------------------------------------------- PARAMETER FILES

def check_rp_gain(gain, name="rp_gain"):
    """F(code)/F(16) of the R_P trim: 32 positive ratios, falling with the code, exactly 1 at 16."""
    if not isinstance(gain, (list, tuple)) or len(gain) != RP_CODES:
        raise ParamError(f"{name} is not a list of {RP_CODES} ratios")
    gain = _numbers(list(gain), name, RP_CODES, lo=0.0)
    if min(gain) <= 0:
        raise ParamError(f"{name} holds a ratio that is not positive")
    if any(high >= low for low, high in zip(gain, gain[1:])):
        raise ParamError(f"{name} does not fall with every code")
    if abs(gain[RP_MID] - 1) > 1e-9:
        raise ParamError(f"{name}[{RP_MID}] = {gain[RP_MID]}, not 1")
    return gain


def _default_rp_gain():
    # defaults.py imports this module, so its default is fetched when first needed.
    from .defaults import linear_rp_gain
    return linear_rp_gain()


def _number(x, name, lo=-math.inf, hi=math.inf):
    if isinstance(x, bool) or not isinstance(x, (int, float)) or not math.isfinite(x):
        raise ParamError(f"{name} is not a finite number: {x!r}")
    if not lo <= x <= hi:
        raise ParamError(f"{name} = {x} lies outside {lo} to {hi}")
    return float(x)


def _numbers(xs, name, n=None, lo=-math.inf, hi=math.inf):
    if not isinstance(xs, (list, tuple)) or not xs:
        raise ParamError(f"{name} is not a list of numbers")
    if n is not None and len(xs) != n:
        raise ParamError(f"{name} has {len(xs)} entries, not {n}")
    return [_number(x, f"{name}[{k}]", lo, hi) for k, x in enumerate(xs)]


def _section(p, name):
    if not isinstance(p.get(name), dict):
        raise ParamError(f"parameter set has no section {name}")
    return p[name]


def validate(params):
    """Checked copy of a parameter set."""
    if not isinstance(params, dict):
        raise ParamError("a parameter set is a JSON object")
    p = copy.deepcopy(params)

    # scalars
    for key in ("vdd", "n_div", "c_f", "a", "sample_phase", "delay", "pre_kick_v", "vi_startup_s",
                "div_min_hz", "stopped_step_s"):
        if key not in p:
            raise ParamError(f"parameter set has no {key}")
    _number(p["vdd"], "vdd", 0.5, 2.0)
    _number(p["n_div"], "n_div", 1, 1024)
    _number(p["c_f"], "c_f", 1e-13, 1e-10)
    _number(p["a"], "a", 0.0, 0.95)
    _number(p["sample_phase"], "sample_phase", 0.0, 1.0)
    _number(p["delay"], "delay", -1.0, 1.0)
    _number(p["pre_kick_v"], "pre_kick_v", -0.5, 0.5)
    _number(p["vi_startup_s"], "vi_startup_s", 0.0, 1e-3)
    _number(p["div_min_hz"], "div_min_hz", 0.0, 1e9)
    _number(p["stopped_step_s"], "stopped_step_s", 1e-9, 1e-4)
    for key, lo, hi in (("tc_scale", -100, 100), ("cs_scale", 0.1, 10)):
        if key in p:
            _number(p[key], key, lo, hi)
    if "ring_dead" in p and not isinstance(p["ring_dead"], bool):
        raise ParamError("ring_dead is true or false")

    # R_P trim, the linear default where a parameter set predates it
    if "rp_gain" in p:
        p["rp_gain"] = check_rp_gain(p["rp_gain"])
    else:
        p["rp_gain"] = _default_rp_gain()
        p["rp_gain_measured"] = False

    # ring
    ring = _section(p, "ring")
    temps = _numbers(ring.get("temps"), "ring.temps", lo=-60, hi=160)
    vcs = _numbers(ring.get("vcntrl"), "ring.vcntrl", lo=0.0, hi=2.0)
    _number(ring.get("vdd"), "ring.vdd", 0.5, 2.0)
    f = ring.get("f_hz")
    if not isinstance(f, list) or len(f) != 4:
        raise ParamError("ring.f_hz needs four bands")
    for b, per_band in enumerate(f):
        if not isinstance(per_band, list) or len(per_band) != len(temps):
            raise ParamError(f"ring.f_hz[{b}] needs one curve per temperature")
        for k, curve in enumerate(per_band):
            if not isinstance(curve, list) or len(curve) != len(vcs):
                raise ParamError(f"ring.f_hz[{b}][{k}] needs one frequency per V_CNTRL point")
            # null for a point off the curve, where the ring was too slow for its bench
            curve = [None if isinstance(x, float) and math.isnan(x) else x for x in curve]
            good = [x for x in curve if x is not None]
            if good:
                _numbers(good, f"ring.f_hz[{b}][{k}]", lo=0.0, hi=2e9)
            per_band[k] = [float("nan") if x is None else float(x) for x in curve]
        levels = sum(any(math.isfinite(per_band[k][j]) for k in range(len(temps))) for j in range(len(vcs)))
        if levels < 2:
            raise ParamError(f"ring.f_hz[{b}] has fewer than two V_CNTRL levels with a frequency")

    # OTA
    ota = _section(p, "ota")
    n = len(_numbers(ota.get("temps"), "ota.temps", lo=-60, hi=160))
    _numbers(ota.get("gm_s"), "ota.gm_s", n, 1e-8, 1e-3)
    m = len(_numbers(ota.get("gain_vcntrl"), "ota.gain_vcntrl", lo=0.0, hi=2.0))
    gains = ota.get("gain_db")
    if isinstance(gains, list) and gains and isinstance(gains[0], list):
        # one gain curve per temperature of gain_temps
        n = len(_numbers(ota.get("gain_temps"), "ota.gain_temps", lo=-60, hi=160))
        if len(gains) != n:
            raise ParamError("ota.gain_db needs one curve per temperature of ota.gain_temps")
        for k, curve in enumerate(gains):
            _numbers(curve, f"ota.gain_db[{k}]", m, 0.0, 200.0)
    else:
        _numbers(gains, "ota.gain_db", m, 0.0, 200.0)
    if ota.get("isat_a") is not None:
        _number(ota["isat_a"], "ota.isat_a", 1e-10, 1e-4)

    # balance law
    law = _section(p, "balance_law")
    n = len(_numbers(law.get("temps"), "balance_law.temps", lo=-60, hi=160))
    _numbers(law.get("r0"), "balance_law.r0", n, 1e-15, 1e-6)
    _numbers(law.get("r1"), "balance_law.r1", n, -1e-6, 1e-6)
    if "r2" in law:
        _numbers(law["r2"], "balance_law.r2", n, -1e-6, 1e-6)
    _numbers(law.get("vcntrl"), "balance_law.vcntrl", n, 0.0, 2.0)
    _number(law.get("cs_base"), "balance_law.cs_base", 1.0, 1e4)
    _number(law.get("t_ref"), "balance_law.t_ref", -60, 160)
    _number(law.get("supply_per_v", 0.0), "balance_law.supply_per_v", -1.0, 1.0)

    # standby droop
    droop = _section(p, "standby_droop_v_per_s")
    n = len(_numbers(droop.get("temps"), "standby_droop_v_per_s.temps", lo=-60, hi=160))
    _numbers(droop.get("rate"), "standby_droop_v_per_s.rate", n, -1e4, 1e4)

    # short wake with the ring's load
    if "standby_wake" in p:
        wake = _section(p, "standby_wake")
        n = len(_numbers(wake.get("temps"), "standby_wake.temps", lo=-60, hi=160))
        if list(wake["temps"]) != sorted(wake["temps"]):
            raise ParamError("standby_wake.temps must rise")
        for key, lo, hi in (("stop_kick_v", -0.5, 0.5), ("drift_v_per_s", -1e4, 1e4), ("restart_step_v", -0.5, 0.5)):
            _numbers(wake.get(key), f"standby_wake.{key}", n, lo, hi)
        unknown = set(wake) - {"temps", "stop_kick_v", "drift_v_per_s", "restart_step_v", "source"}
        if unknown:
            raise ParamError(f"standby_wake has unknown keys {sorted(unknown)}")
        if not isinstance(wake.get("source", ""), str):
            raise ParamError("standby_wake.source is the run that the terms come from, as text")
    return p


def _json_ready(x):
    if isinstance(x, dict):
        return {k: _json_ready(v) for k, v in x.items()}
    if isinstance(x, (list, tuple)):
        return [_json_ready(v) for v in x]
    if isinstance(x, (np.floating, float)):
        return None if not math.isfinite(float(x)) else float(x)
    if isinstance(x, np.integer):
        return int(x)
    return x


def load_params(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as err:
        raise ParamError(f"parameter file {path}: {err.strerror or err}")
    try:
        raw = json.loads(text)
    except json.JSONDecodeError as err:
        raise ParamError(f"parameter file {path} is not JSON: {err}")
    return validate(raw)


def save_params(params, path, generated_by=None):
    """Write a parameter set as JSON with `generated_by` as its first key."""
    validate(params)
    out = {}
    if generated_by:
        out["generated"] = f"generated by `{generated_by}`; do not edit"
    out.update({k: v for k, v in params.items() if k != "generated"})
    Path(path).write_text(json.dumps(_json_ready(out), indent=1) + "\n")


# ---------------------------------------------------------------- FIT

def fit_balance_law(entries, vdd0, t_ref=T_REF):
    """1/F_bal = (cs_base + cs)*(r0(T) + r1(T)*beta + r2(T)*beta^2), beta = rn/256, from the balance runs.

    At a temperature with only two R_N codes, r2 keeps the mean ratio r2/r1 of the others."""
    # cs_base from pairs that differ only in C_S
    nominal = [e for e in entries if abs(e["vdd"] - vdd0) < 1e-6]
    bases = []
    for i, e in enumerate(nominal):
        for g in nominal[i + 1:]:
            if e["temp"] == g["temp"] and e["rn"] == g["rn"] and e["cs"] != g["cs"]:
                fa, fb = e["f_bal_hz"], g["f_bal_hz"]
                bases.append((fa * e["cs"] - fb * g["cs"]) / (fb - fa))
    if not bases:
        raise ParamError("the balance runs hold no two C_S codes at one temperature and R_N code")
    cs_base = float(np.mean(bases))

    # r0, r1, r2 at each temperature
    temps = sorted({e["temp"] for e in nominal})
    rows = {}
    for temp in temps:
        at = [e for e in nominal if e["temp"] == temp]
        beta = np.array([e["rn"] / 256 for e in at])
        y = np.array([1 / (e["f_bal_hz"] * (cs_base + e["cs"])) for e in at])
        if len(set(beta)) < 2:
            raise ParamError(f"the balance runs at {temp:g} C hold only one R_N code")
        rows[temp] = (beta, y, [e.get("vcntrl", vdd0 / 2) for e in at])
    curved = {T: np.polyfit(b, y, 2) for T, (b, y, _) in rows.items() if len(set(b)) >= 3}
    ratio = float(np.mean([c[0] / c[1] for c in curved.values()])) if curved else 0.0

    r0s, r1s, r2s, vcs, worst = [], [], [], [], 0.0
    for temp in temps:
        beta, y, held = rows[temp]
        if temp in curved:
            r2, r1, r0 = curved[temp]
        else:
            # y = r0 + r1*(beta + ratio*beta^2)
            r1, r0 = np.polyfit(beta + ratio * beta ** 2, y, 1)
            r2 = ratio * r1
        worst = max(worst, float(np.max(np.abs((r0 + r1 * beta + r2 * beta ** 2) / y - 1))))
        r0s.append(float(r0))
        r1s.append(float(r1))
        r2s.append(float(r2))
        vcs.append(float(np.mean(held)))
    law = dict(temps=temps, r0=r0s, r1=r1s, r2=r2s, cs_base=cs_base, t_ref=t_ref, vcntrl=vcs,
               residual_ppm=worst * 1e6)

    # supply coefficient against the law at vdd0
    slopes = []
    for e in entries:
        if abs(e["vdd"] - vdd0) >= 1e-6:
            from .loop import balance_frequency
            f0 = balance_frequency(dict(balance_law=law, vdd=vdd0), e["rn"], e["cs"], e["temp"])
            slopes.append((e["f_bal_hz"] / f0 - 1) / (e["vdd"] - vdd0))
    law["supply_per_v"] = float(np.mean(slopes)) if slopes else 0.0
    law["supply_measured"] = bool(slopes)
    return law


def delay_of_lag(lag_s, t_fvc):
    """The model's delay in FVC periods: half a period early on average as V_CNTRL ramps, and late by
    the ring's lag."""
    return -0.5 + lag_s / t_fvc


def fit(data):
    """Parameter set from the measured data of one corner (scripts/blocks.py)."""
    try:
        vdd = float(data["vdd"])
        ring = data["ring"]
        ota = data["ota"]
        lag = float(ring.get("lag_s", 0.0))
        t_fvc = N_DIV / 64e6
        p = {
            "corner": data.get("corner", "?"),
            "vdd": vdd,
            "n_div": N_DIV,
            "ring": dict(temps=list(ring["temps"]), vcntrl=list(ring["vcntrl"]), vdd=vdd,
                         f_hz=ring["f_hz"], lag_s=lag),
            "ota": {k: ota[k] for k in ("temps", "gm_s", "gain_vcntrl", "gain_db", "gain_temps") if k in ota},
            "balance_law": fit_balance_law(data["balance"], vdd),
            "c_f": float(data["c_f"]),
            "a": float(data["a"]),
            "sample_phase": float(data.get("sample_phase", SAMPLE_PHASE)),
            "delay": float(data.get("delay", delay_of_lag(lag, t_fvc))),
            "standby_droop_v_per_s": data["standby_droop_v_per_s"],
            "pre_kick_v": float(data["pre_kick_v"]),
            "vi_startup_s": float(data["vi_startup_s"]),
            "div_min_hz": float(data.get("div_min_hz", DIV_MIN_HZ)),
            "stopped_step_s": STOPPED_STEP_S,
            "ring_dead": False,
            "tc_scale": 1.0,
            "cs_scale": 1.0,
        }
        if "standby_wake" in data:
            p["standby_wake"] = copy.deepcopy(data["standby_wake"])
        if "rp_gain" in data:
            p["rp_gain"] = check_rp_gain(data["rp_gain"], "measured rp_gain")
            p["rp_gain_measured"] = True
        else:
            p["rp_gain"] = _default_rp_gain()
            p["rp_gain_measured"] = False
        for k in ("isat_a", "vos_v"):
            if ota.get(k) is not None:
                p["ota"][k] = float(ota[k])
    except (KeyError, TypeError) as err:
        raise ParamError(f"measured data incomplete: {err!r}")
    p["measured"] = data
    return validate(p)
