#!/usr/bin/env python3
"""Logic bench of nowvane_ctrl under Icarus, or calibration alone at one corner."""
import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from cost import cpu_minutes

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("*.sv"))
LOGIC_TESTS = ROOT / "tests" / "logic"
CASES = ROOT / "tests" / "cases"
RUN_DIR = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
CORNERS = ("tt", "ss", "ff")
CASE_NAMES = ("cold_start", "calibration", "cs_beyond_range", "tc_beyond_reach", "ref_absent",
              "ref_stops_in_calibration", "ring_dead", "div_stops", "standby_short", "standby_long",
              "wake_restart", "off", "cs_code_edge", "no_clk_out_before_en_out", "enable_time_from_write",
              "cold_start_enable", "register_sequences", "stop_during_start", "codes_after_abort", "tc_second_repeated",
              "standby_from_port", "standby_bound", "rp_beyond_range", "standby_retention",
              "standby_in_calibration")


class BenchError(Exception):
    pass


def need_tool(name):
    if shutil.which(name) is None:
        raise BenchError(f"missing tool: {name}")


def run(command, log, timeout_s):
    with open(log, "w") as out:
        try:
            result = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, timeout=timeout_s)
        except subprocess.TimeoutExpired:
            raise BenchError(f"{command[0]} timed out after {timeout_s} s (log {log})")
    return result.returncode


# RESET TEST
def reset_test():
    need_tool("iverilog")
    need_tool("vvp")
    RUN_DIR.mkdir(parents=True, exist_ok=True)
    image = RUN_DIR / "reset_test.vvp"
    log = RUN_DIR / "reset_test.log"
    sources = [str(p) for p in RTL] + [str(LOGIC_TESTS / "reset_test.sv")]
    if run(["iverilog", "-g2012", "-s", "reset_test", "-o", str(image)] + sources, log, 120) != 0:
        raise BenchError(f"reset test does not compile (log {log})")
    if run(["vvp", "-n", str(image)], log, 120) != 0:
        raise BenchError(f"reset test did not finish (log {log})")
    text = log.read_text()
    found = re.search(r"^unknown_outputs = (\d+)$", text, re.M)
    checks = re.search(r"^reset_checks = (\d+)$", text, re.M)
    if not found or not checks or int(checks.group(1)) != 2:
        raise BenchError(f"reset test printed no result (log {log})")
    return int(found.group(1))


# COCOTB UNDER ICARUS
def runner(work):
    need_tool("iverilog")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise BenchError(f"cocotb is not installed ({error}); run `make setup`")
    work.mkdir(parents=True, exist_ok=True)
    sim = get_runner("icarus")
    build_dir = work / "sim"
    try:
        sim.build(sources=RTL + [LOGIC_TESTS / "harness.sv"], hdl_toplevel="harness", build_dir=build_dir,
                  timescale=("1ns", "1fs"), always=True, log_file=work / "build.log")
    except (SystemExit, Exception) as error:
        raise BenchError(f"the harness does not compile: {error} (log {work / 'build.log'})")
    return sim, build_dir


def corner_params(corner):
    path = CASES / f"model_{corner}.json"
    if not path.exists():
        raise BenchError(f"no parameter set {path.relative_to(ROOT)}; scripts/model_cases.py writes it")
    return path


def last_error(log):
    """Last error line of a simulator log."""
    lines = [line.strip() for line in Path(log).read_text(errors="replace").splitlines()] if Path(log).exists() else []
    errors = [line for line in lines if re.match(r"^[A-Za-z_.]*(Error|Exception)\b", line)]
    return errors[-1] if errors else "no error line in the log"


def simulate(sim, build_dir, name, extra_env, testcase=None):
    work = build_dir.parent
    results_xml = work / f"{name}.xml"
    if results_xml.exists():
        results_xml.unlink()
    # Put the case modules on sys.path, which the runner hands to the simulator's Python.
    for path in (str(ROOT), str(LOGIC_TESTS)):
        if path not in sys.path:
            sys.path.insert(0, path)
    env = dict(extra_env)
    try:
        sim.test(test_module="nowvane_cases", hdl_toplevel="harness", build_dir=build_dir,
                 test_dir=work, testcase=testcase, extra_env=env, results_xml=str(results_xml),
                 log_file=work / f"{name}.log")
    except SystemExit as error:
        raise BenchError(f"simulation {name} did not run: {error} (log {work / (name + '.log')})")
    except Exception as error:
        raise BenchError(f"simulation {name} crashed: {error} (log {work / (name + '.log')})")
    log = work / f"{name}.log"
    if not results_xml.exists():
        raise BenchError(f"simulation {name} left no results: {last_error(log)} (log {log})")
    return results_xml


