import copy
import functools
import json
import os
import time

import cocotb
from cocotb.triggers import RisingEdge, Timer

from harness_bench import (CMD_BAND, CMD_CS, CMD_TC_FIRST, CMD_TC_SECOND, COUNT, F_TARGET, OFF, REF_S,
                           RUN, SETTLED, STANDBY, TARGET, Bench, CaseFailure, check, describe, enables,
                           lock_frequency, reference_codes, relative_error)
from integration import nowvane_sequences as sequences
from model import load_params

CORNER = os.environ.get("NOWVANE_CORNER", "tt")
RESULTS = os.environ.get("NOWVANE_RESULTS")
CODES_OUT = os.environ.get("NOWVANE_CODES")
ENABLE_LIMIT_S = 200e-6
SHORT_STANDBY = 5                       # RUN arriving by this cycle of STANDBY keeps V_CNTRL
CASE_TIMEOUT_MS = 400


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


def case(body):
    """A bench case: its verdict and reason go to the results file, and a failure fails the test."""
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
    return cocotb.test(timeout_time=CASE_TIMEOUT_MS, timeout_unit="ms")(run)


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
    """The CTRL write lands just after a clk_ref edge, so the synchroniser waits a whole cycle."""
    await RisingEdge(bench.dut.clk_ref)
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
    """Cold start, band at 27 C, TC trim at 0 and 85 C, C_S at 27 C."""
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
    codes = await bench.codes()
    figures.update(codes)
    status = await bench.wait_status(lambda s: s["state"] == 2 and s["settled"], 0.004, "settled after C_S")
    figures["count"] = await bench.read(COUNT)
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
    await bench.ctrl(STANDBY)
    await bench.ctrl(RUN)
    await bench.wait_outputs(lambda o: o["hold"], 0.001, "HOLD")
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
    await bench.ctrl(STANDBY)
    await bench.ctrl(RUN)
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
    for standby_us, restart in ((0, False), (10, False), (1000, True)):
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
    reaches the sequencer in UP_VI, or a chosen number of cycles later."""
    dut = bench.dut
    await bench.cold_start()

    async def stop_divider_with_ring():
        await wait_level(bench, "en_ring", 0)
        dut.div_stop.value = 1

    cocotb.start_soon(stop_divider_with_ring())
    await bench.ctrl(STANDBY)
    await bench.ctrl(RUN)
    await bench.wait_outputs(lambda o: o["hold"], 0.001, "HOLD")
    await bench.wait_outputs(lambda o: o["en_out"], 0.001, "EN_OUT after the wake")
    await wait_level(bench, "en_out", 0)
    for _ in range(cycles_after_stop):
        await RisingEdge(dut.clk_ref)
    await bench.ctrl(mode)
    return bench.last_write_s


async def wake_then(bench, mode):
    """Run to a short standby and back, then the given mode. A CTRL write made while the one before
    is still crossing waits for its handshake, so each write here reaches the sequencer three
    reference cycles after the one before, and the last one finds the wake in WAKE_RING."""
    await bench.ctrl(STANDBY)
    await bench.ctrl(RUN)
    await wait_level(bench, "en_out", 0)
    await RisingEdge(bench.dut.clk_ref)
    await bench.ctrl(mode)


@case
async def stop_during_start(dut, figures):
    bench = Bench(dut, PARAMS)
    await bench.start()
    await bench.set_codes(references())
    vi, amp, ring = ("en_vi", "preset"), ("en_vi", "en_amp", "preset"), ("en_vi", "en_amp", "en_ring")

    # The second CTRL write waits for the first one's handshake, so it reaches the sequencer three
    # reference cycles later, in UP_RING.
    t_write = bench.time_s()
    await bench.ctrl(RUN)
    await bench.ctrl(OFF)
    await stop_after_write(bench, "off during a start", t_write, [vi, amp, ring, ("preset",)], 0)

    t_write = bench.time_s()
    await bench.ctrl(RUN)
    await bench.ctrl(STANDBY)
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
               "cs": (reference["cs"] + 32) % 128}

    # BAND, RN and CS written during a command are dropped, and the mode change that aborts the
    # command restores the codes from before it.
    for stop, state in ((STANDBY, 4), (OFF, 0)):
        await bench.ctrl(RUN)
        await bench.wait_status(lambda s: s["state"] == 2, 0.004, "run")
        await bench.ctrl(RUN, CMD_CS)
        await bench.wait_status(lambda s: s["state"] == 5, 0.001, "calibration")
        await bench.wait(20 * REF_S)
        await bench.set_codes(written)
        await bench.ctrl(stop)
        await bench.wait_status(lambda s: s["state"] == state and not s["busy"], 0.001, "end of the abort")
        await bench.wait(4 * REF_S)
        codes = await bench.codes()
        carried = {name: bench.outputs[name] for name in ("band", "rn", "cs")}
        figures[f"codes_after_{'standby' if stop == STANDBY else 'off'}"] = codes
        check(carried == {name: reference[name] for name in carried},
              f"outputs {carried} after the abort, codes before the command {reference}")
        check(codes == carried, f"registers read {codes} after the abort, outputs carry {carried}")

    # A write after the abort reaches the registers and the outputs alike.
    await bench.set_codes(written)
    codes = await bench.codes()
    carried = {name: bench.outputs[name] for name in ("band", "rn", "cs")}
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


def hold_only_cycles(cycles):
    return sum(1 for outputs in cycles if set(enables(outputs)) == {"hold"})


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

    # From STANDBY's entry until EN_RING rises
    entry = next(k for k, o in enumerate(cycles) if set(enables(o)) == {"hold"})
    ring = next(k for k, o in enumerate(cycles) if k > entry and o["en_ring"])
    check(all(o["hold"] and not o["preset"] for o in cycles[entry:ring]),
          f"HOLD low or PRESET high between STANDBY and EN_RING ({show(distinct_enables(cycles[entry:ring]))})")
    figures["standby_cycles"] = hold_only_cycles(cycles)
    figures["hold_us"] = round((ring - entry) * REF_S * 1e6, 1)
    check(not bench.violations, "; ".join(bench.violations[:3]))


async def wake_at(bench, arrival):
    """STANDBY, then a RUN written so that it reaches the sequencer at the given clk_ref edge after
    STANDBY's entry. Returns the outputs of every cycle from the STANDBY write on."""
    t_write = bench.time_s()
    await bench.ctrl(STANDBY)
    await wait_level(bench, "en_vi", 0)
    for _ in range(arrival - 3):
        await RisingEdge(bench.dut.clk_ref)
    await bench.ctrl(RUN)
    status = await bench.wait_status(lambda s: s["state"] == 2 and s["settled"], 0.004, "settled after the wake")
    check_clean(status, f"wake {arrival} cycles after STANDBY")
    return outputs_by_cycle(bench, t_write)


