# =============================================================================
# test_budget.py  Known-answer tests of the noise budget
# =============================================================================
import numpy as np
import pytest

from sim import budget, isf, loopmodel
from sim.measure import MeasureError

CARRIER = 4e9


def flat(value):
    return isf.Sensitivity(np.array([value, 0.0]), np.array([0.0, 0.0]), 0.0)


def fit():
    table = loopmodel.PumpTable(np.array([0.2, 0.5]), np.array([25e-6, 25e-6]), np.array([25e-6, 25e-6]))
    return loopmodel.Fit(ratio=16, band=3, vstart=0.35, f0=4e9, vc0=0.35, kc1=-9e9, kc2=0.0, vbp0=0.35, gbuf=0.57,
                         kbp=-7e9, rz=4e3, cbp=60e-15, c1=30e-12, pump1=table, pump2=table, treset=45e-12,
                         tpfd=8e-12, tdiv=37e-12, tedge=4e-12)


# =============================================================================
# Integration
# =============================================================================

def test_white_floor_integrates_to_its_jitter():
    # 1e-12 rad^2/Hz over 99 MHz is 9.95e-3 rad, 0.3959 ps at 4 GHz
    freqs = np.logspace(6, 8, 21)
    jitter = budget.integrated_jitter(freqs, np.full(freqs.size, 1e-12), CARRIER)
    assert jitter == pytest.approx(np.sqrt(99e6 * 1e-12) / (2 * np.pi * CARRIER), rel=1e-9)
    assert jitter == pytest.approx(0.3959e-12, rel=1e-3)
    assert budget.integrated_jitter(freqs, np.full(freqs.size, 4e-12), CARRIER) == pytest.approx(2 * jitter)


def test_slope_integrates_exactly_on_a_coarse_grid():
    # 100/f^2 from 1 to 100 MHz is 9.9e-5 rad^2, as the white floor above
    freqs = np.array([0.5e6, 10e6, 200e6])
    jitter = budget.integrated_jitter(freqs, 100 / freqs ** 2, CARRIER)
    assert jitter == pytest.approx(np.sqrt(9.9e-5) / (2 * np.pi * CARRIER), rel=1e-9)
    # a 1/f slope integrates as a logarithm
    jitter = budget.integrated_jitter(freqs, 1e-6 / freqs, CARRIER)
    assert jitter == pytest.approx(np.sqrt(1e-6 * np.log(100)) / (2 * np.pi * CARRIER), rel=1e-9)


@pytest.mark.parametrize("freqs, density", [
    (np.array([2e6, 1e8]), np.array([1e-12, 1e-12])),
    (np.array([1e6, 5e7]), np.array([1e-12, 1e-12])),
    (np.array([1e6, 1e8]), np.array([1e-12, -1e-12])),
    (np.array([1e8, 1e6]), np.array([1e-12, 1e-12])),
    (np.array([1e6, 1e8]), np.array([1e-12])),
])
def test_integration_rejects_bad_input(freqs, density):
    with pytest.raises(MeasureError):
        budget.integrated_jitter(freqs, density, CARRIER)


def test_total_is_the_root_sum_square():
    sources = [budget.Source("a", np.zeros(2), 3e-12), budget.Source("b", np.zeros(2), 4e-12)]
    assert budget.total_jitter(sources) == pytest.approx(5e-12)


# =============================================================================
# Oscillator
# =============================================================================

def points(white, flicker, count=8):
    return [budget.BiasPoint(2 * np.pi * index / count, {"d": np.array([white])}, {"d": np.array([flicker])})
            for index in range(count)]


def test_cell_diffusion_of_flat_sensitivity():
    sensitivities = {"out": flat(2e12), "cs": flat(-1e12)}
    # between outn and cs the device sees 2e12 + 1e12
    result = budget.cell_diffusion(sensitivities, points(1e-22, 0.0), {"d": ("outn", "cs")}, {"g": ("d",)})
    assert result["g"][0] == pytest.approx(9e24 * 1e-22)
    result = budget.cell_diffusion(sensitivities, points(0.0, 4e-22), {"d": ("cs", "vss")}, {"g": ("d",)})
    assert result["g"][0] == pytest.approx(1e24 * 4e-22)


def test_cell_diffusion_weights_the_cycle():
    # h = cos x: white noise on at every point gives h_rms^2 S; flicker up-converts only through the mean
    sensitivities = {"out": isf.Sensitivity(np.array([0.0, 1e12]), np.array([0.0, 0.0]), 0.0), "cs": flat(0.0)}
    result = budget.cell_diffusion(sensitivities, points(1e-22, 1e-22), {"d": ("outn", "vdd")}, {"g": ("d",)})
    assert result["g"][0] == pytest.approx(0.5e24 * 1e-22, rel=1e-9)

    # noise only while h is positive, on half the points
    half = points(1e-22, 1e-22)
    for point in half:
        on = np.cos(point.phase) > 1e-9
        point.white["d"], point.flicker["d"] = point.white["d"] * on, point.flicker["d"] * on
    result = budget.cell_diffusion(sensitivities, half, {"d": ("outn", "vdd")}, {"g": ("d",)})
    expected = np.mean([max(np.cos(2 * np.pi * i / 8), 0) ** 2 for i in range(8) if np.cos(2 * np.pi * i / 8) > 1e-9])
    white = expected * 3 / 8 * 1e24 * 1e-22
    mean = np.mean([np.cos(2 * np.pi * i / 8) * (np.cos(2 * np.pi * i / 8) > 1e-9) for i in range(8)])
    assert result["g"][0] == pytest.approx(white + (mean * 1e12) ** 2 * 1e-22, rel=1e-9)


