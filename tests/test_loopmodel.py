# =============================================================================
# test_loopmodel.py  Model fit, linear loop and loop response
# =============================================================================
import numpy as np
import pytest

from sim import loopmodel
from sim.measure import MeasureError

T_REF = 4e-9


# =============================================================================
# Fits
# =============================================================================

def test_tuning_fit_recovers_a_quadratic():
    volts = np.array([0.325, 0.35, 0.375, 0.30])
    freqs = 4.0e9 - 8e9 * (volts - 0.35) + 20e9 * (volts - 0.35) ** 2
    f0, k1, k2 = loopmodel.fit_tuning(volts, freqs, 0.35)
    assert f0 == pytest.approx(4.0e9, rel=1e-9)
    assert k1 == pytest.approx(-8e9, rel=1e-6)
    assert k2 == pytest.approx(20e9, rel=1e-6)
    target = 3.9e9
    volts = loopmodel.solve_tuning(f0, k1, k2, target, 0.35)
    assert f0 + k1 * (volts - 0.35) + k2 * (volts - 0.35) ** 2 == pytest.approx(target, rel=1e-9)
    assert 0.35 < volts < 0.37


def test_tuning_fit_of_two_points_is_a_line():
    f0, k1, k2 = loopmodel.fit_tuning([0.40, 0.30], [3.6e9, 4.4e9], 0.35)
    assert (f0, k1, k2) == pytest.approx((4.0e9, -8e9, 0.0))
    assert loopmodel.solve_tuning(f0, k1, k2, 3.8e9, 0.35) == pytest.approx(0.375)


@pytest.mark.parametrize("volts, freqs", [([0.3], [4e9]), ([0.3, 0.3], [4e9, 4.1e9]),
                                          ([0.3, 0.4], [4e9, float("nan")]), ([0.3, 0.4], [4e9, -1.0]),
                                          ([0.3, 0.4, 0.5], [4e9, 4.1e9])])
def test_tuning_fit_rejects_bad_input(volts, freqs):
    with pytest.raises(MeasureError):
        loopmodel.fit_tuning(volts, freqs, 0.35)


def test_pump_table_reads_and_writes():
    table = loopmodel.PumpTable([0.1, 0.35, 0.6], [24e-6, 22e-6, 18e-6], [16e-6, 22e-6, 25e-6])
    assert table.at(0.225) == pytest.approx((23e-6, 19e-6))
    text = loopmodel.tables_text(table, table)
    assert text.count(".func") == 4
    assert ".func isource1(v) {pwl(v, 0.1000, 2.40000e-05, 0.3500, 2.20000e-05" in text
    assert ".func isink2(v) {pwl(v, 0.1000, 1.60000e-05" in text
    with pytest.raises(MeasureError):
        table.at(0.65)


@pytest.mark.parametrize("volts, source, sink", [([0.1, 0.35], [1e-6, 2e-6], [1e-6]),
                                                 ([0.35, 0.1], [1e-6, 2e-6], [1e-6, 2e-6]),
                                                 ([0.1, 0.35], [1e-6, 0.0], [1e-6, 2e-6]),
                                                 ([0.1, 0.35], [1e-6, float("inf")], [1e-6, 2e-6])])
def test_pump_table_rejects_garbled_rows(volts, source, sink):
    with pytest.raises(MeasureError):
        loopmodel.PumpTable(volts, source, sink)


# =============================================================================
# Linear loop
# =============================================================================

def fit(c1=30e-12, cbp=1e-18, current=22.7e-6, ratio=16):
    table = loopmodel.PumpTable([0.1, 0.6], [current, current], [current, current])
    return loopmodel.Fit(ratio=ratio, band=3, vstart=0.35, f0=4e9, vc0=0.35, kc1=-8e9, kc2=0.0, vbp0=0.33,
                         gbuf=0.53, kbp=-7.3e9, rz=4e3, cbp=cbp, c1=c1, pump1=table, pump2=table,
                         treset=50e-12, tpfd=30e-12, tdiv=60e-12, tedge=10e-12)


def test_proportional_path_crosses_where_expected():
    # with C1 huge the loop is I2 Kbp Rz / (N s), delayed by half a reference period
    model = fit(c1=1.0)
    freqs = loopmodel.frequency_grid()
    margin, crossover = loopmodel.phase_margin(freqs, loopmodel.open_loop(freqs, model))
    expected = 22.7e-6 * 7.3e9 * 4e3 / (2 * np.pi * 16)
    assert crossover == pytest.approx(expected, rel=0.01)
    assert margin == pytest.approx(90 - 360 * expected * T_REF / 2, abs=0.5)


