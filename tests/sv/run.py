#!/usr/bin/env python3
"""Replay the register sequences on nowvane_ip under Icarus and Verilator, against the Python model."""
import argparse
import json
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

from integration import nowvane_sequences as sequences  # noqa: E402
from scripts.cost import cpu_minutes  # noqa: E402
from scripts.sv_params import JITTER_PS  # noqa: E402

RTL = sorted((ROOT / "rtl").glob("*.sv"))
MODEL_RTL = [ROOT / "rtl" / "model" / "nowvane_analog.sv", ROOT / "rtl" / "model" / "nowvane_ip.sv"]
BENCH = Path(__file__).resolve().parent
LOGIC = ROOT / "tests" / "logic"
CASES = ROOT / "tests" / "cases"
CORNERS = ("tt", "ss", "ff")
SIMULATORS = ("icarus", "verilator")

# LIMITS
# An rms over N white periods has a relative standard error of about 1/sqrt(2N), 1.3% at 3000, so
# JITTER_TOLERANCE is about four of them.
PERIOD_TOLERANCE = 5e-4                 # mean CLK_OUT period, relative
ENABLE_TOLERANCE_US = 30.5              # one reference cycle
FLAGS = 0x1FF                           # STATUS state, flags and busy
JITTER_PERIODS = 3000                   # least CLK_OUT periods in the jitter case's window
JITTER_TOLERANCE = 0.05                 # rms period deviation against the datasheet's, relative
QUIET_SPREAD_PS = 0.001                 # rms period deviation with JITTER off, one time step
SIM_TIMEOUT_S = 1800
LISTED = BENCH / "listed_misses.txt"

# JITTER CASE
JITTER_WINDOW_US = 50                   # about 3,200 periods after SETTLED
JITTER_SEED = 5
QUIET_CASE = "cold_start"               # the case whose spread is checked with JITTER off


def listed_misses():
    """(corner, case, simulator) of the cases that miss and stay in, each with its reason."""
    listed = {}
    for line in LISTED.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            corner, case, sim, reason = line.split(maxsplit=3)
            listed[corner, case, sim] = reason
    return listed


class CannotRun(Exception):
    pass


def need_tool(name):
    if shutil.which(name) is None:
        raise CannotRun(f"missing tool: {name}")


def run(command, log, env=None, cwd=None):
    with open(log, "w") as out:
        try:
            return subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env, cwd=cwd,
                                  timeout=SIM_TIMEOUT_S).returncode
        except subprocess.TimeoutExpired:
            raise CannotRun(f"{command[0]} timed out after {SIM_TIMEOUT_S} s (log {log})")


# SCRIPTS
def script_lines(steps):
    """integration/nowvane_sequences.py's steps as the testbench's script lines."""
    lines = []
    for step in steps:
        kind = step[0]
        if kind == "poll":
            _, address, mask, value, timeout_us, *interval = step
            lines.append(f"poll {address} {mask} {value} {timeout_us} {interval[0] if interval else sequences.POLL_US}")
        elif kind == "store":
            lines.append(f"store {step[1]} {step[2]}")
        else:
            lines.append(" ".join(str(x) for x in step))
    return lines


def with_worst_phase_run(lines):
    """The RUN write of a cold start placed just after a falling clk_ref edge, and the enable time
    taken."""
    run_write = f"write {sequences.CTRL} {sequences.ctrl(sequences.RUN)}"
    index = lines.index(run_write)
    return lines[:index] + ["write_worst" + run_write[len("write"):]] + lines[index + 1:index + 2] \
        + ["enable"] + lines[index + 2:]


def tail(period_us=100):
    return [f"store {sequences.STATUS} status", f"store {sequences.COUNT} count", f"period {period_us}"]


