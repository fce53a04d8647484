# REGISTERS
CTRL, BAND, RN, CS, STATUS, COUNT, RP = 0x0, 0x1, 0x2, 0x3, 0x4, 0x5, 0x6
OFF, STANDBY, RUN = 0, 1, 2
CMD_BAND, CMD_TC_FIRST, CMD_TC_SECOND, CMD_CS, CMD_RP = 1, 2, 3, 4, 5
LIMIT = 6                               # err_ref after 2^(6 + 6) clk_bus cycles without clk_ref

# STATUS FIELDS
STATE = 0x7
SETTLED = 1 << 3
OUT_OF_RANGE = 1 << 4
ERR_REF = 1 << 5
ERR_RANGE = 1 << 6
ERR_DIV = 1 << 7
BUSY = 1 << 8
ERRORS = ERR_REF | ERR_RANGE | ERR_DIV
STATE_OFF, STATE_RUN, STATE_STANDBY = 0, 2, 4

# TEMPERATURES OF THE PRODUCTION CALIBRATION
TRIM_TEMP_C = 27.0
TC_TEMPS_C = (0.0, 85.0)


def ctrl(mode, command=0, limit=LIMIT):
    return (limit << 8) | (command << 2) | mode


# STEPS
# Each step is a tuple:
#   ("write", address, value)
#   ("poll", address, mask, value, timeout_us[, interval_us])
#                                                read every interval_us (POLL_US if absent) until
#                                                (word & mask) == value, else fail
#   ("expect", address, mask, value)             one read that must match
#   ("wait", microseconds)
#   ("temperature", celsius)                     hold the part there before the next step
#   ("store", address, name)                     read and keep the word under name

def read_status():
    """Store STATUS and COUNT."""
    return [("store", STATUS, "status"), ("store", COUNT, "count")]


def cold_start(codes):
    """From off to a settled run with the codes stored after production calibration.

    SETTLED is awaited for up to 4 ms, and any error flag then fails the sequence.
    """
    return [
        ("write", BAND, codes["band"]),
        ("write", RN, codes["rn"]),
        ("write", CS, codes["cs"]),
        ("write", RP, codes["rp"]),
        ("write", CTRL, ctrl(RUN)),
        ("poll", STATUS, STATE | SETTLED, STATE_RUN | SETTLED, 4000),
        ("expect", STATUS, ERRORS, 0),
    ]


def command(number, timeout_us):
    """Send one calibration command in run, wait for BUSY to clear and expect no error flag."""
    return [
        ("write", CTRL, ctrl(RUN, number)),
        ("poll", STATUS, BUSY, 0, timeout_us),
        ("expect", STATUS, ERRORS, 0),
    ]


def production_calibration():
    """Band at 27 C, the TC trim at 0 and 85 C, then C_S and R_P at 27 C.

    The part is held 1 ms after each change of temperature before the next command. BUSY is
    awaited for up to 5 ms for the band, 80 ms for each TC step, 12 ms for C_S and 45 ms for R_P.
    The BAND, RN, CS and RP words to store are read last, once the loop has settled again.
    """
    return ([("temperature", TRIM_TEMP_C),
             ("write", CTRL, ctrl(RUN)),
             ("poll", STATUS, STATE, STATE_RUN, 1000)]
            + command(CMD_BAND, 5000)
            + [("temperature", TC_TEMPS_C[0]), ("wait", 1000)]
            + command(CMD_TC_FIRST, 80000)
            + [("temperature", TC_TEMPS_C[1]), ("wait", 1000)]
            + command(CMD_TC_SECOND, 80000)
            + [("temperature", TRIM_TEMP_C), ("wait", 1000)]
            + command(CMD_CS, 12000)
            + command(CMD_RP, 45000)
            + [("poll", STATUS, STATE | SETTLED, STATE_RUN | SETTLED, 4000),
               ("store", BAND, "band"), ("store", RN, "rn"), ("store", CS, "cs"), ("store", RP, "rp")])


def standby_and_back(standby_us):
    """Run to standby and back, with standby_us between the read of STATUS that shows standby and
    the RUN write.

    STATUS is polled every 5 us. Up to 95 us, RUN reaches the logic within four reference cycles of
    HOLD's rise at any clk_ref phase, and the wake keeps V_CNTRL. From 107 us on, the wake always
    starts again through PRESET, and between the two the clk_ref phase decides. SETTLED is awaited
    for up to 4 ms after the wake.
    """
    return [
        ("write", CTRL, ctrl(STANDBY)),
        ("poll", STATUS, STATE, STATE_STANDBY, 300, STANDBY_POLL_US),
        ("wait", standby_us),
        ("write", CTRL, ctrl(RUN)),
        ("poll", STATUS, STATE | SETTLED, STATE_RUN | SETTLED, 4000),
        ("expect", STATUS, ERRORS, 0),
    ]


def off():
    """To off, awaited for up to 300 us."""
    return [("write", CTRL, ctrl(OFF)), ("poll", STATUS, STATE, STATE_OFF, 300)]


class SequenceError(RuntimeError):
    pass


POLL_US = 30.5                          # one reference cycle between polls
STANDBY_POLL_US = 5.0                   # a short wake needs RUN within a cycle of the report


def operations(steps):
    """Generator of the bus operations of the steps.

    It yields ("write", address, value), ("read", address), ("wait_us", t) or ("temperature",
    celsius), takes each read's word back by send() and returns the stored words. A poll reads at
    its interval until its timeout, and a failed poll or expect raises SequenceError.
    """
    stored = {}
    for step in steps:
        kind = step[0]
        if kind == "write":
            yield ("write", step[1], step[2])
        elif kind == "poll":
            _, address, mask, value, timeout_us, *interval = step
            interval_us = interval[0] if interval else POLL_US
            waited = 0.0
            while ((yield ("read", address)) & mask) != value:
                if waited > timeout_us:
                    raise SequenceError(f"{step} not met within {timeout_us} us")
                yield ("wait_us", interval_us)
                waited += interval_us
        elif kind == "expect":
            word = yield ("read", step[1])
            if word & step[2] != step[3]:
                raise SequenceError(f"{step}: read {word:#x}")
        elif kind == "wait":
            yield ("wait_us", step[1])
        elif kind == "temperature":
            yield ("temperature", step[1])
        elif kind == "store":
            stored[step[2]] = yield ("read", step[1])
        else:
            raise SequenceError(f"unknown step {step}")
    return stored


def replay(steps, port):
    """Run the steps on a port and return the stored words.

    The port needs write(address, value), read(address), wait_us(t) and hold_temperature(celsius).
    """
    ops = operations(steps)
    word = None
    try:
        while True:
            op = ops.send(word)
            word = None
            if op[0] == "write":
                port.write(op[1], op[2])
            elif op[0] == "read":
                word = port.read(op[1])
            elif op[0] == "wait_us":
                port.wait_us(op[1])
            else:
                port.hold_temperature(op[1])
    except StopIteration as done:
        return done.value
