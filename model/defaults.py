from .fit import RP_CODES, RP_MID, fit

# TT FIGURES FROM THE FIRST TRANSISTOR LOOP
# The logic bench can start from these until scripts/model_cases.py has written
# tests/cases/model_tt.json. They come from the README's codes and frequencies at tt, the OTA bench,
# F19 and F31, one run of benches/fvc_balance.sp at R_N 152, C_S 54 (a = 0.41, first sample 61 mV
# low, G_m 3.45 uS with the V-I converter's bias) and benches/ring_tune.sp at tt, with None where the
# ring was too slow.
RING_TEMPS = [-40.0, 27.0, 125.0]
RING_VCNTRL = [0.45, 0.6, 0.75, 0.9]
RING_MHZ = [
    [[149.6, 97.0, 40.5, None], [157.6, 109.0, 56.2, None], [173.9, 131.7, 85.0, 36.5]],
    [[97.8, 63.0, 26.0, None], [103.4, 71.1, 36.4, None], [115.1, 86.7, 55.5, 23.6]],
    [[67.8, 43.6, None, None], [71.8, 49.2, 25.1, None], [80.1, 60.2, 38.4, None]],
    [[54.6, 35.0, None, None], [57.9, 39.6, 20.1, None], [64.6, 48.5, 30.9, None]],
]

CS_BASE = 1.495e-12 / 9.37e-15          # C_S at code 0 in codes (fvc_core bench, tt)
RN_RATIO = 17e3 / 116e3                 # R_N/R_P of vi_conv
SLOPE_RN0, SLOPE_RN255 = -188e-6, 142e-6  # I_FVC's own slopes, 0 to 85 C
RP_STEP = 4e-4                          # R_P fine trim, F falls 0.04% a code


def linear_rp_gain(step=RP_STEP):
    """F(code)/F(16) of an R_P trim whose every code moves F by the same step."""
    return [1 - step * (code - RP_MID) for code in range(RP_CODES)]


def _balance_entries():
    """Balance runs implied by the tt trim (R_N 152, C_S 54 at 64.116 MHz) and the slopes above."""
    # 1/F = (CS_BASE + cs)*(r0 + r1*rn/256)
    r0 = 1 / (64.116e6 * (CS_BASE + 54) * (1 + RN_RATIO * 152 / 256))
    r1 = RN_RATIO * r0
    entries = []
    for temp in (0.0, 27.0, 85.0):
        dt = temp - 27.0
        # each 1/F term with the opposite of its frequency slope
        r0_t = r0 * (1 - SLOPE_RN0 * dt + 0.4e-6 * dt * dt)
        r_end = (r0 + r1 * 255 / 256) * (1 - SLOPE_RN255 * dt + 0.6e-6 * dt * dt)
        r1_t = (r_end - r0_t) * 256 / 255
        for rn, cs in ((0, 54), (255, 54)) + (((152, 40), (152, 70)) if temp == 27.0 else ()):
            f = 1 / ((CS_BASE + cs) * (r0_t + r1_t * rn / 256))
            entries.append(dict(temp=temp, rn=rn, cs=cs, vdd=1.2, f_bal_hz=f,
                                vcntrl=0.611 + 0.00055 * temp))
    return entries


TT_DATA = {
    "corner": "tt", "vdd": 1.2,
    "ring": {"temps": RING_TEMPS, "vcntrl": RING_VCNTRL,
             "f_hz": [[[None if f is None else f * 1e6 for f in curve] for curve in band] for band in RING_MHZ],
             "lag_s": 0.0},
    "ota": {"temps": [-40.0, 27.0, 125.0], "gm_s": [3.50e-6, 3.45e-6, 3.24e-6], "isat_a": 195e-9,
            "gain_vcntrl": [0.3, 0.45, 0.52, 0.6, 0.9], "gain_db": [0.0, 20.0, 40.0, 46.4, 47.4],
            "vos_v": 1.16e-3},
    "balance": _balance_entries(),
    "c_f": 7.39e-12 + 0.6e-12,
    "a": 0.41,
    "standby_droop_v_per_s": {"temps": [-40.0, 27.0, 125.0], "rate": [-0.4, -27.6, -250.0]},
    "pre_kick_v": 0.061,
    "vi_startup_s": 6.35e-6,
}


def default_params():
    return fit(TT_DATA)