def case_scripts(codes):
    """Every case but calibration, on the codes that the Python model's calibration stored."""
    cold = script_lines(sequences.cold_start(codes))
    run = [f"write {sequences.CTRL} {sequences.ctrl(sequences.RUN)}",
           f"poll {sequences.STATUS} {sequences.STATE} {sequences.STATE_RUN} 1000 {sequences.POLL_US}"]
    rp_start = dict(codes, cs=codes["cs"] + 4 if codes["cs"] <= 123 else codes["cs"] - 4, rp=20)
    standby = f"write {sequences.CTRL} {sequences.ctrl(sequences.STANDBY)}"
    standby_poll = (f"poll {sequences.STATUS} {sequences.STATE} {sequences.STATE_STANDBY} 300 "
                    f"{sequences.STANDBY_POLL_US}")
    return {
        "cold_start": ["start 1"] + with_worst_phase_run(cold) + tail(),
        "standby_short": ["start 1"] + cold + script_lines(sequences.standby_and_back(10)) + tail(),
        "standby_restart": ["start 1"] + cold + script_lines(sequences.standby_and_back(1000)) + tail(),
        "standby_27_to_85": ["start 1"] + cold + ["period 100", standby, standby_poll, "wait 200",
                                                   "temperature 85", "wait 1800"]
                            + script_lines(sequences.standby_and_back(0))[2:] + tail(),
        "off": ["start 1"] + cold + script_lines(sequences.off()) + tail(),
        "ref_absent": ["start 0", f"write {sequences.CTRL} {sequences.ctrl(sequences.RUN)}", "wait 2000",
                       f"store {sequences.STATUS} status"],
        "cs_search_band_3": ["start 1"] + script_lines(sequences.cold_start(dict(codes, band=3)))[:4] + run
                           + script_lines(sequences.command(sequences.CMD_CS, 12000))
                           + [f"store {sequences.CS} cs"] + tail(),
        "rp_beyond_range": ["start 1"] + script_lines(sequences.cold_start(rp_start))[:4] + run
                           + script_lines(sequences.command(sequences.CMD_RP, 45000))
                           + [f"store {sequences.RP} rp"] + tail(),
        "jitter": ["start 1"] + cold + [f"period {JITTER_WINDOW_US}"],
    }


def calibration_script():
    return ["start 1"] + script_lines(sequences.production_calibration()) + tail()


# BUILDS
def build_icarus(work, model_dir, jitter=False):
    need_tool("iverilog")
    need_tool("vvp")
    work.mkdir(parents=True, exist_ok=True)
    commands = work / "commands.f"
    commands.write_text("+timescale+1ns/1fs\n")
    image = work / "nowvane_tb.vvp"
    sources = [model_dir / p.name for p in MODEL_RTL] + RTL + [BENCH / "nowvane_tb.sv"]
    top = ["-Pnowvane_tb.JITTER=1", f"-Pnowvane_tb.JITTER_SEED={JITTER_SEED}"] if jitter else []
    if run(["iverilog", "-g2012", "-c", str(commands), "-I", str(model_dir), "-s", "nowvane_tb", "-o", str(image)]
           + top + [str(p) for p in sources], work / "build.log") != 0:
        raise CannotRun(f"Icarus build failed (log {work / 'build.log'})")
    return ["vvp", "-n", str(image)]


def build_verilator(work, model_dir, jitter=False):
    need_tool("verilator")
    work.mkdir(parents=True, exist_ok=True)
    sources = [model_dir / p.name for p in MODEL_RTL] + RTL + [BENCH / "nowvane_tb.sv"]
    command = ["verilator", "--binary", "--timing", "-j", "2", "-Wno-fatal", "-Wno-lint", "-Wno-style",
               "-Wno-ZERODLY", "--timescale", "1ns/1fs", f"-I{model_dir}", "--top-module", "nowvane_tb",
               "-Mdir", str(work / "obj"), "-o", "nowvane_tb"] + [str(p) for p in sources]
    if jitter:
        command += ["-GJITTER=1", f"-GJITTER_SEED={JITTER_SEED}"]
    if run(command, work / "build.log") != 0:
        raise CannotRun(f"Verilator build failed (log {work / 'build.log'})")
    return [str(work / "obj" / "nowvane_tb")]


