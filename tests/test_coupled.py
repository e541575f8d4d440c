# =============================================================================
# test_coupled.py  Known-answer tests of the coupled-ring model
# =============================================================================
import numpy as np
import pytest

from sim import coupled
from sim.coupled import BOLTZMANN, coupling_gain_db, coupling_m, gate_to_source_delay, phase_noise
from sim.measure import MeasureError

F_CELL = 4e9
T_CELL = 1 / F_CELL
OMEGA = 2 * np.pi * F_CELL
THETA_PAPER = np.radians(40)
NOMINAL = (300.0, 1e3, 1e-4)


# =============================================================================
# Coupling strength
# =============================================================================

def test_coupling_m_known_answer():
    # 4 x 10 fF x 2 pi 4 GHz x 50 mV / 100 uA = 0.16 pi
    assert coupling_m(10e-15, 4e9, 0.05, 100e-6) == pytest.approx(0.16 * np.pi, rel=1e-12)
    assert coupling_m(20e-15, 4e9, 0.05, 200e-6) == pytest.approx(0.16 * np.pi, rel=1e-12)
    assert coupling_m(10e-15, 2e9, 0.05, 100e-6) == pytest.approx(0.08 * np.pi, rel=1e-12)


@pytest.mark.parametrize("arguments", [(0, 4e9, 0.05, 1e-4), (10e-15, -4e9, 0.05, 1e-4),
                                       (10e-15, 4e9, 0.0, 1e-4), (10e-15, 4e9, 0.05, -1e-4),
                                       (10e-15, 4e9, np.nan, 1e-4), (10e-15, np.inf, 0.05, 1e-4)])
def test_coupling_m_rejects_bad_input(arguments):
    with pytest.raises(MeasureError):
        coupling_m(*arguments)


# =============================================================================
# Matrices
# =============================================================================

def test_matrices_follow_the_printed_signs():
    m, offset = 0.2, 1e6
    primary, coupling = coupled.matrices(m, THETA_PAPER, offset, F_CELL)
    a, b, x, y = coupled._coefficients(m, THETA_PAPER)
    assert primary[0, 3] == pytest.approx(-x)
    assert primary[2, 1] == pytest.approx(-x)
    assert primary[0, 0].real == pytest.approx(x + m * y)
    np.testing.assert_allclose(np.diag(coupling), -m * y)

    # P + C leaves only the offset term on the common mode
    common = (primary + coupling) @ np.ones(4)
    np.testing.assert_allclose(common, 1j * offset / F_CELL * a / b * np.ones(4), rtol=1e-9, atol=1e-15)


# =============================================================================
# Phase noise
# =============================================================================

def test_single_ring_known_answer():
    # at M = 0: X = 2, |P 1|^2 / |det P^2| = 1/(4 X^6), prefactor 4, so L = kT/(8 R I^2)
    temperature, r_load, i_bias = NOMINAL
    expected = 10 * np.log10(BOLTZMANN * temperature / (8 * r_load * i_bias ** 2))
    assert expected == pytest.approx(-162.86, abs=0.01)
    assert phase_noise(1, 0.2, THETA_PAPER, *NOMINAL) == pytest.approx(expected, abs=0.01)
    assert phase_noise(1, 0.0, 0.0, *NOMINAL) == pytest.approx(expected, abs=0.01)


def test_double_ring_reduces_to_single_ring_without_coupling():
    assert phase_noise(2, 0.0, THETA_PAPER, *NOMINAL) == pytest.approx(phase_noise(1, 0.0, 0.0, *NOMINAL), abs=1e-9)
    assert coupling_gain_db(0.0, THETA_PAPER, rings=2) == pytest.approx(0.0, abs=1e-9)


# The paper reads 4.4 and 7.4 dB off Fig. 4 as "about", and Section III rounds
# the same analysis to 5 and 7 dB, so half a decibel covers the reading.
@pytest.mark.parametrize("rings, paper_db", [(2, 4.4), (3, 7.4)])
def test_gain_over_single_ring_matches_paper(rings, paper_db):
    assert coupling_gain_db(0.2, THETA_PAPER, rings=rings) == pytest.approx(paper_db, abs=0.5)


def test_gain_falls_with_delay_at_paper_coupling():
    delays = np.radians([20, 30, 40, 50, 60])
    for rings in (2, 3):
        gains = [coupling_gain_db(0.2, theta, rings=rings) for theta in delays]
        assert np.all(np.diff(gains) < 0)


@pytest.mark.parametrize("rings", [1, 2, 3])
def test_phase_noise_scaling(rings):
    temperature, r_load, i_bias = NOMINAL
    base = phase_noise(rings, 0.2, THETA_PAPER, temperature, r_load, i_bias)
    doubled_current = phase_noise(rings, 0.2, THETA_PAPER, temperature, r_load, 2 * i_bias)
    doubled_load = phase_noise(rings, 0.2, THETA_PAPER, temperature, 2 * r_load, i_bias)
    doubled_temperature = phase_noise(rings, 0.2, THETA_PAPER, 2 * temperature, r_load, i_bias)
    assert doubled_current - base == pytest.approx(-20 * np.log10(2), abs=1e-9)
    assert doubled_load - base == pytest.approx(-10 * np.log10(2), abs=1e-9)
    assert doubled_temperature - base == pytest.approx(10 * np.log10(2), abs=1e-9)


