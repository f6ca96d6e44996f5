# noise, attempt 2

The tails went from 8 to 12 fingers of the VBP diode (90 uA each), which raises gm, and Rs to 0.56 of its first value with four 25.05 um Cs units. RD was 7.4 kOhm (32 um), and the bleed sinks kept their five 4/4 um fingers, each over a 1.1 kOhm res_high_po (0.69 x 3.2 um) to VSS, with the reference degenerated in the same ratio. The pair was 448/0.165 um, because at 90 uA a 0.18 um pair of the old width left the tails too little Vds at ss, -20 C, 1.62 V with low passives.

| Figure | Before | Attempt 2 |
|---|---|---|
| noise, ff_cold | 78.8 nA | 54.9 nA |
| noise, tt | 67.6 nA | 49.6 nA |
| ctle_peaking, least of four corners | 27.41 dB (ff_cold) | 27.43 dB (ss_cold) |
| ctle_dark_current, ss_cold | -2.14% | -1.56% |
| ctle_dark_current, ss, -20 C, 1.62 V, low passives | -5.01% | -3.13% |
| offset_sigma, tt | 0.78 uA | 1.46 uA (85 C) |

Runs: `signoff sim signoff/sorlux_rx.toml` of the noise, ctle_peak, tia_loop and offset benches with `--schematic`, and `signoff sim crossings/crossings.toml tia_loop --corner ss_cold_low --schematic`, on commit cfa7308 with the cell changed in the working tree. Every row was met, but the offset sigma doubled and sat 3% under its limit. With the pair at 448/0.18 um and undegenerated sinks it was 0.75 uA, so the 0.165 um pair was dropped. The degenerated sinks bought about 4 nA at ff_cold for 0.3 dB of peaking, and would have needed two more source nets and three resistors in the sink row, whose 4 um strips have room for only three bands.
