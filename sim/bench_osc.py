# =============================================================================
# bench_osc.py  Tuning, range and ring order, bench osc
# =============================================================================
import numpy as np

from sim import deck, measure, operating, waves

TARGET = 4.0e9


def phase_order(corner, folder):
    """Spacing errors of the 24 outputs in their named order, last full period."""
    data = waves.read_wrdata(folder / "tune.txt")
    edges = [measure.crossings(data.time, data[f"ph{j}"], corner.vdd / 2, "rise") for j in range(24)]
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


def main():
    corner = deck.corner_from_env()
    started = deck.cpu_seconds()
    low, high = operating.window(corner)
    points = [(band, vctrl) for band in operating.BANDS for vctrl in (low, high)]
    folders = [deck.prepare(corner, deck.ROOT / "benches" / "tune.sp", f"tune_b{band}_v{vctrl:.3f}",
                            operating.tune_params(corner, band, vctrl)) for band, vctrl in points]
    deck.run_all(folders, workers=2)

    # tuning of every band over the window
    tuning = {}
    for (band, vctrl), folder in zip(points, folders):
        data = waves.read_wrdata(folder / "tune.txt")
        edges = measure.crossings(data.time, data["ph0"], corner.vdd / 2, "rise")
        edges = edges[edges > operating.SETTLE]
        if len(edges) < 3:
            raise deck.RunError(f"band {band} at vctrl {vctrl:.3f} V gave {len(edges)} edges")
        inside = (data.time >= edges[0]) & (data.time <= edges[-1])
        tuning[band, vctrl] = (measure.frequency(edges), float(np.mean(data["vbp"][inside])))

    bottoms, tops = [], []
    for band in operating.BANDS:
        (f_low, vbp_low), (f_high, vbp_high) = tuning[band, low], tuning[band, high]
        bottoms.append(min(f_low, f_high))
        tops.append(max(f_low, f_high))
        deck.figure(f"band{band}_low_ghz", f_low / 1e9)
        deck.figure(f"band{band}_high_ghz", f_high / 1e9)
        deck.figure(f"band{band}_kvco_ctrl_ghz_per_v", measure.kvco([f_low, f_high], [low, high]) / 1e9)
        deck.figure(f"band{band}_kvco_vbp_ghz_per_v", measure.kvco([f_low, f_high], [vbp_low, vbp_high]) / 1e9)
        deck.figure(f"band{band}_tuning_pct", 100 * (tops[-1] - bottoms[-1]) / bottoms[-1])
    overlaps = [100 * (tops[band] - bottoms[band + 1]) / bottoms[band + 1] for band in range(len(bottoms) - 1)]
    steps = [100 * (bottoms[band + 1] - bottoms[band]) / bottoms[band] for band in range(len(bottoms) - 1)]
    deck.figure("range_low_ghz", min(bottoms) / 1e9)
    deck.figure("range_high_ghz", max(tops) / 1e9)
    deck.figure("band_overlap_pct", min(overlaps))
    deck.figure("band_step_max_pct", max(steps))

    # named order after the staggered release, in every run
    orders = {point: phase_order(corner, folder) for point, folder in zip(points, folders)}
    step = 1 / (24 * TARGET)
    in_order = all(result["worst"] < step / 2 for result in orders.values())
    nearest = min(points, key=lambda point: abs(tuning[point][0] - TARGET))
    deck.figure("release_order_ok", int(in_order))
    deck.figure("spacing_nominal_ps", orders[nearest]["worst"] * 1e12)

    # vbp buffer at the middle band
    gain, zout, zout_high, _ = bias_figures(corner, 4)
    deck.figure("vbp_gain", gain)
    deck.figure("vbp_zout_kohm", zout / 1e3)
    if zout_high is not None:
        deck.figure("vbp_zout_100mhz_kohm", zout_high / 1e3)
    # ring-to-ring error against tail skew, near 4 GHz
    near_band, near_vctrl = nearest
    sensitivity, skew_pct = skew_figure(corner, near_band, near_vctrl)
    deck.figure("ring_skew_ps_per_pct", sensitivity * 1e12)
    deck.figure("ring_skew_applied_pct", skew_pct)
    deck.figure("cpu_minutes", (deck.cpu_seconds() - started) / 60)


if __name__ == "__main__":
    try:
        main()
    except (deck.RunError, waves.WaveError, measure.MeasureError) as error:
        deck.fail(str(error))
