import copy
import json
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

from model import LoopModel, ParamError, balance_frequency, fit, load_params, save_params
from model.analysis import dynamics, lock_point, locked_model, step_response, vcntrl_at
from model.defaults import RP_STEP, TT_DATA, default_params, linear_rp_gain

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))


def linear_params(gm=3e-6, kvco=220e6, a=0.41):
    """The tt set with a linear ring, a linear OTA of unlimited gain and the equations' timing."""
    p = default_params()
    p["ring"]["vcntrl"] = [0.3, 0.9]
    p["ring"]["f_hz"] = [[[64e6 + kvco * (0.63 - v) for v in (0.3, 0.9)] for _ in p["ring"]["temps"]]
                         for _ in range(4)]
    p["ota"]["gm_s"] = [gm] * len(p["ota"]["temps"])
    p["ota"]["isat_a"] = 1e-4
    p["ota"]["gain_db"] = [[200.0] * len(p["ota"]["gain_vcntrl"]) for _ in p["ota"]["gain_temps"]] \
        if "gain_temps" in p["ota"] else [200.0] * len(p["ota"]["gain_vcntrl"])
    p["a"] = a
    p["sample_phase"] = 1.0
    p["delay"] = 0.0
    return p


def start_run(m, band=1, rn=152, cs=54, t=0.0):
    """The sequencer's steps from off to run, 10 us apart."""
    m.set_inputs(en_vi=1, band=band, rn=rn, cs=cs)
    m.advance_to(t + 10e-6)
    m.set_inputs(en_amp=1, preset=1)
    m.advance_to(t + 20e-6)
    m.set_inputs(en_ring=1, preset=0)


# ---------------------------------------------------------------- KNOWN ANSWERS

def test_step_matches_closed_form_of_linear_loop():
    p = linear_params()
    cs = 54
    m = locked_model(p, 1, 152, cs, 27.0)
    f0 = m.f_ring_hz
    f_bal0 = m.f_bal_hz
    m.set_inputs(cs=cs + 1)
    f_bal1 = m.f_bal_hz
    n = 40
    for _ in range(n):
        m._step_running(m.f_ring(m.vcntrl_v))
    f = np.array([x[1] for x in m.trace[-n:]])

    period = 16 / f_bal0
    ki = 3e-6 * period / p["c_f"] * 220e6 * 0.6 / f_bal0
    a = p["a"]
    system = signal.dlti([ki * (1 - a)], [1, -(1 + a), a + ki * (1 - a)], dt=1)
    _, (s,) = signal.dstep(system, n=n)
    expected = f0 + (f_bal1 - f_bal0) * s[:, 0]
    assert np.max(np.abs(f - expected)) < 0.02 * abs(f_bal1 - f_bal0)
    # twice as fast, far outside
    _, (s2,) = signal.dstep(signal.dlti([2 * ki * (1 - a)], [1, -(1 + a), a + 2 * ki * (1 - a)], dt=1), n=n)
    assert np.max(np.abs(f - (f0 + (f_bal1 - f_bal0) * s2[:, 0]))) > 0.1 * abs(f_bal1 - f_bal0)


def test_locks_at_balance_frequency_from_preset():
    p = linear_params()
    m = LoopModel(p, temp_c=27.0)
    start_run(m)
    m.advance_to(200e-6)
    assert m.f_ring_hz == pytest.approx(m.f_bal_hz, rel=1e-5)
    assert m.f_bal_hz == pytest.approx(balance_frequency(p, 152, 54, 27.0), rel=1e-12)


def test_locks_near_balance_with_finite_gain():
    p = default_params()
    m = LoopModel(p, temp_c=27.0)
    start_run(m)
    m.advance_to(200e-6)
    assert m.f_ring_hz == pytest.approx(m.f_bal_hz, rel=5e-4)
    assert 0.3 < m.vcntrl_v < 0.9


