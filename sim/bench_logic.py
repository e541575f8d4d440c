# =============================================================================
# bench_logic.py  Logic inside the loop model and its reset test, bench logic
# =============================================================================
import dataclasses
import re
import subprocess
from pathlib import Path

import numpy as np

from sim import blocks, coldstart, deck, loopmodel, measure

RATIO = 16
PERIOD = 1 / loopmodel.F_REF
DISTURB = 2.2e-6
COUNT_TOLERANCE = 1
PERIOD_TOLERANCE = 0.01
PRESET_SETTLED = 150e-9
LOCK_OFFSET = 40e-12
JITTER = 3e-12
SWEEP_OFFSET = 25e-12
SWEEP_MARGIN = 1.2
WATCHDOG = 5
KICK = 6e-12
RESET_TEST = deck.ROOT / "tb" / "reset_test.sv"


# =============================================================================
# Checks
# =============================================================================

@dataclasses.dataclass
class Result:
    name: str
    checks: int = 0
    misses: list = dataclasses.field(default_factory=list)

    def check(self, passed, message):
        self.checks += 1
        if not passed:
            self.misses.append(message)
        return passed


class Model:
    """The fitted tuning that the logic bench holds each run against."""

    def __init__(self, corner, fits):
        self.centre = corner.vdd / 2
        self.tuning = coldstart.band_tuning(fits, self.centre)

    def preset(self, band):
        return coldstart.band_frequency(self.tuning, band, self.centre, self.centre)

    def expected_count(self, band, ratio, cycles, period=PERIOD):
        return cycles * self.preset(band) * period / ratio

    def nearest_bands(self, ratio, period=PERIOD, cycles=64):
        """The band nearest the target at the preset, with its neighbour where both lie within a count."""
        errors = [abs(self.expected_count(band, ratio, cycles, period) - cycles) for band in coldstart.BANDS]
        best = int(np.argmin(errors))
        return {band for band in coldstart.BANDS if errors[band] <= errors[best] + COUNT_TOLERANCE}


def ratio_at(record, time):
    """The ratio that the logic selected at time, from its state lines."""
    codes = {0: 14, 1: 16, 3: 18}
    selected = None
    for moment, values in record.states:
        if moment > time:
            break
        selected = codes.get(values["sel"])
    return selected


def check_counts(result, record, model, period):
    """Every search count within one count of its band's fitted frequency at the preset."""
    result.check(len(record.counts) > 0, "no search count was reported")
    for time, band, count, long in record.counts:
        ratio = ratio_at(record, time)
        cycles = 64 if long else 32
        expected = model.expected_count(band, ratio, cycles, period)
        result.check(abs(count - expected) <= COUNT_TOLERANCE,
                     f"band {band} counted {count} at {time * 1e6:.3f} us, its fitted frequency gives {expected:.2f}")


def check_fb_periods(result, record, model):
    """fb's period while held, once vctrl has reached the preset, against the selected ratio and the band's
    fitted frequency."""
    starts = sorted(set(coldstart.signal_edges(record, "hold", 1) + coldstart.signal_edges(record, "go", 1)))
    held = 0
    for (_, band, sel, hold), (second, band2, sel2, hold2), (third, band3, sel3, hold3) in zip(
            record.fb, record.fb[1:], record.fb[2:]):
        if not (hold and hold2 and hold3) or len({band, band2, band3}) > 1 or len({sel, sel2, sel3}) > 1:
            continue
        since = [start for start in starts if start <= second]
        if not since or second - since[-1] < PRESET_SETTLED:
            continue
        ratio = {0: 14, 1: 16, 3: 18}.get(sel)
        if not result.check(ratio is not None, f"sel {sel} selects no ratio at {third * 1e6:.3f} us"):
            continue
        expected = ratio / model.preset(band)
        held += 1
        result.check(abs((third - second) / expected - 1) < PERIOD_TOLERANCE,
                     f"fb period {1e12 * (third - second):.1f} ps in band {band} at N = {ratio}, "
                     f"{1e12 * expected:.1f} ps expected")
    result.check(held > 0, "no fb period was seen while held at the preset")


def fb_offsets(record, edges, start, end):
    """(time, fb minus nearest reference edge) for the fb edges from start to end."""
    found = []
    for time, *_ in record.fb:
        if start <= time <= end:
            nearest = edges[np.argmin(np.abs(edges - time))]
            found.append((time, time - nearest))
    return found


def check_lock_claim(result, record, edges):
    """At each rise of locked, the last 16 fb edges lie within the lock window of the reference."""
    for rise in coldstart.signal_edges(record, "locked", 1):
        offsets = [offset for time, offset in fb_offsets(record, edges, rise - 16 * PERIOD, rise)]
        result.check(len(offsets) >= 12 and max(abs(np.array(offsets))) < LOCK_OFFSET,
                     f"locked rose at {rise * 1e6:.3f} us with fb up to "
                     f"{1e12 * max(abs(np.array(offsets)), default=0):.0f} ps from the reference")


