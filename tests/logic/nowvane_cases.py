import copy
import functools
import json
import math
import os
import time

import cocotb
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from harness_bench import (CMD_BAND, CMD_CS, CMD_RP, CMD_TC_FIRST, CMD_TC_SECOND, CODES, COUNT, F_FINE,
                           F_TARGET, OFF, REF_HZ, REF_S, RP, RP_MID, RUN, SETTLED, STANDBY, TARGET, Bench,
                           CaseFailure, check, describe, enables, lock_frequency, reference_codes,
                           relative_error)
from integration import nowvane_sequences as sequences
from model import load_params

CORNER = os.environ.get("NOWVANE_CORNER", "tt")
RESULTS = os.environ.get("NOWVANE_RESULTS")
CODES_OUT = os.environ.get("NOWVANE_CODES")
ENABLE_LIMIT_S = 200e-6
FINE_TOLERANCE = 0.001                  # R_P search, from 64 MHz
FINE_COUNT = 31250                      # 64 MHz over 256 reference cycles
RETENTION_S = 1.0
BUS_AWAKE_S = 5e-3                      # bus clock at each end of the retention standby
TC_LIMIT = 60e-6                        # per degree, box method
CASE_TIMEOUT_MS = 400
RESET_CODES = {"band": 1, "rn": 128, "cs": 64, "rp": RP_MID}
PHASES = 8                              # clk_ref phases an eighth of a cycle apart
RESET_TO_REPLAY_S = 2e-6                # from rst_n's rise to the first write of the replay
RETENTION_TIMEOUT_MS = 2800


def load_corner_params():
    path = os.environ.get("NOWVANE_PARAMS")
    if path:
        return load_params(path)
    from model.defaults import default_params
    return default_params()


PARAMS = load_corner_params()
_references = {}


def references():
    if "codes" not in _references:
        _references["codes"] = reference_codes(PARAMS)
    return _references["codes"]


def with_overrides(**overrides):
    params = copy.deepcopy(PARAMS)
    params.update(overrides)
    return params


# RESULTS
def record(name, passed, reason="", figures=None):
    if RESULTS:
        with open(RESULTS, "a") as out:
            out.write(json.dumps({"case": name, "corner": CORNER, "passed": passed, "reason": reason,
                                  "figures": figures or {}}) + "\n")


def case(body=None, *, timeout_ms=CASE_TIMEOUT_MS):
    """A bench case: its verdict and reason go to the results file, and a failure fails the test."""
    if body is None:
        return functools.partial(case, timeout_ms=timeout_ms)

    @functools.wraps(body)
    async def run(dut):
        figures = {}
        start = time.time()
        try:
            await body(dut, figures)
        except CaseFailure as failure:
            figures["cpu_s"] = round(time.time() - start, 1)
            record(body.__name__, False, str(failure), figures)
            raise AssertionError(str(failure)) from None
        except Exception as error:
            record(body.__name__, False, f"{type(error).__name__}: {error}", figures)
            raise
        figures["cpu_s"] = round(time.time() - start, 1)
        record(body.__name__, True, "", figures)
    return cocotb.test(timeout_time=timeout_ms, timeout_unit="ms")(run)


def expect_sequence(steps, expected, what):
    """Each expected enable set in order, one reference cycle apart; code changes alone are skipped."""
    changes = []
    for cycle, outputs in steps:
        if not changes or enables(changes[-1][1]) != enables(outputs):
            changes.append((cycle, outputs))
    steps = changes
    got = [(cycle, set(enables(o))) for cycle, o in steps[:len(expected)]]
    wanted = [set(e) for e in expected]
    ok = len(got) == len(wanted) and all(g == w for (_, g), w in zip(got, wanted))
    ok = ok and all(got[k + 1][0] - got[k][0] == 1 for k in range(len(got) - 1))
    check(ok, f"{what}: sequence {describe(steps[:len(expected)])}, "
              f"expected {'; '.join('+'.join(sorted(e)) or '-' for e in wanted)} one cycle apart")


def check_clean(status, what):
    check(not (status["err_ref"] or status["err_range"] or status["err_div"]), f"{what}: error flags {status}")


async def tc_trim(bench, what=None):
    """Commands 2 and 3 at 0 and 85 C, command 2 checked clean where `what` names it; command 3's status."""
    bench.set_temp(0.0)
    await bench.wait(1e-3)
    status = await bench.run_command(CMD_TC_FIRST)
    if what:
        check(not status["err_range"] and not status["err_div"], f"{what}: {status}")
    bench.set_temp(85.0)
    await bench.wait(1e-3)
    return await bench.run_command(CMD_TC_SECOND)


async def settled_frequency(bench, what, tolerance=0.005):
    f = bench.ring_frequency()
    check(abs(relative_error(f)) <= tolerance, f"{what}: ring at {f / 1e6:.3f} MHz, "
                                              f"{relative_error(f) * 100:+.2f}% from target")
    return f


async def write_at_worst_phase(bench, mode):
    """The CTRL write lands just after a falling clk_ref edge, so the synchroniser's first flop,
    which runs on that edge, waits a whole cycle."""
    await FallingEdge(bench.dut.clk_ref)
    await bench.ctrl(mode)
    return bench.last_write_s


def enable_time(bench, t_write, t_end, tolerance=0.005):
    """From the CTRL write to the first CLK_OUT edge after which the frequency stays within 0.5%."""
    trace = [(t, f) for t, f, _ in bench.model.trace if t >= t_write]
    check(bench.first_en_out_s is not None and trace, "EN_OUT never rose")
    t_out = bench.first_en_out_s
    final = [f for t, f in trace if t >= t_end - 30e-6]
    check(final and min(final) > 0, "no ring frequency at the end of the enable run")
    f_final = sum(final) / len(final)
    t_settle = t_out
    for t, f in trace:
        if abs(f - f_final) > tolerance * f_final:
            t_settle = max(t_out, t)
    return t_settle - t_write, f_final


# CASES
@case
async def cold_start(dut, figures):
    bench = Bench(dut, PARAMS)
    await bench.start()
    await bench.set_codes(references())
    t_write = bench.time_s()
    status = await bench.cold_start()
    check_clean(status, "cold start")
    expect_sequence(bench.steps_after(t_write),
                    [("en_vi", "preset"), ("en_vi", "en_amp", "preset"), ("en_vi", "en_amp", "en_ring"),
                     ("en_vi", "en_amp", "en_ring", "en_out")], "off to run")
    figures["f_mhz"] = round(await settled_frequency(bench, "cold start") / 1e6, 4)
    figures["count"] = await bench.read(COUNT)
    check(abs(figures["count"] - TARGET) <= SETTLED, f"COUNT {figures['count']} outside 1,953 +- 9")
    check(bench.edges_before_en_out == 0, "CLK_OUT edges before EN_OUT")
    check(not bench.violations, "; ".join(bench.violations[:3]))


