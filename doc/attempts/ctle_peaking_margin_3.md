# ctle_peaking_margin, attempt 3

The series resistors are 60 kOhm (0.69 x 126.6 um) and the switched capacitors 17, 34 and 68 fF a side, which is the low pass as built. The loading costs 0.46 dB of peaking at ff_cold and 0.45 dB at ss_cold, so the row's 26.5 dB is missed there, while the specification's 26 dB holds.

| Figure | Corner | Value |
|---|---|---|
| Least peaking | tt | 26.71 dB |
| Least peaking | ss_cold | 26.36 dB |
| Least peaking | ss_hot | 26.90 dB |
| Least peaking | ff_cold | 26.35 dB |
| Equalized bandwidth | ss_hot | 11.73 MHz |
| Equalized bandwidth | tt | 12.27 MHz |
| Equalized bandwidth | ff_cold | 12.86 MHz |

Runs: `signoff sim signoff/sorlux_rx.toml ctle_peak` and `trim` at each corner on scratch copies of the working tree after commit cfa7308, rx_tia, rx_ctle and rx_slicer extracted, rx_lpf schematic. Peaking and the bandwidth at code 0 pull the resistor in opposite directions: below about 60 kOhm the CTLE's outputs are loaded harder near their peak, and above it the slicer's gate capacitance puts the code-0 corner too low. What remains is more peaking in the CTLE itself, or a slicer with less input capacitance, neither of which is built.
