# =============================================================================
# test_stepcompare.py  Row figures at two maximum steps
# =============================================================================
from pathlib import Path

import pytest

from sim import stepcompare

CASES = Path(__file__).parent / "cases" / "stepcompare"


def rows_by_name(rows):
    return {row[0]: row for row in rows}


def test_known_changes():
    rows = rows_by_name(stepcompare.compare("osc", CASES / "osc_1ps.log", CASES / "osc_2ps.log"))
    name, one, two, moved, limit, unit, within = rows["range_low_ghz"]
    assert moved == pytest.approx(100 * 0.0031 / 2.81)
    assert unit == "%" and not within
    assert rows["band_overlap_pct"][3] == pytest.approx(-0.05) and rows["band_overlap_pct"][6]
    assert rows["drift_margin_pct"][3] == pytest.approx(0.25) and not rows["drift_margin_pct"][6]
    assert rows["order_states_decoded"][6]


def test_both_orders():
    forward = rows_by_name(stepcompare.compare("osc", CASES / "osc_1ps.log", CASES / "osc_2ps.log"))
    backward = rows_by_name(stepcompare.compare("osc", CASES / "osc_2ps.log", CASES / "osc_1ps.log"))
    assert forward["drift_margin_pct"][3] == pytest.approx(-backward["drift_margin_pct"][3])
    assert forward["drift_margin_pct"][6] == backward["drift_margin_pct"][6]


def test_time_limit():
    moved, limit, unit = stepcompare.change("static_phase_error_ps", 8.81, 9.20)
    assert moved == pytest.approx(0.39) and limit == 0.3 and unit == "ps"
    assert stepcompare.change("offset_slope_ps_per_cycle", 0.085, 0.08)[2] == "ps"


def test_missing_figure_is_not_within():
    rows = rows_by_name(stepcompare.compare("loop", CASES / "loop_1ps.log", CASES / "loop_1ps.log"))
    assert rows["static_phase_error_ps"][6]
    assert rows["power_mw"][3] is None and not rows["power_mw"][6]


def test_garbled_or_absent_input_fails(tmp_path):
    with pytest.raises(ValueError):
        stepcompare.compare("loop", CASES / "loop_1ps.log", CASES / "loop_garbled.log")
    with pytest.raises(OSError):
        stepcompare.compare("loop", CASES / "loop_1ps.log", tmp_path / "absent.log")
    with pytest.raises(ValueError):
        stepcompare.compare("nobench", CASES / "loop_1ps.log", CASES / "loop_1ps.log")
    assert stepcompare.main(["osc", str(CASES / "osc_1ps.log"), str(CASES / "osc_2ps.log")]) == 2
