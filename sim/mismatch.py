# =============================================================================
# mismatch.py  Seeded threshold offsets and the worst seed of the PFD and pumps
# =============================================================================
import math
import re

from sim import deck, measure, operating

# The kit has no mismatch models: every device draws DELVTRAND from a
# normal distribution of sigma / sqrt(nfin) when the netlist is read.
SIGMA = 0.015
SEEDS = range(1, 9)
PUMP_BLOCKS = frozenset({"pfd", "cp"})
PUMP_PROBES = ("n.xcp.nref", "n.xpfd.nrqp")
DEVICE = re.compile(r"^(N\S*\s[^$]*?\bnfin=(\d+)\b[^$]*?)(\s*(\$.*)?)$", re.I)


def with_mismatch(text, blocks=None, sigma=SIGMA):
    """Text with a DELVTRAND draw of sigma/sqrt(nfin) on every device line, in every subcircuit or only those named."""
    lines, inside = [], None
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = words[1].lower()
        elif words and words[0].lower() == ".ends":
            inside = None
        if (match := DEVICE.match(line)) and (blocks is None or inside in blocks):
            if "delvtrand" in line.lower():
                raise deck.RunError(f"device line already carries a threshold offset: {line.strip()}")
            draw = f" delvtrand={{agauss(0, {sigma:g}/sqrt({match.group(2)}), 1)}}"
            line = match.group(1) + draw + match.group(3)
        elif line.lstrip()[:1].upper() == "N" and (blocks is None or inside in blocks):
            raise deck.RunError(f"device line without a plain fin count: {line.strip()}")
        lines.append(line)
    return "\n".join(lines) + "\n"


def apply(folder, seed, blocks=PUMP_BLOCKS):
    """Give a prepared run folder the seed and its leaf cells the draws of the named blocks.

    The first seed option of a deck wins, so the deck includes seed.spice
    ahead of its header. The draws follow the order in which the devices are
    expanded, which is the PFD then the pumps in every deck that holds them."""
    (folder / "seed.spice").write_text(f".option seed={seed}\n")
    cells = folder / "cells.spice"
    cells.write_text(with_mismatch(cells.read_text(), blocks))


def drawn(text, devices):
    """{device: volts} of the DELVTRAND values that a deck printed, for the devices named."""
    found = {}
    for device in devices:
        match = re.search(rf"(?im)^@{re.escape(device)}\[delvtrand\]\s*=\s*([-+0-9.eE]+)\s*$", text)
        if not match:
            raise deck.RunError(f"no drawn offset printed for {device}")
        found[device] = float(match.group(1))
    return found


# =============================================================================
# Worst seed of the PFD and pumps at the loop's bias
# =============================================================================

def check_seeds(values, seeds, what):
    """Every seed has its figure, finite, and no figure belongs to an unknown seed."""
    if missing := [seed for seed in seeds if seed not in values]:
        raise measure.MeasureError(f"no {what} for seed {', '.join(map(str, missing))}")
    if extra := sorted(set(values) - set(seeds)):
        raise measure.MeasureError(f"{what} for an unknown seed {', '.join(map(str, extra))}")
    for seed in seeds:
        if not math.isfinite(values[seed]):
            raise measure.MeasureError(f"seed {seed} has no valid {what} ({values[seed]})")


def worst_offset_seed(offsets, seeds=SEEDS):
    """The seed whose static phase error is largest in size, either sign; every seed must have its figure."""
    check_seeds(offsets, seeds, "pump offset")
    return max(seeds, key=lambda seed: abs(offsets[seed]))


def pump_offset(text):
    """Static phase error in seconds that the pump offset deck printed; a failed or missing measure fails."""
    found = deck.measures(text)
    if "pump_offset_measure_failed" in found or "pump_offset_ps" not in found:
        raise deck.RunError("the pump offset bench gave no static phase error")
    return found["pump_offset_ps"] * 1e-12


def pump2_charge(text):
    """Pump 2's net charge a cycle in coulombs at pump 1's zero-charge offset, from the pump offset deck's log;
    a failed or missing measure fails."""
    found = deck.measures(text)
    if "pump_offset_measure_failed" in found or "pump2_charge_locked_fc" not in found:
        raise deck.RunError("the pump offset bench gave no charge of pump 2")
    return found["pump2_charge_locked_fc"] * 1e-15


def pump_seeds(corner, band, vloop, vbp, ratio, selects, seeds=SEEDS, workers=4, tag="pumpseed"):
    """({seed: static phase error}, {seed: drawn offsets}, worst seed, {seed: pump 2's charge a cycle there})
    of the PFD and pumps at the loop's bias: vctrl at vloop, pump 2's output at vbp."""
    sel0, sel1 = selects
    params = operating.band_params(band) | {"sel0": sel0, "sel1": sel1, "vloop": f"{vloop:.5f}",
                                            "vloopbp": f"{vbp:.5f}"}
    folders = {}
    for seed in seeds:
        folder = deck.prepare(corner, deck.ROOT / "benches" / "pump_offset.sp", f"{tag}{seed}", params, core="")
        apply(folder, seed)
        folders[seed] = folder
    logs = deck.run_all(list(folders.values()), workers=workers)
    offsets = {seed: pump_offset(logs[folder][0]) for seed, folder in folders.items()}
    draws = {seed: drawn(logs[folder][0], PUMP_PROBES) for seed, folder in folders.items()}
    charges = {seed: pump2_charge(logs[folder][0]) for seed, folder in folders.items()}
    return offsets, draws, worst_offset_seed(offsets, seeds), charges


# =============================================================================
# Pump charge per ps of phase error, against the tables
# =============================================================================
# The pump tables are DC currents with no draws. The pump bench gives the
# charge that each pump of the seed delivers per ps of fb offset about its
# zero offset, which the loop's gain follows (DR-45): the reference's draws
# move both currents of a pump together, by up to a third at some seeds.

def pump_gains(text, pump1, pump2, vctrl, vbp):
    """{name: ratio} of the charge per second of offset that the seed's pumps delivered in the pump bench, fb
    lagging and leading, over the table currents at the loop's bias; a failed or missing measure fails."""
    found = deck.measures(text)
    names = ["pump_charge_zero_fc", "pump_charge_lag_fc", "pump_charge_lead_fc", "pump2_charge_zero_fc",
             "pump2_charge_lag_fc", "pump2_charge_lead_fc", "pump_step_ps"]
    if "pump_offset_measure_failed" in found or (missing := [name for name in names if name not in found]):
        raise deck.RunError("the pump offset bench gave no charges of both pumps")
    step = found["pump_step_ps"] * 1e-12
    if not step > 0:
        raise deck.RunError(f"the pump offset bench's step is not positive ({step})")
    gains = {}
    for prefix, index, table, volts in (("pump", 1, pump1, vctrl), ("pump2", 2, pump2, vbp)):
        source, sink = table.at(volts)
        zero = found[f"{prefix}_charge_zero_fc"] * 1e-15
        # fb leading makes the pumps source current, fb lagging makes them sink it
        gains[f"pump{index}_source_gain"] = (found[f"{prefix}_charge_lead_fc"] * 1e-15 - zero) / (step * source)
        gains[f"pump{index}_sink_gain"] = (zero - found[f"{prefix}_charge_lag_fc"] * 1e-15) / (step * sink)
    for name, value in gains.items():
        if not 0.2 < value < 5:
            raise deck.RunError(f"{name} of {value:.3g} is outside any plausible draw")
    return gains
