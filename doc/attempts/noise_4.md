# noise, attempt 4

Attempt 3 with tail fingers of 75/3 um, twice as wide, and the VBP diode in rx_bias widened to match, so that the tails keep their current with less Vds at ss, -20 C, 1.62 V with low passives.

| Figure, extracted | Attempt 3 | Attempt 4 |
|---|---|---|
| noise, ff_cold | 55.8 nA | 56.4 nA |
| noise, tt | 50.2 nA | 50.4 nA |
| ctle_peaking, least of four corners | 27.23 dB | 27.32 dB |
| ctle_dark_current, ss_cold | -2.71% | -1.88% |
| ctle_dark_current, ss, -20 C, 1.62 V, low passives | -6.72% | -3.95% |
| tia_phase_margin, ss_cold | 60.4 deg | 58.8 deg |
| tia_phase_margin, ss, -20 C, 1.62 V, low passives | 50.6 deg | 49.0 deg |
| startup_fast_ramp, ss_cold | 3.04 us | 3.78 us |

Runs: `signoff sim signoff/sorlux_rx.toml BENCH --corner CORNER` and `signoff sim crossings/crossings.toml tia_loop --corner ss_cold_low`, extracted front end, commit 8ce3c5e. The dark current at the crossing was mended, but the tails' larger drain capacitance on the source nodes keeps the pair's sources from following its gates at the TIA's 80 MHz crossover, so TIA_OUT sees more of the pair's gate capacitance and the TIA's phase margin at the crossing fell under 50 deg. The change was reverted. A series resistor ahead of INN would isolate that capacitance from the TIA loop, which could bring the wider tails back.
