# =============================================================================
# test_crossings.py  Tests of the crossings summary
# =============================================================================
import shutil
from pathlib import Path

import pytest

from sim import crossings

CASES = Path(__file__).parent / "cases" / "crossings"


def test_table_rows():
    rows = crossings.table_rows((CASES / "table.md").read_text())
    assert rows[0] == ["row", "corner", "figure", "limit", "result"]
    assert rows[2] == ["band_overlap", "ss", "3.1 %", "min 5 %", "FAIL"]
    assert len(rows) == 3


def test_table_garbled_or_missing():
    with pytest.raises(crossings.CrossingError):
        crossings.table_rows((CASES / "garbled.md").read_text())
    with pytest.raises(crossings.CrossingError):
        crossings.table_rows("no table here\n")


def test_settings_applied():
    crossings.settings_applied(CASES / "good", "ss_cold")
    # the same headers carry the corner's passives, not the case's
    with pytest.raises(crossings.CrossingError, match="res_scale"):
        crossings.settings_applied(CASES / "good", "ss_passives_low")


def test_settings_missing_header(tmp_path):
    shutil.copytree(CASES / "good", tmp_path / "case")
    (tmp_path / "case" / "spec" / "model" / "ss_temp_-40.0" / "header.spice").unlink()
    with pytest.raises(crossings.CrossingError, match="0 headers"):
        crossings.settings_applied(tmp_path / "case", "ss_cold")


def test_command_names_every_setting():
    line = crossings.command("ff_hot_low")
    assert line[line.index("--corner") + 1] == "ff"
    assert "vdd=0.665" in line and "temp=125" in line
    assert line[line.index("--out") + 1].endswith("crossings/ff_hot_low")


def test_stops(tmp_path):
    found = crossings.stops(CASES / "stops.log")
    assert found == [("osc", "Error: frequency or vbp still moving at the end of: band 0 preset"),
                     ("model", "Error: ngspice in pumps_n16: Error")]
    (tmp_path / "empty.log").write_text("\n")
    with pytest.raises(crossings.CrossingError):
        crossings.stops(tmp_path / "empty.log")
    with pytest.raises(crossings.CrossingError):
        crossings.stops(tmp_path / "missing.log")


def test_command_with_doubled_wire_loads():
    line = crossings.command("ss_cold", wire=2.0)
    assert line[line.index("-D") + 1] == "wire_scale=2"
    assert line[line.index("--out") + 1].endswith("crossings_doubled/ss_cold")
    assert "-D" not in crossings.command("ss_cold")
