#!/usr/bin/env python3
"""Plots of the datasheet, made from simulations (each PNG's caption names its run).

    python3 scripts/plots.py tuning      ring tuning curves per band at tt (runs benches/ring_tune.sp)
    python3 scripts/plots.py lock DIR    lock transient from a closed-loop run folder (DIR/loop.dat,
                                         written by `make loop`)

Output: doc/plots/ring_tuning.png, doc/plots/lock_transient.png.
"""
import datetime
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))
from measure import edges  # noqa: E402
from spice_run import SpiceError, run_deck  # noqa: E402

OUT = ROOT / "doc" / "plots"


def commit():
    try:
        return subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True).stdout.strip() or "uncommitted"
    except OSError:
        return "uncommitted"


def tuning(corners=("tt",)):
    vcs = np.round(np.arange(0.25, 0.951, 0.05), 3)
    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    for corner in corners:
        for band in range(4):
            fs = []
            for vc in vcs:
                try:
                    figs, _ = run_deck("benches/ring_tune.sp", ROOT / "build" / "runs" / "plot_tuning", corner,
                                       params=dict(vc=vc, b0=band & 1, b1=band >> 1), expect=("f_mhz",),
                                       name=f"tune_{corner}_b{band}")
                    fs.append(figs["f_mhz"])
                except SpiceError:
                    # below ~19 MHz the bench's 20 cycles don't fit in its window: off the curve
                    fs.append(np.nan)
            ax.plot(vcs, fs, marker=".", label=f"{corner} band {band}")
    ax.axhline(64, color="k", lw=0.8, ls="--")
    ax.axvspan(0.3, 0.9, color="0.9", zorder=0)
    ax.set_xlabel("V_CNTRL (V)")
    ax.set_ylabel("ring frequency (MHz)")
    ax.set_title("Ring tuning per band (shaded: V_CNTRL limits 0.3-0.9 V)", fontsize=9)
    ax.legend(fontsize=7)
    ax.grid(alpha=0.3)
    fig.text(0.01, 0.01, f"benches/ring_tune.sp at {', '.join(corners)}, {datetime.date.today()}, "
             f"commit {commit()}; points under ~19 MHz are not drawn", fontsize=6)
    fig.tight_layout()
    OUT.mkdir(parents=True, exist_ok=True)
    fig.savefig(OUT / "ring_tuning.png")


# the run folder of `make loop`
LAST_LOOP = ROOT / "build" / "signoff" / "nowvane.sim.loop" / "spec" / "loop" / "tt_temp_27.0"


def lock(run_dir):
    d = np.loadtxt(Path(run_dir) / "loop.dat", skiprows=1)
    t, clk, vcn = d[:, 0], d[:, 1], d[:, 3]
    vdd = clk.max()
    e = edges(t, clk, vdd / 2)
    # frequency averaged over each FVC period (16 cycles), as the loop sees it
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
    fig.text(0.01, 0.01, f"scripts/bench.py loop, {Path(run_dir).name}, {datetime.date.today()}, "
             f"commit {commit()}", fontsize=6)
    fig.tight_layout()
    OUT.mkdir(parents=True, exist_ok=True)
    fig.savefig(OUT / "lock_transient.png")


if __name__ == "__main__":
    if len(sys.argv) < 2 or sys.argv[1] not in ("tuning", "lock"):
        sys.exit(__doc__)
    if sys.argv[1] == "tuning":
        tuning(tuple(sys.argv[2:]) or ("tt",))
    else:
        lock(sys.argv[2] if len(sys.argv) > 2 else LAST_LOOP)