async def calibrate_all(bench, figures):
    """Cold start, band at 27 C, TC trim at 0 and 85 C, C_S and R_P at 27 C."""
    await bench.ctrl(RUN)
    await bench.wait_status(lambda s: s["state"] == 2, 0.002, "run")
    status = await bench.run_command(CMD_BAND)
    figures["count_band"] = await bench.read(COUNT)
    figures["band"] = (await bench.codes())["band"]
    figures["err_after_band"] = status["err_range"]

    status = await tc_trim(bench, "TC trim at 0 C")
    figures["count_tc"] = await bench.read(COUNT)
    figures["rn"] = (await bench.codes())["rn"]
    figures["err_after_tc"] = status["err_range"]

    bench.set_temp(27.0)
    await bench.wait(1e-3)
    status = await bench.run_command(CMD_CS)
    figures["cs"] = (await bench.codes())["cs"]
    figures["err_after_cs"] = status["err_range"]

    status = await bench.run_command(CMD_RP)
    figures["count_rp"] = await bench.read(COUNT)
    figures["err_after_rp"] = status["err_range"]
    codes = await bench.codes()
    figures.update(codes)
    status = await bench.wait_status(lambda s: s["state"] == 2 and s["settled"], 0.004, "settled after R_P")
    figures["count"] = await bench.read(COUNT)
    figures["command_ms"] = dict(bench.command_ms)
    return codes, status


@case
async def calibration(dut, figures):
    bench = Bench(dut, PARAMS)
    await bench.start()
    codes, status = await calibrate_all(bench, figures)
    check_clean(status, "calibration")
    reference = references()
    figures["reference"] = reference
    check(not figures["err_after_tc"], "err_range after the TC trim")
    check(codes["band"] == reference["band"], f"band {codes['band']}, model's rule gives {reference['band']}")
    check(figures["err_after_band"] == reference["band_err_range"],
          f"err_range {figures['err_after_band']} after the band search, model gives {reference['band_err_range']}")
    check(abs(codes["rn"] - reference["rn"]) <= 4, f"R_N {codes['rn']}, model's smallest slope at {reference['rn']}")
    f = await settled_frequency(bench, "after calibration")
    figures["f_mhz"] = round(f / 1e6, 4)
    neighbours = {cs: lock_frequency(PARAMS, codes["band"], codes["rn"], cs, 27.0)
                  for cs in (codes["cs"] - 1, codes["cs"], codes["cs"] + 1) if 0 <= cs <= 127}
    best = min(neighbours, key=lambda cs: abs(neighbours[cs] - F_TARGET))
    # Two counts of the 32-cycle window (3,906) are the resolution of the count.
    margin = abs(neighbours[codes["cs"]] - F_TARGET) - abs(neighbours[best] - F_TARGET)
    check(margin <= F_TARGET / TARGET, f"C_S {codes['cs']}, model's nearest code {best}")
    check(not figures["err_after_rp"], "err_range after the R_P search")

    # R_P within 0.1% of 64 MHz, and no farther than two 256-cycle counts from the nearest code
    fine = {rp: lock_frequency(PARAMS, codes["band"], codes["rn"], codes["cs"], 27.0, rp=rp)
            for rp in (codes["rp"] - 1, codes["rp"], codes["rp"] + 1) if 0 <= rp <= 31}
    best = min(fine, key=lambda rp: abs(fine[rp] - F_FINE))
    figures["f_fine_pct"] = round(relative_error(fine[codes["rp"]], F_FINE) * 100, 4)
    check(abs(figures["count"] - TARGET) <= SETTLED, f"COUNT {figures['count']} outside 1,953 +- 9")
    check(abs(relative_error(fine[codes["rp"]], F_FINE)) <= FINE_TOLERANCE,
          f"R_P {codes['rp']}: {figures['f_fine_pct']:+.3f}% from 64 MHz")
    margin = abs(fine[codes["rp"]] - F_FINE) - abs(fine[best] - F_FINE)
    check(margin <= 2 * F_FINE / FINE_COUNT, f"R_P {codes['rp']}, model's nearest code {best}")
    check(bench.edges_before_en_out == 0, "CLK_OUT edges before EN_OUT")
    check(not bench.violations, "; ".join(bench.violations[:3]))
    _references["calibrated"] = codes


@case
async def cs_beyond_range(dut, figures):
    reference = references()
    # C_S scaled so that even code 0 runs 5% below the target
    f_fastest = lock_frequency(PARAMS, reference["band"], reference["rn"], 0, 27.0)
    scale = PARAMS.get("cs_scale", 1.0) * 1.05 * f_fastest / F_TARGET
    figures["cs_scale"] = round(scale, 3)
    f_fastest = lock_frequency(with_overrides(cs_scale=scale), reference["band"], reference["rn"], 0, 27.0)
    figures["f_code0_pct"] = round(relative_error(f_fastest) * 100, 2)
    check(relative_error(f_fastest) < -0.01, "set-up: code 0 still reaches the target")
    bench = Bench(dut, with_overrides(cs_scale=scale))
    await bench.start()
    await bench.set_codes(reference)
    await bench.ctrl(RUN)
    await bench.wait_status(lambda s: s["state"] == 2, 0.002, "run")
    status = await bench.run_command(CMD_CS)
    figures["cs"] = (await bench.codes())["cs"]
    check(status["err_range"], f"no err_range with the target beyond the C_S bank: {status}")


@case
async def tc_beyond_reach(dut, figures):
    reference = references()
    scale = None
    for candidate in (2.0, 3.0, 4.0, 6.0):
        trial = with_overrides(tc_scale=candidate)
        slopes = [lock_frequency(trial, reference["band"], rn, reference["cs"], 85.0)
                  - lock_frequency(trial, reference["band"], rn, reference["cs"], 0.0) for rn in (0, 255)]
        if (slopes[0] > 0) == (slopes[1] > 0):
            scale = candidate
            break
    check(scale is not None, "no tc_scale up to 6 puts the TC beyond the trim")
    figures["tc_scale"] = scale
    bench = Bench(dut, with_overrides(tc_scale=scale))
    await bench.start()
    await bench.set_codes(reference)
    await bench.ctrl(RUN)
    await bench.wait_status(lambda s: s["state"] == 2, 0.002, "run")
    status = await tc_trim(bench)
    rn = (await bench.codes())["rn"]
    check(status["err_range"], f"no err_range with the TC beyond the trim's reach: {status}")
    check(rn == reference["rn"], f"R_N moved to {rn} though the trim failed")


