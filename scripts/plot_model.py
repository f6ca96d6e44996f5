#!/usr/bin/env python3
"""Model against the transistors, from a model run"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import channel, fit  # noqa: E402
from sorlux import chain, ngspice  # noqa: E402


def main(folder, output, title):
    folder = Path(folder)
    log = (folder / "command.log").read_text()
    code = int(ngspice.echoed(log, ["code"])["code"])

    # fit the blocks again from the run's own tables
    response = ngspice.read_table(folder / "tia_ac.txt")
    ctle_responses = {}
    for each in chain.CODES:
        table = ngspice.read_table(folder / f"ctle_ac{each}.txt")
        ctle_responses[each] = (np.array(table["frequency"]), ngspice.complex_column(table, "ctle"))
    blocks, _ = fit.fit_blocks(chain.LED_POLE, np.array(response["frequency"]), ngspice.complex_column(response, "tia"),
                               ngspice.complex_column(response, "ref"), ctle_responses,
                               gate=ngspice.complex_column(response, "gate"))
    tia = blocks.tia

    simulated = ngspice.read_table(folder / f"ac{code}.txt")
    chain_freq = np.array(simulated["frequency"])
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.semilogx(chain_freq, 20 * np.log10(np.array(simulated["magnitude"]) / 1e3), label="transistors (chain AC)")
    axes.semilogx(chain_freq, 20 * np.log10(np.abs(channel.equalized(chain_freq, blocks, code)) / 1e3), "--",
                  label="model")
    axes.semilogx(chain_freq, 20 * np.log10(np.abs(channel.pole(chain_freq, chain.LED_POLE) * channel.tia(chain_freq, tia))
                                            / 1e3), ":", label="LED and TIA alone (model)")
    error = ngspice.echoed(log, ["bw_err_pct"])["bw_err_pct"]
    axes.set_xlim(1e4, 3e8)
    axes.set_ylim(-20, 35)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Transimpedance (dB re 1 kOhm)")
    axes.set_title(f"{title}, code {code}, bandwidth error {error:.1f}%", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output)
    print(f"plot: wrote {output}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: plot_model.py MODEL_RUN_FOLDER OUTPUT.png TITLE")
    main(*sys.argv[1:])
