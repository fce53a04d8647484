import os

import cocotb
from cocotb.triggers import FallingEdge

from harness_bench import Bench
from model import load_params

ENABLE_TOLERANCE = 0.005
FINAL_WINDOW_S = 30e-6


def enable_time(bench, t_write, t_end):
    """From the CTRL write to the first CLK_OUT edge after which the frequency stays within 0.5% of
    its mean over the last 30 us."""
    trace = [(t, f) for t, f, _ in bench.model.trace if t >= t_write]
    final = [f for t, f in trace if t >= t_end - FINAL_WINDOW_S]
    if bench.first_en_out_s is None or not final or min(final) <= 0:
        return None
    f_final = sum(final) / len(final)
    t_settle = bench.first_en_out_s
    for t, f in trace:
        if abs(f - f_final) > ENABLE_TOLERANCE * f_final:
            t_settle = max(t_settle, t)
    return t_settle - t_write


def mean_period(bench, t_from):
    """Mean ring period over the FVC steps from t_from, while EN_OUT passes the ring."""
    steps = [(t, f) for t, f, _ in bench.model.trace if t >= t_from]
    if len(steps) < 2 or not bench.outputs["en_out"] or min(f for _, f in steps[1:]) <= 0:
        return None, 0
    cycles = bench.model.n_div * (len(steps) - 1)
    return (steps[-1][0] - steps[0][0]) / cycles, cycles


@cocotb.test()
async def replay(dut):
    """The register script of one case on the logic harness, the Python model closing the loop."""
    bench = Bench(dut, load_params(os.environ["NOWVANE_PARAMS"]))
    lines = []
    checks = 0
    t_write = None
    with open(os.environ["NOWVANE_SCRIPT"]) as script:
        steps = [line.split() for line in script if line.strip()]

    for op, *args in steps:
        if op == "start":
            await bench.start(ref_on=bool(int(args[0])))
        elif op == "write":
            await bench.write(int(args[0]), int(args[1]))
        elif op == "write_worst":
            bench.first_en_out_s = None
            bench.keep_trace = True
            bench.model.trace.clear()
            await FallingEdge(dut.clk_ref)
            await bench.write(int(args[0]), int(args[1]))
            t_write = bench.last_write_s
        elif op in ("poll", "expect"):
            address, mask, value = (int(x) for x in args[:3])
            word = await bench.read(address)
            if op == "poll":
                timeout_us, interval_us = float(args[3]), float(args[4])
                waited = 0.0
                while word & mask != value and waited <= timeout_us:
                    await bench.wait(interval_us * 1e-6)
                    waited += interval_us
                    word = await bench.read(address)
            lines.append(f"{op} {checks} {'met' if word & mask == value else 'missed'} {word:#x}")
            checks += 1
        elif op == "store":
            lines.append(f"store {args[1]} {await bench.read(int(args[0]))}")
        elif op == "wait":
            await bench.wait(float(args[0]) * 1e-6)
        elif op == "temperature":
            bench.set_temp(float(args[0]))
        elif op == "enable":
            t_enable = enable_time(bench, t_write, bench.time_s())
            bench.keep_trace = False
            lines.append("figure enable_us none" if t_enable is None else f"figure enable_us {t_enable * 1e6:.3f}")
        elif op == "period":
            t_from = bench.time_s()
            bench.keep_trace = True
            await bench.wait(float(args[0]) * 1e-6)
            bench.keep_trace = False
            period, cycles = mean_period(bench, t_from)
            lines.append(f"figure period_ns none edges {cycles}" if period is None
                         else f"figure period_ns {period * 1e9:.9f} edges {cycles}")
        else:
            raise ValueError(f"unknown step {op}")

    lines.append(f"done at {bench.time_s() * 1e6:.3f} us")
    with open(os.environ["NOWVANE_OUTPUT"], "w") as out:
        out.write("\n".join(lines) + "\n")
