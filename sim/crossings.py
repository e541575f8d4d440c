# =============================================================================
# crossings.py  Block benches where the operating ranges cross
# =============================================================================
import argparse
import concurrent.futures
import re
import subprocess
import sys
from pathlib import Path

from sim import wireloads
from sim.wireloads import paragraph, rst_table

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/pll.toml"
OUT = ROOT / "build" / "crossings"
SUMMARY = ROOT / "doc" / "crossings.rst"
BENCHES = ("osc", "spacing", "model")

# case: (corner, settings given to signoff sim through --at, words for the summary)
CASES = {
    "ss_cold":          ("ss", {"temp": -40},                         "ss devices, 0.665 V, -40 C, passives +15 %"),
    "ff_hot_low":       ("ff", {"vdd": 0.665, "temp": 125},           "ff devices, 0.665 V, 125 C, passives -15 %"),
    "ss_passives_low":  ("ss", {"res_scale": 0.85, "cap_scale": 0.85}, "ss devices, 0.665 V, 125 C, passives -15 %"),
    "ff_passives_high": ("ff", {"res_scale": 1.15, "cap_scale": 1.15}, "ff devices, 0.735 V, -40 C, passives +15 %"),
}

# header lines that show each setting took effect
HEADER = {"temp": r"^\.temp\s+(\S+)", "vdd": r"^\.param\s+vdd\s*=\s*(\S+)",
          "res_scale": r"^\.param\s+res_scale\s*=\s*(\S+)", "cap_scale": r"^\.param\s+cap_scale\s*=\s*(\S+)"}


class CrossingError(Exception):
    pass


# =============================================================================
# Runs
# =============================================================================

def out_folder(wire=1.0):
    """build/crossings, or build/crossings_doubled with every wire load doubled."""
    return OUT if wire == 1 else OUT.with_name("crossings_doubled" if wire == 2 else f"crossings_wire{wire:g}")


def summary_file(wire=1.0):
    return SUMMARY if wire == 1 else SUMMARY.with_name("crossings_doubled.rst" if wire == 2 else f"crossings_wire{wire:g}.rst")


def command(case, benches=BENCHES, cores=2, wire=1.0):
    corner, settings, _ = CASES[case]
    line = ["signoff", "sim", CONFIG, *benches, "--corner", corner, "-j", str(cores), "--out", str(out_folder(wire) / case)]
    if wire != 1:
        line += ["-D", f"wire_scale={wire:g}"]
    for name, value in settings.items():
        line += ["--at", f"{name}={value:g}"]
    return line


def run_case(case, wire=1.0):
    out = out_folder(wire)
    out.mkdir(parents=True, exist_ok=True)
    log = out / f"{case}.log"
    with log.open("w") as handle:
        status = subprocess.run(command(case, wire=wire), cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT).returncode
    return case, status


# =============================================================================
# Summary
# =============================================================================

def settings_applied(folder, case):
    """Check every bench header of a case against its settings; a header that is missing or differs fails."""
    corner, settings, _ = CASES[case]
    for bench in BENCHES:
        # signoff names the corner's folder after the corner and the settings
        runs = sorted((folder / "spec" / bench).glob(f"{corner}*/header.spice"))
        if len(runs) != 1:
            raise CrossingError(f"{case}: {len(runs)} headers for bench {bench}, one expected")
        header = runs[0]
        text = header.read_text()
        for name, value in settings.items():
            found = re.search(HEADER[name], text, re.M)
            if not found or abs(float(found.group(1)) - value) > 1e-9:
                raise CrossingError(f"{case}: bench {bench} ran with {name} "
                                    f"{found.group(1) if found else 'unset'}, not {value:g}")


def table_rows(text):
    """[[cell, ...]] of a markdown table, header first; a text with no table fails."""
    rows = []
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("|"):
            continue
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if all(re.fullmatch(r":?-+:?", cell) for cell in cells):
            continue
        rows.append(cells)
    if len(rows) < 2 or any(len(row) != len(rows[0]) for row in rows):
        raise CrossingError("the row table is missing or garbled")
    return rows


STOP = re.compile(r"^\S+ .*?: the command of bench (\w+) exited with \d+: (.*?)(?:; see \S+)?$")


def stops(log):
    """[(bench, message)] of the benches that stopped in a signoff sim log; an empty or missing log fails."""
    path = Path(log)
    if not path.is_file() or not path.read_text(errors="replace").strip():
        raise CrossingError(f"{log} is missing or empty")
    found = []
    for line in path.read_text(errors="replace").splitlines():
        if match := STOP.match(line.strip()):
            found.append((match.group(1), match.group(2).replace(str(ROOT) + "/", "")))
    return found


def summary(revision, out=OUT, wire=1.0):
    title = "Crossings of the operating ranges" + ("" if wire == 1 else f", wire loads times {wire:g}")
    lines = [".. " + "=" * 76, f".. {summary_file(wire).name}  Block benches where the operating ranges cross",
             ".. " + "=" * 76, "", title, "=" * len(title), ""]
    if wire != 1:
        lines += paragraph(f"Every local wire load is {0.15 * wire:g} fF here, {wire:g} times its normal 0.15 fF "
                           "(``-D wire_scale``), and every run folder's header was read to hold it. The 10 fF "
                           "phase loads stay.")
    make = "make crossings" + ("" if wire == 1 else f" WIRE_SCALE={wire:g}")
    lines += paragraph(f"Generated by ``python3 -m sim.crossings summary`` (``{make}``) from the runs of "
                       f"revision {revision} in ``{out.relative_to(ROOT) if out.is_relative_to(ROOT) else out}``. "
                       f"Each case ran benches {', '.join(BENCHES)} "
                       "through ``signoff sim`` at one corner with the settings below, so the rows are judged on "
                       "the schematic against the same limits as in the sign-off run. The loop and step benches "
                       "are not run here. A row that misses here, and a bench that stops, stands in "
                       "``signoff/pending`` under a key that names the case.")
    for number, (case, (corner, settings, words)) in enumerate(CASES.items(), 1):
        folder = out / case
        settings_applied(folder, case)
        if wire != 1:
            wireloads.check_loads(folder, 0.15 * wire)
        table = folder / "spec" / "table.md"
        if not table.is_file():
            raise CrossingError(f"{case}: no row table ({table})")
        title = f"{number}. {case}: {words}"
        lines += [title, "-" * len(title), ""]
        stopped = stops(out / f"{case}.log")
        if stopped:
            lines += paragraph("These benches stopped, so their rows read as not measured:")
            lines += [f"* {bench}: {message}" for bench, message in stopped] + [""]
        else:
            lines += paragraph("Every bench ran to its end.")
        lines += paragraph(f"The rows of the case, from ``signoff sim`` at corner {corner} with "
                           + ", ".join(f"{name} = {value:g}" for name, value in settings.items())
                           + ", are given in the following table.")
        lines += rst_table(table_rows(table.read_text())) + [""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("action", choices=("run", "summary"))
    parser.add_argument("--revision", default="")
    parser.add_argument("--wire-scale", type=float, default=1.0)
    args = parser.parse_args(argv)
    wire = args.wire_scale
    if args.action == "run":
        with concurrent.futures.ThreadPoolExecutor(max_workers=len(CASES)) as pool:
            results = list(pool.map(lambda case: run_case(case, wire), CASES))
        for case, status in results:
            print(f"{case}: signoff sim exit {status}")
        return 0
    revision = args.revision or subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                                               capture_output=True, text=True, check=True).stdout.strip()
    target = summary_file(wire)
    target.write_text(summary(revision, out_folder(wire), wire) + "\n")
    print(f"wrote {target.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
