import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import blocks  # noqa: E402


@pytest.fixture
def signoff_files(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* tt temp=27\n.lib models mos_tt\n.option seed=1\n.temp 27\n")
    netlist.write_text("* The cells of bench loop\n.subckt ota a b\n.ends\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setattr(blocks, "CACHE", tmp_path / "cache")
    return header, netlist


def test_key_ignores_temperature_and_bench_name(signoff_files):
    header, netlist = signoff_files
    k0 = blocks.corner_key("tt", 1.2)
    header.write_text("* tt temp=-40\n.lib models mos_tt\n.option seed=1\n.temp -40\n")
    netlist.write_text("* The cells of bench model\n.subckt ota a b\n.ends\n")
    assert blocks.corner_key("tt", 1.2) == k0


@pytest.mark.parametrize("change", ["netlist", "seed", "corner", "vdd"])
def test_key_follows_what_the_blocks_depend_on(signoff_files, change):
    header, netlist = signoff_files
    k0 = blocks.corner_key("tt", 1.2)
    corner, vdd = "tt", 1.2
    if change == "netlist":
        netlist.write_text("* The cells of bench loop\n.subckt ota a b c\n.ends\n")
    elif change == "seed":
        header.write_text("* tt temp=27\n.lib models mos_tt_mismatch\n.option seed=2\n.temp 27\n")
    elif change == "corner":
        corner = "ss"
    else:
        vdd = 1.14
    assert blocks.corner_key(corner, vdd) != k0


def test_second_point_reads_the_first_points_data(signoff_files, tmp_path, monkeypatch, capsys):
    calls = []

    def measure(corner, temp, vdd, run_dir):
        calls.append(temp)
        print("ring_band = 1")
        return {"corner": corner, "a": 0.4}

    monkeypatch.setattr(blocks, "measure_corner", measure)
    first = blocks.measure_corner_shared("tt", 27.0, 1.2, tmp_path / "p0")
    out_first = capsys.readouterr().out
    second = blocks.measure_corner_shared("tt", -40.0, 1.2, tmp_path / "p1")
    out_second = capsys.readouterr().out
    assert calls == [27.0]
    assert first == second == {"corner": "tt", "a": 0.4}
    assert "ring_band = 1" in out_first and "ring_band = 1" in out_second
    assert "blocks_wait_minutes" in out_second


def test_failed_measurement_leaves_nothing_to_share(signoff_files, tmp_path, monkeypatch):
    def measure(corner, temp, vdd, run_dir):
        raise blocks.BenchError("no band reaches 64 MHz at VPRE: err_range")

    monkeypatch.setattr(blocks, "measure_corner", measure)
    for _ in range(2):
        with pytest.raises(blocks.BenchError):
            blocks.measure_corner_shared("tt", 27.0, 1.2, tmp_path / "p")


def test_bench_gm_interpolates_the_ota_bench():
    ota = {"gm_ideal_temps": [-40.0, 27.0, 125.0], "gm_ideal_s": [3.0e-6, 2.9e-6, 2.7e-6]}
    assert blocks.bench_gm(ota, 27.0) == pytest.approx(2.9e-6)
    assert blocks.bench_gm(ota, 76.0) == pytest.approx(2.8e-6)


def test_in_situ_gm_needs_v_h_to_move():
    # V_H moved only 1.8 mV after the first two periods
    vh = np.array([0.59871, 0.59352, 0.57378, 0.57255, 0.57217, 0.57205, 0.57201, 0.57199, 0.57201])
    i = np.array([0.61, 1.44, 18.89, 25.12, 26.89, 27.38, 27.52, 27.57, 27.57]) * 1e-9
    assert blocks.in_situ_gm(vh, i) is None
