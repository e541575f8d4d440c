# =============================================================================
# bench_loop.py  Loop settled on the fitted oscillator, then locked on transistors, bench loop
# =============================================================================
import concurrent.futures
import dataclasses
import math
import os
import shutil

import numpy as np

from sim import blocks, deck, loopmodel, measure, mismatch, operating, transistor, waves

F_REF = loopmodel.F_REF
# the loop at 3.5 and 4.5 GHz is run by make ratios, through PHORX_RATIO
RATIO = int(os.environ.get("PHORX_RATIO", "16"))
ERROR = 40e-12
SETTLE_CYCLES = 72
DISPLACE = 1.5e-12
CYCLES = 22
HOLD = 15
CORRECTION_CYCLES = 4
# Worst of seeds 1 to 8 for the static phase error of the PFD and pumps at the
# loop's bias (bench pump_offset.sp, make mismatch-seeds).
SEEDS = {"tt": 5, "ss": 5, "ff": 8}
T_REF = 5e-9
T_FREE = 3e-9
T_SLICE = 1.41421e-12


# =============================================================================
# Settling run: transistor PFD, pumps, bias and C1 around the fitted oscillator
# =============================================================================

def settle_params(corner, fit, error=ERROR, cycles=SETTLE_CYCLES):
    """Parameters of the settling run, with fb reaching the PFD error later than ref at the first edge.

    Both edges pass through equal bench buffers, so the fitted pair's rising
    zero that the divider counts must fall tdiv and the slicer's delay ahead
    of the reference edge plus the error. The pair runs at its vctrl frequency
    until that crossing, so its start phase follows from the count of turns."""
    fstart = fit.f0 + fit.kc1 * (fit.vstart - fit.vc0) + fit.kc2 * (fit.vstart - fit.vc0) ** 2
    tcross = T_REF + error - fit.tdiv - T_SLICE
    if tcross <= T_FREE:
        raise deck.RunError("the first counted edge falls before the oscillator follows vbp")
    turns = fstart * tcross
    phase0 = 2 * math.pi * (0.75 - (turns - math.floor(turns)))
    # the slicer counts an x that starts above zero as one more rising edge
    kfirst = math.ceil(turns) + (1 if math.cos(phase0) > 0 else 0)
    icount = (fit.ratio - kfirst + 1) % fit.ratio
    sel0, sel1 = blocks.SELECTS[fit.ratio]
    return operating.band_params(fit.band) | {
        "sel0": sel0, "sel1": sel1, "vstart": f"{fit.vstart:.6f}", "tref": f"{T_REF:.6e}",
        "thold": f"{T_REF - 0.3e-9:.6e}", "tstop": f"{T_REF + cycles / F_REF + 0.5e-9:.6e}",
        "f0": f"{fit.f0:.8e}", "vc0": f"{fit.vc0:.6f}", "kc1": f"{fit.kc1:.6e}", "kc2": f"{fit.kc2:.6e}",
        "vbp0": f"{fit.vbp0:.6f}", "gbuf": f"{fit.gbuf:.6f}", "kbp": f"{fit.kbp:.6e}", "ratio": fit.ratio,
        "icount": icount, "tdiv": f"{fit.tdiv:.6e}", "tslice": f"{T_SLICE:.6e}", "tfree": f"{T_FREE:.4e}",
        "x0": f"{math.cos(phase0):.9f}", "y0": f"{math.sin(phase0):.9f}"}


def prepare_settle(corner, fit, tag="settle"):
    # the settling run sets no other run's start, so it takes its own step
    folder = deck.prepare(corner, deck.ROOT / "benches" / "settle.sp", tag, settle_params(corner, fit), core="",
                          step=deck.step_for("settle"))
    if not blocks.OSDI.exists():
        raise deck.RunError(f"{blocks.OSDI} is missing: build it with make model")
    shutil.copy(blocks.OSDI, folder / "osc.osdi")
    return folder


@dataclasses.dataclass
class Settled:
    offsets: np.ndarray
    locked: bool
    error: float
    slope: float
    offset: float
    vctrl: float


def read_settle(corner, data, hold=HOLD):
    """Offsets fb - ref at the PFD inputs and the state over the last hold cycles of the settling run."""
    half = corner.vdd / 2
    ref = measure.crossings(data.time, data["ref"], half, "rise")
    fb = measure.crossings(data.time, data["fb"], half, "rise")
    ref = ref[ref > T_REF - 0.1e-9]
    fb = fb[fb > T_REF - 0.5 / F_REF]
    offsets = measure.pair_offsets(ref, fb)
    locked, error, slope = measure.lock_state(offsets, hold=hold)
    window = (data.time >= ref[-hold - 1]) & (data.time <= ref[-1])
    return Settled(offsets, locked, error, slope, float(np.mean(offsets[-hold:])), float(np.mean(data["vctrl"][window])))


# =============================================================================
# Correction of the transistor run
# =============================================================================

