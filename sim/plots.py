# =============================================================================
# plots.py  Tuning curves and lock transient for the datasheet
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


def lock(loop_data, out, vdd=0.7):
    """Reference-to-feedback offset per cycle and the control voltages of the loop bench."""
    data = waves.read_wrdata(loop_data)
    ref = measure.crossings(data.time, data["ref"], vdd / 2, "rise")
    fb = measure.crossings(data.time, data["fb"], vdd / 2, "rise")
    offsets = measure.pair_offsets(ref, fb)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5, 4.2), dpi=100, sharex=True)
    top.plot(ref[-len(offsets):] * 1e9, offsets * 1e12, marker=".")
    top.set_ylabel("fb - ref, ps")
    top.set_title("Lock from a phase step at tt, bench loop, schematic", fontsize=9)
    bottom.plot(data.time * 1e9, data["xpll.vctrl"], label="vctrl")
    bottom.plot(data.time * 1e9, data["xpll.vbp"], label="vbp", linewidth=0.5)
    bottom.set_xlabel("time, ns")
    bottom.set_ylabel("V")
    bottom.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out)


def main():
    parser = argparse.ArgumentParser(description="datasheet plots from bench runs")
    parser.add_argument("--osc", help="command.log of bench osc at tt")
    parser.add_argument("--loop", help="loop.txt of bench loop at tt")
    args = parser.parse_args()
    if args.osc:
        tuning(args.osc, DOC / "tuning_tt.png")
    if args.loop:
        lock(args.loop, DOC / "lock_tt.png")


if __name__ == "__main__":
    main()
