# =============================================================================
# coldstart.py  Loop model with the logic, from a cold start
# =============================================================================
import dataclasses
import re
import shutil
import subprocess

import numpy as np

from sim import deck, loopmodel, measure

BANDS = range(8)
OSDI = deck.ROOT / "build" / "model" / "bands.osdi"
RTL = sorted((deck.ROOT / "rtl").glob("*.sv"))
WRAPPER = deck.ROOT / "tb" / "cosim_top.sv"
BLOCKS = ("detector", "ratio_divider", "pumps", "vbp", "hold")
RATIO_CODES = {14: 0, 16: 1, 18: 2}

# PFD lock window threshold by process (design notes, section 6: hand runs of
# bench pfd_window.sp). It gates lock detection only, not the loop.
WINDOW = {"tt": 42.5e-12, "ss": 47.5e-12, "ff": 37.5e-12}

# the bias block's hold preset, its two resistors in parallel
HOLD_RESISTANCE = 1.5e3 * 2.0e3 / 3.5e3

REFERENCE_EDGE = 10e-12
RESET = 2e-9
FIRST_EDGE = 1e-9


# =============================================================================
# Band tuning
# =============================================================================

@dataclasses.dataclass
class Band:
    f0: float
    k1: float
    k2: float


def band_tuning(fits, centre):
    """Every band's tuning about centre, the window middle.

    A band that a ratio's gain run fitted keeps that fit, moved to the centre.
    Any other band takes its frequency at the centre from the band sweep and
    the relative slope of the nearest fitted band."""
    fitted = {}
    presets = None
    for fit in fits.values():
        move = centre - fit.vc0
        fitted[fit.band] = Band(fit.f0 + fit.kc1 * move + fit.kc2 * move ** 2, fit.kc1 + 2 * fit.kc2 * move, fit.kc2)
        presets = fit.presets
    if not fitted:
        raise measure.MeasureError("band tuning needs one fitted band or more")
    if presets is None or len(presets) != len(BANDS):
        raise measure.MeasureError(f"band tuning needs {len(BANDS)} band-sweep frequencies")
    if np.any(np.diff(presets) <= 0):
        raise measure.MeasureError("the band-sweep frequencies do not rise with the band code")
    tuning = []
    for band in BANDS:
        if band in fitted:
            tuning.append(fitted[band])
            continue
        nearest = fitted[min(fitted, key=lambda one: (abs(one - band), one))]
        scale = presets[band] / nearest.f0
        tuning.append(Band(float(presets[band]), nearest.k1 * scale, nearest.k2 * scale))
    return tuning


def band_frequency(tuning, band, vctrl, centre):
    one = tuning[band]
    return one.f0 + one.k1 * (vctrl - centre) + one.k2 * (vctrl - centre) ** 2


# =============================================================================
# Reference
# =============================================================================

def reference_edges(stop, period=1 / loopmodel.F_REF, first=FIRST_EDGE, gap=None, jitter=0.0, seed=1):
    """Rising-edge times of the reference up to stop.

    gap, a (start, end) pair, removes every edge inside it. jitter is the rms
    of a seeded, independent Gaussian shift of each edge."""
    if period <= 0 or stop <= first:
        raise measure.MeasureError("a reference needs a positive period and a stop after its first edge")
    edges = first + period * np.arange(int((stop - first) / period) + 1)
    if jitter:
        edges = edges + np.random.default_rng(seed).normal(0.0, jitter, edges.size)
    if gap is not None:
        edges = edges[(edges < gap[0]) | (edges > gap[1])]
    return edges


def reference_text(edges, period=1 / loopmodel.F_REF, edge=REFERENCE_EDGE):
    """A piecewise-linear source refin: a pulse of half a period at each rising edge, crossing 0.5 V there."""
    edges = measure._array(edges, "reference edges")
    if np.any(np.diff(edges) < period / 2 + 2 * edge) or edges[0] < edge:
        raise measure.MeasureError("reference edges closer than half a period, or before time zero")
    points = ["0 0"]
    for time in edges:
        rise, fall = time - edge / 2, time + period / 2 - edge / 2
        points.append(f"{rise:.6e} 0 {rise + edge:.6e} 1 {fall:.6e} 1 {fall + edge:.6e} 0")
    lines = ["Vref refin 0 pwl("]
    lines += [f"+ {point}" for point in points]
    lines.append("+ )")
    return "\n".join(lines) + "\n"


# =============================================================================
# Run folders
# =============================================================================

@dataclasses.dataclass
class Case:
    name: str
    ratio: int = 16
    stop: float = 4.0e-6
    override: int = -1
    wrong_releases: int = 0
    change_at: float = 0.0
    change_ratio: int = 16
    period: float = 1 / loopmodel.F_REF
    gap: tuple = None
    jitter: float = 0.0
    seed: int = 1
    stimulus: str = ""


