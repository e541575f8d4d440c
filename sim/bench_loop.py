# =============================================================================
# bench_loop.py  Transistor loop from a phase step, bench loop
# =============================================================================
import dataclasses

import numpy as np

from sim import deck, gains, measure, operating, waves

F_REF = 250e6
RATIO = 16
STEP = 40e-12
CYCLES = 40
HOLD = 15
SETTLED = 4.5e-9
TIMING_STOP = 16e-9


@dataclasses.dataclass
class Timing:
    first_fb: float
    freq: float
    drift_mean: float
    drift_edge: float
    buffer_delay: float
    cpu: float


def timing_run(corner, point, vstart, tag):
    """With the PFD held: fb's first settled rising edge, fb's frequency, vctrl at the edge, and the buffer delay."""
    point = dataclasses.replace(point, vctrl=vstart)
    params = operating.loop_params(corner, point, ref_delay=1e-6, stop=TIMING_STOP, hold_end=1e-6)
    folder = deck.prepare(corner, deck.ROOT / "benches" / "loop.sp", tag, params, core="xpll.xcore")
    _, cpu = deck.ngspice(folder, minutes=20)
    data = waves.read_wrdata(folder / "loop.txt")
    half = corner.vdd / 2

    # the counter leaves its power-up state within its first cycle
    fb = measure.crossings(data.time, data["fb"], half, "rise")
    fb = fb[fb > SETTLED]
    if len(fb) < 3:
        raise deck.RunError(f"fb gave {len(fb)} settled edges in the timing run: the oscillator or the divider did not start")
    twin = measure.crossings(data.time, data["reftwin"], half, "rise")
    source = measure.crossings(data.time, data["twinsrc"], half, "rise")
    if len(twin) == 0 or len(source) == 0:
        raise deck.RunError("the reference buffer twin gave no edge")
    inside = (data.time >= fb[0]) & (data.time <= fb[-1])
    vctrl_mean = float(np.mean(data["xpll.vctrl"][inside]))
    vctrl_edge = float(np.interp(fb[0], data.time, data["xpll.vctrl"]))
    return Timing(fb[0], measure.frequency(fb) * RATIO, vctrl_mean - vstart, vctrl_edge - vstart, twin[0] - source[0], cpu)


def start_point(corner, point):
    """The start vctrl that puts the oscillator on target when hold ends, corrected once from a timing run."""
    vstart, cpu = point.vctrl, 0
    for attempt in range(1):
        timing = timing_run(corner, point, vstart, f"timing{attempt}")
        cpu += timing.cpu
        # hold pulls vctrl toward its preset until it ends, by the same amount in the loop run
        wanted = vstart + timing.drift_mean + (F_REF * RATIO - timing.freq) / point.kvco_ctrl
        vstart = wanted - timing.drift_edge
    return vstart, timing_run(corner, point, vstart, "timing"), cpu


def main():
    corner = deck.corner_from_env()
    started = deck.cpu_seconds()
    low, high = operating.window(corner)
    centres, _ = gains.band_sweep(corner, (low + high) / 2)
    point, cpu = operating.find(corner, F_REF * RATIO, centres)
    vstart, timing, cpu_timing = start_point(corner, point)

    # closed loop from the phase step
    ref_delay = timing.first_fb - STEP - timing.buffer_delay
    stop = ref_delay + CYCLES / F_REF + 0.5e-9
    # hold keeps the PFD in reset until just before the first compared edge
    point = dataclasses.replace(point, vctrl=vstart)
    params = operating.loop_params(corner, point, ref_delay=ref_delay, stop=stop, hold_end=timing.first_fb - 0.3e-9)
    folder = deck.prepare(corner, deck.ROOT / "benches" / "loop.sp", "loop", params, core="xpll.xcore")
    _, cpu_loop = deck.ngspice(folder, minutes=60)
    data = waves.read_wrdata(folder / "loop.txt")

    half = corner.vdd / 2
    ref = measure.crossings(data.time, data["ref"], half, "rise")
    fb = measure.crossings(data.time, data["fb"], half, "rise")
    offsets = measure.pair_offsets(ref, fb)
    locked, static_error, slope = measure.lock_state(offsets, hold=HOLD)
    window = (ref[-HOLD - 1], ref[-1])
    ripple = measure.tone_amplitude(data.time, data["xpll.vbp"], F_REF, *window)
    spur = measure.spur_dbc(ripple, abs(point.kvco_vbp), F_REF)
    power = measure.average_power(data.time, data["i(vdd)"], corner.vdd, *window)

    for cycle, offset in enumerate(offsets):
        print(f"# cycle {cycle:2d}  offset {offset * 1e12:8.2f} ps")
    deck.figure("band", point.band)
    deck.figure("vctrl_start_v", point.vctrl)
    deck.figure("start_error_mhz", (timing.freq - F_REF * RATIO) / 1e6)
    deck.figure("kvco_vbp_ghz_per_v", point.kvco_vbp / 1e9)
    deck.figure("first_offset_ps", offsets[0] * 1e12)
    deck.figure("locked", int(locked))
    deck.figure("offset_slope_ps_per_cycle", abs(slope) * 1e12)
    deck.figure("static_phase_error_ps", static_error * 1e12)
    deck.figure("ripple_vbp_mv", ripple * 1e3)
    deck.figure("ref_spur_dbc", spur)
    deck.figure("power_mw", power * 1e3)
    deck.figure("cpu_minutes_loop", cpu_loop / 60)
    deck.figure("cpu_minutes", (deck.cpu_seconds() - started) / 60)


if __name__ == "__main__":
    try:
        main()
    except (deck.RunError, waves.WaveError, measure.MeasureError) as error:
        deck.fail(str(error))
