# =============================================================================
# loopmodel.py  Model fit, linear loop and loop response
# =============================================================================
import dataclasses

import numpy as np

from sim import measure

F_REF = 250e6
RATIOS = (14, 16, 18)


# =============================================================================
# Fitted blocks
# =============================================================================

def fit_tuning(volts, freqs, centre):
    """(f0, k1, k2) of f = f0 + k1 (v - centre) + k2 (v - centre)^2, least squares; a line when two points."""
    volts, freqs = measure._pair(volts, freqs, ("tuning voltages", "tuning frequencies"))
    if volts.size < 2 or np.unique(volts).size != volts.size:
        raise measure.MeasureError("a tuning fit needs two or more distinct voltages")
    if np.any(freqs <= 0):
        raise measure.MeasureError("tuning frequencies must be positive")
    order = min(2, volts.size - 1)
    coefficients = np.polyfit(volts - centre, freqs, order)[::-1]
    f0, k1, k2 = np.pad(coefficients, (0, 3 - coefficients.size))
    return float(f0), float(k1), float(k2)


def solve_tuning(f0, k1, k2, target, centre):
    """The voltage nearest centre at which the fitted curve reaches target."""
    if k2 == 0 or abs(k2 * (target - f0)) < 1e-9 * k1 * k1:
        if k1 == 0:
            raise measure.MeasureError("a flat tuning curve reaches no target")
        return centre + (target - f0) / k1
    roots = np.roots([k2, k1, f0 - target])
    real = roots[np.abs(roots.imag) < 1e-12].real
    if real.size == 0:
        raise measure.MeasureError(f"the fitted tuning never reaches {target / 1e9:g} GHz")
    return float(centre + real[np.argmin(np.abs(real))])


@dataclasses.dataclass
class PumpTable:
    volts: np.ndarray
    source: np.ndarray
    sink: np.ndarray

    def __post_init__(self):
        self.volts, self.source = measure._pair(self.volts, self.source, ("table voltages", "source currents"))
        self.sink = measure._array(self.sink, "sink currents")
        if self.sink.size != self.volts.size or self.volts.size < 2:
            raise measure.MeasureError("a pump table needs two or more rows of voltage, source and sink")
        if np.any(np.diff(self.volts) <= 0):
            raise measure.MeasureError("pump table voltages must rise")
        if np.any(self.source <= 0) or np.any(self.sink <= 0):
            raise measure.MeasureError("pump table currents must be positive")

    def scaled(self, source_gain, sink_gain):
        """The same table with its source and sink currents multiplied by the gains given."""
        return PumpTable(self.volts, self.source * source_gain, self.sink * sink_gain)

    def at(self, volts):
        """(source, sink) at an output voltage inside the table."""
        if not self.volts[0] <= volts <= self.volts[-1]:
            raise measure.MeasureError(f"{volts:.3f} V lies outside the pump table")
        return float(np.interp(volts, self.volts, self.source)), float(np.interp(volts, self.volts, self.sink))


def tables_text(pump1, pump2):
    """The four .func lines of the model's pumps."""
    lines = []
    for index, table in ((1, pump1), (2, pump2)):
        for kind in ("source", "sink"):
            pairs = ", ".join(f"{v:.4f}, {i:.5e}" for v, i in zip(table.volts, getattr(table, kind)))
            lines.append(f".func i{kind}{index}(v) {{pwl(v, {pairs})}}\n")
    return "".join(lines)


@dataclasses.dataclass
class Fit:
    ratio: int
    band: int
    vstart: float
    f0: float
    vc0: float
    kc1: float
    kc2: float
    vbp0: float
    gbuf: float
    kbp: float
    rz: float
    cbp: float
    c1: float
    pump1: PumpTable
    pump2: PumpTable
    treset: float
    tpfd: float
    tdiv: float
    tedge: float
    # every band's frequency at the middle of the window, from the band sweep
    presets: tuple = ()

    def currents(self):
        """Mean of source and sink of each pump at the loop's own bias, amperes."""
        vbp = self.vbp0 + self.gbuf * (self.vstart - self.vc0)
        return float(np.mean(self.pump1.at(self.vstart))), float(np.mean(self.pump2.at(vbp)))

    def kvco_ctrl(self):
        """Slope of the static tuning at the start voltage, Hz/V."""
        return self.kc1 + 2 * self.kc2 * (self.vstart - self.vc0)

    def params_text(self):
        values = {"ratio": self.ratio, "f0": self.f0, "vc0": self.vc0, "kc1": self.kc1, "kc2": self.kc2,
                  "vbp0": self.vbp0, "gbuf": self.gbuf, "kbp": self.kbp, "rz": self.rz, "cbp": self.cbp,
                  "c1": self.c1, "treset": self.treset, "tpfd": self.tpfd, "tdiv": self.tdiv,
                  "tedge": self.tedge, "vstart": self.vstart, "fref": F_REF}
        return "".join(f".param {name}={value:.8g}\n" for name, value in values.items())


