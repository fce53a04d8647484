import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import cost  # noqa: E402


def point(spec, bench, name, text):
    folder = spec / bench / name
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def test_a_child_process_counts_in_the_cpu_figure():
    before = cost.cpu_minutes()
    subprocess.run([sys.executable, "-c", "sum(i * i for i in range(3_000_000))"], check=True)
    assert cost.cpu_minutes() - before > 0.05 / 60


def test_the_last_figures_of_a_point_are_its_cost():
    text = "minutes = 9.0\nbench_minutes = 1.5\ncpu_minutes = 2.0\n# note\nbench_minutes = 3.25\ncpu_minutes = 7.5\n"
    assert cost.point_cost(text) == (3.25, 7.5)


def test_a_point_without_its_cpu_figure_fails():
    with pytest.raises(ValueError):
        cost.point_cost("bench_minutes = 3.0\nminutes = 3.0\n")


def test_the_table_adds_the_points_of_each_bench(tmp_path):
    point(tmp_path, "loop", "tt_temp_27.0", "bench_minutes = 10.0\ncpu_minutes = 20.0\n")
    point(tmp_path, "loop", "ss_temp_27.0", "bench_minutes = 30.0\ncpu_minutes = 40.5\n")
    point(tmp_path, "gate", "tt", "bench_minutes = 2.0\ncpu_minutes = 3.0\n")
    (tmp_path / "vi_start" / "tt").mkdir(parents=True)
    rows, total = cost.table(tmp_path)
    assert rows == [("gate", 1, 2.0, 2.0, 3.0), ("loop", 2, 10.0, 30.0, 60.5)]
    assert total == pytest.approx(63.5)


def test_a_garbled_point_fails_the_table(tmp_path):
    point(tmp_path, "loop", "tt_temp_27.0", "bench_minutes = 10.0\ncpu_minutes = 20.0\n")
    point(tmp_path, "loop", "ff_temp_27.0", "FAILED: the closed loop stopped\n")
    with pytest.raises(ValueError, match="ff_temp_27.0"):
        cost.table(tmp_path)
