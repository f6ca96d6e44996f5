# ctle_peaking_margin, attempt 2

The series resistors of the low pass were 72 kOhm (0.69 x 152 um), with the same capacitors as attempt 1. The code-0 corner rose and the bandwidth at ss_hot with it, while the least peaking lost 0.36 dB.

| Figure | Corner | Value |
|---|---|---|
| Least peaking | ff_cold | 26.45 dB |
| Equalized bandwidth | ss_hot | 11.23 MHz |
| Equalized bandwidth | tt | 12.02 MHz |
| Equalized bandwidth | ff_cold | 12.22 MHz |

Runs: as in attempt 1, on the same scratch copies. The peaking still missed 26.5 dB, and the bandwidth at ss_hot was still under the 11.5 MHz that the crossing with high passives at 85 C needs.
