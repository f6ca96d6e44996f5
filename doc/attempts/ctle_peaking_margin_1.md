# ctle_peaking_margin, attempt 1

The low pass between the CTLE and the slicer first had 85 kOhm series resistors (res_high_po, 0.69 x 180 um) and switched capacitors of 13, 26 and 53 fF a side. The resistors isolate most of the slicer's gate capacitance from the CTLE outputs, so the least peaking lost only 0.25 dB. With the slicer's own 50 fF behind 85 kOhm, though, the code-0 corner sat near 27 MHz at tt and 21 MHz at ss_hot, where the die trims to code 0, and the equalized bandwidth there fell to 10.7 MHz.

| Figure | Corner | Without the low pass | This attempt |
|---|---|---|---|
| Least peaking | ff_cold | 26.81 dB | 26.56 dB |
| Equalized bandwidth | ss_hot | 13.9 MHz | 10.68 MHz |
| Equalized bandwidth | tt | 19.2 MHz | 11.09 MHz |

Runs: `signoff sim signoff/sorlux_rx.toml ctle_peak --corner ff_cold` and `trim` at ss_hot and tt, on scratch copies of commit cfa7308 with the low pass added, rx_tia, rx_ctle and rx_slicer extracted, rx_lpf schematic. The bandwidth at ss_hot left no margin to the specification's 10 MHz, and ff, 85 C, 1.62 V with high passives trims to code 0 with 12% less bandwidth than ss_hot, so the resistors were made smaller.
