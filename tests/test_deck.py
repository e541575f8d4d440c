# =============================================================================
# test_deck.py  Run settings that every run folder receives
# =============================================================================
import types

import pytest

from sim import deck

TRAN = "* tran deck\n.include step.spice\n.tran 1p 10n 0 {tmax} uic\n.end\n"
NOISE = "* noise deck\n.include step.spice\n.control\nop\nnoise v(out) vin dec 10 1k 1g\n.endc\n.end\n"
DOT_NOISE = "* noise deck\n.noise v(out) vin dec 10 1k 1g\n.end\n"


def test_step_text_in_picoseconds():
    text = deck.step_text(2e-12)
    assert ".param tmax=2p" in text and ".csparam tmax=2p" in text
    assert ".param tmax=1p" in deck.step_text(1e-12)


def test_klu_only_without_noise():
    assert deck.solver_text(TRAN) == ".options klu\n"
    assert deck.solver_text(NOISE) == ""
    assert deck.solver_text(DOT_NOISE) == ""
    # a comment naming noise is no noise analysis
    assert deck.solver_text(TRAN + "* noise of the pumps is read elsewhere\n") == ".options klu\n"


def test_unknown_bench_step_fails():
    with pytest.raises(deck.RunError):
        deck.use_step("nobench")


def test_step_override_bounds(monkeypatch):
    monkeypatch.setenv("PHORX_MAX_STEP_PS", "5")
    with pytest.raises(deck.RunError):
        deck.use_step("loop")
    monkeypatch.setenv("PHORX_MAX_STEP_PS", "two")
    with pytest.raises(deck.RunError):
        deck.use_step("loop")
    monkeypatch.setenv("PHORX_MAX_STEP_PS", "0.5")
    assert deck.use_step("loop") == pytest.approx(0.5e-12)
    monkeypatch.delenv("PHORX_MAX_STEP_PS")
    assert deck.use_step("osc") == pytest.approx(deck.STEPS["osc"])


def test_simulated_time_from_log_end(tmp_path):
    (tmp_path / "params.spice").write_text(".param tstop=9.200000e-09\n")
    assert deck.simulated_time(tmp_path) == pytest.approx(9.2e-9)
    log = "No. of Data Rows : 7800\nPHORX_RUN_END 7.5613E-09\nPHORX_RUN_COMPLETE\n"
    assert deck.simulated_time(tmp_path, log) == pytest.approx(7.5613e-9)
    # no params and no end line: the deck sets its own stop
    assert deck.simulated_time(tmp_path / "none") is None


def test_vmid_ramp_known_answer_and_failures():
    # vmid 0.197 mV under vdd/2 after the ramp (tt hand run): it starts that far above
    assert deck.read_vmid_ramp("vmid_ramped         =  3.498030e-01 at=  1.000000e-09\n", 0.7) == pytest.approx(0.197e-3)
    assert deck.read_vmid_ramp("vmid_ramped         =  3.148030e-01 at=  1.000000e-09\n", 0.63) == pytest.approx(0.197e-3)
    for text in ("vmid_ramp_measure_failed = 1\n", "", "vmid_ramped = 0.35x\n",
                 # above vdd/2, or far below it: not the ramp's drop
                 "vmid_ramped = 0.3502\n", "vmid_ramped = 0.3450\n"):
        with pytest.raises(deck.RunError):
            deck.read_vmid_ramp(text, 0.7)


def test_settled_vmid_in_initial_conditions(tmp_path, monkeypatch):
    corner = types.SimpleNamespace(name="tt", vdd=0.7, folder=tmp_path, header=tmp_path / "header.spice",
                                   netlist=tmp_path / "cells.spice", wire=1.0)
    corner.header.write_text("* header\n")
    corner.netlist.write_text("* cells\n")
    monkeypatch.setattr(deck, "vmid_ramp_shift", lambda found: 1.97e-4)
    folder = deck.prepare(corner, deck.ROOT / "benches" / "gain.sp", "gain", core="xcore")
    assert (folder / "initial.spice").read_text() == ".ic v(xcore.xbias.vmid)={vdd/2+1.970000e-04}\n"
    folder = deck.prepare(corner, deck.ROOT / "benches" / "vmid_ramp.sp", "ramp", core="", settled_vmid=False)
    assert (folder / "initial.spice").read_text() == ""


def test_wire_scale_known_answer_and_failures():
    assert deck.wire_scale("2") == 2.0
    assert deck.wire_scale("1") == 1.0
    for text in ("", "two", "0", "-2", "8", "nan"):
        with pytest.raises(deck.RunError):
            deck.wire_scale(text)


def test_header_carries_the_run_wire_load(tmp_path, monkeypatch):
    monkeypatch.setattr(deck, "vmid_ramp_shift", lambda found: 1.97e-4)
    for wire, text in ((1.0, ".param cw=0.15f\n"), (2.0, ".param cw=0.3f\n")):
        corner = types.SimpleNamespace(name="tt", vdd=0.7, folder=tmp_path / str(wire), header=tmp_path / "header.spice",
                                       netlist=tmp_path / "cells.spice", wire=wire)
        corner.header.write_text("* header\n")
        corner.netlist.write_text("* cells\n")
        folder = deck.prepare(corner, deck.ROOT / "benches" / "gain.sp", "gain", core="xcore")
        assert (folder / "header.spice").read_text() == "* header\n" + text


def test_vmid_ramp_is_run_again_at_other_wire_loads(tmp_path, monkeypatch):
    # the start of vmid is made at the loads of the run it starts, never carried over
    made = []
    monkeypatch.setattr(deck, "_vmid_shift", {})
    monkeypatch.setattr(deck, "prepare", lambda corner, *args, **kwargs: made.append(corner.wire) or tmp_path)
    monkeypatch.setattr(deck, "ngspice", lambda folder, minutes: ("", 0.0))
    shifts = {1.0: 0.197e-3, 2.0: 0.251e-3}
    monkeypatch.setattr(deck, "read_vmid_ramp", lambda text, vdd: shifts[made[-1]])
    low = types.SimpleNamespace(name="tt", vdd=0.7, wire=1.0)
    high = types.SimpleNamespace(name="tt", vdd=0.7, wire=2.0)
    assert deck.vmid_ramp_shift(low) == pytest.approx(0.197e-3)
    assert deck.vmid_ramp_shift(high) == pytest.approx(0.251e-3)
    assert deck.vmid_ramp_shift(low) == pytest.approx(0.197e-3)
    assert made == [1.0, 2.0]
