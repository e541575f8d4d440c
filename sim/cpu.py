# =============================================================================
# cpu.py  CPU minutes of every bench of a sign-off run
# =============================================================================
import argparse
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"(?m)^cpu_minutes\s*=(.*)$")
CORNERS = ("tt", "ss", "ff")


def bench_minutes(log):
    """The cpu_minutes figure that a bench printed last in its command log, or None when it printed none."""
    found = FIGURE.findall(Path(log).read_text(errors="replace"))
    if not found:
        return None
    try:
        value = float(found[-1])
    except ValueError:
        raise ValueError(f"{log} gives an unreadable CPU time ({found[-1].strip()!r})") from None
    if not value >= 0:
        raise ValueError(f"{log} gives a negative CPU time ({value})")
    return value


RUN = re.compile(r"(?m)^# run (\S+)\s+([-+0-9.eE]+) CPU minutes(?:\s+([-+0-9.eE]+) ns simulated)?\s*$")
# Whole-loop runs hold every analog block on transistors; whole-core runs hold
# the oscillator with its bias, converters, release and divider.
WHOLE_LOOP = ("timing_low", "timing_high", "loop", "step")
WHOLE_CORE = ("gain_", "sweep", "drift_", "skew", "state", "seed", "find_", "tune_", "slope_")


def kind(run):
    """'whole loop', 'whole core', 'settling' or 'blocks', from a run folder's name."""
    if run in WHOLE_LOOP:
        return "whole loop"
    if run == "settle":
        return "settling"
    if run.startswith(WHOLE_CORE):
        return "whole core"
    return "blocks"


def bench_runs(log):
    """{kind: (CPU minutes, simulated ns)} summed over the '# run' lines of a bench's command log.

    A run whose deck sets its own stop time adds its CPU but no simulated time."""
    sums = {}
    for name, minutes, simulated in RUN.findall(Path(log).read_text(errors="replace")):
        cpu, span = sums.get(kind(name), (0.0, 0.0))
        sums[kind(name)] = (cpu + float(minutes), span + (float(simulated) if simulated else 0.0))
    return sums


def run_table(spec):
    """Lines giving, a bench and corner a line, CPU minutes and simulated ns of its whole-loop,
    whole-core and settling runs."""
    lines = [f"{'bench':<10}{'corner':<8}" + "".join(f"{name:>24}" for name in ("whole loop", "whole core", "settling"))]
    for log in sorted(Path(spec).glob("*/*/command.log")):
        sums = bench_runs(log)
        cells = []
        for name in ("whole loop", "whole core", "settling"):
            cpu, span = sums.get(name, (0.0, 0.0))
            cells.append(f"{f'{cpu:.1f} min, {span:.0f} ns' if name in sums else '-':>24}")
        lines.append(f"{log.parent.parent.name:<10}{log.parent.name:<8}" + "".join(cells))
    return lines


def collect(spec):
    """{bench: {corner: minutes or None}} from spec/BENCH/CORNER/command.log under a sign-off run folder."""
    spec = Path(spec)
    if not spec.is_dir():
        raise FileNotFoundError(f"no sign-off run folder {spec}")
    found = {}
    for log in sorted(spec.glob("*/*/command.log")):
        found.setdefault(log.parent.parent.name, {})[log.parent.name] = bench_minutes(log)
    if not found:
        raise FileNotFoundError(f"no bench command log under {spec}")
    return found


def table(found, wall_minutes=None):
    """Lines of a table of CPU minutes, a row a bench, with each bench's sum and the whole sum.

    A bench that printed no figure at a corner is shown as such, and the sum
    is then given as a lower bound."""
    corners = [corner for corner in CORNERS if any(corner in row for row in found.values())]
    corners += sorted({corner for row in found.values() for corner in row} - set(corners))
    lines = [f"{'bench':<10}" + "".join(f"{corner:>10}" for corner in corners) + f"{'sum':>10}"]
    total, missing = 0.0, []
    for bench in sorted(found):
        row, cells = found[bench], []
        bench_sum = 0.0
        for corner in corners:
            if corner not in row:
                cells.append(f"{'-':>10}")
            elif row[corner] is None:
                cells.append(f"{'none':>10}")
                missing.append(f"{bench} at {corner}")
            else:
                cells.append(f"{row[corner]:>10.1f}")
                bench_sum += row[corner]
        total += bench_sum
        lines.append(f"{bench:<10}" + "".join(cells) + f"{bench_sum:>10.1f}")
    bound = "at least " if missing else ""
    lines.append(f"CPU minutes of every bench: {bound}{total:.1f}")
    if missing:
        lines.append("no cpu_minutes figure (bench stopped before its end): " + ", ".join(missing))
    if wall_minutes is not None:
        lines.append(f"wall minutes of the sign-off run: {wall_minutes:.1f}")
    return lines


def collect_faults(faults):
    """{fault: {(bench, corner): minutes or None}} from the fault runs under a sign-off run's faults folder,
    FAULT/run/spec/BENCH/CORNER/command.log; {} when the run planted no fault."""
    faults = Path(faults)
    found = {}
    if not faults.is_dir():
        return found
    for folder in sorted(path for path in faults.iterdir() if path.is_dir()):
        logs = sorted((folder / "run" / "spec").glob("*/*/command.log"))
        found[folder.name] = {(log.parent.parent.name, log.parent.name): bench_minutes(log) for log in logs}
    return found


def fault_table(found, bench_total=None):
    """Lines giving each fault's reruns with their CPU minutes, the faults' sum and, given the benches'
    sum, the whole run's. A fault that reran nothing, or a rerun that printed no figure, makes the sums
    lower bounds."""
    lines = [f"{'fault':<24}{'reruns (bench corner minutes)':<50}{'sum':>10}"]
    total, missing = 0.0, []
    for fault in sorted(found):
        runs = found[fault]
        if not runs:
            missing.append(f"{fault} (no rerun)")
        cells, fault_sum = [], 0.0
        for (bench, corner), minutes in sorted(runs.items()):
            if minutes is None:
                missing.append(f"{fault}: {bench} at {corner}")
                cells.append(f"{bench} {corner} none")
            else:
                cells.append(f"{bench} {corner} {minutes:.1f}")
                fault_sum += minutes
        total += fault_sum
        lines.append(f"{fault:<24}{', '.join(cells) or '-':<50}{fault_sum:>10.1f}")
    bound = "at least " if missing else ""
    lines.append(f"CPU minutes of every fault: {bound}{total:.1f}")
    if bench_total is not None:
        lines.append(f"CPU minutes of the sign-off run, benches and faults: {bound}{bench_total + total:.1f}")
    if missing:
        lines.append("no cpu_minutes figure: " + ", ".join(missing))
    return lines


def bench_sum(found):
    return sum(minutes for row in found.values() for minutes in row.values() if minutes is not None)


def main(argv=None):
    parser = argparse.ArgumentParser(description="CPU minutes of every bench of a sign-off run")
    parser.add_argument("spec", help="the run's spec folder, such as build/signoff/pll/spec")
    parser.add_argument("--wall", type=float, help="wall seconds of the sign-off run")
    args = parser.parse_args(argv)
    try:
        found = collect(args.spec)
    except (OSError, ValueError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    wall = None if args.wall is None else args.wall / 60
    print("\n".join(table(found, wall)))
    print("\n".join(run_table(args.spec)))
    faults = Path(args.spec).parent / "faults"
    try:
        planted = collect_faults(faults)
    except (OSError, ValueError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    if planted:
        print("\n".join(fault_table(planted, bench_sum(found))))
    else:
        print(f"no fault runs under {faults}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
