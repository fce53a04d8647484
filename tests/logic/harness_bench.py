import math

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, First, RisingEdge, Timer, ValueChange

from model import LoopModel

# CLOCKS
REF_HZ = 32768
REF_FS = 30517578125                    # 1/32768 s exactly
SUBSTEPS = 5                            # model updates per reference cycle
SUBSTEP_FS = REF_FS // SUBSTEPS         # 6.1035 us, exact in fs
REF_S = REF_FS * 1e-15
GATED_CYCLES = 64                       # longest model step while the ring is gated

# COUNTS
TARGET = 1953
F_TARGET = TARGET * REF_HZ              # ring frequency that counts exactly 1,953 in 16 cycles
F_FINE = 64e6                           # the R_P search's target, 31,250 in 256 cycles
SETTLED = 9
WAKE_RANGE = 586

# REGISTERS
CTRL, BAND, RN, CS, STATUS, COUNT, RP = range(7)
OFF, STANDBY, RUN = 0, 1, 2
CMD_BAND, CMD_TC_FIRST, CMD_TC_SECOND, CMD_CS, CMD_RP = 1, 2, 3, 4, 5
RP_MID = 16
LIMIT = 6
STATE_NAMES = {0: "off", 1: "start-up", 2: "run", 3: "stopping", 4: "standby", 5: "calibration",
               6: "waking", 7: "?"}

ENABLES = ("en_vi", "en_amp", "preset", "hold", "en_ring", "en_out")
CODES = ("band", "rn", "cs", "rp")
COMMAND_TIMEOUT_S = {CMD_BAND: 0.005, CMD_TC_FIRST: 0.080, CMD_TC_SECOND: 0.080, CMD_CS: 0.012,
                     CMD_RP: 0.045}


class CaseFailure(Exception):
    pass


def check(condition, reason):
    if not condition:
        raise CaseFailure(reason)


def now_fs():
    return int(get_sim_time("step"))


def decode_status(word):
    return {"state": word & 7, "settled": (word >> 3) & 1, "out_of_range": (word >> 4) & 1,
            "err_ref": (word >> 5) & 1, "err_range": (word >> 6) & 1, "err_div": (word >> 7) & 1,
            "busy": (word >> 8) & 1}


def one_hot_index(value):
    if value <= 0 or value & (value - 1):
        return None
    return value.bit_length() - 1


# MODEL-ONLY RUNS
def lock_frequency(params, band, rn, cs, temp_c, settle_s=300e-6, average_s=100e-6, rp=RP_MID):
    """Mean ring frequency of the model locked at these codes, started as the sequencer starts it."""
    model = LoopModel(params, temp_c=temp_c)
    model.set_inputs(en_vi=1, en_amp=1, preset=1, hold=0, en_ring=0, en_out=0, band=band, rn=rn, cs=cs,
                     rp=rp)
    model.advance_to(30e-6)
    model.set_inputs(en_ring=1)
    model.advance_to(60e-6)
    model.set_inputs(preset=0)
    model.advance_to(60e-6 + settle_s)
    model.trace.clear()
    model.advance_to(60e-6 + settle_s + average_s)
    freqs = [f for _, f, _ in model.trace]
    return sum(freqs) / len(freqs) if freqs else 0.0


def preset_frequency(params, band, temp_c):
    model = LoopModel(params, temp_c=temp_c)
    model.set_inputs(en_vi=1, en_amp=1, preset=1, hold=0, en_ring=1, en_out=0, band=band, rn=128, cs=64)
    model.advance_to(60e-6)
    return model.f_ring_hz


def reference_codes(params):
    """Codes found on the model alone, by the rules of calibration, to judge the logic's."""
    band = 0
    preset = {candidate: preset_frequency(params, candidate, 27.0) for candidate in (3, 2, 1, 0)}
    for candidate in (3, 2, 1, 0):
        if preset[candidate] >= F_TARGET:
            band = candidate
            break
    band_range = not any(abs(relative_error(f)) <= 0.3 for f in preset.values())

    cs_probe = 64

    def slope(rn):
        return lock_frequency(params, band, rn, cs_probe, 85.0) - lock_frequency(params, band, rn, cs_probe, 0.0)

    low, high = 0, 255
    slope_low, slope_high = slope(low), slope(high)
    if (slope_low > 0) == (slope_high > 0):
        rn = low if abs(slope_low) < abs(slope_high) else high
    else:
        while high - low > 1:
            middle = (low + high) // 2
            slope_middle = slope(middle)
            if (slope_middle > 0) == (slope_low > 0):
                low, slope_low = middle, slope_middle
            else:
                high, slope_high = middle, slope_middle
        rn = low if abs(slope_low) <= abs(slope_high) else high

    # C_S: frequency falls as the code rises
    low, high = 0, 127
    while high - low > 1:
        middle = (low + high) // 2
        if lock_frequency(params, band, rn, middle, 27.0) >= F_TARGET:
            low = middle
        else:
            high = middle
    f_low = lock_frequency(params, band, rn, low, 27.0)
    f_high = lock_frequency(params, band, rn, high, 27.0)
    cs = low if abs(f_low - F_TARGET) <= abs(f_high - F_TARGET) else high

    # R_P: the code nearest 64 MHz, from the law's ratios and then the loop at the codes either side
    f_mid = lock_frequency(params, band, rn, cs, 27.0)
    gain = params["rp_gain"]
    guess = min(range(32), key=lambda code: abs(f_mid * gain[code] - F_FINE))
    f_rp = {code: lock_frequency(params, band, rn, cs, 27.0, rp=code)
            for code in range(max(guess - 1, 0), min(guess + 2, 32))}
    rp = min(f_rp, key=lambda code: abs(f_rp[code] - F_FINE))
    return {"band": band, "rn": rn, "cs": cs, "rp": rp, "band_err_range": band_range,
            "rp_error": f_rp[rp] / F_FINE - 1}


