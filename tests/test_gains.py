# =============================================================================
# test_gains.py  Known-answer tests of the gains and the drift margin
# =============================================================================
import types

import numpy as np
import pytest

from sim import gains
from sim.measure import MeasureError
from sim.waves import Waves

TEMPERATURES = [-40, 0, 25, 75, 125]
RISING = [4.00e9, 4.02e9, 4.03e9, 4.04e9, 4.06e9]


# =============================================================================
# Drift margin
# =============================================================================

def test_drift_margin_known_answer():
    found = gains.drift_margin([3.5e9, 4.6e9], 8.0, TEMPERATURES, RISING)
    assert found["room_below_pct"] == pytest.approx(12.5)
    assert found["room_above_pct"] == pytest.approx(15.0)
    assert found["room_pct"] == pytest.approx(12.5 - 4.0 - 1.6)
    assert found["drift_pct"] == pytest.approx(100 * 0.06 / 4.03)
    assert found["margin_pct"] == pytest.approx(6.9 - 100 * 0.06 / 4.03)


def test_drift_margin_edges_in_either_order():
    forward = gains.drift_margin([3.5e9, 4.6e9], 8.0, TEMPERATURES, RISING)
    backward = gains.drift_margin([4.6e9, 3.5e9], 8.0, TEMPERATURES, RISING)
    assert forward == backward


@pytest.mark.parametrize("edges", [[3.7e9, 4.6e9], [4.6e9, 3.7e9], [3.4e9, 4.3e9], [4.3e9, 3.4e9]])
def test_drift_margin_takes_the_tighter_side(edges):
    found = gains.drift_margin(edges, 8.0, TEMPERATURES, RISING)
    assert found["room_pct"] == pytest.approx(7.5 - 5.6)


def test_drift_margin_sign():
    found = gains.drift_margin([3.8e9, 4.3e9], 2.0, TEMPERATURES, [3.9e9, 3.95e9, 4.0e9, 4.05e9, 4.1e9])
    assert found["room_pct"] == pytest.approx(5.0 - 2.6)
    assert found["drift_pct"] == pytest.approx(5.0)
    assert found["margin_pct"] == pytest.approx(-2.6)


def test_drift_is_the_full_spread_in_either_direction():
    falling = gains.drift_margin([3.5e9, 4.6e9], 8.0, TEMPERATURES, RISING[::-1])
    hump = gains.drift_margin([3.5e9, 4.6e9], 8.0, TEMPERATURES, [4.0e9, 4.1e9, 4.05e9, 4.02e9, 4.01e9])
    assert falling["drift_pct"] == pytest.approx(100 * 0.06 / 4.03)
    assert hump["drift_pct"] == pytest.approx(100 * 0.1 / 4.036)


def test_target_outside_the_band_leaves_negative_room():
    found = gains.drift_margin([4.1e9, 4.6e9], 0.0, TEMPERATURES, RISING)
    assert found["room_below_pct"] == pytest.approx(-2.5)
    assert found["margin_pct"] < -4


@pytest.mark.parametrize("edges, step, temperatures, freqs", [
    ([3.5e9], 8.0, TEMPERATURES, RISING),
    ([3.5e9, np.nan], 8.0, TEMPERATURES, RISING),
    ([3.5e9, 4.6e9], np.nan, TEMPERATURES, RISING),
    ([3.5e9, 4.6e9], -1.0, TEMPERATURES, RISING),
    ([3.5e9, 4.6e9], 8.0, [-40, 0, 25, 75], RISING[:4]),
    ([3.5e9, 4.6e9], 8.0, [0, 25, 75, 125], RISING[:4]),
    ([3.5e9, 4.6e9], 8.0, [-40, 125], RISING[:2]),
    ([3.5e9, 4.6e9], 8.0, TEMPERATURES, RISING[:4]),
    ([3.5e9, 4.6e9], 8.0, TEMPERATURES, RISING[:4] + [np.nan]),
    ([3.5e9, 4.6e9], 8.0, TEMPERATURES, []),
])
def test_drift_margin_missing_input_fails(edges, step, temperatures, freqs):
    with pytest.raises(MeasureError):
        gains.drift_margin(edges, step, temperatures, freqs)


# =============================================================================
# Band search landing
# =============================================================================

def test_search_band_and_step():
    presets = [2.9e9, 3.2e9, 3.5e9, 3.9e9, 4.2e9, 4.5e9]
    assert gains.search_band(presets) == 3
    assert gains.search_band(presets[::-1]) == 2
    assert gains.largest_step_pct(presets) == pytest.approx(100 * 0.4 / 3.5)
    assert gains.largest_step_pct(presets[::-1]) == pytest.approx(100 * 0.4 / 3.5)
    with pytest.raises(MeasureError):
        gains.search_band([4.0e9])
    with pytest.raises(MeasureError):
        gains.largest_step_pct([3.9e9, np.nan])


# =============================================================================
# Gains and compression
# =============================================================================

def test_gain_known_answer_and_sign():
    assert gains.gain((4.0e9, 0.355), (3.95e9, 0.363)) == pytest.approx(-6.25e9)
    assert gains.gain((3.95e9, 0.363), (4.0e9, 0.355)) == pytest.approx(-6.25e9)
    assert gains.gain((4.0e9, 0.35), (4.2e9, 0.375)) == pytest.approx(8e9)
    with pytest.raises(MeasureError):
        gains.gain((4.0e9, 0.35), (4.1e9, 0.35))
    with pytest.raises(MeasureError):
        gains.gain((4.0e9, 0.35), (np.nan, 0.36))


