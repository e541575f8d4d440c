# =============================================================================
# deck.py  Run folders, corner and ngspice for the bench runners
# =============================================================================
import concurrent.futures
import dataclasses
import os
import re
import shutil
import subprocess
import sys
import threading
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PARENTS = ("bias", "tro", "core", "pll")
DONE = "PHORX_RUN_COMPLETE"
ERRORS = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|"
                    r"Unable to open|is not a valid .* line|Too (few|many) parameters|no such vector", re.M)


class RunError(Exception):
    """A simulation that did not finish cleanly."""


@dataclasses.dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res_scale: float
    cap_scale: float
    header: Path
    netlist: Path
    folder: Path
    wire: float

    @property
    def label(self):
        return f"{self.name} ({self.process}, {self.vdd:g} V, {self.temp:g} C)"


def corner_from_env():
    """The corner that signoff gives a command bench through its environment."""
    needed = ["SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER",
              "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_RES_SCALE", "SIGNOFF_CAP_SCALE"]
    if missing := [name for name in needed if not os.environ.get(name)]:
        raise RunError(f"run this bench through signoff (missing {', '.join(missing)})")
    env = os.environ
    wire = wire_scale(env.get("PHORX_WIRE_SCALE", "1"))
    print(f"# wire loads {WIRE_FF * wire:.3g} fF a local net (wire scale {wire:g}), phase loads 10 fF")
    return Corner(env["SIGNOFF_CORNER"], env["SIGNOFF_PROCESS"], float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_TEMP"]),
                  float(env["SIGNOFF_RES_SCALE"]), float(env["SIGNOFF_CAP_SCALE"]), Path(env["SIGNOFF_HEADER"]),
                  Path(env["SIGNOFF_NETLIST"]), Path(env["SIGNOFF_DIR"]), wire)


# =============================================================================
# Wire loads
# =============================================================================
# Every local net of the blocks carries a capacitor {cw} to ground, 0.15 fF
# at wire scale 1. The sign-off configuration passes its [vars] entry
# wire_scale to every bench as PHORX_WIRE_SCALE, so that
# "signoff run ... -D wire_scale=2" runs every bench with every wire load
# doubled (0.30 fF) and no netlist edited. The 10 fF phase loads of the
# benches are the next stage's gates, not wires, and stay.
WIRE_FF = 0.15


def wire_scale(text):
    """The wire scale from its text; anything but a number from 0.5 to 4 fails."""
    try:
        scale = float(text)
    except ValueError:
        raise RunError(f"PHORX_WIRE_SCALE is not a number: {text!r}") from None
    if not 0.5 <= scale <= 4:
        raise RunError(f"PHORX_WIRE_SCALE must lie from 0.5 to 4, not {text}")
    return scale


# =============================================================================
# Maximum time step
# =============================================================================
# Every run of a bench takes its bench's step, so a run that sets another's
# start sees the same discretisation. A run that sets no other run's start
# may have a step of its own (the loop bench's settling run). The kit rings
# past the rails above 2 ps at ff and -40 C. The design notes (section 11)
# compare each step with 1 ps at every corner. PHORX_MAX_STEP_PS runs every
# run at another step for that comparison (make step-check). The cold-start
# model holds no transistor, and its oscillator bounds its own step, 20 points
# a cycle with finer steps at each crossing that the divider slices.
# The kick runs of the noise budget take 1.25 ps, 200 points a cycle, where
# shifts from 1 ps differ by about 3 %.
STEPS = {"osc": 2e-12, "spacing": 2e-12, "model": 1e-12, "loop": 1e-12, "step": 1e-12, "settle": 2e-12,
         "coldstart": 10e-12, "kick": 1.25e-12}
HAND_STEP = 1e-12
STEP = HAND_STEP


def step_for(name):
    """The maximum step of the bench or run named, or PHORX_MAX_STEP_PS where it is set."""
    if name not in STEPS:
        raise RunError(f"no time step is set for {name}")
    override = os.environ.get("PHORX_MAX_STEP_PS")
    if not override:
        return STEPS[name]
    try:
        step = float(override) * 1e-12
    except ValueError:
        raise RunError(f"PHORX_MAX_STEP_PS is not a number: {override!r}") from None
    if not 0.1e-12 <= step <= 2e-12:
        raise RunError(f"PHORX_MAX_STEP_PS must lie from 0.1 to 2 ps, not {override}")
    return step


def use_step(bench):
    """Set the maximum step of every later run to the bench's own, or to PHORX_MAX_STEP_PS."""
    global STEP
    STEP = step_for(bench)
    return STEP


