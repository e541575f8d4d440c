# =============================================================================
# bench_model.py  Block fits and loop response of the model, bench model
# =============================================================================
import dataclasses
import shutil

import numpy as np

from sim import blocks, budget, coldstart, deck, loopmodel, measure, phasenoise, waves

RATIOS = blocks.RATIOS
SELECTS = blocks.SELECTS
SPAN = blocks.SPAN
STEP = 40e-12
T_STEP = 60e-9
AFTER_STEP = 1.0e-6
OSDI = blocks.OSDI
BLOCKS = ("detector", "divider", "pumps", "vbp")
COLD_STOP = 3.2e-6
NOISE_RATIO = 16
WORKERS = 4

# =============================================================================
# Model runs
# =============================================================================

def prepare_model(corner, fit, tag, step=STEP, t_step=T_STEP, after=AFTER_STEP):
    folder = corner.folder / tag
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    if not OSDI.exists():
        raise deck.RunError(f"{OSDI} is missing: build it with make model")
    shutil.copy(OSDI, folder / "osc.osdi")
    run = {"step": f"{step:.4e}", "tstep": f"{t_step:.4e}", "tstop": f"{t_step + after:.4e}"}
    (folder / "params.spice").write_text(fit.params_text() + deck.param_text(run))
    (folder / "step.spice").write_text(deck.step_text())
    (folder / "tables.spice").write_text(loopmodel.tables_text(fit.pump1, fit.pump2))
    (folder / "blocks.spice").write_text("".join(f'.include "{deck.ROOT / "model" / name}.sp"\n'
                                                 for name in BLOCKS))
    shutil.copy(deck.ROOT / "model" / "loop.sp", folder / "deck.sp")
    return folder


def output_shift(data, fit, t_step=T_STEP):
    """The output's shift in time against N f_ref, positive when it falls behind, zero before the step."""
    nominal = fit.ratio * loopmodel.F_REF
    phase = np.unwrap(np.arctan2(data["y"], data["x"]))
    excess = phase - 2 * np.pi * nominal * data.time
    before = (data.time > t_step - 20e-9) & (data.time < t_step)
    if before.sum() < 100:
        raise measure.MeasureError("the model run holds too little before the step")
    return -(excess - np.mean(excess[before])) / (2 * np.pi * nominal)


def step_samples(data, fit, still=None, step=STEP, t_step=T_STEP, minimum=50):
    """Output shift over the step, in steps, at every reference edge from the step on.

    With a run without the step (still), its shift is taken off, so that a slow
    drift of the start, such as a pump offset settling, does not enter."""
    shift = output_shift(data, fit, t_step)
    if still is not None:
        if still.time.size != data.time.size or np.any(still.time != data.time):
            raise measure.MeasureError("the runs with and without the step have different time points")
        shift = shift - output_shift(still, fit, t_step)
    ref = measure.crossings(data.time, data["ref"], 0.5, "rise")
    ref = ref[ref > t_step]
    if ref.size < minimum:
        raise measure.MeasureError(f"the model run gave {ref.size} reference edges after the step")
    return np.interp(ref, data.time, shift) / step


@dataclasses.dataclass
class Response:
    bandwidth: float
    margin: float
    crossover: float
    linear_bandwidth: float
    linear_margin: float
    linear_crossover: float
    cpu: float
    simulated: float


def model_response(corner, fit, folder, still_folder, cpu):
    data = waves.read_wrdata(folder / "model.txt")
    still = waves.read_wrdata(still_folder / "model.txt")
    freqs, closed = loopmodel.response_from_step(step_samples(data, fit, still))
    margin, crossover = loopmodel.phase_margin(freqs, loopmodel.open_from_closed(closed))
    open_gain = loopmodel.open_loop(freqs, fit)
    linear_margin, linear_crossover = loopmodel.phase_margin(freqs, open_gain)
    return Response(loopmodel.bandwidth(freqs, closed), margin, crossover,
                    loopmodel.bandwidth(freqs, loopmodel.closed_loop(open_gain)), linear_margin, linear_crossover,
                    cpu, float(data.time[-1]))


# =============================================================================
# Noise budget
# =============================================================================

SHARES = {"oscillator input pair": "pair", "oscillator tail": "tail", "oscillator load": "load",
          "bias and vbp path": "bias", "pump 1": "pump1", "pump 2": "pump2", "detector and divider": "detector",
          "converter": "converter"}


