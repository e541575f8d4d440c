# =============================================================================
# bench_spacing.py  Phase spacing under threshold mismatch, bench spacing
# =============================================================================
import re

import numpy as np

from sim import deck, measure, mismatch, operating, waves
from sim.mismatch import with_mismatch

TARGET = 4.0e9
SEEDS = range(1, 9)
SIGMA = mismatch.SIGMA
STOP = 5e-9
LATE_PERIODS = 2
SETTLED = 0.1e-12
WORKERS = 3
FIND_STOP = 3.6e-9
FIND_SETTLE = 2.6e-9

# mismatch read-back, one device of each block
PROBES = {"ring_pair": "n.xcore.xtro.x00.nin1", "ring_tail": "n.xcore.xtro.x23.ntl",
          "c2c_pair": "n.xcore.xc0.nin1", "c2c_pair17": "n.xcore.xc17.nin2",
          "bias": "n.xcore.xbias.na1", "dummy": "n.xcore.ndp7"}


# =============================================================================
# Mismatch netlists
# =============================================================================

def prepare_seed(corner, point, seed, blocks=None, tag="seed"):
    """Run folder of one seed, with its own mismatched copy of the cells and parents."""
    if deck.behavioural():
        raise deck.RunError("the spacing bench runs the transistor core only")
    params = operating.band_params(point.band) | {"vtune": f"{point.vctrl:.5f}", "tstop": f"{STOP:.4e}"}
    folder = deck.prepare(corner, deck.ROOT / "benches" / "spacing.sp", f"{tag}{seed}", params)
    (folder / "seed.spice").write_text(f".option seed={seed}\n")
    cells = folder / "cells.spice"
    cells.write_text(with_mismatch(cells.read_text(), blocks))

    # parents copied into the folder, never changed in place
    includes = []
    for name in deck.PARENTS:
        source = deck.ROOT / "circuits" / f"{name}.sp"
        (folder / f"{name}.sp").write_text(with_mismatch(source.read_text(), blocks))
        includes.append(f'.include "{name}.sp"\n')
    (folder / "parents.spice").write_text("".join(includes))
    return folder


def drawn_offsets(text):
    """{probe: volts} of the DELVTRAND values that the deck printed."""
    found = {}
    for key, device in PROBES.items():
        match = re.search(rf"(?im)^@{re.escape(device)}\[delvtrand\]\s*=\s*([-+0-9.eE]+)\s*$", text)
        if not match:
            raise deck.RunError(f"no drawn offset printed for {device}")
        found[key] = float(match.group(1))
    return found


# =============================================================================
# Spacing of one run
# =============================================================================

def settled_spacing(edges_by_phase, periods=LATE_PERIODS, tolerance=SETTLED):
    """Spacing of the last full period, and the largest change of a spacing from the period that many periods before."""
    last = measure.phase_spacing(edges_by_phase)
    end = max(edges[-1] for edges in edges_by_phase)

    # ph0 drives the divider, whose two states load it differently on alternate
    # cycles, so the earlier period is taken an even number of periods back
    cut = end - periods * last["period"]
    early = measure.phase_spacing([np.asarray(edges)[np.asarray(edges) < cut] for edges in edges_by_phase])
    drift = float(np.max(np.abs(last["errors"] - early["errors"])))
    if drift > tolerance:
        raise measure.MeasureError(f"spacing still moves {drift * 1e12:.3f} ps over the last "
                                   f"{periods} periods, more than {tolerance * 1e12:g} ps")
    return last, drift


def seed_result(corner, folder, text):
    data = waves.read_wrdata(folder / "spacing.txt")
    edges = [measure.crossings(data.time, data[f"ph{j}"], corner.vdd / 2, "rise") for j in range(measure.PHASES)]
    spacing, drift = settled_spacing(edges)
    ph0 = edges[0][edges[0] > data.time[-1] - 1e-9]
    return {"worst": spacing["worst"], "index": spacing["worst_index"], "drift": drift,
            "freq": measure.frequency(ph0), "offsets": drawn_offsets(text)}


# =============================================================================
# Operating point
# =============================================================================

def tune(corner, points, tag):
    """[(freq, mean vbp)] for each (band, vctrl), from the nominal core in short tune runs."""
    return operating.tune(corner, points, tag, WORKERS, FIND_STOP, FIND_SETTLE)


