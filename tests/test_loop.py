# =============================================================================
# test_loop.py  Readings of the loop and step benches and the mismatch seed
# =============================================================================
import math
import types

import numpy as np
import pytest

from sim import bench_loop, bench_step, blocks, mismatch, transistor
from sim.deck import RunError
from sim.measure import MeasureError
from sim.waves import Waves

VDD = 0.7
CORNER = types.SimpleNamespace(vdd=VDD, name="tt")


def waves(time, **columns):
    names = ["time"] + list(columns)
    return Waves(names, np.column_stack([time] + list(columns.values())))


def square(time, rises, width, edge=10e-12):
    """Trapezoid pulses of the given width whose rising edges cross half the supply at the given times."""
    level = np.zeros_like(time)
    for rise in rises:
        level += np.clip((time - rise) / edge + 0.5, 0, 1) - np.clip((time - rise - width) / edge + 0.5, 0, 1)
    return VDD * level


# =============================================================================
# Correction of the transistor run
# =============================================================================

def decaying(start, settled=4e-12, cycles=20):
    return settled + start * 0.8 ** np.arange(cycles)


def test_correction_known_answer():
    change, right = bench_loop.correction(decaying(2e-12), 4e-12, displace=2e-12, cycles=4)
    assert change == pytest.approx(2e-12 * (0.8 ** 4 - 1))
    assert right


@pytest.mark.parametrize("start", [-2e-12, 2e-12])
def test_correction_sign_follows_the_displacement(start):
    # the offset moves back toward the settled offset from either side
    _, right = bench_loop.correction(decaying(start), 4e-12, displace=start)
    assert right
    # started on the other side of the settled offset, the displacement did not take
    _, wrong = bench_loop.correction(decaying(-start), 4e-12, displace=start)
    assert not wrong


def test_correction_that_runs_away_or_stalls_fails():
    growing = 4e-12 + 2e-12 * 1.2 ** np.arange(20)
    assert not bench_loop.correction(growing, 4e-12, displace=2e-12)[1]
    stalled = 4e-12 + 2e-12 * 0.99 ** np.arange(20)
    assert not bench_loop.correction(stalled, 4e-12, displace=2e-12)[1]


def test_correction_bad_input_fails():
    with pytest.raises(MeasureError):
        bench_loop.correction(decaying(2e-12)[:4], 4e-12, cycles=4)
    with pytest.raises(MeasureError):
        bench_loop.correction(decaying(2e-12), 4e-12, displace=0)
    with pytest.raises(MeasureError):
        bench_loop.correction([1e-12, np.nan, 1e-12, 1e-12, 1e-12, 1e-12], 0)


# =============================================================================
# Start of the settling run
# =============================================================================

def fit(**changes):
    values = dict(ratio=16, band=3, vstart=0.34, f0=4.0e9, vc0=0.34, kc1=-8e9, kc2=0.0, vbp0=0.33, gbuf=0.5,
                  kbp=-6e9, tdiv=50e-12)
    values.update(changes)
    return types.SimpleNamespace(**values)


def test_settle_start_phase_puts_the_counted_edge_on_time():
    one = fit()
    params = bench_loop.settle_params(CORNER, one, error=40e-12)
    phase0 = math.atan2(float(params["y0"]), float(params["x0"]))
    # the pair at 4 GHz reaches its rising zero (phase 3/4 of a turn) at tcross
    tcross = bench_loop.T_REF + 40e-12 - one.tdiv - bench_loop.T_SLICE
    turns = phase0 / (2 * math.pi) + one.f0 * tcross
    wrapped = (turns - 0.75) % 1
    assert min(wrapped, 1 - wrapped) == pytest.approx(0, abs=1e-6)
    # that crossing is the kfirst-th rising edge, and the count starts kfirst - 1 short of zero
    kfirst = math.ceil(one.f0 * tcross) + (1 if float(params["x0"]) > 0 else 0)
    assert (params["icount"] + kfirst - 1) % 16 == 0


def test_settle_start_follows_the_tuning():
    slow = bench_loop.settle_params(CORNER, fit(vstart=0.35))
    fast = bench_loop.settle_params(CORNER, fit(vstart=0.33))
    assert (slow["x0"], slow["y0"]) != (fast["x0"], fast["y0"])
    with pytest.raises(RunError):
        bench_loop.settle_params(CORNER, fit(tdiv=3e-9))


def test_read_settle_offsets_and_state():
    time = np.arange(0, 80e-9, 1e-12)
    refs = bench_loop.T_REF + np.arange(18) * 4e-9
    offsets = 10e-12 * 0.7 ** np.arange(18) + 3e-12
    data = waves(time, ref=square(time, refs, 2e-9), fb=square(time, refs + offsets, 2e-9),
                 vctrl=np.full_like(time, 0.34), vbp=np.full_like(time, 0.33))
    found = bench_loop.read_settle(CORNER, data, hold=15)
    assert found.offsets == pytest.approx(offsets, abs=0.05e-12)
    assert found.offset == pytest.approx(np.mean(offsets[-15:]), abs=0.05e-12)
    assert found.vctrl == pytest.approx(0.34)
    assert not found.locked