def noise_report(corner, fit, result, levels):
    carrier = fit.ratio * loopmodel.F_REF
    print(f"# noise budget at N = {fit.ratio}: an estimate from simulated impulse sensitivities and .noise device "
          f"densities (ngspice's devices are silent in transient), shaped by the fitted model's loop")
    print(f"# kicks at vbp {levels[0]:.5f} V and vbn {levels[1]:.5f} V held: period {result.kicked['tro'].period * 1e12:.3f} ps"
          f" (triple ring), {result.kicked['single'].period * 1e12:.3f} ps (single ring)  |  fit residual "
          f"{result.kicked['tro'].residual * 1e15:.1f} fs  |  half-charge linearity {result.linearity:.2f} %")
    for name, kicked in result.kicked.items():
        for node, sensitivity in kicked.sensitivities.items():
            print(f"# h {name:<6} {node:<3}  dc {sensitivity.dc:+.3e}  rms {sensitivity.rms:.3e} rad/C  "
                  f"fit residual {sensitivity.residual * 100:.1f} %")
    for source in result.sources:
        share = 100 * source.jitter ** 2 / result.total ** 2
        print(f"# jitter {source.name:<24} {source.jitter * 1e12:7.3f} ps rms  {share:5.1f} % of the power  "
              f"L(1 MHz) {budget.dbc(source.phase[0]):7.1f} dBc/Hz")
        deck.figure(f"jitter_{SHARES[source.name]}_ps", source.jitter * 1e12)
    print(f"# jitter {'of which replica cell, Rz':<24} {result.buffer.jitter * 1e12:7.3f} ps rms")
    deck.figure("jitter_vbp_buffer_ps", result.buffer.jitter * 1e12)
    deck.figure("jitter_rms_ps", result.total * 1e12)

    tro = sum(result.tro.values())
    single = sum(result.single.values())
    figures = {"kbp_alone_ghz_per_v": result.gains[0] / 1e9, "kbn_alone_ghz_per_v": result.gains[1] / 1e9,
               "kick_linearity_pct": result.linearity, "vbp_noise_10mhz_nv": np.sqrt(result.bias.vbp[10]) * 1e9,
               "converter_noise_uv": result.converter_rms * 1e6, "detector_bound_fs": result.detector_jitter * 1e15,
               "tro_pn_1mhz_dbc": budget.dbc(tro[0]), "single_ring_pn_1mhz_dbc": budget.dbc(single[0]),
               "ring_coupling_gain_db": budget.dbc(single[0]) - budget.dbc(tro[0]),
               "coupling_m": result.coupling["m"], "gate_to_source_deg": np.degrees(result.coupling["theta"]),
               "paper_coupling_gain_db": result.coupling["paper_tro_db"], "noise_cpu_s": result.cpu}
    for name, value in figures.items():
        deck.figure(name, value)
    print(f"# coupled rings: Cc {result.coupling['cc'] * 1e15:.1f} fF, cs second harmonic "
          f"{result.coupling['amplitude'] * 1e3:.2f} mV, tail {result.coupling['tail'] * 1e6:.1f} uA; the reference "
          f"paper's expressions give {result.coupling['paper_tro_db']:.2f} dB for three rings over one at this M and "
          f"delay, the runs {figures['ring_coupling_gain_db']:.2f} dB (twelve cells against four, no limit)")

    # phase noise by source for the plot
    columns = [phasenoise.FREQS] + [source.phase for source in result.sources]
    names = ["frequency"] + [SHARES[source.name] for source in result.sources]
    np.savetxt(corner.folder / "noise_budget.txt", np.column_stack(columns), header=" ".join(names), comments="")


# =============================================================================
# Bench
# =============================================================================