def step_text(step=None):
    """step.spice: the maximum step as a netlist parameter and as a control vector."""
    value = f"{(STEP if step is None else step) * 1e12:.6g}p"
    return f".param tmax={value}\n.csparam tmax={value}\n"


# Sparse solver. KLU gives the default solver's waveforms (within 2 uV over
# 3 ns of the whole transistor loop at tt) for about 0.89 of its CPU. It
# breaks .noise, so a deck with a noise analysis keeps the default solver.
NOISE = re.compile(r"(?im)^\s*\.?noise\b")


def solver_text(deck_text):
    """The solver option of a deck: KLU, unless the deck has a noise analysis."""
    return "" if NOISE.search(deck_text) else ".options klu\n"


def param_text(params):
    return "".join(f".param {name}={value}\n" for name, value in params.items())


def behavioural():
    """Blocks that PHORX_BEHAVIOURAL names, swapped for their stand-ins in model/bhv (first-loop steps)."""
    names = os.environ.get("PHORX_BEHAVIOURAL", "").replace(",", " ").split()
    swaps = {name: ROOT / "model" / "bhv" / f"{name}.sp" for name in names}
    if missing := [name for name, path in swaps.items() if not path.exists()]:
        raise RunError(f"no behavioural block {', '.join(missing)} in model/bhv")
    return swaps


def prepare(corner, deck, tag, params=None, core="xcore", step=None, settled_vmid=True):
    """A run folder holding header, cells, parents, params, initial conditions and the deck, ready for ngspice.
    With settled_vmid, the bias block's vmid starts where the supply ramp leaves it at its settled level."""
    folder = corner.folder / tag
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(corner.header.read_text() + f".param cw={WIRE_FF * corner.wire:.6g}f\n")
    cells = corner.netlist.read_text()
    parents = [ROOT / "circuits" / f"{name}.sp" for name in PARENTS]
    # behavioural stand-ins replace a block by name, for the swap sequence of the first loop
    for name, path in behavioural().items():
        cells = re.sub(rf"(?ims)^\.subckt\s+{name}\b.*?^\.ends\b[^\n]*", "", cells)
        parents = [part for part in parents if part.stem != name] + [Path(path)]
    (folder / "cells.spice").write_text(cells)
    (folder / "parents.spice").write_text("".join(f'.include "{path}"\n' for path in parents))
    (folder / "params.spice").write_text(param_text(params or {}))
    text = Path(deck).read_text()
    # step.spice holds the run settings: maximum step and solver
    (folder / "step.spice").write_text(step_text(step) + solver_text(text))
    # decks that take mismatch include seed.spice first; without draws it holds no seed
    (folder / "seed.spice").write_text("* no mismatch drawn\n")

    # the window-centre divider of the transistor bias settles in 100 ns, so it
    # starts where the supply ramp leaves it at its settled level, vdd/2
    vmid = f"{core}.xbias.vmid" if core else "xbias.vmid"
    initial = ""
    if "bias" not in behavioural() and settled_vmid:
        initial = f".ic v({vmid})={{vdd/2+{vmid_ramp_shift(corner):.6e}}}\n"
    (folder / "initial.spice").write_text(initial)
    (folder / "deck.sp").write_text(text)
    return folder


# =============================================================================
# vmid after the supply ramp
# =============================================================================
# While the supply ramps from zero in 200 ps, the bias block's 50 kOhm divider
# pulls vmid about 0.2 mV below vdd/2, and its 2 pF bring it back in 100 ns:
# vmid moves the tails and vbp at 0.8 of vctrl's gain, so the ring drifts by
# about 1.5 MHz over the first hundreds of ns (DR-29). A bias block alone on
# the same ramp (vmid_ramp.sp) gives the drop at the corner, once a process;
# every core deck starts vmid that far above vdd/2.
RAMP_READ = 1e-9
_vmid_shift = {}
_vmid_lock = threading.Lock()


def read_vmid_ramp(text, vdd):
    """vdd/2 less vmid after the ramp, from the vmid ramp deck's log; a failed or missing measure fails."""
    found = measures(text)
    if "vmid_ramp_measure_failed" in found or "vmid_ramped" not in found:
        raise RunError("the vmid ramp deck gave no vmid")
    shift = vdd / 2 - found["vmid_ramped"]
    if not 0 <= shift < 2e-3:
        raise RunError(f"vmid sits {shift * 1e3:.3f} mV below vdd/2 after the ramp, outside 0 to 2 mV")
    return shift


