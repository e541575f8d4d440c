# =============================================================================
# transistor.py  Whole transistor loop: timing runs and a run started at a phase
# =============================================================================
import concurrent.futures
import dataclasses

import numpy as np

from sim import deck, loopmodel, measure, mismatch, operating, waves

F_REF = loopmodel.F_REF
SETTLED = 4.5e-9
# the timing run ends 0.2 ns after fb's first settled edge, which comes at most
# one fb period after SETTLED; it stops at TIMING_STOP if there is none
TIMING_STOP = 9.2e-9


# The twin source's pulse starts at 0.5 ns with a 20 ps ramp (loop.sp), and
# the hold ends this long before the first compared fb edge.
TWIN_START = 0.5e-9
SOURCE_RAMP = 20e-12
RELEASE_LEAD = 0.3e-9
LOCAL_WINDOW = 1.5e-9


@dataclasses.dataclass
class Timing:
    first_fb: float
    vctrl_release: float
    freq_release: float
    buffer_delay: float
    cpu: float


def prepare(corner, point, tag, seed=None, **run):
    """Folder of one run of the whole loop, with the PFD and pump draws of the seed if one is given."""
    params = operating.loop_params(corner, point, **run)
    folder = deck.prepare(corner, deck.ROOT / "benches" / "loop.sp", tag, params, core="xpll.xcore")
    if seed is not None:
        mismatch.apply(folder, seed)
    return folder


def local_frequency(corner, data, end, window=LOCAL_WINDOW):
    """ph0's frequency over an even number of periods ending at or before end, and vctrl's mean there.

    ph0 drives the divider, whose two states load it differently on
    alternate cycles, so the window holds an even number of periods."""
    ph0 = measure.crossings(data.time, data["ph0"], corner.vdd / 2, "rise")
    edges = ph0[(ph0 >= end - window) & (ph0 <= end)]
    periods = (edges.size - 1) // 2 * 2
    if periods < 2:
        raise measure.MeasureError(f"ph0 gave {edges.size} edges in the {window * 1e9:g} ns before {end * 1e9:.3f} ns")
    edges = edges[-periods - 1:]
    inside = (data.time >= edges[0]) & (data.time <= edges[-1])
    return periods / (edges[-1] - edges[0]), float(np.mean(data["xpll.vctrl"][inside]))


def timing_run(corner, point, vstart, tag, seed=None):
    """With the PFD held: fb's first settled rising edge, vctrl and the ring frequency where the loop run's
    hold would end, and the delay from a reference pulse's start to its buffered edge."""
    point = dataclasses.replace(point, vctrl=vstart)
    folder = prepare(corner, point, tag, seed, ref_delay=1e-6, stop=TIMING_STOP, hold_end=1e-6)
    # the run ends just after fb's first rise past SETTLED (loop.sp)
    with open(folder / "params.spice", "a") as stream:
        stream.write(deck.param_text({"tfirst": f"{SETTLED:.6e}"}))
    _, cpu = deck.ngspice(folder, minutes=30)
    data = waves.read_wrdata(folder / "loop.txt")
    half = corner.vdd / 2

    # the counter leaves its power-up state within its first cycle
    fb = measure.crossings(data.time, data["fb"], half, "rise")
    fb = fb[fb > SETTLED]
    if len(fb) < 1:
        raise deck.RunError("fb gave no settled edge in the timing run: the oscillator or the divider did not start")
    twin = measure.crossings(data.time, data["reftwin"], half, "rise")
    source = measure.crossings(data.time, data["twinsrc"], half, "rise")
    if len(twin) == 0 or len(source) == 0:
        raise deck.RunError("the reference buffer twin gave no edge")
    if abs(source[0] - TWIN_START - SOURCE_RAMP / 2) > 1e-12:
        raise deck.RunError(f"the twin source crosses half the supply at {source[0] * 1e12:.1f} ps, not where its pulse puts it")
    release = fb[0] - RELEASE_LEAD
    freq_release, _ = local_frequency(corner, data, release)
    vctrl_release = float(np.interp(release, data.time, data["xpll.vctrl"]))
    return Timing(fb[0], vctrl_release, freq_release, twin[0] - TWIN_START, cpu)


