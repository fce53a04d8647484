import json
import os
import re
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from blocks import BenchError, Point, bias_state
from measure.frequency import MeasureError, edges
from measure.jitter import (crossings, held_white, kick_phases, kick_shifts, locked_jitter, period_jitter,
                            periodic_interp, phase_noise_dbc, sampled_loop)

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
GROUPS = ("ring stages", "pass PMOS", "degeneration resistor", "other devices")
STAGE_NETS = {"n1", "n2", "n3", "n4", "n5", "x1"}
GENERATOR = re.compile(r"_(flicker|ib[ds]|idid|ididedge|ig[dsg]|igig|r[a-z]+|1overf|thermal)$")

# SOURCES INSIDE THE LOOP
IN_BAND = (("OTA", re.compile(r"^xota\.")),
           ("V-I converter", re.compile(r"^xv(i|ref)\.")))
KT_C = "FVC kT/C"
BOLTZMANN = 1.380649e-23
INBAND_FIGURES = ("i_fvc_ua", "sense_v", "gm_us", "c_in_pf", "vh_off_mv", "noise_points")


def read_raw(path):
    """Variables of an ngspice ASCII raw file, by name (the first of a repeated name)."""
    if not path.exists():
        raise BenchError(f"{path} is missing")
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


def device_densities(columns, path=slice(2, 3)):
    """One-sided output density (1/Hz) of each device, and the total that ngspice gives. A device is
    named by the levels of its instance path that path selects: xp1 of the ring's xr.xp1, or
    xota.xmi1l in the in-band deck."""
    if "onoise_spectrum" not in columns or "frequency" not in columns:
        raise BenchError("a noise raw file without the total output noise or its frequencies")
    total = columns["onoise_spectrum"] ** 2
    devices = {}
    for name, col in columns.items():
        if not name.startswith("onoise_") or name == "onoise_spectrum" or " " in name or GENERATOR.search(name):
            continue
        parts = name[len("onoise_"):].split(".")
        if len(parts) < 3:
            raise BenchError(f"noise contribution {name} does not name a device")
        device = ".".join(parts[path])
        devices[device] = devices.get(device, 0) + col ** 2
    summed = sum(devices.values())
    if not devices or np.max(np.abs(summed / total - 1)) > 0.01:
        raise BenchError("the devices' noise contributions do not add up to the total")
    return devices, total


def ring_groups(run_dir):
    """Noise group of each device of the ring that a run used, by the nets it connects, because the
    extracted ring numbers its devices where the schematic names them."""
    path = Path(os.environ["SIGNOFF_NETLIST"]) if os.environ.get("SIGNOFF_HEADER") else Path(run_dir) / "cells.spice"
    if not path.exists():
        raise BenchError(f"{path} is missing")
    lines, inside = [], False
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "ring"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0].startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif inside:
            lines.append(line)

    groups = {}
    for line in lines:
        words = [word.lower() for word in line.split() if "=" not in word]
        if words[0].startswith("r"):
            # the extraction ties a floating piece of the resistor's body to ground through 1e15 ohm
            groups[words[0]] = "other devices"
        if not words[0].startswith("x"):
            continue
        model, nets = words[-1], words[1:-1]
        if model == "rppd":
            groups[words[0]] = "degeneration resistor"
        elif model.endswith("pmos") and nets[1] == "vcntrl":
            groups[words[0]] = "pass PMOS"
        elif model.endswith(("pmos", "nmos")) and {nets[0], nets[2]} & STAGE_NETS:
            groups[words[0]] = "ring stages"
        else:
            groups[words[0]] = "other devices"
    if not any(group == "ring stages" for group in groups.values()):
        raise BenchError(f"no ring stage found in the ring of {path}")
    return groups


def in_band_group(device):
    group = next((name for name, pattern in IN_BAND if pattern.match(device)), None)
    if group is None:
        raise BenchError(f"noise of {device}, which no in-band group holds")
    return group


def loop_gains(loop, freq):
    """The gains of measure.jitter.sampled_loop for the fitted loop of estimate()"""
    fs = loop["fs"]
    z = np.exp(2j * np.pi * np.minimum(freq, fs / 2) / fs)
    return sampled_loop(freq, loop["gain"](z), loop["ki"], loop["a"], fs)