@case
async def ref_absent(dut, figures):
    bench = Bench(dut, PARAMS)
    await bench.start(ref_on=False)
    await bench.ctrl(RUN)
    await bench.wait(2e-3)
    status = await bench.status()
    figures["status"] = status
    check(status["err_ref"], f"no err_ref with clk_ref absent: {status}")
    check(bench.outputs is not None and not any(bench.outputs[n] for n in ("en_vi", "en_ring", "en_out")),
          "enables rose without a reference")


@case
async def ref_stops_in_calibration(dut, figures):
    bench = Bench(dut, PARAMS)
    await bench.start()
    await bench.set_codes(references())
    await bench.ctrl(RUN)
    await bench.wait_status(lambda s: s["state"] == 2, 0.002, "run")
    await bench.ctrl(RUN, CMD_CS)
    await bench.wait(1e-3)
    dut.ref_on.value = 0
    await bench.wait(2e-3)
    status = await bench.status()
    figures["status"] = status
    check(status["err_ref"], f"no err_ref after clk_ref stopped: {status}")
    check(not bench.outputs["en_out"], "EN_OUT high in a calibration cut short")


@case
async def ring_dead(dut, figures):
    bench = Bench(dut, with_overrides(ring_dead=True))
    await bench.start()
    await bench.set_codes(references())
    await bench.ctrl(RUN)
    await bench.wait(3e-3)
    status = await bench.status()
    figures["status"] = status
    check(status["err_div"], f"no err_div with a dead ring: {status}")
    check(not status["settled"], "settled with a dead ring")


@case
async def div_stops(dut, figures):
    bench = Bench(dut, PARAMS)
    await bench.start()
    await bench.set_codes(references())
    await bench.cold_start()
    t_stop = bench.time_s()
    dut.div_stop.value = 1
    status = await bench.wait_status(lambda s: s["err_div"], 0.002, "err_div after CLK_DIV stopped")
    figures["detect_us"] = round((bench.time_s() - t_stop) * 1e6, 1)
    status = await bench.wait_status(lambda s: not s["settled"], 0.002, "settled cleared without a count")
    check(status["out_of_range"], f"no count left out_of_range low: {status}")


@case
async def standby_short(dut, figures):
    bench = Bench(dut, PARAMS)
    await bench.start()
    await bench.set_codes(references())
    await bench.cold_start()
    t_write = bench.time_s()
    await standby_then_run(bench)
    await bench.wait_outputs(lambda o: o["en_out"], 0.001, "EN_OUT after the wake")
    status = await bench.wait_status(lambda s: s["state"] == 2 and s["settled"], 0.004, "settled after wake")
    check_clean(status, "short standby")
    steps = bench.steps_after(t_write)
    full = ("en_vi", "en_amp", "en_ring")
    expect_sequence(steps, [full, full + ("hold",), ("hold",), ("en_vi", "hold"), ("en_vi", "en_amp", "hold"),
                            full, full + ("en_out",)], "run, short standby, run")
    check(not any(o["preset"] for _, o in steps), "PRESET in a short standby's wake")


@case
async def standby_long(dut, figures):
    bench = Bench(dut, PARAMS, temp_c=125.0)
    await bench.start()
    await bench.set_codes(references())
    await bench.cold_start(timeout_s=0.006, settled=False)
    t_write = bench.time_s()
    await bench.ctrl(STANDBY)
    await bench.wait_status(lambda s: s["state"] == 4, 0.001, "standby")
    await bench.wait(2e-3)
    figures["vcntrl_after_standby"] = round(bench.model.vcntrl_v, 3)
    t_wake = bench.time_s()
    await bench.ctrl(RUN)
    await bench.wait_outputs(lambda o: o["en_out"], 0.001, "EN_OUT after the wake")
    # The codes were trimmed at 27 C, so at 125 C the count is held to out_of_range, not to settled.
    await bench.wait(24 * REF_S)
    status = await bench.status()
    figures["count"] = await bench.read(COUNT)
    check_clean(status, "long standby")
    check(status["state"] == 2 and not status["out_of_range"], f"after the wake: {status}")
    expect_sequence(bench.steps_after(t_wake),
                    [("en_vi", "preset"), ("en_vi", "en_amp", "preset"), ("en_vi", "en_amp", "en_ring"),
                     ("en_vi", "en_amp", "en_ring", "en_out")], "wake after a long standby")
    check(t_write < t_wake, "standby not entered")


@case
async def wake_restart(dut, figures):
    bench = Bench(dut, PARAMS)
    await bench.start()
    await bench.set_codes(references())
    await bench.cold_start()

    async def stop_divider_with_ring():
        await wait_level(bench, "en_ring", 0)
        dut.div_stop.value = 1

    cocotb.start_soon(stop_divider_with_ring())
    t_write = bench.time_s()
    await standby_then_run(bench)
    await bench.wait_outputs(lambda o: o["preset"], 0.004, "restart through PRESET")
    dut.div_stop.value = 0
    status = await bench.wait_status(lambda s: s["state"] == 2 and s["settled"], 0.004, "settled after restart")
    check_clean(status, "restart")
    steps = bench.steps_after(t_write)
    first_preset = next(k for k, (_, o) in enumerate(steps) if o["preset"])
    expect_sequence(steps[first_preset - 1:],
                    [("en_vi", "en_amp", "en_ring"), ("preset",), ("en_vi", "preset"),
                     ("en_vi", "en_amp", "preset"), ("en_vi", "en_amp", "en_ring"),
                     ("en_vi", "en_amp", "en_ring", "en_out")], "restart after a wake with no count")


@case
async def off(dut, figures):
    bench = Bench(dut, PARAMS)
    await bench.start()
    await bench.set_codes(references())
    await bench.cold_start()
    t_write = bench.time_s()
    await bench.ctrl(OFF)
    status = await bench.wait_status(lambda s: s["state"] == 0, 0.001, "off")
    expect_sequence(bench.steps_after(t_write), [("en_vi", "en_amp", "en_ring"), ("preset",)], "run to off")
    check_clean(status, "off")


