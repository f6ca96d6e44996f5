# Bench CPU times

Each time is the user CPU time of one run at tt, measured with `/usr/bin/time` around `signoff sim signoff/sorlux_rx.toml BENCH --corner tt` on the 8-core development machine, with rx_tia, rx_ctle and rx_slicer extracted. The rows for trim, link, ctle_peak, noise, model, tia_loop and offset were measured on the circuits of commit 2b2ab96 with up to eight runs at a time, so they read somewhat high. The other rows are from commit 571af5d (recovery from 4e74a13), and the 90 uA CTLE has made every run of the whole receiver slower since. Each includes signoff's own set-up of that run, which extracts the drawn blocks that the bench uses, so the shortest benches read several seconds high. The offset run is one sample without mismatch, which costs the same as one with.

| Bench | CPU a run | Runs in CI | CPU in CI |
|---|---|---|---|
| trim | 21 s | 4 | 1.4 min |
| link | 293 s | 4 | 19.5 min |
| test_mode | 140 s | 4 | 9.3 min |
| tia_loop | 10 s | 4, and 4 more for the planted fault dcr_inputs_swapped | 1.3 min |
| bias_start | 20 s | 4, and 4 more for the planted fault startup_gate_on_vss | 2.6 min |
| ctle_peak | 10 s | 4, and 5 in `signoff/rx_ctle.toml` | 1.5 min |
| slicer | 7 s | 4, and 3 in `signoff/rx_slicer.toml` | 0.8 min |
| offset | 80 s | 60 with mismatch, and 4 without | 85 min |
| noise | 9 s | 4 | 0.6 min |
| model | 24 s | 4, and 4 more for each of the planted faults cs_side_halved and low_pass_bits_swapped | 4.8 min |
| dcr_loop | 2 s | 4 | 0.1 min |
| recovery | 156 s | 1 | 2.6 min |
| bist_sim | 1 s | 1, and 1 more for the planted fault bist_prbs_tap | 0.1 min |
| bist_flow | 98 s | 1 | 1.6 min |

The rows add up to about 131 CPU-minutes, against 126 CPU-minutes of user time for the whole `.ci/run` on a clean clone of commit 2b2ab96, with nothing else running, which took 20.2 minutes of wall time on 8 cores. On 2 cores it would take about 65 minutes, inside the 120 minutes and the 200 CPU-minutes that CI allows. The 90 uA CTLE has more fingers in its extracted netlist, and the link bench now holds a third PRBS7 run at the weakest light, so the whole run costs about 50 CPU-minutes more than at commit 571af5d. The offset row dominates, because each of its 64 runs has its own trim search and ten bisection trials of the whole extracted receiver. The link bench holds three PRBS7 runs, the nominal light, 200 uA of DC light and the weakest light, after one trim search. The recovery bench holds the clock low for 3 ms after each light step, so ngspice takes long steps until the 3 us of clocked data. It also runs ten ramps of DC light, five rates each way, each held for 0.2 to 0.9 ms with long steps before its 3 us of clocked data, at about 10 s a ramp. Its time was measured at commit 4e74a13, with no other run of this worktree beside it. The light_step bench of `make light-steps` is not part of CI. Its two steps keep the clock running for 203 us each, at about 0.3 CPU-s a bit, and run side by side on two cores. One run took 42 CPU-minutes and 21 minutes of wall time at commit 1214fa9.
