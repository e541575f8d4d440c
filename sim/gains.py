# =============================================================================
# gains.py  Oscillator gains, band search landing and temperature drift
# =============================================================================
import dataclasses

import numpy as np

from sim import deck, measure, operating, waves

TARGET = 4.0e9
COUNT_ERROR_PCT = 1.6
CTRL_STEP = 0.025
SMALL_CURRENT = 2e-6
KICK_CURRENT = 20e-6
TEMPERATURES = (-40.0, 0.0, 25.0, 75.0, 125.0)
RELEASE = 1.5e-9
SETTLED_VBP = 1e-3


# =============================================================================
# Segments of one gain run
# =============================================================================

@dataclasses.dataclass(frozen=True)
class Segment:
    name: str
    where: str
    current: float
    length: float
    tolerance: float = 0.2


# The run is released at the preset, so that point is the settled reference for
# every gain. The window edges come last, because their large steps settle slowest.
# The tolerance is the largest change between the last two periods, in %. It is
# tight where a small step is read and loose at the edges, whose rows have
# margins of several %.
SEGMENTS = (
    Segment("preset", "centre", 0.0, 3.5e-9, 0.05),
    Segment("ctrl_step", "step", 0.0, 2.0e-9, 0.1),
    Segment("vbp_small", "centre", SMALL_CURRENT, 1.5e-9, 0.15),
    Segment("vbp_kick", "centre", KICK_CURRENT, 1.75e-9, 0.25),
    Segment("high_edge", "high", 0.0, 2.0e-9, 0.5),
    Segment("low_edge", "low", 0.0, 2.0e-9, 0.5),
)


def segment_ends(segments=SEGMENTS):
    return list(np.cumsum([segment.length for segment in segments]))


def segment_params(corner, band, segments=SEGMENTS, centre=None, span=CTRL_STEP):
    """Band, vctrl and vbp-current sequence of one gain run, about the preset or a given centre."""
    if not 1 <= len(segments) <= 6:
        raise deck.RunError(f"the gain deck holds 1 to 6 segments, not {len(segments)}")
    low, high = operating.window(corner)
    centre = (low + high) / 2 if centre is None else centre
    places = {"centre": centre, "step": centre + CTRL_STEP, "low": low, "high": high,
              "above": centre + span, "below": centre - span}
    ends = segment_ends(segments)
    params = operating.band_params(band) | {"tgo": f"{RELEASE:.4e}"}
    for index in range(6):
        segment = segments[min(index, len(segments) - 1)]
        params[f"v{index}"] = f"{places[segment.where]:.5f}"
        params[f"i{index}"] = f"{segment.current:.4e}"
        if index >= 1:
            # unused segments start past the end of the run
            params[f"t{index}"] = f"{(ends[index - 1] if index < len(segments) else ends[-1] + index * 1e-9):.4e}"
    params["tstop"] = f"{ends[-1]:.4e}"
    return params


def prepare(corner, band, tag, temperature=None, segments=SEGMENTS, centre=None, span=CTRL_STEP):
    params = segment_params(corner, band, segments, centre, span)
    folder = deck.prepare(corner, deck.ROOT / "benches" / "gain.sp", tag, params)
    # A later .temp line overrides the header's, a later .options temp does not.
    temp = corner.temp if temperature is None else temperature
    (folder / "temperature.spice").write_text(f".temp {temp:g}\n")
    return folder


# =============================================================================
# Frequency at the end of a segment
# =============================================================================

def settled_frequency(edges_by_phase, end):
    """Frequencies over the last period before end and the one before it, averaged over every phase.

    Each window takes one period of every output, so the ring's small
    cycle-to-cycle pattern between phases averages out."""
    if len(edges_by_phase) != measure.PHASES:
        raise measure.MeasureError(f"{len(edges_by_phase)} phases given, {measure.PHASES} are needed")
    earlier, last, spans = [], [], []
    for phase, edges in enumerate(edges_by_phase):
        edges = measure._array(edges, f"ph{phase} edges")
        edges = edges[edges <= end]
        if edges.size < 3:
            raise measure.MeasureError(f"ph{phase} has {edges.size} edges before {end:.4g} s, 3 are needed")
        earlier.append(edges[-2] - edges[-3])
        last.append(edges[-1] - edges[-2])
        spans.append(edges[-3])
    return 1 / np.mean(earlier), 1 / np.mean(last), min(spans)


