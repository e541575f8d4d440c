# =============================================================================
# bench_model.py  Block fits and loop response of the model, bench model
# =============================================================================
import dataclasses
import shutil

import numpy as np

from sim import deck, gains, loopmodel, measure, operating, waves

RATIOS = loopmodel.RATIOS
SELECTS = {14: (0, 0), 16: (1, 0), 18: (1, 1)}
SPAN = 0.04
GUESS_KVCO = -8e9
STEP = 40e-12
T_STEP = 60e-9
AFTER_STEP = 1.0e-6
T_MAX = 1e-12
OSDI = deck.ROOT / "build" / "model" / "osc.osdi"
BLOCKS = ("detector", "divider", "pumps", "vbp")

# Released at the guessed operating point, then 2 uA into vbp with vctrl
# held, then vctrl either side. The large steps settle slowest, so they come last.
SEGMENTS = (
    gains.Segment("start", "centre", 0.0, 3.5e-9, 0.05),
    gains.Segment("vbp_small", "centre", gains.SMALL_CURRENT, 1.5e-9, 0.15),
    gains.Segment("ctrl_above", "above", 0.0, 2.5e-9, 0.15),
    gains.Segment("ctrl_below", "below", 0.0, 3.0e-9, 0.15),
)


# =============================================================================
# Oscillator and vbp path
# =============================================================================

def vbp_time_constant(data, start, end, settled=0.5e-9):
    """Time constant of vbp after the current step at start, from the area between it and its final value."""
    before = (data.time >= start - settled) & (data.time < start)
    after = (data.time >= end - settled) & (data.time <= end)
    inside = (data.time >= start) & (data.time <= end)
    if before.sum() < 10 or after.sum() < 10:
        raise measure.MeasureError("the vbp step has too few points to read its time constant")
    initial, final = np.mean(data["vbp"][before]), np.mean(data["vbp"][after])
    if abs(final - initial) < 1e-3:
        raise measure.MeasureError(f"vbp moved {1e3 * (final - initial):.2f} mV on the current step, too little to read")
    area = np.trapezoid(final - data["vbp"][inside], data.time[inside])
    return float(area / (final - initial))


@dataclasses.dataclass
class Oscillator:
    band: int
    centre: float
    f0: float
    kc1: float
    kc2: float
    vbp0: float
    gbuf: float
    kbp: float
    rz: float
    cbp: float


def oscillator_fit(corner, band, guess, folder):
    data = waves.read_wrdata(folder / "gain.txt")
    readings = gains.read_segments(corner, data, SEGMENTS)
    if late := gains.unsettled(readings, SEGMENTS):
        raise deck.RunError(f"band {band}: {', '.join(late)} had not settled in {folder}")
    start, small = readings["start"], readings["vbp_small"]
    above, below = readings["ctrl_above"], readings["ctrl_below"]
    volts = [guess - SPAN, guess, guess + SPAN]
    f0, kc1, kc2 = loopmodel.fit_tuning(volts, [below.freq, start.freq, above.freq], guess)
    gbuf = (above.vbp - below.vbp) / (2 * SPAN)
    kbp = gains.gain((start.freq, start.vbp), (small.freq, small.vbp))
    rz = (small.vbp - start.vbp) / gains.SMALL_CURRENT
    ends = gains.segment_ends(SEGMENTS)
    tau = vbp_time_constant(data, ends[0], ends[1])
    return Oscillator(band, guess, f0, kc1, kc2, start.vbp, gbuf, kbp, rz, tau / rz)


# =============================================================================
# Pumps, detector, divider and C1
# =============================================================================

def pump_tables(corner, band, vloop, ratio, tag):
    sel0, sel1 = SELECTS[ratio]
    params = operating.band_params(band) | {"sel0": sel0, "sel1": sel1, "vloop": f"{vloop:.5f}"}
    folder = deck.prepare(corner, deck.ROOT / "benches" / "pump_table.sp", tag, params)
    return folder