def test_gm_doubled_moves_bandwidth():
    low = dynamics(linear_params(gm=2e-6), 1, 152, 54, 27.0)
    high = dynamics(linear_params(gm=4e-6), 1, 152, 54, 27.0)
    assert high["ki"] == pytest.approx(2 * low["ki"], rel=1e-6)
    assert high["bw_hz"] > 1.6 * low["bw_hz"]
    assert high["pm_deg"] < low["pm_deg"]


def test_bandwidth_of_architecture_figures():
    # K_I 0.19 and a = 1/3 give 206 kHz and 69 degrees
    gm = 0.19 / ((16 / 64e6) / default_params()["c_f"] * 220e6 * 0.6 / 64e6)
    p = linear_params(gm=gm, a=1 / 3)
    d = dynamics(p, 1, 0, 0, 27.0)
    p["balance_law"]["r0"] = [x * d["f_bal_hz"] / 64e6 for x in p["balance_law"]["r0"]]
    p["balance_law"]["r1"] = [x * d["f_bal_hz"] / 64e6 for x in p["balance_law"]["r1"]]
    d = dynamics(p, 1, 0, 0, 27.0)
    assert d["ki"] == pytest.approx(0.19, rel=0.01)
    assert d["bw_hz"] == pytest.approx(206e3, rel=0.03)
    assert d["pm_deg"] == pytest.approx(69, abs=1.5)


def test_step_response_settles_to_new_balance():
    p = default_params()
    t, f, f0 = step_response(p, 1, 152, 54, 27.0, step=8, span_s=20e-6)
    target = balance_frequency(p, 152, 62, 27.0)
    assert f0 > target
    assert f[-1] == pytest.approx(target, rel=5e-4)


# ---------------------------------------------------------------- R_P FINE TRIM

def test_rp_scales_the_balance_frequency():
    p = default_params()
    p["rp_gain"] = [1 + 0.0011 * (16 - k) + 2e-5 * (k - 16) ** 2 * (k < 16) for k in range(32)]
    f = balance_frequency(p, 152, 54, 27.0)
    assert balance_frequency(p, 152, 54, 27.0, rp=16) == f
    for rp in (0, 7, 31):
        for temp in (0.0, 27.0, 85.0):
            ratio = balance_frequency(p, 152, 54, temp, rp=rp) / balance_frequency(p, 152, 54, temp)
            assert ratio == pytest.approx(p["rp_gain"][rp], rel=1e-12)


def test_default_rp_gain_is_linear():
    gain = linear_rp_gain()
    assert RP_STEP == 4e-4
    assert gain[16] == 1.0
    assert gain[0] == pytest.approx(1.0064) and gain[31] == pytest.approx(0.994)
    assert np.allclose(np.diff(gain), -4e-4)
    p = default_params()
    assert p["rp_gain"] == pytest.approx(gain) and not p["rp_gain_measured"]


def test_loop_locks_to_the_rp_code():
    p = linear_params()
    m = LoopModel(p, temp_c=27.0)
    m.set_inputs(rp=31)
    start_run(m)
    m.advance_to(200e-6)
    f16 = balance_frequency(p, 152, 54, 27.0)
    assert m.f_ring_hz == pytest.approx(f16 * (1 - 15 * RP_STEP), rel=1e-5)
    lock = lock_point(p, 1, 152, 54, 27.0, rp=0)
    assert lock["f_bal_hz"] == pytest.approx(f16 * (1 + 16 * RP_STEP), rel=1e-12)
    t, f, f0 = step_response(p, 1, 152, 54, 27.0, step=8, span_s=20e-6, rp=0)
    assert f[-1] == pytest.approx(balance_frequency(p, 152, 62, 27.0) * (1 + 16 * RP_STEP), rel=1e-5)
    with pytest.raises(ValueError):
        m.set_inputs(rp=32)


