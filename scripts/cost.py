#!/usr/bin/env python3
"""CPU of a bench command, and the cost table by bench of a sign-off run."""
import argparse
import re
import resource
import sys
from pathlib import Path

FIGURE = re.compile(r"^([a-z_]*minutes) = ([-+0-9.eE]+)$")


def cpu_minutes():
    """User and system time of this process and of its waited children, in minutes."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


def point_cost(log_text):
    """Wall and CPU minutes that one point's command printed last, as (minutes, cpu_minutes)."""
    figures = {}
    for line in log_text.splitlines():
        m = FIGURE.match(line.strip())
        if m:
            figures[m.group(1)] = float(m.group(2))
    if "cpu_minutes" not in figures or "bench_minutes" not in figures:
        raise ValueError("no bench_minutes and cpu_minutes printed")
    return figures["bench_minutes"], figures["cpu_minutes"]


def table(spec_dir):
    """Rows of bench, points, wall minutes (least to most) and core-minutes, from each point's
    command.log in a sign-off run's spec folder. A bench without a command log is a plain deck."""
    rows, total = [], 0.0
    for bench in sorted(p for p in Path(spec_dir).iterdir() if p.is_dir()):
        logs = sorted(bench.glob("*/command.log"))
        if not logs:
            continue
        costs = []
        for log in logs:
            try:
                costs.append(point_cost(log.read_text()))
            except ValueError as err:
                raise ValueError(f"{log}: {err}")
        walls = [c[0] for c in costs]
        cpu = sum(c[1] for c in costs)
        total += cpu
        rows.append((bench.name, len(costs), min(walls), max(walls), cpu))
    if not rows:
        raise ValueError(f"no command bench logs under {spec_dir}")
    return rows, total


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("spec_dir", help="a sign-off run's spec folder, such as build/signoff/nowvane/spec")
    a = ap.parse_args(argv)
    try:
        rows, total = table(a.spec_dir)
    except (OSError, ValueError) as err:
        print(f"cost: {err}", file=sys.stderr)
        return 1
    print("| Bench | Points | Minutes a point | Core-minutes |")
    print("|---|---|---|---|")
    for name, n, low, high, cpu in rows:
        span = f"{low:.1f}" if abs(high - low) < 0.05 else f"{low:.1f} to {high:.1f}"
        print(f"| {name} | {n} | {span} | {cpu:.1f} |")
    print(f"| all command benches | {sum(r[1] for r in rows)} | | {total:.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
