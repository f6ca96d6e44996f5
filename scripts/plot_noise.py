#!/usr/bin/env python3
"""Noise density at the slicer input, with and without the low pass"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sorlux import ngspice  # noqa: E402


def main(output, *runs):
    if not runs or len(runs) % 2:
        raise SystemExit("plot: give pairs of a label and a model bench folder")
    figure, axis = plt.subplots(figsize=(7, 4), dpi=100)
    for (label, folder), colour in zip(zip(runs[::2], runs[1::2]), ("tab:blue", "tab:red", "tab:green")):
        print(f"plot: {label} from {folder}", flush=True)
        table = ngspice.read_table(Path(folder) / "slicer_noise.txt")
        for column in ("frequency", "with_low_pass", "without_low_pass"):
            if column not in table:
                raise SystemExit(f"plot: {folder}/slicer_noise.txt has no column {column}")
        freq = np.array(table["frequency"])
        axis.loglog(freq, 1e9 * np.array(table["without_low_pass"]), color=colour, linestyle="--",
                    label=f"{label}, without the low pass")
        axis.loglog(freq, 1e9 * np.array(table["with_low_pass"]), color=colour, label=f"{label}, with the low pass")
    axis.set_xlim(1e5, 1e9)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Differential noise density (nV/rtHz)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output)
    print(f"plot: wrote {output}", flush=True)


if __name__ == "__main__":
    main(sys.argv[1], *sys.argv[2:])