def test_fit_takes_a_measured_rp_gain():
    data = copy.deepcopy(TT_DATA)
    data["rp_gain"] = [1 + 0.00038 * (16 - k) for k in range(32)]
    p = fit(data)
    assert p["rp_gain_measured"]
    assert balance_frequency(p, 152, 54, 27.0, rp=31) / balance_frequency(p, 152, 54, 27.0) == \
        pytest.approx(1 - 15 * 0.00038, rel=1e-12)


@pytest.mark.parametrize("garble", ["short", "rising", "flat", "not_one", "negative", "zero", "nan", "string",
                                    "dict"])
def test_fit_refuses_a_bad_rp_gain(garble):
    gain = [1 + 4e-4 * (16 - k) for k in range(32)]
    if garble == "short":
        gain = gain[:31]
    elif garble == "rising":
        gain[20], gain[21] = gain[21], gain[20]
    elif garble == "flat":
        gain[3] = gain[4]
    elif garble == "not_one":
        gain = [g * 1.001 for g in gain]
    elif garble == "negative":
        gain[31] = -0.1
    elif garble == "zero":
        gain[31] = 0.0
    elif garble == "nan":
        gain[5] = float("nan")
    elif garble == "string":
        gain[5] = "1.002"
    else:
        gain = {k: g for k, g in enumerate(gain)}
    data = copy.deepcopy(TT_DATA)
    data["rp_gain"] = gain
    with pytest.raises(ParamError):
        fit(data)


def test_rp_gain_survives_a_parameter_file(tmp_path):
    data = copy.deepcopy(TT_DATA)
    data["rp_gain"] = [1 + 0.00042 * (16 - k) for k in range(32)]
    path = tmp_path / "p.json"
    save_params(fit(data), path)
    assert load_params(path)["rp_gain"] == pytest.approx(data["rp_gain"])
    raw = json.loads(path.read_text())
    raw["rp_gain"][16] = 1.01
    path.write_text(json.dumps(raw))
    with pytest.raises(ParamError):
        load_params(path)


# ---------------------------------------------------------------- MODES

def test_ring_stopped_and_output_gate():
    m = LoopModel(default_params(), temp_c=27.0)
    start_run(m)
    m.advance_to(60e-6)
    assert m.f_ring_hz > 0 and m.f_div_hz == pytest.approx(m.f_ring_hz / 16)
    assert not m.clk_out_running
    m.set_inputs(en_out=1)
    m.advance_to(61e-6)
    assert m.clk_out_running
    m.set_inputs(en_ring=0)
    m.advance_to(62e-6)
    assert m.f_ring_hz == 0.0 and m.f_div_hz == 0.0 and not m.clk_out_running


def test_ring_dead_never_starts():
    p = default_params()
    p["ring_dead"] = True
    m = LoopModel(p, temp_c=27.0)
    start_run(m)
    m.advance_to(100e-6)
    assert m.f_ring_hz == 0.0 and m.f_div_hz == 0.0


def test_preset_and_hold_droop():
    p = default_params()
    m = LoopModel(p, temp_c=27.0)
    start_run(m)
    m.set_inputs(preset=1)
    m.advance_to(30e-6)
    assert m.vcntrl_v == pytest.approx(0.6)
    m.set_inputs(preset=0, hold=1, en_ring=0, en_amp=0, en_vi=0)
    m.advance_to(1.03e-3)
    rate = p["standby_droop_v_per_s"]["rate"][1]
    assert m.vcntrl_v - 0.6 == pytest.approx(rate * 1e-3, rel=0.02)


def test_a_rising_standby_drift_raises_v_cntrl_and_stops_at_vdd():
    p = copy.deepcopy(default_params())
    p["standby_droop_v_per_s"]["rate"] = [abs(r) for r in p["standby_droop_v_per_s"]["rate"]]
    m = LoopModel(p, temp_c=27.0)
    start_run(m)
    m.set_inputs(preset=1)
    m.advance_to(30e-6)
    m.set_inputs(preset=0, hold=1, en_ring=0, en_amp=0, en_vi=0)
    m.advance_to(1.03e-3)
    rate = p["standby_droop_v_per_s"]["rate"][1]
    assert m.vcntrl_v - 0.6 == pytest.approx(rate * 1e-3, rel=0.02)
    m.advance_to(10.0)
    assert m.vcntrl_v == pytest.approx(m.vdd)