def correction(offsets, settled, displace=DISPLACE, cycles=CORRECTION_CYCLES):
    """Change of the offset over the first cycles from a start displaced from the settled offset,
    and whether it takes back at least a quarter of the displacement, in the right direction."""
    offsets = measure._array(offsets, "offsets")
    if offsets.size <= cycles:
        raise measure.MeasureError(f"the correction needs more than {cycles} offsets, {offsets.size} given")
    if displace == 0:
        raise measure.MeasureError("the correction needs a displaced start")
    change = float(offsets[cycles] - offsets[0])
    start = float(offsets[0] - settled)
    right = start * displace > 0 and change * start < 0 and abs(change) >= abs(displace) / 4
    return change, right


# =============================================================================
# Figures read only from a settled run
# =============================================================================

def settled_figures(locked, static_error, spur, power):
    """[(name, value)] of the figures that a locked transistor run gives; unlocked, each value is None
    and an unsettled_ figure carries the reading."""
    figures = [("static_phase_error_ps", static_error * 1e12), ("ref_spur_dbc", spur), ("power_mw", power * 1e3)]
    if locked:
        return figures
    return [(name, None) for name, _ in figures] + [(f"unsettled_{name}", value) for name, value in figures]


# =============================================================================
# Bench
# =============================================================================

def settle_values(settled):
    """[(name, value)] of the settling run's figures."""
    return [("settle_first_offset_ps", settled.offsets[0] * 1e12), ("settle_cycles", len(settled.offsets)),
            ("settle_locked", int(settled.locked)), ("settle_slope_ps_per_cycle", abs(settled.slope) * 1e12),
            ("settle_offset_ps", settled.offset * 1e12), ("settle_vctrl_v", settled.vctrl)]


def settle_alone(corner, fit, seed):
    """For make settle-check: the settling run at 1 ps and at its own step, side by side from one fit, each
    run's figures printed and written to settle_NNps.log in the corner's folder for sim.stepcompare."""
    steps = {"settle_1ps": deck.HAND_STEP, f"settle_{deck.step_for('settle') * 1e12:g}ps": deck.step_for("settle")}
    if len(steps) != 2:
        raise deck.RunError("the settling run's own step is 1 ps: there is nothing to compare")
    folders = {}
    for tag, step in steps.items():
        folders[tag] = deck.prepare(corner, deck.ROOT / "benches" / "settle.sp", tag, settle_params(corner, fit),
                                    core="", step=step)
        shutil.copy(blocks.OSDI, folders[tag] / "osc.osdi")
        mismatch.apply(folders[tag], seed)
    deck.run_all(list(folders.values()), workers=2)
    for tag, folder in folders.items():
        values = settle_values(read_settle(corner, waves.read_wrdata(folder / "settle.txt")))
        text = "".join(f"{name} = {value:.6g}\n" for name, value in values)
        (corner.folder / f"{tag}.log").write_text(text)
        print(f"# {tag}\n" + "".join(f"# {line}\n" for line in text.splitlines()), end="")
    deck.report_runs()


def mismatch_seed(corner):
    if corner.name not in SEEDS:
        raise deck.RunError(f"no mismatch seed named for corner {corner.name}")
    return SEEDS[corner.name]


def seed_search(corner, fit):
    """The static phase error of every seed of the PFD and pumps at the loop's bias, for make seeds."""
    vbp = fit.vbp0 + fit.gbuf * (fit.vstart - fit.vc0)
    offsets, draws, worst, _ = mismatch.pump_seeds(corner, fit.band, fit.vstart, vbp, RATIO, blocks.SELECTS[RATIO])
    for seed in sorted(offsets):
        print(f"# seed {seed}  static phase error {offsets[seed] * 1e12:+7.2f} ps  "
              + "  ".join(f"{name} {value * 1e3:+.2f} mV" for name, value in draws[seed].items()))
    deck.figure("worst_seed", worst)
    deck.figure("worst_seed_error_ps", offsets[worst] * 1e12)


