# =============================================================================
# states.py  Order code of the eight forced ring states
# =============================================================================
import re

import numpy as np

from sim import deck, measure, operating, waves

# ring 1 and ring 2 positions from ring 0, degrees, named order first
STATES = [(60, 120), (60, 300), (240, 120), (240, 300), (120, 60), (120, 240), (300, 60), (300, 240)]

# sampler bits of one ring, order1 order0 for ring 1 and order3 order2 for ring 2
RING_BITS = {60: 0b01, 120: 0b00, 240: 0b10, 300: 0b11}

# ring 0 taps (phase numbers) whose rise frees ring 1 and ring 2 in each state
RELEASE_TAPS = [(0, 6), (0, 18), (12, 6), (12, 18), (3, 0), (3, 12), (15, 0), (15, 12)]

TOLERANCE_DEG = 15
WINDOW = 0.7e-9
TIMING = {"tgo": 0.3e-9, "tstop": 2.6e-9}
BAND = 3


def expected_code(ring1, ring2):
    return RING_BITS[ring2] << 2 | RING_BITS[ring1]


def nearest_state(ring1, ring2):
    """The stable state within the tolerance of both ring positions, or None."""
    def near(angle, target):
        return abs((angle - target + 180) % 360 - 180) <= TOLERANCE_DEG
    for state in STATES:
        if near(ring1, state[0]) and near(ring2, state[1]):
            return state
    return None


# =============================================================================
# Forcing release block
# =============================================================================

def force_text(ring1_tap, ring2_tap):
    """The forcing release block of one state, started by one of the core's own enables."""
    # A c180 edge that is already low when arm falls frees its ring at once, so the
    # c180 tap must lead the c270 tap by less than half a period.
    if (ring2_tap - ring1_tap) % 24 in range(1, 12):
        first, second, nets = ring1_tap, ring2_tap, "en1 en2"
    elif (ring1_tap - ring2_tap) % 24 in range(1, 12):
        first, second, nets = ring2_tap, ring1_tap, "en2 en1"
    else:
        raise ValueError(f"taps {ring1_tap} and {ring2_tap} are not less than half a period apart")
    taps = [first, second, (first + 12) % 24, first, (second + 12) % 24, second]
    inputs = " ".join(f"ph{tap}" for tap in taps)
    return f"xforce {start_net(second)} {inputs} fen0 {nets} forder0 forder1 forder2 forder3 vdd 0 release\n"


def start_net(c270_tap):
    """own1 (ph0 rise) or own2 (ph6 rise), whichever starts the forcing block clear of its arm edge."""
    # The arm master is dynamic. A start that lands just before the c270 tap falls
    # leaves it half charged, and both enables then creep up together. A start on
    # the very edge that closes the master is safe, since it comes after that edge.
    fall = (c270_tap + 12) % 24
    choices = {}
    for net, tap in (("own1", 0), ("own2", 6)):
        ahead = (fall - tap) % 24
        if ahead == 0:
            choices[net] = 6
        elif 8 <= ahead <= 22:
            choices[net] = abs(ahead - 15)
    if not choices:
        raise ValueError(f"no core enable starts the forcing block clear of tap {c270_tap}")
    return min(choices, key=choices.get)


def open_core():
    """The core with the ring 1 and 2 enables and its own release outputs as ports, made from the core netlist."""
    text = (deck.ROOT / "circuits" / "core.sp").read_text()
    text, heads = re.subn(r"(?m)^\.subckt\s+core\s", ".subckt opencore en1 en2 own1 own2 ", text)
    text, releases = re.subn(r"(?m)^(Xrel\s+go(?:\s+ph\d+){6}\s+en0\s+)en1\s+en2\b", r"\1own1 own2", text)
    text, ends = re.subn(r"(?m)^\.ends\s+core\b", ".ends opencore", text)
    if (heads, releases, ends) != (1, 1, 1):
        raise deck.RunError("the core netlist no longer has the release instance that the states bench opens")
    return text


# =============================================================================
# Reading one run
# =============================================================================

