# noise, attempt 3

This is the design that was adopted. The tails carry 90 uA each on 12 fingers of 37.5/3 um, and the pair is 448/0.18 um, 27% wider, so that its Vsg rises less with the current. Rs is 0.54 of its value before (56 kOhm nominal), Cs is four 25.2 um MIM units, RD is 7.4 kOhm (1.41 x 32 um), and the bleed sinks keep their five fingers of 7.5 uA, now 3/4 um. The output common mode is 0.42 V at tt, 0.33 V at ss_cold and 0.47 V at ss_hot.

| Figure, extracted | Before (CI, cfa7308) | Attempt 3 |
|---|---|---|
| noise, ff_cold | 76.4 nA | 55.8 nA |
| noise, tt | 65.6 nA | 50.2 nA |
| noise, ss_cold and ss_hot | | 40.9 and 46.5 nA |
| ctle_peaking, least of four corners | 26.8 dB (ff_cold) | 27.23 dB (ss_cold) |
| ctle_peaking at ff, 85 C, 1.62 V, low passives | 26.43 dB | 27.03 dB |
| mid_zero_khz, tt | 493 kHz | 499 kHz |
| eq_bandwidth, least | 13.7 MHz (ss_hot) | 13.1 MHz (ss_hot) |
| eye_height, ff_cold | 84.5 mV | 66.0 mV |
| ambient_eye, ff_cold | 82.0 mV | 64.0 mV |
| power, tt | 0.898 mW | 1.005 mW |
| ctle_dark_current, ss_cold | -2.17% | -2.71% |
| tia_phase_margin, ss_cold | 63.7 deg | 60.4 deg |
| model_zero, worst | 3.88% (tt) | 3.92% (ss_hot) |

Runs: `signoff sim signoff/sorlux_rx.toml BENCH --corner CORNER` of the noise, ctle_peak, trim, link, tia_loop and model benches at the four corners, and `signoff sim crossings/crossings.toml ctle_peak --corner ff_hot_low`, extracted front end, commit 93bafb4. The noise row is met at every corner. The eyes are smaller because A0 is lower (0.18 to 0.35 over the codes and corners, against 0.22 to 0.46). Two figures moved the wrong way. The stretch row model_sensitivity rose from 5.72 to 7.08 uA at tt (11.1 uA at ff_cold), because the lower RD moves the CTLE's output poles up and the slicer sees more of the boosted noise above 10 MHz. At ss, -20 C, 1.62 V with low passives the CTLE's supply current with no light fell to -6.72% of its value at the mean light (tia_loop of the crossings configuration, extracted, on a copy of commit 93bafb4), against -5.1% before, and the TIA's phase margin there is 50.6 deg.

The drawn CTLE passes DRC and LVS, and its own row ctle_peaking_alone reads 27.09 dB at its worst corner (`signoff run signoff/rx_ctle.toml`, commit 65773be). It covers 19898 um2, against 12222 um2 before, mostly for the four Cs units and the wider tails. The fault cs_side_halved, rebuilt for the four 25.2 um units, is caught by model_zero at 82.5% (model bench at ff_cold, extracted, on a patched copy of commit 93bafb4).

The offset sigma at tt is 0.80 uA at -20 C and 0.86 uA at 27 C, 20 samples each (offset bench, extracted, commit 1c885f6). The 85 C samples, the systematic offset and the offset bench at ff_cold are still to be run on the drawn block.