def build_reference(work):
    need_tool("iverilog")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise CannotRun(f"cocotb is not installed ({error})")
    sim = get_runner("icarus")
    try:
        sim.build(sources=RTL + [LOGIC / "harness.sv"], hdl_toplevel="harness", build_dir=work / "sim",
                  timescale=("1ns", "1fs"), always=True, log_file=work / "build.log")
    except (SystemExit, Exception) as error:
        raise CannotRun(f"the logic harness does not compile: {error} (log {work / 'build.log'})")


def reference_one(work, script, params, output):
    """One script on the logic harness under cocotb, called in a child process of its own."""
    from cocotb_tools.runner import get_runner
    for path in (str(ROOT), str(LOGIC), str(BENCH)):
        if path not in sys.path:
            sys.path.insert(0, path)
    name = Path(output).stem
    get_runner("icarus").test(test_module="reference", hdl_toplevel="harness", hdl_toplevel_lang="verilog", build_dir=Path(work) / "sim",
                              test_dir=Path(work), results_xml=str(Path(work) / f"{name}.xml"),
                              extra_env={"NOWVANE_SCRIPT": str(script), "NOWVANE_PARAMS": str(params),
                                         "NOWVANE_OUTPUT": str(output)},
                              log_file=Path(work) / f"{name}.log")


# RUNS
class Runner:
    def __init__(self, out, model_dir, simulators, jitter):
        self.out = out
        self.model_dir = model_dir
        self.simulators = simulators
        self.jitter = jitter
        self.commands = {}

    def build(self):
        builders = {"icarus": build_icarus, "verilator": build_verilator}
        variants = [(sim, False) for sim in self.simulators]
        if self.jitter:
            variants += [(sim, True) for sim in self.simulators]
        with ThreadPoolExecutor(2) as pool:
            jobs = {(sim, jitter): pool.submit(builders[sim], self.out / (sim + "_jitter" if jitter else sim),
                                               self.model_dir, jitter)
                    for sim, jitter in variants}
            python = pool.submit(build_reference, self.out / "reference")
            for variant, job in jobs.items():
                self.commands[variant] = job.result()
            python.result()

    def write_script(self, corner, case, lines):
        path = self.out / "scripts" / f"{corner}_{case}.txt"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("\n".join(lines) + "\n")
        return path

    def python(self, corner, case, script):
        """The case on the Python model, run afresh every time."""
        params = CASES / f"model_{corner}.json"
        output = self.out / "reference" / f"{corner}_{case}.txt"
        output.unlink(missing_ok=True)
        log = self.out / "reference" / f"{corner}_{case}.driver.log"
        command = [sys.executable, str(Path(__file__).resolve()), "--reference-one",
                   str(self.out / "reference"), str(script), str(params), str(output)]
        if run(command, log) != 0 or not output.exists():
            raise CannotRun(f"Python model run {corner} {case} failed (log {log})")
        return parse(output.read_text(), f"python {corner} {case}")

    def sv(self, sim, corner, case, script):
        log = self.out / sim / f"{corner}_{case}.log"
        command = self.commands[sim, case == "jitter"]
        code = run(command + [f"+script={script}", f"+nowvane_corner={corner}"], log)
        text = log.read_text(errors="replace")
        if code != 0 or "done at" not in text:
            fatal = [line for line in text.splitlines() if "atal" in line or "rror" in line]
            raise CannotRun(f"{sim} {corner} {case} crashed: {fatal[:1] or ['no done line']} (log {log})")
        return parse(text, f"{sim} {corner} {case}")


