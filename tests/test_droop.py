import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import bench  # noqa: E402
from blocks import BenchError  # noqa: E402


def test_the_droop_bench_floats_c_f_for_the_sequencers_bound(tmp_path, monkeypatch):
    rtl = tmp_path / "sequencer.sv"
    rtl.write_text("module sequencer;\n  localparam int SHORT_STANDBY = 7;\nendmodule\n")
    monkeypatch.setattr(bench, "DROOP_SEQUENCER", rtl)
    assert bench.short_standby_cycles() == 7


def test_the_droop_bench_fails_without_the_bound(tmp_path, monkeypatch):
    rtl = tmp_path / "sequencer.sv"
    rtl.write_text("module sequencer;\nendmodule\n")
    monkeypatch.setattr(bench, "DROOP_SEQUENCER", rtl)
    with pytest.raises(BenchError):
        bench.short_standby_cycles()


def test_the_droop_bench_reads_the_product_rtl():
    assert bench.short_standby_cycles() > 0
