# =============================================================================
# test_states.py  Tests of the forced ring state measurement
# =============================================================================
import numpy as np
import pytest

from sim import deck, states
from sim.measure import MeasureError
from sim.waves import WaveError, Waves

VDD = 0.7
PERIOD = 250e-12
NAMES = ["time", "v(ph0)", "v(ph4)", "v(ph8)", "v(order0)", "v(order1)", "v(order2)", "v(order3)",
         "v(en1)", "v(en2)"]


def clock(t, delay):
    return VDD / 2 * (1 + np.tanh(8 * np.sin(2 * np.pi * (t - delay) / PERIOD)))


def run(ring1, ring2, code, peaks=(0.72, 0.71), levels=None, drop=None):
    """A synthetic run of a settled state: positions in degrees, sampler code, enable peaks."""
    t = np.arange(0, 2.6e-9, 1e-12)
    start = 30e-12
    columns = {"v(ph0)": clock(t, start),
               "v(ph4)": clock(t, start + ring1 / 360 * PERIOD),
               "v(ph8)": clock(t, start + ring2 / 360 * PERIOD)}
    for bit in range(4):
        level = VDD * ((code >> bit) & 1) if levels is None else levels[bit]
        columns[f"v(order{bit})"] = np.full_like(t, level)
    for name, peak, rise in (("v(en1)", peaks[0], 1.0e-9), ("v(en2)", peaks[1], 1.1e-9)):
        enable = np.where(t > rise, VDD, 0.0)
        enable[np.searchsorted(t, 2.0e-9)] = peak
        columns[name] = enable
    names = [name for name in NAMES if name != drop]
    return Waves(names, np.column_stack([t] + [columns[name] for name in names[1:]]))


# =============================================================================
# Known answers
# =============================================================================

def test_codes_follow_the_sampler_decoding():
    assert states.expected_code(60, 120) == 0b0001
    assert states.expected_code(120, 60) == 0b0100
    assert states.expected_code(300, 240) == 0b1011
    assert len({states.expected_code(*state) for state in states.STATES}) == 8


def test_state_known_answer():
    result = states.read_state(run(120, 240, 0b1000, peaks=(0.745, 0.73)), VDD, (120, 240))
    assert result["ring1_deg"] == pytest.approx(120, abs=0.5)
    assert result["ring2_deg"] == pytest.approx(240, abs=0.5)
    assert result["period_ps"] == pytest.approx(250, abs=0.5)
    assert result["code"] == 0b1000
    assert result["decoded"]
    assert result["enable_peak_v"] == pytest.approx(0.745)


def test_ring_behind_is_not_ring_ahead():
    result = states.read_state(run(300, 240, 0b1011), VDD, (60, 240))
    assert result["ring1_deg"] == pytest.approx(300, abs=0.5)
    assert result["landed"] == (300, 240)
    assert not result["decoded"]


def test_wrong_code_does_not_decode():
    result = states.read_state(run(60, 120, 0b0010), VDD, (60, 120))
    assert result["landed"] == (60, 120)
    assert not result["decoded"]


def test_off_position_does_not_land():
    result = states.read_state(run(90, 120, 0b0001), VDD, (60, 120))
    assert result["landed"] is None
    assert not result["decoded"]


@pytest.mark.parametrize("peaks", [(0.78, 0.72), (0.72, 0.78)])
def test_enable_peak_either_order(peaks):
    assert states.enable_peak(run(60, 120, 1, peaks=peaks), VDD) == pytest.approx(0.78)


def test_count_decoded_both_orders():
    good = [{"decoded": True, "code": states.expected_code(*state)} for state in states.STATES]
    for index in (0, 7):
        results = [dict(result) for result in good]
        results[index] = {"decoded": False, "code": None}
        assert states.count_decoded(results) == 7
    assert states.count_decoded(good) == 8


def test_repeated_code_counts_for_neither():
    results = [{"decoded": True, "code": states.expected_code(*state)} for state in states.STATES]
    results[3]["code"] = results[5]["code"]
    assert states.count_decoded(results) == 6


# =============================================================================
# Forcing block
# =============================================================================

def test_named_state_wires_like_the_core():
    text = states.force_text(0, 6)
    assert text.split()[:10] == ["xforce", "own1", "ph0", "ph6", "ph12", "ph0", "ph18", "ph6", "fen0", "en1"]


def test_rings_swap_onto_the_leading_tap():
    assert " en2 en1 " in states.force_text(0, 18)
    with pytest.raises(ValueError):
        states.force_text(0, 12)


def test_start_clear_of_the_arm_edge():
    assert states.start_net(18) == "own2"
    assert states.start_net(15) == "own2"
    assert states.start_net(0) == "own1"


def test_open_core_needs_the_release_instance(tmp_path, monkeypatch):
    assert ".subckt opencore en1 en2 own1 own2 " in states.open_core()
    (tmp_path / "circuits").mkdir()
    (tmp_path / "circuits" / "core.sp").write_text(".subckt core a b\nXrel go en0 vdd vss release\n.ends core\n")
    monkeypatch.setattr(deck, "ROOT", tmp_path)
    with pytest.raises(deck.RunError):
        states.open_core()


# =============================================================================
# Missing or garbled input
# =============================================================================

def test_bit_between_levels_is_no_code():
    levels = [VDD, 0.0, 0.4, 0.0]
    result = states.read_state(run(60, 120, 1, levels=levels), VDD, (60, 120))
    assert result["code"] is None
    assert not result["decoded"]


def test_missing_sampler_fails():
    with pytest.raises(WaveError):
        states.read_state(run(60, 120, 1, drop="v(order3)"), VDD, (60, 120))


def test_enable_that_never_rises_fails():
    data = run(60, 120, 1)
    data["en2"][:] = 0.0
    with pytest.raises(MeasureError):
        states.enable_peak(data, VDD)


def test_stopped_ring_fails():
    data = run(60, 120, 1)
    data["ph4"][:] = 0.0
    with pytest.raises(MeasureError):
        states.read_state(data, VDD, (60, 120))


def test_missing_state_fails():
    with pytest.raises(MeasureError):
        states.count_decoded([{"decoded": True, "code": 1}] * 7)
