# =============================================================================
# budget.py  Phase noise by source and integrated jitter
# =============================================================================
import dataclasses

import numpy as np

from sim import loopmodel, measure

BOLTZMANN = 1.380649e-23
BAND = (1e6, 100e6)
OFFSET = 1e6
NODE_SHIFT = {"outn": 0.0, "outp": np.pi}


# =============================================================================
# Integration
# =============================================================================

def integrated_jitter(freqs, phase_noise, carrier, band=BAND):
    """rms jitter in seconds of a one-sided phase-noise density (rad^2/Hz) over band.

    The density is taken as a power law between grid points, so a coarse log
    grid integrates a 1/f^2 slope exactly."""
    freqs, phase_noise = measure._pair(freqs, phase_noise, ("frequencies", "phase noise"))
    if np.any(np.diff(freqs) <= 0) or np.any(phase_noise < 0) or carrier <= 0:
        raise measure.MeasureError("phase noise needs rising frequencies, densities of zero or more and a carrier")
    low, high = band
    if freqs[0] > low * (1 + 1e-9) or freqs[-1] < high * (1 - 1e-9):
        raise measure.MeasureError(f"the grid {freqs[0]:.3g} to {freqs[-1]:.3g} Hz does not cover the band")
    grid = np.unique(np.concatenate([[low, high], freqs[(freqs > low) & (freqs < high)]]))
    floor = np.maximum(phase_noise, 1e-300)
    values = np.exp(np.interp(np.log(grid), np.log(freqs), np.log(floor)))
    total = 0.0
    for f1, f2, s1, s2 in zip(grid[:-1], grid[1:], values[:-1], values[1:]):
        slope = np.log(s2 / s1) / np.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += s1 * f1 * np.log(f2 / f1)
        else:
            total += s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return float(np.sqrt(total) / (2 * np.pi * carrier))


def dbc(phase_noise):
    """Single-sideband phase noise in dBc/Hz of a one-sided phase density."""
    return 10 * np.log10(np.asarray(phase_noise) / 2)


# =============================================================================
# Oscillator from impulse sensitivity and device noise
# =============================================================================

@dataclasses.dataclass
class BiasPoint:
    """Device noise of one cell frozen at a place in the cycle.

    white and flicker map each device to its current density (A^2/Hz over
    the budget's frequencies) between its two nodes; nodes gives them."""
    phase: float
    white: dict
    flicker: dict


def node_sensitivity(sensitivities, node, phase):
    """h of a cell node at a place in the cycle; supplies have none."""
    if node in ("vdd", "vss"):
        return 0.0
    if node == "cs":
        return float(sensitivities["cs"](phase))
    if node not in NODE_SHIFT:
        raise measure.MeasureError(f"no impulse sensitivity for node {node}")
    return float(sensitivities["out"](phase + NODE_SHIFT[node]))


def cell_diffusion(sensitivities, points, nodes, groups, weights=None):
    """{group: phase diffusion (rad^2/s^2 per Hz) over frequency} of one cell.

    White noise enters through the rms of h times its cyclostationary weight,
    flicker through their mean. weights doubles a device that stands for its
    mirror on the other output of the pair."""
    if len(points) < 4:
        raise measure.MeasureError(f"{len(points)} bias points are too few to weight the cycle")
    phases = np.array([point.phase for point in points])
    weights = weights or {}
    result = {}
    for group, devices in groups.items():
        total = 0.0
        for device in devices:
            drain, source = nodes[device]
            sensitivity = np.array([node_sensitivity(sensitivities, drain, x) - node_sensitivity(sensitivities, source, x)
                                    for x in phases])
            try:
                white = np.array([point.white[device] for point in points])
                flicker = np.array([point.flicker[device] for point in points])
            except KeyError as error:
                raise measure.MeasureError(f"a bias point holds no noise for device {error}") from None
            if np.any(white < 0) or np.any(flicker < 0):
                raise measure.MeasureError(f"device {device} has a negative noise density")
            diffusion = np.mean(sensitivity[:, None] ** 2 * white, axis=0)
            diffusion = diffusion + np.mean(sensitivity[:, None] * np.sqrt(flicker), axis=0) ** 2
            total = total + weights.get(device, 1.0) * diffusion
        result[group] = total
    return result


