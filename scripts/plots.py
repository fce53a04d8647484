#!/usr/bin/env python3
"""usage: plots.py tuning [CORNER ...] | plots.py lock [RUN_FOLDER] | plots.py phase [RUN_FOLDER] |
       plots.py cold_start [CORNER ...]"""
import datetime
import importlib.util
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


# COLD START ON THE SV MODEL
COLD_START_RUNS = ROOT / "build" / "plots" / "cold_start"
COMMAND_NAMES = {1: "band", 2: "TC", 3: "TC", 4: "C_S", 5: "R_P"}
STATE_RUN, STATE_CAL = 2, 5


def sv_bench():
    spec = importlib.util.spec_from_file_location("sv_bench", ROOT / "tests" / "sv" / "run.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def run_script(simulation, work, name, corner, lines):
    """One register script on nowvane_ip with the model's trace and the sequencer's log."""
    script = work / f"{corner}_{name}.txt"
    script.write_text("\n".join(lines) + "\n")
    trace, log = work / f"{corner}_{name}.trace", work / f"{corner}_{name}.log"
    output = subprocess.run(simulation + [f"+script={script}", f"+nowvane_corner={corner}", f"+nowvane_trace={trace}",
                                          f"+state_log={log}"], capture_output=True, text=True)
    if output.returncode != 0 or "done at" not in output.stdout:
        sys.exit(f"{corner} {name}: the simulation failed\n{output.stdout[-2000:]}{output.stderr[-2000:]}")
    stored = {w[1]: int(w[2]) for w in (line.split() for line in output.stdout.splitlines()) if w[:1] == ["store"]}
    figures = {w[1]: w[2] for w in (line.split() for line in output.stdout.splitlines()) if w[:1] == ["figure"]}
    # time, F, temperature, EN_VI, EN_AMP, EN_RING, EN_OUT
    columns = (0, 1, 3, 4, 5, 8, 9)
    return dict(trace=np.loadtxt(trace, usecols=columns), log=[line.split() for line in log.read_text().splitlines()],
                stored=stored, figures=figures)


def cold_start_runs(corners):
    """Production calibration from reset, then the bench's cold start on the codes it stored."""
    bench = sv_bench()
    COLD_START_RUNS.mkdir(parents=True, exist_ok=True)
    simulation = bench.build_verilator(COLD_START_RUNS / "verilator", ROOT / "rtl" / "model")

    def corner_runs(corner):
        first = run_script(simulation, COLD_START_RUNS, "calibration", corner, bench.calibration_script())
        codes = {name: first["stored"][name] for name in ("band", "rn", "cs", "rp")}
        cold = run_script(simulation, COLD_START_RUNS, "cold_start", corner, bench.case_scripts(codes)["cold_start"])
        return first, cold

    with ThreadPoolExecutor(max_workers=2) as pool:
        return dict(zip(corners, pool.map(corner_runs, corners)))


def run_write_us(log):
    """Time of the first write of RUN without a command."""
    return next(float(w[1]) for w in log if w[0] == "write" and int(w[2]) == 0 and int(w[3]) & 0x1F == 2)


def state_spans(log, t_end):
    """(start, end, state) of every sequencer state, in us."""
    changes = [(float(w[1]), int(w[2])) for w in log if w[0] == "state"]
    spans = []
    for t, state in changes:
        if not spans or spans[-1][2] != state:
            spans.append([t, t_end, state])
            if len(spans) > 1:
                spans[-2][1] = t
    return spans


def settle_count(log, after_us):
    """The first rise of SETTLED after after_us, and the window and count that set it:
    (rise, window open, window close, count)."""
    t_flag = next(float(w[1]) for w in log if w[0] == "state" and int(w[3]) == 1 and float(w[1]) > after_us)
    count = [int(w[2]) for w in log if w[0] == "count" and float(w[1]) < t_flag][-1]
    gate = [(float(w[1]), int(w[2])) for w in reversed(log) if w[0] == "gate" and float(w[1]) < t_flag]
    return (t_flag, next(t for t, level in gate if level == 1), next(t for t, level in gate if level == 0), count)


def corner_summary(first, cold):
    """Times in us from each run's RUN write, from the sequencer's log."""
    t0 = run_write_us(first["log"])
    spans = state_spans(first["log"], first["trace"][-1, 0])
    commands = [int(w[3]) >> 2 & 7 for w in first["log"] if w[0] == "write" and int(w[2]) == 0]
    commands = [number for number in commands if number]
    trace = first["trace"]
    steps = []
    for (start, end, _), number in zip([s for s in spans if s[2] == STATE_CAL], commands):
        name = COMMAND_NAMES[number]
        if name == "TC":
            name += f" at {trace[np.searchsorted(trace[:, 0], start), 2]:g} °C"
        steps.append((name, start - t0, end - t0))
    runs = [(start - t0, end - t0) for start, end, state in spans if state == STATE_RUN]
    enable = next(start for start, _ in runs if start > steps[-1][2])
    t_settle, _, _, count = settle_count(first["log"], steps[-1][2] + t0)

    # the cold start, EN_VI to EN_RING from the model's trace (the idle model takes its inputs 1 ns
    # after the edge) and EN_OUT from the sequencer
    t0_cold = run_write_us(cold["log"])
    cold_settle, window_open, window_close, cold_count = settle_count(cold["log"], t0_cold)
    rises = {}
    for column, name in ((3, "EN_VI"), (4, "EN_AMP"), (5, "EN_RING")):
        high = np.nonzero((cold["trace"][:, column] > 0) & (cold["trace"][:, 0] > t0_cold))[0]
        rises[name] = cold["trace"][high[0], 0] - t0_cold
    cold_spans = state_spans(cold["log"], cold["trace"][-1, 0])
    rises["EN_OUT"] = next(start for start, _, state in cold_spans if state == STATE_RUN) - t0_cold
    return dict(t0=t0, steps=steps, runs=runs, enable=enable, settle=t_settle - t0, count=count,
                t0_cold=t0_cold, cold_window=(window_open - t0_cold, window_close - t0_cold),
                cold_settle=cold_settle - t0_cold, cold_count=cold_count, rises=rises)


def ring_mhz(trace):
    """Ring frequency in MHz, not drawn while the ring is stopped."""
    return np.where(trace[:, 1] > 0, trace[:, 1] / 1e6, np.nan)


def cold_start(corners=("tt", "ss", "ff")):
    runs = cold_start_runs(corners)
    fig = plt.figure(figsize=(10, 6.8), dpi=80)
    grid = fig.add_gridspec(2, 3, height_ratios=(1.15, 1))
    whole = fig.add_subplot(grid[0, :])
    band, fine, cold = (fig.add_subplot(grid[1, k]) for k in range(3))
    target_hz = 64e6
    lines = []
    infos = {corner: corner_summary(*runs[corner]) for corner in corners}

    for k, corner in enumerate(corners):
        first, second = runs[corner]
        info = infos[corner]
        color = f"C{k}"
        t_ms = (first["trace"][:, 0] - info["t0"]) / 1e3
        f_mhz = ring_mhz(first["trace"])
        codes = first["stored"]

        # whole first start
        whole.plot(t_ms, f_mhz, lw=0.7, color=color,
                   label=f"{corner}: band {codes['band']}, R_N {codes['rn']}, C_S {codes['cs']}, R_P {codes['rp']}")
        for name, start, end in info["steps"]:
            for t in (start, end):
                whole.axvline(t / 1e3, color=color, lw=0.5, ls=":")
        for start, end in info["runs"]:
            whole.plot([start / 1e3, end / 1e3], [0.03 + 0.03 * k] * 2, color=color, lw=2.5,
                       transform=whole.get_xaxis_transform(), solid_capstyle="butt")
        whole.plot(info["settle"] / 1e3, 64, "o", ms=5, mfc="none", color=color)

        # start-up and band search
        band.plot(t_ms, f_mhz, lw=0.8, color=color)

        # C_S and R_P, with the counts that the logic took
        error = (first["trace"][:, 1] / target_hz - 1) * 100
        fine.plot(t_ms, np.where(first["trace"][:, 1] > 0, error, np.nan), lw=0.8, color=color)
        counts = np.array([(float(w[1]), int(w[2]), int(w[3])) for w in first["log"] if w[0] == "count"])
        cs_start = next(start for name, start, _ in info["steps"] if name == "C_S")
        shown = (counts[:, 0] - info["t0"]) > cs_start
        expected = counts[shown, 2] * target_hz / 16 / 32768
        fine.plot((counts[shown, 0] - info["t0"]) / 1e3, (counts[shown, 1] / expected - 1) * 100, "x", ms=4,
                  color=color)

        # cold start on the stored codes
        t_us = second["trace"][:, 0] - info["t0_cold"]
        cold.plot(t_us, ring_mhz(second["trace"]), lw=0.8, color=color)

        lines.append(f"{corner}: codes {codes['band']}/{codes['rn']}/{codes['cs']}/{codes['rp']}, "
                     + ", ".join(f"{name} {start / 1e3:.2f}-{end / 1e3:.2f}" for name, start, end in info["steps"])
                     + f" ms, EN_OUT after R_P {info['enable'] / 1e3:.2f} ms, settle count {info['count']} at "
                     f"{info['settle'] / 1e3:.2f} ms; cold start "
                     + ", ".join(f"{name} {t:.1f}" for name, t in info["rises"].items())
                     + f" us, settle count {info['cold_count']} in {info['cold_window'][0]:.1f}-"
                     f"{info['cold_window'][1]:.1f} us, SETTLED {info['cold_settle']:.1f} us, enable figure "
                     f"{second['figures'].get('enable_us')} us")

    # step names from the first corner
    info = infos[corners[0]]
    for name, start, end in info["steps"]:
        whole.text((start + end) / 2e3, 1.01, name, transform=whole.get_xaxis_transform(), ha="center", va="bottom",
                   fontsize=7)

    whole.axhline(64, color="k", lw=0.6, ls="--")
    whole.set_xlim(-2, max(i["settle"] for i in infos.values()) / 1e3 + 3)
    whole.set_xlabel("time from the RUN write (ms)")
    whole.set_ylabel("ring F (MHz)")
    whole.legend(fontsize=7, loc="upper center")
    whole.set_title("First start from reset through the production calibration at 27, 0, 85 and 27 °C\n"
                    "(dotted: each command, bars: EN_OUT high, circles: the settle count)", fontsize=8, pad=14)

    band.axhline(64, color="k", lw=0.6, ls="--")
    band.set_xlim(0, max(i["steps"][0][2] for i in infos.values()) / 1e3 + 0.6)
    band.set_xlabel("time from the RUN write (ms)")
    band.set_ylabel("ring F (MHz)")
    band.set_title("Start-up and band search", fontsize=8)

    fine.axhline(0, color="k", lw=0.6, ls="--")
    fine.set_xlim(min(dict((n, t) for n, t, _ in i["steps"])["C_S"] for i in infos.values()) / 1e3 - 0.5,
                  max(i["settle"] for i in infos.values()) / 1e3 + 0.5)
    fine.set_ylim(-2, 2)
    fine.set_xlabel("time from the RUN write (ms)")
    fine.set_ylabel("F against 64 MHz (%)")
    fine.set_title("C_S and R_P (x: the logic's counts)", fontsize=8)

    cold.axhline(64, color="k", lw=0.6, ls="--")
    for k, (name, t) in enumerate(info["rises"].items()):
        cold.axvline(t, color="k", lw=0.6, ls=":")
        cold.text(t, 0.97 - 0.08 * k, f" {name}", transform=cold.get_xaxis_transform(), fontsize=7, va="top")
    cold.axvspan(*info["cold_window"], color="0.9", zorder=0)
    cold.text(np.mean(info["cold_window"]), 0.03, f"settle count {info['cold_count']}",
              transform=cold.get_xaxis_transform(), fontsize=7, ha="center")
    cold.axvline(info["cold_settle"], color="k", lw=0.6)
    cold.text(info["cold_settle"], 0.97, "SETTLED ", transform=cold.get_xaxis_transform(), fontsize=7, va="top",
              ha="right")
    cold.set_xlim(0, info["cold_settle"] + 40)
    cold.set_ylim(40, 90)
    cold.set_xlabel("time from the RUN write (us)")
    cold.set_ylabel("ring F (MHz)")
    cold.set_title("Cold start on the stored codes, after reset", fontsize=8)

    for ax in (whole, band, fine, cold):
        ax.grid(alpha=0.3, lw=0.5)
    print("\n".join(lines))
    save(fig, "cold_start.png", f"plots.py cold_start: tests/sv/nowvane_tb.sv on nowvane_ip under Verilator, "
         f"the bench's calibration and cold_start scripts, {datetime.date.today()}, commit {commit()}")


if __name__ == "__main__":
    if len(sys.argv) < 2 or sys.argv[1] not in ("tuning", "lock", "phase", "cold_start"):
        sys.exit(__doc__)
    if sys.argv[1] == "tuning":
        tuning(tuple(sys.argv[2:]) or ("tt",))
    elif sys.argv[1] == "lock":
        lock(sys.argv[2] if len(sys.argv) > 2 else LAST_LOOP)
    elif sys.argv[1] == "phase":
        phase(sys.argv[2] if len(sys.argv) > 2 else LAST_MODEL)
    else:
        cold_start(tuple(sys.argv[2:]) or ("tt", "ss", "ff"))
