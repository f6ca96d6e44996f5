#!/usr/bin/env python3
"""Eye at the slicer input from link runs"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sorlux import chain, measure, ngspice  # noqa: E402

# skip the bits before the compared window, as the link bench does
FIRST_BIT = 27
START = 100e-9


def folded(folder):
    """Slicer input difference folded over two bits about each rising clock edge, in ns and mV."""
    table = ngspice.read_table(Path(folder) / "prbs.txt")
    for column in ("time", "clk", "difference"):
        if column not in table:
            raise ngspice.SimulationError(f"{folder}/prbs.txt has no column {column}")
    time, clock, difference = (np.array(table[name]) for name in ("time", "clk", "difference"))
    edges = measure.crossings(time, clock, clock.max() / 2, rising=True)
    edges = edges[edges > START + FIRST_BIT * chain.BIT_TIME]
    if edges.size < 10:
        raise measure.MeasureError(f"{folder}: fewer than 10 clock edges in the compared window")
    traces = []
    offsets = np.linspace(-chain.BIT_TIME, chain.BIT_TIME, 201)
    for edge in edges[:-1]:
        instants = edge + offsets
        if instants[-1] > time[-1]:
            break
        traces.append(measure.sample(time, difference, instants))
    return offsets * 1e9, np.array(traces) * 1e3


def main(output, runs):
    figure, axes = plt.subplots(1, len(runs), figsize=(3.3 * len(runs), 3.2), dpi=100, sharey=True, squeeze=False)
    for panel, (label, folder) in zip(axes[0], runs):
        offsets, traces = folded(folder)
        for trace in traces:
            panel.plot(offsets, trace, color="tab:blue", linewidth=0.4, alpha=0.5)
        panel.axvline(0, color="black", linewidth=0.6, linestyle="--")
        panel.set_title(label, fontsize=9)
        panel.set_xlabel("Time from the clock edge (ns)")
        panel.grid(True, linewidth=0.3)
    axes[0][0].set_ylabel("SLP - SLN (mV)")
    figure.tight_layout()
    figure.savefig(output)
    print(f"plot: wrote {output} from {len(runs)} link runs")


if __name__ == "__main__":
    if len(sys.argv) < 4 or len(sys.argv) % 2:
        sys.exit("usage: plot_eye.py OUTPUT.png LABEL LINK_RUN_FOLDER [LABEL LINK_RUN_FOLDER ...]")
    main(sys.argv[1], list(zip(sys.argv[2::2], sys.argv[3::2])))
