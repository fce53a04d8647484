#!/usr/bin/env python3
"""Period averages of a recorded balance run, as a known-answer case of tests/cases/balance_ss_periods.json."""
import argparse
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

from blocks import read_wave, run_periods  # noqa: E402

CASES = ROOT / "tests" / "cases" / "balance_ss_periods.json"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("wave", help="balance.dat of benches/fvc_balance.sp, clocked from t = 0")
    ap.add_argument("--name", required=True)
    ap.add_argument("--f-clk", type=float, required=True)
    ap.add_argument("--periods", type=int, required=True)
    ap.add_argument("--source", required=True, help="the run that wrote the waveform")
    a = ap.parse_args(argv)
    periods = run_periods(*read_wave(a.wave), a.f_clk)
    if len(periods["vh_p"]) < a.periods:
        print(f"{a.wave} holds {len(periods['vh_p'])} whole periods, not {a.periods}", file=sys.stderr)
        return 1
    cases = json.loads(CASES.read_text()) if CASES.exists() else {}
    cases["generated"] = "by scripts/balance_case.py from recorded runs of benches/fvc_balance.sp; do not edit by hand"
    cases[a.name] = dict(source=a.source, f_clk_hz=a.f_clk,
                         **{k: [float(x) for x in v[:a.periods]] for k, v in periods.items()})
    CASES.write_text(json.dumps(dict(sorted(cases.items(), key=lambda kv: kv[0] != "generated")), indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
