import json
import re
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from blocks import BenchError, Point
from measure.frequency import MeasureError, edges
from measure.jitter import crossings, kick_phases, kick_shifts, period_jitter, periodic_interp, phase_noise_dbc

# KICKS
NODES = ("n1", "n2", "n3", "n4", "n5", "vring")
KICK_PARAM = {"n1": "k1", "n2": "k2", "n3": "k3", "n4": "k4", "n5": "k5", "vring": "kr"}
KICKS = 30
# 3.618 cycles apart: the fraction is the golden ratio's, so the kicks spread evenly over the cycle
# whatever the exact period
KICK_SPACING = 3.618034
KICK_CHARGE = 1e-15       # under 1% of a ring node's swing charge, and about 0.2 mV on VRING
STEPS_PER_CYCLE = 200
T_WARM = 300e-9           # the ring starts from EN and VRING settles (8 ns time constant)
WORKERS = 3

# NOISE
BIAS_POINTS = 20
GROUPS = (("ring stages", re.compile(r"^x[pn][1-5]e?$")),
          ("pass PMOS", re.compile(r"^xmp$")),
          ("degeneration resistor", re.compile(r"^xrs$")),
          ("other devices", re.compile(r".*")))
GENERATOR = re.compile(r"_(flicker|ib[ds]|idid|ididedge|ig[dsg]|igig|r[a-z]+|1overf|thermal)$")