def test_a_long_standby_is_one_exact_step():
    p = default_params()
    m = LoopModel(p, temp_c=27.0)
    start_run(m)
    m.advance_to(100e-6)
    m.set_inputs(hold=1, en_ring=0, en_amp=0, en_vi=0)
    v0, t0 = m.vcntrl_v, m.t
    m.trace.clear()
    m.advance_to(t0 + 10e-3)
    assert len(m.trace) == 1
    assert m.vcntrl_v == pytest.approx(v0 - 27.6 * 10e-3, rel=1e-9)
    m.advance_to(t0 + 1.0)
    assert m.vcntrl_v == 0.0 and m.t == pytest.approx(t0 + 1.0)


REF_S = 1 / 32768


def short_standby(m, floated, wake_terms=None):
    """The sequencer's stop into standby from RUN and its short wake after `floated` cycles of HOLD.
    Returns V_CNTRL at HOLD's rise and the model's times of the stop and of the wake."""
    t = m.t
    m.set_inputs(en_out=0)
    m.advance_to(t + REF_S)
    m.set_inputs(hold=1)
    v_hold = m.vcntrl_v
    m.advance_to(t + 2 * REF_S)
    m.set_inputs(en_ring=0, en_amp=0, en_vi=0)
    t_stop = m.t
    m.advance_to(t + (floated - 1) * REF_S)
    m.set_inputs(en_vi=1)
    m.advance_to(t + floated * REF_S)
    m.set_inputs(en_amp=1)
    m.advance_to(t + (floated + 1) * REF_S)
    m.set_inputs(en_ring=1, hold=0)
    return v_hold, t_stop, m.t


def wake_params(kick=0.06, drift=250.0, step=-0.05):
    p = linear_params()
    p["standby_wake"] = dict(temps=[125.0], stop_kick_v=[kick], drift_v_per_s=[drift], restart_step_v=[step])
    return p


def test_the_short_wake_takes_the_kick_the_loaded_drift_and_the_restart_step():
    m = LoopModel(wake_params(), temp_c=125.0)
    start_run(m)
    m.advance_to(200e-6)
    v_hold, t_stop, t_wake = short_standby(m, 6)
    # 60 mV at the stop, 250 V/s for five cycles less the FVC period that the stop may land late,
    # then 50 mV back at the restart
    assert m.vcntrl_v == pytest.approx(v_hold + 0.06 + 250.0 * (t_wake - t_stop) - 0.05, abs=1e-9)
    assert t_wake - t_stop == pytest.approx(5 * REF_S, abs=16 / 64e6)
    assert m.vcntrl_v - v_hold == pytest.approx(0.06 + 250.0 * 5 * REF_S - 0.05, abs=1e-4)


def test_the_wake_terms_act_only_on_a_floated_c_f():
    # a stop and restart through PRESET keep V_CNTRL at VPRE whatever the terms
    m = LoopModel(wake_params(kick=0.3, step=-0.3), temp_c=125.0)
    start_run(m)
    m.advance_to(100e-6)
    m.set_inputs(en_out=0, en_ring=0, en_amp=0, en_vi=0, preset=1)
    m.advance_to(200e-6)
    m.set_inputs(en_vi=1)
    m.advance_to(250e-6)
    m.set_inputs(en_amp=1)
    m.advance_to(280e-6)
    assert m.vcntrl_v == pytest.approx(0.6)
    m.set_inputs(en_ring=1, preset=0)
    assert m.vcntrl_v == pytest.approx(0.6)

    # without the section, C_F droops at the OTA's own rate from HOLD's rise, with no steps
    m = LoopModel(linear_params(), temp_c=125.0)
    start_run(m)
    m.advance_to(200e-6)
    v_hold, t_stop, t_wake = short_standby(m, 6)
    rate = m.droop
    assert m.vcntrl_v - v_hold == pytest.approx(rate * (t_wake - t_stop + REF_S), abs=2e-4)


