# =============================================================================
# test_phasenoise.py  Noise tables, kick linearity and level gains
# =============================================================================
from pathlib import Path

import numpy as np
import pytest

from sim import phasenoise
from sim.measure import MeasureError

CASES = Path(__file__).resolve().parent / "cases" / "noise"
FREQS = np.logspace(6, 8, 21)


# =============================================================================
# Noise tables
# =============================================================================

def test_table_splits_white_and_flicker():
    table = phasenoise.read_noise(CASES / "good.txt")
    white, flicker = phasenoise.device_noise(table, "xc.nin1")
    # the two channel generators of one name add in power: 3^2 + 4^2 pA^2/Hz
    np.testing.assert_allclose(white, 25e-24, rtol=1e-8)
    np.testing.assert_allclose(flicker, 9e-24 * 1e6 / FREQS, rtol=1e-8)
    white, flicker = phasenoise.device_noise(table, "xbias.rz")
    np.testing.assert_allclose(white, 4e-24, rtol=1e-8)
    np.testing.assert_allclose(flicker, 0.0, atol=1e-40)
    np.testing.assert_allclose(table["spectrum"] ** 2, 29e-24 + 9e-24 * 1e6 / FREQS, rtol=1e-8)
    assert phasenoise.devices(table, "xbias.") == ["xbias.rz"]
    assert phasenoise.BUFFER.match("xbias.rz") and not phasenoise.BUFFER.match("xbias.rzz")


def test_input_referred_table():
    table = phasenoise.read_noise(CASES / "good.txt", prefix="inoise_")
    np.testing.assert_allclose(table["spectrum"] ** 2, 1e6 * (29e-24 + 9e-24 * 1e6 / FREQS), rtol=1e-8)


@pytest.mark.parametrize("name", ["garbled.txt", "short_row.txt", "other_grid.txt", "no_total.txt", "negative.txt",
                                  "missing.txt"])
def test_bad_tables_fail(name):
    with pytest.raises(MeasureError):
        phasenoise.read_noise(CASES / name)


def test_missing_device_fails():
    with pytest.raises(MeasureError):
        phasenoise.device_noise(phasenoise.read_noise(CASES / "good.txt"), "xc.nin2")


# =============================================================================
# Kicks and levels
# =============================================================================

class Shifts:
    def __init__(self, shifts):
        self.shifts = np.asarray(shifts, dtype=float)


def test_linearity_known_answer():
    half = Shifts([1.0, -2.0, 0.5])
    full = Shifts([2.1, -4.2, 1.05, 9.0])
    assert phasenoise.linearity_pct(full, half) == pytest.approx(100 * 0.1 / 2.1, rel=1e-9)
    assert phasenoise.linearity_pct(Shifts([2.0, -4.0, 1.0]), half) == pytest.approx(0.0, abs=1e-12)


class Run:
    """A differential reference output whose frequency steps at given times."""

    def __init__(self, steps, stop):
        self.time = np.arange(0, stop, 0.5e-12)
        frequency = np.full(self.time.size, 4.0e9)
        for when, value in steps:
            frequency[self.time >= when] = value
        phase = 2 * np.pi * np.cumsum(frequency) * 0.5e-12
        self.values = {"xcore.o1p": 0.45 + 0.2 * np.sin(phase), "xcore.o1n": 0.45 - 0.2 * np.sin(phase)}

    def __getitem__(self, name):
        return self.values[name]


def test_level_gains_known_answer():
    # 2 mV on vbp takes 16 MHz off, 2 mV on vbn adds 30 MHz
    plan = phasenoise.KickPlan("half", [], (1,), False, 6e-9, (3e-9, 4.5e-9))
    run = Run([(3e-9, 3.984e9), (4.5e-9, 4.030e9)], 6e-9)
    kbp, kbn = phasenoise.level_gains(run, plan)
    assert kbp == pytest.approx(-16e6 / 2e-3, rel=0.01)
    assert kbn == pytest.approx(30e6 / 2e-3, rel=0.01)


def test_level_gains_need_crossings():
    plan = phasenoise.KickPlan("half", [], (1,), False, 6e-9, (3e-9, 4.5e-9))
    run = Run([], 6e-9)
    run.values["xcore.o1n"] = run.values["xcore.o1p"] + 1.0
    with pytest.raises(MeasureError):
        phasenoise.level_gains(run, plan)
