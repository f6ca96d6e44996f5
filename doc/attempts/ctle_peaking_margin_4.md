# ctle_peaking_margin, attempt 4

Code 0 is the code with the least peaking, and the dies that trim to it (high passives, ss_hot) already have the lowest CTLE poles, so the low pass gains least there. rx_lpf now decodes code 0 with a NOR of the trim pins and bypasses its series resistors with 1/0.15 um NMOS switches, so at code 0 the CTLE sees nearly the load it had before the low pass. The other codes keep 60 kOhm and the switched capacitors of attempt 3, and their larger peaking covers the loading. A 4 um bypass switch first lost 0.1 dB more through its junctions.

| Figure | Corner | Value |
|---|---|---|
| Least peaking | ff_cold | 26.53 dB |
| Least peaking | ss_cold | 26.67 dB |
| Least peaking, rx_ctle alone | ff, 85 C, 1.62 V, low passives | 26.16 dB |
| Equalized bandwidth | ss_hot | 13.44 MHz |

Runs: `signoff sim` of ctle_peak and trim in `signoff/sorlux_rx.toml`, and of ctle_peak in `signoff/rx_ctle.toml`, on scratch copies of the working tree after commit cfa7308, rx_tia, rx_ctle and rx_slicer extracted, rx_lpf schematic. The row is met at the corners of these runs. The cost is that a die at code 0 has no low pass, so its sensitivity rests on its own CTLE poles (3.33 uA, and 11.69 uA with 200 uA of DC light, at ss_hot in the model bench).
