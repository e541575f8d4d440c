# =============================================================================
# test_measure.py  Known-answer tests of the measurements
# =============================================================================
import numpy as np
import pytest

from sim import measure
from sim.measure import (MeasureError, average_power, crossings, frequency, kvco, lock_state,
                         pair_offsets, periods, phase_spacing, rms_difference_pct,
                         rms_relative_pct, spur_dbc, tone_amplitude, phase_positions)

F_REF = 250e6
T_REF = 1 / F_REF
T_VCO = 250e-12
STEP = T_VCO / 24


# =============================================================================
# Edges and frequency
# =============================================================================

def test_crossings_of_sine():
    t = np.arange(0, 5e-9, 1e-12)
    delay = 123.4e-12
    v = 0.35 + 0.3 * np.sin(2 * np.pi * 1e9 * (t - delay))
    rise = crossings(t, v, 0.35, "rise")
    fall = crossings(t, v, 0.35, "fall")
    np.testing.assert_allclose(rise, delay + np.arange(5) * 1e-9, rtol=0, atol=1e-15)
    np.testing.assert_allclose(fall, delay + 0.5e-9 + np.arange(5) * 1e-9, rtol=0, atol=1e-15)


def test_crossings_at_a_sample():
    t = np.arange(8.0)
    np.testing.assert_array_equal(crossings(t, [-1, 0, 1, 0, -1, 0, 0, 1], 0, "rise"), [1, 5])
    np.testing.assert_array_equal(crossings(t, [-1, 0, 1, 0, -1, 0, 0, 1], 0, "fall"), [3])
    assert crossings(t, [-1, 0, -1, 0, -1, -2, -1, -1], 0, "rise").size == 0


def test_crossings_bad_edge():
    with pytest.raises(MeasureError):
        crossings([0, 1], [0, 1], 0.5, "up")


def test_frequency_and_periods():
    edges = 1e-9 + np.arange(6) * 0.25e-9
    assert frequency(edges) == pytest.approx(4e9, rel=1e-12)
    np.testing.assert_allclose(periods([0, 1e-9, 3e-9]), [1e-9, 2e-9])
    with pytest.raises(MeasureError):
        frequency(edges[:2])


# =============================================================================
# Phase detector view
# =============================================================================

def settling_edges(count=40, tau=2.0):
    ref = 2e-9 + np.arange(count) * T_REF
    offsets = 7e-12 + 33e-12 * np.exp(-np.arange(count) / tau)
    return ref, ref + offsets, offsets


def test_pair_offsets_and_lock():
    ref, fb, offsets = settling_edges()
    measured = pair_offsets(ref, fb)
    np.testing.assert_allclose(measured, offsets, rtol=0, atol=1e-18)
    assert measured[0] == pytest.approx(40e-12, abs=1e-18)
    locked, error, slope = lock_state(measured)
    assert locked
    assert abs(slope) < 1e-15
    assert error == pytest.approx(7e-12, abs=3e-15)


def test_pair_offsets_sign_when_fb_leads():
    ref = np.arange(10) * T_REF
    assert np.all(pair_offsets(ref, ref - 30e-12) == pytest.approx(-30e-12, abs=1e-18))


def test_pair_offsets_skip_ref_outside_fb_record():
    ref = np.arange(10) * T_REF
    fb = ref[3:7] + 5e-12
    assert pair_offsets(ref, fb).size == 4


def test_not_locked_while_settling():
    ref, fb, _ = settling_edges(count=20, tau=10.0)
    assert not lock_state(pair_offsets(ref, fb))[0]


def test_lock_needs_a_full_window():
    with pytest.raises(MeasureError):
        lock_state(np.full(14, 7e-12))
    with pytest.raises(MeasureError):
        lock_state([7e-12] * 14 + [float("nan")])


@pytest.mark.parametrize("position", [-9, -7])
def test_lock_tolerance_on_worst_offset(position):
    offsets = np.full(20, 7e-12)
    offsets[position] += 6e-12 * 15 / 14
    assert not lock_state(offsets)[0]
    offsets[position] = 7e-12 + 4e-12 * 15 / 14
    assert lock_state(offsets)[0]
    offsets[-16] = 50e-12
    assert lock_state(offsets)[0]


@pytest.mark.parametrize("sign", [1, -1])
def test_drifting_offsets_read_unlocked(sign):
    drifting = 7e-12 + sign * 0.3e-12 * np.arange(15)
    assert np.all(np.abs(drifting - drifting.mean()) <= 5e-12)
    locked, error, slope = lock_state(drifting)
    assert not locked
    assert slope == pytest.approx(sign * 0.3e-12, rel=1e-6)
    assert error == pytest.approx(7e-12 + sign * 2.1e-12, rel=1e-6)

    # the same values, interleaved, hold the same spread with no drift
    order = np.ravel(np.column_stack([np.arange(8), 14 - np.arange(8)]))[:15]
    settled = drifting[np.argsort(np.argsort(order))]
    assert np.ptp(settled) == pytest.approx(np.ptp(drifting))
    locked, _, slope = lock_state(settled)
    assert abs(slope) < 0.1e-12
    assert locked


