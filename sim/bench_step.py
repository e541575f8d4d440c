# =============================================================================
# bench_step.py  Phase step on the transistor loop and on the model, bench step
# =============================================================================
import dataclasses

from sim import bench_loop, bench_model, blocks, deck, loopmodel, measure, mismatch, operating, transistor, waves

F_REF = loopmodel.F_REF
RATIO = 16
STEP = 40e-12
EDGES = 20
T_STEP = 60e-9
AFTER_STEP = 0.1e-6


def transistor_response(offsets, locked_offset, step=STEP, edges=EDGES):
    """Phase error over the step, in steps, at the first edges from the step on.

    The run starts in lock with the reference already stepped: its first
    compared edge sees the locked offset less the step, and the phase error
    is the offset's distance from the locked offset."""
    offsets = measure._array(offsets, "offsets")
    if offsets.size < edges:
        raise measure.MeasureError(f"the transistor run gave {offsets.size} offsets, {edges} are needed")
    if step == 0:
        raise measure.MeasureError("the step response needs a nonzero step")
    return (offsets[:edges] - locked_offset) / step


def linear_loop(fit):
    """(closed-loop bandwidth in Hz, phase margin in degrees) of the linear loop of a fit."""
    freqs = loopmodel.frequency_grid()
    open_gain = loopmodel.open_loop(freqs, fit)
    return loopmodel.bandwidth(freqs, loopmodel.closed_loop(open_gain)), loopmodel.phase_margin(freqs, open_gain)[0]


def model_response(corner, fit, step=STEP, edges=EDGES):
    """Phase error of the model over the step, in steps, at the first edges from the step on, with its CPU seconds."""
    folders = [bench_model.prepare_model(corner, fit, tag, step=size, t_step=T_STEP, after=AFTER_STEP)
               for tag, size in (("model", step), ("still", 0.0))]
    logs = deck.run_all(folders, workers=2)
    data, still = (waves.read_wrdata(folder / "model.txt") for folder in folders)
    # the output's shift over the step, less one, is the phase error fb - ref in steps
    shift = bench_model.step_samples(data, fit, still, step=step, t_step=T_STEP, minimum=edges)
    return shift[:edges] - 1, sum(cpu for _, cpu in logs.values())


def main():
    corner = deck.corner_from_env()
    deck.use_step("step")
    deck.NICE = 2
    started = deck.cpu_seconds()
    seed = bench_loop.mismatch_seed(corner)
    fit = blocks.fit_loop(corner, [RATIO])[RATIO]
    point = operating.Point(fit.band, fit.vstart, RATIO * F_REF, fit.vbp0 + fit.gbuf * (fit.vstart - fit.vc0),
                            fit.kvco_ctrl(), fit.kbp)

    # the locked offset of the seed from the PFD and pumps at the loop's bias, beside the timing runs
    vstart, timing, locked_offset, draws, shift, kick = transistor.start_in_lock(corner, point, RATIO,
                                                                          blocks.SELECTS[RATIO], seed, fit.rz)

    # the transistor loop in lock, the reference a step later from its first compared edge; the
    # last of the EDGES compared edges comes EDGES - 1 cycles after the first, and the run ends
    # 0.5 ns after it
    run = transistor.run_from(corner, point, vstart, timing, locked_offset - STEP, EDGES - 1, "step", seed)
    if list(transistor.drawn(corner.folder / "step").values()) != list(draws.values()):
        raise deck.RunError("the pump bench and the transistor run drew different offsets for the same seed")
    measured = transistor_response(run.offsets, locked_offset)

    # the model's pumps carry the seed's charge per ps from the pump bench, as the transistor loop does
    pump_log = (corner.folder / f"pumpseed{seed}" / "deck.log").read_text()
    gains = mismatch.pump_gains(pump_log, fit.pump1, fit.pump2, fit.vstart, point.vbp)
    seeded = dataclasses.replace(fit, pump1=fit.pump1.scaled(gains["pump1_source_gain"], gains["pump1_sink_gain"]),
                                 pump2=fit.pump2.scaled(gains["pump2_source_gain"], gains["pump2_sink_gain"]))
    modelled, cpu_model = model_response(corner, seeded)
    error = measure.rms_difference_pct(modelled, measured, 1.0)
    relative = measure.rms_relative_pct(modelled, measured)

    print(f"# phase step of {STEP * 1e12:g} ps on the reference, N = {RATIO}, band {fit.band}, mismatch seed {seed}")
    print("# edge  transistor run (whole loop)  model (fitted blocks)   phase error in steps")
    for edge, (one, other) in enumerate(zip(measured, modelled)):
        print(f"# {edge:4d}  {one:+10.4f}  {other:+10.4f}")
    deck.figure("seed", seed)
    deck.figure("band", fit.band)
    deck.figure("step_ps", STEP * 1e12)
    deck.figure("locked_offset_ps", locked_offset * 1e12)
    deck.figure("lock_shift_uv", shift * 1e6)
    deck.figure("release_kick_uv", kick * 1e6)
    # the ring over the 1.5 ns before the release, while hold still moves vctrl and vbp lags it
    deck.figure("hold_ring_error_mhz", (timing.freq_release - F_REF * RATIO) / 1e6)
    for name, value in gains.items():
        deck.figure(name, value)
    # the linear loop without draws, as bench model judges it, and with the seed's pumps, as compared here
    for prefix, one in (("", fit), ("seed_", seeded)):
        bandwidth, margin = linear_loop(one)
        deck.figure(f"{prefix}linear_bandwidth_mhz", bandwidth / 1e6)
        deck.figure(f"{prefix}linear_margin_deg", margin)
    deck.figure("first_error_steps", measured[0])
    deck.figure("count_ok", int(all(count == RATIO for count in run.counts)))
    deck.figure("model_error_pct", error)
    deck.figure("model_error_rel_pct", relative)
    deck.figure("overshoot_transistor_steps", measure.overshoot(measured))
    deck.figure("overshoot_model_steps", measure.overshoot(modelled))
    deck.figure("cpu_minutes_model", cpu_model / 60)
    deck.figure("cpu_minutes_step", run.cpu / 60)
    deck.report_runs()
    deck.figure("max_step_ps", deck.STEP * 1e12)
    deck.figure("cpu_minutes", (deck.cpu_seconds() - started) / 60)


if __name__ == "__main__":
    deck.run_bench(main)