def parse(text, what):
    result = {"checks": [], "stored": {}, "figures": {}}
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        try:
            if words[0] in ("poll", "expect"):
                result["checks"].append((words[0], words[2], int(words[3], 16)))
            elif words[0] == "store":
                result["stored"][words[1]] = int(words[2])
            elif words[0] == "figure":
                result["figures"][words[1]] = None if words[2] == "none" else float(words[2])
                if words[3:4] == ["edges"]:
                    result["figures"]["edges"] = int(words[4])
            elif words[0] == "done":
                result["done"] = True
        except (IndexError, ValueError):
            raise CannotRun(f"{what}: unparsed line '{line}'")
    if not result.get("done"):
        raise CannotRun(f"{what}: no done line")
    return result


# COMPARISON
def compare(case, sv, python):
    """Misses of the SV run against the Python model's, and the figures."""
    misses, figures = [], []
    code_names = [name for name in ("band", "rn", "cs", "rp") if name in python["stored"]]
    if code_names:
        got = "/".join(str(sv["stored"].get(n)) for n in code_names)
        want = "/".join(str(python["stored"][n]) for n in code_names)
        figures.append(f"{'/'.join(code_names)} {got} (python {want})")
        if got != want:
            misses.append("codes")

    f_sv, f_py = sv["figures"].get("period_ns"), python["figures"].get("period_ns")
    if "period_ns" in python["figures"]:
        if f_sv is None or f_py is None:
            figures.append(f"period {f_sv} ns (python {f_py})")
            if (f_sv is None) != (f_py is None):
                misses.append("period")
        else:
            error = f_sv / f_py - 1
            figures.append(f"period {f_sv:.5f} ns ({error * 100:+.4f}%)")
            if abs(error) > PERIOD_TOLERANCE:
                misses.append("period")

    if "enable_us" in python["figures"]:
        t_sv, t_py = sv["figures"].get("enable_us"), python["figures"]["enable_us"]
        figures.append(f"enable {t_sv} us (python {t_py})")
        if t_sv is None or t_py is None or abs(t_sv - t_py) > ENABLE_TOLERANCE_US:
            misses.append("enable")

    if "status" in python["stored"]:
        s_sv, s_py = sv["stored"].get("status", -1) & FLAGS, python["stored"]["status"] & FLAGS
        figures.append(f"status {s_sv:#05x} (python {s_py:#05x})")
        if s_sv != s_py:
            misses.append("status")
    if "count" in python["stored"]:
        figures.append(f"count {sv['stored'].get('count')} (python {python['stored']['count']})")

    outcomes_sv = [(kind, met) for kind, met, _ in sv["checks"]]
    outcomes_py = [(kind, met) for kind, met, _ in python["checks"]]
    met_sv = sum(1 for _, m in outcomes_sv if m == "met")
    met_py = sum(1 for _, m in outcomes_py if m == "met")
    figures.append(f"checks met {met_sv}/{len(outcomes_sv)} (python {met_py}/{len(outcomes_py)})")
    if outcomes_sv != outcomes_py:
        misses.append("checks")
    return misses, figures


def spread(corner, case, sv):
    """The jitter case's rms period deviation against the corner's jitter, and QUIET_CASE's without it."""
    if case not in ("jitter", QUIET_CASE):
        return [], []
    rms = sv["figures"].get("period_rms_ps")
    shown = "none" if rms is None else f"{rms:.3f}"
    if case == QUIET_CASE:
        return ([] if rms is not None and rms <= QUIET_SPREAD_PS else ["spread"]), [f"rms {shown} ps (JITTER off)"]
    periods = int(sv["figures"].get("edges", 1)) - 1
    misses = [] if periods >= JITTER_PERIODS else ["periods"]
    if rms is None or abs(rms / JITTER_PS[corner] - 1) > JITTER_TOLERANCE:
        misses.append("jitter")
    return misses, [f"rms {shown} ps over {periods} periods (datasheet {JITTER_PS[corner]})"]


