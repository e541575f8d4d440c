# =============================================================================
# phasenoise.py  Kick and device-noise runs of the noise budget
# =============================================================================
import dataclasses
import re

import numpy as np

from sim import blocks, budget, coupled, deck, isf, loopmodel, measure, operating, waves

FIRST_KICK = 4.5e-9
CLEAN_START = 3.5e-9
SPACING = 2.0
KICKS = 40
SINGLE_KICKS = 24
HALF_KICKS = 8
CHARGE = 0.4e-15
GUARD = 0.6
SEED = 1
TAIL = 0.6e-9
POINTS = 16
LEVEL_STEP = 2e-3
SEGMENT = 1.5e-9
READ = 1.0e-9
REFERENCE_PAIR = 1
TRO_PAIRS = tuple(range(isf.PAIRS))
SINGLE_PAIRS = isf.RING_PAIRS[0]
CELLS_TRO = 12
CELLS_RING = 4
FREQS = np.logspace(6, 8, 21)

# cell terminals of the kicked cell, ring 0 cell 1
CELL_NETS = {"vinp": "xcore.o0p", "vinn": "xcore.o0n", "voutp": "xcore.o1p", "voutn": "xcore.o1n",
             "vcs": "xcore.xtro.cs1", "vbp": "vbp", "vbn": "vbn", "vbf0": "xcore.bf0", "vbf1": "xcore.bf1",
             "vbf2": "xcore.bf2", "vbn0": "xcore.bn0", "vbn1": "xcore.bn1", "vbn2": "xcore.bn2"}

# each device of the cell between the nodes it injects into
CELL_NODES = {"nin1": ("outn", "cs"), "nin2": ("outp", "cs"),
              "ntl": ("cs", "vss"), "ntl0": ("cs", "vss"), "ntl1": ("cs", "vss"), "ntl2": ("cs", "vss"),
              "ndn": ("outn", "vdd"), "ntn": ("outn", "vdd"), "nfn": ("outn", "vdd"),
              "nun0": ("outn", "vdd"), "nun1": ("outn", "vdd"), "nun2": ("outn", "vdd"),
              "ndp": ("outp", "vdd"), "ntp": ("outp", "vdd"), "nfp": ("outp", "vdd"),
              "nup0": ("outp", "vdd"), "nup1": ("outp", "vdd"), "nup2": ("outp", "vdd"),
              "ncn": ("outn", "vss"), "ncp": ("outp", "vss")}
CELL_GROUPS = {"input pair": ("nin1", "nin2"), "tail": ("ntl", "ntl0", "ntl1", "ntl2"),
               "load": ("ndn", "ntn", "nfn", "nun0", "nun1", "nun2", "ndp", "ntp", "nfp", "nup0", "nup1", "nup2",
                        "ncn", "ncp")}
CELL_SENSES = ("outn", "cs", "outp")

# devices of the vbp buffer and zero resistor inside the bias block
BUFFER = re.compile(r"^xbias\.(xrep\.|rz$)")

# The detector and divider have no noise run: their term is a bound of kT/C on
# each switching node of the path, turned into time by the edge's slope.
DETECTOR_NODE_CAP = 0.5e-15
DETECTOR_GATES = 10


# =============================================================================
# Noise tables
# =============================================================================