@case
async def cs_code_edge(dut, figures):
    reference = references()
    band, rn, c0 = reference["band"], reference["rn"], min(reference["cs"], 120)
    f_low = lock_frequency(PARAMS, band, rn, c0, 27.0)
    f_high = lock_frequency(PARAMS, band, rn, c0 + 1, 27.0)
    step = f_low / f_high - 1
    # Code c0 + 1 ends a quarter step below the target, so truncation would keep c0.
    scale = f_high / (F_TARGET * (1 - 0.25 * step))
    params = with_overrides(cs_scale=PARAMS.get("cs_scale", 1.0) * scale)
    f_low = lock_frequency(params, band, rn, c0, 27.0)
    f_high = lock_frequency(params, band, rn, c0 + 1, 27.0)
    expected = c0 if abs(f_low - F_TARGET) <= abs(f_high - F_TARGET) else c0 + 1
    figures.update({"c0": c0, "step_pct": round(step * 100, 3), "expected": expected,
                    "f_c0_pct": round(relative_error(f_low) * 100, 3),
                    "f_c1_pct": round(relative_error(f_high) * 100, 3)})
    check(expected == c0 + 1 and f_high < F_TARGET, "set-up: the target is not just past the code edge")
    bench = Bench(dut, params)
    await bench.start()
    await bench.set_codes(reference)
    await bench.ctrl(RUN)
    await bench.wait_status(lambda s: s["state"] == 2, 0.002, "run")
    status = await bench.run_command(CMD_CS)
    cs = (await bench.codes())["cs"]
    figures["cs"] = cs
    check(cs == expected, f"C_S {cs}, the nearer code is {expected}")
    check(not status["err_range"], f"err_range at the code edge: {status}")


@case
async def no_clk_out_before_en_out(dut, figures):
    bench = Bench(dut, PARAMS)
    await bench.start()
    await bench.ctrl(RUN)
    await bench.wait_status(lambda s: s["state"] == 2, 0.002, "run")
    await bench.run_command(CMD_BAND)
    await bench.run_command(CMD_CS)
    await bench.wait(1e-3)
    check(bench.edges_before_en_out == 0, f"{bench.edges_before_en_out:.0f} CLK_OUT edges before EN_OUT")
    # EN_OUT must be high only after a whole reference cycle with the ring running on fixed codes.
    previous = None
    for cycle, t, outputs in bench.history:
        if outputs["en_out"]:
            check(outputs["en_ring"] and not outputs["preset"], f"EN_OUT with the loop open at cycle {cycle}")
            check(previous is not None and all(previous[k] == outputs[k] for k in ("band", "rn", "cs",
                                                                                   "preset", "en_ring")),
                  f"EN_OUT high as codes or enables moved at cycle {cycle}")
        previous = outputs
    figures["clk_out_edges"] = round(bench.clk_out_edges)


async def measure_enable(bench, figures):
    await bench.ctrl(OFF)
    await bench.wait_status(lambda s: s["state"] == 0, 0.001, "off")
    await bench.wait(5 * REF_S)
    bench.first_en_out_s = None
    bench.keep_trace = True
    bench.model.trace.clear()
    t_write = await write_at_worst_phase(bench, RUN)
    await bench.wait(400e-6)
    t_end = bench.time_s()
    t_enable, f_final = enable_time(bench, t_write, t_end)
    bench.keep_trace = False
    figures["t_enable_us"] = round(t_enable * 1e6, 1)
    figures["t_en_out_us"] = round((bench.first_en_out_s - t_write) * 1e6, 1)
    figures["f_final_mhz"] = round(f_final / 1e6, 4)
    return t_enable


@case
async def enable_time_from_write(dut, figures):
    bench = Bench(dut, PARAMS)
    await bench.start()
    await bench.set_codes(_references.get("calibrated") or references())
    t_enable = await measure_enable(bench, figures)
    check(t_enable <= ENABLE_LIMIT_S, f"enable time {t_enable * 1e6:.1f} us over 200 us")


async def replay_cold_start(bench, codes):
    """cold_start(codes) replayed as shipped, and the enable time from its CTRL write."""
    bench.first_en_out_s = None
    bench.keep_trace = True
    bench.model.trace.clear()
    await replay_on_bench(sequences.cold_start(codes), bench)
    t_write = bench.last_write_s
    await bench.wait(max(0.0, t_write + 400e-6 - bench.time_s()))
    t_enable, _ = enable_time(bench, t_write, bench.time_s())
    bench.keep_trace = False
    return t_enable


async def cold_start_phases(bench, codes, after_reset):
    """The cold start begun at PHASES clk_ref phases from off, each time over the reset codes. Long
    after reset the replay begins at the phase; otherwise rst_n rises there and the replay begins
    RESET_TO_REPLAY_S later. Returns the enable time of each phase in microseconds."""
    dut = bench.dut
    times = []
    for phase in range(PHASES):
        await bench.ctrl(OFF)
        await bench.wait_status(lambda s: s["state"] == 0, 0.001, "off")
        if after_reset:
            dut.rst_n.value = 0
            await bench.wait(2e-6)
        else:
            await bench.set_codes(RESET_CODES)
        await RisingEdge(dut.clk_ref)
        await bench.wait(phase * REF_S / PHASES)
        if after_reset:
            dut.rst_n.value = 1
            await bench.wait(RESET_TO_REPLAY_S)
        times.append(round(await replay_cold_start(bench, codes) * 1e6, 1))
    return times


async def measure_cold_start_enable(bench, codes, figures):
    """The worst enable time of the shipped cold start, long after reset and just after it."""
    long_after = await cold_start_phases(bench, codes, after_reset=False)
    after_reset = await cold_start_phases(bench, codes, after_reset=True)
    figures["cold_start_us"] = long_after
    figures["cold_start_after_reset_us"] = after_reset
    figures["t_cold_start_us"] = max(long_after + after_reset)
    return figures["t_cold_start_us"] * 1e-6


@case
async def cold_start_enable(dut, figures):
    bench = Bench(dut, PARAMS)
    await bench.start()
    t_enable = await measure_cold_start_enable(bench, _references.get("calibrated") or references(), figures)
    check(t_enable <= ENABLE_LIMIT_S, f"cold start replayed: enable time {t_enable * 1e6:.1f} us over 200 us "
                                      f"(long after reset {figures['cold_start_us']}, "
                                      f"after reset {figures['cold_start_after_reset_us']})")
    check(not bench.violations, "; ".join(bench.violations[:3]))


async def replay_on_bench(steps, bench):
    """integration/nowvane_sequences.py's steps on the host port, the model holding the temperature."""
    ops = sequences.operations(steps)
    word = None
    try:
        while True:
            op = ops.send(word)
            word = None
            if op[0] == "write":
                await bench.write(op[1], op[2])
            elif op[0] == "read":
                word = await bench.read(op[1])
            elif op[0] == "wait_us":
                await bench.wait(op[1] * 1e-6)
            else:
                bench.set_temp(op[1])
    except StopIteration as done:
        return done.value
    except sequences.SequenceError as error:
        raise CaseFailure(f"register sequence: {error}") from None


