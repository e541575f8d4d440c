# =============================================================================
# bench_osc.py  Tuning, gains, drift and ring order, bench osc
# =============================================================================
import concurrent.futures

import numpy as np

from sim import deck, gains, measure, operating, states, waves

TARGET = gains.TARGET


def phase_order(corner, data, end):
    """Spacing errors of the 24 outputs in their named order, last full period before end."""
    edges = []
    for phase in range(24):
        found = measure.crossings(data.time, data[f"ph{phase}"], corner.vdd / 2, "rise")
        edges.append(found[found <= end])
    return measure.phase_spacing(edges)


RINGS = [[(4 * ring + 3 * cell + 12 * polarity) % 24 for cell in range(4) for polarity in (0, 1)] for ring in range(3)]
TAILS = [f"@n.xcore.xtro.x10.{name}[ids]" for name in ("ntl", "ntl0", "ntl1", "ntl2")]


def ring_error(corner, data, period):
    """Mean position of ring 1's outputs against ring 0's, and ring 1's tail current."""
    edges = [measure.crossings(data.time, data[f"ph{j}"], corner.vdd / 2, "rise") for j in range(24)]
    positions = measure.phase_positions(measure.phase_spacing(edges, period)["errors"])
    last = data.time >= data.time[-1] - 2 * period
    tail = sum(float(np.mean(data[name][last])) for name in TAILS)
    return float(np.mean(positions[RINGS[1]]) - np.mean(positions[RINGS[0]])), tail


def skew_figure(corner, band, vctrl):
    """Picoseconds of ring-to-ring error for 1 % of deliberate tail skew on ring 1."""
    params = operating.band_params(band) | {"vtune": f"{vctrl:.4f}"}
    folder = deck.prepare(corner, deck.ROOT / "benches" / "skew.sp", "skew", params)
    deck.ngspice(folder, minutes=15)
    nominal = waves.read_wrdata(folder / "skew_nominal.txt")
    shifted = waves.read_wrdata(folder / "skew_shifted.txt")
    ph0 = measure.crossings(nominal.time, nominal["ph0"], corner.vdd / 2, "rise")
    period = 1 / measure.frequency(ph0[ph0 > operating.SETTLE])
    error_nominal, tail_nominal = ring_error(corner, nominal, period)
    error_shifted, tail_shifted = ring_error(corner, shifted, period)
    skew_pct = 100 * (tail_shifted - tail_nominal) / tail_nominal
    return (error_shifted - error_nominal) / skew_pct, skew_pct


def bias_figures(corner, band):
    params = operating.band_params(band) | {"vtune": f"{corner.vdd / 2:.4f}"}
    folder = deck.prepare(corner, deck.ROOT / "benches" / "bias_zout.sp", "bias", params)
    text, cpu = deck.ngspice(folder, minutes=10)
    data = waves.read_wrdata(folder / "bias_dc.txt", scale="v-sweep")
    low, high = operating.window(corner)
    inside = (data["vctrl"] >= low - 1e-6) & (data["vctrl"] <= min(high, 0.46) + 1e-6)
    gain = np.polyfit(data["vctrl"][inside], data["vbp"][inside], 1)[0]
    found = deck.measures(text)
    if "zout_1meg" not in found:
        raise deck.RunError("the vbp output impedance was not measured")
    return gain, found["zout_1meg"], found.get("zout_100meg"), cpu


