# Bench CPU times

Each time is the user CPU time of one run at tt, measured with `/usr/bin/time` around `signoff sim signoff/sorlux_rx.toml BENCH --corner tt` on the 8-core development machine, with schematic netlists. The offset time is the mean of the 60 mismatch runs of one `signoff run`.

| Bench | CPU a run | Runs in CI | CPU in CI |
|---|---|---|---|
| trim | 2.9 s | 4 | 12 s |
| link | 106 s | 4 | 7.1 min |
| test_mode | 45 s | 4 | 3.0 min |
| tia_loop | 1.9 s | 4 | 8 s |
| bias_start | 3.6 s | 4, and 4 more for the planted fault | 29 s |
| ctle_peak | 2.4 s | 4 | 10 s |
| slicer | 5.2 s | 4 | 21 s |
| offset | 18 s | 60 | 18 min |
| noise | 1.7 s | 4 | 7 s |

The whole `signoff run` needs about 30 CPU-minutes, which is about 4 minutes of wall time on 8 cores and about 15 minutes on 2. The link bench is the longest single run, because it holds three transients of the whole receiver: the idle eye scan, the DC light step and 154 bits of PRBS7.
