#!/usr/bin/env python3
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

from cost import cpu_minutes  # noqa: E402

FLOW = ROOT / "flow"
PLATFORM = "ihp-sg13g2"
DESIGN = "nowvane_ctrl"
WORK = ROOT / "build" / "flow" / DESIGN
CORNER_LIBS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}


class FlowError(Exception):
    pass


# OPENROAD FLOW
def flow_home():
    home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (home / "Makefile").is_file():
        raise FlowError(f"no OpenROAD flow in {home}")
    return home


def tail(path, lines=30):
    if not path.is_file():
        return ""
    return "\n".join(path.read_text(errors="replace").splitlines()[-lines:])


def run_flow(home, cores):
    if WORK.exists():
        shutil.rmtree(WORK)
    WORK.mkdir(parents=True)
    env = dict(os.environ, NUM_CORES=str(cores), TMPDIR="/tmp")
    command = [
        "make", "-f", str(home / "Makefile"),
        f"DESIGN_CONFIG={FLOW / 'config.mk'}",
        f"FLOW_HOME={home}",
        f"WORK_HOME={WORK}",
        f"NUM_CORES={cores}",
    ]
    log = WORK / "flow.log"
    with log.open("w") as stream:
        done = subprocess.run(command, cwd=WORK, env=env, stdout=stream, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise FlowError(f"flow stopped with exit code {done.returncode}:\n{tail(log)}")


def stage_dir(kind):
    return WORK / kind / PLATFORM / DESIGN / "base"


# ROUTE VIOLATIONS
def route_violations(log):
    if not log.is_file():
        raise FlowError(f"missing {log}")
    counts = re.findall(r"Number of violations\s*=\s*(\d+)", log.read_text(errors="replace"))
    if not counts:
        raise FlowError(f"no violation count in {log}")
    return int(counts[-1])


# SLACK AT ONE CORNER
def parse_slack(text, source):
    figures = {}
    for key in ("setup_slack_ns", "hold_slack_ns"):
        match = re.search(rf"^{key}\s+(\S+)\s*$", text, re.MULTILINE)
        if not match:
            raise FlowError(f"no {key} in {source}")
        value = float(match.group(1))
        # an unconstrained design reports a huge slack
        if not math.isfinite(value) or abs(value) > 1e6:
            raise FlowError(f"{key} {match.group(1)} in {source} is not a timed path")
        figures[key] = value
    return figures


def corner_slack(home, corner):
    results = stage_dir("results")
    report = stage_dir("reports") / f"7_timing_{corner}.rpt"
    report.unlink(missing_ok=True)
    for name in ("6_final.odb", "6_final.sdc", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"missing {results / name}")
    env = dict(
        os.environ,
        LIB_FILE=str(home / "platforms" / PLATFORM / "lib" / CORNER_LIBS[corner]),
        RESULTS_DIR=str(results),
        REPORT=str(report),
        CORNER_NAME=corner,
    )
    log = stage_dir("logs") / f"7_timing_{corner}.log"
    with log.open("w") as stream:
        done = subprocess.run(
            ["openroad", "-exit", "-no_init", "-no_splash", str(FLOW / "final_timing.tcl")],
            env=env, stdout=stream, stderr=subprocess.STDOUT,
        )
    if done.returncode != 0 or not report.is_file():
        raise FlowError(f"timing at {corner} failed:\n{tail(log)}")
    return parse_slack(report.read_text(), report)


def main():
    parser = argparse.ArgumentParser(description="nowvane_ctrl through the OpenROAD flow to the final route")
    parser.add_argument("--timing-only", action="store_true", help="time the last routed result again")
    arguments = parser.parse_args()
    cores = int(os.environ.get("NUM_CORES", "3"))
    start = time.monotonic()

    try:
        home = flow_home()
        if not arguments.timing_only:
            run_flow(home, cores)
        for name in ("6_final.odb", "6_final.gds"):
            if not (stage_dir("results") / name).is_file():
                raise FlowError(f"missing {name}")
        figures = {"route_violations": route_violations(stage_dir("logs") / "5_2_route.log")}
        for corner in ("slow", "fast"):
            slack = corner_slack(home, corner)
            figures[f"setup_slack_{corner}_ns"] = slack["setup_slack_ns"]
            figures[f"hold_slack_{corner}_ns"] = slack["hold_slack_ns"]
    except (FlowError, OSError, ValueError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {figures.pop('route_violations')}")
    for key, value in figures.items():
        print(f"{key} = {value:.4f}")
    print(f"bench_minutes = {(time.monotonic() - start) / 60:.2f}")
    print(f"cpu_minutes = {cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
