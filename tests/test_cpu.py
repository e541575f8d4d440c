# =============================================================================
# test_cpu.py  CPU minutes of a sign-off run
# =============================================================================
from pathlib import Path

import pytest

from sim import cpu

CASES = Path(__file__).parent / "cases" / "cpu"


def test_last_figure_of_each_log():
    found = cpu.collect(CASES / "benches")
    assert found["osc"] == {"tt": 30.5, "ss": 12.25}
    assert found["loop"]["tt"] == 40


def test_sum_and_stopped_bench():
    lines = cpu.table(cpu.collect(CASES / "benches"), wall_minutes=44.0)
    assert "CPU minutes of every bench: at least 82.8" in lines
    assert any("loop at ss" in line for line in lines)
    assert lines[-1] == "wall minutes of the sign-off run: 44.0"


def test_sum_without_missing():
    lines = cpu.table({"osc": {"tt": 10.0}, "step": {"tt": 2.5, "ff": 1.0}})
    assert lines[-1] == "CPU minutes of every bench: 13.5"


def test_garbled_figure_fails():
    with pytest.raises(ValueError):
        cpu.collect(CASES / "garbled")


def test_missing_folder_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        cpu.collect(tmp_path / "nothing")
    with pytest.raises(FileNotFoundError):
        cpu.collect(tmp_path)
    assert cpu.main([str(tmp_path / "nothing")]) == 1


def test_run_kinds():
    assert cpu.kind("timing_low") == "whole loop" and cpu.kind("step") == "whole loop"
    assert cpu.kind("timing_n16") == "blocks" and cpu.kind("pumpseed5") == "blocks"
    assert cpu.kind("gain_b3") == "whole core" and cpu.kind("seed4") == "whole core"
    assert cpu.kind("settle") == "settling"


def test_run_sums():
    sums = cpu.bench_runs(CASES / "benches" / "loop" / "tt" / "command.log")
    assert sums["whole loop"] == pytest.approx((35.85, 106.9))
    assert sums["whole core"] == pytest.approx((4.01, 14.0))
    assert sums["settling"] == pytest.approx((17.84, 288.5))
    lines = cpu.run_table(CASES / "benches")
    assert any(line.startswith("loop      tt") and "35.9 min, 107 ns" in line for line in lines)