@case
async def register_sequences(dut, figures):
    bench = Bench(dut, PARAMS)
    await bench.start()
    codes = await replay_on_bench(sequences.production_calibration(), bench)
    figures.update(codes)
    await replay_on_bench(sequences.off(), bench)
    await replay_on_bench(sequences.cold_start(codes), bench)
    figures["f_mhz"] = round(await settled_frequency(bench, "cold start with the stored codes") / 1e6, 4)
    # A RUN written before the falling edge ahead of the bound's edge after HOLD's rise keeps
    # V_CNTRL. STATUS shows standby within a bus cycle or two of that rise, and a poll and a write
    # take 6 us more.
    last_keep_us = (short_standby(dut) - 0.5) * REF_S * 1e6
    keep_us, restart_us = int((last_keep_us - 8) // 10 * 10), math.ceil(last_keep_us)
    figures.update(keep_us=keep_us, restart_us=restart_us)
    for standby_us, restart in ((0, False), (10, False), (keep_us, False), (restart_us, True), (1000, True)):
        t_write = bench.time_s()
        await replay_on_bench(sequences.standby_and_back(standby_us), bench)
        preset = any(o["preset"] for o in outputs_by_cycle(bench, t_write))
        check(preset == restart, f"standby of {standby_us} us: PRESET {'missing' if restart else 'raised'} on wake")
    words = await replay_on_bench(sequences.read_status(), bench)
    figures.update(words)
    check(words["status"] & sequences.STATE == sequences.STATE_RUN, f"STATUS {words['status']:#x} not in run")
    await replay_on_bench(sequences.off(), bench)
    check(not bench.violations, "; ".join(bench.violations[:3]))


def outputs_by_cycle(bench, t_s):
    """The outputs of every reference cycle from t_s on, from the changes the bench recorded."""
    steps = bench.steps_after(t_s)
    before = [outputs for cycle, t, outputs in bench.history if t < t_s]
    current = before[-1] if before else None
    first = steps[0][0] if steps else bench.cycle
    changes = dict(steps)
    cycles = []
    for cycle in range(first, bench.cycle):
        current = changes.get(cycle, current)
        cycles.append(current)
    return cycles


def distinct_enables(cycles):
    sets = []
    for outputs in cycles:
        if not sets or sets[-1] != set(enables(outputs)):
            sets.append(set(enables(outputs)))
    return sets


def show(sets):
    return "; ".join("+".join(sorted(s)) or "-" for s in sets)


async def wait_level(bench, name, value):
    """Wait for an output to settle at a level after a clk_ref edge. Edge triggers on the outputs
    are avoided because Icarus shows a zero-width pulse when a flop takes its default and its case
    value in one step."""
    while True:
        await RisingEdge(bench.dut.clk_ref)
        await Timer(1, "ns")
        if int(getattr(bench.dut, name).value) == value:
            return


async def standby_then_run(bench):
    """STANDBY, then RUN written just after HOLD's rise. A RUN written right after STANDBY would
    reach the sequencer in STOP_OUT and return it to run without a standby."""
    await bench.ctrl(STANDBY)
    await wait_level(bench, "hold", 1)
    await bench.ctrl(RUN)


async def stop_after_write(bench, what, t_write, expected, state):
    """Sixteen reference cycles after a stop, the enables must have passed through the expected sets
    without EN_OUT, and STATUS must show the state the mode asks for."""
    await bench.wait(16 * REF_S)
    sets = distinct_enables(outputs_by_cycle(bench, t_write))
    check(not any("en_out" in s for s in sets), f"{what}: EN_OUT rose after the stop ({show(sets)})")
    check(sets == [set(e) for e in expected], f"{what}: enables {show(sets)}, expected "
                                              f"{show([set(e) for e in expected])}")
    status = await bench.wait_status(lambda s: s["state"] == state, 0.001, f"{what}: final state")
    check_clean(status, what)


async def restart_cut_short(bench, mode, cycles_after_stop):
    """A wake that finds no count restarts through PRESET, and the mode is written so that it
    reaches the sequencer in UP_VI, or a chosen number of cycles later. Returns the time from which
    the enables are compared, cycles_after_stop edges after EN_OUT's fall."""
    dut = bench.dut
    await bench.cold_start()

    async def stop_divider_with_ring():
        await wait_level(bench, "en_ring", 0)
        dut.div_stop.value = 1

    cocotb.start_soon(stop_divider_with_ring())
    await standby_then_run(bench)
    await bench.wait_outputs(lambda o: o["en_out"], 0.001, "EN_OUT after the wake")
    await wait_level(bench, "en_out", 0)
    for _ in range(cycles_after_stop):
        await RisingEdge(dut.clk_ref)
    await Timer(1, "us")
    t_from = bench.time_s()

    # The restart passes OFF and enters UP_VI on the second edge, and a write just after an edge
    # reaches the sequencer at the next one.
    for _ in range(2):
        await RisingEdge(dut.clk_ref)
    await bench.ctrl(mode)
    return t_from


async def wake_then(bench, mode):
    """Run to a short standby and back, then the given mode. WAKE_VI follows at the second edge
    after HOLD's rise and WAKE_RING at the fourth, so the mode, written just after the fourth,
    reaches the sequencer in WAKE_RING."""
    await standby_then_run(bench)
    for _ in range(4):
        await RisingEdge(bench.dut.clk_ref)
    await bench.ctrl(mode)


async def start_then(bench, mode):
    await bench.ctrl(RUN)
    await wait_level(bench, "en_vi", 1)
    for _ in range(2):
        await RisingEdge(bench.dut.clk_ref)
    await bench.ctrl(mode)


@case
async def stop_during_start(dut, figures):
    bench = Bench(dut, PARAMS)
    await bench.start()
    await bench.set_codes(references())
    vi, amp, ring = ("en_vi", "preset"), ("en_vi", "en_amp", "preset"), ("en_vi", "en_amp", "en_ring")

    # OFF and STANDBY written just after the second edge from EN_VI's rise reach the sequencer at
    # the next edge, in UP_RING.
    t_write = bench.time_s()
    await start_then(bench, OFF)
    await stop_after_write(bench, "off during a start", t_write, [vi, amp, ring, ("preset",)], 0)

    t_write = bench.time_s()
    await start_then(bench, STANDBY)
    await stop_after_write(bench, "standby during a start", t_write,
                           [vi, amp, ring, ring + ("hold",), ("hold",)], 4)

    wake = [ring, ring + ("hold",), ("hold",), ("en_vi", "hold"), ("en_vi", "en_amp", "hold"), ring]
    await bench.cold_start()
    t_write = bench.time_s()
    await wake_then(bench, STANDBY)
    await stop_after_write(bench, "standby during a wake", t_write, wake + [ring + ("hold",), ("hold",)], 4)

    await bench.cold_start()
    t_write = bench.time_s()
    await wake_then(bench, OFF)
    await stop_after_write(bench, "off during a wake", t_write, wake + [("preset",)], 0)

    # Off stops a restart in UP_VI or UP_AMP before EN_RING, and standby lets it reach EN_RING.
    t_write = await restart_cut_short(bench, OFF, 0)
    await stop_after_write(bench, "off in UP_VI of a restart", t_write, [("preset",), vi, ("preset",)], 0)
    dut.div_stop.value = 0
    t_write = await restart_cut_short(bench, OFF, 1)
    await stop_after_write(bench, "off in UP_AMP of a restart", t_write, [vi, amp, ("preset",)], 0)
    dut.div_stop.value = 0
    t_write = await restart_cut_short(bench, STANDBY, 0)
    await stop_after_write(bench, "standby in UP_VI of a restart", t_write,
                           [("preset",), vi, amp, ring, ring + ("hold",), ("hold",)], 4)
    dut.div_stop.value = 0
    check(not bench.violations, "; ".join(bench.violations[:3]))


@case
async def codes_after_abort(dut, figures):
    bench = Bench(dut, PARAMS)
    await bench.start()
    reference = references()
    await bench.set_codes(reference)
    written = {"band": (reference["band"] + 1) % 4, "rn": (reference["rn"] + 64) % 256,
               "cs": (reference["cs"] + 32) % 128, "rp": (reference["rp"] + 8) % 32}

    # BAND, RN, CS and RP written during a command are dropped, and the mode change that aborts
    # the command restores the codes from before it. C_S moves R_P to its mid code as it starts.
    for command, stop, state in ((CMD_CS, STANDBY, 4), (CMD_CS, OFF, 0), (CMD_RP, STANDBY, 4), (CMD_RP, OFF, 0)):
        await bench.ctrl(RUN)
        await bench.wait_status(lambda s: s["state"] == 2, 0.004, "run")
        await bench.ctrl(RUN, command)
        await bench.wait_status(lambda s: s["state"] == 5, 0.001, "calibration")
        await bench.wait(20 * REF_S)
        await bench.set_codes(written)
        await bench.ctrl(stop)
        await bench.wait_status(lambda s: s["state"] == state and not s["busy"], 0.001, "end of the abort")
        await bench.wait(4 * REF_S)
        codes = await bench.codes()
        carried = {name: bench.outputs[name] for name in CODES}
        figures[f"codes_after_{command}_{'standby' if stop == STANDBY else 'off'}"] = codes
        check(carried == {name: reference[name] for name in carried},
              f"command {command}: outputs {carried} after the abort, codes before the command {reference}")
        check(codes == carried,
              f"command {command}: registers read {codes} after the abort, outputs carry {carried}")

    # A write after the abort reaches the registers and the outputs alike.
    await bench.set_codes(written)
    codes = await bench.codes()
    carried = {name: bench.outputs[name] for name in CODES}
    check(codes == written and carried == written, f"write after the abort: registers {codes}, outputs {carried}")


async def command_without_counts(bench, what, rn):
    """Command 3 with no counts of command 2 to use stops at once with err_range and moves no code."""
    t_write = bench.time_s()
    status = await bench.run_command(CMD_TC_SECOND)
    t_end = bench.time_s()
    codes = await bench.codes()
    moved = sorted({o["rn"] for o in outputs_by_cycle(bench, t_write)} - {rn})
    duration_ms = (t_end - t_write) * 1e3
    check(status["err_range"], f"{what}: no err_range ({status}), {duration_ms:.1f} ms, R_N trial codes {moved}")
    check(not moved, f"{what}: R_N moved to {moved} in {duration_ms:.1f} ms")
    check(codes["rn"] == rn, f"{what}: RN reads {codes['rn']}, {rn} before the command")
    return round(duration_ms, 2)


@case
async def tc_second_repeated(dut, figures):
    reference = references()
    bench = Bench(dut, PARAMS)
    await bench.start()
    await bench.set_codes(reference)
    await bench.ctrl(RUN)
    await bench.wait_status(lambda s: s["state"] == 2, 0.002, "run")
    figures["ms_without_first"] = await command_without_counts(bench, "command 3 before command 2",
                                                               reference["rn"])

    status = await tc_trim(bench, "command 2 at 0 C")
    rn = (await bench.codes())["rn"]
    figures["rn"] = rn
    check(not status["err_range"] and not status["err_div"], f"command 3 at 85 C: {status}")

    # The first command 3 has used up the counts of command 2.
    figures["ms_repeated"] = await command_without_counts(bench, "command 3 repeated", rn)
    figures["ms_repeated_again"] = await command_without_counts(bench, "command 3 repeated again", rn)

    # A command 2 cut short by standby leaves no counts either.
    bench.set_temp(0.0)
    await bench.wait(1e-3)
    await bench.ctrl(RUN, CMD_TC_FIRST)
    await bench.wait_status(lambda s: s["state"] == 5, 0.001, "command 2")
    await bench.wait(0.02)
    await bench.ctrl(STANDBY)
    await bench.wait_status(lambda s: s["state"] == 4 and not s["busy"], 0.001, "standby")
    await bench.ctrl(RUN)
    await bench.wait_status(lambda s: s["state"] == 2, 0.004, "run")
    figures["ms_after_abort"] = await command_without_counts(bench, "command 3 after an aborted command 2", rn)


@case
async def standby_from_port(dut, figures):
    bench = Bench(dut, PARAMS)
    await bench.start()
    await bench.set_codes(references())
    await bench.cold_start()
    t_write = bench.time_s()
    await replay_on_bench(sequences.standby_and_back(0), bench)
    cycles = outputs_by_cycle(bench, t_write)
    sets = distinct_enables(cycles)
    full = ("en_vi", "en_amp", "en_ring")
    expected = [set(e) for e in [full, full + ("hold",), ("hold",), ("en_vi", "hold"),
                                 ("en_vi", "en_amp", "hold"), full, full + ("en_out",)]]
    check(sets == expected, f"standby_and_back(0): enables {show(sets)}, expected {show(expected)}")

    # From HOLD's rise until EN_RING rises
    rise = next(k for k, o in enumerate(cycles) if o["hold"])
    ring = next(k for k, o in enumerate(cycles) if k > rise and o["en_ring"] and not o["hold"])
    check(all(o["hold"] and not o["preset"] for o in cycles[rise:ring]),
          f"HOLD low or PRESET high between HOLD's rise and EN_RING ({show(distinct_enables(cycles[rise:ring]))})")
    figures["hold_cycles"] = hold_cycles(cycles)
    figures["hold_us"] = round(figures["hold_cycles"] * REF_S * 1e6, 1)
    check(figures["hold_cycles"] <= short_standby(dut) + 2,
          f"HOLD high for {figures['hold_cycles']} cycles, the bound allows {short_standby(dut) + 2}")
    check(not bench.violations, "; ".join(bench.violations[:3]))


def hold_cycles(cycles):
    return sum(1 for outputs in cycles if outputs["hold"])


def short_standby(dut):
    """The RTL's bound on the standby that keeps V_CNTRL, in reference cycles from HOLD's rise."""
    return int(dut.dut.sequence_control.SHORT_STANDBY.value)


async def wake_at(bench, arrival):
    """STANDBY, then a RUN written so that it reaches the sequencer at the given clk_ref edge after
    HOLD's rise. Returns the outputs of every cycle from the STANDBY write on."""
    t_write = bench.time_s()
    await bench.ctrl(STANDBY)
    await wait_level(bench, "hold", 1)
    for _ in range(arrival - 1):
        await RisingEdge(bench.dut.clk_ref)
    await bench.ctrl(RUN)
    status = await bench.wait_status(lambda s: s["state"] == 2 and s["settled"], 0.004, "settled after the wake")
    check_clean(status, f"wake {arrival} cycles after HOLD's rise")
    return outputs_by_cycle(bench, t_write)


@case
async def standby_bound(dut, figures):
    """RUN arriving at the last cycle that keeps V_CNTRL, and one cycle later."""
    bench = Bench(dut, PARAMS)
    await bench.start()
    await bench.set_codes(references())
    await bench.cold_start()
    bound = short_standby(dut)
    figures["short_standby"] = bound
    full = ("en_vi", "en_amp", "en_ring")
    kept = [("en_vi", "hold"), ("en_vi", "en_amp", "hold")]
    restart = [("en_vi", "preset"), ("en_vi", "en_amp", "preset")]
    for arrival, wake, name in ((bound, kept, "kept"), (bound + 1, restart, "restart")):
        cycles = await wake_at(bench, arrival)
        sets = distinct_enables(cycles)
        expected = [set(e) for e in [full, full + ("hold",), ("hold",)] + wake + [full, full + ("en_out",)]]
        check(sets == expected, f"RUN at cycle {arrival} after HOLD's rise: enables {show(sets)}, "
                                f"expected {show(expected)}")
        # HOLD stays high through WAKE_VI and WAKE_AMP on the short wake, and falls with the
        # enables as the restart begins.
        figures[f"hold_cycles_{name}"] = hold_cycles(cycles)
        expected_hold = arrival + 2 if name == "kept" else arrival
        check(figures[f"hold_cycles_{name}"] == expected_hold,
              f"RUN meant for cycle {arrival} after HOLD's rise: HOLD high {figures[f'hold_cycles_{name}']} "
              f"cycles, expected {expected_hold}")
        if name == "kept":
            check(not any(o["preset"] for o in cycles), f"PRESET on the wake at cycle {arrival}")
    check(not bench.violations, "; ".join(bench.violations[:3]))


async def running_on(dut, codes):
    """A bench in run on the given codes, and the time at which it got there."""
    bench = Bench(dut, PARAMS)
    await bench.start()
    await bench.set_codes(codes)
    await bench.ctrl(RUN)
    await bench.wait_status(lambda s: s["state"] == 2, 0.002, "run")
    return bench, bench.time_s()


@case
async def rp_beyond_range(dut, figures):
    """C_S four codes off its trim puts 64 MHz beyond the R_P range, so err_range and R_P as it was."""
    reference = references()
    cs = reference["cs"] + 4 if reference["cs"] <= 123 else reference["cs"] - 4
    start = {name: reference[name] for name in CODES} | {"cs": cs, "rp": 20}
    ends = [lock_frequency(PARAMS, start["band"], start["rn"], cs, 27.0, rp=rp) for rp in (0, 31)]
    figures["f_rp0_pct"], figures["f_rp31_pct"] = (round(relative_error(f, F_FINE) * 100, 3) for f in ends)
    check(all(abs(relative_error(f, F_FINE)) > 2 * FINE_TOLERANCE for f in ends)
          and (ends[0] > F_FINE) == (ends[1] > F_FINE), "set-up: 64 MHz lies inside the R_P range")
    bench, t_write = await running_on(dut, start)
    status = await bench.run_command(CMD_RP)
    figures["count_rp"] = await bench.read(COUNT)
    codes = await bench.codes()
    trials = sorted({o["rp"] for o in outputs_by_cycle(bench, t_write)})
    figures["trial_codes"] = trials
    check(len(trials) > 2, f"R_P search tried only {trials}")
    check(status["err_range"], f"no err_range with 64 MHz beyond the R_P range: {status}")
    check(codes == start and bench.outputs["rp"] == start["rp"],
          f"codes {codes}, outputs R_P {bench.outputs['rp']} after the failed search, {start} before")
    check(not bench.violations, "; ".join(bench.violations[:3]))


async def retention(bench, codes, temp_c, figures):
    """A standby of RETENTION_S with the host port idle, the model's die moved to temp_c half way
    through, then RUN at the worst clk_ref phase and the first count. Returns the ring frequency and
    the count before and after."""
    dut = bench.dut
    f_before = bench.ring_frequency()
    count_before = await bench.read(COUNT)
    ctrl_before = await bench.read(0)

    await bench.ctrl(STANDBY)
    await bench.wait_status(lambda s: s["state"] == 4 and not s["busy"], 0.001, "standby")
    await wait_level(bench, "en_vi", 0)

    # Icarus spends about 35 s on a second of the 4 MHz bus clock, so the host stops it between
    # the first and last 5 ms, as a host asleep would. clk_ref runs throughout.
    dut.watch.value = 1
    await bench.wait(BUS_AWAKE_S)
    await FallingEdge(dut.clk_bus)
    dut.bus_on.value = 0
    await bench.wait(RETENTION_S / 2 - BUS_AWAKE_S)
    bench.set_temp(temp_c)
    await bench.wait(RETENTION_S / 2 - BUS_AWAKE_S)
    dut.bus_on.value = 1
    await bench.wait(BUS_AWAKE_S)
    dut.watch.value = 0
    figures["watched_cycles"] = int(dut.watch_cycles.value)
    figures["changed_cycles"] = int(dut.watch_changes.value)
    check(figures["watched_cycles"] >= RETENTION_S * REF_HZ - 2,
          f"standby watched for {figures['watched_cycles']} reference cycles")
    check(figures["changed_cycles"] == 0,
          f"codes or enables moved in {figures['changed_cycles']} cycles of the standby")
    status = await bench.status()
    check(status["state"] == 4 and not status["busy"] and not (status["err_ref"] or status["err_div"]),
          f"STATUS after the standby: {status}")
    check(await bench.codes() == codes, f"registers after the standby: {await bench.codes()}, {codes} before")

    # WAKE
    bench.first_en_out_s = None
    bench.keep_trace = True
    bench.model.trace.clear()
    t_write = await write_at_worst_phase(bench, RUN)
    await bench.wait(400e-6)
    t_enable, f_after = enable_time(bench, t_write, bench.time_s())
    after_out = [f for t, f, _ in bench.model.trace if t >= bench.first_en_out_s]
    bench.keep_trace = False
    figures["t_enable_us"] = round(t_enable * 1e6, 1)
    figures["t_en_out_us"] = round((bench.first_en_out_s - t_write) * 1e6, 1)
    worst = max(abs(f / f_after - 1) for f in after_out)
    figures["worst_after_en_out_pct"] = round(worst * 100, 3)
    check(t_enable <= ENABLE_LIMIT_S, f"wake to within 0.5% in {t_enable * 1e6:.1f} us, over 200 us")
    check(worst <= 0.005, f"CLK_OUT ran {worst * 100:.2f}% from its final frequency after EN_OUT rose")

    # FIRST COUNT, NO COMMAND, CODES HELD
    status = await bench.wait_status(lambda s: s["state"] == 2 and (s["settled"] or s["out_of_range"]),
                                     24 * REF_S, "first count after the wake")
    count_after = await bench.read(COUNT)
    wake_cycles = outputs_by_cycle(bench, t_write)
    check(all({name: o[name] for name in CODES} == codes for o in wake_cycles),
          f"codes moved after the wake: {sorted({o['rp'] for o in wake_cycles})}")
    check(not status["busy"] and not (status["err_ref"] or status["err_range"] or status["err_div"]),
          f"STATUS after the wake: {status}")
    check(await bench.codes() == codes and await bench.read(0) == ctrl_before,
          f"registers after the wake: {await bench.codes()}, {codes} before")
    check(not any(o["preset"] and o["en_ring"] for o in wake_cycles), "a band search ran after the wake")
    figures["f_mhz"] = round(f_after / 1e6, 4)
    figures["count"] = count_after
    return status, f_before, f_after, count_before, count_after


@case(timeout_ms=RETENTION_TIMEOUT_MS)
async def standby_retention(dut, figures):
    """After calibration, a standby of a second at 27 C, and then one with the die moved to 85 C.
    The second wake must stay within the TC's bound of the first without a new trim."""
    bench = Bench(dut, PARAMS)
    await bench.start()
    codes, status = await calibrate_all(bench, {})
    check_clean(status, "calibration before the standby")
    figures["codes"] = codes
    await bench.wait(20 * REF_S)

    cold = {}
    status, f_before, f_after, _, count_27 = await retention(bench, codes, 27.0, cold)
    figures["at_27c"] = cold
    check(status["settled"], f"first count after the wake {count_27}, not settled: {status}")
    check(abs(f_after / f_before - 1) <= FINE_TOLERANCE,
          f"ring at {f_after / 1e6:.4f} MHz after the wake, {f_before / 1e6:.4f} MHz before")

    hot = {}
    status, f_27, f_85, count_27, count_85 = await retention(bench, codes, 85.0, hot)
    figures["to_85c"] = hot
    bound = TC_LIMIT * (85.0 - 27.0)
    hot["shift_pct"] = round((f_85 / f_27 - 1) * 100, 3)
    hot["bound_pct"] = round(bound * 100, 3)
    check(abs(f_85 / f_27 - 1) <= bound,
          f"ring moved {hot['shift_pct']:+.3f}% over the standby to 85 C, the TC allows {hot['bound_pct']}%")
    check(abs(count_85 - count_27) <= count_27 * bound + 1,
          f"first count after the wake at 85 C {count_85}, {count_27} before the standby")
    check(bench.edges_before_en_out == 0, "CLK_OUT edges before EN_OUT")
    check(not bench.violations, "; ".join(bench.violations[:3]))


@case
async def standby_in_calibration(dut, figures):
    """STANDBY and then RUN written during the R_P search: the command ends as an abort does."""
    reference = references()
    start = {name: reference[name] for name in CODES} | {"rp": 20}
    bench, t_write = await running_on(dut, start)
    await bench.ctrl(RUN, CMD_RP)
    await bench.wait_status(lambda s: s["state"] == 5, 0.001, "calibration")
    await bench.wait(150 * REF_S)
    trials = sorted({o["rp"] for o in outputs_by_cycle(bench, t_write)})
    check(len(trials) > 1, f"no trial code before the standby ({trials})")
    await bench.write(RP, 3)
    await bench.ctrl(STANDBY)
    await bench.wait_status(lambda s: s["state"] == 4 and not s["busy"], 0.001, "standby")
    t_wake = bench.time_s()
    await bench.ctrl(RUN)
    status = await bench.wait_status(lambda s: s["state"] == 2 and s["settled"], 0.004, "settled after the wake")
    await bench.wait(300 * REF_S)
    status = await bench.status()
    codes = await bench.codes()
    after = sorted({o["rp"] for o in outputs_by_cycle(bench, t_wake)})
    figures.update(trials=trials, codes=codes, rp_after_wake=after)
    check_clean(status, "wake after the aborted search")
    check(not status["busy"] and status["state"] == 2, f"STATUS after the wake: {status}")
    check(codes == start and bench.outputs["rp"] == start["rp"],
          f"registers {codes}, R_P output {bench.outputs['rp']} after the abort, {start} before the command")
    check(after == [start["rp"]], f"R_P moved to {after} after the wake, so the search went on")
    check(not bench.violations, "; ".join(bench.violations[:3]))


# CALIBRATE COMMAND
@cocotb.test(timeout_time=600, timeout_unit="ms", skip=CODES_OUT is None)
async def calibrate(dut):
    figures = {}
    bench = Bench(dut, PARAMS)
    await bench.start()
    codes, status = await calibrate_all(bench, figures)
    await measure_enable(bench, figures)
    t_run_alone = figures["t_enable_us"]
    await measure_cold_start_enable(bench, codes, figures)
    figures["t_enable_us"] = max(t_run_alone, figures["t_cold_start_us"])
    out = {"band": codes["band"], "rn": codes["rn"], "cs": codes["cs"], "rp": codes["rp"],
           "settled": status["settled"], "out_of_range": status["out_of_range"],
           "err_ref": status["err_ref"], "err_range": status["err_range"], "err_div": status["err_div"],
           "count": figures["count"], "count_error": figures["count"] - TARGET,
           "count_band": figures["count_band"], "count_tc": figures["count_tc"],
           "count_rp": figures["count_rp"],
           "f_mhz": round(bench.ring_frequency() / 1e6, 4), "t_enable_us": figures["t_enable_us"],
           "t_run_alone_us": t_run_alone, "t_en_out_us": figures["t_en_out_us"],
           "t_cold_start_us": max(figures["cold_start_us"]),
           "t_cold_start_after_reset_us": max(figures["cold_start_after_reset_us"])}
    with open(CODES_OUT, "w") as handle:
        json.dump(out, handle, indent=1)
