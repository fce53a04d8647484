#!/usr/bin/env python3
import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from datetime import date
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

from blocks import BenchError, ota_on_bias  # noqa: E402
from spice_run import SpiceError, extracted_cells, run_deck  # noqa: E402

# CROSSINGS
# process, passives, temperature, supply
CROSSINGS = {
    "ss_cold_low": dict(process="ss", res="wcs", cap="wcs", hbt="wcs", temp=-40, vdd=1.14),
    "ff_hot_low": dict(process="ff", res="bcs", cap="bcs", hbt="bcs", temp=125, vdd=1.14),
    "ss_bcs_passives": dict(process="ss", res="bcs", cap="bcs", hbt="bcs", temp=125, vdd=1.14),
    "ff_wcs_passives": dict(process="ff", res="wcs", cap="wcs", hbt="wcs", temp=-40, vdd=1.26),
    "sf_cold_low": dict(process="sf", res="wcs", cap="bcs", hbt="typ", temp=-40, vdd=1.14),
    "fs_cold_low": dict(process="fs", res="bcs", cap="wcs", hbt="typ", temp=-40, vdd=1.14),
    "sf_hot_high": dict(process="sf", res="typ", cap="typ", hbt="typ", temp=125, vdd=1.26),
    "fs_hot_high": dict(process="fs", res="typ", cap="typ", hbt="typ", temp=125, vdd=1.26),
}

# BLOCK BENCHES AND LIMITS
# deck, parameters, [(figure, min, max)]
BLOCKS = {
    "vref_div": ("benches/vref_div.sp", {}, [("vref_ratio", 0.49, 0.51), ("i_vdd_ua", None, 6.0)]),
    "vi_conv": ("benches/vi_conv.sp", {}, [("t_start_us", None, 30.5), ("i_fvc_ua", 3.0, 7.0),
                                          ("v_tap_err_mv", -1.0, 1.0)]),
    "fvc_core": ("benches/fvc_core.sp", {}, [("r3_vref_shift_mv", -1.0, 1.0), ("vcap_min_v", 0.2, None),
                                             ("vcap_max_v", None, 0.8)]),
    "fvc_phases": ("benches/fvc_phases.sp", {}, [("nov_ph1f_ph2r_ns", 1.0, None),
                                                 ("nov_ph2f_ph1r_ns", 1.0, None)]),
    "ota": ("benches/ota_gm.sp", {}, [("gain_db", 40.0, None), ("gm_us", 2.0, 4.5)]),
    "ring_band0_0.3V": ("benches/ring_tune.sp", dict(vc=0.3, b0=0, b1=0), [("f_mhz", 64.0 * 1.3, None)]),
    "ring_band3_0.75V": ("benches/ring_tune.sp", dict(vc=0.75, b0=1, b1=1), [("f_mhz", None, 64.0)]),
    "div16": ("benches/div16.sp", dict(fclk="64e6"), [("ratio_ok", 1, 1), ("count_faults", 0, 0)]),
    "outbuf": ("benches/outbuf.sp", {}, [("duty_pct", 45.0, 55.0)]),
}


def header(c):
    models = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"
    p = c["process"]
    return "\n".join([
        f".lib {models}/cornerMOSlv.lib mos_{p}",
        f".lib {models}/cornerMOShv.lib mos_{p}",
        f".lib {models}/cornerRES.lib res_{c['res']}",
        f".lib {models}/cornerCAP.lib cap_{c['cap']}",
        f".lib {models}/cornerHBT.lib hbt_{c['hbt']}",
        f".lib {models}/cornerDIO.lib dio_{'tt' if p in ('sf', 'fs') else p}",
        f".temp {c['temp']}",
        f".param vdd={c['vdd']}",
    ]) + "\n"


class CrossingPoint:
    """A run folder and header for blocks.py's runs that take a point, at the crossing's temperature."""

    def __init__(self, run_dir, header_text):
        self.dir, self.header = Path(run_dir), header_text

    def run(self, deck, params=None, temp=None, includes=(), expect=(), tag=None):
        figs, _ = run_deck(deck, self.dir, header_text=self.header, params=params, extra_includes=includes,
                           expect=expect, name=tag)
        return figs


def one(crossing, block):
    c = CROSSINGS[crossing]
    deck, params, checks = BLOCKS[block]
    run_dir = ROOT / "build" / "crossings" / f"{crossing}_{block}"
    try:
        if block == "ota":
            # started from EN rising, so that the V-I converter's stalled state is not its bias
            figs = ota_on_bias(CrossingPoint(run_dir, header(c)), c["temp"])
        else:
            figs, _ = run_deck(deck, run_dir, header_text=header(c), params=params,
                               expect=[name for name, _, _ in checks])
    except (SpiceError, BenchError) as err:
        # Accept a ring too slow for ring_tune's 21 cycles in 1.1 us where only a maximum is
        # checked, because such a ring is below any maximum.
        if deck.endswith("ring_tune.sp") and "out of interval" in str(err) and checks[0][1] is None:
            return crossing, block, "f_mhz below 19 (the bench's floor)", ""
        return crossing, block, None, f"run failed: {err}"
    # limits
    misses = []
    for name, lo, hi in checks:
        v = figs[name]
        if (lo is not None and v < lo) or (hi is not None and v > hi):
            misses.append(f"{name} {v:.4g}")
    shown = ", ".join(f"{name} {figs[name]:.4g}" for name, _, _ in checks)
    return crossing, block, shown, "; ".join(misses)


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("--jobs", type=int, default=4)
    ap.add_argument("--out", default=str(ROOT / "doc" / "crossings.md"))
    ap.add_argument("--blocks", nargs="*", default=list(BLOCKS), choices=list(BLOCKS))
    a = ap.parse_args(argv)

    # runs
    work = [(c, b) for c in CROSSINGS for b in a.blocks]
    with ThreadPoolExecutor(a.jobs) as pool:
        results = list(pool.map(lambda cb: one(*cb), work))

    # report
    extracted = extracted_cells()
    cells = (f"{', '.join(sorted(extracted))} extracted (`make crossings`), the other cells from their schematics"
             if extracted else "schematic cells")
    lines = [
        "<!-- Generated by `make crossings` (scripts/crossings.py); do not edit by hand. -->",
        "# Crossings",
        "",
        f"Each block's shortest bench at the crossings of the specification's ranges, {cells}, "
        f"run {date.today().isoformat()}. A miss names the figure outside what the block must show.",
        "",
        "| Crossing | Process, passives, T, VDD | Block | Figures | Miss |",
        "|---|---|---|---|---|",
    ]
    n_miss = 0
    for crossing, block, shown, miss in results:
        c = CROSSINGS[crossing]
        cond = f"{c['process']}, res {c['res']} cap {c['cap']}, {c['temp']} C, {c['vdd']} V"
        n_miss += bool(miss)
        lines.append(f"| {crossing} | {cond} | {block} | {shown or ''} | {miss or 'none'} |")
    Path(a.out).write_text("\n".join(lines) + "\n")
    print(f"crossing runs = {len(results)}")
    print(f"misses = {n_miss}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
