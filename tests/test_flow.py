# =============================================================================
# test_flow.py  Figures read from the OpenROAD flow's reports
# =============================================================================
import json
import os
import time
from pathlib import Path

import pytest

from sim import bench_flow, measure

CASES = Path(__file__).parent / "cases" / "flow"


def test_route_violations_is_the_last_count():
    # the log counts 218, 5 and 3; the first or the largest would be wrong
    metrics = json.loads((CASES / "route.json").read_text())
    assert bench_flow.route_violations((CASES / "route.log").read_text(), metrics) == 3


def test_route_log_and_metrics_must_agree():
    with pytest.raises(measure.MeasureError, match="metrics at 0"):
        bench_flow.route_violations((CASES / "route.log").read_text(), {"detailedroute__route__drc_errors": 0})


def test_route_log_without_a_count_fails():
    with pytest.raises(measure.MeasureError, match="Number of violations"):
        bench_flow.route_violations("[INFO DRT-0198] Complete detail routing.\n",
                                    {"detailedroute__route__drc_errors": 0})
    with pytest.raises(measure.MeasureError, match="drc_errors"):
        bench_flow.route_violations((CASES / "route.log").read_text(), {})


def test_slacks_in_ns_keep_their_order_and_sign():
    # 1896.12 ps setup, -21.66 ps hold: a factor of 1000, a swap or a lost sign shows
    setup, hold = bench_flow.worst_slacks_ns(json.loads((CASES / "final.json").read_text()))
    assert setup == pytest.approx(1.89612)
    assert hold == pytest.approx(-0.0216629)


def test_missing_or_garbled_slack_fails():
    with pytest.raises(measure.MeasureError, match="hold__ws"):
        bench_flow.worst_slacks_ns({"finish__timing__setup__ws": 10.0})
    with pytest.raises(measure.MeasureError, match="not a number"):
        bench_flow.worst_slacks_ns({"finish__timing__setup__ws": "N/A", "finish__timing__hold__ws": 1.0})


def test_derate_is_the_smaller_side():
    # early 0.95 (5 %) and late 1.07 (7 %): 5 %, whichever side is written first
    text = (CASES / "final.sdc").read_text()
    assert bench_flow.derate_pct(text) == pytest.approx(5.0)
    swapped = "set_timing_derate -late 1.0300\nset_timing_derate -early 0.9000\n"
    assert bench_flow.derate_pct(swapped) == pytest.approx(3.0)


def test_swapped_derate_is_negative():
    # early 1.05 and late 0.95 narrow the spread: -5 %, not +5 %
    assert bench_flow.derate_pct("set_timing_derate -early 1.0500\nset_timing_derate -late 0.9500\n") == \
        pytest.approx(-5.0)


def test_no_derate_or_one_side_is_zero_and_garbled_fails():
    assert bench_flow.derate_pct("current_design pll_ctrl\n") == 0.0
    assert bench_flow.derate_pct("set_timing_derate -late 1.0500\n") == 0.0
    with pytest.raises(measure.MeasureError, match="unread derate"):
        bench_flow.derate_pct((CASES / "garbled.sdc").read_text())


def test_timed_corners_from_the_power_section():
    assert bench_flow.timed_corners((CASES / "finish.rpt").read_text()) == {"slow", "fast"}
    assert bench_flow.timed_corners((CASES / "finish_slow_only.rpt").read_text()) == {"slow"}
    with pytest.raises(measure.MeasureError, match="report_power"):
        bench_flow.timed_corners("finish report_worst_slack\nworst slack max 1.0\n")


def test_report_older_than_the_run_fails(tmp_path):
    report = tmp_path / "6_report.json"
    report.write_text("{}")
    started = time.time()
    os.utime(report, (started - 60, started - 60))
    with pytest.raises(measure.MeasureError, match="older than this run"):
        bench_flow.fresh(report, started)
    os.utime(report, (started + 1, started + 1))
    assert bench_flow.fresh(report, started) == report
    with pytest.raises(measure.MeasureError, match="wrote no"):
        bench_flow.fresh(tmp_path / "6_final.sdc", started)


def test_garbled_metrics_fail(tmp_path):
    (tmp_path / "bad.json").write_text("{\"finish__timing__setup__ws\": ")
    with pytest.raises(measure.MeasureError, match="not JSON"):
        bench_flow.read_metrics(tmp_path / "bad.json")
    (tmp_path / "list.json").write_text("[1, 2]")
    with pytest.raises(measure.MeasureError, match="no metrics table"):
        bench_flow.read_metrics(tmp_path / "list.json")


def test_flow_without_flow_home_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(SystemExit):
        bench_flow.run_flow(tmp_path / "orfs")