@pytest.mark.parametrize("rings", [2, 3])
def test_gain_ignores_load_current_and_temperature(rings):
    single = phase_noise(1, 0.2, THETA_PAPER, 233.0, 2.7e3, 37e-6)
    coupled_rings = phase_noise(rings, 0.2, THETA_PAPER, 233.0, 2.7e3, 37e-6)
    assert single - coupled_rings == pytest.approx(coupling_gain_db(0.2, THETA_PAPER, rings=rings), abs=1e-9)


@pytest.mark.parametrize("rings", [0, 4, 2.5])
def test_phase_noise_rejects_ring_count(rings):
    with pytest.raises(MeasureError):
        phase_noise(rings, 0.2, THETA_PAPER, *NOMINAL)


@pytest.mark.parametrize("rings", [1, 4])
def test_gain_rejects_ring_count(rings):
    with pytest.raises(MeasureError):
        coupling_gain_db(0.2, THETA_PAPER, rings=rings)


@pytest.mark.parametrize("arguments", [(0.2, THETA_PAPER, 0.0, 1e3, 1e-4), (0.2, THETA_PAPER, 300.0, -1e3, 1e-4),
                                       (0.2, THETA_PAPER, 300.0, 1e3, 0.0), (-0.2, THETA_PAPER, 300.0, 1e3, 1e-4),
                                       (np.nan, THETA_PAPER, 300.0, 1e3, 1e-4), (2.0, np.pi, 300.0, 1e3, 1e-4)])
def test_phase_noise_rejects_bad_input(arguments):
    with pytest.raises(MeasureError):
        phase_noise(2, *arguments)


# =============================================================================
# Gate-to-source delay
# =============================================================================

def _time(periods, seed=3):
    steps = np.random.default_rng(seed).uniform(0.5e-12, 1.5e-12, int(periods * T_CELL / 1e-12))
    return 37e-12 + np.cumsum(steps)


def _cell(time, delay):
    """Differential gate and a common-source node that follows |gate| after delay."""
    gate = 0.3 * np.cos(OMEGA * time + 0.4)
    source = 0.2 + 0.1 * np.abs(np.cos(OMEGA * (time - delay) + 0.4))
    return gate, source


@pytest.mark.parametrize("period", [None, T_CELL])
@pytest.mark.parametrize("degrees", [40.0, -25.0, 150.0])
def test_delay_of_rectified_gate(period, degrees):
    # a source delayed by tau carries its second harmonic 2 w tau late
    delay = np.radians(degrees) / (2 * OMEGA)
    time = _time(6.37)
    gate, source = _cell(time, delay)
    assert gate_to_source_delay(time, gate, source, period) == pytest.approx(np.radians(degrees), abs=1e-3)


def test_delay_in_both_orders():
    time = _time(5.6)
    gate = np.cos(OMEGA * time) + 0.3 * np.cos(2 * OMEGA * time + 1.1)
    source = 0.5 * np.cos(2 * OMEGA * time - 0.7) + 0.2 * np.cos(OMEGA * time + 0.25)
    assert gate_to_source_delay(time, gate, source, T_CELL) == pytest.approx(0.7, abs=1e-3)
    assert gate_to_source_delay(time, source, gate, T_CELL) == pytest.approx(2 * 0.25 - 1.1, abs=1e-3)


def test_swapped_cell_has_no_fundamental():
    time = _time(6.37)
    gate, source = _cell(time, np.radians(40) / (2 * OMEGA))
    with pytest.raises(MeasureError):
        gate_to_source_delay(time, source, gate, T_CELL)
    with pytest.raises(MeasureError):
        gate_to_source_delay(time, source, gate)


def test_delay_rejects_garbled_input():
    time = _time(6.37)
    gate, source = _cell(time, 10e-12)
    spoiled = source.copy()
    spoiled[100] = np.nan
    short = time < time[0] + 0.8 * T_CELL
    with pytest.raises(MeasureError):
        gate_to_source_delay(time, gate, spoiled)
    with pytest.raises(MeasureError):
        gate_to_source_delay(time, gate, source[:-1])
    with pytest.raises(MeasureError):
        gate_to_source_delay(time, gate, source, -T_CELL)
    with pytest.raises(MeasureError):
        gate_to_source_delay(time[short], gate[short], source[short])
    with pytest.raises(MeasureError):
        gate_to_source_delay(time[short], gate[short], source[short], T_CELL)
    with pytest.raises(MeasureError):
        gate_to_source_delay(time, np.zeros_like(time), source, T_CELL)
    with pytest.raises(MeasureError):
        gate_to_source_delay(time[::-1], gate[::-1], source[::-1])