def test_pump_current_scales_the_crossover():
    freqs = loopmodel.frequency_grid()
    low = loopmodel.phase_margin(freqs, loopmodel.open_loop(freqs, fit(c1=1.0, current=11.35e-6)))[1]
    high = loopmodel.phase_margin(freqs, loopmodel.open_loop(freqs, fit(c1=1.0)))[1]
    assert high / low == pytest.approx(2.0, rel=0.02)


def test_integral_path_lowers_the_margin():
    freqs = loopmodel.frequency_grid()
    without = loopmodel.phase_margin(freqs, loopmodel.open_loop(freqs, fit(c1=1.0)))[0]
    with_c1 = loopmodel.phase_margin(freqs, loopmodel.open_loop(freqs, fit()))[0]
    assert with_c1 < without - 5


# =============================================================================
# Response from a step
# =============================================================================

def second_order_step(fn, zeta, count, period=T_REF):
    """Sampled step response of wn^2 / (s^2 + 2 zeta wn s + wn^2)."""
    wn = 2 * np.pi * fn
    wd = wn * np.sqrt(1 - zeta ** 2)
    t = np.arange(count) * period
    return 1 - np.exp(-zeta * wn * t) * (np.cos(wd * t) + zeta / np.sqrt(1 - zeta ** 2) * np.sin(wd * t))


@pytest.mark.parametrize("fn", [5e6, 10e6])
def test_bandwidth_of_a_known_second_order_loop(fn):
    # a Butterworth pair falls 3 dB at its natural frequency
    freqs, closed = loopmodel.response_from_step(second_order_step(fn, 2 ** -0.5, 400))
    assert loopmodel.bandwidth(freqs, closed) == pytest.approx(fn, rel=0.03)


def sampled_loop(kp, ki, count):
    """Step response of a sampled loop: y[k+1] = y[k] + kp e[k] + ki sum(e[0..k]), e = 1 - y."""
    y = np.zeros(count)
    total = 0.0
    for k in range(count - 1):
        error = 1 - y[k]
        total += error
        y[k + 1] = y[k] + kp * error + ki * total
    return y


def test_margin_of_a_known_sampled_loop():
    kp, ki = 0.15, 0.006
    samples = sampled_loop(kp, ki, 600)
    freqs, closed = loopmodel.response_from_step(samples)
    margin, crossover = loopmodel.phase_margin(freqs, loopmodel.open_from_closed(closed))

    # L(z) = (kp + ki z / (z - 1)) / (z - 1)
    z = np.exp(2j * np.pi * freqs * T_REF)
    exact = (kp + ki * z / (z - 1)) / (z - 1)
    expected, expected_crossover = loopmodel.phase_margin(freqs, exact)
    assert margin == pytest.approx(expected, abs=0.5)
    assert crossover == pytest.approx(expected_crossover, rel=0.01)
    assert 40 < margin < 80


def test_step_response_must_settle():
    with pytest.raises(MeasureError):
        loopmodel.response_from_step(0.5 * second_order_step(10e6, 0.7, 400))
    with pytest.raises(MeasureError):
        loopmodel.response_from_step(second_order_step(10e6, 0.7, 10))
    samples = second_order_step(10e6, 0.7, 400)
    samples[50] = float("nan")
    with pytest.raises(MeasureError):
        loopmodel.response_from_step(samples)


def test_bandwidth_needs_the_grid_to_hold_the_fall():
    freqs = loopmodel.frequency_grid(0.1e6, 2e6)
    _, closed = loopmodel.response_from_step(second_order_step(10e6, 0.7, 400), freqs=freqs)
    with pytest.raises(MeasureError):
        loopmodel.bandwidth(freqs, closed)


def test_scaled_pumps_move_the_linear_loop():
    from sim import bench_step
    base = fit(c1=1.0)
    halved = loopmodel.Fit(**{**base.__dict__, "pump1": base.pump1.scaled(0.5, 0.5),
                              "pump2": base.pump2.scaled(0.5, 0.5)})
    # the proportional path alone: half the pump current halves the bandwidth and raises the margin
    high, margin_high = bench_step.linear_loop(base)
    low, margin_low = bench_step.linear_loop(halved)
    assert high / low == pytest.approx(2.0, rel=0.05)
    assert margin_low > margin_high
