# =============================================================================
# test_isf.py  Known-answer tests of the impulse sensitivity from kicks
# =============================================================================
import numpy as np
import pytest

from sim import isf
from sim.measure import MeasureError

PERIOD = 250e-12
START = 1e-9
FIRST = 2e-9
GUARD = 0.6 * PERIOD


def known_h(phase):
    return 3e12 + 8e12 * np.cos(phase) - 5e12 * np.sin(2 * phase)


def synthetic(kicks, offsets=(0.0, 41e-12, 125e-12), stop=40e-9):
    """Crossing trains of several outputs, each phase step of h(x) q after its kick."""
    steps = []
    for kick in kicks:
        place = 2 * np.pi * ((kick.time - START) / PERIOD % 1.0)
        steps.append((kick.time, -known_h(place) * kick.charge * PERIOD / (2 * np.pi)))
    trains = []
    for offset in offsets:
        times = START + offset + np.arange(0, stop / PERIOD) * PERIOD
        for when, shift in steps:
            times = np.where(times > when, times + shift, times)
        trains.append(times[times < stop])
    return trains


def test_known_sensitivity_recovered():
    kicks = isf.schedule(40, FIRST, PERIOD, 2.0, {"out": 0.4e-15, "cs": 0.4e-15}, 1)
    trains = synthetic(kicks)
    times = np.array([kick.time for kick in kicks])
    period, shifts, residual = isf.kick_shifts(trains, times, START, GUARD)
    assert period == pytest.approx(PERIOD, rel=1e-9)
    assert residual < 1e-16

    # the reference crossings move with the kicks, so the place is read as the run would read it
    phases = isf.kick_phases(trains[0], times, period)
    turned = -2 * np.pi * shifts / period
    charges = np.array([kick.charge for kick in kicks])
    fit = isf.fit_sensitivity(phases, turned, charges)
    assert fit.dc == pytest.approx(3e12, rel=0.02)
    assert fit.cosines[1] == pytest.approx(8e12, rel=0.02)
    assert fit.sines[2] == pytest.approx(-5e12, rel=0.02)
    assert fit.rms == pytest.approx(np.sqrt(9 + 0.5 * (64 + 25)) * 1e12, rel=0.02)


def test_shift_sign_and_size():
    # a kick that delays every output by 2 ps
    kicks = [isf.Kick(FIRST + 0.3 * PERIOD, "out", 1e-15)]
    trains = [START + np.arange(40) * PERIOD]
    trains = [np.where(trains[0] > kicks[0].time, trains[0] + 2e-12, trains[0])]
    _, shifts, _ = isf.kick_shifts(trains, [kicks[0].time], START, GUARD)
    assert shifts[0] == pytest.approx(2e-12, rel=1e-6)


def test_shifted_sensitivity():
    fit = isf.Sensitivity(np.array([1.0, 2.0, 0.0]), np.array([0.0, 0.0, 3.0]), 0.0)
    x = np.linspace(0, 2 * np.pi, 7)
    np.testing.assert_allclose(fit.shifted(np.pi)(x), fit(x + np.pi), atol=1e-12)
    np.testing.assert_allclose(fit.shifted(0.4)(x), fit(x + 0.4), atol=1e-12)


def test_kicks_without_clean_crossings_fail():
    trains = [START + np.arange(40) * PERIOD]
    with pytest.raises(MeasureError):
        isf.kick_shifts(trains, [FIRST, FIRST + 0.5 * GUARD], START, GUARD)
    with pytest.raises(MeasureError):
        isf.kick_shifts(trains, [FIRST], FIRST - PERIOD, GUARD)
    with pytest.raises(MeasureError):
        isf.fit_sensitivity([0.1, 0.2, 0.3], [1, 2, 3], [1e-15, 1e-15, 1e-15])
    with pytest.raises(MeasureError):
        isf.schedule(10, FIRST, PERIOD, 1.0, {"out": 1e-15}, 1)


def test_kicks_text_carries_charge():
    text = isf.kicks_text([isf.Kick(5e-9, "out", 0.4e-15)])
    assert "4.000000e-04" in text and "xcore.o1n" in text
