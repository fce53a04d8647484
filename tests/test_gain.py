import sys
from pathlib import Path

import numpy as np
import pytest

from model.analysis import dynamics, integrator_gain, loop_response
from model.defaults import default_params
from model.fit import delay_of_lag

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import blocks  # noqa: E402

EQUATIONS = dict(a=1 / 3, sample_phase=1.0, delay=0.0)   # the architecture's timing
FS = 4e6


# ---------------------------------------------------------------- K_I AND THE SAMPLED LOOP

def test_integrator_gain_is_the_architecture_formula():
    # 3 uS * 250 ns / 6.7 pF * 230 MHz/V * 0.6 V / 64 MHz
    ki = integrator_gain(3e-6, 250e-9, 6.7e-12, 230e6, 0.6, 64e6)
    assert ki == pytest.approx(0.241371, rel=1e-5)
    assert integrator_gain(6e-6, 250e-9, 6.7e-12, 230e6, 0.6, 64e6) == pytest.approx(2 * ki, rel=1e-12)
    assert integrator_gain(3e-6, 250e-9, 13.4e-12, 230e6, 0.6, 64e6) == pytest.approx(ki / 2, rel=1e-12)


@pytest.mark.parametrize("ki, bw_khz, pm_deg", [(0.12, 104, 76), (0.19, 206, 69), (0.30, 393, 57)])
def test_loop_response_gives_the_architecture_figures(ki, bw_khz, pm_deg):
    r = loop_response(EQUATIONS, ki, FS)
    assert r["bw_hz"] == pytest.approx(bw_khz * 1e3, rel=0.03)
    assert r["pm_deg"] == pytest.approx(pm_deg, abs=1.5)
    assert r["stable"]


def test_a_later_sample_costs_phase():
    early = loop_response(EQUATIONS, 0.3, FS)
    late = loop_response(dict(EQUATIONS, delay=0.5), 0.3, FS)
    assert 5 < early["pm_deg"] - late["pm_deg"] < 12


def test_dynamics_and_the_gain_bench_share_the_response():
    p = default_params()
    d = dynamics(p, 1, 152, 54, 27.0)
    r = loop_response(p, d["ki"], d["f_bal_hz"] / p["n_div"])
    assert (r["bw_hz"], r["pm_deg"], r["stable"]) == (d["bw_hz"], d["pm_deg"], d["stable"])


def test_a_swapped_sign_is_unstable():
    assert not loop_response(EQUATIONS, -0.19, FS)["stable"]



def test_delay_of_lag():
    assert delay_of_lag(0.0, 250e-9) == -0.5
    assert delay_of_lag(125e-9, 250e-9) == pytest.approx(0.0)
    assert delay_of_lag(11.34e-9, 250e-9) == pytest.approx(-0.45464)


# ---------------------------------------------------------------- a FROM THE HELD V_H

def held(a, first=0.6, final=0.45, n=10):
    """The preset level, then V_e settling from it as a^k."""
    return np.array([first] + [final + (first - final) * a ** k for k in range(n)])


@pytest.mark.parametrize("a", [0.37, 0.41, 0.2])
def test_sample_decay_reads_a_from_either_direction(a):
    assert blocks.sample_decay(held(a)) == pytest.approx(a, rel=1e-9)
    assert blocks.sample_decay(held(a, 0.45, 0.6)) == pytest.approx(a, rel=1e-9)


def test_sample_decay_leaves_out_steps_in_the_noise():
    h = held(0.4, n=14)
    h[9:] += 1e-5 * np.array([1, -1, 1, -1, 1, -1])   # steps below DECAY_MIN_STEP from the seventh on
    assert blocks.sample_decay(h) == pytest.approx(0.4, rel=1e-9)


def test_sample_decay_of_a_settled_v_h_is_none():
    assert blocks.sample_decay(np.full(10, 0.586)) is None


class DecayStandIn:
    """The FVC decay deck: V_H held from count 14.5 of each period, settling as a^k after PRE's
    release in period 1."""

    def __init__(self, run_dir, a, vdd=1.2):
        self.dir, self.a, self.vdd, self.params = Path(run_dir), a, vdd, None

    def run(self, deck, params, temp=None, expect=(), tag=None):
        self.params = params
        tr = float(params["tr"])
        t = np.arange(0.0, float(params["tstop"]), tr / 20)
        period = np.floor((t / tr - 14.5) / 16) + 1          # samples taken so far
        vh = np.where(period < 2, 0.6, 0.45 + 0.15 * self.a ** np.maximum(period - 1, 0))
        np.savetxt(self.dir / "decay.dat", np.column_stack([t, vh]), header="time v(vh)", comments="")
        return {"vh_end": float(vh[-1])}