def read_pump_tables(folder):
    data = waves.read_wrdata(folder / "pump_table.txt", scale="vout")
    tables = []
    for index in (1, 2):
        tables.append(loopmodel.PumpTable(data.time, data[f"source{index}"], data[f"sink{index}"]))
    return tables


@dataclasses.dataclass
class Timing:
    tpfd: float
    treset: float
    tedge: float
    tdiv: float
    c1: float


def last_before(edges, times, name, limit):
    """Delay from the last edge before each time, which must lie within limit."""
    delays = []
    for time in times:
        earlier = edges[edges < time]
        if earlier.size == 0 or time - earlier[-1] > limit:
            raise measure.MeasureError(f"no {name} edge within {limit * 1e12:.0f} ps before {time * 1e9:.4f} ns")
        delays.append(time - earlier[-1])
    return float(np.mean(delays))


def read_timing(corner, data, clock_period):
    half = corner.vdd / 2
    ref = measure.crossings(data.time, data["ref"], half, "rise")
    up_rise = measure.crossings(data.time, data["up"], half, "rise")
    up_fall = measure.crossings(data.time, data["up"], half, "fall")
    dn_rise = measure.crossings(data.time, data["dn"], half, "rise")
    dn_fall = measure.crossings(data.time, data["dn"], half, "fall")
    if min(ref.size, up_rise.size, up_fall.size, dn_rise.size, dn_fall.size) < 3:
        raise measure.MeasureError("the detector gave fewer than three pulses on up or dn")

    # edges 1 and 3 arrive together: the pulses there last the reset delay
    tpfd = last_before(ref, up_rise[[0, 2]], "ref", 100e-12)
    treset = float(np.mean(np.concatenate([(up_fall - up_rise)[[0, 2]], (dn_fall - dn_rise)[[0, 2]]])))
    edge = measure.crossings(data.time, data["up"], 0.2 * corner.vdd, "rise")
    tail = measure.crossings(data.time, data["up"], 0.8 * corner.vdd, "rise")
    tedge = float(np.mean(tail[:3] - edge[:3]))

    # the divider's fb rises once the counter has settled, one divide to the cause
    clock = measure.crossings(data.time, data["clk"], half, "rise")
    fb = measure.crossings(data.time, data["cfb"], half, "rise")
    divided = np.concatenate([measure.crossings(data.time, data["div"], half, kind) for kind in ("rise", "fall")])
    divided.sort()
    fb = fb[fb > data.time[-1] / 2]
    if fb.size < 1:
        raise measure.MeasureError("the counter gave no settled fb edge")
    tdiv = last_before(divided, fb, "divider", 2 * clock_period)
    tdiv += last_before(clock, [divided[divided < fb[0]][-1]], "clock", clock_period)
    return tpfd, treset, tedge, tdiv


def run_timing(corner, ratio):
    sel0, sel1 = SELECTS[ratio]
    fclk = ratio * loopmodel.F_REF
    params = {"sel0": sel0, "sel1": sel1, "fclk": f"{fclk:.6e}"}
    folder = deck.prepare(corner, deck.ROOT / "benches" / "timing.sp", f"timing_n{ratio}", params)
    return folder


def read_c1(data):
    """C1 from the current of its 10 mV/ns ramp."""
    inside = (data.time > 2e-9) & (data.time < data.time[-1] - 1e-9)
    slope = np.polyfit(data.time[inside], data["c1top"][inside], 1)[0]
    current = -np.mean(data["i(vc1)"][inside])
    if slope <= 0 or current <= 0:
        raise measure.MeasureError("the C1 ramp gave no charging current")
    return float(current / slope)


# =============================================================================
# Model runs
# =============================================================================

def prepare_model(corner, fit, tag, step=STEP):
    folder = corner.folder / tag
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    if not OSDI.exists():
        raise deck.RunError(f"{OSDI} is missing: build it with make model")
    shutil.copy(OSDI, folder / "osc.osdi")
    run = {"step": f"{step:.4e}", "tstep": f"{T_STEP:.4e}", "tstop": f"{T_STEP + AFTER_STEP:.4e}",
           "tmax": f"{T_MAX:.3e}"}
    (folder / "params.spice").write_text(fit.params_text() + deck.param_text(run))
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