def locked_through(record, start, end):
    """1 when locked is high over the whole span."""
    level = 0
    for time, values in record.states:
        if time > end:
            break
        if time > start and values["locked"] == 0:
            return False
        level = values["locked"]
    return bool(level)


def ever(record, name, start=0.0, end=np.inf):
    return any(values[name] for time, values in record.states if start <= time <= end)


# =============================================================================
# Cases
# =============================================================================

def edge_period(model, band, ratio, count, cycles=64):
    """The reference period at which the band counts count in cycles reference cycles at the preset."""
    return count / (cycles * model.preset(band) / ratio)


def kick_text(charge, start, width=20e-9):
    return f"Ikick 0 vctrl pulse(0 {charge / width:.6e} {start:.6e} 1n 1n {width:.6e} 1)\n"


def sweep_text(current, start, end):
    middle = start + 0.2 * (end - start)
    return f"Isweep 0 vctrl pwl(0 0 {start:.6e} 0 {middle:.6e} {-current:.6e} {end:.6e} {current:.6e})\n"


def reach_counts(source=deck.ROOT / "rtl" / "pll_ctrl.sv"):
    """The edge bands' reach in final counts, as the logic sets it."""
    found = re.findall(r"parameter\s+int\s+REACH_COUNTS\s*=\s*(\d+)", Path(source).read_text())
    if len(found) != 1:
        raise measure.MeasureError(f"{source} sets REACH_COUNTS {len(found)} times, not once")
    return int(found[0])


def cases(model, fit):
    """Every case of the bench with its run settings."""
    current1, _ = fit.currents()
    sweep_current = SWEEP_MARGIN * SWEEP_OFFSET / PERIOD * current1
    reach = reach_counts()
    inside = edge_period(model, 7, RATIO, 64 - reach + 2)
    outside = edge_period(model, 7, RATIO, 64 - reach - 3)
    # outside every band: twice the reach beyond band 7's fitted frequency
    beyond = edge_period(model, 7, RATIO, 64 - 2 * reach)
    override = min(max(model.nearest_bands(RATIO)) + 1, 7)
    return [
        coldstart.Case("cold_n14", 14, stop=2.4e-6),
        coldstart.Case("cold_n16", 16, stop=2.4e-6),
        coldstart.Case("cold_n18", 18, stop=2.4e-6),
        coldstart.Case("override", RATIO, stop=2.0e-6, override=override),
        coldstart.Case("reference_loss", RATIO, stop=4.6e-6, gap=(DISTURB, DISTURB + 200e-9)),
        coldstart.Case("cycle_slip", RATIO, stop=4.6e-6, stimulus=kick_text(KICK, DISTURB)),
        coldstart.Case("ratio_change", RATIO, stop=4.6e-6, change_at=DISTURB, change_ratio=18),
        coldstart.Case("order_retry", RATIO, stop=3.0e-6, wrong_releases=2),
        coldstart.Case("order_failure", RATIO, stop=1.0e-6, wrong_releases=99),
        coldstart.Case("unreachable", RATIO, stop=2.0e-6, period=beyond),
        coldstart.Case("edge_inside", RATIO, stop=3.0e-6, period=inside),
        coldstart.Case("edge_outside", RATIO, stop=2.0e-6, period=outside),
        coldstart.Case("window_sweep", RATIO, stop=4.6e-6, jitter=JITTER, seed=7,
                       stimulus=sweep_text(sweep_current, DISTURB, 4.5e-6)),
    ]


