# =============================================================================
# test_bench_model.py  Block readings of the model bench
# =============================================================================
import numpy as np
import pytest

from sim import bench_model, blocks, loopmodel
from sim.measure import MeasureError
from sim.waves import Waves

VDD = 0.7


class Corner:
    vdd = VDD


def waves(time, **columns):
    names = ["time"] + list(columns)
    return Waves(names, np.column_stack([time] + list(columns.values())))


def pulses(time, rises, widths, edge=10e-12, high=VDD):
    """Trapezoid pulses whose edges cross half the level at the given times."""
    level = np.zeros_like(time)
    for rise, width in zip(rises, widths):
        up = np.clip((time - rise) / edge + 0.5, 0, 1)
        down = np.clip((time - rise - width) / edge + 0.5, 0, 1)
        level += up - down
    return high * level


# =============================================================================
# vbp path
# =============================================================================

@pytest.mark.parametrize("step", [8e-3, -8e-3])
def test_vbp_time_constant(step):
    time = np.arange(0, 5e-9, 1e-12)
    tau = 0.25e-9
    vbp = 0.35 + step * (1 - np.exp(-np.clip(time - 2e-9, 0, None) / tau))
    vbp += 2e-3 * np.sin(2 * np.pi * 4e9 * time)
    found = blocks.vbp_time_constant(waves(time, vbp=vbp), 2e-9, 5e-9)
    assert found == pytest.approx(tau, rel=0.05)


def test_vbp_time_constant_needs_a_step():
    time = np.arange(0, 5e-9, 1e-12)
    with pytest.raises(MeasureError):
        blocks.vbp_time_constant(waves(time, vbp=np.full(time.size, 0.35)), 2e-9, 5e-9)


# =============================================================================
# Detector, divider and C1
# =============================================================================

def timing_waves(tpfd=14e-12, treset=48e-12, tdiv=37e-12, lead=200e-12):
    time = np.arange(0, 10e-9, 1e-12)
    ref_edges = np.array([1e-9, 5e-9, 9e-9])
    fb_edges = ref_edges + np.array([0, lead, 0])
    ref = pulses(time, ref_edges, [2e-9] * 3)
    up = pulses(time, ref_edges + tpfd, [treset, lead + treset, treset])
    dn = pulses(time, fb_edges + tpfd, [treset, treset, treset])

    # clock at 4 GHz, divider toggling 20 ps after each clock rise, fb 17 ps after a divider edge
    period = 250e-12
    clock_rises = 0.5e-9 + np.arange(38) * period
    clk = pulses(time, clock_rises, [period / 2] * clock_rises.size)
    div_rises = clock_rises[::2] + 20e-12
    div = pulses(time, div_rises, [period] * div_rises.size)
    fb_rises = div_rises[[2, 10, 18]] + tdiv - 20e-12
    cfb = pulses(time, fb_rises, [1e-9] * 3)
    c1top = 1e7 * time
    current = -30e-12 * 1e7 * np.ones_like(time)
    return waves(time, ref=ref, fb=ref, up=up, dn=dn, clk=clk, div=div, cfb=cfb, c1top=c1top,
                 **{"i(vc1)": current})


def test_timing_readings():
    tpfd, treset, tedge, tdiv = blocks.read_timing(Corner, timing_waves(), 250e-12)
    assert tpfd == pytest.approx(14e-12, abs=0.5e-12)
    assert treset == pytest.approx(48e-12, abs=0.5e-12)
    assert tedge == pytest.approx(6e-12, abs=0.5e-12)
    assert tdiv == pytest.approx(37e-12, abs=0.5e-12)
    assert blocks.read_c1(timing_waves()) == pytest.approx(30e-12, rel=1e-6)


def test_timing_needs_pulses():
    data = timing_waves()
    data._columns["up"] = np.zeros_like(data.time)
    with pytest.raises(MeasureError):
        blocks.read_timing(Corner, data, 250e-12)


def test_delay_must_lie_within_its_limit():
    assert blocks.last_before(np.array([1.0, 2.0]), [2.5, 1.2], "clock", 0.6) == pytest.approx(0.35)
    with pytest.raises(MeasureError):
        blocks.last_before(np.array([1.0, 2.0]), [2.9], "clock", 0.6)
    with pytest.raises(MeasureError):
        blocks.last_before(np.array([1.0]), [0.5], "clock", 0.6)


# =============================================================================
# Step response of the model
# =============================================================================

class Fit:
    ratio = 16


def model_waves(shift):
    """Oscillator at N f_ref whose output falls behind by shift(t), with its reference edges."""
    time = np.arange(0, 300e-9, 10e-12)
    frequency = 16 * loopmodel.F_REF
    phase = 2 * np.pi * frequency * (time - shift(time)) + 0.3
    ref_rises = 1e-9 + np.arange(75) / loopmodel.F_REF + np.where(np.arange(75) / loopmodel.F_REF + 1e-9 > 60e-9,
                                                                   40e-12, 0)
    ref = pulses(time, ref_rises, [2e-9] * ref_rises.size, high=1.0)
    return waves(time, x=np.cos(phase), y=np.sin(phase), ref=ref)


def test_step_samples_follow_the_output_shift():
    tau = 20e-9

    def shift(t):
        return np.where(t > 60e-9, 40e-12 * (1 - np.exp(-(t - 60e-9) / tau)), 0.0)

    samples = bench_model.step_samples(model_waves(shift), Fit)
    ref = 1e-9 + np.arange(75) / loopmodel.F_REF + 40e-12
    ref = ref[ref > 60e-9][:samples.size]
    np.testing.assert_allclose(samples, shift(ref) / 40e-12, atol=2e-3)
    assert samples[-1] > 0.9


def test_step_samples_need_reference_edges():
    data = model_waves(lambda t: np.zeros_like(t))
    data._columns["ref"] = np.zeros_like(data.time)
    with pytest.raises(MeasureError):
        bench_model.step_samples(data, Fit)


def test_still_run_takes_off_a_drift():
    tau = 20e-9

    def response(t):
        return np.where(t > 60e-9, 40e-12 * (1 - np.exp(-(t - 60e-9) / tau)), 0.0)

    def drift(t):
        return 3e-12 * t / 300e-9

    moved = bench_model.step_samples(model_waves(lambda t: response(t) + drift(t)), Fit,
                                     still=model_waves(drift))
    clean = bench_model.step_samples(model_waves(response), Fit)
    np.testing.assert_allclose(moved, clean, atol=2e-3)
    assert abs(bench_model.step_samples(model_waves(lambda t: response(t) + drift(t)), Fit)[-1] - 1) > 0.05


def test_still_run_must_share_the_time_points():
    data = model_waves(lambda t: np.zeros_like(t))
    shorter = Waves(["time", "x", "y", "ref"], np.column_stack([data.time[:-5], data["x"][:-5], data["y"][:-5],
                                                                 data["ref"][:-5]]))
    with pytest.raises(MeasureError):
        bench_model.step_samples(data, Fit, still=shorter)