def run_parallel(calls, workers=4):
    """Results of the given no-argument callables, run side by side."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        return [future.result() for future in [pool.submit(call) for call in calls]]


def main():
    corner = deck.corner_from_env()
    deck.use_step("osc")
    deck.NICE = 0
    started = deck.cpu_seconds()
    low, high = operating.window(corner)
    preset = (low + high) / 2

    # one run a band, released at the preset, then the vctrl and vbp steps and the window edges
    folders = [gains.prepare(corner, band, f"gain_b{band}") for band in operating.BANDS]
    deck.run_all(folders, workers=4)
    records = [waves.read_wrdata(folder / "gain.txt") for folder in folders]
    readings = [gains.read_segments(corner, data) for data in records]
    unsettled = [f"band {band} {name}" for band in operating.BANDS for name in gains.unsettled(readings[band])]
    for segment in gains.SEGMENTS:
        deck.figure(f"settle_{segment.name}_pct", max(found[segment.name].settle_pct for found in readings))

    # tuning of every band over the window
    bottoms, tops = [], []
    for band in operating.BANDS:
        lowest, highest = readings[band]["low_edge"], readings[band]["high_edge"]
        f_low, f_high = lowest.freq, highest.freq
        bottoms.append(min(f_low, f_high))
        tops.append(max(f_low, f_high))
        deck.figure(f"band{band}_low_ghz", f_low / 1e9)
        deck.figure(f"band{band}_high_ghz", f_high / 1e9)
        deck.figure(f"band{band}_kvco_ctrl_ghz_per_v", measure.kvco([f_low, f_high], [low, high]) / 1e9)
        deck.figure(f"band{band}_kvco_vbp_ghz_per_v", measure.kvco([f_low, f_high], [lowest.vbp, highest.vbp]) / 1e9)
        deck.figure(f"band{band}_tuning_pct", 100 * (tops[-1] - bottoms[-1]) / bottoms[-1])
    overlaps = [100 * (tops[band] - bottoms[band + 1]) / bottoms[band + 1] for band in range(len(bottoms) - 1)]
    steps = [100 * (bottoms[band + 1] - bottoms[band]) / bottoms[band] for band in range(len(bottoms) - 1)]
    deck.figure("range_low_ghz", min(bottoms) / 1e9)
    deck.figure("range_high_ghz", max(tops) / 1e9)
    deck.figure("band_overlap_pct", min(overlaps))
    deck.figure("band_step_max_pct", max(steps))

    # gains for the loop, near the preset
    for band in operating.BANDS:
        found = readings[band]
        centre, stepped = found["preset"], found["ctrl_step"]
        small, kick = found["vbp_small"], found["vbp_kick"]
        ctrl = gains.gain((centre.freq, preset), (stepped.freq, preset + gains.CTRL_STEP))
        small_gain = gains.gain((centre.freq, centre.vbp), (small.freq, small.vbp))
        kick_gain = gains.gain((centre.freq, centre.vbp), (kick.freq, kick.vbp))
        deck.figure(f"band{band}_preset_ghz", centre.freq / 1e9)
        deck.figure(f"band{band}_kvco_ctrl_mid_ghz_per_v", ctrl / 1e9)
        deck.figure(f"band{band}_kvco_vbp_alone_ghz_per_v", small_gain / 1e9)
        deck.figure(f"band{band}_vbp_small_step_mv", 1e3 * (small.vbp - centre.vbp))
        deck.figure(f"band{band}_kvco_vbp_kick_ghz_per_v", kick_gain / 1e9)
        deck.figure(f"band{band}_vbp_kick_step_mv", 1e3 * (kick.vbp - centre.vbp))
        deck.figure(f"band{band}_vbp_compression_pct", gains.compression_pct(small_gain, kick_gain))

    # named order after the staggered release, at the preset and again at the end of every run
    ends = gains.segment_ends()
    orders = [phase_order(corner, data, end) for data in records for end in (ends[0], ends[-1])]
    step = 1 / (24 * TARGET)
    deck.figure("release_order_ok", int(all(result["worst"] < step / 2 for result in orders)))

    # band search at the preset, then the drift of that band over temperature
    presets = [readings[band]["preset"].freq for band in operating.BANDS]
    band = gains.search_band(presets)
    step_pct = gains.largest_step_pct(presets)
    deck.figure("search_band", band)
    deck.figure("search_step_max_pct", step_pct)
    deck.figure("spacing_nominal_ps", phase_order(corner, records[band], ends[0])["worst"] * 1e12)
    temperatures = gains.drift_temperatures(corner)
    drift_folders = [gains.prepare(corner, band, f"drift_t{temp:g}", temp, gains.SEGMENTS[:1]) for temp in temperatures]
    calls = [lambda folder=folder: deck.ngspice(folder) for folder in drift_folders]
    calls += [lambda: bias_figures(corner, 4), lambda: skew_figure(corner, band, preset)]
    calls += [lambda: states.order_decode(corner, workers=1)]
    *logs, (gain, zout, zout_high, _), (sensitivity, skew_pct), (decoded, _) = run_parallel(calls)

    # the eight forced ring states and the release enables
    for name, value in decoded.items():
        deck.figure(name, value)

    # every temperature point, the corner's own from the gain run
    sweep, probes = {}, {}
    for temp, folder, (text, _) in zip(temperatures, drift_folders, logs):
        sweep[temp] = gains.preset_reading(corner, folder)
        probes[temp] = deck.measures(text).get("probe_current")
    probes[corner.temp] = deck.measures((folders[band] / "deck.log").read_text()).get("probe_current")
    sweep[corner.temp] = readings[band]["preset"]
    if any(value is None for value in probes.values()):
        raise deck.RunError("the temperature probe was not measured in every run")
    order = sorted(sweep)
    for temp in order:
        label = f"{'m' if temp < 0 else ''}{abs(temp):g}c"
        deck.figure(f"drift_{label}_ghz", sweep[temp].freq / 1e9)
        deck.figure(f"drift_{label}_probe_ua", -probes[temp] * 1e6)
        unsettled += [f"drift at {temp:g} C"] if gains.unsettled({"preset": sweep[temp]}) else []
    currents = np.array([probes[temp] for temp in order])
    if np.min(np.abs(np.diff(currents))) < 1e-3 * np.max(np.abs(currents)):
        raise deck.RunError("the temperature probe reads the same current at two temperatures")
    edge_freqs = [readings[band]["low_edge"].freq, readings[band]["high_edge"].freq]
    drift = gains.drift_margin(edge_freqs, step_pct, order, [sweep[temp].freq for temp in order])
    deck.figure("drift_pct", drift["drift_pct"])
    deck.figure("room_pct", drift["room_pct"])
    deck.figure("drift_margin_pct", drift["margin_pct"])

    # vbp buffer at the middle band, ring-to-ring error against tail skew near 4 GHz
    deck.figure("vbp_gain", gain)
    deck.figure("vbp_zout_kohm", zout / 1e3)
    if zout_high is not None:
        deck.figure("vbp_zout_100mhz_kohm", zout_high / 1e3)
    deck.figure("ring_skew_ps_per_pct", sensitivity * 1e12)
    deck.figure("ring_skew_applied_pct", skew_pct)
    deck.report_runs()
    deck.figure("max_step_ps", deck.STEP * 1e12)
    deck.figure("cpu_minutes", (deck.cpu_seconds() - started) / 60)
    if unsettled:
        raise deck.RunError("frequency or vbp still moving at the end of: " + ", ".join(unsettled))


if __name__ == "__main__":
    deck.run_bench(main)
