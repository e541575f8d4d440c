# =============================================================================
# test_spacing.py  Mismatch netlists and spacing figures of bench spacing
# =============================================================================
from pathlib import Path

import numpy as np
import pytest

from sim.bench_spacing import drawn_offsets, settled_spacing, with_mismatch, worst_seed
from sim.deck import RunError
from sim.measure import MeasureError

CASES = Path(__file__).parent / "cases"
PERIOD = 250e-12
STEP = PERIOD / 24


# =============================================================================
# Mismatch netlists
# =============================================================================

def test_mismatch_on_every_device():
    text = with_mismatch((CASES / "spacing_cell.sp").read_text())
    lines = {line.split()[0]: line for line in text.splitlines() if line.startswith("N")}
    assert "nfin=64 delvtrand={agauss(0, 0.015/sqrt(64), 1)}" in lines["Nin1"]
    assert lines["Nin1"].endswith("$ pair, nfin=2 in a comment is not the fin count")
    assert lines["Nin2"].endswith("nfin=1 delvtrand={agauss(0, 0.015/sqrt(1), 1)}")
    assert "sqrt(4)" in lines["Nodn"]
    assert "delvtrand" not in text.split("Rld")[1].splitlines()[0]


def test_mismatch_in_named_blocks_only():
    text = with_mismatch((CASES / "spacing_cell.sp").read_text(), blocks={"conv"})
    assert text.count("delvtrand") == 1
    assert "delvtrand" in next(line for line in text.splitlines() if line.startswith("Nodn"))


def test_mismatch_sigma():
    text = with_mismatch("Nx d g s b nmos_lvt l=20n nfin=9\n", sigma=0.03)
    assert "agauss(0, 0.03/sqrt(9), 1)" in text


def test_mismatch_refuses_unclear_lines():
    with pytest.raises(RunError):
        with_mismatch("Nx d g s b nmos_lvt l=20n nfin={2*k}\n")
    with pytest.raises(RunError):
        with_mismatch("Nx d g s b nmos_lvt l=20n nfin=2 delvtrand=0.01\n")


# =============================================================================
# Drawn offsets
# =============================================================================

def test_drawn_offsets():
    found = drawn_offsets((CASES / "spacing_print.txt").read_text())
    assert found["ring_pair"] == pytest.approx(-1.2345e-3)
    assert found["c2c_pair17"] == pytest.approx(-7.5e-4)
    assert found["dummy"] == pytest.approx(1.5e-2)
    assert len(found) == 6


def test_drawn_offsets_missing_or_garbled():
    text = (CASES / "spacing_print.txt").read_text()
    with pytest.raises(RunError):
        drawn_offsets(text.replace("@n.xcore.xbias.na1[delvtrand] = 3.100000e-03\n", ""))
    with pytest.raises(RunError):
        drawn_offsets(text.replace("3.100000e-03", "nan"))


# =============================================================================
# Settled spacing
# =============================================================================

def ring_edges(errors, periods=20, drift=None):
    """Rising edges of the 24 phases with a fixed position error each, and an optional drift a period."""
    positions = np.arange(24) * STEP + np.asarray(errors)
    edges = []
    for phase in range(24):
        times = 1e-9 + np.arange(periods) * PERIOD + positions[phase]
        if drift is not None:
            times = times + drift[phase] * np.arange(periods)
        edges.append(times)
    return edges


def test_settled_spacing_known_answer():
    errors = np.zeros(24)
    errors[7] = 1.5e-12
    last, drift = settled_spacing(ring_edges(errors))
    assert last["worst"] == pytest.approx(1.5e-12, abs=1e-16)
    assert last["worst_index"] == 6
    assert last["errors"][7] == pytest.approx(-1.5e-12, abs=1e-16)
    assert drift == pytest.approx(0, abs=1e-16)


def test_settled_spacing_refuses_a_drifting_run():
    drift = np.zeros(24)
    drift[12] = 0.2e-12
    with pytest.raises(MeasureError):
        settled_spacing(ring_edges(np.zeros(24), drift=drift))


def test_settled_spacing_missing_phase():
    edges = ring_edges(np.zeros(24))
    with pytest.raises(MeasureError):
        settled_spacing(edges[:23])
    edges[5] = np.array([])
    with pytest.raises(MeasureError):
        settled_spacing(edges)


# =============================================================================
# Worst seed
# =============================================================================

def test_worst_seed_both_orders():
    errors = {seed: 1e-12 for seed in range(1, 9)}
    errors[3] = 1.8e-12
    errors[6] = 1.2e-12
    assert worst_seed(errors) == 3
    errors[3], errors[6] = errors[6], errors[3]
    assert worst_seed(errors) == 6


def test_worst_seed_refuses_a_gap():
    errors = {seed: 1e-12 for seed in range(1, 8)}
    with pytest.raises(MeasureError):
        worst_seed(errors)
    errors[8] = float("nan")
    with pytest.raises(MeasureError):
        worst_seed(errors)
    errors[8] = 1e-12
    errors[9] = 1e-12
    with pytest.raises(MeasureError):
        worst_seed(errors)