def vmid_ramp_shift(corner):
    """The drop of vmid below vdd/2 that the supply ramp leaves at the corner and wire loads, run once a process."""
    # the drop follows the run's own wire loads, so the key holds them too
    key = (corner.name, corner.wire)
    with _vmid_lock:
        if key not in _vmid_shift:
            folder = prepare(corner, ROOT / "benches" / "vmid_ramp.sp", "vmid_ramp",
                             {"tread": f"{RAMP_READ:.6e}"}, core="", step=HAND_STEP, settled_vmid=False)
            text, _ = ngspice(folder, minutes=5)
            _vmid_shift[key] = read_vmid_ramp(text, corner.vdd)
        return _vmid_shift[key]


# Scheduling weight of a bench's runs (Unix nice). In a sign-off run the
# benches of the three corners share the cores, 8 at a time in the order of
# the locked rows: osc, loop and step first, and step at ff, spacing and model
# as slots free. Bench osc runs first and widest so that its slots free
# early; step, whose run at ff starts last, comes next, then loop; spacing and
# model fill the cores that are left. A bench sets its own before its first
# run (design notes, section 9).
NICE = 10


# Every ngspice run of this bench: (folder name, CPU seconds, simulated seconds or None)
RUNS = []
_runs_lock = threading.Lock()


END = re.compile(r"(?m)^PHORX_RUN_END\s+([-+0-9.eE]+)\s*$")


def simulated_time(folder, log_text=""):
    """The time a run reached, from its log's PHORX_RUN_END line where the deck prints one, else its stop time
    from params.spice, or None where the deck sets its own."""
    if found := END.findall(log_text):
        return float(found[-1])
    params = Path(folder) / "params.spice"
    if not params.exists():
        return None
    found = re.findall(r"(?m)^\.param\s+tstop=([-+0-9.eE]+)\s*$", params.read_text())
    return float(found[-1]) if found else None


def report_runs():
    """A comment line for each run of the bench, with its CPU and simulated time."""
    for name, cpu, simulated in RUNS:
        span = "" if simulated is None else f"  {simulated * 1e9:8.2f} ns simulated"
        print(f"# run {name:<16} {cpu / 60:7.2f} CPU minutes{span}")


def ngspice(folder, minutes=30):
    """Run deck.sp in its folder; the log must show the deck's end marker and no error. Returns (log, CPU seconds)."""
    log = folder / "deck.log"
    # nice replaces itself with ngspice, so the process and its usage are ngspice's
    command = (["nice", "-n", str(NICE)] if NICE else []) + ["ngspice", "-b", "deck.sp"]
    with open(log, "w") as stream:
        process = subprocess.Popen(command, cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
        timer = threading.Timer(minutes * 60, process.kill)
        timer.start()
        _, status, usage = os.wait4(process.pid, 0)
        timer.cancel()
        process.returncode = os.waitstatus_to_exitcode(status)
    text = log.read_text(errors="replace")
    if process.returncode < 0:
        raise RunError(f"ngspice in {folder} was stopped by a signal (its limit is {minutes} minutes)")
    if bad := ERRORS.search(text):
        raise RunError(f"ngspice in {folder}: {bad.group(0).strip()}")
    if process.returncode != 0 or DONE not in text:
        raise RunError(f"ngspice in {folder} stopped before the end of its deck (exit {process.returncode})")
    cpu = usage.ru_utime + usage.ru_stime
    with _runs_lock:
        RUNS.append((Path(folder).name, cpu, simulated_time(folder, text)))
    return text, cpu


def run_all(jobs, workers=2, keep_errors=False):
    """Run prepared folders side by side; returns {folder: (log, cpu seconds)}.
    With keep_errors, a run that fails gives its RunError in place of the pair, and the others go on."""
    def run(folder):
        try:
            return ngspice(folder)
        except RunError as error:
            if not keep_errors:
                raise
            return error
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        results = dict(zip(jobs, pool.map(run, jobs)))
    return results


def measures(text):
    """{name: value} of the '.meas' lines of a log; a failed measure is absent."""
    found = {}
    for name, value in re.findall(r"(?m)^(\w+)\s+=\s+([-+0-9.eE]+)\b", text):
        found[name.lower()] = float(value)
    return found


def cpu_seconds():
    usage = os.times()
    return usage.user + usage.system + usage.children_user + usage.children_system


def figure(name, value, digits=5):
    print(f"{name} = {value:.{digits}g}", flush=True)


def fail(message):
    print(f"Error: {message}", file=sys.stderr, flush=True)
    raise SystemExit(1)


def run_bench(main):
    """Run a bench's main; a run, wave or measurement error ends it with a message and exit 1."""
    from sim import measure, waves
    try:
        main()
    except (RunError, waves.WaveError, measure.MeasureError) as error:
        fail(str(error))