def main():
    corner = deck.corner_from_env()
    deck.use_step("model")
    started = deck.cpu_seconds()

    fits = blocks.fit_loop(corner, RATIOS)

    # the model closed on a reference phase step at each ratio
    model_folders = {ratio: prepare_model(corner, fit, f"model_n{ratio}") for ratio, fit in fits.items()}
    still_folders = {ratio: prepare_model(corner, fit, f"still_n{ratio}", step=0.0) for ratio, fit in fits.items()}
    # cold start with the logic at each ratio, beside them
    cold_folders = {ratio: coldstart.prepare(corner, fits, coldstart.Case(f"n{ratio}", ratio, stop=COLD_STOP))
                    for ratio in fits}
    # kick runs of the noise budget at the bias block's levels, the longest runs first
    noise_fit = fits[NOISE_RATIO]
    levels_folder = phasenoise.prepare_bias(corner, noise_fit, "bias_levels")
    levels = phasenoise.bias_levels(deck.run_all([levels_folder])[levels_folder][0])
    kick_folders = phasenoise.prepare_kick_runs(corner, noise_fit, levels)
    logs = deck.run_all(list(kick_folders.values()) + list(model_folders.values()) + list(still_folders.values())
                        + list(cold_folders.values()), workers=WORKERS)
    responses = {ratio: model_response(corner, fits[ratio], folder, still_folders[ratio], logs[folder][1])
                 for ratio, folder in model_folders.items()}

    for ratio, fit in fits.items():
        response = responses[ratio]
        current1, current2 = fit.currents()
        print(f"# N = {ratio}  band {fit.band}  vctrl {fit.vstart:.4f} V  f0 {fit.f0 / 1e9:.4f} GHz at {fit.vc0:.4f} V  "
              f"kc1 {fit.kc1 / 1e9:.3f} GHz/V  kc2 {fit.kc2 / 1e9:.2f} GHz/V2  vbp0 {fit.vbp0:.4f} V  "
              f"gbuf {fit.gbuf:.3f}  kbp {fit.kbp / 1e9:.3f} GHz/V  rz {fit.rz / 1e3:.3f} kOhm  "
              f"cbp {fit.cbp * 1e15:.0f} fF  c1 {fit.c1 * 1e12:.2f} pF  pump1 {current1 * 1e6:.2f} uA  "
              f"pump2 {current2 * 1e6:.2f} uA  tpfd {fit.tpfd * 1e12:.1f} ps  treset {fit.treset * 1e12:.1f} ps  "
              f"tdiv {fit.tdiv * 1e12:.1f} ps")
        print(f"# N = {ratio}  model: bandwidth {response.bandwidth / 1e6:.3f} MHz  margin {response.margin:.1f} deg  "
              f"crossover {response.crossover / 1e6:.3f} MHz  |  linear: bandwidth {response.linear_bandwidth / 1e6:.3f} MHz"
              f"  margin {response.linear_margin:.1f} deg  crossover {response.linear_crossover / 1e6:.3f} MHz  "
              f"|  {response.cpu:.1f} CPU s for {response.simulated * 1e6:.3f} us")
        deck.figure(f"bandwidth_n{ratio}_mhz", response.bandwidth / 1e6)
        deck.figure(f"phase_margin_n{ratio}_deg", response.margin)
        deck.figure(f"linear_bandwidth_n{ratio}_mhz", response.linear_bandwidth / 1e6)
        deck.figure(f"linear_phase_margin_n{ratio}_deg", response.linear_margin)
        vbp = fit.vbp0 + fit.gbuf * (fit.vstart - fit.vc0)
        for index, table, volts in ((1, fit.pump1, fit.vstart), (2, fit.pump2, vbp)):
            # the PFD's dn makes the pumps source current, its up makes them sink it
            source, sink = table.at(volts)
            deck.figure(f"pump{index}_dn_n{ratio}_ua", source * 1e6)
            deck.figure(f"pump{index}_up_n{ratio}_ua", sink * 1e6)
        deck.figure(f"kbp_n{ratio}_ghz_per_v", fit.kbp / 1e9)
        deck.figure(f"kvco_ctrl_n{ratio}_ghz_per_v", fit.kvco_ctrl() / 1e9)

    # lock time from the release of reset to the lock flag, band search included
    lock_times = {}
    for ratio, folder in cold_folders.items():
        record = coldstart.read_log(logs[folder][0])
        lock_times[ratio] = coldstart.lock_time(record)
        final = coldstart.final_state(record)
        if lock_times[ratio] is None:
            print(f"# N = {ratio}  cold start: no lock in {COLD_STOP * 1e6:.1f} us, ended in band {final['band']}")
            continue
        print(f"# N = {ratio}  cold start: locked in band {final['band']} after {lock_times[ratio] * 1e6:.3f} us  "
              f"|  {logs[folder][1]:.1f} CPU s for {COLD_STOP * 1e6:.1f} us")
        deck.figure(f"lock_time_n{ratio}_us", lock_times[ratio] * 1e6)
    if lock_times.get(16) is not None:
        deck.figure("lock_time_us", lock_times[16] * 1e6)
    if None not in lock_times.values():
        deck.figure("lock_time_worst_us", max(lock_times.values()) * 1e6)

    noise_report(corner, noise_fit, phasenoise.finish(corner, noise_fit, kick_folders, logs, workers=WORKERS), levels)

    bandwidths = [response.bandwidth / 1e6 for response in responses.values()]
    deck.figure("bandwidth_min_mhz", min(bandwidths))
    deck.figure("bandwidth_max_mhz", max(bandwidths))
    deck.figure("phase_margin_deg", min(response.margin for response in responses.values()))
    deck.figure("model_cpu_s_per_us", max(response.cpu / response.simulated * 1e-6 for response in responses.values()))
    deck.report_runs()
    deck.figure("max_step_ps", deck.STEP * 1e12)
    deck.figure("cpu_minutes", (deck.cpu_seconds() - started) / 60)


if __name__ == "__main__":
    deck.run_bench(main)