def xml_verdicts(path):
    verdicts = {}
    for testcase in ElementTree.parse(path).getroot().iter("testcase"):
        failure = testcase.find("failure")
        if testcase.find("skipped") is not None:
            continue
        message = None if failure is None else (failure.get("message") or "failed")
        verdicts[testcase.get("name")] = message
    return verdicts


# ALL CASES
def bench():
    start = time.time()
    unknown = reset_test()
    sim, build_dir = runner(RUN_DIR)
    failures = []
    cold_start_us = {}
    cases = 1                           # the reset test
    if unknown:
        failures.append(("reset_test", f"{unknown} output bits unknown after reset"))
    print(f"unknown_outputs = {unknown}")

    for corner in CORNERS:
        params = corner_params(corner)
        results = RUN_DIR / f"cases_{corner}.jsonl"
        if results.exists():
            results.unlink()
        env = {"NOWVANE_CORNER": corner, "NOWVANE_RESULTS": str(results), "NOWVANE_PARAMS": str(params)}
        xml = simulate(sim, build_dir, f"cases_{corner}", env)
        verdicts = xml_verdicts(xml)
        recorded = {}
        if results.exists():
            for line in results.read_text().splitlines():
                entry = json.loads(line)
                recorded[entry["case"]] = entry
        for name in CASE_NAMES:
            if name not in verdicts:
                raise BenchError(f"{corner}: case {name} has no result in {xml}")
            entry = recorded.get(name)
            cases += 1
            if entry is None:
                failures.append((f"{name}[{corner}]", f"no verdict recorded ({verdicts[name] or 'passed'})"))
            elif not entry["passed"]:
                failures.append((f"{name}[{corner}]", entry["reason"]))
            elif verdicts[name] is not None:
                failures.append((f"{name}[{corner}]", verdicts[name]))

            figures = entry["figures"] if entry else {}
            if name == "cold_start_enable" and "t_cold_start_us" in figures:
                cold_start_us[corner] = figures["t_cold_start_us"]
            shown = ", ".join(f"{k} {v}" for k, v in figures.items())
            print(f"# {corner} {name}: {'pass' if entry and entry['passed'] else 'FAIL'}"
                  + (f" ({shown})" if shown else ""))

    missing = [corner for corner in CORNERS if corner not in cold_start_us]
    if missing:
        raise BenchError(f"no cold-start enable time at {', '.join(missing)}")
    print(f"cold_start_enable_us = {max(cold_start_us.values()):.1f}")
    print(f"failures = {len(failures)}")
    print(f"cases = {cases}")
    for name, reason in failures:
        print(f"# FAILED {name}: {reason}")
    print(f"minutes = {(time.time() - start) / 60:.2f}")


# CALIBRATION ALONE
def calibrate(params, out):
    start = time.time()
    if not params.exists():
        raise BenchError(f"no parameter file {params}")
    # Use a separate run folder, because the model bench may calibrate several corners at once.
    work = RUN_DIR / f"calibrate_{os.getpid()}"
    sim, build_dir = runner(work)
    out = out.resolve()
    if out.exists():
        out.unlink()
    env = {"NOWVANE_CORNER": params.stem, "NOWVANE_PARAMS": str(params.resolve()), "NOWVANE_CODES": str(out)}
    xml = simulate(sim, build_dir, "calibrate", env, testcase="calibrate")
    verdict = xml_verdicts(xml).get("calibrate", "no result")
    if verdict is not None or not out.exists():
        raise BenchError(f"calibration run failed: {verdict} (log {work / 'calibrate.log'})")
    for name, value in json.loads(out.read_text()).items():
        print(f"{name} = {value}")
    shutil.rmtree(work)
    print(f"minutes = {(time.time() - start) / 60:.2f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("bench")
    one = commands.add_parser("calibrate")
    one.add_argument("--params", required=True, type=Path)
    one.add_argument("--out", required=True, type=Path)
    args = parser.parse_args()
    start = time.time()
    try:
        if args.command == "bench":
            bench()
        else:
            calibrate(args.params, args.out)
    except BenchError as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        sys.exit(2)
    finally:
        if args.command == "bench":
            print(f"bench_minutes = {(time.time() - start) / 60:.2f}")
            print(f"cpu_minutes = {cpu_minutes():.2f}")


if __name__ == "__main__":
    main()