def test_measure_decay_reads_a_from_the_deck(tmp_path):
    pt = DecayStandIn(tmp_path, 0.37)
    assert blocks.measure_decay(pt, 27.0) == pytest.approx(0.37, rel=1e-6)
    # a quarter below the balance current at code 64 and 64 MHz
    i_bal = 0.6 * (blocks.CS_BASE + 64 * blocks.CS_STEP) / (16 / 64e6)
    assert float(pt.params["iin"]) == pytest.approx(0.75 * i_bal, rel=1e-4)
    assert pt.params["code"] == 64


@pytest.mark.parametrize("a", [1.5, -0.4])
def test_measure_decay_refuses_a_garbled_settling(tmp_path, a):
    with pytest.raises(blocks.BenchError):
        blocks.measure_decay(DecayStandIn(tmp_path, a), 27.0)


def test_measure_decay_refuses_a_flat_v_h(tmp_path):
    with pytest.raises(blocks.BenchError):
        blocks.measure_decay(DecayStandIn(tmp_path, 0.0), 27.0)


# ---------------------------------------------------------------- OTA ON THE V-I CONVERTER'S BIAS

class OtaStandIn:
    """The start deck's last rows and the OTA deck's figures."""

    def __init__(self, run_dir, sense=0.6):
        self.dir, self.sense, self.calls = Path(run_dir), sense, []

    def run(self, deck, params, temp=None, includes=(), expect=(), tag=None):
        self.calls.append((Path(deck).name, dict(params), [Path(i).name for i in includes]))
        if deck.endswith("ota_start.sp"):
            names = ["time", "vdd", "vref", "sense", "iota", "xvi.vg", "xvref.top", "xota.nd", "sense_v",
                     "vref_v", "iota_a", "vdd#branch"]
            values = [0.0, 1.2, 0.6, self.sense, 0.32, 0.75, 1.198, 0.9, self.sense, 0.6, 2.7e-7, -1e-6]
            rows = np.array([values, values])
            rows[0, 0], rows[1, 0] = float(params["tsave"].rstrip("u")) * 1e-6, float(params["tstop"].rstrip("u")) * 1e-6
            np.savetxt(self.dir / "ota_start.dat", rows, header=" ".join(names), comments="")
            return {"sense_v": self.sense, "vref_v": 0.6, "iota_a": 2.7e-7}
        return {k: 1.0 for k in expect}


def test_the_ota_starts_from_its_bias_chains_state(tmp_path):
    pt = OtaStandIn(tmp_path)
    blocks.ota_on_bias(pt, 85.0)
    (start, _, _), (deck, params, includes) = pt.calls
    assert (start, deck, params, includes) == ("ota_start.sp", "ota_gm.sp", {"full": 1}, ["ota_state_85C.spice"])
    lines = (tmp_path / "ota_state_85C.spice").read_text().splitlines()[1:]
    nodesets = {line.split("(")[1].split(")")[0] for line in lines if line.startswith(".nodeset")}
    ics = {line.split("(")[1].split(")")[0] for line in lines if line.startswith(".ic")}
    # every node but the start's figures and branch currents, and the bias chain held for the C_F run
    assert nodesets == {"vdd", "vref", "sense", "iota", "xvi.vg", "xvref.top", "xota.nd"}
    assert ics == {"vref", "sense", "xvi.vg", "xvref.top"}
    assert ".ic v(sense)=6.00000000e-01" in lines
    assert not (tmp_path / "ota_start.dat").exists()


def test_g_m_alone_asks_for_fewer_figures(tmp_path):
    pt = OtaStandIn(tmp_path)
    figures = blocks.ota_on_bias(pt, 0.0, full=False)
    assert set(figures) == set(blocks.OTA_GM_FIGURES)
    assert pt.calls[-1][1] == {"full": 0}


def test_a_stalled_bias_chain_fails(tmp_path):
    with pytest.raises(blocks.BenchError):
        blocks.ota_on_bias(OtaStandIn(tmp_path, sense=0.147), 27.0)
