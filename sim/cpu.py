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
    return 0


if __name__ == "__main__":
    sys.exit(main())
