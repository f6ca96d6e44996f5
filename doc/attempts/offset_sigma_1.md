# offset_sigma, attempt 1

The first slicer's full-swing tail kicked the CTLE outputs by about 330 mV at every decision, and the CTLE turned part of that into a differential error that depended on its own signal, so the trip moved by up to 13 mV at the slicer input and the decisions dithered near it. Some runs ended a ramp still dithering and gave no value. The slicer tail is now current-limited and a keep-alive holds the pair conducting in reset, which cut the kick to about 82 mV.

| Temperature | Before | After |
|---|---|---|
| -20 C | 1.22 uA, all 20 runs | 1.14 uA, all 20 runs |
| 27 C | 1 run without a value | 1.15 uA, all 20 runs |
| 85 C | 6 runs without a value | 2 runs without a value |

Runs: `signoff run signoff/sorlux_rx.toml` before, `signoff sim signoff/sorlux_rx.toml offset --corner tt` after, schematic, 20 fixed-seed samples a temperature. The two runs at 85 C that still give no value are limited by the CTLE, whose pair nears triode at 85 C and compresses its output to 17 mV for 120 mV at its input.