@dataclasses.dataclass
class Reading:
    freq: float
    vbp: float
    settle_pct: float
    settle_vbp: float


def read_segments(corner, data, segments=SEGMENTS):
    """{segment name: Reading} of one gain run."""
    edges = [measure.crossings(data.time, data[f"ph{phase}"], corner.vdd / 2, "rise") for phase in range(24)]
    readings = {}
    for segment, end in zip(segments, segment_ends(segments)):
        first, second, start = settled_frequency(edges, end)
        middle = (start + end) / 2
        vbp_first = np.mean(data["vbp"][(data.time >= start) & (data.time < middle)])
        vbp_second = np.mean(data["vbp"][(data.time >= middle) & (data.time <= end)])
        readings[segment.name] = Reading((first + second) / 2, float((vbp_first + vbp_second) / 2),
                                         100 * abs(second - first) / second, float(abs(vbp_second - vbp_first)))
    return readings


def unsettled(readings, segments=SEGMENTS, volts=SETTLED_VBP):
    """Names of the readings whose frequency or vbp still moved beyond their segment's tolerance."""
    tolerance = {segment.name: segment.tolerance for segment in segments}
    if missing := set(readings) - set(tolerance):
        raise measure.MeasureError(f"no segment named {', '.join(sorted(missing))}")
    return [name for name, reading in readings.items()
            if reading.settle_pct > tolerance[name] or reading.settle_vbp > volts]


# =============================================================================
# Gains
# =============================================================================

def gain(reference, stepped):
    """Slope of frequency against vbp (or vctrl) between two (freq, volts) readings, Hz/V."""
    (f_ref, v_ref), (f_step, v_step) = reference, stepped
    values = np.array([f_ref, v_ref, f_step, v_step], dtype=float)
    if not np.isfinite(values).all():
        raise measure.MeasureError("a gain needs finite frequencies and voltages")
    if v_step == v_ref:
        raise measure.MeasureError("a gain needs two different voltages")
    return (f_step - f_ref) / (v_step - v_ref)


def compression_pct(small_gain, kick_gain):
    """Loss of gain over one proportional kick, 100 x (1 - kick / small)."""
    if not np.isfinite([small_gain, kick_gain]).all() or small_gain == 0:
        raise measure.MeasureError("compression needs a finite, nonzero small-signal gain")
    return 100 * (1 - kick_gain / small_gain)


# =============================================================================
# Band sweep: every band in turn in one run
# =============================================================================

# Band 0 holds through the start-up and the release; each later band holds long
# enough for its last two periods to agree within the tolerance, in %, a tenth
# of the smallest band step (5 % at ss), ample for picking the nearest band.
# Read this way the bands lie within 0.4 % of their own settled runs (hand runs
# at tt, ss and ff); the step from band 3 to 4, which flips all three lines,
# settles slowest.
SWEEP_FIRST = 3.5e-9
SWEEP_HOLD = 1.5e-9
SWEEP_EDGE = 20e-12
SWEEP_TOLERANCE = 0.5


def sweep_ends(bands=8):
    return [SWEEP_FIRST + index * SWEEP_HOLD for index in range(bands)]


def bands_text(corner, bands=8):
    """The three band lines of the sweep as pwl sources, stepping through the codes 0 to bands - 1."""
    ends = sweep_ends(bands)
    lines = []
    for bit in range(3):
        points = [(0.0, 0)]
        for band in range(1, bands):
            level, before = (band >> bit) & 1, ((band - 1) >> bit) & 1
            if level != before:
                points += [(ends[band - 1], before), (ends[band - 1] + SWEEP_EDGE, level)]
        text = " ".join(f"{time:.4e} {{vdd*{level}}}" for time, level in points)
        lines.append(f"vb{bit}   b{bit}s  0 pwl({text})\n")
    return "".join(lines)


def prepare_sweep(corner, vctrl, tag, bands=8):
    params = {"vtune": f"{vctrl:.5f}", "tstop": f"{sweep_ends(bands)[-1]:.4e}"}
    folder = deck.prepare(corner, deck.ROOT / "benches" / "band_sweep.sp", tag, params)
    (folder / "bands.spice").write_text(bands_text(corner, bands))
    return folder


