#!/usr/bin/env python3
"""Rows of doc/supply.md's table of supply terms, from the model points of a sign-off run folder."""
import argparse
import re
import sys
from pathlib import Path

FIGURES = ("vi_offset_1v14_mv", "ota_offset_1v14_mv", "supply_ota_pct_per_v", "supply_rest_pct_per_v",
           "supply_signed_pct_per_v", "supply_resolution_pct_per_v", "supply_vi_pct_per_v", "bw_khz", "pm_deg")
FORMATS = ("{:+.2f}", "{:+.2f}", "{:+.3f}", "{:+.3f}", "{:+.3f}", "{:.3f}", "{:+.3f}", "{:.1f}", "{:.1f}")
FIGURE = re.compile(r"^([a-z0-9_.]+) = ([-+0-9.eE]+)$")


def figures(log):
    found = {}
    for line in log.read_text().splitlines():
        m = FIGURE.match(line.strip())
        if m:
            found[m.group(1)] = float(m.group(2))
    return found


def order(name):
    corner, _, sample = name.partition("_sample_")
    return ("tt", "ss", "ff").index(corner) if corner in ("tt", "ss", "ff") else 3, corner, int(sample or 0)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("run", help="a sign-off run folder, such as build/signoff/nowvane")
    ap.add_argument("--samples", type=int, default=3, help="samples of each corner to list")
    a = ap.parse_args(argv)
    points = sorted((p for p in (Path(a.run) / "spec" / "model").iterdir() if p.is_dir()), key=lambda p: order(p.name))
    if not points:
        print(f"no model points in {a.run}", file=sys.stderr)
        return 1
    status = 0
    for point in points:
        if order(point.name)[2] > a.samples:
            continue
        found = figures(point / "command.log")
        missing = [k for k in FIGURES if k not in found]
        label = point.name.replace("_sample_", " sample ")
        if missing:
            print(f"| {label} | no figure: {', '.join(missing)} |")
            status = 1
            continue
        print(f"| {label} | " + " | ".join(f.format(found[k]) for f, k in zip(FORMATS, FIGURES)) + " |")
    return status


if __name__ == "__main__":
    sys.exit(main())
