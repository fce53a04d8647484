import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import blocks  # noqa: E402

STEP = 380e-6                       # share of F a code at 27 C
SPAN_AT = {-40.0: 31 * 379e-6, 27.0: 31 * STEP, 125.0: 31 * 382e-6}


def linear_table(span, odd=None):
    """Figures of benches/vi_rp.sp for ratios falling by span/31 a code, 1 at code 16."""
    step = span / 31
    ratio = [1 + (blocks.RP_MID - c) * step for c in range(blocks.RP_CODES)]
    for code, extra in (odd or {}).items():
        for c in range(code + 1, blocks.RP_CODES):
            ratio[c] -= extra
    mid = ratio[blocks.RP_MID]
    return {f"rp_ppm_{c:02d}": (r / mid - 1) * 1e6 for c, r in enumerate(ratio)}


class FakePoint:
    def __init__(self, tables):
        self.tables, self.runs = tables, []

    def run(self, deck, params=None, temp=None, includes=(), expect=(), tag=None, vdd=None):
        self.runs.append((deck, dict(params), temp))
        return dict(self.tables[temp])


def figures(capsys):
    out = {}
    for line in capsys.readouterr().out.splitlines():
        name, _, value = line.partition(" = ")
        out[name] = float(value)
    return out


def test_a_linear_trim_gives_its_step_range_and_tc_shift(capsys):
    pt = FakePoint({T: linear_table(span) for T, span in SPAN_AT.items()})
    ratio = blocks.measure_rp_trim(pt, rn=148)
    f = figures(capsys)
    assert [r[1]["rn"] for r in pt.runs] == [148] * 3
    assert sorted(r[2] for r in pt.runs) == [-40.0, 27.0, 125.0]
    assert len(ratio) == 32 and ratio[16] == 1.0
    assert ratio[0] == pytest.approx(1 + 16 * STEP, abs=1e-9)
    assert ratio[31] == pytest.approx(1 - 15 * STEP, abs=1e-9)
    assert f["rp_step_min_pct"] == pytest.approx(STEP * 100, abs=1e-5)
    assert f["rp_step_max_pct"] == pytest.approx(STEP * 100, abs=1e-5)
    assert f["rp_range_pct"] == pytest.approx(31 * STEP * 100, abs=1e-4)
    assert abs(f["rp_dnl_min_lsb"]) < 1e-3 and abs(f["rp_dnl_max_lsb"]) < 1e-3
    assert f["rp_monotonic"] == 1

    # d/dT ln(I(31)/I(0)) from -40 to 125 C: a wider span when hot is a negative shift
    def log_end_ratio(span):
        step = span / 31
        return math.log((1 - 15 * step) / (1 + 16 * step))
    expected = (log_end_ratio(SPAN_AT[125.0]) - log_end_ratio(SPAN_AT[-40.0])) / 165 * 1e6
    assert expected < 0
    assert f["rp_tc_shift_ppm_per_c"] == pytest.approx(expected, abs=2e-3)


@pytest.mark.parametrize("wide, narrow", [(3, 20), (20, 3)])
def test_the_widest_and_narrowest_steps_are_found_in_either_order(capsys, wide, narrow):
    odd = {wide: 0.5 * STEP, narrow: -0.3 * STEP}
    pt = FakePoint({T: linear_table(span, odd if T == 27.0 else None) for T, span in SPAN_AT.items()})
    blocks.measure_rp_trim(pt)
    f = figures(capsys)
    lsb = (31 * STEP + 0.2 * STEP) / 31
    assert f["rp_step_max_pct"] == pytest.approx(1.5 * STEP * 100, rel=1e-3)
    assert f["rp_step_min_pct"] == pytest.approx(0.7 * STEP * 100, rel=1e-3)
    assert f["rp_dnl_max_lsb"] == pytest.approx(1.5 * STEP / lsb - 1, abs=1e-3)
    assert f["rp_dnl_min_lsb"] == pytest.approx(0.7 * STEP / lsb - 1, abs=1e-3)


def test_a_step_that_reverses_reads_as_not_monotonic(capsys):
    odd = {10: -1.2 * STEP}
    pt = FakePoint({T: linear_table(span, odd if T == 27.0 else None) for T, span in SPAN_AT.items()})
    blocks.measure_rp_trim(pt)
    f = figures(capsys)
    assert f["rp_monotonic"] == 0
    assert f["rp_dnl_min_lsb"] < -1


def garbled(kind):
    table = linear_table(SPAN_AT[27.0])
    if kind == "missing":
        del table["rp_ppm_07"]
    elif kind == "nan":
        table["rp_ppm_12"] = float("nan")
    elif kind == "not_mid":
        table = {k: v + 50.0 for k, v in table.items()}
    elif kind == "reversed":
        table = {k: -v for k, v in table.items()}
    return table


@pytest.mark.parametrize("kind", ["missing", "nan", "not_mid", "reversed"])
def test_a_garbled_table_fails(kind):
    tables = {T: linear_table(span) for T, span in SPAN_AT.items()}
    tables[27.0] = garbled(kind)
    with pytest.raises(blocks.BenchError):
        blocks.measure_rp_trim(FakePoint(tables))


def test_codes_files_carry_the_r_p_code():
    class Dir(blocks.Point):
        def __init__(self, path):
            self.dir = path

    import tempfile
    with tempfile.TemporaryDirectory() as d:
        pt = Dir(Path(d))
        mid = pt.codes_file(rn=148, cs=64).read_text().splitlines()
        low = pt.codes_file(rn=148, cs=64, rp=5).read_text().splitlines()
    assert [l for l in mid if l.startswith("Vrp")] == [f"Vrp{i} rp{i} 0 {{vdd}}" if i == 4 else f"Vrp{i} rp{i} 0 0"
                                                      for i in range(5)]
    assert [l.split()[-1] for l in low if l.startswith("Vrp")] == ["{vdd}", "0", "{vdd}", "0", "0"]
    assert blocks.RP_MID == 16
