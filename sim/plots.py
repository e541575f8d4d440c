# =============================================================================
# plots.py  Datasheet plots from the bench runs
# =============================================================================
import argparse
import re
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from sim import measure, waves  # noqa: E402

DOC = Path(__file__).resolve().parent.parent / "doc"


def tuning(osc_log, out):
    """Band frequencies at both ends of the vctrl window, from the osc bench's printed figures."""
    text = Path(osc_log).read_text()
    found = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = ([-+0-9.eE]+)", text)}
    if "band0_low_ghz" not in found:
        raise SystemExit(f"{osc_log}: no band figures")
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    for band in range(8):
        axes.plot([0.20, 0.50], [found[f"band{band}_low_ghz"], found[f"band{band}_high_ghz"]], marker="o", label=f"band {band}")
    axes.axhspan(3.5, 4.5, color="0.9")
    axes.set_xlabel("vctrl, V")
    axes.set_ylabel("frequency, GHz")
    axes.set_title("Tuning at tt, bench osc, schematic", fontsize=9)
    axes.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(out)


def lock(loop_folder, out, vdd=0.7):
    """Reference-to-feedback offset per cycle of the loop bench's settling run and of its transistor run."""
    folder = Path(loop_folder)
    settle = waves.read_wrdata(folder / "settle" / "settle.txt")
    run = waves.read_wrdata(folder / "loop" / "loop.txt")
    runs = []
    for data, ref_name, fb_name in ((settle, "ref", "fb"), (run, "ref", "fb")):
        ref = measure.crossings(data.time, data[ref_name], vdd / 2, "rise")
        fb = measure.crossings(data.time, data[fb_name], vdd / 2, "rise")
        # the first fb edges come from the counter's power-up while the PFD is held
        fb = fb[fb > ref[0] - 2e-9]
        runs.append(measure.pair_offsets(ref, fb))
    start = runs[0].size
    curves = [(np.arange(start), runs[0] * 1e12, ".", "settling run: transistor PFD, pumps, bias, C1; fitted oscillator"),
              (start + np.arange(runs[1].size), runs[1] * 1e12, ".", "transistor run: whole loop")]
    two_curves(curves, ("reference cycle", "fb - ref, ps"), "Lock at tt from a 40 ps phase error, bench loop, schematic", out)


def two_curves(curves, labels, title, out):
    """A small plot of labelled curves, each (x, y, marker, label)."""
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    for x, y, marker, label in curves:
        axes.plot(x, y, marker=marker, label=label)
    axes.set_xlabel(labels[0])
    axes.set_ylabel(labels[1])
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out)


def step(step_log, out):
    """Phase error after the reference step on the transistor loop and on the model, from the step bench's table."""
    rows = re.findall(r"(?m)^#\s+(\d+)\s+([-+0-9.eE]+)\s+([-+0-9.eE]+)\s*$", Path(step_log).read_text())
    if len(rows) < 2:
        raise SystemExit(f"{step_log}: no step table")
    edges, measured, modelled = (np.array([float(row[index]) for row in rows]) for index in range(3))
    curves = [(edges, measured, "o", "transistor run: whole loop (schematic)"),
              (edges, modelled, "x", "model: fitted blocks")]
    two_curves(curves, ("reference edge after the step", "phase error, steps"), "Phase step of 40 ps at tt, bench step", out)


def phase_noise(table, corner, out):
    """Phase noise by source after the loop, from the noise budget that bench model writes."""
    lines = Path(table).read_text().splitlines()
    names = lines[0].split()
    values = np.loadtxt(lines[1:], ndmin=2)
    if names[0] != "frequency" or values.shape[1] != len(names) or values.shape[0] < 2:
        raise SystemExit(f"{table}: not a noise budget table")
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    for index, name in enumerate(names[1:], 1):
        axes.semilogx(values[:, 0], 10 * np.log10(np.maximum(values[:, index], 1e-30) / 2), label=name)
    total = values[:, 1:].sum(axis=1)
    axes.semilogx(values[:, 0], 10 * np.log10(total / 2), "k", linewidth=2, label="total")
    axes.set_ylim(bottom=max(axes.get_ylim()[0], 10 * np.log10(total.max() / 2) - 60))
    axes.set_xlabel("offset, Hz")
    axes.set_ylabel("L, dBc/Hz")
    axes.set_title(f"Phase noise by source at {corner}, N = 16, bench model (estimate)", fontsize=9)
    axes.legend(fontsize=6, ncol=3, loc="lower left")
    figure.tight_layout()
    figure.savefig(out)


def main():
    parser = argparse.ArgumentParser(description="datasheet plots from bench runs")
    parser.add_argument("--osc", help="command.log of bench osc at tt")
    parser.add_argument("--loop", help="run folder of bench loop at tt")
    parser.add_argument("--step", help="command.log of bench step at tt")
    parser.add_argument("--noise", help="noise_budget.txt of bench model at the worst corner")
    parser.add_argument("--noise-corner", default="ss", help="the corner of that table")
    args = parser.parse_args()
    if args.osc:
        tuning(args.osc, DOC / "tuning_tt.png")
    if args.loop:
        lock(args.loop, DOC / "lock_tt.png")
    if args.step:
        step(args.step, DOC / "step_tt.png")
    if args.noise:
        phase_noise(args.noise, args.noise_corner, DOC / "phase_noise.png")


if __name__ == "__main__":
    main()