def phase_from_diffusion(freqs, diffusion):
    """One-sided phase density (rad^2/Hz) of a free-running phase driven by the given diffusion."""
    freqs = measure._array(freqs, "frequencies")
    return np.asarray(diffusion) / (2 * np.pi * freqs) ** 2


def converter_phase(freqs, carrier, rms_volts, flicker_density, slope):
    """Phase density of one converter output: its broadband noise sampled once a cycle
    at the crossing, plus its flicker, both turned into time by the input slope."""
    freqs = measure._array(freqs, "frequencies")
    if slope <= 0 or rms_volts < 0:
        raise measure.MeasureError("the converter needs a positive slope and a noise of zero or more")
    jitter = rms_volts / slope
    white = 2 * jitter ** 2 / carrier
    return (2 * np.pi * carrier) ** 2 * (white + np.asarray(flicker_density) / slope ** 2)


def frequency_noise_phase(freqs, frequency_density):
    """Phase density from a frequency-noise density in Hz^2/Hz."""
    freqs = measure._array(freqs, "frequencies")
    return np.asarray(frequency_density) / freqs ** 2


# =============================================================================
# Loop shaping
# =============================================================================

def loop_transfers(freqs, fit):
    """(error, closed, pump 1, pump 2) transfers of the fitted loop at freqs.

    error = 1/(1+L) shapes what enters at the oscillator, closed = L/(1+L)
    what enters at the detector, and the pump transfers give output phase in
    rad per ampere of noise current on C1 and on vbp."""
    freqs = measure._array(freqs, "frequencies")
    s = 2j * np.pi * freqs
    open_gain = loopmodel.open_loop(freqs, fit)
    error = 1 / (1 + open_gain)
    integral = 2 * np.pi * abs(fit.kvco_ctrl()) / (s * s * fit.c1)
    proportional = 2 * np.pi * abs(fit.kbp) * fit.rz / (1 + s * fit.rz * fit.cbp) / s
    return error, open_gain * error, integral * error, proportional * error


@dataclasses.dataclass
class Source:
    name: str
    phase: np.ndarray
    jitter: float = 0.0


def shaped_sources(freqs, fit, carrier, oscillator, bias, converter, pump1, pump2, detector):
    """Each source's output phase density (rad^2/Hz) and jitter.

    oscillator is {group: free-running phase density}; bias is the bias block's
    free-running phase density; pump1 and pump2 are current densities already
    weighted by their on-time; detector is input-referred phase in rad^2/Hz
    at the reference."""
    error, closed, through1, through2 = loop_transfers(freqs, fit)
    sources = [Source(f"oscillator {group}", np.abs(error) ** 2 * phase) for group, phase in oscillator.items()]
    sources.append(Source("bias and vbp path", np.abs(error) ** 2 * bias))
    sources.append(Source("pump 1", np.abs(through1) ** 2 * pump1))
    sources.append(Source("pump 2", np.abs(through2) ** 2 * pump2))
    sources.append(Source("detector and divider", np.abs(closed) ** 2 * detector * fit.ratio ** 2))
    sources.append(Source("converter", np.asarray(converter, dtype=float)))
    for source in sources:
        source.jitter = integrated_jitter(freqs, source.phase, carrier)
    return sources


def total_jitter(sources):
    return float(np.sqrt(sum(source.jitter ** 2 for source in sources)))


def detector_bound(corner_temp, node_cap, gates, edge_time, vdd, f_ref=loopmodel.F_REF):
    """Input-referred phase density (rad^2/Hz at the reference) of the detector and divider,
    bounded by kT/C on each switching node of their path over its edge slope."""
    if node_cap <= 0 or gates < 1 or edge_time <= 0:
        raise measure.MeasureError("the detector bound needs a node capacitance, gates and an edge time")
    volts = np.sqrt(BOLTZMANN * (corner_temp + 273.15) / node_cap)
    jitter = np.sqrt(gates) * volts / (0.6 * vdd / edge_time)
    return (2 * np.pi * f_ref) ** 2 * 2 * jitter ** 2 / f_ref, float(jitter)
