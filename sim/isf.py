# =============================================================================
# isf.py  Impulse sensitivity of the rings from charge kicks
# =============================================================================
import dataclasses

import numpy as np

from sim import deck, measure, waves

PAIRS = 12
RING_PAIRS = {0: (0, 1, 2, 3), 1: (4, 5, 6, 7), 2: (8, 9, 10, 11)}
KICKED_PAIR = 1
NODES = ("out", "cs")
NODE_NETS = {"out": "xcore.o1n", "cs": "xcore.xtro.cs1"}
HALF_WIDTH = 1e-12
HARMONICS = 4


# =============================================================================
# Kick schedule
# =============================================================================

@dataclasses.dataclass(frozen=True)
class Kick:
    time: float
    node: str
    charge: float


def schedule(count, first, period, spacing, charges, seed):
    """count kicks from first, one every spacing periods at a seeded place in the period,
    taking the nodes in turn; charges maps each node to its charge in coulombs."""
    if count < 1 or spacing < 1.5:
        raise measure.MeasureError("kicks need a count of one or more and 1.5 periods or more between them")
    places = np.random.default_rng(seed).random(count)
    nodes = [node for node in NODES if charges.get(node)]
    if not nodes:
        raise measure.MeasureError("no node has a kick charge")
    return [Kick(first + (index * spacing + places[index]) * period, nodes[index % len(nodes)],
                 charges[nodes[index % len(nodes)]]) for index in range(count)]


def halved(kicks, count):
    """The first count kicks again at half their charge."""
    return [dataclasses.replace(kick, charge=kick.charge / 2) for kick in kicks[:count]]


def kicks_text(kicks):
    """kicks.spice: one current source a node, each kick a triangle of 2 ps base into the node."""
    lines = []
    for node in NODES:
        points = ["0 0"]
        for kick in (kick for kick in kicks if kick.node == node):
            peak = kick.charge / HALF_WIDTH
            points.append(f"{kick.time - HALF_WIDTH:.6e} 0 {kick.time:.6e} {peak:.6e} "
                          f"{kick.time + HALF_WIDTH:.6e} 0")
        lines.append(f"ik{node} 0 {NODE_NETS[node]} pwl({' '.join(points)})\n")
    return "".join(lines)


# =============================================================================
# Phase shift of each kick
# =============================================================================

def pair_crossings(data, pair):
    """(rising, falling) zero crossings of the differential output of one pair."""
    difference = data[f"xcore.o{pair}p"] - data[f"xcore.o{pair}n"]
    return (measure.crossings(data.time, difference, 0.0, "rise"),
            measure.crossings(data.time, difference, 0.0, "fall"))


def kick_shifts(crossings, kick_times, start, guard):
    """(period, shifts) from crossing times of several outputs around a train of kicks.

    Every output runs at one period from its own offset, and each kick adds a
    step to all of them. Crossings earlier than start, or within guard after a
    kick, are left out, so that the rings' settling after a kick does not enter.
    Shifts are in seconds, positive when the outputs fall behind."""
    kick_times = measure._array(kick_times, "kick times")
    if kick_times.size == 0 or np.any(np.diff(kick_times) <= guard):
        raise measure.MeasureError("kicks must be given in order, more than the guard apart")
    classes, rows = [], []
    for index, times in enumerate(crossings):
        times = measure._array(times, f"crossings {index}")
        classes.append(times)
    period = None
    for times in classes:
        clean = times[(times >= start) & (times < kick_times[0])]
        if clean.size >= 3:
            period = float(np.median(np.diff(clean)))
            break
    if period is None:
        raise measure.MeasureError("no output has three crossings between start and the first kick")

    # one row a crossing: its offset, its cycle count and the kicks before it
    for index, times in enumerate(classes):
        times = times[times >= start]
        if times.size < 2:
            raise measure.MeasureError(f"output {index} has fewer than two crossings after {start:.4g} s")
        cycles = np.round((times - times[0]) / period)
        for time, cycle in zip(times, cycles):
            since = time - kick_times
            if np.any((since > 0) & (since < guard)):
                continue
            rows.append((index, cycle, since > 0, time))
    if not rows:
        raise measure.MeasureError("every crossing falls within a guard")
    matrix = np.zeros((len(rows), len(classes) + 1 + kick_times.size))
    target = np.empty(len(rows))
    for row, (index, cycle, after, time) in enumerate(rows):
        matrix[row, index] = 1.0
        matrix[row, len(classes)] = cycle
        matrix[row, len(classes) + 1:] = after
        target[row] = time
    # every kick needs crossings on both sides
    seen = matrix[:, len(classes) + 1:] > 0.5
    if np.any(seen.sum(axis=0) == 0) or np.any(seen.sum(axis=0) == len(rows)):
        raise measure.MeasureError("a kick has no clean crossing after it or before it")
    for step in range(kick_times.size - 1):
        if not np.any(seen[:, step] & ~seen[:, step + 1]):
            raise measure.MeasureError(f"kick {step} has no clean crossing before the next kick")
    solution, *_ = np.linalg.lstsq(matrix, target, rcond=None)
    residual = target - matrix @ solution
    return float(solution[len(classes)]), solution[len(classes) + 1:], float(np.sqrt(np.mean(residual ** 2)))


