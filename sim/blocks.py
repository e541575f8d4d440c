# =============================================================================
# blocks.py  Block runs and their fits for the loop model
# =============================================================================
import dataclasses

import numpy as np

from sim import deck, gains, loopmodel, measure, operating, waves

RATIOS = loopmodel.RATIOS
SELECTS = {14: (0, 0), 16: (1, 0), 18: (1, 1)}
SPAN = 0.04
GUESS_KVCO = -8e9
OSDI = deck.ROOT / "build" / "model" / "osc.osdi"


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
# Band and oscillator at a ratio
# =============================================================================

def guess_vctrl(corner, preset, ratio):
    """The vctrl guess for the ratio in a band from its frequency at the middle of the window."""
    low, high = operating.window(corner)
    middle = (low + high) / 2
    return min(max(middle + (ratio * loopmodel.F_REF - preset) / GUESS_KVCO, low + SPAN), high - SPAN)


def operating_vctrl(corner, osc, ratio):
    """The vctrl at which the fitted band runs at N f_ref; outside the window fails."""
    low, high = operating.window(corner)
    vstart = loopmodel.solve_tuning(osc.f0, osc.kc1, osc.kc2, ratio * loopmodel.F_REF, osc.centre)
    if not low <= vstart <= high:
        raise deck.RunError(f"band {osc.band} reaches N = {ratio} only at vctrl {vstart:.3f} V, outside the window")
    return vstart


def fit_loop(corner, ratios, workers=4):
    """{ratio: Fit} of every block at the corner, each at its ratio's own band and operating point.

    A band sweep at the middle of the window gives the band that the search
    lands on; one gain run a band about a guess gives the tuning, vbp and
    zero; the timing run gives the detector, divider and C1; the pump tables
    are taken at each ratio's own vctrl."""
    low, high = operating.window(corner)
    preset, _ = gains.band_sweep(corner, (low + high) / 2)
    bands = {ratio: gains.search_band(preset, ratio * loopmodel.F_REF) for ratio in ratios}

    # one gain run a band, about a guess of the operating point
    guesses = {band: guess_vctrl(corner, preset[band], ratio) for ratio, band in bands.items()}
    folders = {band: gains.prepare(corner, band, f"gain_b{band}", segments=SEGMENTS, centre=guess, span=SPAN)
               for band, guess in guesses.items()}
    timing_folders = {ratio: run_timing(corner, ratio) for ratio in ratios}
    deck.run_all(list(folders.values()) + list(timing_folders.values()), workers=workers)
    oscillators = {band: oscillator_fit(corner, band, guesses[band], folder) for band, folder in folders.items()}

    # pumps at each ratio's own operating point
    starts = {ratio: operating_vctrl(corner, oscillators[band], ratio) for ratio, band in bands.items()}
    table_folders = {ratio: pump_tables(corner, band, starts[ratio], ratio, f"pumps_n{ratio}")
                     for ratio, band in bands.items()}
    deck.run_all(list(table_folders.values()), workers=min(workers, len(ratios)))

    fits = {}
    for ratio, band in bands.items():
        osc = oscillators[band]
        pump1, pump2 = read_pump_tables(table_folders[ratio])
        timing_data = waves.read_wrdata(timing_folders[ratio] / "timing.txt")
        tpfd, treset, tedge, tdiv = read_timing(corner, timing_data, 1 / (ratio * loopmodel.F_REF))
        c1 = read_c1(timing_data)
        fits[ratio] = loopmodel.Fit(ratio, band, starts[ratio], osc.f0, osc.centre, osc.kc1, osc.kc2, osc.vbp0,
                                    osc.gbuf, osc.kbp, osc.rz, osc.cbp, c1, pump1, pump2, treset, tpfd, tdiv, tedge,
                                    tuple(preset))
    return fits
