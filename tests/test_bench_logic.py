# =============================================================================
# test_bench_logic.py  Self-checks of the logic bench
# =============================================================================
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from sim import bench_logic, coldstart
from sim.measure import MeasureError

CASES = Path(__file__).parent / "cases" / "coldstart"
PERIOD = 4e-9


def model_of(presets):
    """A bench model whose bands sit exactly at the given frequencies at the preset."""
    model = bench_logic.Model.__new__(bench_logic.Model)
    model.centre = 0.35
    model.tuning = [coldstart.Band(freq, -8e9, 0.0) for freq in presets]
    return model


def record_of(counts=(), fb=(), states=None):
    states = states or [(0.0, {"band": 3, "sel": 1, "hold": 1, "go": 1, "locked": 0, "failed": 0, "badorder": 0,
                               "lol": 0})]
    return coldstart.Record(0.0, list(counts), list(fb), states)


def test_expected_count_at_the_target_is_the_window():
    model = model_of([4.0e9] * 8)
    assert model.expected_count(3, 16, 32) == pytest.approx(32)
    assert model.expected_count(3, 14, 64) == pytest.approx(64 * 16 / 14)
    assert model.expected_count(3, 16, 32, period=2e-9) == pytest.approx(16)


def test_nearest_band_in_both_orders_and_a_tie_within_one_count():
    low_first = model_of([3.2e9, 3.45e9, 3.7e9, 3.92e9, 4.15e9, 4.4e9, 4.6e9, 4.85e9])
    assert low_first.nearest_bands(16) == {3}
    high_first = model_of([3.2e9, 3.45e9, 3.7e9, 3.85e9, 4.08e9, 4.4e9, 4.6e9, 4.85e9])
    assert high_first.nearest_bands(16) == {4}
    tie = model_of([3.2e9, 3.45e9, 3.7e9, 3.97e9, 4.04e9, 4.4e9, 4.6e9, 4.85e9])
    assert tie.nearest_bands(16) == {3, 4}


def test_counts_off_by_more_than_one_fail():
    model = model_of([4.0e9] * 8)
    states = [(0.0, {"band": 3, "sel": 1, "hold": 1, "go": 1, "locked": 0, "failed": 0, "badorder": 0, "lol": 0})]
    good = bench_logic.Result("good")
    bench_logic.check_counts(good, record_of([(1e-6, 3, 33, False), (2e-6, 3, 63, True)], states=states), model,
                             PERIOD)
    assert not good.misses and good.checks == 3
    bad = bench_logic.Result("bad")
    bench_logic.check_counts(bad, record_of([(1e-6, 3, 34, False), (2e-6, 3, 32, True)], states=states), model,
                             PERIOD)
    assert len(bad.misses) == 2


def test_count_at_a_doubled_ratio_fails():
    model = model_of([4.0e9] * 8)
    states = [(0.0, {"band": 3, "sel": 3, "hold": 1, "go": 1, "locked": 0, "failed": 0, "badorder": 0, "lol": 0})]
    result = bench_logic.Result("ratio")
    # 32 counted where N = 18 gives 28.4
    bench_logic.check_counts(result, record_of([(1e-6, 3, 32, False)], states=states), model, PERIOD)
    assert len(result.misses) == 1


def test_no_count_is_a_miss():
    result = bench_logic.Result("none")
    bench_logic.check_counts(result, record_of(), model_of([4e9] * 8), PERIOD)
    assert result.misses


def test_fb_offset_is_positive_when_fb_is_late():
    edges = np.array([1e-9, 5e-9, 9e-9])
    record = record_of(fb=[(5.02e-9, 3, 1, 0), (8.97e-9, 3, 1, 0)])
    offsets = bench_logic.fb_offsets(record, edges, 0, 1e-8)
    assert offsets[0][1] == pytest.approx(20e-12)
    assert offsets[1][1] == pytest.approx(-30e-12)


def test_fb_periods_against_the_selected_ratio():
    model = model_of([4.0e9] * 8)
    states = [(0.0, {"band": 3, "sel": 1, "hold": 1, "go": 1, "locked": 0, "failed": 0, "badorder": 0, "lol": 0})]
    edges = [(200e-9 + index * PERIOD, 3, 1, 1) for index in range(5)]
    good = bench_logic.Result("good")
    bench_logic.check_fb_periods(good, record_of(fb=edges, states=states), model)
    assert not good.misses
    # the same edges reported at N = 18 are 12.5 % short
    wrong = [(time, band, 3, hold) for time, band, _, hold in edges]
    bad = bench_logic.Result("bad")
    bench_logic.check_fb_periods(bad, record_of(fb=wrong, states=states), model)
    assert len(bad.misses) == 3


def test_ratio_from_the_select_lines():
    record = coldstart.read_log((CASES / "good.log").read_text())
    assert bench_logic.ratio_at(record, 1e-6) == 16
    record.states.append((3.5e-6, dict(record.states[-1][1], sel=3)))
    assert bench_logic.ratio_at(record, 4e-6) == 18
    assert bench_logic.ratio_at(record, 3.2e-6) == 16


def test_locked_through_a_span():
    record = coldstart.read_log((CASES / "good.log").read_text())
    assert bench_logic.locked_through(record, 1.8e-6, 2.4e-6)
    assert not bench_logic.locked_through(record, 1.8e-6, 2.6e-6)
    assert not bench_logic.locked_through(record, 0.1e-6, 1.0e-6)


def test_reset_answer_must_be_one_line():
    assert bench_logic.read_reset("reset_unknowns = 0\n") == 0
    assert bench_logic.read_reset("start\nreset_unknowns = 3\n") == 3
    for text, status in (("", 0), ("reset_unknowns = 0\nreset_unknowns = 0\n", 0), ("reset_unknowns = zero\n", 0),
                         ("reset_unknowns = 0\n", 1)):
        with pytest.raises(MeasureError):
            bench_logic.read_reset(text, status)


def test_reach_is_read_once_from_the_logic(tmp_path):
    good = tmp_path / "good.sv"
    good.write_text("module m #(\n  parameter int REACH_COUNTS   = 8,\n  parameter int LOCK_WINDOW = 32\n);\nendmodule\n")
    assert bench_logic.reach_counts(good) == 8
    twice = tmp_path / "twice.sv"
    twice.write_text("parameter int REACH_COUNTS = 8;\nparameter int REACH_COUNTS = 5;\n")
    missing = tmp_path / "missing.sv"
    missing.write_text("parameter int LOCK_WINDOW = 32;\n")
    for source in (twice, missing):
        with pytest.raises(MeasureError):
            bench_logic.reach_counts(source)
    assert bench_logic.reach_counts() == 8