def kick_phases(reference_rises, kick_times, period):
    """Place of each kick in the cycle, in radians after the last rising crossing of the reference output."""
    reference_rises = measure._edges(reference_rises, 1, "reference crossings")
    phases = []
    for time in measure._array(kick_times, "kick times"):
        earlier = reference_rises[reference_rises < time]
        if earlier.size == 0 or time - earlier[-1] > 1.5 * period:
            raise measure.MeasureError(f"no reference crossing within a period before the kick at {time:.4g} s")
        phases.append(2 * np.pi * ((time - earlier[-1]) / period % 1.0))
    return np.array(phases)


# =============================================================================
# Impulse sensitivity function
# =============================================================================

@dataclasses.dataclass
class Sensitivity:
    """h(x) = phase shift over injected charge, rad/C, as a Fourier series in the cycle's phase x."""
    cosines: np.ndarray
    sines: np.ndarray
    residual: float

    def __call__(self, phase):
        phase = np.asarray(phase, dtype=float)
        orders = np.arange(self.cosines.size)
        return (np.cos(np.multiply.outer(phase, orders)) @ self.cosines
                + np.sin(np.multiply.outer(phase, orders)) @ self.sines)

    @property
    def dc(self):
        return float(self.cosines[0])

    @property
    def rms(self):
        return float(np.sqrt(self.cosines[0] ** 2 + 0.5 * np.sum(self.cosines[1:] ** 2 + self.sines[1:] ** 2)))

    def shifted(self, offset):
        """h(x + offset), the same node half a cycle on for the other output of the pair."""
        orders = np.arange(self.cosines.size)
        cosines = self.cosines * np.cos(orders * offset) + self.sines * np.sin(orders * offset)
        sines = self.sines * np.cos(orders * offset) - self.cosines * np.sin(orders * offset)
        return Sensitivity(cosines, sines, self.residual)


def fit_sensitivity(phases, shifts, charges, harmonics=HARMONICS):
    """Least-squares Fourier fit of phase shift over charge at the kicks' places in the cycle."""
    phases, shifts = measure._pair(phases, shifts, ("kick phases", "phase shifts"))
    charges = measure._array(charges, "kick charges")
    if charges.size != phases.size or np.any(charges == 0):
        raise measure.MeasureError("every kick needs a charge that is not zero")
    if phases.size < 2 * harmonics + 3:
        raise measure.MeasureError(f"{phases.size} kicks cannot fit {harmonics} harmonics")
    orders = np.arange(harmonics + 1)
    basis = np.hstack([np.cos(np.outer(phases, orders)), np.sin(np.outer(phases, orders[1:]))])
    values = shifts / charges
    coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
    residual = values - basis @ coefficients
    scale = max(np.sqrt(np.mean(values ** 2)), 1e-300)
    return Sensitivity(coefficients[:harmonics + 1], np.concatenate([[0.0], coefficients[harmonics + 1:]]),
                       float(np.sqrt(np.mean(residual ** 2)) / scale))
