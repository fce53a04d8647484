import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import blocks  # noqa: E402
import spice_run  # noqa: E402


MODELS = "/kit/ihp-sg13g2/libs.tech/ngspice/models"


def header_text(process, res, cap, suffix=""):
    return "\n".join([
        f"* {process} temp=60",
        f".lib {MODELS}/cornerMOSlv.lib mos_{process}{suffix}",
        f".lib {MODELS}/cornerMOShv.lib mos_{process}{suffix}",
        f".lib {MODELS}/cornerRES.lib res_{res}{suffix}",
        f".lib {MODELS}/cornerCAP.lib cap_{cap}{suffix}",
        f".lib {MODELS}/cornerDIO.lib dio_tt",
        ".temp 60",
        ".param vdd=1.14",
    ]) + "\n"


@pytest.fixture
def fs_corner(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(header_text("fs", "bcs", "wcs"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_PROCESS", "fs")
    return header


def test_another_corners_header_gives_its_first_guess(fs_corner, tmp_path):
    point = blocks.Point("fs_hot", 60.0, 1.14, tmp_path / "p")
    assert (point.process, point.res, point.cap) == ("fs", "bcs", "wcs")

    # rppd 0.9 and rhigh 0.75 of typical (bcs), MIM 1.1 (wcs), process factor 1
    f = blocks.balance_guess(point.process, point.res, point.cap, 16, 64, 27.0)
    assert f == pytest.approx(63.546e6 / (0.9 * 1.1), rel=1e-9)
    ratio = 17 / 116 * 0.75 / 0.9
    f = blocks.balance_guess(point.process, point.res, point.cap, 255, 64, 27.0)
    assert f == pytest.approx(63.546e6 / 0.99 * (1 + ratio * 16 / 256) / (1 + ratio * 255 / 256), rel=1e-9)


def test_a_samples_header_names_its_corner():
    found = spice_run.corner_from_header(header_text("tt", "typ", "typ", "_mismatch"), "tt")
    assert found == {"process": "tt", "res": "typ", "cap": "typ"}


def test_a_process_that_the_header_contradicts_fails(fs_corner, tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_PROCESS", "sf")
    with pytest.raises(blocks.SpiceError):
        blocks.Point("fs_hot", 60.0, 1.14, tmp_path / "p")


def test_a_header_without_passives_fails(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(f".lib {MODELS}/cornerMOSlv.lib mos_fs\n.temp 60\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    with pytest.raises(blocks.SpiceError):
        blocks.Point("fs_hot", 60.0, 1.14, tmp_path / "p")


def test_standalone_runs_know_the_three_corners_only(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert blocks.Point("ss", 125.0, 1.14, tmp_path / "p").res == "wcs"
    with pytest.raises(blocks.SpiceError):
        blocks.Point("fs_hot", 60.0, 1.14, tmp_path / "q")


def test_an_unknown_passive_corner_has_no_guess():
    with pytest.raises(blocks.BenchError):
        blocks.balance_guess("tt", "hot", "typ", 16, 64, 27.0)


def test_bench_gm_interpolates_the_ota_bench():
    ota = {"gm_bench_temps": [-40.0, 27.0, 125.0], "gm_bench_s": [3.0e-6, 2.9e-6, 2.7e-6]}
    assert blocks.bench_gm(ota, 27.0) == pytest.approx(2.9e-6)
    assert blocks.bench_gm(ota, 76.0) == pytest.approx(2.8e-6)


def test_in_situ_gm_needs_v_h_to_move():
    # V_H moved only 1.8 mV after the first two periods
    vh = np.array([0.59871, 0.59352, 0.57378, 0.57255, 0.57217, 0.57205, 0.57201, 0.57199, 0.57201])
    i = np.array([0.61, 1.44, 18.89, 25.12, 26.89, 27.38, 27.52, 27.57, 27.57]) * 1e-9
    assert blocks.in_situ_gm(vh, i) is None


class BalanceStandIn:
    """A balance bench whose OTA carries G_m*V_H*(f_clk/f_true - 1): V_H sits at VREF, and a run
    clocked 1% fast of f_true gives f_true as its balance."""

    def __init__(self, run_dir, f_true, gm, vh=0.6):
        self.dir, self.f_true, self.gm, self.vh = run_dir, f_true, gm, vh
        self.n = 0
        self.en_start = set()
        self.asked = []
        self.warm = []

    def codes_file(self, **_):
        return self.dir / "codes.spice"

    def write_state(self, params, includes):
        """The deck's state.dat: 120 nodes at each period's end, the last at tstop."""
        self.warm.append((int(params["warm"]), [Path(i).name for i in includes]))
        t = np.linspace(0.0, float(params["tstop"]), round(float(params["tstop"]) / float(params["thalf"])) + 1)
        names = ["time", "vdd", "cs0"] + [f"xfvc.n{k}" for k in range(120)] + ["vdd#branch"]
        np.savetxt(self.dir / "state.dat", np.column_stack([t] + [np.full_like(t, 0.6)] * (len(names) - 1)),
                   header=" ".join(names), comments="")

    def run(self, deck, params, temp=None, includes=(), vdd=None, tag=None):
        self.n += 1
        f_clk = float(params["fring"])
        self.asked.append((f_clk, float(params["vcn"])))
        t = np.linspace(0.0, float(params["tstop"]), 4001)
        i_ota = self.gm * self.vh * (f_clk / self.f_true - 1)
        rows = np.column_stack([t, np.full_like(t, self.vh), np.full_like(t, self.vh), np.full_like(t, self.vh),
                                np.full_like(t, i_ota)])
        np.savetxt(self.dir / "balance.dat", rows, header="t vh vref sense iota", comments="")
        self.write_state(params, includes)
        return {"vh_v": self.vh, "vref_v": self.vh, "iout_na": i_ota * 1e9}


def test_a_rerun_at_another_clock_moves_v_cntrl_with_it(tmp_path):
    f_true, gm = 64e6, 3e-6
    pt = BalanceStandIn(tmp_path, f_true, gm)
    f, info = blocks.balance(pt, 128, 64, 27.0, gm, 0.6, f_clk=1.01 * f_true,
                             vcn_of=lambda f_clk: 0.63 - (f_clk - f_true) / 220e6)
    assert f == pytest.approx(f_true, rel=1e-6)
    assert len(pt.asked) == 2
    assert pt.asked[0] == pytest.approx((1.01 * f_true, 0.6))
    # the rerun runs at the balance that the first gave, at the ring's voltage for it
    assert pt.asked[1] == pytest.approx((f_true, 0.63), rel=1e-4)
    assert info["vcntrl"] == pytest.approx(0.63)


def test_a_rerun_continues_from_the_first_runs_last_state(tmp_path):
    pt = BalanceStandIn(tmp_path, 64e6, 3e-6)
    blocks.balance(pt, 128, 64, 27.0, 3e-6, 0.6, f_clk=1.01 * 64e6)
    (cold, cold_includes), (warm, warm_includes) = pt.warm
    assert (cold, warm) == (0, 1)
    assert warm_includes == cold_includes + ["01_bal_rn128_cs64_27C.ic.spice"]
    ic = (tmp_path / "01_bal_rn128_cs64_27C.ic.spice").read_text().splitlines()
    # every node but the driven ones and the branch currents
    assert len(ic) == 121 and ic[1] == ".ic v(xfvc.n0)=6.00000000e-01"
    assert not (tmp_path / "state.dat").exists()


def test_without_a_tuning_v_cntrl_stays_where_it_was_given(tmp_path):
    pt = BalanceStandIn(tmp_path, 64e6, 3e-6)
    _, info = blocks.balance(pt, 128, 64, 27.0, 3e-6, 0.6, f_clk=1.01 * 64e6)
    assert [v for _, v in pt.asked] == [0.6, 0.6]
    assert info["vcntrl"] == 0.6


class ProportionalStandIn(BalanceStandIn):
    """A balance bench whose V_H follows the period, VREF*f_true/f_clk, and whose OTA carries
    G_m*(VREF - V_H)."""

    def run(self, deck, params, temp=None, includes=(), vdd=None, tag=None):
        self.n += 1
        f_clk = float(params["fring"])
        self.asked.append((f_clk, float(params["vcn"])))
        t = np.linspace(0.0, float(params["tstop"]), 4001)
        vh = self.vh * self.f_true / f_clk
        i_ota = self.gm * (self.vh - vh)
        rows = np.column_stack([t, np.full_like(t, vh), np.full_like(t, self.vh), np.full_like(t, self.vh),
                                np.full_like(t, i_ota)])
        np.savetxt(self.dir / "balance.dat", rows, header="t vh vref sense iota", comments="")
        self.write_state(params, includes)
        return {"vh_v": vh, "vref_v": self.vh, "iout_na": i_ota * 1e9}


def test_two_settled_runs_give_g_m_where_the_given_one_is_half(tmp_path):
    # the given G_m alone would overshoot the balance by as much as the clock's error, every run
    f_true = 64e6
    pt = ProportionalStandIn(tmp_path, f_true, 2e-6)
    f, info = blocks.balance(pt, 128, 64, 27.0, 1e-6, 0.6, f_clk=1.013 * f_true)
    assert f == pytest.approx(f_true, rel=1e-4)
    assert info["gm"] == pytest.approx(2e-6, rel=1e-3)
    assert len(pt.asked) <= 3


def test_a_given_start_makes_the_first_run_hot(tmp_path):
    pt = BalanceStandIn(tmp_path, 64e6, 3e-6)
    start = {f"xfvc.n{k}": 0.59 for k in range(120)}
    f, info = blocks.balance(pt, 128, 64, 27.0, 3e-6, 0.6, f_clk=64e6, start=start)
    assert pt.warm == [(1, ["codes.spice", "start_rn128_cs64_27C.ic.spice"])]
    # a hot start leaves out the decay and kick that only a cold start shows
    assert info["a"] is None and info["held_last"] is None and info["runs"] == 1


def test_a_hot_start_holds_the_fvc_and_guesses_the_rest(tmp_path):
    pt = blocks.Point("tt", 27.0, 1.2, tmp_path)
    state = {"xfvc.ct": 0.3, "xph.x": 1.2, "vh": 0.6, "xvi.vg": 0.5, "vsense": 0.6}
    text = blocks.state_ic(pt, state, "hot", held=blocks.fvc_node).read_text()
    assert ".ic v(xfvc.ct)=3.00000000e-01" in text and ".ic v(xph.x)=" in text and ".ic v(vh)=" in text
    assert ".nodeset v(xvi.vg)=5.00000000e-01" in text and ".nodeset v(vsense)=" in text
    assert ".ic v(xvi.vg)" not in text
    whole = blocks.state_ic(pt, state, "warm").read_text()
    assert whole.count(".ic v(") == 5 and ".nodeset" not in whole


class HotOpFailsStandIn(BalanceStandIn):
    """A bench whose operating point fails while another run's state is held."""

    def run(self, deck, params, temp=None, includes=(), vdd=None, tag=None):
        if int(params["warm"]) and any("start_" in str(i) for i in includes):
            self.warm.append((1, [Path(i).name for i in includes]))
            raise blocks.SpiceError(f"{tag}: Error: Transient op failed, timestep too small")
        return super().run(deck, params, temp, includes, vdd, tag)


def test_a_hot_start_whose_operating_point_fails_starts_from_en(tmp_path):
    pt = HotOpFailsStandIn(tmp_path, 64e6, 3e-6)
    f, info = blocks.balance(pt, 128, 64, -40.0, 3e-6, 0.6, f_clk=64e6, start={f"xfvc.n{k}": 0.59 for k in range(120)})
    assert f == pytest.approx(64e6, rel=1e-6)
    assert info["enstart"] == 1 and info["runs"] == 2


def test_block_runs_after_the_first_start_hot(tmp_path, monkeypatch):
    # G_m comes from the OTA bench (D23), so only the first run starts cold, for a and the kick (F111).
    starts = {}

    def fake_balance(pt, rn, cs, temp, gm, vcn, f_clk=None, vcn_of=None, start=None, **kw):
        starts[(temp, rn, cs)] = start["tag"] if start else None
        info = dict(vcntrl=vcn, runs=1, periods=16, gm=gm, a=0.4, tail=0.0, enstart=1, hot=start is not None,
                    state={"tag": f"{temp:g}/{rn}/{cs}"})
        return f_clk, info

    monkeypatch.setattr(blocks, "balance", fake_balance)
    monkeypatch.setattr(blocks, "ring_lock", lambda ring, band, f, temp: (0.6, None))
    monkeypatch.setattr(blocks, "bench_gm", lambda ota, temp: 3e-6)
    pt = blocks.Point("tt", 27.0, 1.2, tmp_path)
    blocks.measure_balance(pt, ring=None, band=1, ota=None)
    trim, cold, hot = blocks.TRIM_TEMP, blocks.TC_TEMPS[0], blocks.TC_TEMPS[1]
    assert starts[(trim, 16, 64)] is None
    assert starts[(cold, 16, 64)] == f"{trim:g}/16/64" and starts[(hot, 16, 64)] == f"{trim:g}/16/64"
    assert starts[(trim, 255, 64)] == f"{trim:g}/16/64"
    assert starts[(trim, 16, 104)] == f"{trim:g}/16/64"
    assert starts[(cold, 255, 64)] == f"{trim:g}/255/64"
    assert starts[(hot, 255, 64)] == f"{trim:g}/255/64"


def test_spice_runs_wait_for_a_free_core_slot(tmp_path, monkeypatch):
    """With two cores, a third run waits until one of the two running ends (F125)."""
    import threading
    import time
    monkeypatch.setattr(spice_run, "SLOTS_DIR", tmp_path)
    monkeypatch.setattr(spice_run, "SLOT_POLL_S", 0.01)
    monkeypatch.setattr(spice_run.os, "sched_getaffinity", lambda pid: {0, 1})
    release, held, order = threading.Event(), threading.Barrier(3), []

    def hold(tag):
        with spice_run.core_slot():
            order.append(tag)
            held.wait()
            release.wait()

    runs = [threading.Thread(target=hold, args=(k,)) for k in range(2)]
    for t in runs:
        t.start()
    held.wait()

    def third():
        with spice_run.core_slot():
            order.append("third")

    late = threading.Thread(target=third)
    late.start()
    time.sleep(0.2)
    assert order == [0, 1] or order == [1, 0]
    release.set()
    late.join(5)
    for t in runs:
        t.join(5)
    assert order[-1] == "third"
