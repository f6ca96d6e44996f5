#!/usr/bin/env python3
"""Equalized response plot"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sorlux import ngspice  # noqa: E402


def main(folder, output, title="LED drive to slicer input, tt, extracted front end (trim bench)"):
    folder = Path(folder)
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for code in range(8):
        table = ngspice.read_table(folder / f"ac{code}.txt")
        freq = np.array(table["frequency"])
        gain = 20 * np.log10(np.array(table["magnitude"]) / 1e3)
        axes.semilogx(freq, gain, label=f"code {code}")
    axes.set_xlim(1e4, 3e8)
    axes.set_ylim(-10, 25)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Transimpedance (dB re 1 kOhm)")
    axes.set_title(title, fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(output)
    print(f"plot: wrote {output}")


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: plot_response.py TRIM_RUN_FOLDER OUTPUT.png [TITLE]")
    main(*sys.argv[1:])