def test_slow_fb_slips():
    ref = np.arange(12) * T_REF
    with pytest.raises(MeasureError):
        pair_offsets(ref, 10e-12 + np.arange(12) * 1.1 * T_REF)


def test_fast_fb_slips():
    ref = np.arange(12) * T_REF
    with pytest.raises(MeasureError, match="slip"):
        pair_offsets(ref, 10e-12 + np.arange(14) * 0.9 * T_REF)


def test_repeated_fb_edge_slips():
    ref = np.array([0, 1.2, 2.0, 3.0, 4.0]) * T_REF
    fb = np.array([0.0, 1.6, 3.0, 4.0]) * T_REF
    with pytest.raises(MeasureError, match="slip"):
        pair_offsets(ref, fb)


def test_missing_fb_edge():
    ref = np.arange(10) * T_REF
    with pytest.raises(MeasureError):
        pair_offsets(ref, np.delete(ref + 5e-12, 4))


# =============================================================================
# Reference spur and oscillator gain
# =============================================================================

def ripple_wave(amplitude):
    steps = np.random.default_rng(1).uniform(0.5e-12, 1.5e-12, 90000)
    t = np.concatenate(([0], np.cumsum(steps)))
    v = (0.45 + amplitude * np.sin(2 * np.pi * F_REF * t + 0.3)
         + 5e-3 * np.sin(2 * np.pi * 1e9 * t + 1.1))
    return t, v


@pytest.mark.parametrize("amplitude", [1e-3, 2e-3])
def test_tone_amplitude(amplitude):
    t, v = ripple_wave(amplitude)
    assert tone_amplitude(t, v, F_REF, 20.3e-9, 79.9e-9) == pytest.approx(amplitude, rel=0.01)


def test_tone_amplitude_short_window():
    t, v = ripple_wave(1e-3)
    with pytest.raises(MeasureError):
        tone_amplitude(t, v, F_REF, 20e-9, 27e-9)


def test_spur_dbc():
    assert spur_dbc(1e-3, 8e9, F_REF) == pytest.approx(20 * np.log10(8e6 / 5e8), abs=1e-12)
    assert spur_dbc(1e-3, 8e9, F_REF) == pytest.approx(-35.918, abs=1e-3)
    assert spur_dbc(2e-3, 8e9, F_REF) - spur_dbc(1e-3, 8e9, F_REF) == pytest.approx(6.0206, abs=1e-4)
    assert spur_dbc(1e-3, -8e9, F_REF) == spur_dbc(1e-3, 8e9, F_REF)


def test_kvco():
    volts = np.array([0.25, 0.30, 0.35, 0.40])
    assert kvco(4e9 + 8e9 * (volts - 0.3), volts) == pytest.approx(8e9, rel=1e-12)
    assert kvco(4e9 - 6e9 * (volts - 0.3), volts) == pytest.approx(-6e9, rel=1e-12)
    with pytest.raises(MeasureError):
        kvco([4e9], [0.3])
    with pytest.raises(MeasureError):
        kvco([4e9, 4.1e9], [0.3, 0.3])


# =============================================================================
# Phase spacing
# =============================================================================

def phase_set(shift=None):
    shift = np.zeros(24) if shift is None else shift
    cycles = np.arange(6) * T_VCO
    return [1e-9 + j * STEP + shift[j] + cycles for j in range(24)]


def test_exact_spacing():
    result = phase_spacing(phase_set())
    assert result["period"] == pytest.approx(T_VCO, rel=1e-12)
    assert result["worst"] < 1e-18


def test_one_phase_moved():
    shift = np.zeros(24)
    shift[7] = 1.5e-12
    result = phase_spacing(phase_set(shift))
    assert result["errors"][6] == pytest.approx(1.5e-12, abs=1e-18)
    assert result["errors"][7] == pytest.approx(-1.5e-12, abs=1e-18)
    assert result["worst"] == pytest.approx(1.5e-12, abs=1e-18)
    assert result["worst_index"] in (6, 7)


@pytest.mark.parametrize("large, small, sign", [(5, 18, 1), (18, 5, 1), (5, 18, -1)])
def test_worst_spacing_picked_in_either_order(large, small, sign):
    errors = np.zeros(24)
    errors[large], errors[small], errors[0] = 2e-12 * sign, -1e-12 * sign, -1e-12 * sign
    shift = np.concatenate(([0], np.cumsum(errors[:-1])))
    result = phase_spacing(phase_set(shift))
    np.testing.assert_allclose(result["errors"], errors, rtol=0, atol=1e-18)
    assert result["worst_index"] == large
    assert result["worst"] == pytest.approx(2e-12, abs=1e-18)


