# ctle_peaking_margin, attempt 4

The CTLE was redesigned for the noise row in the same work (90 uA tails, 7.4 kOhm loads, Rs at 0.54 of its old value), which raised its least peaking to about 27.2 dB and lowered its output resistance. Its outputs then drive the low pass's resistors with less loss, and the low pass was resized for it: 30 kOhm series resistors, a fixed 15 fF a side, and switched capacitors of 40, 80 and 160 fF. The 30 fF fixed capacitor of a first try gave 26.43 dB at ss_cold, and a bypass of the resistors at code 0 left a die at ss_hot with 4.21 uA of sensitivity.

| Figure | Corner | Value |
|---|---|---|
| Least peaking | ss_cold | 26.60 dB |
| Least peaking | ff_cold | 26.97 dB |
| Sensitivity, and with 200 uA of DC light | ss_hot | 2.80 and 10.35 uA pp |
| Sensitivity, and with 200 uA of DC light | ff_cold | 2.74 and 11.10 uA pp |

Runs: `signoff sim signoff/sorlux_rx.toml` of ctle_peak and model at each corner named, on scratch copies of the working tree after the merge of the new CTLE, rx_tia, rx_ctle and rx_slicer extracted, rx_lpf schematic. The row is met.