def compile_logic(folder, case):
    """logic.vvp in the folder, the RTL with the case's bench settings; a compile error fails."""
    if not RTL:
        raise deck.RunError("no RTL in rtl/")
    settings = {"RESET_PS": round(RESET * 1e12), "RATIO": RATIO_CODES[case.ratio], "OVERRIDE_BAND": case.override,
                "WRONG_RELEASES": case.wrong_releases, "CHANGE_PS": round(case.change_at * 1e12),
                "CHANGE_RATIO": RATIO_CODES[case.change_ratio]}
    command = ["iverilog", "-g2012", "-s", "cosim_top", "-o", str(folder / "logic.vvp")]
    command += [f"-Pcosim_top.{name}={value}" for name, value in settings.items()]
    command += [str(path) for path in RTL] + [str(WRAPPER)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise deck.RunError(f"iverilog failed for {folder.name}: {(result.stderr or result.stdout).strip()}")


def params_text(corner, fit, tuning, centre, stop):
    vbp0 = fit.vbp0 + fit.gbuf * (centre - fit.vc0)
    values = {"vc0": centre, "vbp0": vbp0, "gbuf": fit.gbuf, "kbp": fit.kbp, "c1": fit.c1, "rz": fit.rz,
              "cbp": fit.cbp, "vpreset": centre, "rhold": HOLD_RESISTANCE * corner.res_scale,
              "treset": fit.treset, "tpfd": fit.tpfd, "tdiv": fit.tdiv, "tedge": fit.tedge,
              "twin": WINDOW[corner.process], "tstop": stop}
    for band, one in enumerate(tuning):
        values |= {f"f0_{band}": one.f0, f"k1_{band}": one.k1, f"k2_{band}": one.k2}
    return "".join(f".param {name}={value:.8g}\n" for name, value in values.items())


def prepare(corner, fits, case, tag=None):
    """A run folder of the cold-start deck for one case, with the logic compiled into it."""
    folder = corner.folder / (tag or f"cold_{case.name}")
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    if not OSDI.exists():
        raise deck.RunError(f"{OSDI} is missing: build it with make model")
    shutil.copy(OSDI, folder / "bands.osdi")
    # a ratio without a fit of its own takes the loop blocks of the nearest one
    fit = fits[min(fits, key=lambda ratio: (abs(ratio - case.ratio), ratio))]
    centre = corner.vdd / 2
    tuning = band_tuning(fits, centre)
    (folder / "params.spice").write_text(params_text(corner, fit, tuning, centre, case.stop))
    (folder / "step.spice").write_text(deck.step_text(deck.step_for("coldstart")))
    (folder / "tables.spice").write_text(loopmodel.tables_text(fit.pump1, fit.pump2))
    (folder / "blocks.spice").write_text("".join(f'.include "{deck.ROOT / "model" / name}.sp"\n'
                                                 for name in BLOCKS))
    edges = reference_edges(case.stop, case.period, gap=case.gap, jitter=case.jitter, seed=case.seed)
    (folder / "ref.spice").write_text(reference_text(edges, case.period))
    (folder / "stimulus.spice").write_text(case.stimulus or "* no disturbance\n")
    shutil.copy(deck.ROOT / "model" / "coldstart.sp", folder / "deck.sp")
    compile_logic(folder, case)
    return folder


# =============================================================================
# Readings
# =============================================================================

LINE = re.compile(r"(?m)^PHORX_(RESET|COUNT|FB|STATE|WRITE)\s+(.*)$")


@dataclasses.dataclass
class Record:
    reset: float
    counts: list
    fb: list
    states: list


def read_log(text):
    """The logic's observations from a cold-start log; a log without its reset line or with a garbled line fails."""
    reset, counts, fb, states = None, [], [], []
    for kind, rest in LINE.findall(text):
        fields = rest.split()
        try:
            if kind == "RESET":
                reset = float(fields[0]) * 1e-12
            elif kind == "COUNT":
                time, band, count, long = (float(fields[0]) * 1e-12, int(fields[1]), int(fields[2]), int(fields[3]))
                counts.append((time, band, count, bool(long)))
            elif kind == "FB":
                fb.append((float(fields[0]) * 1e-12, int(fields[1]), int(fields[2]), int(fields[3])))
            elif kind == "STATE":
                values = dict(zip(fields[1::2], (int(field) for field in fields[2::2])))
                if len(values) != 8:
                    raise ValueError
                states.append((float(fields[0]) * 1e-12, values))
        except (ValueError, IndexError):
            raise measure.MeasureError(f"garbled logic line: PHORX_{kind} {rest}") from None
    if reset is None:
        raise measure.MeasureError("the log holds no reset release of the logic")
    if not states:
        raise measure.MeasureError("the log holds no state of the logic")
    return Record(reset, counts, fb, states)


def signal_edges(record, name, level):
    """Times at which the named status output took the level, from the state lines."""
    times, last = [], None
    for time, values in record.states:
        if values[name] == level and last != level:
            times.append(time)
        last = values[name]
    return times


def lock_time(record):
    """Reset release to the first rise of locked, seconds; None where the logic never locked."""
    rises = [time for time in signal_edges(record, "locked", 1) if time >= record.reset]
    return rises[0] - record.reset if rises else None


def final_state(record):
    return record.states[-1][1]
