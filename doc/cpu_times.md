# Bench CPU times

Each time is the user CPU time of one run at tt, measured with `/usr/bin/time` around `signoff sim signoff/sorlux_rx.toml BENCH --corner tt` on the 8-core development machine, with rx_tia, rx_ctle and rx_slicer extracted. It includes signoff's own set-up of that run, which extracts the drawn blocks that the bench uses, so the shortest benches read several seconds high. The offset run is one sample without mismatch, which costs the same as one with.

| Bench | CPU a run | Runs in CI | CPU in CI |
|---|---|---|---|
| trim | 18 s | 4 | 1.2 min |
| link | 180 s | 4 | 12 min |
| test_mode | 231 s | 4 | 15 min |
| tia_loop | 10 s | 4 | 0.7 min |
| bias_start | 42 s | 4, and 4 more for the planted fault | 5.6 min |
| ctle_peak | 15 s | 4, and 5 in `signoff/rx_ctle.toml` | 2.3 min |
| slicer | 15 s | 4, and 3 in `signoff/rx_slicer.toml` | 1.8 min |
| offset | 59 s | 60 with mismatch, and 4 without | 63 min |
| noise | 11 s | 4 | 0.7 min |
| model | 17 s | 4, and 4 more for the planted fault cs_side_halved | 2.3 min |
| bist_sim | 3 s | 1, and 1 more for the planted fault bist_prbs_tap | 0.1 min |
| bist_flow | 170 s | 1 | 2.8 min |

The bist_flow time is the flow's own, on 2 threads, and the timing of the final layout at two corners (125 s of wall time). The whole `.ci/run` needs about 110 CPU-minutes. On a clean clone of commit 730012c it took 18.4 minutes of wall time on 8 cores, with nothing else running, and it would take about an hour on 2 cores. The offset row dominates, because each of its 60 samples runs its own trim search and a 4 us transient of the whole extracted receiver. The extracted CTLE has one device a finger, which makes a transient of the whole receiver about 3.5 times slower than on the schematic.