def main():
    corner = deck.corner_from_env()
    deck.use_step("loop")
    deck.NICE = 3
    started = deck.cpu_seconds()
    if RATIO not in blocks.SELECTS:
        raise deck.RunError(f"PHORX_RATIO must be one of {', '.join(map(str, blocks.SELECTS))}, not {RATIO}")
    fit = blocks.fit_loop(corner, [RATIO])[RATIO]
    if os.environ.get("PHORX_SEED_SEARCH"):
        seed_search(corner, fit)
        return
    seed = mismatch_seed(corner)
    if os.environ.get("PHORX_SETTLE_ALONE"):
        settle_alone(corner, fit, seed)
        return
    point = operating.Point(fit.band, fit.vstart, RATIO * F_REF, fit.vbp0 + fit.gbuf * (fit.vstart - fit.vc0),
                            fit.kvco_ctrl(), fit.kbp)

    # The settling run goes beside the whole chain of the transistor run, which
    # starts from the transistor PFD and pumps' own zero-charge offset at the
    # loop's bias (DR-29), not from the settling run's end.
    settle_folder = prepare_settle(corner, fit)
    mismatch.apply(settle_folder, seed)
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        settle_job = pool.submit(deck.ngspice, settle_folder, 90)
        vstart, timing, locked_offset, pump_draws, shift, kick = transistor.start_in_lock(
            corner, point, RATIO, blocks.SELECTS[RATIO], seed, fit.rz)
        # transistor run from the zero-charge offset, displaced to show the correction
        run = transistor.run_from(corner, point, vstart, timing, locked_offset + DISPLACE, CYCLES, "loop", seed)
        settle_log, cpu_settle = settle_job.result()
    settled = read_settle(corner, waves.read_wrdata(settle_folder / "settle.txt"))
    draws = transistor.drawn(corner.folder / "loop")
    if list(draws.values()) != list(mismatch.drawn(settle_log, mismatch.PUMP_PROBES).values()):
        raise deck.RunError("the settling and transistor runs drew different offsets for the same seed")
    if list(draws.values()) != list(pump_draws.values()):
        raise deck.RunError("the pump bench and the transistor run drew different offsets for the same seed")
    offsets = run.offsets
    locked, static_error, slope = measure.lock_state(offsets, hold=HOLD)
    change, right_sign = correction(offsets, locked_offset)
    count_ok = len(run.counts) >= CYCLES - 1 and all(count == RATIO for count in run.counts)
    window = (run.ref[-HOLD - 1], run.ref[-1])
    ripple = measure.tone_amplitude(run.data.time, run.data["xpll.vbp"], F_REF, *window)
    spur = measure.spur_dbc(ripple, abs(fit.kbp), F_REF)
    power = measure.average_power(run.data.time, run.data["i(vdd)"], corner.vdd, *window)

    print(f"# settling run: transistor PFD, pumps, bias and C1 around the fitted oscillator and divider, band {fit.band}")
    for cycle, offset in enumerate(settled.offsets):
        print(f"# settle cycle {cycle:2d}  offset {offset * 1e12:8.2f} ps")
    print(f"# transistor run: the whole loop on transistors from the PFD and pumps' zero-charge offset "
          f"plus {DISPLACE * 1e12:g} ps")
    for cycle, offset in enumerate(offsets):
        count = run.counts[cycle] if cycle < len(run.counts) else "-"
        print(f"# loop cycle {cycle:2d}  offset {offset * 1e12:8.2f} ps  ph0 edges to the next fb {count}")
    print(f"# mismatch seed {seed} on the PFD and pumps with their reference, "
          + "  ".join(f"{name} {value * 1e3:+.2f} mV" for name, value in draws.items()))

    deck.figure("seed", seed)
    deck.figure("band", fit.band)
    for name, value in settle_values(settled):
        deck.figure(name, value)
    # transistor run
    deck.figure("locked_offset_ps", locked_offset * 1e12)
    deck.figure("settle_minus_locked_offset_ps", (settled.offset - locked_offset) * 1e12)
    deck.figure("lock_shift_uv", shift * 1e6)
    deck.figure("release_kick_uv", kick * 1e6)
    deck.figure("vctrl_start_v", vstart)
    deck.figure("vctrl_settle_minus_release_mv", 1e3 * (settled.vctrl - timing.vctrl_release))
    deck.figure("vctrl_release_v", timing.vctrl_release)
    # the ring over the 1.5 ns before the release, while hold still moves vctrl and vbp lags it
    deck.figure("hold_ring_error_mhz", (timing.freq_release - F_REF * RATIO) / 1e6)
    deck.figure("first_offset_ps", offsets[0] * 1e12)
    deck.figure("correction_ps", change * 1e12)
    deck.figure("correction_ok", int(right_sign))
    deck.figure("count_ok", int(count_ok))
    deck.figure("locked", int(locked and count_ok))
    deck.figure("offset_slope_ps_per_cycle", abs(slope) * 1e12)
    deck.figure("kbp_ghz_per_v", fit.kbp / 1e9)
    deck.figure("ripple_vbp_mv", ripple * 1e3)
    for name, value in settled_figures(locked and count_ok, static_error, spur, power):
        if value is None:
            print(f"# {name}: not printed, the transistor run has not passed the lock test")
        else:
            deck.figure(name, value)
    for index, table, volts in ((1, fit.pump1, vstart), (2, fit.pump2, point.vbp)):
        # the PFD's dn makes the pumps source current, its up makes them sink it
        source, sink = table.at(volts)
        deck.figure(f"pump{index}_dn_ua", source * 1e6)
        deck.figure(f"pump{index}_up_ua", sink * 1e6)
    deck.figure("cpu_minutes_settle", cpu_settle / 60)
    deck.figure("cpu_minutes_loop", run.cpu / 60)
    deck.report_runs()
    deck.figure("max_step_ps", deck.STEP * 1e12)
    deck.figure("settle_max_step_ps", deck.step_for("settle") * 1e12)
    deck.figure("cpu_minutes", (deck.cpu_seconds() - started) / 60)


if __name__ == "__main__":
    deck.run_bench(main)