def test_a_garbled_wake_section_is_refused():
    for key, value in (("restart_step_v", [0.9]), ("drift_v_per_s", [1.0, 2.0]), ("stop_kick_v", ["x"]),
                       ("extra", [1.0]), ("source", 3)):
        p = wake_params()
        p["standby_wake"][key] = value
        with pytest.raises(ParamError):
            LoopModel(p)
    p = wake_params()
    p["standby_wake"] = {k: v * 2 if k != "temps" else [125.0, 27.0] for k, v in p["standby_wake"].items()}
    with pytest.raises(ParamError):
        LoopModel(p)
    for key in ("temps", "stop_kick_v", "drift_v_per_s", "restart_step_v"):
        p = wake_params()
        del p["standby_wake"][key]
        with pytest.raises(ParamError):
            LoopModel(p)


def test_the_fit_carries_the_wake_terms():
    data = copy.deepcopy(TT_DATA)
    assert "standby_wake" not in fit(data)
    data["standby_wake"] = dict(temps=[125.0], stop_kick_v=[0.049], drift_v_per_s=[90.2], restart_step_v=[-0.0445],
                                source="a droop run")
    p = fit(data)
    assert p["standby_wake"]["restart_step_v"] == [-0.0445]


def test_the_wake_terms_are_the_mean_of_both_offset_signs(monkeypatch, tmp_path):
    import bench
    from blocks import Point
    runs = {"pos": dict(stop_kick_mv=30.0, hold_running_mv=1.0, standby_drift_mv_per_ms=20.0, restart_step_mv=-10.0),
            "neg": dict(stop_kick_mv=34.0, hold_running_mv=3.0, standby_drift_mv_per_ms=40.0, restart_step_mv=-30.0)}
    monkeypatch.setattr(bench, "wake_runs", lambda pt: (1, 0.6, 2e8, 6, runs))
    wake = bench.standby_wake(Point("tt", 125.0, 1.2, tmp_path))
    assert wake["temps"] == [125.0]
    assert wake["stop_kick_v"] == [pytest.approx(0.034)]
    assert wake["drift_v_per_s"] == [pytest.approx(30.0)]
    assert wake["restart_step_v"] == [pytest.approx(-0.020)]


# The droop bench's decks at 125 C on the extracted ring, mean of their two offset signs: V_CNTRL at
# the loop's first sample after the longest short wake, against its value at HOLD's rise
# (wake_droop_mv of the wake runs of `make cases` that regenerated tests/cases/ with C_F at 7.39 pF,
# 2026-12-24; the ss pair is the same as `signoff sim signoff/nowvane.toml droop --corner ss` gave)
MEASURED_START_V = {"tt": 0.01223, "ss": 0.00419, "ff": 0.03811}


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_a_model_wake_from_the_measured_start_is_within_half_a_percent_before_en_out(corner):
    import bench
    p = load_params(CASES / f"model_{corner}.json")
    codes = p["figures"]
    m = locked_model(p, codes["band"], codes["rn"], codes["cs"], 125.0)
    f_lock = m.f_ring_hz
    v_hold, _, t_wake = short_standby(m, bench.short_standby_cycles() + 2)
    assert m.vcntrl_v - v_hold == pytest.approx(MEASURED_START_V[corner], abs=1e-3)

    m.trace.clear()
    m.advance_to(t_wake + REF_S)
    t, f = np.array([(x[0], x[1]) for x in m.trace]).T
    off = np.nonzero(np.abs(f / f_lock - 1) > 0.005)[0]
    assert len(off) and off[0] == 0
    assert t[off[-1]] - t_wake < REF_S / 3
    assert np.all(np.abs(f[t > t_wake + REF_S / 3] / f_lock - 1) <= 0.005)


