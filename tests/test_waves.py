# =============================================================================
# test_waves.py  Tests of the wrdata reader
# =============================================================================
from pathlib import Path

import numpy as np
import pytest

from sim.waves import WaveError, read_wrdata

CASES = Path(__file__).parent / "cases"


def test_good_file():
    waves = read_wrdata(CASES / "good.txt")
    assert waves.names == ("v(xpll.vbp)", "v(ref)", "i(vsupply)")
    np.testing.assert_array_equal(waves.time, [0, 1e-12, 2e-12, 3e-12])
    np.testing.assert_array_equal(waves["v(xpll.vbp)"], [0.45, 0.4501, 0.4502, 0.4503])
    np.testing.assert_array_equal(waves["XPLL.VBP"], waves["v(xpll.vbp)"])
    np.testing.assert_array_equal(waves["ref"], [0, 0.07, 0.14, 0.21])
    assert waves["I(vsupply)"][-1] == -1.3e-3


def test_missing_vector_names_the_others():
    waves = read_wrdata(CASES / "good.txt")
    with pytest.raises(WaveError, match=r"xpll\.vbp"):
        waves["vctrl"]


def test_missing_file(tmp_path):
    with pytest.raises(WaveError):
        read_wrdata(tmp_path / "absent.txt")


@pytest.mark.parametrize("case", ["empty", "no_header", "garbled", "short_row", "nan",
                                  "decreasing", "repeated_time", "one_row"])
def test_bad_file(case):
    with pytest.raises(WaveError):
        read_wrdata(CASES / f"{case}.txt")


def test_sweep_scale():
    waves = read_wrdata(CASES / "dc_sweep.txt", scale="v-sweep")
    assert waves.time[-1] == pytest.approx(0.22)
    assert waves["vbp"][1] == pytest.approx(0.295)
    with pytest.raises(WaveError):
        read_wrdata(CASES / "dc_sweep.txt")


# =============================================================================
# Run records
# =============================================================================

def test_simulated_time_from_params(tmp_path):
    from sim import deck
    (tmp_path / "params.spice").write_text(".param band0=1\n.param tstop=9.2000e-09\n")
    assert deck.simulated_time(tmp_path) == pytest.approx(9.2e-9)
    (tmp_path / "params.spice").write_text(".param band0=1\n")
    assert deck.simulated_time(tmp_path) is None
    assert deck.simulated_time(tmp_path / "absent") is None