def test_output_p_is_half_a_cycle_on():
    sensitivities = {"out": isf.Sensitivity(np.array([0.0, 1e12]), np.array([0.0, 0.0]), 0.0), "cs": flat(0.0)}
    assert budget.node_sensitivity(sensitivities, "outp", 0.0) == pytest.approx(-1e12)
    assert budget.node_sensitivity(sensitivities, "outn", 0.0) == pytest.approx(1e12)
    with pytest.raises(MeasureError):
        budget.node_sensitivity(sensitivities, "inp", 0.0)


def test_cell_diffusion_rejects_missing_or_few():
    sensitivities = {"out": flat(1e12), "cs": flat(0.0)}
    with pytest.raises(MeasureError):
        budget.cell_diffusion(sensitivities, points(1e-22, 0.0, count=3), {"d": ("outn", "vdd")}, {"g": ("d",)})
    with pytest.raises(MeasureError):
        budget.cell_diffusion(sensitivities, points(1e-22, 0.0), {"e": ("outn", "vdd")}, {"g": ("e",)})
    with pytest.raises(MeasureError):
        budget.cell_diffusion(sensitivities, points(-1e-22, 0.0), {"d": ("outn", "vdd")}, {"g": ("d",)})


def test_phase_from_diffusion_and_frequency_noise():
    # 1e5 rad^2/s^2 per Hz at 1 MHz is 2.533e-9 rad^2/Hz; 1e4 Hz^2/Hz at 10 MHz is 1e-10
    assert budget.phase_from_diffusion([1e6], 1e5)[0] == pytest.approx(1e5 / (2 * np.pi * 1e6) ** 2)
    assert budget.frequency_noise_phase([1e7], 1e4)[0] == pytest.approx(1e-10)
    assert budget.dbc(2e-9) == pytest.approx(-90.0)


def test_converter_phase_of_known_jitter():
    # 0.84 mV over 8.4 mV/ps is 0.1 ps a crossing, once a cycle
    phase = budget.converter_phase(np.array([1e6, 1e8]), CARRIER, 0.84e-3, np.zeros(2), 8.4e9)
    assert phase[0] == pytest.approx((2 * np.pi * CARRIER) ** 2 * 2 * 1e-26 / CARRIER, rel=1e-9)
    with pytest.raises(MeasureError):
        budget.converter_phase(np.array([1e6]), CARRIER, 1e-3, np.zeros(1), -8e9)


# =============================================================================
# Loop shaping
# =============================================================================

def test_loop_transfers_at_the_ends():
    error, closed, through1, through2 = budget.loop_transfers(np.array([1e4, 1e10]), fit())
    assert abs(error[0]) < 0.01 and abs(error[1]) == pytest.approx(1.0, abs=0.01)
    assert abs(closed[0]) == pytest.approx(1.0, abs=0.01) and abs(closed[1]) < 0.01
    # far inside the band a current on C1 gives the loop's own correction, N/Icp in phase per amp
    assert abs(through1[0]) < abs(through1[1]) * 1e12
    np.testing.assert_allclose(np.abs(error + closed), 1.0, atol=1e-9)


def test_pump_two_sees_the_zero_resistor():
    freqs = np.array([20e6])
    _, _, _, through2 = budget.loop_transfers(freqs, fit())
    error = budget.loop_transfers(freqs, fit())[0]
    s = 2j * np.pi * freqs
    expected = 2 * np.pi * 7e9 * 4e3 / (1 + s * 4e3 * 60e-15) / s * error
    np.testing.assert_allclose(through2, expected, rtol=1e-12)


def test_detector_bound_known_answer():
    # kT/C at 300 K and 1 fF is 2.035 mV; ten gates over 0.42 V in 10 ps
    phase, jitter = budget.detector_bound(26.85, 1e-15, 10, 10e-12, 0.7)
    assert jitter == pytest.approx(np.sqrt(10) * np.sqrt(1.380649e-23 * 300 / 1e-15) / (0.42 / 10e-12), rel=1e-6)
    assert phase == pytest.approx((2 * np.pi * 250e6) ** 2 * 2 * jitter ** 2 / 250e6, rel=1e-9)
    with pytest.raises(MeasureError):
        budget.detector_bound(25, 0.0, 10, 10e-12, 0.7)