def test_vi_startup_delays_the_loop():
    p = default_params()
    m = LoopModel(p, temp_c=27.0)
    m.set_inputs(en_vi=1, en_amp=1, en_ring=1, band=1, rn=152, cs=54)
    m.vcntrl_v = 0.631
    m.advance_to(0.5 * p["vi_startup_s"])
    # no I_FVC or OTA bias yet
    assert m.vcntrl_v == pytest.approx(0.631)


def test_cs_scale_and_tc_scale():
    p = default_params()
    f = balance_frequency(p, 152, 54, 27.0)
    q = copy.deepcopy(p)
    q["cs_scale"] = 2.0
    assert balance_frequency(q, 152, 54, 27.0) == pytest.approx(f / 2)
    q = copy.deepcopy(p)
    q["tc_scale"] = 3.0
    assert balance_frequency(q, 152, 54, 27.0) == pytest.approx(f)

    def slope(params, rn):
        return balance_frequency(params, rn, 54, 85.0) / balance_frequency(params, rn, 54, 0.0) - 1

    assert slope(p, 0) * slope(p, 255) < 0
    assert slope(q, 0) * slope(q, 255) > 0


# ---------------------------------------------------------------- FIT AND FILES

def test_fit_reproduces_balance_runs():
    p = fit(TT_DATA)
    for e in TT_DATA["balance"]:
        assert balance_frequency(p, e["rn"], e["cs"], e["temp"]) == pytest.approx(e["f_bal_hz"], rel=1e-6)


def test_fit_follows_curvature_in_beta():
    # The fit must carry a curvature of 0.4% at mid code, seen only at 27 C, to 0 and 85 C.
    def f_true(rn, cs, temp):
        beta = rn / 256
        r0 = 6.7e-11 * (1 + 190e-6 * (temp - 27))
        r1 = 0.147 * 6.7e-11 * (1 - 2000e-6 * (temp - 27))
        return 1 / ((160 + cs) * (r0 + r1 * (beta - 0.2 * beta * beta)))

    data = copy.deepcopy(TT_DATA)
    points = [(27.0, 0, 64), (27.0, 255, 64), (27.0, 0, 104), (27.0, 128, 64),
              (0.0, 0, 64), (0.0, 255, 64), (85.0, 0, 64), (85.0, 255, 64)]
    data["balance"] = [dict(temp=T, rn=rn, cs=cs, vdd=1.2, vcntrl=0.63, f_bal_hz=f_true(rn, cs, T))
                       for T, rn, cs in points]
    p = fit(data)
    for temp in (0.0, 27.0, 85.0):
        for rn in (64, 139, 200):
            assert balance_frequency(p, rn, 55, temp) == pytest.approx(f_true(rn, 55, temp), rel=2e-6)
    linear = [e for e in data["balance"] if e["rn"] != 128]
    data["balance"] = linear
    assert balance_frequency(fit(data), 139, 55, 27.0) != pytest.approx(f_true(139, 55, 27.0), rel=1e-3)


def test_fit_needs_two_cs_codes():
    data = copy.deepcopy(TT_DATA)
    data["balance"] = [e for e in data["balance"] if e["cs"] == 54]
    with pytest.raises(ParamError):
        fit(data)


def test_save_and_load(tmp_path):
    path = tmp_path / "p.json"
    save_params(default_params(), path, generated_by="pytest")
    assert next(iter(json.loads(path.read_text()))) == "generated"
    p = load_params(path)
    assert balance_frequency(p, 152, 54, 27.0) == pytest.approx(balance_frequency(default_params(), 152, 54, 27.0))


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ParamError):
        load_params(tmp_path / "none.json")