def ring_positions(data, vdd, start):
    """Mean positions of ph4 and ph8 after ph0, degrees, over ph0 periods from start."""
    edges = {name: measure.crossings(data.time, data[name], vdd / 2, "rise") for name in ("ph0", "ph4", "ph8")}
    ph0 = edges["ph0"][edges["ph0"] >= start]
    if len(ph0) < 2:
        raise measure.MeasureError(f"ph0 has {len(ph0)} rising edges after {start * 1e9:.3g} ns")
    period = float(np.mean(np.diff(ph0)))
    positions = []
    for name in ("ph4", "ph8"):
        angles = []
        for edge in ph0[:-1]:
            later = edges[name][(edges[name] >= edge) & (edges[name] < edge + period)]
            if len(later) != 1:
                raise measure.MeasureError(f"{name} has {len(later)} rising edges in the ph0 period at {edge * 1e9:.4g} ns")
            angles.append(360 * (later[0] - edge) / period)
        # mean on the circle, so 359 and 1 degrees give 0
        mean = np.angle(np.mean(np.exp(1j * np.radians(angles))), deg=True) % 360
        positions.append(float(mean))
    return positions[0], positions[1], period


def sampler_code(data, vdd, start):
    """order3..order0 as a number from their means after start; None when any bit sits between the levels."""
    code = 0
    inside = data.time >= start
    if np.count_nonzero(inside) < 2:
        raise measure.MeasureError(f"no samples after {start * 1e9:.3g} ns")
    for bit in range(4):
        level = float(np.mean(data[f"order{bit}"][inside])) / vdd
        if 0.25 < level < 0.75:
            return None
        code |= int(level > 0.5) << bit
    return code


def enable_peak(data, vdd):
    """Highest en1 or en2 voltage after each one's first rise through half the supply."""
    peaks = []
    for name in ("en1", "en2"):
        rises = measure.crossings(data.time, data[name], vdd / 2, "rise")
        if len(rises) == 0:
            raise measure.MeasureError(f"{name} never rose, the ring was not released")
        peaks.append(float(np.max(data[name][data.time >= rises[0]])))
    return max(peaks)


def read_state(data, vdd, state):
    """Figures of one forced state: landing positions, code and whether it decodes."""
    start = data.time[-1] - WINDOW
    ring1, ring2, period = ring_positions(data, vdd, start)
    code = sampler_code(data, vdd, start)
    landed = nearest_state(ring1, ring2)
    decoded = landed == state and code == expected_code(*state)
    return {"ring1_deg": ring1, "ring2_deg": ring2, "period_ps": period * 1e12, "code": code,
            "expected": expected_code(*state), "landed": landed, "decoded": decoded,
            "enable_peak_v": enable_peak(data, vdd)}


def count_decoded(results):
    """States that landed where forced and gave their own code, with all codes distinct."""
    if len(results) != len(STATES):
        raise measure.MeasureError(f"{len(results)} states read, {len(STATES)} are needed")
    codes = [result["code"] for result in results]
    repeated = {code for code in codes if code is not None and codes.count(code) > 1}
    return sum(1 for result in results if result["decoded"] and result["code"] not in repeated)


# =============================================================================
# Bench
# =============================================================================

def order_decode(corner, workers=2):
    """({figures}, CPU seconds) of the eight forced states on the core with its real bias, band 3 mid-window."""
    if len(RELEASE_TAPS) != len(STATES):
        raise deck.RunError("every state needs its release taps")
    core = open_core()
    params = operating.band_params(BAND) | {"vtune": f"{corner.vdd / 2:.4f}"}
    params |= {name: f"{value:.4e}" for name, value in TIMING.items()}
    folders = []
    for index, taps in enumerate(RELEASE_TAPS):
        folder = deck.prepare(corner, deck.ROOT / "benches" / "states.sp", f"state{index}", params)
        (folder / "opencore.spice").write_text(core)
        (folder / "state.spice").write_text(force_text(*taps))
        folders.append(folder)
    logs = deck.run_all(folders, workers)
    cpu = sum(seconds for _, seconds in logs.values())

    figures = {}
    results = []
    for index, (state, folder) in enumerate(zip(STATES, folders)):
        try:
            result = read_state(waves.read_wrdata(folder / "states.txt"), corner.vdd, state)
        except (waves.WaveError, measure.MeasureError) as error:
            raise deck.RunError(f"state {index} ({folder}): {error}") from None
        results.append(result)
        figures[f"state{index}_ring1_deg"] = result["ring1_deg"]
        figures[f"state{index}_ring2_deg"] = result["ring2_deg"]
        figures[f"state{index}_code"] = -1 if result["code"] is None else result["code"]
        figures[f"state{index}_expected_code"] = result["expected"]
    figures["order_states_decoded"] = count_decoded(results)
    figures["release_node_peak_v"] = max(result["enable_peak_v"] for result in results)
    return figures, cpu