# =============================================================================
# Count of the transistor run
# =============================================================================

def test_counts_per_cycle():
    time = np.arange(0, 10e-9, 1e-12)
    ph0 = np.arange(40) * 250e-12 + 0.1e-9
    data = waves(time, ph0=square(time, ph0, 125e-12))
    fb = np.array([0.2e-9, 4.2e-9, 7.95e-9])
    assert transistor.counts_per_cycle(CORNER, data, fb) == [16, 15]


# =============================================================================
# Step response of the transistor run
# =============================================================================

def test_transistor_response_known_answer():
    offsets = 5e-12 - 40e-12 * 0.8 ** np.arange(25)
    response = bench_step.transistor_response(offsets, 5e-12, step=40e-12, edges=20)
    assert response == pytest.approx(-(0.8 ** np.arange(20)))
    assert response[0] == pytest.approx(-1)


def test_transistor_response_bad_input_fails():
    with pytest.raises(MeasureError):
        bench_step.transistor_response(np.zeros(10), 0, edges=20)
    with pytest.raises(MeasureError):
        bench_step.transistor_response(np.zeros(25), 0, step=0)


# =============================================================================
# Mismatch seed
# =============================================================================

def test_worst_seed_takes_the_largest_size_in_either_order():
    offsets = {1: 2e-12, 2: -5e-12, 3: 4e-12}
    assert mismatch.worst_offset_seed(offsets, seeds=[1, 2, 3]) == 2
    flipped = {1: -2e-12, 2: 5e-12, 3: -4e-12}
    assert mismatch.worst_offset_seed(flipped, seeds=[3, 2, 1]) == 2


def test_worst_seed_bad_input_fails():
    with pytest.raises(MeasureError):
        mismatch.worst_offset_seed({1: 1e-12}, seeds=[1, 2])
    with pytest.raises(MeasureError):
        mismatch.worst_offset_seed({1: 1e-12, 2: math.nan}, seeds=[1, 2])
    with pytest.raises(MeasureError):
        mismatch.worst_offset_seed({1: 1e-12, 9: 1e-12}, seeds=[1])


def test_pump_offset_reading():
    assert mismatch.pump_offset("pump_slope_ua = 26.1\npump_offset_ps = -4.25\n") == pytest.approx(-4.25e-12)
    with pytest.raises(RunError):
        mismatch.pump_offset("pump_offset_measure_failed = 1\n")
    with pytest.raises(RunError):
        mismatch.pump_offset("pump_slope_ua = 26.1\n")


def test_drawn_offsets_reading():
    text = "@n.xcp.nref[delvtrand] = 2.5e-03\n@n.xpfd.nrqp[delvtrand] = -1.0e-03\n"
    assert mismatch.drawn(text, mismatch.PUMP_PROBES) == {"n.xcp.nref": 2.5e-3, "n.xpfd.nrqp": -1e-3}
    with pytest.raises(RunError):
        mismatch.drawn(text.splitlines()[0], mismatch.PUMP_PROBES)


def test_every_corner_names_its_seed():
    for name in ("tt", "ss", "ff"):
        assert bench_loop.mismatch_seed(types.SimpleNamespace(name=name)) in mismatch.SEEDS
    with pytest.raises(RunError):
        bench_loop.mismatch_seed(types.SimpleNamespace(name="nokit"))
    assert blocks.SELECTS[bench_loop.RATIO] == (1, 0)


# =============================================================================
# Start of the transistor run
# =============================================================================

def timing(first_fb, release, freq=4e9):
    return transistor.Timing(first_fb, release, freq, 8e-12, 60.0)


def test_interpolate_puts_the_release_on_the_lock_point():
    # hold lifts vctrl by 1.3 mV at the lock point, at 0.8 of a change of the start
    low = timing(7.40e-9, 0.3417 + 1.3e-3 - 0.8 * 3e-3, 3.99e9)
    high = timing(7.38e-9, 0.3417 + 1.3e-3 + 0.8 * 3e-3, 4.01e9)
    start, found = transistor.interpolate(low, high, 0.3387, 0.3447, 0.3417)
    assert start == pytest.approx(0.3417 - 1.3e-3 / 0.8)
    share = (start - 0.3387) / 6e-3
    assert found.first_fb == pytest.approx(7.40e-9 - share * 0.02e-9)
    assert found.freq_release == pytest.approx(3.99e9 + share * 0.02e9)
    assert found.vctrl_release == 0.3417
    # the runs given the other way round give the same start
    again, _ = transistor.interpolate(high, low, 0.3447, 0.3387, 0.3417)
    assert again == pytest.approx(start)