@pytest.mark.parametrize("garble", ["text", "no_a", "gm_nan", "ring_shape", "a_range", "string"])
def test_garbled_parameter_file_fails(tmp_path, garble):
    path = tmp_path / "p.json"
    save_params(default_params(), path)
    raw = json.loads(path.read_text())
    if garble == "text":
        path.write_text(path.read_text()[:-40])
    else:
        if garble == "no_a":
            del raw["a"]
        elif garble == "gm_nan":
            raw["ota"]["gm_s"][0] = "nan"
        elif garble == "ring_shape":
            raw["ring"]["f_hz"][1].pop()
        elif garble == "a_range":
            raw["a"] = 1.5
        elif garble == "string":
            raw["c_f"] = "7p"
        path.write_text(json.dumps(raw))
    with pytest.raises(ParamError):
        load_params(path)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_generated_parameter_files_load(corner):
    path = CASES / f"model_{corner}.json"
    raw = json.loads(path.read_text())
    assert next(iter(raw)) == "generated"
    p = load_params(path)
    assert p["corner"] == corner


# ---------------------------------------------------------------- BALANCE GUARDS

def _trace(name):
    d = np.loadtxt(CASES / name, delimiter=",", skiprows=1)
    return d[:, 0], d[:, 1], d[:, 2], d[:, 3], d[:, 4]


def test_balance_guard_rejects_short_run():
    import blocks
    meta = json.loads((CASES / "balance_tt.json").read_text())
    t, vh, vref, sense, iota = _trace("balance_tt_short.csv")
    with pytest.raises(blocks.Unsettled):
        blocks.settle_check(t, vh, vref, sense, iota, meta["f_clk_hz"])


def test_balance_guard_accepts_settled_run():
    import blocks
    meta = json.loads((CASES / "balance_tt.json").read_text())
    t, vh, vref, sense, iota = _trace("balance_tt_settled.csv")
    s = blocks.settle_check(t, vh, vref, sense, iota, meta["f_clk_hz"])
    assert s["vh_inf"] == pytest.approx(0.5998, abs=0.2e-3)
    assert 2.5e-6 < blocks.in_situ_gm(s["vh_p"], s["i_p"]) < 4e-6


def test_balance_guard_rejects_stalled_converter():
    import blocks
    meta = json.loads((CASES / "balance_tt.json").read_text())
    t, vh, vref, sense, iota = _trace("balance_tt_settled.csv")
    with pytest.raises(blocks.Unsettled):
        blocks.settle_check(t, vh, vref, sense - 0.38, iota, meta["f_clk_hz"])
    with pytest.raises(blocks.Unsettled):
        blocks.settle_check(t, vh, vref, sense, iota + 150e-9, meta["f_clk_hz"])


def test_vcntrl_at_follows_a_linear_ring():
    # 220 MHz/V, 64 MHz at 0.63 V: the ring runs 2.2 MHz faster 10 mV lower
    p = linear_params()
    assert vcntrl_at(p, 1, 66.2e6, 27.0) == pytest.approx(0.62, abs=1e-6)
    lock = lock_point(p, 1, 128, 64, 27.0)
    assert vcntrl_at(p, 1, lock["f_bal_hz"], 27.0) == pytest.approx(lock["vcntrl_v"], abs=1e-6)


# ---------------------------------------------------------------- BALANCE RESOLUTION (D16)

def _periods(name):
    case = json.loads((CASES / "balance_ss_periods.json").read_text())[name]
    return {k: np.array(case[k]) for k in ("vh_p", "vref_p", "sense_p", "i_p")}, case["f_clk_hz"]


def test_a_run_still_moving_over_its_last_periods_is_rejected():
    import blocks
    p, f_clk = _periods("ss_drifting")
    with pytest.raises(blocks.Unsettled) as err:
        blocks.balance_estimate(p, f_clk, None)
    # the estimate moved about -124 ppm over the last four periods
    assert err.value.f_bal == pytest.approx(64.0128e6, rel=20e-6)