def read_raw(path):
    """Variables of an ngspice ASCII raw file, by name (the first of a repeated name)."""
    lines = path.read_text().splitlines()
    try:
        count = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
        points = int(next(l for l in lines if l.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:")
        names = [lines[start + 1 + k].split("\t")[2] for k in range(count)]
        values = " ".join(lines[lines.index("Values:") + 1:]).split()
        data = np.array([float(x) for x in values]).reshape(points, count + 1)[:, 1:]
    except (StopIteration, ValueError, IndexError) as err:
        raise BenchError(f"{path}: not a readable ASCII raw file ({err})")
    columns = {}
    for k, name in enumerate(names):
        columns.setdefault(name, data[:, k])
    return columns


def device_densities(columns):
    """One-sided output density (1/Hz) of each device, and the total that ngspice gives."""
    total = columns["onoise_spectrum"] ** 2
    devices = {}
    for name, col in columns.items():
        if not name.startswith("onoise_") or name == "onoise_spectrum" or " " in name or GENERATOR.search(name):
            continue
        parts = name[len("onoise_"):].split(".")
        if len(parts) < 3:
            raise BenchError(f"noise contribution {name} does not name a device in the ring")
        devices[parts[2]] = devices.get(parts[2], 0) + col ** 2
    summed = sum(devices.values())
    if not devices or np.max(np.abs(summed / total - 1)) > 0.01:
        raise BenchError("the devices' noise contributions do not add up to the total")
    return devices, total


def group_of(device):
    return next(name for name, pattern in GROUPS if pattern.match(device))


def kick_run(pt, base, node, tag):
    params = dict(base)
    for k in KICK_PARAM.values():
        params[k] = 0
    if node:
        params[KICK_PARAM[node]] = 1
    worker = Point(pt.corner, pt.temp, pt.vdd, pt.dir / f"jitter_{tag}")
    worker.run("benches/ring_isf.sp", params, expect=("isf_tstop_s",), tag=tag)
    d = np.loadtxt(worker.dir / "isf.dat", skiprows=1)
    return d[:, 0], d[:, 1:]


def estimate(pt, band, vcntrl, bandwidth, f_target):
    """Period jitter and phase noise by source at the lock voltage of the calibrated band: the ISF
    of each ring node and VRING from kicks, and .noise at BIAS_POINTS phases of the cycle."""
    t0 = time.time()
    period = 1 / f_target
    tmax = period / STEPS_PER_CYCLE
    spacing = KICK_SPACING * period
    tstop = T_WARM + (KICKS + 1) * spacing
    base = dict(vc=f"{vcntrl:.4f}", b0=band & 1, b1=band >> 1, qkick=f"{KICK_CHARGE:.3e}",
                tkick=f"{2 * tmax:.4e}", tfirst=f"{T_WARM:.4e}", tper=f"{spacing:.6e}",
                tmax=f"{tmax:.4e}", tstop=f"{tstop:.6e}")

    # ISF FROM KICKS
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = {node: pool.submit(kick_run, pt, base, node, node or "reference") for node in (None,) + NODES}
        runs = {node: job.result() for node, job in jobs.items()}
    t_ref, v_ref = runs[None]
    vring = float(np.mean(v_ref[t_ref > T_WARM, 6]))
    thresholds = [pt.vdd / 2] + [vring / 2] * 5
    probe = range(6)      # RO and the five ring nodes

    def all_crossings(t, v):
        return [crossings(t, v[:, c], thresholds[c]) for c in probe]

    kick_times = T_WARM + np.arange(KICKS) * spacing
    rising = edges(t_ref, v_ref[:, 0], pt.vdd / 2)
    try:
        phases, ring_period = kick_phases(rising, kick_times)
        reference = all_crossings(t_ref, v_ref)
        isf = {node: kick_shifts(reference, all_crossings(*runs[node]), kick_times, ring_period) / KICK_CHARGE
               for node in NODES}
    except MeasureError as err:
        raise BenchError(f"ISF: {err}")
    print(f"jitter_ring_mhz = {1e-6 / ring_period:.3f}")
    for node in NODES:
        h = isf[node]
        print(f"isf_{node}_rms_ps_per_fc = {np.sqrt(np.mean(h ** 2)) * 1e12 * 1e-15:.3f}")

    # BIAS POINTS
    # one cycle of the reference run just before the first kick, at even phases
    before = rising[rising < T_WARM]
    if len(before) < 2:
        raise BenchError(f"the ring gave {len(before)} rising edges before the first kick")
    r0, r1 = before[-2:]
    at = np.arange(BIAS_POINTS) / BIAS_POINTS
    t_bias = r0 + at * (r1 - r0)
    bias = [{f"v{k + 1}": f"{np.interp(tb, t_ref, v_ref[:, k + 1]):.5f}" for k in range(5)} for tb in t_bias]
    for b, tb in zip(bias, t_bias):
        b["vr"] = f"{np.interp(tb, t_ref, v_ref[:, 6]):.5f}"
    weights = {node: periodic_interp(phases, isf[node], at) for node in NODES}

    def noise_run(j):
        params = dict(vc=f"{vcntrl:.4f}", b0=band & 1, b1=band >> 1, **bias[j])
        for node in NODES:
            params["w" + KICK_PARAM[node][1:]] = f"{weights[node][j]:.6e}"
        worker = Point(pt.corner, pt.temp, pt.vdd, pt.dir / f"jitter_noise_{j:02d}")
        worker.run("benches/ring_noise.sp", params, expect=("noise_points",), tag=f"noise_{j:02d}")
        return read_raw(worker.dir / "noise.raw")

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        spectra = list(pool.map(noise_run, range(BIAS_POINTS)))

    # CYCLE AVERAGE BY SOURCE
    freq = spectra[0]["frequency"]
    groups = {name: np.zeros_like(freq) for name, _ in GROUPS}
    total = np.zeros_like(freq)
    for columns in spectra:
        if not np.array_equal(columns["frequency"], freq):
            raise BenchError("the noise runs used different frequencies")
        devices, run_total = device_densities(columns)
        total += run_total / BIAS_POINTS
        for device, density in devices.items():
            groups[group_of(device)] += density / BIAS_POINTS

    try:
        jitter = period_jitter(freq, total, period, bandwidth)
        jitter_open = period_jitter(freq, total, period)
        by_group = {name: period_jitter(freq, s, period, bandwidth) for name, s in groups.items()}
        in_loop = phase_noise_dbc(freq, total, f_target, bandwidth)
        pn = {off: float(np.interp(np.log(off), np.log(freq), in_loop)) for off in (1e5, 1e6, 1e7)}
    except MeasureError as err:
        raise BenchError(f"jitter: {err}")
    print("note: jitter_ps and the phase noise are estimates from the ring's impulse sensitivity and the "
          "devices' .noise at its bias points, not a noise transient")
    print(f"jitter_ps = {jitter * 1e12:.3f}")
    print(f"jitter_free_running_ps = {jitter_open * 1e12:.3f}")
    for name, value in by_group.items():
        print(f"jitter_{name.replace(' ', '_').replace('PMOS', 'pmos')}_ps = {value * 1e12:.3f}")
    for off, value in pn.items():
        print(f"pn_{int(off / 1e3)}khz_dbc = {value:.1f}")
    print(f"jitter_minutes = {(time.time() - t0) / 60:.2f}")

    out = dict(corner=pt.corner, temp=pt.temp, vdd=pt.vdd, band=band, vcntrl_v=vcntrl, f_target_hz=f_target,
               bandwidth_hz=bandwidth, period_s=period, freq_hz=freq.tolist(), total=total.tolist(),
               groups={k: v.tolist() for k, v in groups.items()}, jitter_s=jitter,
               isf_phases=phases.tolist(), isf_s_per_c={k: v.tolist() for k, v in isf.items()})
    (pt.dir / "jitter.json").write_text(json.dumps(out) + "\n")
    return jitter