def test_interpolate_bad_runs_fail():
    low, high = timing(7.40e-9, 0.3400), timing(7.38e-9, 0.3401)
    with pytest.raises(MeasureError):
        transistor.interpolate(low, high, 0.3387, 0.3447, 0.3417)
    low, high = timing(7.40e-9, 0.3380), timing(3.38e-9, 0.3430)
    with pytest.raises(MeasureError):
        transistor.interpolate(low, high, 0.3387, 0.3447, 0.3417)
    low, high = timing(7.40e-9, 0.3300), timing(7.38e-9, 0.3348)
    with pytest.raises(MeasureError):
        transistor.interpolate(low, high, 0.3387, 0.3447, 0.3417)


def test_local_frequency_known_answer():
    time = np.arange(0, 6e-9, 1e-12)
    rises = 0.1e-9 + np.arange(23) * 250e-12
    data = waves(time, ph0=square(time, rises, 125e-12), **{"xpll.vctrl": np.full_like(time, 0.342)})
    freq, vctrl = transistor.local_frequency(CORNER, data, 5.0e-9)
    assert freq == pytest.approx(4e9, rel=1e-4)
    assert vctrl == pytest.approx(0.342)
    with pytest.raises(MeasureError):
        transistor.local_frequency(CORNER, data, 0.4e-9)


# =============================================================================
# Figures read only from a settled run
# =============================================================================

def test_settled_figures_when_locked():
    figures = dict(bench_loop.settled_figures(True, 8.5e-12, -45.0, 9e-3))
    assert figures == pytest.approx({"static_phase_error_ps": 8.5, "ref_spur_dbc": -45.0, "power_mw": 9.0})


def test_unsettled_run_prints_no_figure():
    figures = dict(bench_loop.settled_figures(False, 17.2e-12, -56.0, 7.6e-3))
    assert figures["static_phase_error_ps"] is None
    assert figures["ref_spur_dbc"] is None
    assert figures["power_mw"] is None
    assert figures["unsettled_static_phase_error_ps"] == pytest.approx(17.2)
    assert figures["unsettled_power_mw"] == pytest.approx(7.6)


# =============================================================================
# Lock point of the transistor loop: pump 2's charge into vbp
# =============================================================================

def test_pump2_charge_known_answer_and_failures():
    text = "pump_offset_ps = 5.396\npump2_charge_locked_fc = -0.0758\n"
    assert mismatch.pump2_charge(text) == pytest.approx(-0.0758e-15)
    with pytest.raises(RunError):
        mismatch.pump2_charge("pump_offset_measure_failed = 1\npump2_charge_locked_fc = 0.1\n")
    with pytest.raises(RunError):
        mismatch.pump2_charge("pump_offset_ps = 5.396\n")
    with pytest.raises(RunError):
        mismatch.pump2_charge("pump2_charge_locked_fc = garbled\n")


def test_lock_shift_known_answer_and_sign():
    # tt, seed 2 (hand run): -0.0758 fC a cycle into 3.965 kOhm lowers vbp by
    # 75 uV, which speeds the ring by 0.55 MHz; vctrl rises 59 uV to slow it back
    shift = transistor.lock_shift(-0.0758e-15, 3965.0, -7.258e9, -9.292e9)
    assert shift == pytest.approx(0.0758e-15 * 250e6 * 3965.0 * 7.258 / 9.292)
    assert shift == pytest.approx(58.7e-6, abs=0.2e-6)
    # the opposite charge moves it the other way, twice the charge twice as far
    assert transistor.lock_shift(0.0758e-15, 3965.0, -7.258e9, -9.292e9) == pytest.approx(-shift)
    assert transistor.lock_shift(-0.1516e-15, 3965.0, -7.258e9, -9.292e9) == pytest.approx(2 * shift)
    with pytest.raises(MeasureError):
        transistor.lock_shift(-0.0758e-15, 3965.0, -7.258e9, 0.0)
    with pytest.raises(MeasureError):
        transistor.lock_shift(-0.0758e-15, -1.0, -7.258e9, -9.292e9)


def test_release_kick_known_answer_and_failures():
    # tt, seed 2 (hand run of release_kick.sp): vctrl steps 56.6 uV when hold falls
    assert transistor.read_release_kick("release_kick_uv = 56.6\n") == pytest.approx(56.6e-6)
    assert transistor.read_release_kick("release_kick_uv = -12.5\n") == pytest.approx(-12.5e-6)
    for text in ("release_kick_measure_failed = 1\nrelease_kick_uv = 56.6\n", "", "release_kick_uv = x\n",
                 "release_kick_uv = 1500\n"):
        with pytest.raises(RunError):
            transistor.read_release_kick(text)
