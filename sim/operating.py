# =============================================================================
# operating.py  Band, start vctrl and Kvco of the oscillator
# =============================================================================
import dataclasses

import numpy as np

from sim import deck, measure, waves

BANDS = range(8)
MARGIN = 0.20
SETTLE = 3e-9
STOP = 5e-9


@dataclasses.dataclass
class Point:
    band: int
    vctrl: float
    freq: float
    vbp: float
    kvco_ctrl: float
    kvco_vbp: float


def window(corner):
    """The pumps' compliance window for vctrl."""
    return MARGIN, corner.vdd - MARGIN


def band_params(band):
    return {f"band{bit}": (band >> bit) & 1 for bit in range(3)}


def tune_params(corner, band, vctrl, stop=STOP):
    return band_params(band) | {"vtune": f"{vctrl:.5f}", "tstop": f"{stop:.4e}"}


def tune(corner, points, tag="tune", workers=2, stop=STOP, settle=SETTLE):
    """[(freq, mean vbp)] for each (band, vctrl), from the oscillator with its bias and converters."""
    folders = [deck.prepare(corner, deck.ROOT / "benches" / "tune.sp", f"{tag}_b{band}_v{vctrl:.3f}",
                            tune_params(corner, band, vctrl, stop)) for band, vctrl in points]
    logs = deck.run_all(folders, workers)
    found = []
    for folder in folders:
        data = waves.read_wrdata(folder / "tune.txt")
        edges = measure.crossings(data.time, data["ph0"], corner.vdd / 2, "rise")
        edges = edges[edges > settle]
        if len(edges) < 3:
            raise deck.RunError(f"the oscillator gave {len(edges)} edges after {settle * 1e9:g} ns in {folder}")
        inside = (data.time >= edges[0]) & (data.time <= edges[-1])
        found.append((measure.frequency(edges), float(np.mean(data["vbp"][inside]))))
    return found, sum(cpu for _, cpu in logs.values())


def find(corner, target, centres):
    """The band whose frequency at the middle of the window (centres, one a band) lies nearest the target,
    and the vctrl that gives it."""
    low, high = window(corner)
    middle = (low + high) / 2
    if len(centres) != len(BANDS):
        raise deck.RunError(f"{len(centres)} band frequencies given, {len(BANDS)} are needed")
    band = min(BANDS, key=lambda one: abs(centres[one] - target))
    span = 0.05
    pair, cpu = tune(corner, [(band, middle - span), (band, middle + span)], "slope")
    (f_low, vbp_low), (f_high, vbp_high) = pair
    kvco_ctrl = measure.kvco([f_low, f_high], [middle - span, middle + span])
    kvco_vbp = measure.kvco([f_low, f_high], [vbp_low, vbp_high])
    vctrl = middle + (target - centres[band]) / kvco_ctrl
    if not low <= vctrl <= high:
        raise deck.RunError(f"band {band} reaches {target / 1e9:g} GHz only at vctrl {vctrl:.3f} V, outside the window")
    vbp = vbp_low + (vctrl - middle + span) / (2 * span) * (vbp_high - vbp_low)
    return Point(band, vctrl, target, vbp, kvco_ctrl, kvco_vbp), cpu


def loop_params(corner, point, ref_delay, stop, hold_end):
    return band_params(point.band) | {"vstart": f"{point.vctrl:.5f}", "tref": f"{ref_delay:.6e}",
                                      "thold": f"{hold_end:.6e}", "tstop": f"{stop:.6e}"}