def step_samples(data, fit, still=None, step=STEP, t_step=T_STEP):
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
    if ref.size < 50:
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
# Bench
# =============================================================================

def main():
    corner = deck.corner_from_env()
    started = deck.cpu_seconds()
    low, high = operating.window(corner)
    middle = (low + high) / 2

    # the band that the search lands on at each ratio
    centres, _ = operating.tune(corner, [(band, middle) for band in operating.BANDS], "centre", workers=4)
    preset = [freq for freq, _ in centres]
    bands = {ratio: gains.search_band(preset, ratio * loopmodel.F_REF) for ratio in RATIOS}

    # one gain run a band, about a guess of the operating point
    guesses = {band: min(max(middle + (ratio * loopmodel.F_REF - preset[band]) / GUESS_KVCO, low + SPAN),
                         high - SPAN) for ratio, band in bands.items()}
    folders = {band: gains.prepare(corner, band, f"gain_b{band}", segments=SEGMENTS, centre=guess, span=SPAN)
               for band, guess in guesses.items()}
    timing_folders = {ratio: run_timing(corner, ratio) for ratio in RATIOS}
    deck.run_all(list(folders.values()) + list(timing_folders.values()), workers=4)
    oscillators = {band: oscillator_fit(corner, band, guesses[band], folder) for band, folder in folders.items()}

    # pumps at each ratio's own operating point
    fits = {}
    table_folders = {}
    for ratio, band in bands.items():
        osc = oscillators[band]
        vstart = loopmodel.solve_tuning(osc.f0, osc.kc1, osc.kc2, ratio * loopmodel.F_REF, osc.centre)
        if not low <= vstart <= high:
            raise deck.RunError(f"band {band} reaches N = {ratio} only at vctrl {vstart:.3f} V, outside the window")
        table_folders[ratio] = (pump_tables(corner, band, vstart, ratio, f"pumps_n{ratio}"), vstart)
    deck.run_all([folder for folder, _ in table_folders.values()], workers=3)

    for ratio, band in bands.items():
        osc = oscillators[band]
        folder, vstart = table_folders[ratio]
        pump1, pump2 = read_pump_tables(folder)
        timing_data = waves.read_wrdata(timing_folders[ratio] / "timing.txt")
        tpfd, treset, tedge, tdiv = read_timing(corner, timing_data, 1 / (ratio * loopmodel.F_REF))
        c1 = read_c1(timing_data)
        fits[ratio] = loopmodel.Fit(ratio, band, vstart, osc.f0, osc.centre, osc.kc1, osc.kc2, osc.vbp0, osc.gbuf,
                                    osc.kbp, osc.rz, osc.cbp, c1, pump1, pump2, treset, tpfd, tdiv, tedge)

    # the model closed on a reference phase step at each ratio
    model_folders = {ratio: prepare_model(corner, fit, f"model_n{ratio}") for ratio, fit in fits.items()}
    still_folders = {ratio: prepare_model(corner, fit, f"still_n{ratio}", step=0.0) for ratio, fit in fits.items()}
    logs = deck.run_all(list(model_folders.values()) + list(still_folders.values()), workers=3)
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

    bandwidths = [response.bandwidth / 1e6 for response in responses.values()]
    deck.figure("bandwidth_min_mhz", min(bandwidths))
    deck.figure("bandwidth_max_mhz", max(bandwidths))
    deck.figure("phase_margin_deg", min(response.margin for response in responses.values()))
    deck.figure("model_cpu_s_per_us", max(response.cpu / response.simulated * 1e-6 for response in responses.values()))
    deck.figure("cpu_minutes", (deck.cpu_seconds() - started) / 60)


if __name__ == "__main__":
    try:
        main()
    except (deck.RunError, waves.WaveError, measure.MeasureError) as error:
        deck.fail(str(error))