def read_noise(path, prefix="onoise_"):
    """{name: amplitude density over frequency} of a noise plot written with wrdata ... all.

    ngspice names some generators twice, so a repeated name adds in power.
    The frequency columns must agree with FREQS."""
    try:
        lines = path.read_text().splitlines()
    except OSError:
        raise measure.MeasureError(f"no noise table {path}") from None
    if len(lines) < 2:
        raise measure.MeasureError(f"the noise table {path} holds no rows")
    names = lines[0].split()
    try:
        rows = np.array([[float(value) for value in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise measure.MeasureError(f"the noise table {path} holds a value that is not a number") from None
    if rows.ndim != 2 or rows.shape[1] != len(names) or "frequency" not in names:
        raise measure.MeasureError(f"the noise table {path} has rows that do not match its {len(names)} names")
    if not np.all(np.isfinite(rows)) or np.any(rows[:, [i for i, n in enumerate(names) if n != "frequency"]] < 0):
        raise measure.MeasureError(f"the noise table {path} holds a negative or undefined density")
    for index, name in enumerate(names):
        if name == "frequency" and (rows.shape[0] != FREQS.size or not np.allclose(rows[:, index], FREQS, rtol=1e-6)):
            raise measure.MeasureError(f"the noise table {path} is not on the budget's frequencies")
    power = {}
    for index, name in enumerate(names):
        if name.startswith(prefix):
            power[name[len(prefix):]] = power.get(name[len(prefix):], 0.0) + rows[:, index] ** 2
    if "spectrum" not in power:
        raise measure.MeasureError(f"the noise table {path} has no total output noise")
    return {name: np.sqrt(value) for name, value in power.items()}


def device_noise(table, device):
    """(white, flicker) power densities of one device of a table, where ngspice names
    a MOSFET n.<path> and a resistor r.<path>."""
    for kind in ("n.", "r."):
        if kind + device in table:
            total = table[kind + device] ** 2
            flicker = table.get(kind + device + "_1overf", np.zeros_like(total)) ** 2
            return np.maximum(total - flicker, 0.0), flicker
    raise measure.MeasureError(f"the noise table has no device {device}")


def devices(table, under):
    """Names of the devices of a table below a hierarchy prefix, without generators."""
    names = set()
    for name in table:
        match = re.match(rf"^[nr]\.({re.escape(under)}\S*)$", name)
        if match and "_" not in match.group(1).rsplit(".", 1)[-1]:
            names.add(match.group(1))
    return sorted(names)


# =============================================================================
# Bias levels and frequency noise of the bias block
# =============================================================================

def prepare_bias(corner, fit, tag, kbp=-7e9, kbn=-10e9):
    params = operating.band_params(fit.band) | {"vtune": f"{fit.vstart:.5f}", "kbp": f"{kbp / 1e9:.6g}",
                                                "kbn": f"{kbn / 1e9:.6g}"}
    return deck.prepare(corner, deck.ROOT / "benches" / "bias_fm.sp", tag, params, settled_vmid=False)


def echoed(text, name):
    match = re.search(rf"(?m)^{name} = ([-+0-9.eE]+)\s*$", text)
    if not match:
        raise measure.MeasureError(f"the run printed no {name}")
    return float(match.group(1))


def bias_levels(log):
    return echoed(log, "bias_vbp"), echoed(log, "bias_vbn")


@dataclasses.dataclass
class Bias:
    """Ring frequency noise (Hz^2/Hz) of the bias block, in all and from the vbp buffer and zero resistor,
    and the noise on vbp alone (V^2/Hz)."""
    frequency: np.ndarray
    buffer: np.ndarray
    vbp: np.ndarray


def read_bias(folder):
    table = read_noise(folder / "bias_fm.txt")
    vbp = read_noise(folder / "bias_vbp.txt")["spectrum"] ** 2
    # fm is in GHz, so every density scales by 1e18 to Hz^2/Hz
    buffer = sum(sum(device_noise(table, device)) for device in devices(table, "xbias.") if BUFFER.match(device))
    if np.isscalar(buffer):
        raise measure.MeasureError("the bias noise table holds no vbp buffer device")
    return Bias(table["spectrum"] ** 2 * 1e18, buffer * 1e18, vbp)


# =============================================================================
# Kick runs
# =============================================================================

@dataclasses.dataclass
class KickPlan:
    tag: str
    kicks: list
    pairs: tuple
    single: bool
    stop: float
    level_steps: tuple = None


def plans(period):
    """The triple-ring run, its first kicks at half charge with the level steps after them, and
    the single-ring run (coupling capacitors left out)."""
    charges = {"out": CHARGE, "cs": CHARGE}
    tro = isf.schedule(KICKS, FIRST_KICK, period, SPACING, charges, SEED)
    half = isf.halved(tro, HALF_KICKS)
    single = isf.schedule(SINGLE_KICKS, FIRST_KICK, period, SPACING, charges, SEED + 1)
    level_bp = FIRST_KICK + HALF_KICKS * SPACING * period + SEGMENT
    level_bn = level_bp + SEGMENT
    return {"tro": KickPlan("kick_tro", tro, TRO_PAIRS, False, tro[-1].time + TAIL),
            "half": KickPlan("kick_half", half, TRO_PAIRS, False, level_bn + SEGMENT, (level_bp, level_bn)),
            "single": KickPlan("kick_single", single, SINGLE_PAIRS, True, single[-1].time + TAIL)}


def prepare_kicks(corner, fit, levels, plan):
    vbp, vbn = levels
    params = operating.band_params(fit.band) | {"vbp": f"{vbp:.6f}", "vbn": f"{vbn:.6f}", "tstop": f"{plan.stop:.6e}",
                                                "single": int(plan.single)}
    if plan.level_steps:
        params |= {"tbp": f"{plan.level_steps[0]:.6e}", "tbn": f"{plan.level_steps[1]:.6e}",
                   "dbp": f"{LEVEL_STEP:.6g}", "dbn": f"{LEVEL_STEP:.6g}"}
    folder = deck.prepare(corner, deck.ROOT / "benches" / "kick.sp", plan.tag, params,
                          step=deck.step_for("kick"), settled_vmid=False)
    (folder / "kicks.spice").write_text(isf.kicks_text(plan.kicks))
    return folder


@dataclasses.dataclass
class Kicked:
    period: float
    phases: np.ndarray
    shifts: np.ndarray
    residual: float
    sensitivities: dict


def kick_response(data, plan, period, before=None):
    """Period, each kick's place and phase shift (rad), and h of each node, from one kick run.
    period is the nominal one, which sets the guard after each kick."""
    crossings = []
    for pair in plan.pairs:
        for times in isf.pair_crossings(data, pair):
            crossings.append(times if before is None else times[times < before])
    times = np.array([kick.time for kick in plan.kicks])
    period, shifts, residual = isf.kick_shifts(crossings, times, CLEAN_START, GUARD * period)
    reference = isf.pair_crossings(data, REFERENCE_PAIR)[0]
    phases = isf.kick_phases(reference, times, period)
    turned = -2 * np.pi * shifts / period
    sensitivities = {}
    if len(plan.kicks) >= 2 * (2 * isf.HARMONICS + 3):
        for node in isf.NODES:
            chosen = np.array([kick.node == node for kick in plan.kicks])
            charges = np.array([kick.charge for kick in plan.kicks])[chosen]
            sensitivities[node] = isf.fit_sensitivity(phases[chosen], turned[chosen], charges)
    return Kicked(period, phases, turned, residual, sensitivities)


def linearity_pct(full, half):
    """rms of the full-charge shifts less twice the half-charge ones, over the rms of the full ones."""
    count = half.shifts.size
    difference = full.shifts[:count] - 2 * half.shifts
    return float(100 * np.sqrt(np.mean(difference ** 2) / np.mean(full.shifts[:count] ** 2)))


def window_frequency(data, end, span=READ):
    rises = isf.pair_crossings(data, REFERENCE_PAIR)[0]
    inside = rises[(rises >= end - span) & (rises < end)]
    if inside.size < 3:
        raise measure.MeasureError(f"fewer than three crossings before {end * 1e9:.3f} ns")
    return float(1 / np.polyfit(np.arange(inside.size), inside, 1)[0])


def level_gains(data, plan):
    """(kbp, kbn) in Hz/V of the rings with the other level held, from the level steps."""
    level_bp, level_bn = plan.level_steps
    base = window_frequency(data, level_bp)
    return ((window_frequency(data, level_bn) - base) / LEVEL_STEP,
            (window_frequency(data, plan.stop) - base) / LEVEL_STEP)


# =============================================================================
# Cell noise along the cycle
# =============================================================================

def clean_cycle(data, period):
    """Start of the last whole period of the reference output before the first kick."""
    rises = isf.pair_crossings(data, REFERENCE_PAIR)[0]
    rises = rises[(rises >= CLEAN_START) & (rises + period < FIRST_KICK - 0.1 * period)]
    if rises.size == 0:
        raise measure.MeasureError("no whole clean period before the first kick")
    return float(rises[-1])


def bias_points(data, period, start, points=POINTS):
    """Held levels of every terminal of the kicked cell at points spread over one period."""
    found = []
    for index in range(points):
        time = start + index * period / points
        values = {name: float(np.interp(time, data.time, data[net])) for name, net in CELL_NETS.items()}
        found.append((2 * np.pi * index / points, values))
    return found


def prepare_cells(corner, points, tag):
    folders = []
    for index, (_, values) in enumerate(points):
        params = {name: f"{value:.6f}" for name, value in values.items()} | {"vbf": "0"}
        folders.append(deck.prepare(corner, deck.ROOT / "benches" / "cell_noise.sp", f"{tag}_{index:02d}", params,
                                    settled_vmid=False))
    return folders


def read_cell(folder, phase):
    """One bias point: each device's white and flicker current density (A^2/Hz), the largest of
    the three senses, since a device between two sensed nodes shows in both alike."""
    tables = [read_noise(folder / f"cell_noise_{sense}.txt") for sense in CELL_SENSES]
    white, flicker = {}, {}
    for device in CELL_NODES:
        pairs = [device_noise(table, f"xc.{device}") for table in tables]
        white[device] = np.max([pair[0] for pair in pairs], axis=0)
        flicker[device] = np.max([pair[1] for pair in pairs], axis=0)
    return budget.BiasPoint(phase, white, flicker)


def oscillator_phase(sensitivities, points, cells):
    """{group: free-running phase density} of all cells of the rings, each cell alike."""
    diffusion = budget.cell_diffusion(sensitivities, points, CELL_NODES, CELL_GROUPS)
    return {group: cells * budget.phase_from_diffusion(FREQS, value) for group, value in diffusion.items()}


# =============================================================================
# Converter and pumps
# =============================================================================

def crossing_level(data, time):
    """(common mode, differential slope in V/s) of the reference output at a crossing."""
    plus, minus = (data[f"xcore.o{REFERENCE_PAIR}{side}"] for side in "pn")
    slope = np.gradient(plus - minus, data.time)
    return (float(np.interp(time, data.time, (plus + minus) / 2)), float(np.interp(time, data.time, slope)))


def prepare_converter(corner, vcm, tag):
    return deck.prepare(corner, deck.ROOT / "benches" / "c2c_noise.sp", tag, {"vcm": f"{vcm:.6f}"},
                        settled_vmid=False)


def converter_phase(folder, log, carrier, slope):
    """Phase density of one converter output: broadband rms at its input once a cycle, and its
    low-frequency excess over the top of the band as flicker."""
    density = read_noise(folder / "c2c_noise.txt", prefix="inoise_")["spectrum"] ** 2
    rms = echoed(log, "vin_rms")
    return budget.converter_phase(FREQS, carrier, rms, np.maximum(density - density[-1], 0.0), slope), rms


def prepare_pumps(corner, fit, tag):
    sel0, sel1 = blocks.SELECTS[fit.ratio]
    vbp = fit.vbp0 + fit.gbuf * (fit.vstart - fit.vc0)
    params = operating.band_params(fit.band) | {"sel0": sel0, "sel1": sel1, "vloop": f"{fit.vstart:.5f}",
                                                "vbpout": f"{vbp:.5f}"}
    return deck.prepare(corner, deck.ROOT / "benches" / "pump_noise.sp", tag, params, settled_vmid=False)


def pump_currents(folder, fit):
    """Current densities (A^2/Hz) of both pumps, each weighted by its on-time over the reference period."""
    duty = fit.treset * loopmodel.F_REF
    if not 0 < duty < 0.5:
        raise measure.MeasureError(f"the pumps' on-time {fit.treset * 1e12:.1f} ps gives no duty to weight by")
    return tuple(duty * read_noise(folder / f"pump{index}_noise.txt")["spectrum"] ** 2 for index in (1, 2))


# =============================================================================
# Budget at a corner
# =============================================================================

@dataclasses.dataclass
class Result:
    sources: list
    total: float
    tro: dict
    single: dict
    kicked: dict
    gains: tuple
    linearity: float
    bias: Bias
    buffer: budget.Source
    converter_rms: float
    slope: float
    detector_jitter: float
    coupling: dict
    cpu: float


def prepare_kick_runs(corner, fit, levels):
    return {name: prepare_kicks(corner, fit, levels, plan)
            for name, plan in plans(1 / (fit.ratio * loopmodel.F_REF)).items()}


def finish(corner, fit, kick_folders, kick_logs, workers=4):
    """Cell, converter, bias and pump noise runs after the kick runs, and the shaped budget."""
    carrier = fit.ratio * loopmodel.F_REF
    schedule = plans(1 / carrier)
    data = {name: waves.read_wrdata(folder / "kick.txt") for name, folder in kick_folders.items()}
    kicked = {name: kick_response(data[name], schedule[name], 1 / carrier) for name in ("tro", "single")}
    kicked["half"] = kick_response(data["half"], schedule["half"], 1 / carrier, before=schedule["half"].level_steps[0])
    gains = level_gains(data["half"], schedule["half"])
    linearity = linearity_pct(kicked["tro"], kicked["half"])

    # device noise along a clean cycle of each run, the converter at the crossing, bias and pumps
    starts = {name: clean_cycle(data[name], kicked[name].period) for name in ("tro", "single")}
    points = {name: bias_points(data[name], kicked[name].period, starts[name]) for name in starts}
    cell_folders = {name: prepare_cells(corner, points[name], f"cells_{name}") for name in points}
    vcm, slope = crossing_level(data["tro"], starts["tro"])
    converter_folder = prepare_converter(corner, vcm, "converter_noise")
    bias_folder = prepare_bias(corner, fit, "bias_noise", *gains)
    pump_folder = prepare_pumps(corner, fit, "pump_noise")
    folders = [folder for group in cell_folders.values() for folder in group]
    logs = deck.run_all(folders + [converter_folder, bias_folder, pump_folder], workers=workers)
    cells = {name: [read_cell(folder, phase) for folder, (phase, _) in zip(cell_folders[name], points[name])]
             for name in cell_folders}

    tro = oscillator_phase(kicked["tro"].sensitivities, cells["tro"], CELLS_TRO)
    single = oscillator_phase(kicked["single"].sensitivities, cells["single"], CELLS_RING)
    converter, converter_rms = converter_phase(converter_folder, logs[converter_folder][0], carrier, slope)
    bias = read_bias(bias_folder)
    pump1, pump2 = pump_currents(pump_folder, fit)
    detector, detector_jitter = budget.detector_bound(corner.temp, DETECTOR_NODE_CAP, DETECTOR_GATES, fit.tedge,
                                                      corner.vdd)
    sources = budget.shaped_sources(FREQS, fit, carrier, tro, budget.frequency_noise_phase(FREQS, bias.frequency),
                                    converter, pump1, pump2, detector)
    error = budget.loop_transfers(FREQS, fit)[0]
    shaped = np.abs(error) ** 2 * budget.frequency_noise_phase(FREQS, bias.buffer)
    buffer = budget.Source("replica cell and Rz, part of the bias", shaped,
                           budget.integrated_jitter(FREQS, shaped, carrier))

    tail = float(np.mean([tail_current(logs[folder][0]) for folder in cell_folders["tro"]]))
    coupling = coupled_figures(data["tro"], kicked["tro"].period, starts["tro"], kick_logs[kick_folders["tro"]][0],
                               tail)
    cpu = sum(log[1] for log in logs.values())
    return Result(sources, budget.total_jitter(sources), tro, single, kicked, gains, linearity, bias, buffer,
                  converter_rms, slope, detector_jitter, coupling, cpu)


def coupled_figures(data, period, start, log, tail):
    """M, gate-to-source delay and the reference paper's coupled-ring gains at the project's values."""
    inside = (data.time >= start) & (data.time <= start + 4 * period)
    time = data.time[inside]
    gate = data["xcore.o0p"][inside] - data["xcore.o0n"][inside]
    source = data["xcore.xtro.cs1"][inside]
    theta = coupled.gate_to_source_delay(time, gate, source, period)
    omega = 2 * np.pi / period
    second = 2 * abs(np.trapezoid(source * np.exp(-2j * omega * time), time)) / (time[-1] - time[0])
    cc = echoed(log, "coupling_cap")
    m = coupled.coupling_m(cc, 1 / period, second, tail)
    return {"m": m, "theta": theta, "amplitude": second, "tail": tail, "cc": cc,
            "paper_tro_db": coupled.coupling_gain_db(m, theta, 3, carrier=1 / period)}


def tail_current(log):
    """Tail current of the held cell, its four tail devices together, from the bias point's log."""
    names = [f"@n.xc.{device}[ids]" for device in CELL_GROUPS["tail"]]
    return sum(echoed(log, re.escape(name)) for name in names)
