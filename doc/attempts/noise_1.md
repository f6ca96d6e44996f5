# noise, attempt 1

The CTLE's tails and bleed sinks inject their noise at nodes that reach the outputs unattenuated up to p1, so it is referred to the input through G = gm / P, close to 2 / Rs. This attempt kept the 60 uA tails and raised G alone. Rs went to 0.65 of its value, Cs to three 27.13 um units (1.54 times the area) to hold the zero, RD to 10 kOhm (43 um) to keep A0 near 0.2 at the least code, and the bleed sinks to three fingers (22.5 uA), so that the output common mode stayed near 0.38 V at tt.

| Figure | Before | Attempt 1 |
|---|---|---|
| noise, ff_cold | 78.8 nA | 55.2 nA |
| noise, tt | 67.6 nA | 49.4 nA |
| ctle_peaking, ss_cold | 27.47 dB | 25.58 dB |
| ctle_peaking, ff_cold | 27.41 dB | 25.99 dB |
| ctle_peaking, tt | 27.84 dB | 26.14 dB |

Runs: `signoff sim signoff/sorlux_rx.toml noise --schematic` at ff_cold and tt and `ctle_peak --schematic` at each corner, on commit cfa7308 with the cell changed in the working tree. The noise row is met, but the peaking fell under 26 dB. Before the change the peaking was already at the maximum that the pair's gm over the output capacitance allows, so a smaller P loses peaking one for one. More gm is needed.
