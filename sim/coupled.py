# =============================================================================
# coupled.py  Coupling strength and phase noise of coupled rings
# =============================================================================
# The model is that of Wang and Dai, "A 1~1.5 GHz Capacitive Coupled
# Inductor-less Multi-ring Oscillator with Improved Phase Noise", Section III.
import numpy as np

from sim import measure

BOLTZMANN = 1.380649e-23
OFFSET = 1e6
CARRIER = 4e9
CELLS = 4
PHI0 = np.pi / CELLS
HARMONIC_FLOOR = 1e-3


# =============================================================================
# Coupling strength
# =============================================================================

def _positive(**values):
    for name, value in values.items():
        if not np.isfinite(value) or value <= 0:
            raise measure.MeasureError(f"{name} must be positive and finite, not {value}")


def coupling_m(cc, f0, amplitude, i_bias):
    """M = 4 Cc w0 As / Ibias, Section III, expression (4).

    amplitude is As, the second-harmonic amplitude of the common-source node."""
    _positive(cc=cc, f0=f0, amplitude=amplitude, i_bias=i_bias)
    return 4 * cc * 2 * np.pi * f0 * amplitude / i_bias


# =============================================================================
# Perturbation matrices
# =============================================================================

def _coefficients(m, theta):
    """(a, b, X, Y) of Section III at phi0 = pi/4.

    Four cells a ring put adjacent outputs 45 degrees apart (Section II)."""
    if not np.isfinite(m) or m < 0 or not np.isfinite(theta):
        raise measure.MeasureError(f"coupling {m} and delay {theta} must be finite, with M of zero or more")
    gamma = PHI0 - theta + np.pi / 2
    a = np.sin(PHI0) + m * np.sin(gamma)
    b = np.cos(PHI0) + m * np.cos(gamma)
    if a <= 0 or b <= 0:
        raise measure.MeasureError(f"M = {m} at {np.degrees(theta):.1f} degrees leaves no ring oscillation (a = {a:.3g}, b = {b:.3g})")
    x = (1 + m * np.cos(PHI0 - gamma)) / b ** 2
    y = (m + np.cos(PHI0 - gamma)) / b ** 2
    return a, b, x, y


def matrices(m, theta, offset=OFFSET, carrier=CARRIER):
    """Primary and coupling matrices P and C, expressions (6) and (7).

    The steady state of expression (3), w0 = (a/b)/RC, gives the
    wm RC term without a separate load capacitance."""
    _positive(offset=offset, carrier=carrier)
    a, b, x, y = _coefficients(m, theta)
    primary = (x + m * y) * np.eye(CELLS, dtype=complex)
    for cell in range(CELLS):
        primary[cell, cell - 1] = -x
    primary += 1j * (offset / carrier) * (a / b) * np.eye(CELLS)
    coupling = -m * y * np.eye(CELLS, dtype=complex)
    return primary, coupling


# =============================================================================
# Phase noise
# =============================================================================

def _weight(matrix):
    # |PI| is read as the length of P applied to a unit current at every node.
    # Under a matrix norm the single ring falls as 1/wm^2 while the coupled
    # rings stay flat, so the gain would climb 20 dB a decade as the offset
    # falls, and Fig. 4 is drawn with no offset or RC at all.
    return float(np.sum(np.abs(matrix @ np.ones(CELLS)) ** 2))


def _determinant(matrix):
    return float(abs(np.linalg.det(matrix)))


