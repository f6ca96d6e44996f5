# Bench CPU times

Each time is the user CPU time of one run at tt, measured with `/usr/bin/time` around `signoff sim signoff/sorlux_rx.toml BENCH --corner tt` on the 8-core development machine at commit 571af5d, with rx_tia, rx_ctle and rx_slicer extracted. Four benches ran at a time, beside a `make crossings` run on four more cores, so the times read somewhat high. Each includes signoff's own set-up of that run, which extracts the drawn blocks that the bench uses, so the shortest benches read several seconds high. The offset run is one sample without mismatch, which costs the same as one with.

| Bench | CPU a run | Runs in CI | CPU in CI |
|---|---|---|---|
| trim | 14 s | 4 | 0.9 min |
| link | 167 s | 4 | 11.1 min |
| test_mode | 140 s | 4 | 9.3 min |
| tia_loop | 7 s | 4, and 4 more for the planted fault dcr_inputs_swapped | 0.9 min |
| bias_start | 20 s | 4, and 4 more for the planted fault startup_gate_on_vss | 2.6 min |
| ctle_peak | 6 s | 4, and 5 in `signoff/rx_ctle.toml` | 0.9 min |
| slicer | 7 s | 4, and 3 in `signoff/rx_slicer.toml` | 0.8 min |
| offset | 52 s | 60 with mismatch, and 4 without | 55.5 min |
| noise | 6 s | 4 | 0.4 min |
| model | 14 s | 4, and 4 more for the planted fault cs_side_halved | 1.9 min |
| dcr_loop | 2 s | 4 | 0.1 min |
| recovery | 156 s | 1 | 2.6 min |
| bist_sim | 1 s | 1, and 1 more for the planted fault bist_prbs_tap | 0.1 min |
| bist_flow | 98 s | 1 | 1.6 min |

The rows add up to about 89 CPU-minutes. The whole `.ci/run` on a clean clone of commit 571af5d, with nothing else running, took 10.8 minutes of wall time on 8 cores and 74 minutes of user CPU, so it would take about 40 minutes on 2 cores, well inside the 200 CPU-minutes that CI allows. The offset row dominates, because each of its 64 runs has its own trim search and an 8 us transient of the whole extracted receiver. The link bench holds two PRBS7 runs, the nominal light and 200 uA of DC light, after one trim search. The recovery bench holds the clock low for 3 ms after each light step, so ngspice takes long steps until the 3 us of clocked data. It also runs ten ramps of DC light, five rates each way, each held for 0.2 to 0.9 ms with long steps before its 3 us of clocked data, at about 10 s a ramp. Its time was measured at commit 4e74a13, with no other run of this worktree beside it. The light_step bench of `make light-steps` is not part of CI. Its two steps keep the clock running for 203 us each, at about 0.3 CPU-s a bit, and run side by side on two cores. One run took 42 CPU-minutes and 21 minutes of wall time at commit 1214fa9.
