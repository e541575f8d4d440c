# =============================================================================
# test_coldstart.py  Cold-start model runs and their readings
# =============================================================================
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from sim import coldstart
from sim.measure import MeasureError

CASES = Path(__file__).parent / "cases" / "coldstart"
PRESETS = (3.2e9, 3.45e9, 3.7e9, 3.9e9, 4.15e9, 4.4e9, 4.6e9, 4.85e9)


def fitted(band, f0=4.0e9, vc0=0.34, kc1=-8e9, kc2=0.0, presets=PRESETS):
    return SimpleNamespace(band=band, f0=f0, vc0=vc0, kc1=kc1, kc2=kc2, presets=presets)


# =============================================================================
# Band tuning
# =============================================================================

def test_fitted_band_moves_to_the_centre():
    tuning = coldstart.band_tuning({16: fitted(3, kc2=10e9)}, 0.35)
    # 4.0 GHz at 0.34 V falls 8 GHz/V: 3.92 GHz at 0.35 V, plus the square term
    assert tuning[3].f0 == pytest.approx(4.0e9 - 8e9 * 0.01 + 10e9 * 1e-4)
    assert tuning[3].k1 == pytest.approx(-8e9 + 2 * 10e9 * 0.01)
    assert coldstart.band_frequency(tuning, 3, 0.34, 0.35) == pytest.approx(4.0e9)


def test_other_bands_take_the_sweep_and_the_nearest_relative_slope():
    tuning = coldstart.band_tuning({14: fitted(1, f0=3.45e9, vc0=0.35, kc1=-6.9e9),
                                    18: fitted(6, f0=4.6e9, vc0=0.35, kc1=-9.2e9)}, 0.35)
    assert tuning[0].f0 == pytest.approx(3.2e9)
    assert tuning[0].k1 == pytest.approx(-6.9e9 * 3.2 / 3.45)
    assert tuning[7].k1 == pytest.approx(-9.2e9 * 4.85 / 4.6)
    # band 3 lies 2 from band 1 and 3 from band 6
    assert tuning[3].k1 == pytest.approx(-6.9e9 * 3.9 / 3.45)


def test_band_tuning_needs_rising_presets_for_every_band():
    with pytest.raises(MeasureError):
        coldstart.band_tuning({16: fitted(3, presets=PRESETS[:7])}, 0.35)
    with pytest.raises(MeasureError):
        coldstart.band_tuning({16: fitted(3, presets=PRESETS[::-1])}, 0.35)
    with pytest.raises(MeasureError):
        coldstart.band_tuning({}, 0.35)


# =============================================================================
# Reference
# =============================================================================

def test_reference_edges_keep_their_period_and_lose_the_gap():
    edges = coldstart.reference_edges(101e-9, period=4e-9, first=1e-9)
    assert edges.size == 26
    assert np.allclose(np.diff(edges), 4e-9)
    gapped = coldstart.reference_edges(101e-9, period=4e-9, first=1e-9, gap=(40e-9, 60e-9))
    assert gapped.size == 21
    assert not np.any((gapped > 40e-9) & (gapped < 60e-9))


def test_reference_jitter_is_seeded_and_of_its_size():
    first = coldstart.reference_edges(40e-6, jitter=3e-12, seed=7)
    again = coldstart.reference_edges(40e-6, jitter=3e-12, seed=7)
    other = coldstart.reference_edges(40e-6, jitter=3e-12, seed=8)
    clean = coldstart.reference_edges(40e-6)
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)
    assert np.std(first - clean) == pytest.approx(3e-12, rel=0.1)


def test_reference_source_crosses_half_at_each_edge():
    text = coldstart.reference_text([1e-9, 5e-9], period=4e-9, edge=10e-12)
    values = [float(value) for line in text.splitlines()[1:-1] for value in line[1:].split()]
    times, levels = np.array(values[0::2]), np.array(values[1::2])
    assert np.all(np.diff(times) > 0)
    assert np.interp(1e-9, times, levels) == pytest.approx(0.5)
    assert np.interp(3e-9, times, levels) == pytest.approx(0.5)
    assert np.interp(5e-9, times, levels) == pytest.approx(0.5)
    assert np.interp(2e-9, times, levels) == 1 and np.interp(4e-9, times, levels) == 0


def test_reference_fails_on_edges_too_close_or_a_bad_period():
    with pytest.raises(MeasureError):
        coldstart.reference_text([1e-9, 2.5e-9], period=4e-9)
    with pytest.raises(MeasureError):
        coldstart.reference_edges(1e-6, period=0)


# =============================================================================
# Log readings
# =============================================================================

def test_log_gives_reset_counts_and_lock_time():
    record = coldstart.read_log((CASES / "good.log").read_text())
    assert record.reset == pytest.approx(2e-9)
    assert record.counts == [(pytest.approx(345.001e-9), 4, 33, False)]
    assert len(record.fb) == 2
    # the first rise of locked, from the release of reset
    assert coldstart.lock_time(record) == pytest.approx(1789.003e-9 - 2e-9)
    assert coldstart.signal_edges(record, "locked", 0)[1:] == [pytest.approx(2500.003e-9)]
    assert coldstart.final_state(record)["lol"] == 1


def test_log_without_lock_gives_no_lock_time():
    text = "\n".join(line for line in (CASES / "good.log").read_text().splitlines() if "locked 1" not in line)
    assert coldstart.lock_time(coldstart.read_log(text)) is None


@pytest.mark.parametrize("name", ["no_reset.log", "garbled.log", "unknown.log"])
def test_log_without_reset_or_with_a_garbled_line_fails(name):
    with pytest.raises(MeasureError):
        coldstart.read_log((CASES / name).read_text())


def test_empty_log_fails():
    with pytest.raises(MeasureError):
        coldstart.read_log("")
