#!/usr/bin/env python3
"""Run one bench deck standalone or under the sign-off and print its figures."""
import argparse
import fcntl
import os
import re
import subprocess
import sys
import threading
import time
from contextlib import contextmanager
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MODELS = f"{PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/models"

# CORNERS
# Standalone runs only. Under the sign-off, the header and SIGNOFF_* name the corner, whatever it is.
# Process, supply, temperature and passives move together in the three corners of the locked limits.
CORNERS = {
    "tt": dict(process="tt", vdd=1.2, temp=27, res="typ", cap="typ", hbt="typ"),
    "ss": dict(process="ss", vdd=1.14, temp=125, res="wcs", cap="wcs", hbt="wcs"),
    "ff": dict(process="ff", vdd=1.26, temp=-40, res="bcs", cap="bcs", hbt="bcs"),
}
LEAF_CELLS = ["vref_div", "vi_conv", "fvc_core", "fvc_phases", "ota", "ring", "div16", "outbuf"]

# FIGURES AND FAILURES
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*(?:$|\s)")
FAILED = re.compile(r"(measure.*failed|failed.*measure|Error|error:|singular matrix|"
                    r"timestep too small|doAnalyses: TRAN:  Timestep too small|"
                    r"no such vector|not available or has zero length|Simulation interrupted)", re.I)


class SpiceError(RuntimeError):
    """A failed simulation, measure or file, which must fail the caller's run."""


# CORE SLOTS
# One ngspice run a core on the whole machine (F125). The sign-off runs eight points at once and a
# point runs up to three decks of its own, 15 to 25 runs on 8 cores, and a balance run took 57 s of
# CPU with 24 copies at once against 47 s with 8. Every run of the benches takes one of as many
# lock files as the machine has cores and holds it until ngspice exits; the kernel frees a lock
# whose process dies. The slots hold no results: they decide only when a run starts.
SLOTS_DIR = ROOT / "build" / "spice_slots"
SLOT_POLL_S = 0.2
slot_wait_s = 0.0  # time that this process's runs spent waiting for a slot
_slot_wait_lock = threading.Lock()


