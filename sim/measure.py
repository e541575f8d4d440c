# =============================================================================
# measure.py  Edge, lock, spur, spacing and power measurements
# =============================================================================
import numpy as np

PHASES = 24


class MeasureError(Exception):
    pass


# =============================================================================
# Input checks
# =============================================================================

def _array(values, name):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional")
    if not np.isfinite(array).all():
        raise MeasureError(f"{name} holds a value that is not finite")
    return array


def _pair(a, b, names):
    a, b = _array(a, names[0]), _array(b, names[1])
    if a.size != b.size:
        raise MeasureError(f"{names[0]} has {a.size} values, {names[1]} has {b.size}")
    return a, b


def _edges(edges, minimum, name="edges"):
    edges = _array(edges, name)
    if edges.size < minimum:
        raise MeasureError(f"{name} has {edges.size} times, at least {minimum} are needed")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError(f"{name} are not strictly increasing")
    return edges


def _signal(t, v):
    t, v = _pair(t, v, ("time", "signal"))
    _edges(t, 2, "time points")
    return t, v


def _window(t, t_start, t_stop):
    if not t[0] <= t_start < t_stop <= t[-1]:
        raise MeasureError(f"window {t_start:.6g} to {t_stop:.6g} s is not inside the data "
                           f"({t[0]:.6g} to {t[-1]:.6g} s)")


# =============================================================================
# Edges and frequency
# =============================================================================

def crossings(t, v, level, edge):
    """Times where v crosses level on a rising or falling edge."""
    t, v = _signal(t, v)
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    above = v - level if edge == "rise" else level - v

    # A sample exactly at the level belongs to neither side, so a crossing through it counts
    # once and lands on it, and a touch that turns back is no crossing.
    sided = np.flatnonzero(above != 0)
    before, after = sided[:-1], sided[1:]
    start = before[(above[before] < 0) & (above[after] > 0)]
    stop = start + 1
    return t[start] + (t[stop] - t[start]) * -above[start] / (above[stop] - above[start])


def periods(edges):
    return np.diff(_edges(edges, 2))


def frequency(edges):
    """Mean frequency over a run of edges."""
    edges = _edges(edges, 3)
    return (edges.size - 1) / (edges[-1] - edges[0])


# =============================================================================
# Phase detector view
# =============================================================================

def pair_offsets(ref_edges, fb_edges):
    """Offset fb - ref of the nearest fb edge to every ref edge inside the fb record."""
    ref = _edges(ref_edges, 2, "ref edges")
    fb = _edges(fb_edges, 1, "fb edges")
    half = np.median(np.diff(ref)) / 2
    ref = ref[(ref > fb[0] - half) & (ref < fb[-1] + half)]
    if ref.size == 0:
        raise MeasureError("no ref edge lies within the fb record")

    # nearest fb edge
    right = np.searchsorted(fb, ref).clip(0, fb.size - 1)
    left = (right - 1).clip(0)
    nearest = np.where(np.abs(fb[left] - ref) <= np.abs(fb[right] - ref), left, right)
    offsets = fb[nearest] - ref

    far = np.flatnonzero(np.abs(offsets) >= half)
    if far.size:
        raise MeasureError(f"no fb edge within half a period of the ref edge at {ref[far[0]]:.6g} s")

    # A repeated fb edge means fb lost a cycle, a skipped one means it gained a cycle.
    slip = np.flatnonzero(np.diff(nearest) != 1)
    if slip.size:
        raise MeasureError(f"cycle slip after the ref edge at {ref[slip[0]]:.6g} s")
    return offsets


def offset_slope(offsets, hold=15):
    """Least-squares slope of the last hold offsets, seconds a reference cycle."""
    offsets = _array(offsets, "offsets")
    if hold < 2 or offsets.size < hold:
        raise MeasureError(f"a slope needs {max(hold, 2)} offsets, {offsets.size} given")
    return float(np.polyfit(np.arange(hold), offsets[-hold:], 1)[0])


def lock_state(offsets, hold=15, tolerance=5e-12, slope_limit=0.1e-12):
    """(locked, static phase error, slope): the last hold offsets stay within tolerance of their
    mean and their fitted slope is under slope_limit a cycle."""
    offsets = _array(offsets, "offsets")
    if offsets.size < hold or hold < 2:
        raise MeasureError(f"lock needs {max(hold, 2)} offsets, {offsets.size} given")
    last = offsets[-hold:]
    centre = last.mean()
    slope = offset_slope(offsets, hold)
    locked = bool(np.all(np.abs(last - centre) <= tolerance)) and abs(slope) < slope_limit
    return locked, float(abs(centre)), slope


# =============================================================================
# Reference spur and oscillator gain
# =============================================================================