def params_current(out):
    """The committed parameter header against a fresh one from the JSON files."""
    fresh = out / "nowvane_params.svh"
    command = [sys.executable, str(ROOT / "scripts" / "sv_params.py"), "--out", str(fresh)]
    if run(command, out / "sv_params.log") != 0:
        raise CannotRun(f"scripts/sv_params.py failed (log {out / 'sv_params.log'})")
    return fresh.read_text() == (ROOT / "rtl" / "model" / "nowvane_params.svh").read_text()


def patched_model(out, patch):
    """A copy of rtl/model with the patch applied."""
    need_tool("patch")
    copy = out / "patched"
    if copy.exists():
        shutil.rmtree(copy)
    shutil.copytree(ROOT / "rtl" / "model", copy / "rtl" / "model")
    if run(["patch", "-p1", "-d", str(copy), "-i", str(Path(patch).resolve())], out / "patch.log") != 0:
        raise CannotRun(f"the patch does not apply (log {out / 'patch.log'})")
    return copy / "rtl" / "model"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "sv")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=CORNERS)
    parser.add_argument("--simulators", nargs="+", default=list(SIMULATORS), choices=SIMULATORS)
    parser.add_argument("--cases", nargs="+", help="run only these cases (calibration always runs on Python)")
    parser.add_argument("--patch", type=Path, help="apply this patch to a copy of rtl/model first")
    parser.add_argument("--reference-one", nargs=4, metavar=("WORK", "SCRIPT", "PARAMS", "OUTPUT"),
                        help=argparse.SUPPRESS)
    args = parser.parse_args()
    if args.reference_one:
        reference_one(*args.reference_one)
        return 0

    start = time.time()
    failures = 0
    listed, held = listed_misses(), 0
    try:
        out = args.out / ("fault" if args.patch else "main")
        out.mkdir(parents=True, exist_ok=True)
        model_dir = patched_model(out, args.patch) if args.patch else ROOT / "rtl" / "model"
        if not params_current(out):
            print("params_current miss: rtl/model/nowvane_params.svh differs from scripts/sv_params.py's output")
            failures += 1
        runner = Runner(out, model_dir, args.simulators, not args.cases or "jitter" in args.cases)
        runner.build()

        for corner in args.corners:
            jobs = [("calibration", runner.write_script(corner, "calibration", calibration_script()))]
            python = {"calibration": runner.python(corner, "calibration", jobs[0][1])}
            codes = {name: python["calibration"]["stored"][name] for name in ("band", "rn", "cs", "rp")}
            for case, lines in case_scripts(codes).items():
                jobs.append((case, runner.write_script(corner, case, lines)))
            jobs = [(case, script) for case, script in jobs if not args.cases or case in args.cases]

            with ThreadPoolExecutor(2) as pool:
                references = {case: pool.submit(runner.python, corner, case, script) for case, script in jobs}
                runs = {(case, sim): pool.submit(runner.sv, sim, corner, case, script)
                        for case, script in jobs for sim in args.simulators}
                for case, script in jobs:
                    for sim in args.simulators:
                        sv = runs[case, sim].result()
                        misses, figures = compare(case, sv, references[case].result())
                        more_misses, more_figures = spread(corner, case, sv)
                        misses += more_misses
                        figures += more_figures
                        verdict = "pass" if not misses else "miss (" + ", ".join(misses) + ")"
                        if misses and (corner, case, sim) in listed:
                            held += 1
                            verdict = "listed " + verdict
                        else:
                            failures += bool(misses)
                        print(f"{corner} {case:17s} {sim:9s} {verdict}: " + ", ".join(figures), flush=True)
    except CannotRun as error:
        print(f"cannot run: {error}")
        return 2

    print(f"sv_failures = {failures}")
    print(f"sv_listed_misses = {held}")
    print(f"bench_minutes = {(time.time() - start) / 60:.2f}")
    print(f"cpu_minutes = {cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