def read_sweep(corner, data, bands=8):
    """[(frequency, settle %)] of each band at the end of its hold."""
    edges = [measure.crossings(data.time, data[f"ph{phase}"], corner.vdd / 2, "rise") for phase in range(24)]
    found = []
    for end in sweep_ends(bands):
        first, second, start = settled_frequency(edges, end)
        if start < end - SWEEP_HOLD:
            raise measure.MeasureError(f"the band held until {end * 1e9:.2f} ns gave too few periods")
        found.append(((first + second) / 2, 100 * abs(second - first) / second))
    return found


def band_sweep(corner, vctrl, tag="sweep", bands=8):
    """Frequencies of every band at vctrl from one run, and its CPU seconds; a band still moving fails."""
    folder = prepare_sweep(corner, vctrl, tag, bands)
    _, cpu = deck.ngspice(folder)
    found = read_sweep(corner, waves.read_wrdata(folder / "band_sweep.txt"), bands)
    if late := [band for band, (_, settle) in enumerate(found) if settle > SWEEP_TOLERANCE]:
        raise deck.RunError(f"band {', '.join(map(str, late))} still moving at the end of its hold in {folder}")
    return [freq for freq, _ in found], cpu


# =============================================================================
# Band search landing and drift
# =============================================================================

def search_band(preset_freqs, target=TARGET):
    """Band whose frequency at the preset lies nearest the target, as the counting search picks it."""
    freqs = measure._array(preset_freqs, "preset frequencies")
    if freqs.size < 2:
        raise measure.MeasureError("the search needs two or more bands")
    return int(np.argmin(np.abs(freqs - target)))


def largest_step_pct(preset_freqs):
    """Largest step between adjacent bands at the preset, in % of the lower band."""
    freqs = measure._array(preset_freqs, "preset frequencies")
    if freqs.size < 2:
        raise measure.MeasureError("a band step needs two or more bands")
    return float(np.max(100 * np.abs(np.diff(freqs)) / np.minimum(freqs[:-1], freqs[1:])))


def drift_margin(edge_freqs, step_pct, temperatures, freqs, target=TARGET, count_error_pct=COUNT_ERROR_PCT):
    """Tuning left after the band search, less the temperature drift, all in % of the target.

    The band search lands on a band at the preset vctrl, with a frequency error
    of up to half the largest band step plus the count error. After lock the
    band is frozen and only vctrl's window is left. The room is the distance
    from the target to the band's reach at either window edge, on the tighter
    side, less that landing error. The drift is the full spread of the band's
    frequency at the preset over -40 to 125 C at fixed band, supply and vctrl,
    in % of its mean. The margin is the room less the drift."""
    edges = measure._array(edge_freqs, "window edge frequencies")
    if edges.size != 2:
        raise measure.MeasureError(f"{edges.size} window edge frequencies given, 2 are needed")
    temperatures, freqs = measure._pair(temperatures, freqs, ("temperatures", "frequencies"))
    if freqs.size < 3:
        raise measure.MeasureError(f"drift needs 3 or more temperatures, {freqs.size} given")
    if temperatures.min() > -40 or temperatures.max() < 125:
        raise measure.MeasureError("the temperatures must include -40 and 125 C")
    if not np.isfinite([step_pct, target, count_error_pct]).all() or step_pct < 0 or target <= 0:
        raise measure.MeasureError("landing error needs a finite step of 0 % or more and a positive target")
    if np.any(freqs <= 0) or np.any(edges <= 0):
        raise measure.MeasureError("frequencies must be positive")

    below = 100 * (target - edges.min()) / target
    above = 100 * (edges.max() - target) / target
    room = min(below, above) - (step_pct / 2 + count_error_pct)
    drift = 100 * np.ptp(freqs) / np.mean(freqs)
    return {"margin_pct": room - drift, "room_pct": room, "drift_pct": float(drift),
            "room_below_pct": below, "room_above_pct": above}


def drift_temperatures(corner, temperatures=TEMPERATURES):
    """Temperatures of the sweep that need a run of their own; the corner's own comes from the gain run."""
    return [temp for temp in temperatures if abs(temp - corner.temp) > 0.01]


def preset_reading(corner, folder):
    data = waves.read_wrdata(folder / "gain.txt")
    return read_segments(corner, data, SEGMENTS[:1])["preset"]