def find_point(corner, target=TARGET, tag="find"):
    """Band and vctrl for the target from five nominal runs, where the full search takes ten.

    The frequency at the middle of the window steps almost evenly from band to band,
    so bands 0 and 7 there pick the nearest band. The frequency is convex in vctrl,
    so three runs in that band give a parabola, where a straight line through two
    runs 50 mV either side of the middle reads about 1 % high there. The rings
    settle within a nanosecond of their release, so the runs stop at 3.6 ns.
    """
    low, high = window = operating.window(corner)
    middle = sum(window) / 2
    ends, cpu = tune(corner, [(0, middle), (7, middle)], f"{tag}_centre")
    (f_first, _), (f_last, _) = ends
    if not f_last > f_first:
        raise deck.RunError(f"band 7 runs at {f_last / 1e9:.3f} GHz, not above band 0 at {f_first / 1e9:.3f} GHz")
    band = min(operating.BANDS, key=lambda one: abs(f_first + one / 7 * (f_last - f_first) - target))

    # parabola through three points in the band
    span = 0.05
    volts = [middle - span, middle, middle + span]
    runs, more = tune(corner, [(band, vctrl) for vctrl in volts], f"{tag}_slope")
    freqs = [freq for freq, _ in runs]
    if not freqs[0] > freqs[1] > freqs[2]:
        raise deck.RunError(f"band {band} does not fall steadily with vctrl: "
                            f"{', '.join(f'{freq / 1e9:.4f}' for freq in freqs)} GHz")
    fit = np.polyfit(np.array(volts) - middle, freqs, 2)
    roots = [root.real + middle for root in np.roots(fit - [0, 0, target]) if abs(root.imag) < 1e-12]
    inside = [root for root in roots if low <= root <= high]
    if not inside:
        raise deck.RunError(f"band {band} does not reach {target / 1e9:g} GHz inside the window")
    vctrl = min(inside, key=lambda root: abs(root - middle))
    slope = 2 * fit[0] * (vctrl - middle) + fit[1]
    vbp = float(np.interp(vctrl, volts, [vbp for _, vbp in runs]))
    kvco_vbp = measure.kvco(freqs, [vbp for _, vbp in runs])
    return operating.Point(band, vctrl, target, vbp, slope, kvco_vbp), cpu + more


# =============================================================================
# Bench
# =============================================================================

def worst_seed(errors, seeds=SEEDS):
    """The seed with the largest worst error; every seed must have its figure."""
    mismatch.check_seeds(errors, seeds, "spacing figure")
    for seed in seeds:
        if errors[seed] < 0:
            raise measure.MeasureError(f"seed {seed} has no valid spacing error ({errors[seed]})")
    return max(seeds, key=lambda seed: errors[seed])


def run_seeds(corner, point, blocks=None, tag="seed"):
    folders = [prepare_seed(corner, point, seed, blocks, tag) for seed in SEEDS]
    logs = deck.run_all(folders, WORKERS)
    results = {}
    for seed, folder in zip(SEEDS, folders):
        try:
            results[seed] = seed_result(corner, folder, logs[folder][0])
        except measure.MeasureError as error:
            raise measure.MeasureError(f"seed {seed} in {folder}: {error}") from None
    return results, sum(cpu for _, cpu in logs.values())


def main():
    corner = deck.corner_from_env()
    deck.use_step("spacing")
    started = deck.cpu_seconds()
    point, _ = find_point(corner)
    results, _ = run_seeds(corner, point)

    # the seeds must differ
    draws = [tuple(result["offsets"].values()) for result in results.values()]
    if len(set(draws)) != len(draws):
        raise deck.RunError("two seeds drew the same threshold offsets")

    worst = worst_seed({seed: result["worst"] for seed, result in results.items()})
    deck.figure("band", point.band)
    deck.figure("vctrl_v", point.vctrl)
    deck.figure("sigma_mv_sqrt_fin", SIGMA * 1e3)
    deck.figure("freq_ghz", float(np.mean([result["freq"] for result in results.values()])) / 1e9)
    deck.figure("freq_min_ghz", min(result["freq"] for result in results.values()) / 1e9)
    deck.figure("freq_max_ghz", max(result["freq"] for result in results.values()) / 1e9)
    for seed, result in results.items():
        deck.figure(f"seed{seed}_error_ps", result["worst"] * 1e12)
        deck.figure(f"seed{seed}_worst_phase", result["index"])
        deck.figure(f"seed{seed}_drift_ps", result["drift"] * 1e12)
        for key, value in result["offsets"].items():
            deck.figure(f"seed{seed}_dvt_{key}_mv", value * 1e3)
    deck.figure("worst_seed", worst)
    deck.figure("worst_error_ps", results[worst]["worst"] * 1e12)
    deck.report_runs()
    deck.figure("max_step_ps", deck.STEP * 1e12)
    deck.figure("cpu_minutes", (deck.cpu_seconds() - started) / 60)


if __name__ == "__main__":
    deck.run_bench(main)
