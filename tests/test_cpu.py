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


WITH_FAULTS = CASES / "withfaults"


def test_fault_reruns_add_to_the_run():
    found = cpu.collect_faults(WITH_FAULTS / "faults")
    assert found["order"] == {("osc", "ss"): 11.0, ("osc", "tt"): 13.5}
    assert found["pump"] == {("model", "tt"): 18.25}
    assert found["stopped"] == {("model", "ss"): None}
    lines = cpu.fault_table(found, bench_total=cpu.bench_sum(cpu.collect(WITH_FAULTS / "spec")))
    # 24.5 + 18.25 over the faults, 12.0 more with the benches; the stopped rerun makes both bounds
    assert "CPU minutes of every fault: at least 42.8" in lines
    assert "CPU minutes of the sign-off run, benches and faults: at least 54.8" in lines
    assert lines[-1] == "no cpu_minutes figure: stopped: model at ss"


def test_run_without_faults_and_fault_without_rerun(tmp_path):
    assert cpu.collect_faults(tmp_path / "faults") == {}
    (tmp_path / "faults" / "idle").mkdir(parents=True)
    lines = cpu.fault_table(cpu.collect_faults(tmp_path / "faults"))
    assert "CPU minutes of every fault: at least 0.0" in lines
    assert lines[-1] == "no cpu_minutes figure: idle (no rerun)"


def test_main_prints_the_faults(capsys):
    assert cpu.main([str(WITH_FAULTS / "spec")]) == 0
    out = capsys.readouterr().out
    assert "CPU minutes of every bench: 12.0" in out
    assert "order" in out and "osc tt 13.5" in out


def test_garbled_fault_figure_fails(tmp_path):
    log = tmp_path / "faults" / "bad" / "run" / "spec" / "osc" / "tt" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text("cpu_minutes = twelve\n")
    with pytest.raises(ValueError, match="unreadable"):
        cpu.collect_faults(tmp_path / "faults")