@contextmanager
def core_slot():
    """Hold one of the machine's core slots while the body runs."""
    global slot_wait_s
    cores = len(os.sched_getaffinity(0))
    SLOTS_DIR.mkdir(parents=True, exist_ok=True)
    t0 = time.time()
    first = os.getpid() + threading.get_ident()
    while True:
        for k in range(cores):
            f = open(SLOTS_DIR / f"core_{(first + k) % cores}.lock", "a")
            try:
                fcntl.flock(f, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                f.close()
                continue
            with _slot_wait_lock:
                slot_wait_s += time.time() - t0
            try:
                yield
            finally:
                fcntl.flock(f, fcntl.LOCK_UN)
                f.close()
            return
        time.sleep(SLOT_POLL_S)


def corner_header(corner, temp=None, vdd=None):
    """Header that the sign-off would give this corner."""
    c = CORNERS[corner]
    t = c["temp"] if temp is None else temp
    v = c["vdd"] if vdd is None else vdd
    p = c["process"]
    # the kit has diode sections for tt, ss and ff only
    dio = p if p in ("tt", "ss", "ff") else "tt"
    lines = [
        f"* {corner} temp={t} vdd={v} (written by scripts/spice_run.py for a standalone run)",
        f".lib {MODELS}/cornerMOSlv.lib mos_{p}",
        f".lib {MODELS}/cornerMOShv.lib mos_{p}",
        f".lib {MODELS}/cornerRES.lib res_{c['res']}",
        f".lib {MODELS}/cornerCAP.lib cap_{c['cap']}",
        f".lib {MODELS}/cornerHBT.lib hbt_{c['hbt']}",
        f".lib {MODELS}/cornerDIO.lib dio_{dio}",
        f".temp {t}",
        f".param vdd={v}",
    ]
    return "\n".join(lines) + "\n"


def corner_from_header(header_text, process=None):
    """Process, resistor and capacitor corners named by the sections that a header loads."""
    found = {}
    for key, lib in (("process", "cornerMOSlv.lib"), ("res", "cornerRES.lib"), ("cap", "cornerCAP.lib")):
        m = re.search(rf"^\.lib\s+\S*{re.escape(lib)}\s+([A-Za-z0-9_]+)", header_text, re.M | re.I)
        if not m:
            raise SpiceError(f"the header loads no section of {lib}")
        parts = m.group(1).lower().split("_")
        if len(parts) < 2:
            raise SpiceError(f"the header's section {m.group(1)} of {lib} names no corner")
        found[key] = parts[1]
    if process and process.lower() != found["process"]:
        raise SpiceError(f"SIGNOFF_PROCESS is {process} but the header loads mos_{found['process']}")
    return found


def corner_of(corner):
    """Process and passive corners of this run.

    Under the sign-off they come from its header, so any corner that a configuration adds runs. The
    table serves standalone runs."""
    if os.environ.get("SIGNOFF_HEADER"):
        text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        return corner_from_header(text, os.environ.get("SIGNOFF_PROCESS"))
    if corner not in CORNERS:
        raise SpiceError(f"corner {corner} is not one of the standalone corners {', '.join(CORNERS)}")
    c = CORNERS[corner]
    return dict(process=c["process"], res=c["res"], cap=c["cap"])


def mismatch_sample():
    """True where the sign-off's header draws a mismatch sample (its sections end in _mismatch)."""
    if not os.environ.get("SIGNOFF_HEADER"):
        return False
    text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    return bool(re.search(r"^\.lib\s+\S+\s+\w+_mismatch\s*$", text, re.M | re.I))


def extracted_cells():
    """Cells that a standalone run takes from an extraction, named in NOWVANE_EXTRACTED as
    cell=path pairs separated by commas (the netlists of a `signoff sim` run)."""
    cells = {}
    for item in filter(None, os.environ.get("NOWVANE_EXTRACTED", "").split(",")):
        cell, _, path = item.partition("=")
        if cell not in LEAF_CELLS or not path:
            raise SpiceError(f"NOWVANE_EXTRACTED names {item!r}, not a leaf cell and its netlist")
        cells[cell] = Path(path).resolve()
    return cells


def leaf_netlist():
    """Leaf cells of spice/ as the sign-off's netlist holds them."""
    extracted = extracted_cells()
    parts = ["* Nowvane leaf cells, concatenated by scripts/spice_run.py"]
    for cell in LEAF_CELLS:
        f = extracted.get(cell, ROOT / "spice" / f"{cell}.spice")
        if not f.exists():
            raise SpiceError(f"{f} is missing")
        parts.append(f"* {cell} from {f}")
        parts.append(f.read_text())
    return "\n".join(parts) + "\n"


def prepare_dir(run_dir):
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    init = (ROOT / "spice" / "spiceinit").read_text().replace("$PDK_ROOT", PDK_ROOT)
    (run_dir / ".spiceinit").write_text(init)
    return run_dir


def compose(deck_text, header_path, netlist_path, extra_includes=(), params=None):
    """Deck with the header, cells and top levels included after its title line."""
    lines = deck_text.splitlines()
    title, body = lines[0], lines[1:]
    out = [title, f".include {header_path}", f".include {netlist_path}"]
    for inc in extra_includes:
        out.append(f".include {inc}")
    out.extend(body)

    # Put the parameters last, before .end, so that they override the deck's defaults.
    end = next((i for i in range(len(out) - 1, 0, -1) if out[i].strip().lower() == ".end"), len(out))
    out[end:end] = [f".param {k}={v}" for k, v in (params or {}).items()]
    text = "\n".join(out) + "\n"

    # Substitute @name@ as well, because {} expressions do not reach inside .control.
    for k, v in (params or {}).items():
        text = text.replace(f"@{k}@", str(v))
    left = re.findall(r"@[A-Za-z_][A-Za-z0-9_]*@", text)
    if left:
        raise SpiceError(f"the deck uses {left[0]} but no such parameter was given")
    return text


def parse_figures(log_text):
    figs = {}
    for line in log_text.splitlines():
        m = FIGURE.match(line)
        if m:
            figs[m.group(1).lower()] = float(m.group(2))
    return figs


def run_deck(deck, run_dir, corner="tt", temp=None, vdd=None, params=None, expect=(),
             extra_includes=(), timeout_s=None, name=None, header_text=None):
    """Run one bench deck and return its figures and log, raising SpiceError on any failure."""
    run_dir = prepare_dir(run_dir)
    deck = Path(deck)
    if not deck.is_absolute():
        deck = ROOT / deck
    if not deck.exists():
        raise SpiceError(f"bench deck {deck} is missing")
    name = name or deck.stem

    # header and netlist
    if header_text is not None:
        header_text = header_text.replace("$PDK_ROOT", PDK_ROOT)
        netlist_path = run_dir / "cells.spice"
        netlist_path.write_text(leaf_netlist())
    elif os.environ.get("SIGNOFF_HEADER"):
        # the sign-off's own, with temp and vdd still movable
        header_text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist_path = os.environ["SIGNOFF_NETLIST"]
        if temp is not None:
            header_text = re.sub(r"^\.temp .*$", f".temp {temp}", header_text, flags=re.M)
        if vdd is not None:
            header_text = re.sub(r"^\.param vdd=.*$", f".param vdd={vdd}", header_text, flags=re.M)
    else:
        header_text = corner_header(corner, temp, vdd)
        netlist_path = run_dir / "cells.spice"
        netlist_path.write_text(leaf_netlist())

    # compose and run
    header_path = run_dir / f"{name}.header.spice"
    header_path.write_text(header_text)
    includes = [str((ROOT / i) if not Path(i).is_absolute() else i) for i in extra_includes]
    text = compose(deck.read_text(), header_path, netlist_path, includes, params)
    text = text.replace("$ROOT", str(ROOT))
    run_deck_path = run_dir / f"{name}.sp"
    run_deck_path.write_text(text)
    try:
        with core_slot():
            proc = subprocess.run(["ngspice", "-b", run_deck_path.name], cwd=run_dir,
                                  capture_output=True, text=True, timeout=timeout_s)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{name}: ngspice timed out after {timeout_s} s")
    log = proc.stdout + proc.stderr
    (run_dir / f"{name}.log").write_text(log)
    if proc.returncode != 0:
        raise SpiceError(f"{name}: ngspice exited {proc.returncode}; see {run_dir / (name + '.log')}")

    # failures and figures
    bad = [l for l in log.splitlines() if FAILED.search(l)
           and "warning" not in l.lower() and "redefinition" not in l.lower()]
    # A `stop when` in the deck pauses the run with this message and resumes, so each stop excuses
    # one interruption.
    stops = log.count("condition met: stop")
    if stops:
        interrupted = [l for l in bad if l.strip() == "tran simulation interrupted"]
        if len(interrupted) <= stops:
            bad = [l for l in bad if l not in interrupted]
    if bad:
        raise SpiceError(f"{name}: {bad[0].strip()} (see {run_dir / (name + '.log')})")
    figs = parse_figures(log)
    missing = [e for e in expect if e not in figs]
    if missing:
        raise SpiceError(f"{name}: no figure printed for {', '.join(missing)}")
    return figs, log


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("deck")
    ap.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    ap.add_argument("--temp", type=float)
    ap.add_argument("--vdd", type=float)
    ap.add_argument("--dir", default=None, help="run folder (default: build/runs/DECK)")
    ap.add_argument("--include", action="append", default=[], help="top-level netlist to include")
    ap.add_argument("-D", action="append", default=[], help="name=value parameter")
    a = ap.parse_args(argv)
    params = dict(kv.split("=", 1) for kv in a.D)
    run_dir = a.dir or ROOT / "build" / "runs" / Path(a.deck).stem
    try:
        figs, _ = run_deck(a.deck, run_dir, a.corner, a.temp, a.vdd, params, extra_includes=a.include)
    except SpiceError as e:
        print(f"FAILED: {e}", file=sys.stderr)
        return 1
    for k, v in figs.items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
