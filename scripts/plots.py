#!/usr/bin/env python3
"""usage: plots.py tuning [CORNER ...] | plots.py lock [RUN_FOLDER] | plots.py phase [RUN_FOLDER]"""
import datetime
import json
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))
from measure import edges  # noqa: E402
from measure.jitter import phase_noise_dbc  # noqa: E402
from spice_run import SpiceError, extracted_cells, run_deck  # noqa: E402

OUT = ROOT / "doc" / "plots"


def commit():
    try:
        return subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True).stdout.strip() or "uncommitted"
    except OSError:
        return "uncommitted"


def save(fig, name, caption):
    fig.text(0.01, 0.01, caption, fontsize=6)
    fig.tight_layout()
    OUT.mkdir(parents=True, exist_ok=True)
    fig.savefig(OUT / name)


def tuning(corners=("tt",)):
    vcs = np.round(np.arange(0.25, 0.951, 0.05), 3)

    def point(corner, band, vc):
        try:
            run_dir = ROOT / "build" / "runs" / "plot_tuning" / f"{corner}_b{band}_{vc:g}"
            figs, _ = run_deck("benches/ring_tune.sp", run_dir, corner, params=dict(vc=vc, b0=band & 1, b1=band >> 1),
                               expect=("f_mhz",), name=f"tune_{corner}_b{band}")
            return figs["f_mhz"]
        except SpiceError:
            # Leave the point off below about 19 MHz, where the bench's 20 cycles do not fit its
            # window.
            return np.nan

    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    with ThreadPoolExecutor(max_workers=4) as pool:
        for corner in corners:
            for band in range(4):
                fs = list(pool.map(lambda vc: point(corner, band, vc), vcs))
                ax.plot(vcs, fs, marker=".", label=f"{corner} band {band}")

    # axes and caption
    ax.axhline(64, color="k", lw=0.8, ls="--")
    ax.axvspan(0.3, 0.9, color="0.9", zorder=0)
    ax.set_xlabel("V_CNTRL (V)")
    ax.set_ylabel("ring frequency (MHz)")
    ax.set_title("Ring tuning per band (shaded: V_CNTRL limits 0.3-0.9 V)", fontsize=9)
    ax.legend(fontsize=7)
    ax.grid(alpha=0.3)
    ring = "extracted ring" if "ring" in extracted_cells() else "schematic ring"
    save(fig, "ring_tuning.png", f"benches/ring_tune.sp at {', '.join(corners)}, {ring}, {datetime.date.today()}, "
         f"commit {commit()}; points under ~19 MHz are not drawn")


# the run folder of the tt loop that `make plots` runs, its step's response 6 us long
LAST_LOOP = ROOT / "build" / "runs" / "lock_plot"


def lock(run_dir):
    d = np.loadtxt(Path(run_dir) / "loop.dat", skiprows=1)
    t, clk, vcn = d[:, 0], d[:, 1], d[:, 3]
    vdd = clk.max()
    e = edges(t, clk, vdd / 2)
    # 16-cycle mean, as the loop sees it
    e16 = e[::16]
    f = 16 / np.diff(e16)
    tm = (e16[1:] + e16[:-1]) / 2

    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6, 5), dpi=100, sharex=True)
    a1.plot(tm * 1e6, f / 1e6, ".-", ms=3)
    a1.axhspan(64 * 0.995, 64 * 1.005, color="0.9", zorder=0)
    a1.set_ylabel("F, 16-cycle mean (MHz)")
    a1.grid(alpha=0.3)
    a2.plot(t * 1e6, vcn)
    a2.set_ylabel("V_CNTRL (V)")
    a2.set_xlabel("time (us)")
    a2.grid(alpha=0.3)
    a1.set_title("Closed loop on transistors: started 1% fast, V_H dips at the start,\n"
                 "+8 LSB C_S step at 4 us (shaded: 64 MHz +-0.5%)", fontsize=8)
    save(fig, "lock_transient.png", f"scripts/bench.py loop --corner tt --t-after-us 6 on the extracted core, "
         f"{datetime.date.today()}, commit {commit()}")


# the run folder of `signoff sim signoff/nowvane.toml model --corner tt`
LAST_MODEL = ROOT / "build" / "signoff" / "nowvane.sim.model" / "spec" / "model" / "tt"


def phase(run_dir):
    d = json.loads((Path(run_dir) / "jitter.json").read_text())
    if "in_band_groups" not in d:
        sys.exit(f"{run_dir}/jitter.json is from an estimate without the in-band sources")
    f = np.array(d["freq_hz"])
    f0, bw = d["f_target_hz"], d["bandwidth_hz"]
    show = (f >= 1e3) & (f <= 1e9)

    # every group as the loop passes it, the loop's own sources dashed
    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    for name, density in d["groups"].items():
        style = "--" if name in d["in_band_groups"] else "-"
        ax.semilogx(f[show], phase_noise_dbc(f, np.array(density), f0)[show], style, lw=1, label=name)
    ax.semilogx(f[show], phase_noise_dbc(f, np.array(d["ring_free_running"]), f0)[show], "k:", lw=1,
                label="ring free-running, all sources")
    ax.semilogx(f[show], phase_noise_dbc(f, np.array(d["total"]), f0)[show], "k", lw=1.6,
                label=f"in the loop ({bw / 1e3:.0f} kHz), all sources")
    ax.set_xlabel("offset from 64 MHz (Hz)")
    ax.set_ylabel("L(f) (dBc/Hz)")
    ax.set_title(f"Phase noise by source, estimate, at {d['corner']}, {d['temp']:g} C, {d['vdd']:g} V\n"
                 f"period jitter {d['jitter_s'] * 1e12:.1f} ps rms in the loop, the ring's share "
                 f"{d['jitter_ring_s'] * 1e12:.1f} ps", fontsize=8)
    ax.set_ylim(bottom=-180)
    ax.grid(alpha=0.3, which="both")
    ax.legend(fontsize=6)
    save(fig, "phase_noise.png", f"scripts/jitter.py via the model bench, {Path(run_dir).name}, "
         f"{datetime.date.today()}, commit {commit()}; band {d['band']}, V_CNTRL {d['vcntrl_v']:.3f} V; "
         f"dashed: the loop's own sources")


if __name__ == "__main__":
    if len(sys.argv) < 2 or sys.argv[1] not in ("tuning", "lock", "phase"):
        sys.exit(__doc__)
    if sys.argv[1] == "tuning":
        tuning(tuple(sys.argv[2:]) or ("tt",))
    elif sys.argv[1] == "lock":
        lock(sys.argv[2] if len(sys.argv) > 2 else LAST_LOOP)
    else:
        phase(sys.argv[2] if len(sys.argv) > 2 else LAST_MODEL)