# Two timing runs, started this far either side of the lock point, bracket the
# start whose vctrl at the end of hold is the lock point: hold moves vctrl
# before the release (+1.3 mV at tt, -1.9 mV at ss, about +4 mV at ff, earlier
# timing runs), at about 0.8 of a change of the start. The start may lie up to
# EXTEND beyond the two.
BRACKET = 4e-3
EXTEND = 3e-3


def interpolate(low, high, start_low, start_high, locked):
    """The start whose vctrl at the end of hold is locked, and the timing there, from two timing runs."""
    gain = (high.vctrl_release - low.vctrl_release) / (start_high - start_low)
    if not 0.3 <= gain <= 1.5:
        raise measure.MeasureError(f"vctrl at the end of hold moved by {gain:.2f} of the start's change, "
                                   "outside 0.3 to 1.5")
    if abs(high.first_fb - low.first_fb) > 0.5 / F_REF:
        raise measure.MeasureError("the two timing runs found different first fb edges")
    start = start_low + (locked - low.vctrl_release) / gain
    if not min(start_low, start_high) - EXTEND <= start <= max(start_low, start_high) + EXTEND:
        raise measure.MeasureError(f"the start {start:.4f} V lies outside the timing runs' "
                                   f"{start_low:.4f} to {start_high:.4f} V")
    share = (start - start_low) / (start_high - start_low)
    between = lambda one, other: one + share * (other - one)  # noqa: E731
    timing = Timing(between(low.first_fb, high.first_fb), locked,
                    between(low.freq_release, high.freq_release), low.buffer_delay, low.cpu + high.cpu)
    return start, timing


def timing_pair(corner, point, seed=None):
    """Two timing runs side by side, started BRACKET either side of the fitted lock point (point.vctrl):
    (low run, high run, their starts)."""
    starts = (point.vctrl - BRACKET, point.vctrl + BRACKET)
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        low, high = pool.map(lambda pair: timing_run(corner, point, pair[0], pair[1], seed),
                             zip(starts, ("timing_low", "timing_high")))
    return low, high, starts


def lock_shift(charge, rz, kbp, kvco_ctrl):
    """Shift of the transistor loop's own lock vctrl from the fitted tuning's lock point. Pump 2's net charge a
    cycle at pump 1's zero-charge offset is a DC current into vbp's output resistance rz; vbp moves by
    charge F_REF rz, the ring by kbp times that, and vctrl makes it up through kvco_ctrl."""
    if kvco_ctrl == 0 or rz <= 0:
        raise measure.MeasureError(f"no lock shift from kvco_ctrl {kvco_ctrl:g} Hz/V and rz {rz:g} Ohm")
    return -kbp * charge * F_REF * rz / kvco_ctrl


def read_release_kick(text):
    """vctrl's step in volts when hold ends, from the release kick deck's log; a failed or missing measure fails."""
    found = deck.measures(text)
    if "release_kick_measure_failed" in found or "release_kick_uv" not in found:
        raise deck.RunError("the release kick bench gave no step of vctrl")
    kick = found["release_kick_uv"] * 1e-6
    if abs(kick) > 1e-3:
        raise deck.RunError(f"vctrl stepped {kick * 1e3:.3f} mV when hold ended, beyond 1 mV")
    return kick


def release_kick(corner, point, selects, seed):
    """(vctrl's step when hold ends, drawn offsets): the charge that the bias block's preset switches and the
    PFD leave on C1 as hold falls, from the blocks of the top with the seed's draws and no clocks."""
    sel0, sel1 = selects
    params = operating.band_params(point.band) | {"sel0": sel0, "sel1": sel1, "vstart": f"{point.vctrl:.6f}"}
    folder = deck.prepare(corner, deck.ROOT / "benches" / "release_kick.sp", "kick", params, core="")
    mismatch.apply(folder, seed)
    text, _ = deck.ngspice(folder, minutes=10)
    return read_release_kick(text), mismatch.drawn(text, mismatch.PUMP_PROBES)


