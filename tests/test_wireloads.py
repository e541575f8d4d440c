# =============================================================================
# test_wireloads.py  Rows at normal and doubled wire loads
# =============================================================================
import shutil
from pathlib import Path

import pytest

from sim import wireloads

CASES = Path(__file__).parent / "cases" / "wireloads"


def rows():
    limits = wireloads.rows_of_limits(CASES / "limits.toml")
    normal = wireloads.read_values(CASES / "normal" / "spec" / "values.csv")
    doubled = wireloads.read_values(CASES / "doubled" / "spec" / "values.csv")
    return {row["name"]: row for row in wireloads.compare(limits, normal, doubled)}


def test_margin_sign_for_min_and_max_limits():
    # a max row: 14 ps under 20 ps is 6 ps inside; a min row: 5.0 GHz over 4.5 GHz is 0.5 GHz inside
    assert wireloads.margin(14.0, None, 20) == pytest.approx(6.0)
    assert wireloads.margin(22.0, None, 20) == pytest.approx(-2.0)
    assert wireloads.margin(5.0, 4.5, None) == pytest.approx(0.5)
    assert wireloads.margin(4.4, 4.5, None) == pytest.approx(-0.1)
    assert wireloads.margin(3.0, None, None) is None


def test_worst_corner_in_both_orders():
    assert wireloads.worst({"tt": 4.0, "ss": 14.0}, None, 20) == ("ss", pytest.approx(6.0))
    assert wireloads.worst({"ss": 14.0, "tt": 4.0}, None, 20) == ("ss", pytest.approx(6.0))
    assert wireloads.worst({"tt": 6.0, "ss": 5.0}, 4.5, None) == ("ss", pytest.approx(0.5))
    assert wireloads.worst({"ss": 5.0, "tt": 6.0}, 4.5, None) == ("ss", pytest.approx(0.5))


def test_rows_at_both_loads_and_the_finding():
    found = rows()
    # range_high: 5.0 GHz at ss normal (0.5 inside), 4.4 GHz doubled (0.1 short)
    assert found["range_high"]["normal"]["worst"] == ("ss", pytest.approx(0.5))
    assert found["range_high"]["doubled"]["worst"] == ("ss", pytest.approx(-0.1))
    assert found["range_high"]["status"] == "missed at doubled loads only"
    assert found["static_phase_error"]["doubled"]["worst"] == ("ss", pytest.approx(2.0))
    assert found["static_phase_error"]["status"] == "met at both"
    assert found["range_low"]["normal"]["worst"] == ("ff", pytest.approx(0.7))
    assert found["route_violations"]["status"] == "not measured"
    assert [key for key, _ in wireloads.findings(list(found.values()))] == ["doubled_loads_range_high"]


def test_loads_read_from_every_header():
    assert wireloads.check_loads(CASES / "normal", 0.15) == 2
    assert wireloads.check_loads(CASES / "doubled", 0.30) == 2
    with pytest.raises(wireloads.WireLoadError):
        wireloads.check_loads(CASES / "normal", 0.30)
    # one run folder at the other load is enough to fail
    with pytest.raises(wireloads.WireLoadError):
        wireloads.check_loads(CASES / "wrong", 0.30)
    with pytest.raises(wireloads.WireLoadError):
        wireloads.check_loads(CASES / "missing", 0.15)


def test_bench_corner_without_runs_fails(tmp_path):
    shutil.copytree(CASES / "doubled", tmp_path / "run")
    (tmp_path / "run" / "spec" / "step" / "tt").mkdir(parents=True)
    with pytest.raises(wireloads.WireLoadError):
        wireloads.check_loads(tmp_path / "run", 0.30)


def test_garbled_or_missing_values_fail():
    for name in ("garbled.csv", "no_columns.csv", "twice.csv", "absent.csv"):
        with pytest.raises(wireloads.WireLoadError):
            wireloads.read_values(CASES / name)


def test_datasheet_block_replaced_once():
    text = f"1. Rows\n{wireloads.BEGIN}\nold\n{wireloads.END}\nafter\n"
    assert wireloads.with_block(text, [wireloads.BEGIN, "new", wireloads.END]) == \
        f"1. Rows\n{wireloads.BEGIN}\nnew\n{wireloads.END}\nafter\n"
    for bad in ("no block\n", f"{wireloads.END}\n{wireloads.BEGIN}\n", f"{wireloads.BEGIN}\n{wireloads.BEGIN}\n{wireloads.END}\n"):
        with pytest.raises(wireloads.WireLoadError):
            wireloads.with_block(bad, ["x"])


def test_printed_figures_of_a_bench_log(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("# run gain_b0 0.4 CPU min\nband = 3\npump1_up_ua = 26.304\nnot a figure\nx = 1.2.3\n")
    assert wireloads.printed(log) == {"band": 3.0, "pump1_up_ua": pytest.approx(26.304)}
    with pytest.raises(wireloads.WireLoadError):
        wireloads.bench_figures(tmp_path / "empty")