def in_band(pt, rn, rp, vcntrl, loop):
    """Fractional-frequency densities (1/Hz) of the loop's own sources at lock, each through the loop
    to the output: the OTA and the V-I converter by their devices, and C_S's kT/C.

    The reset leaves kT/C_S on C_S, which passes the sharing pole, and the sample gate leaves
    kT*(1/C_S + 1/C_VH) between C_S and V_H as it opens, which V_H holds. The charge balance holds
    the mean of C_S's voltage at its reset, so both reach F over V_H. The PH1 switch's error only
    moves charge between C_L and C_S, and the next samples return it."""
    worker = Point(pt.corner, pt.temp, pt.vdd, pt.dir / "jitter_in_band")
    raw = worker.dir / "inband_noise.raw"
    if raw.exists():
        raw.unlink()
    coarse, fine = divmod(rn, 16)
    codes = dict(rnc=coarse, rnf=fine, rp=rp)
    seed = bias_state(worker, pt.temp, "in_band", codes)
    params = dict(vc=f"{vcntrl:.4f}", tfvc=f"{1 / loop['fs']:.6e}", share=f"{loop['a']:.5f}", **codes)
    figs = worker.run("benches/inband_noise.sp", params, includes=[seed], expect=INBAND_FIGURES,
                      tag="inband_noise")
    hold = worker.run("benches/fvc_hold.sp", expect=("c_vh_pf",), tag="fvc_hold")

    # DEVICES
    columns = read_raw(raw)
    freq = columns["frequency"]
    if len(freq) != figs["noise_points"]:
        raise BenchError(f"{raw} holds {len(freq)} frequencies, the run {figs['noise_points']:g}")
    devices, _ = device_densities(columns, path=slice(1, 3))
    groups = {name: np.zeros_like(freq) for name, _ in IN_BAND}
    for device, density in devices.items():
        groups[in_band_group(device)] += density

    # kT/C
    # C_S from the lock law, F = N*I_FVC/(C_S*V_H) with F/N the FVC rate
    _, on_vh, pole = loop_gains(loop, freq)
    v_h = figs["sense_v"]
    c_s = figs["i_fvc_ua"] * 1e-6 / (loop["fs"] * v_h)
    c_vh = (hold["c_vh_pf"] + figs["c_in_pf"]) * 1e-12
    kt = BOLTZMANN * (pt.temp + 273.15)
    groups[KT_C] = (held_white(freq, kt / c_s / v_h ** 2, loop["fs"]) * np.abs(pole) ** 2
                    + held_white(freq, kt * (1 / c_s + 1 / c_vh) / v_h ** 2, loop["fs"]))

    # the OTA's and the converter's figures before the loop
    ota_nv = np.sqrt(groups["OTA"]) * v_h * 1e9
    vi_pa = np.sqrt(groups["V-I converter"]) * figs["i_fvc_ua"] * 1e6
    print(f"in_band_i_fvc_ua = {figs['i_fvc_ua']:.4f}")
    print(f"in_band_gm_us = {figs['gm_us']:.3f}")
    print(f"in_band_vh_off_mv = {figs['vh_off_mv']:.3f}")
    print(f"in_band_c_s_pf = {c_s * 1e12:.3f}")
    print(f"in_band_c_vh_pf = {c_vh * 1e12:.3f}")
    for off in (1e4, 1e5):
        k = np.argmin(np.abs(np.log(freq / off)))
        print(f"ota_vn_{int(off / 1e3)}khz_nv = {ota_nv[k]:.1f}")      # at the OTA's input
        print(f"vi_in_{int(off / 1e3)}khz_pa = {vi_pa[k]:.3f}")        # as a current on I_FVC
    info = dict(sense_v=v_h, i_fvc_a=figs["i_fvc_ua"] * 1e-6, gm_s=figs["gm_us"] * 1e-6, c_s_f=c_s, c_vh_f=c_vh)
    return freq, {name: density * on_vh for name, density in groups.items()}, info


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