def tone_amplitude(t, v, f, t_start, t_stop):
    """Peak amplitude of the component of v at f over whole periods of the window, drift removed."""
    t, v = _signal(t, v)
    _window(t, t_start, t_stop)
    if f <= 0:
        raise MeasureError("tone frequency must be positive")
    cycles = int(np.floor((t_stop - t_start) * f * (1 + 1e-9)))
    if cycles < 2:
        raise MeasureError(f"window holds {(t_stop - t_start) * f:.3g} periods, at least 2 are needed")

    # uniform resample
    count = max(32 * cycles, np.count_nonzero((t >= t_start) & (t <= t_stop)))
    offset = np.arange(count) * (cycles / f / count)
    samples = np.interp(t_start + offset, t, v)

    # straight-line drift leaks into every bin, so it is taken out with the mean
    samples -= np.polyval(np.polyfit(offset, samples, 1), offset)

    return 2 * abs(np.sum(samples * np.exp(-2j * np.pi * f * offset))) / count


def spur_dbc(ripple_peak_v, kvco_hz_per_v, f_ref):
    """Narrow-band FM sideband over carrier for a control ripple at f_ref."""
    if ripple_peak_v <= 0 or kvco_hz_per_v == 0 or f_ref <= 0:
        raise MeasureError("spur needs a positive ripple and reference and a nonzero gain")
    return 20 * np.log10(abs(kvco_hz_per_v) * ripple_peak_v / (2 * f_ref))


def kvco(freqs, volts):
    """Least-squares slope of frequency against control voltage, Hz/V."""
    freqs, volts = _pair(freqs, volts, ("freqs", "volts"))
    if freqs.size < 2 or np.ptp(volts) == 0:
        raise MeasureError("gain needs 2 or more points at different voltages")
    dv = volts - volts.mean()
    return float(np.sum(dv * (freqs - freqs.mean())) / np.sum(dv * dv))


# =============================================================================
# Phase spacing
# =============================================================================

def _next_edge(edges, time):
    index = np.searchsorted(edges, time)
    return edges[index] if index < edges.size else np.inf


def phase_spacing(edges_by_phase, period=None):
    """Adjacent spacing errors of ph0 to ph23 over the last period that holds all of them."""
    if len(edges_by_phase) != PHASES:
        raise MeasureError(f"{len(edges_by_phase)} phases given, {PHASES} are needed")
    phases = [_edges(edges, 1, f"ph{j} edges") for j, edges in enumerate(edges_by_phase)]
    first = _edges(phases[0], 2, "ph0 edges")

    # last ph0 period holding an edge of every phase
    for k in reversed(range(first.size - 1)):
        start, stop = first[k], first[k + 1]
        times = np.array([_next_edge(edges, start) for edges in phases])
        if np.all(times < stop):
            break
    else:
        raise MeasureError("no ph0 period holds an edge of every phase")

    # Spacings are folded into one period and never sorted, so a swapped or inverted
    # phase shows as a large error.
    period = stop - start if period is None else float(period)
    if period <= 0:
        raise MeasureError("period must be positive")
    spacing = np.diff(np.append(times, stop)) % period
    errors = spacing - period / PHASES
    worst_index = int(np.argmax(np.abs(errors)))
    return {"period": period, "errors": errors,
            "worst": float(abs(errors[worst_index])), "worst_index": worst_index}


# =============================================================================
# Model agreement and power
# =============================================================================

def rms_difference_pct(a, b, step):
    """RMS of a - b as a percentage of a step size."""
    a, b = _pair(a, b, ("a", "b"))
    if a.size == 0 or step == 0:
        raise MeasureError("difference needs data and a nonzero step")
    return 100 * np.sqrt(np.mean((a - b) ** 2)) / abs(step)


def rms_relative_pct(a, b):
    """RMS of a - b as a percentage of the RMS of b."""
    a, b = _pair(a, b, ("a", "b"))
    if a.size == 0 or not np.any(b):
        raise MeasureError("relative difference needs data and a nonzero b")
    return 100 * np.sqrt(np.mean((a - b) ** 2)) / np.sqrt(np.mean(b ** 2))


def overshoot(response):
    """Overshoot of a phase-error response in steps: it starts near -1 and settles to 0, so the
    overshoot is its largest value above 0, and 0 when it stays below."""
    response = _array(response, "response")
    if response.size < 2:
        raise MeasureError("an overshoot needs at least two samples")
    if response[0] >= 0:
        raise MeasureError(f"the response starts at {response[0]:+.3f} of the step, not below zero")
    return float(max(0.0, np.max(response)))


def average_power(t, i_supply, vdd, t_start, t_stop):
    """Mean of vdd times the supply current magnitude over the window, W."""
    t, current = _signal(t, i_supply)
    _window(t, t_start, t_stop)
    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate(([t_start], t[inside], [t_stop]))
    magnitude = np.abs(np.interp(times, t, current))
    charge = np.sum((magnitude[1:] + magnitude[:-1]) / 2 * np.diff(times))
    return vdd * charge / (t_stop - t_start)


def phase_positions(errors):
    """Position error of each phase from ph0, summed from the spacing errors in named order."""
    errors = _array(errors, "errors")
    return np.concatenate([[0.0], np.cumsum(errors[:-1])])