def test_a_converged_run_gives_its_balance_and_resolution():
    import blocks
    p, f_clk = _periods("ss_converged")
    f, info = blocks.balance_estimate(p, f_clk, None)
    assert f == pytest.approx(64.0696e6, rel=20e-6)
    assert info["resolution_hz"] / f < blocks.STANDARD["resolution"]
    # the same run eight periods shorter is still settling at that standard
    short = {k: v[:-8] for k, v in p.items()}
    with pytest.raises(blocks.Unsettled):
        blocks.balance_estimate(short, f_clk, None)


def test_the_otas_current_settles_with_v_h_in_the_estimate():
    # F111: V_H settles geometrically at a ratio of 0.5 and the OTA's current follows it at a G_m
    # 0.55 of the given one. With the current extrapolated at V_H's ratio, ten periods give the settled
    # balance and pass the convergence test; with the last period's current the estimate moved.
    import blocks
    f_clk, g_given, g_true, vh_bal = 64e6, 3e-6, 1.65e-6, 0.6
    k = np.arange(10)
    vh_inf = vh_bal - 0.4e-3
    vh_p = vh_inf + 2e-3 * 0.5 ** k
    p = dict(vh_p=vh_p, vref_p=np.full(10, 0.6), sense_p=np.zeros(10), i_p=g_true * (vh_bal - vh_p))
    settled = f_clk * vh_inf / (vh_inf + g_true * (vh_bal - vh_inf) / g_given)
    f, info = blocks.balance_estimate(p, f_clk, g_given)
    assert f == pytest.approx(settled, rel=1e-7)
    assert info["i_inf"] == pytest.approx(g_true * (vh_bal - vh_inf), rel=1e-6)
    last = f_clk * vh_inf / (vh_p[-1] + p["i_p"][-1] / g_given)
    assert abs(last / settled - 1) > 1e-6


def test_the_g_m_correction_counts_in_the_resolution():
    import blocks
    p, f_clk = _periods("ss_converged")
    f, info = blocks.balance_estimate(p, f_clk, None)
    # 2 nA more OTA current a period: G_m is unchanged, the correction grows by about 1 mV (1,600 ppm)
    f2, info2 = blocks.balance_estimate(dict(p, i_p=p["i_p"] + 2e-9), f_clk, None)
    assert f2 / f - 1 == pytest.approx(-1.6e-3, rel=0.15)
    assert info2["resolution_hz"] - info["resolution_hz"] == pytest.approx(0.1 * (f - f2), rel=0.15)


def test_supply_terms_split_and_resolution():
    import bench
    lo = (64.0e6, dict(resolution_hz=640.0, sense=0.5701, vref=0.5700, vh_bal=0.5702, runs=1))
    hi = (64.064e6, dict(resolution_hz=640.0, sense=0.6301, vref=0.6300, vh_bal=0.6301, runs=2))
    t = bench.supply_terms(lo, hi)
    assert t["sens"] == pytest.approx(0.064 / 64.032 / 0.12 * 100, rel=1e-6)
    assert t["resolution"] == pytest.approx(1280 / 64.032e6 / 0.12 * 100, rel=1e-6)
    # the OTA's offset falls from 0.1 mV to none: +0.146 %/V; SENSE's 0.1 mV against VREF: -0.014 %/V
    assert t["ota"] == pytest.approx(np.log(0.5702 / 0.5701) / 0.12 * 100, rel=1e-6)
    assert t["vi"] == pytest.approx((np.log(0.6301 / 0.63) - np.log(0.5701 / 0.57)) / 0.12 * 100, rel=1e-6)
    assert t["rest"] == pytest.approx(t["sens"] - t["ota"], rel=1e-9)
    # swapped ends give the opposite sign
    assert bench.supply_terms((64.064e6, hi[1]), (64.0e6, lo[1]))["sens"] < 0
    # an end read to 3,500 Hz puts the figure's resolution over 0.05 %/V
    with pytest.raises(bench.BenchError):
        bench.supply_terms((64.0e6, dict(lo[1], resolution_hz=3500.0)), hi)