def estimate(pt, codes, vcntrl, loop, f_target):
    """Period jitter and phase noise by source at the lock voltage of the calibrated codes: the ISF
    of each ring node and VRING from kicks and .noise at BIAS_POINTS phases of the cycle, and the
    loop's own sources from .noise at lock, each through its path in the sampled loop.

    loop holds the fitted loop at this point: gain, its L(z), and ki, a, fs and bw_hz."""
    t0 = time.time()

    band = codes["band"]
    period = 1 / f_target
    tmax = period / STEPS_PER_CYCLE
    spacing = KICK_SPACING * period
    tstop = T_WARM + (KICKS + 1) * spacing
    base = dict(vc=f"{vcntrl:.4f}", b0=band & 1, b1=band >> 1, qkick=f"{KICK_CHARGE:.3e}",
                tkick=f"{2 * tmax:.4e}", tfirst=f"{T_WARM:.4e}", tper=f"{spacing:.6e}",
                tmax=f"{tmax:.4e}", tstop=f"{tstop:.6e}")

    # ISF FROM KICKS, with the in-band sources beside them
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        in_band_job = pool.submit(in_band, pt, codes["rn"], codes["rp"], vcntrl, loop)
        jobs = {node: pool.submit(kick_run, pt, base, node, node or "reference") for node in (None,) + NODES}
        runs = {node: job.result() for node, job in jobs.items()}
        in_freq, in_groups, in_info = in_band_job.result()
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
    group_of = ring_groups(pt.dir / "jitter_noise_00")
    groups = {name: np.zeros_like(freq) for name in GROUPS}
    total = np.zeros_like(freq)
    for columns in spectra:
        if not np.array_equal(columns["frequency"], freq):
            raise BenchError("the noise runs used different frequencies")
        devices, run_total = device_densities(columns)
        total += run_total / BIAS_POINTS
        for device, density in devices.items():
            if device not in group_of:
                raise BenchError(f"noise of {device}, which the ring's netlist does not hold")
            groups[group_of[device]] += density / BIAS_POINTS

    if not np.allclose(in_freq, freq, rtol=1e-9):
        raise BenchError("the in-band and the ring's noise runs used different frequencies")

    # SHAPED BY THE LOOP
    try:
        on_ring = loop_gains(loop, freq)[0]
        shaped = {name: density * on_ring for name, density in groups.items()}
        by_group = {name: period_jitter(freq, density, period) for name, density in shaped.items()}
        jitter, shares, in_loop = locked_jitter(freq, {"ring": total * on_ring, **in_groups}, period)
        ring = shares.pop("ring")
        by_group.update(shares)
        shaped.update(in_groups)
        jitter_open = period_jitter(freq, total, period)
        pn_db = phase_noise_dbc(freq, in_loop, f_target)
        pn_ring = phase_noise_dbc(freq, total * on_ring, f_target)
    except MeasureError as err:
        raise BenchError(f"jitter: {err}")
    inside = float(np.sqrt(sum(v ** 2 for v in shares.values())))

    def at(db, off):
        return float(np.interp(np.log(off), np.log(freq), db))

    print("note: jitter_ps and the phase noise are estimates from the ring's impulse sensitivity and the "
          "devices' .noise at its bias points, and the in-band sources' .noise and kT/C, not a noise transient")
    print(f"jitter_ps = {jitter * 1e12:.3f}")
    print(f"jitter_ring_ps = {ring * 1e12:.3f}")
    print(f"jitter_in_band_ps = {inside * 1e12:.3f}")
    print(f"jitter_in_band_share_pct = {100 * (inside / jitter) ** 2:.1f}")    # of the variance
    print(f"jitter_free_running_ps = {jitter_open * 1e12:.3f}")
    for name, value in by_group.items():
        print(f"jitter_{figure_name(name)}_ps = {value * 1e12:.3f}")
    for off in (1e5, 1e6, 1e7):
        print(f"pn_{int(off / 1e3)}khz_dbc = {at(pn_db, off):.1f}")
    print(f"pn_ring_100khz_dbc = {at(pn_ring, 1e5):.1f}")       # the ring's own alone, in the loop
    print(f"jitter_minutes = {(time.time() - t0) / 60:.2f}")

    out = dict(corner=pt.corner, temp=pt.temp, vdd=pt.vdd, band=band, vcntrl_v=vcntrl, f_target_hz=f_target,
               bandwidth_hz=loop["bw_hz"], period_s=period, freq_hz=freq.tolist(),
               groups={k: v.tolist() for k, v in shaped.items()}, in_band_groups=list(in_groups),
               total=in_loop.tolist(), ring_free_running=total.tolist(), jitter_s=jitter, jitter_ring_s=ring,
               jitter_by_group_s=by_group, in_band=in_info,
               isf_phases=phases.tolist(), isf_s_per_c={k: v.tolist() for k, v in isf.items()})
    (pt.dir / "jitter.json").write_text(json.dumps(out) + "\n")
    return jitter


def figure_name(group):
    """ring stages -> ring_stages, V-I converter -> v_i_converter, FVC kT/C -> fvc_kt_c"""
    return re.sub(r"[^a-z0-9]+", "_", group.lower()).strip("_")
