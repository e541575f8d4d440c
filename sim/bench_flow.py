# =============================================================================
# bench_flow.py  The logic through the kit's OpenROAD flow, bench flow
# =============================================================================
import json
import os
import re
import shutil
import subprocess
import time
from pathlib import Path

from sim import deck, measure

CONFIG = deck.ROOT / "flow" / "config.mk"
PLATFORM = "asap7"
DESIGN = "pll_ctrl"
# asap7's Liberty and SDC time unit is the picosecond
PS_PER_NS = 1000.0
# the Liberty corners of flow/config.mk; every slack is the worst of them
CORNERS = ("slow", "fast")
# the flow takes about 4 minutes on one core here
FLOW_MINUTES = 40
THREADS = 2

VIOLATIONS = re.compile(r"(?m)^\s*\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$")
DERATE = re.compile(r"(?m)^set_timing_derate\s+(.*)$")
DERATE_FLAGS = {"-early", "-late", "-rise", "-fall", "-data", "-clock", "-cell_delay", "-net_delay", "-cell_check"}


# =============================================================================
# Reports
# =============================================================================

def fresh(path, started):
    """The path, if it exists and was written after the run started; a report older than the run fails."""
    path = Path(path)
    if not path.exists():
        raise measure.MeasureError(f"the flow wrote no {path}")
    if path.stat().st_mtime < started:
        raise measure.MeasureError(f"{path} is older than this run of the flow")
    return path


def route_violations(log_text, metrics):
    """Violations left by the detailed router: its log's last count, which must equal its metric."""
    counts = VIOLATIONS.findall(log_text)
    if not counts:
        raise measure.MeasureError("the detailed-route log prints no 'Number of violations' line")
    last = int(counts[-1])
    if "detailedroute__route__drc_errors" not in metrics:
        raise measure.MeasureError("the detailed-route metrics hold no detailedroute__route__drc_errors")
    if int(metrics["detailedroute__route__drc_errors"]) != last:
        raise measure.MeasureError(f"the detailed-route log ends at {last} violations, "
                                   f"its metrics at {metrics['detailedroute__route__drc_errors']}")
    return last


def worst_slacks_ns(metrics):
    """(setup, hold) worst slack in ns over every corner of the flow, from its final metrics (ps)."""
    slacks = []
    for key in ("finish__timing__setup__ws", "finish__timing__hold__ws"):
        if key not in metrics:
            raise measure.MeasureError(f"the final metrics hold no {key}")
        value = metrics[key]
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise measure.MeasureError(f"{key} is {value!r}, not a number")
        slacks.append(value / PS_PER_NS)
    return tuple(slacks)


def derate_pct(sdc_text):
    """The smaller of the early and late derate of the flow's final SDC, in per cent: 5 for early 0.95 and
    late 1.05, 0 with either side missing, negative with a side that narrows the spread."""
    early, late = [], []
    for line in DERATE.findall(sdc_text):
        words = line.split()
        numbers = [word for word in words if re.fullmatch(r"[0-9]*\.?[0-9]+", word)]
        flags = [word for word in words if word not in numbers]
        sides = [flag for flag in flags if flag in ("-early", "-late")]
        if len(numbers) != 1 or len(sides) != 1 or not set(flags) <= DERATE_FLAGS:
            raise measure.MeasureError(f"unread derate line: set_timing_derate {line.strip()}")
        (early if sides[0] == "-early" else late).append(float(numbers[0]))
    if not early and not late:
        return 0.0
    below = min(100 * (1 - factor) for factor in early) if early else 0.0
    above = min(100 * (factor - 1) for factor in late) if late else 0.0
    return min(below, above)


def timed_corners(report_text):
    """The corners named in the finish report's power section, one for each corner the flow timed."""
    section = report_text.split("finish report_power", 1)
    if len(section) < 2:
        raise measure.MeasureError("the finish report has no report_power section")
    return set(re.findall(r"(?m)^Corner: (\S+)\s*$", section[1].split("=====", 1)[0]))


def read_metrics(path):
    try:
        found = json.loads(Path(path).read_text())
    except json.JSONDecodeError as error:
        raise measure.MeasureError(f"{path} is not JSON: {error}")
    if not isinstance(found, dict):
        raise measure.MeasureError(f"{path} holds no metrics table")
    return found


# =============================================================================
# Flow
# =============================================================================

def run_flow(work):
    """The stock flow from synthesis to the finish report, in a fresh work folder."""
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").exists():
        deck.fail("FLOW_HOME does not name the OpenROAD flow")
    # abc writes its scratch files under TMPDIR; two OpenROAD threads share
    # the cores with the benches that run beside the flow
    env = dict(os.environ, TMPDIR="/tmp", WORK_HOME=str(work), NUM_CORES=str(THREADS))
    command = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", "finish"]
    with open(work / "flow.log", "w") as log:
        try:
            done = subprocess.run(command, cwd=work, env=env, stdout=log, stderr=subprocess.STDOUT,
                                  timeout=FLOW_MINUTES * 60)
        except subprocess.TimeoutExpired:
            deck.fail(f"the flow did not end within {FLOW_MINUTES} minutes")
    if done.returncode != 0:
        deck.fail(f"the flow stopped (exit {done.returncode}); see {work / 'flow.log'}")


def main():
    out = Path(os.environ.get("SIGNOFF_DIR", "build/flow"))
    work = out.resolve() / "orfs"
    started = time.time()
    run_flow(work)

    logs = work / "logs" / PLATFORM / DESIGN / "base"
    results = work / "results" / PLATFORM / DESIGN / "base"
    route_log = fresh(logs / "5_2_route.log", started).read_text(errors="replace")
    route = read_metrics(fresh(logs / "5_2_route.json", started))
    final = read_metrics(fresh(logs / "6_report.json", started))
    sdc = fresh(results / "6_final.sdc", started).read_text(errors="replace")
    report = fresh(work / "reports" / PLATFORM / DESIGN / "base" / "6_finish.rpt", started).read_text(errors="replace")
    corners = timed_corners(report)
    if corners != set(CORNERS):
        raise measure.MeasureError(f"the flow timed the corners {sorted(corners)}, not {sorted(CORNERS)}")

    setup, hold = worst_slacks_ns(final)
    deck.figure("route_violations", route_violations(route_log, route))
    deck.figure("setup_slack_ns", setup)
    deck.figure("hold_slack_ns", hold)
    deck.figure("derate_pct", derate_pct(sdc))
    for key, name in (("finish__design__instance__count__stdcell", "cells"),
                      ("finish__design__instance__area__stdcell", "cell_area_um2"),
                      ("finish__design__instance__count__class:timing_repair_buffer", "repair_buffers")):
        if key in final:
            deck.figure(name, final[key])
    deck.figure("cpu_minutes", deck.cpu_seconds() / 60)


if __name__ == "__main__":
    deck.run_bench(main)
