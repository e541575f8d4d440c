# =============================================================================
# test_pump_gains.py  Tests of the seed's pump gains against the tables
# =============================================================================
from pathlib import Path

import numpy as np
import pytest

from sim import deck, loopmodel, mismatch

LOG = (Path(__file__).parent / "cases" / "pump_bench.log").read_text()
PUMP1 = loopmodel.PumpTable(np.array([0.2, 0.5]), np.array([35e-6, 35e-6]), np.array([30e-6, 30e-6]))
PUMP2 = loopmodel.PumpTable(np.array([0.2, 0.5]), np.array([20e-6, 20e-6]), np.array([40e-6, 40e-6]))


def test_known_gains():
    gains = mismatch.pump_gains(LOG, PUMP1, PUMP2, 0.33, 0.34)
    # pump 1: 0.4 fC over 20 ps against 35 uA, 0.9 fC against 30 uA
    assert gains["pump1_source_gain"] == pytest.approx(0.4e-15 / (20e-12 * 35e-6))
    assert gains["pump1_sink_gain"] == pytest.approx(1.5)
    # pump 2: 0.4 fC against 20 uA, 0.4 fC against 40 uA
    assert gains["pump2_source_gain"] == pytest.approx(1.0)
    assert gains["pump2_sink_gain"] == pytest.approx(0.5)


def test_swapped_edges_fail():
    lines = LOG.splitlines()
    lag, lead = lines.index("pump_charge_lag_fc = -0.3"), lines.index("pump_charge_lead_fc = 1.0")
    lines[lag], lines[lead] = "pump_charge_lag_fc = 1.0", "pump_charge_lead_fc = -0.3"
    with pytest.raises(deck.RunError):
        mismatch.pump_gains("\n".join(lines), PUMP1, PUMP2, 0.33, 0.34)


def test_missing_or_failed_fails():
    with pytest.raises(deck.RunError):
        mismatch.pump_gains(LOG.replace("pump2_charge_lag_fc = -0.6\n", ""), PUMP1, PUMP2, 0.33, 0.34)
    with pytest.raises(deck.RunError):
        mismatch.pump_gains(LOG + "pump_offset_measure_failed = 1\n", PUMP1, PUMP2, 0.33, 0.34)
    with pytest.raises(deck.RunError):
        mismatch.pump_gains(LOG.replace("pump_step_ps = 20", "pump_step_ps = 0"), PUMP1, PUMP2, 0.33, 0.34)


def test_scaled_table():
    table = PUMP1.scaled(0.5, 2.0)
    assert table.at(0.3) == pytest.approx((17.5e-6, 60e-6))
    assert PUMP1.at(0.3) == pytest.approx((35e-6, 30e-6))