def test_compression():
    assert gains.compression_pct(-6.3e9, -2.8e9) == pytest.approx(100 * (1 - 2.8 / 6.3))
    assert gains.compression_pct(-2.8e9, -6.3e9) == pytest.approx(-125.0)
    with pytest.raises(MeasureError):
        gains.compression_pct(0.0, -2.8e9)
    with pytest.raises(MeasureError):
        gains.compression_pct(np.nan, -2.8e9)


# =============================================================================
# Frequency at the end of a segment
# =============================================================================

def phase_edges(periods, start=1e-9):
    """Rising edges of 24 phases for a list of periods, phase j delayed by j / 24 of a period."""
    base = start + np.concatenate([[0], np.cumsum(periods)])
    return [base + phase * periods[0] / 24 for phase in range(24)]


def test_settled_frequency_known_answer():
    edges = phase_edges([250e-12] * 6 + [260e-12])
    earlier, last, _ = gains.settled_frequency(edges, 3e-9)
    assert earlier == pytest.approx(4e9)
    assert last == pytest.approx(1 / 260e-12)


def test_settled_frequency_ignores_edges_after_the_end():
    edges = phase_edges([250e-12] * 8 + [200e-12] * 8)
    earlier, last, _ = gains.settled_frequency(edges, 1e-9 + 8 * 250e-12 + 1e-12)
    assert earlier == pytest.approx(4e9, rel=1e-9)
    assert last == pytest.approx(4e9, rel=1e-9)


def test_settled_frequency_needs_every_phase():
    edges = phase_edges([250e-12] * 6)
    with pytest.raises(MeasureError):
        gains.settled_frequency(edges[:23], 3e-9)
    edges[5] = edges[5][:2]
    with pytest.raises(MeasureError):
        gains.settled_frequency(edges, 3e-9)


def square_waves(segments, step=1e-12):
    """24 phases whose frequency and vbp are held within each (length, freq, vbp) segment."""
    time = np.arange(0, sum(length for length, _, _ in segments), step)
    bounds = np.cumsum([0] + [length for length, _, _ in segments])
    freq = np.zeros_like(time)
    vbp = np.zeros_like(time)
    for (length, f, v), start in zip(segments, bounds):
        inside = time >= start
        freq[inside], vbp[inside] = f, v
    phase = np.cumsum(freq) * step
    columns = [time, vbp] + [0.35 + 0.3 * np.sin(2 * np.pi * (phase - j / 24)) for j in range(24)]
    names = ["time", "v(vbp)"] + [f"v(ph{j})" for j in range(24)]
    return Waves(names, np.column_stack(columns))


def test_read_segments_and_settling():
    segments = (gains.Segment("preset", "centre", 0, 3e-9, 0.05), gains.Segment("vbp_small", "centre", 2e-6, 2e-9, 0.15))
    corner = types.SimpleNamespace(vdd=0.7)
    data = square_waves([(3e-9, 4e9, 0.355), (2e-9, 3.95e9, 0.363)])
    found = gains.read_segments(corner, data, segments)
    assert found["preset"].freq == pytest.approx(4e9, rel=1e-4)
    assert found["vbp_small"].freq == pytest.approx(3.95e9, rel=1e-4)
    assert found["vbp_small"].vbp == pytest.approx(0.363)
    assert gains.unsettled(found, segments) == []

    # the step lands inside the last two periods of the second segment
    late = square_waves([(4.8e-9, 4e9, 0.355), (0.2e-9, 3.6e9, 0.363)])
    found = gains.read_segments(corner, late, segments)
    assert gains.unsettled(found, segments) == ["vbp_small"]
    loose = (segments[0], gains.Segment("vbp_small", "centre", 2e-6, 2e-9, 20.0))
    assert gains.unsettled(found, loose) == ["vbp_small"]
    assert gains.unsettled(found, loose, volts=0.1) == []
    with pytest.raises(MeasureError):
        gains.unsettled(found, segments[:1])


# =============================================================================
# Band sweep
# =============================================================================

def test_bands_text_steps_each_bit_at_its_code():
    ends = gains.sweep_ends()
    lines = gains.bands_text(None).splitlines()
    assert len(lines) == 3
    # bit 2 rises once, at the end of band 3, and bit 0 changes at every end
    assert f"{ends[3]:.4e} {{vdd*0}} {ends[3] + gains.SWEEP_EDGE:.4e} {{vdd*1}}" in lines[2]
    assert lines[2].count("vdd*1") == 1
    assert lines[0].count("{vdd*") == 1 + 2 * 7
    assert lines[1].startswith("vb1")


def test_read_sweep_known_answer():
    corner = types.SimpleNamespace(vdd=0.7)
    freqs = [3.2e9 * 1.07 ** band for band in range(8)]
    ends = gains.sweep_ends()
    lengths = [ends[0]] + [gains.SWEEP_HOLD] * 7
    found = gains.read_sweep(corner, square_waves([(length, f, 0.35) for length, f in zip(lengths, freqs)]))
    assert [f for f, _ in found] == pytest.approx(freqs, rel=2e-3)
    assert max(settle for _, settle in found) < gains.SWEEP_TOLERANCE
    # the bands read in their own order: a reversed sweep reads reversed
    back = gains.read_sweep(corner, square_waves([(length, f, 0.35) for length, f in zip(lengths, freqs[::-1])]))
    assert [f for f, _ in back] == pytest.approx(freqs[::-1], rel=2e-3)


def test_read_sweep_short_run_fails():
    corner = types.SimpleNamespace(vdd=0.7)
    with pytest.raises(MeasureError):
        gains.read_sweep(corner, square_waves([(8e-9, 4e9, 0.35)]))
