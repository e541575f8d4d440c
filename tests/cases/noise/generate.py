# =============================================================================
# generate.py  Writes the noise tables of the noise-budget tests
# =============================================================================
# Run from the project's root: python3 tests/cases/noise/generate.py
# Every .txt file in this folder is written by it.
from pathlib import Path

import numpy as np

FOLDER = Path(__file__).resolve().parent
NAMES = ["frequency", "frequency", "inoise_spectrum", "onoise_n.xc.nin1", "onoise_n.xc.nin1_1overf",
         "onoise_n.xc.nin1_id", "onoise_n.xc.nin1_id", "onoise_r.xbias.rz", "onoise_r.xbias.rz_thermal",
         "onoise_spectrum"]


def table(names, rows):
    header = " ".join(f"{name:>18s}" for name in names)
    return header + "\n" + "\n".join(" ".join(f"{value:18.10e}" for value in row) for row in rows) + "\n"


def main():
    freqs = np.logspace(6, 8, 21)

    # nin1: flicker of 3 pA/rtHz at 1 MHz and two channel generators of 3 and 4 pA/rtHz; rz 2 pA/rtHz
    flicker = 3e-12 * np.sqrt(1e6 / freqs)
    first, second = np.full(freqs.size, 3e-12), np.full(freqs.size, 4e-12)
    nin1 = np.sqrt(flicker ** 2 + first ** 2 + second ** 2)
    rz = np.full(freqs.size, 2e-12)
    total = np.sqrt(nin1 ** 2 + rz ** 2)
    rows = np.column_stack([freqs, freqs, total * 1e3, nin1, flicker, first, second, rz, rz, total])
    good = table(NAMES, rows)
    (FOLDER / "good.txt").write_text(good)

    # broken copies
    lines = good.splitlines()
    garbled = lines[:5] + [lines[5].replace("e-12", "e-1x", 1)] + lines[6:]
    (FOLDER / "garbled.txt").write_text("\n".join(garbled) + "\n")
    short = lines[:5] + [" ".join(lines[5].split()[:-1])] + lines[6:]
    (FOLDER / "short_row.txt").write_text("\n".join(short) + "\n")
    (FOLDER / "other_grid.txt").write_text(table(NAMES, rows[::2]))
    (FOLDER / "no_total.txt").write_text(table(NAMES[:-1], rows[:, :-1]))
    negative = rows.copy()
    negative[3, 7] = -1e-12
    (FOLDER / "negative.txt").write_text(table(NAMES, negative))


if __name__ == "__main__":
    main()