# =============================================================================
# Linear loop
# =============================================================================

def open_loop(freqs, fit, f_ref=F_REF):
    """Open-loop gain from the fitted gains, with the detector's half-period sampling delay.

    Pump 1 integrates on C1 through the static tuning slope, and pump 2 works
    on vbp through rz and cbp at the vbp-alone gain."""
    s = 2j * np.pi * measure._array(freqs, "frequencies")
    current1, current2 = fit.currents()
    integral = current1 * abs(fit.kvco_ctrl()) / (s * fit.c1)
    proportional = current2 * abs(fit.kbp) * fit.rz / (1 + s * fit.rz * fit.cbp)
    return (integral + proportional) / (fit.ratio * s) * np.exp(-s / (2 * f_ref))


def closed_loop(open_gain):
    open_gain = np.asarray(open_gain, dtype=complex)
    return open_gain / (1 + open_gain)


# =============================================================================
# Response readings
# =============================================================================

def frequency_grid(low=0.1e6, high=100e6, count=2000):
    return np.geomspace(low, high, count)


def response_from_step(samples, period=1 / F_REF, freqs=None):
    """Closed-loop transfer at freqs from the output's step response sampled once a reference cycle.

    samples are the output's shift over the step, one a cycle, starting at the
    edge that carries the step, and must have settled to 1 at the end."""
    samples = measure._array(samples, "step samples")
    if samples.size < 20:
        raise measure.MeasureError(f"a step response needs 20 or more samples, {samples.size} given")
    tail = samples[-max(5, samples.size // 20):]
    if np.max(np.abs(tail - 1)) > 0.02:
        raise measure.MeasureError(f"the step response ends at {tail.mean():.3f} of the step, not settled to 1")
    freqs = frequency_grid() if freqs is None else measure._array(freqs, "frequencies")
    impulse = np.diff(samples, prepend=0.0)
    cycles = np.arange(samples.size)
    return freqs, np.exp(-2j * np.pi * np.outer(freqs, cycles) * period) @ impulse


def bandwidth(freqs, closed):
    """-3 dB frequency: the first frequency past the peak where |H| falls below 1/sqrt(2)."""
    freqs, magnitude = measure._pair(freqs, np.abs(np.asarray(closed)), ("frequencies", "closed-loop gain"))
    if magnitude[0] < 0.9:
        raise measure.MeasureError(f"the closed loop starts at {magnitude[0]:.3f}, not near 1: the grid starts too high")
    start = int(np.argmax(magnitude))
    below = np.flatnonzero(magnitude[start:] < 2 ** -0.5)
    if below.size == 0:
        raise measure.MeasureError("the closed loop does not fall 3 dB inside the grid")
    index = start + below[0]
    # interpolate on a log scale between the two grid points
    f_low, f_high = np.log(freqs[index - 1]), np.log(freqs[index])
    m_low, m_high = magnitude[index - 1], magnitude[index]
    return float(np.exp(f_low + (2 ** -0.5 - m_low) * (f_high - f_low) / (m_high - m_low)))


def open_from_closed(closed):
    closed = np.asarray(closed, dtype=complex)
    return closed / (1 - closed)


def phase_margin(freqs, open_gain):
    """(margin in degrees, crossover in Hz) at the last frequency where |L| falls through 1."""
    freqs, magnitude = measure._pair(freqs, np.abs(np.asarray(open_gain)), ("frequencies", "open-loop gain"))
    falls = np.flatnonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))
    if falls.size == 0:
        raise measure.MeasureError("the open-loop gain does not cross 1 inside the grid")
    index = falls[-1]
    fraction = (np.log(magnitude[index])) / (np.log(magnitude[index]) - np.log(magnitude[index + 1]))
    crossover = float(np.exp(np.log(freqs[index]) + fraction * (np.log(freqs[index + 1]) - np.log(freqs[index]))))
    phase = np.unwrap(np.angle(np.asarray(open_gain)))
    angle = np.degrees(phase[index] + fraction * (phase[index + 1] - phase[index]))
    margin = 180 + angle
    # the unwrapped phase of a type-2 loop starts near -180 degrees
    margin = (margin + 180) % 360 - 180
    return float(margin), crossover