def start_in_lock(corner, point, ratio, selects, seed, rz):
    """(start vctrl, timing, zero-charge offset, drawn offsets, lock shift) of a run started in lock.

    The pump bench of the seed gives the transistor PFD and pumps' zero-charge
    offset at the loop's bias, and pump 2's charge a cycle there, which moves
    the loop's own lock vctrl from the fitted point (lock_shift). Beside it,
    two timing runs bracket the start whose vctrl at the end of hold is that
    lock vctrl, and give the timing of a run from it by interpolation. When
    hold falls, its switches step vctrl (release_kick), so the run's vctrl at
    the end of hold is the lock vctrl less that step."""
    def blocks_of_seed():
        pumps = mismatch.pump_seeds(corner, point.band, point.vctrl, point.vbp, ratio, selects,
                                    seeds=[seed], workers=1, tag="pumpseed")
        return pumps, release_kick(corner, point, selects, seed)

    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        blocks_job = pool.submit(blocks_of_seed)
        low, high, starts = timing_pair(corner, point, seed)
        (offsets, draws, _, charges), (kick, kick_draws) = blocks_job.result()
    if list(kick_draws.values()) != list(draws[seed].values()):
        raise deck.RunError("the pump bench and the release kick bench drew different offsets for the same seed")
    shift = lock_shift(charges[seed], rz, point.kvco_vbp, point.kvco_ctrl)
    vstart, timing = interpolate(low, high, *starts, point.vctrl + shift - kick)
    return vstart, timing, offsets[seed], draws[seed], shift, kick


def counts_per_cycle(corner, data, fb):
    """Rising edges of ph0 between each pair of fb edges."""
    ph0 = measure.crossings(data.time, data["ph0"], corner.vdd / 2, "rise")
    return [int(np.count_nonzero((ph0 > first) & (ph0 <= second))) for first, second in zip(fb[:-1], fb[1:])]


@dataclasses.dataclass
class Run:
    offsets: np.ndarray
    counts: list
    data: waves.Waves
    ref: np.ndarray
    cpu: float


def run_from(corner, point, vstart, timing, start_offset, cycles, tag, seed=None, jump=0.0, jump_cycle=None):
    """The whole loop from vstart with fb start_offset behind ref at the first compared edge, for the given
    reference cycles; with a jump, the reference steps later by it from edge jump_cycle on."""
    ref_delay = timing.first_fb - start_offset - timing.buffer_delay
    stop = ref_delay + cycles / F_REF + 0.5e-9
    run = {"ref_delay": ref_delay, "stop": stop, "hold_end": timing.first_fb - RELEASE_LEAD}
    folder = prepare(corner, dataclasses.replace(point, vctrl=vstart), tag, seed, **run)
    if jump:
        # the jump falls in the second half of the cycle before, where both trains are low
        with open(folder / "params.spice", "a") as stream:
            stream.write(deck.param_text({"jump": f"{jump:.6e}", "tjump": f"{ref_delay + (jump_cycle - 0.25) / F_REF:.6e}"}))
    _, cpu = deck.ngspice(folder, minutes=120)
    data = waves.read_wrdata(folder / "loop.txt")
    half = corner.vdd / 2
    ref = measure.crossings(data.time, data["ref"], half, "rise")
    fb = measure.crossings(data.time, data["fb"], half, "rise")
    fb = fb[fb > timing.first_fb - 0.5 / F_REF]
    offsets = measure.pair_offsets(ref, fb)
    return Run(offsets, counts_per_cycle(corner, data, fb), data, ref, cpu)


def drawn(folder):
    """DELVTRAND of the probe devices as the whole loop drew them."""
    return mismatch.drawn((folder / "deck.log").read_text(errors="replace"),
                          ["n.xpll." + name[2:] for name in mismatch.PUMP_PROBES])
