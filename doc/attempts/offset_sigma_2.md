# offset_sigma, attempt 2

The two runs at 85 C that gave no value were limited by the CTLE pair in triode (see eye_height attempt 2). With the pair and cascodes at 352/0.18 um and the lower output common mode, every run flips on both ramps.

| Temperature | Before | After |
|---|---|---|
| -20 C | 1.14 uA | 1.10 uA |
| 27 C | 1.15 uA | 1.11 uA |
| 85 C | 2 runs without a value | 1.10 uA |

Runs: `signoff sim signoff/sorlux_rx.toml offset --corner tt`, schematic, 20 fixed-seed samples a temperature. The row is met on the schematic. It is still to be met on the extracted front end.