class Bench:
    """The logic in its harness, with the model closing the loop through CLK_DIV."""

    def __init__(self, dut, params, temp_c=27.0):
        self.dut = dut
        self.model = LoopModel(params, temp_c=temp_c)
        self.history = []               # (reference cycle, t_s, outputs) at each change
        self.outputs = None
        self.cycle = 0
        self.t0 = 0
        self.keep_trace = False
        self.clk_out_edges = 0.0
        self.first_en_out_s = None
        self.edges_before_en_out = 0.0
        self.violations = []
        self.last_write_s = None
        self.command_ms = {}
        self.task = None

    # SET-UP
    async def start(self, ref_on=True):
        dut = self.dut
        dut.ref_on.value = 1 if ref_on else 0
        dut.div_stop.value = 0
        dut.div_half_ns.value = 0.0
        dut.div_rise_ns.value = 0.0
        dut.we.value = 0
        dut.addr.value = 0
        dut.wdata.value = 0
        dut.rst_n.value = 0
        await Timer(2, "us")
        dut.rst_n.value = 1
        if ref_on:
            await RisingEdge(dut.clk_ref)
        await Timer(1, "ns")
        self.t0 = now_fs()
        self.task = cocotb.start_soon(self._model_loop())
        await Timer(1, "ns")

    def time_s(self):
        return (now_fs() - self.t0) * 1e-15

    def read_outputs(self):
        dut = self.dut
        try:
            values = {name: int(getattr(dut, name).value) for name in ENABLES}
            values["band"] = int(dut.band.value)
            values["cs"] = int(dut.cs.value)
            values["rp"] = int(dut.rp.value)
            coarse = one_hot_index(int(dut.rnc.value))
            fine = one_hot_index(int(dut.rnf.value))
        except ValueError:
            self.violations.append(f"unknown output at {self.time_s() * 1e6:.1f} us")
            return self.outputs
        if coarse is None or fine is None:
            self.violations.append(f"RNC or RNF not one-hot at {self.time_s() * 1e6:.1f} us")
            return self.outputs
        values["rn"] = 16 * coarse + fine
        return values

    def _gated(self):
        outputs = self.outputs
        return outputs is not None and not (outputs["en_vi"] or outputs["en_amp"] or outputs["en_ring"])

    async def _model_loop(self):
        """The model steps every SUBSTEP_FS, on a grid that starts 1 ns after a clk_ref edge.

        While the V-I converter, the OTA and the ring are all off, nothing runs at the FVC rate and
        the model's stopped step is exact at any length. The loop then sleeps up to GATED_CYCLES
        reference cycles, or until the harness reports that an output moved, and takes up the grid
        again there. A standby of a second costs about 500 steps instead of 164,000."""
        dut = self.dut
        t_last = self.time_s()
        while True:
            t = self.time_s()
            running_before = self.model.clk_out_running
            f_before = self.model.f_ring_hz
            self.model.advance_to(t)
            if running_before:
                edges = f_before * (t - t_last)
                self.clk_out_edges += edges
                if self.first_en_out_s is None:
                    self.edges_before_en_out += edges
            t_last = t
            if not self.keep_trace:
                self.model.trace.clear()

            # Outputs move only at clk_ref edges and are read once a reference cycle.
            substep = (now_fs() - self.t0) // SUBSTEP_FS
            if substep % SUBSTEPS == 0:
                self.cycle = substep // SUBSTEPS
                outputs = self.read_outputs()
                if outputs is not None and outputs != self.outputs:
                    changed = outputs if self.outputs is None else \
                        {k: v for k, v in outputs.items() if self.outputs.get(k) != v}
                    self.model.set_inputs(**changed)
                    if outputs["en_out"] and (self.outputs is None or not self.outputs["en_out"]) \
                            and self.first_en_out_s is None:
                        self.first_en_out_s = t
                    self.outputs = outputs
                    self.history.append((self.cycle, t, dict(outputs)))
                self.cycle += 1

            # CLK_DIV on the grid of the model's steps, the next one starting at model.t
            f_div = self.model.f_div_hz
            if f_div > 0:
                dut.div_rise_ns.value = self.t0 * 1e-6 + self.model.t * 1e9
            dut.div_half_ns.value = 0.5e9 / f_div if f_div > 0 else 0.0

            if self._gated() and substep % SUBSTEPS == 0:
                await First(Timer(GATED_CYCLES * REF_FS, "step"), ValueChange(dut.moved))
            else:
                await Timer(SUBSTEP_FS, "step")
            offset = (now_fs() - self.t0) % SUBSTEP_FS
            if offset:
                await Timer(SUBSTEP_FS - offset, "step")

    # HOST PORT
    async def write(self, address, data):
        dut = self.dut
        await FallingEdge(dut.clk_bus)
        dut.addr.value = address
        dut.wdata.value = data
        dut.we.value = 1
        await RisingEdge(dut.clk_bus)
        self.last_write_s = self.time_s()
        await FallingEdge(dut.clk_bus)
        dut.we.value = 0

    async def read(self, address):
        dut = self.dut
        await FallingEdge(dut.clk_bus)
        dut.addr.value = address
        await Timer(1, "ns")
        return int(dut.rdata.value)

    async def ctrl(self, mode, command=0, limit=LIMIT):
        await self.write(CTRL, (limit << 8) | (command << 2) | mode)

    async def status(self):
        return decode_status(await self.read(STATUS))

    async def codes(self):
        return {"band": await self.read(BAND), "rn": await self.read(RN), "cs": await self.read(CS),
                "rp": await self.read(RP)}

    async def set_codes(self, codes):
        await self.write(BAND, codes["band"])
        await self.write(RN, codes["rn"])
        await self.write(CS, codes["cs"])
        await self.write(RP, codes.get("rp", RP_MID))
        await self.wait(12 * REF_S)

    async def wait(self, seconds):
        # A replayed wait of 0 us must not reach Timer, which refuses zero.
        steps = round(seconds * 1e15)
        if steps > 0:
            await Timer(steps, "step")

    async def wait_status(self, predicate, timeout_s, what):
        end = self.time_s() + timeout_s
        while True:
            status = await self.status()
            if predicate(status):
                return status
            if self.time_s() > end:
                flags = ", ".join(k for k, v in status.items() if v and k != "state") or "none"
                raise CaseFailure(f"{what} not reached within {timeout_s * 1e3:.1f} ms (state "
                                  f"{STATE_NAMES[status['state']]}, flags {flags}, COUNT "
                                  f"{await self.read(COUNT)}, ring {self.model.f_ring_hz / 1e6:.3f} MHz)")
            await self.wait(REF_S)

    async def wait_outputs(self, predicate, timeout_s, what):
        end = self.time_s() + timeout_s
        while self.outputs is None or not predicate(self.outputs):
            if self.time_s() > end:
                raise CaseFailure(f"{what} not seen within {timeout_s * 1e3:.1f} ms")
            await self.wait(REF_S)

    async def run_command(self, command):
        """The command from its CTRL write until BUSY reads clear, polled once a reference cycle."""
        t_write = self.time_s()
        await self.ctrl(RUN, command)
        await self.wait_status(lambda s: not s["busy"], COMMAND_TIMEOUT_S[command], f"end of command {command}")
        self.command_ms[command] = round((self.time_s() - t_write) * 1e3, 2)
        await self.wait(4 * REF_S)
        return await self.status()

    async def cold_start(self, timeout_s=0.004, settled=True):
        """Off to run. Away from the trim temperature the TC may hold the count outside the settled
        window, so there a run that is not out of range is enough."""
        await self.ctrl(RUN)
        if settled:
            return await self.wait_status(lambda s: s["state"] == 2 and s["settled"], timeout_s, "settled run")
        await self.wait(40 * REF_S)
        return await self.wait_status(lambda s: s["state"] == 2 and not s["out_of_range"], timeout_s,
                                      "run within range")

    def set_temp(self, temp_c):
        self.model.advance_to(self.time_s())
        self.model.set_temp(temp_c)

    def steps_after(self, t_s):
        """Output states from t_s on, one entry per change, with the reference cycle it came in."""
        return [(cycle, outputs) for cycle, t, outputs in self.history if t >= t_s]

    def ring_frequency(self):
        return self.model.f_ring_hz


def enables(outputs):
    return tuple(name for name in ENABLES if outputs[name])


def describe(steps):
    return "; ".join(f"{cycle}:{'+'.join(enables(o)) or '-'}" for cycle, o in steps)


def relative_error(f, target=F_TARGET):
    return (f - target) / target if target else math.inf
