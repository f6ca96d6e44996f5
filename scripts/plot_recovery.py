#!/usr/bin/env python3
"""DC light recovery plot"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from recovery import STEP_AT  # noqa: E402
from sorlux import ngspice  # noqa: E402


def main(folder, output):
    folder = Path(folder)
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.4), dpi=100, sharey=True)
    for side, name, title in ((axes[0], "up", "0 to 200 uA"), (axes[1], "down", "200 uA to 0")):
        table = ngspice.read_table(folder / f"{name}.txt")
        for column in ("time", "ref", "tia_out"):
            if column not in table:
                raise SystemExit(f"plot: {name}.txt has no column {column}")
        time = (np.array(table["time"]) - STEP_AT) * 1e3
        shown = time < 1.0
        side.plot(time[shown], np.array(table["tia_out"])[shown], linewidth=0.6, label="TIA_OUT")
        side.plot(time[shown], np.array(table["ref"])[shown], linewidth=1.2, label="REF")
        side.set_xlim(-0.05, 1.0)
        side.set_xlabel("Time after the light step (ms)")
        side.set_title(f"DC light {title}", fontsize=9)
        side.grid(True, linewidth=0.3)
    axes[0].set_ylabel("Voltage (V)")
    axes[0].legend(fontsize=8)
    figure.suptitle("Recovery with the clock held, tt, extracted front end (recovery bench)", fontsize=10)
    figure.tight_layout()
    figure.savefig(output)
    print(f"plot: wrote {output}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_recovery.py RECOVERY_RUN_FOLDER OUTPUT.png")
    main(sys.argv[1], sys.argv[2])
