# =============================================================================
# bench_loop.py  Transistor loop from a phase step, bench loop
# =============================================================================
import sys

from sim import deck, measure, operating, waves

F_REF = 250e6
RATIO = 16
STEP = 40e-12
CYCLES = 40
HOLD = 15
SETTLED = 4.5e-9


def timing_run(corner, point):
    """fb's first settled rising edge with the PFD held, and the reference buffer's delay."""
    params = operating.loop_params(corner, point, ref_delay=1e-6, stop=11e-9, hold_end=1e-6)
    folder = deck.prepare(corner, deck.ROOT / "benches" / "loop.sp", "timing", params)
    _, cpu = deck.ngspice(folder, minutes=20)
    data = waves.read_wrdata(folder / "loop.txt")
    half = corner.vdd / 2
    fb = measure.crossings(data.time, data["fb"], half, "rise")
    # the counter leaves its power-up state within its first cycle
    fb = fb[fb > SETTLED]
    if len(fb) == 0:
        raise deck.RunError("fb gave no edge after the start in the timing run: the oscillator or the divider did not start")
    twin = measure.crossings(data.time, data["reftwin"], half, "rise")
    source = measure.crossings(data.time, data["twinsrc"], half, "rise")
    if len(twin) == 0 or len(source) == 0:
        raise deck.RunError("the reference buffer twin gave no edge")
    return fb[0], twin[0] - source[0], cpu


def main():
    corner = deck.corner_from_env()
    started = deck.cpu_seconds()
    point, cpu = operating.find(corner, target=F_REF * RATIO)
    first_fb, buffer_delay, cpu_timing = timing_run(corner, point)

    # closed loop from the phase step
    ref_delay = first_fb - STEP - buffer_delay
    stop = ref_delay + CYCLES / F_REF + 0.5e-9
    # hold keeps the PFD in reset until just before the first compared edge
    params = operating.loop_params(corner, point, ref_delay=ref_delay, stop=stop, hold_end=first_fb - 0.3e-9)
    folder = deck.prepare(corner, deck.ROOT / "benches" / "loop.sp", "loop", params)
    _, cpu_loop = deck.ngspice(folder, minutes=40)
    data = waves.read_wrdata(folder / "loop.txt")

    half = corner.vdd / 2
    ref = measure.crossings(data.time, data["ref"], half, "rise")
    fb = measure.crossings(data.time, data["fb"], half, "rise")
    offsets = measure.pair_offsets(ref, fb)
    locked, static_error = measure.lock_state(offsets, hold=HOLD)
    window = (ref[-HOLD - 1], ref[-1])
    ripple = measure.tone_amplitude(data.time, data["xpll.vbp"], F_REF, *window)
    spur = measure.spur_dbc(ripple, abs(point.kvco_vbp), F_REF)
    power = measure.average_power(data.time, data["i(vdd)"], corner.vdd, *window)

    for cycle, offset in enumerate(offsets):
        print(f"# cycle {cycle:2d}  offset {offset * 1e12:8.2f} ps")
    deck.figure("band", point.band)
    deck.figure("vctrl_start_v", point.vctrl)
    deck.figure("kvco_vbp_ghz_per_v", point.kvco_vbp / 1e9)
    deck.figure("first_offset_ps", offsets[0] * 1e12)
    deck.figure("locked", int(locked))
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