def test_swapped_phases():
    edges = phase_set()
    edges[7], edges[8] = edges[8], edges[7]
    result = phase_spacing(edges)
    assert result["errors"][6] == pytest.approx(STEP, abs=1e-18)
    assert result["errors"][8] == pytest.approx(STEP, abs=1e-18)
    assert result["worst_index"] == 7
    assert result["worst"] == pytest.approx(T_VCO - 2 * STEP, abs=1e-18)


def test_inverted_ring():
    shift = np.zeros(24)
    shift[[1, 4, 7, 10, 13, 16, 19, 22]] = T_VCO / 2
    result = phase_spacing(phase_set(shift))
    assert result["worst"] == pytest.approx(125e-12, abs=1e-18)


def test_spacing_uses_last_common_period():
    edges = phase_set()
    edges[3] = edges[3][:-1]
    edges[11] = edges[11][2:]
    result = phase_spacing(edges, period=T_VCO)
    assert result["worst"] < 1e-18


def test_spacing_needs_24_phases():
    with pytest.raises(MeasureError):
        phase_spacing(phase_set()[:23])


# =============================================================================
# Model agreement and power
# =============================================================================

def test_rms_difference():
    b = np.linspace(0, 1, 50)
    assert rms_difference_pct(b + 0.01, b, 0.5) == pytest.approx(2.0, rel=1e-9)
    assert rms_difference_pct(b + 0.01, b, -0.5) == pytest.approx(2.0, rel=1e-9)
    with pytest.raises(MeasureError):
        rms_difference_pct(b[:-1], b, 0.5)
    with pytest.raises(MeasureError):
        rms_difference_pct(b, b, 0)


def test_rms_relative():
    b = np.sin(np.linspace(0, 6, 100))
    assert rms_relative_pct(1.1 * b, b) == pytest.approx(10.0, rel=1e-9)
    with pytest.raises(MeasureError):
        rms_relative_pct(b, b[:-1])


def test_average_power():
    t = np.linspace(0, 10e-9, 11)
    assert average_power(t, np.full(11, -2e-3), 0.7, 1.5e-9, 8.5e-9) == pytest.approx(1.4e-3, rel=1e-12)
    ramp = 2e-3 * t / 10e-9
    assert average_power(t, ramp, 0.7, 2.5e-9, 5.5e-9) == pytest.approx(0.7 * 0.8e-3, rel=1e-12)
    with pytest.raises(MeasureError):
        average_power(t, ramp, 0.7, 5e-9, 11e-9)


def test_tone_amplitude_ignores_linear_drift():
    t = np.linspace(0, 60e-9, 60001)
    v = 0.35 + 1e-3 * np.sin(2 * np.pi * 250e6 * t) + 5e-3 * t / 60e-9
    assert tone_amplitude(t, v, 250e6, 0, 60e-9) == pytest.approx(1e-3, rel=0.01)


def test_phase_positions_of_one_moved_phase():
    period = 250e-12
    edges = [np.array([j * period / 24 + cycle * period for cycle in range(3)]) for j in range(24)]
    edges[7] = edges[7] + 1.5e-12
    positions = phase_positions(phase_spacing(edges)["errors"])
    assert positions[7] == pytest.approx(1.5e-12, abs=1e-15)
    assert positions[6] == pytest.approx(0, abs=1e-15)
    assert positions[8] == pytest.approx(0, abs=1e-15)


def test_phase_positions_sign_of_a_late_ring():
    period = 250e-12
    late = {4, 7, 10, 13, 16, 19, 22, 1}
    edges = [np.array([j * period / 24 + cycle * period + 2e-12 * (j in late) for cycle in range(3)]) for j in range(24)]
    positions = phase_positions(phase_spacing(edges)["errors"])
    assert np.mean(positions[sorted(late)]) == pytest.approx(2e-12, abs=1e-15)


# =============================================================================
# Overshoot of a step response
# =============================================================================

def test_overshoot_known_answer():
    response = np.array([-0.98, -0.6, -0.2, 0.1, 0.237, 0.15, 0.05])
    assert measure.overshoot(response) == pytest.approx(0.237)
    assert measure.overshoot(-np.linspace(1, 0.01, 10)) == 0.0


def test_overshoot_bad_input_fails():
    with pytest.raises(measure.MeasureError):
        measure.overshoot([0.9, 0.2, -0.1])
    with pytest.raises(measure.MeasureError):
        measure.overshoot([-1.0])
    with pytest.raises(measure.MeasureError):
        measure.overshoot([])