@case
async def standby_bound(dut, figures):
    bench = Bench(dut, PARAMS)
    await bench.start()
    await bench.set_codes(references())
    await bench.cold_start()
    full = ("en_vi", "en_amp", "en_ring")
    kept = [("en_vi", "hold"), ("en_vi", "en_amp", "hold")]
    restart = [("en_vi", "preset"), ("en_vi", "en_amp", "preset")]
    for arrival, wake, name in ((SHORT_STANDBY, kept, "kept"), (SHORT_STANDBY + 1, restart, "restart")):
        cycles = await wake_at(bench, arrival)
        sets = distinct_enables(cycles)
        expected = [set(e) for e in [full, full + ("hold",), ("hold",)] + wake + [full, full + ("en_out",)]]
        check(sets == expected, f"RUN at cycle {arrival} of STANDBY: enables {show(sets)}, expected {show(expected)}")
        figures[f"standby_cycles_{name}"] = hold_only_cycles(cycles)
        check(figures[f"standby_cycles_{name}"] == arrival,
              f"RUN meant for cycle {arrival} of STANDBY came at {figures[f'standby_cycles_{name}']}")
    check(not bench.violations, "; ".join(bench.violations[:3]))


# CALIBRATE COMMAND
@cocotb.test(timeout_time=600, timeout_unit="ms", skip=CODES_OUT is None)
async def calibrate(dut):
    figures = {}
    bench = Bench(dut, PARAMS)
    await bench.start()
    codes, status = await calibrate_all(bench, figures)
    await measure_enable(bench, figures)
    out = {"band": codes["band"], "rn": codes["rn"], "cs": codes["cs"],
           "settled": status["settled"], "out_of_range": status["out_of_range"],
           "err_ref": status["err_ref"], "err_range": status["err_range"], "err_div": status["err_div"],
           "count": figures["count"], "count_error": figures["count"] - TARGET,
           "count_band": figures["count_band"], "count_tc": figures["count_tc"],
           "f_mhz": round(bench.ring_frequency() / 1e6, 4), "t_enable_us": figures["t_enable_us"],
           "t_en_out_us": figures["t_en_out_us"]}
    with open(CODES_OUT, "w") as handle:
        json.dump(out, handle, indent=1)