def phase_noise(rings, m, theta, temperature, r_load, i_bias, offset=OFFSET, carrier=CARRIER):
    """L(wm) in dBc/Hz of one, two or three coupled rings, expressions (8) and (9).

    One ring is expression (8) at M = 0, where C vanishes, so m and theta
    play no part. temperature is in kelvin, theta in radians. Expression (9)
    has no single-ring limit: its gain grows without bound as M falls (33 dB
    at M = 0.01), so three rings are only modelled near the M of 0.1 to 0.2
    that Fig. 4 covers."""
    if rings not in (1, 2, 3):
        raise measure.MeasureError(f"the model covers one, two or three rings, not {rings}")
    _positive(temperature=temperature, r_load=r_load, i_bias=i_bias)
    if rings == 1:
        m = 0.0
    a, b, _, _ = _coefficients(m, theta)
    primary, coupling = matrices(m, theta, offset, carrier)
    scale = 8 * BOLTZMANN * temperature * (a ** 2 + b ** 2) / (r_load * i_bias ** 2 * b ** 4)

    # single and double ring
    if rings < 3:
        numerator = _weight(primary) + _weight(coupling)
        return float(10 * np.log10(scale * numerator / _determinant(primary @ primary + coupling @ coupling)))

    # triple ring
    # Expression (9) is kept as printed, det(P^2 + C^3). The cubic det(P^3 + C^3)
    # that a three-block matrix suggests vanishes with wm, because C^3 = -(MY)^3 I
    # cancels the common mode of P^3, so the triple ring alone would scale as
    # 1/wm (1.5 dB of gain at the paper's 1 MHz from 1.5 GHz). The printed form
    # stays flat in offset like (8) and gives the 7 dB of Section III.
    numerator = _weight(primary @ primary) + _weight(primary @ coupling) + _weight(coupling @ coupling)
    return float(10 * np.log10(scale * numerator / _determinant(primary @ primary + coupling @ coupling @ coupling)))


def coupling_gain_db(m, theta, rings=3, offset=OFFSET, carrier=CARRIER):
    """Phase-noise improvement in dB of coupled rings over one ring.

    R, Ibias and T cancel, so nominal values stand in."""
    if rings not in (2, 3):
        raise measure.MeasureError(f"a coupling gain needs two or three rings, not {rings}")
    nominal = (300.0, 1e3, 1e-4)
    single = phase_noise(1, m, theta, *nominal, offset=offset, carrier=carrier)
    return single - phase_noise(rings, m, theta, *nominal, offset=offset, carrier=carrier)


# =============================================================================
# Gate-to-source delay
# =============================================================================

def _harmonic(time, signal, start, stop, order, omega):
    """Complex amplitude of one harmonic over [start, stop] on any time grid."""
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(grid, time, signal)
    return 2 * np.trapezoid(values * np.exp(-1j * order * omega * grid), grid) / (stop - start)


def gate_to_source_delay(time, gate, source, period=None):
    """Gate-to-source delay theta in radians, wrapped to (-pi, pi].

    gate is a cell's differential input and source its common-source node.
    The source is taken as As exp(j(2 theta_mn - theta)) against the gate's
    A exp(j theta_mn) (Section III), so theta is twice the gate's fundamental
    phase less the source's second-harmonic phase. A positive theta is a
    source that trails. Without a period, the span between the gate's first
    and last rising mean crossing is used, else the last whole periods."""
    time, gate = measure._signal(time, gate)
    time, source = measure._pair(time, source, ("time", "source"))

    # whole periods
    if period is None:
        edges = measure.crossings(time, gate, float(np.mean(gate)), "rise")
        if edges.size < 2:
            raise measure.MeasureError(f"the gate crosses its mean rising {edges.size} times, a whole period needs two")
        start, stop = edges[0], edges[-1]
        period = (stop - start) / (edges.size - 1)
    else:
        _positive(period=period)
        count = np.floor((time[-1] - time[0]) / period + 1e-9)
        if count < 1:
            raise measure.MeasureError(f"the record of {time[-1] - time[0]:.4g} s is shorter than the period {period:.4g} s")
        stop = time[-1]
        start = stop - count * period

    # harmonic projections
    omega = 2 * np.pi / period
    fundamental = _harmonic(time, gate, start, stop, 1, omega)
    second = _harmonic(time, source, start, stop, 2, omega)
    for name, signal, value, label in (("gate", gate, fundamental, "fundamental"),
                                       ("source", source, second, "second harmonic")):
        swing = np.ptp(signal)
        if swing == 0 or abs(value) < HARMONIC_FLOOR * swing:
            raise measure.MeasureError(f"the {name} holds no {label} at {1 / period:.4g} Hz")

    theta = 2 * np.angle(fundamental) - np.angle(second)
    return float(np.angle(np.exp(1j * theta)))
