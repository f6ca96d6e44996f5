# Bench CPU times

Each time is the user CPU time of one run at tt, measured with `/usr/bin/time` around `signoff sim signoff/sorlux_rx.toml BENCH --corner tt` on the 8-core development machine, with rx_tia, rx_ctle, rx_lpf and rx_slicer extracted. A plain run at a corner also runs the rows of the RGB range, so the rows for trim, link, ctle_peak, model and test_mode were measured as the pair of runs at tt on commit a75ab2b, with one other signoff run beside them, and are given as the mean of the pair. The link bench's white run holds three PRBS7 runs and its RGB run two, so the pair took 442 s. The tia_loop row is the pair of runs at tt on commit fb8c46b, given as the mean, where each run computes the loop three times (the mean light, no light and test mode). The rows for noise and offset are from commit 2b2ab96, and the other rows from commit 571af5d (recovery from 4e74a13). Each includes signoff's own set-up of that run, which extracts the drawn blocks that the bench uses, so the shortest benches read several seconds high. The offset run is one sample without mismatch, which costs the same as one with.

| Bench | CPU a run | Runs in CI | CPU in CI |
|---|---|---|---|
| trim | 13 s | 8, four in each range | 1.7 min |
| link | 221 s | 8, four in each range | 29.5 min |
| test_mode | 161 s | 4, and 1 with RANGE high | 13.4 min |
| tia_loop | 28 s | 8, four in each range, and 8 more for each of the planted faults dcr_inputs_swapped and gate_resistor_bridged | 11.2 min |
| bias_start | 20 s | 4, and 4 more for the planted fault startup_gate_on_vss | 2.6 min |
| ctle_peak | 6 s | 8, 4 more for the planted fault range_gate_on_test_en, and 10 in `signoff/rx_ctle.toml` | 2.2 min |
| slicer | 7 s | 4, and 3 in `signoff/rx_slicer.toml` | 0.8 min |
| offset | 80 s | 60 with mismatch, and 4 without | 85 min |
| noise | 9 s | 4 | 0.6 min |
| model | 19 s | 8, and 4 more for each of the planted faults cs_side_halved and low_pass_bits_swapped | 5.1 min |
| lpf_corner | 2 s | 5 in `signoff/rx_lpf.toml` | 0.2 min |
| dcr_loop | 2 s | 4 | 0.1 min |
| recovery | 156 s | 1 | 2.6 min |
| bist_sim | 1 s | 1, and 1 more for the planted fault bist_prbs_tap | 0.1 min |
| bist_flow | 98 s | 1 | 1.6 min |

The rows add up to about 147 CPU-minutes, against 126 CPU-minutes of user time for the whole `.ci/run` on a clean clone of commit b5b37d1, with nothing else running, which took 18.6 minutes of wall time on 8 cores. The rows read high because they were measured with other runs beside them. The run on commit a75ab2b took 148 CPU-minutes and 37.3 minutes beside `make crossings`, which ran three benches at a time. On 2 cores the whole run would take about 65 minutes, inside the 120 minutes and the 200 CPU-minutes that CI allows. The times depend on the machine. On commit 4bdd183 the whole `.ci/run` on a clean clone, with nothing else running, took 196 CPU-minutes of user time and 29.2 minutes of wall time on a machine where the test_mode pair at tt took 455 CPU-s on commit a75ab2b, against the 322 s of the table, and 438 s on commit 4bdd183 (`signoff sim`, one other signoff run beside it). That machine ran about 40% slower, and on it the whole run is near the 200 CPU-minutes and would take about 100 minutes on 2 cores. A second clean-clone run on the same machine, on commit 25c3274 with the same circuits and benches, took 154 CPU-minutes and 22.5 minutes of wall time, and a third, on commit 2317af5, took 206 CPU-minutes and 29.7 minutes, so the machine's own speed moved by about a third between runs, and on its slow runs the whole CI is over the 200 CPU-minutes that CI allows. The offset bench's 64 runs are the largest share. The RGB range added about 20 CPU-minutes, most of it in the link bench's four runs with RANGE high. The offset row dominates, because each of its 64 runs has its own trim search and ten bisection trials of the whole extracted receiver. The recovery bench holds the clock low for 3 ms after each light step, so ngspice takes long steps until the 3 us of clocked data. It also runs ten ramps of DC light, five rates each way, each held for 0.2 to 0.9 ms with long steps before its 3 us of clocked data, at about 10 s a ramp. The light_step bench of `make light-steps` is not part of CI. Its two steps keep the clock running for 203 us each, at about 0.3 CPU-s a bit, and run side by side on two cores. One run took 42 CPU-minutes and 21 minutes of wall time at commit 1214fa9. `make crossings` took 49 minutes of wall time on commit a75ab2b with three benches at a time, beside the CI run for most of it.