def judge(case, record, model, edges):
    """The case's checks; returns its Result."""
    result = Result(case.name)
    failed, locked = ever(record, "failed"), coldstart.lock_time(record)
    if case.override < 0 and case.name != "order_failure":
        check_counts(result, record, model, case.period)
    check_fb_periods(result, record, model)
    check_lock_claim(result, record, edges)
    landing = model.nearest_bands(case.ratio, case.period)

    if case.name.startswith("cold_") or case.name in ("order_retry", "edge_inside"):
        result.check(locked is not None, "never locked")
        result.check(not failed, "raised search failed")
        result.check(coldstart.final_state(record)["band"] in landing,
                     f"ended in band {coldstart.final_state(record)['band']}, nearest {sorted(landing)}")
        result.check(locked_through(record, record.reset + (locked or case.stop), case.stop), "lost lock")
    if case.name == "override":
        band = coldstart.final_state(record)["band"]
        result.check(not record.counts, "searched although the band was overridden")
        result.check(band == case.override, f"ended in band {band}, {case.override} written")
        result.check(locked is not None, "never locked on the override band")
    if case.name == "order_retry":
        releases = len(coldstart.signal_edges(record, "go", 1))
        result.check(releases == case.wrong_releases + 1, f"{releases} releases for {case.wrong_releases} wrong codes")
    if case.name == "order_failure":
        result.check(ever(record, "badorder"), "order failed never raised")
        result.check(locked is None, "claimed lock with the rings in a wrong order")
    if case.name in ("unreachable", "edge_outside"):
        result.check(failed, "search failed never raised")
        result.check(locked is None, "claimed lock on a target that no band reaches")
    if case.name == "edge_inside":
        result.check(coldstart.final_state(record)["band"] == 7, "did not end in band 7")
    if case.name in ("reference_loss", "cycle_slip", "ratio_change"):
        result.check(locked is not None and record.reset + locked < DISTURB, "not locked before the disturbance")
        falls = [time for time in coldstart.signal_edges(record, "locked", 0) if time > DISTURB]
        result.check(bool(falls), "lock did not fall after the disturbance")
        result.check(ever(record, "locked", DISTURB + 0.5e-6, case.stop) and coldstart.final_state(record)["locked"],
                     "did not lock again")
    if case.name == "reference_loss":
        missing = edges[edges < DISTURB][-1] + PERIOD
        holds = [time for time in coldstart.signal_edges(record, "hold", 1) if time > missing]
        result.check(bool(holds) and holds[0] - missing < WATCHDOG * PERIOD,
                     f"hold not asserted within {WATCHDOG} cycles of the first missing reference edge")
        result.check(ever(record, "lol", DISTURB), "loss of lock not recorded")
    if case.name == "cycle_slip":
        result.check(ever(record, "lol", DISTURB), "loss of lock not recorded")
    if case.name == "ratio_change":
        result.check(ratio_at(record, case.stop) == 18, "the ratio did not change to 18")
    if case.name == "window_sweep":
        result.check(locked is not None and record.reset + locked < DISTURB, "not locked before the sweep")
        result.check(locked_through(record, DISTURB, case.stop), "lost lock during the sweep")
        offsets = [offset for _, offset in fb_offsets(record, edges, DISTURB + 0.5e-6, case.stop)]
        reach = (min(offsets, default=0), max(offsets, default=0))
        result.check(reach[0] < -0.8 * SWEEP_OFFSET and reach[1] > 0.8 * SWEEP_OFFSET,
                     f"fb swept only {1e12 * reach[0]:.1f} to {1e12 * reach[1]:.1f} ps about the reference")
        print(f"# window_sweep: fb from {1e12 * reach[0]:.1f} to {1e12 * reach[1]:.1f} ps about the reference")
    return result


# =============================================================================
# Reset test
# =============================================================================

def reset_unknowns(folder):
    """Outputs still unknown after reset, from the Icarus reset test; a missing or garbled answer fails."""
    image = folder / "reset_test.vvp"
    folder.mkdir(parents=True, exist_ok=True)
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(path) for path in coldstart.RTL]
                              + [str(RESET_TEST)], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise deck.RunError(f"the reset test does not compile: {(compiled.stderr or compiled.stdout).strip()}")
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder, timeout=300)
    (folder / "reset_test.log").write_text(ran.stdout + ran.stderr)
    return read_reset(ran.stdout, ran.returncode)


def read_reset(text, status=0):
    found = re.findall(r"(?m)^reset_unknowns = (\d+)\s*$", text)
    if status != 0 or len(found) != 1:
        raise measure.MeasureError(f"the reset test gave no single reset_unknowns line (exit {status})")
    return int(found[0])


# =============================================================================
# Bench
# =============================================================================

def main():
    corner = deck.corner_from_env()
    deck.use_step("model")
    started = deck.cpu_seconds()
    deck.figure("reset_unknowns", reset_unknowns(corner.folder / "reset_test"))

    fits = blocks.fit_loop(corner, [RATIO])
    model = Model(corner, fits)
    runs = cases(model, fits[RATIO])
    folders = {case.name: coldstart.prepare(corner, fits, case) for case in runs}
    done = deck.run_all(list(folders.values()), workers=4, keep_errors=True)

    results = []
    for case in runs:
        outcome = done[folders[case.name]]
        if isinstance(outcome, deck.RunError):
            result = Result(case.name)
            result.check(False, f"the run did not finish: {outcome}")
        else:
            try:
                record = coldstart.read_log(outcome[0])
                edges = coldstart.reference_edges(case.stop, case.period, gap=case.gap, jitter=case.jitter,
                                                  seed=case.seed)
                result = judge(case, record, model, edges)
            except measure.MeasureError as error:
                result = Result(case.name)
                result.check(False, str(error))
        results.append(result)
        verdict = "pass" if not result.misses else "FAIL: " + "; ".join(result.misses[:4])
        print(f"# case {case.name:<15} {result.checks:3d} checks  {verdict}", flush=True)

    deck.figure("cases", len(results))
    deck.figure("failures", sum(len(result.misses) for result in results))
    deck.figure("failed_cases", sum(1 for result in results if result.misses))
    deck.report_runs()
    deck.figure("max_step_ps", deck.STEP * 1e12)
    deck.figure("cpu_minutes", (deck.cpu_seconds() - started) / 60)


if __name__ == "__main__":
    deck.run_bench(main)
