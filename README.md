# sorlux-rx

sorlux-rx is the visible-light receiver front end of a SKY130 smart-building sensor chip. It takes commands and firmware from LED luminaires at 20 Mb/s on-off keying, through a phosphor white LED whose own bandwidth is only 500 kHz. A shunt-feedback TIA turns the photodiode current into a voltage, and an RC averager makes its running mean as the slicing threshold, so the signal path has no coupling capacitor. A PMOS-input CTLE with RC source degeneration puts its zero on the LED pole and restores a channel of more than 10 MHz. An RC low pass whose corner follows the same trim code limits the band of boosted noise that reaches the slicer, and a clocked StrongARM slicer decides each bit. For production test, TEST_EN opens the degeneration capacitor's switches and a current injector drives a PRBS7 pattern from the BIST logic into the TIA input. RANGE switches most of the degeneration capacitor out, which moves the zero a decade up for a phosphor-free RGB LED.

Every block is transistor-level SPICE on the sky130A kit, and the BIST is synthesisable SystemVerilog. The TIA, the CTLE, the low pass and the slicer are drawn by short Magic scripts from the kit's device generators.

```
 bench                         sorlux_rx                                                          logic
 LED model --> PD model --PD--> rx_tia --TIA_OUT-------------------> INN             OUTP --> rx_lpf --> INP
 500 kHz      1.6 pF, 0.4 A/W    ^       |                                rx_ctle                          rx_slicer --DOUT--> rx_bist
                                 |       +--> rx_ref --REF----+----> INP             OUTN --> rx_lpf --> INN   ^  NOR SR     |
                                 +--< rx_dcr <----------------+                                                 |             |
 tester 5 uA --IINJ--> rx_inj ---+                          TRIM[2:0] TEST_EN RANGE VBP <-- rx_bias   TRIM[2:0]      CLK (bench)    |
                         ^ DATA <-------------------------------------------------------------------------------- INJ_DATA ---+
```

## Results

The datasheet, `doc/datasheet.md`, is the user guide: pins, operating conditions, electrical characteristics with the run behind each figure, the trim and test-mode procedures, the areas and the main curves. This section keeps the short table.

rx_tia, rx_ctle, rx_lpf and rx_slicer are drawn in Magic and simulated from their extracted layouts, with capacitance only. rx_bias, rx_ref, rx_dcr and rx_inj stay schematic, and the wires between blocks carry estimated loads in `cells/sorlux_rx.sp`. The limits file's four corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -20 C, resistors and capacitors high), ss_hot (1.62 V, 85 C, high) and ff_cold (1.98 V, -20 C, low).

The extracted figures are from the `signoff run signoff/sorlux_rx.toml` of `.ci/run` on a clean clone of commit b5b37d1, except the rows tia_phase_margin, rgb_tia_phase_margin and noise, which are from `signoff run signoff/sorlux_rx.toml` on a clean clone of commit fb8c46b, after the CTLE's INN gate resistor, and the rx_ctle row, from `signoff run signoff/rx_ctle.toml` on the same circuits. The rows of the model bench are from the CI run of commit 91361a1, once the model fitted the TIA at the CTLE pair's gate. The CI run of commit a75ab2b, the same circuits without the two rows of the TIA loop with RANGE high, gave the same figures. The BIST rows are from the same run, as RTL simulation and the stock flow, and the model rows compare the model with the chain on the same netlists. The schematic figures are from one `signoff sim signoff/sorlux_rx.toml` of every bench with `--schematic`, at the same corners and samples, on commit 730012c, before rx_dcr, the low pass, the 90 uA CTLE and the RGB range joined the receiver, so rows added since have none, and the others describe that older design. The worst corner is given.

| Row | Limit | Schematic, worst (730012c) | Extracted, tt | Extracted, worst | Status |
|---|---|---|---|---|---|
| eq_bandwidth | at least 10 MHz | 15.9 (ss_hot) | 12.4 | 12.0 (ss_cold) | met |
| eq_flatness, 100 kHz to 5 MHz | at most 2 dB | 0.4706 (ss_hot) | 0.319 | 0.519 (ff_cold) | met |
| ctle_peaking, least of eight codes | at least 26 dB | 27.4 (ff_cold) | 27.1 | 26.6 (ss_cold) | met |
| link_errors, PRBS7 at 20 Mb/s | 0 | 0 | 0 | 0 | met |
| link_bits | at least 127 | 127 | 127 | 127 | met |
| eye_height | at least 50 mV | 78.7 (ff_cold) | 102 | 65.0 (ff_cold) | met |
| power, tt only | at most 2.5 mW | 0.7767 | 1.005 |  | met |
| offset_sigma, 20 samples at -20, 27, 85 C | at most 1.5 uA | 0.7765 (85 C) | 0.934 to 0.962 | 0.962 (27 C) | met |
| test_errors | 0 | 0 | 0 | 0 | met |
| test_bits | at least 127 | 127 | 127 | 127 | met |
| injector_amplitude | 17 to 23 uA | 19.7 (ss_cold) | 19.9 | 19.7 (ss_cold) | met |
| tia_phase_margin, no light to the 10 uA mean, and test mode with INJ_DATA low | at least 50 deg | 62.4 (ss_cold, mean only) | 70.7 | 57.3 (ss_cold, test mode) | met |
| startup_fast_ramp | at most 5 us | 2.864 (ss_cold) | 2.42 | 3.04 (ss_cold) | met |
| startup_slow_ramp | at most 5 us | 0 | 0 | 0 | met |
| tia_dark_headroom | at most 0.65 V | 0.5972 (ss_cold) | 0.555 | 0.598 (ss_cold) | met |
| slicer_decision, 1 mV | at most 10 ns | 3.002 (ss_cold) | 2.13 | 4.69 (ss_cold) | met |
| slicer_errors | 0 | 0 | 0 | 0 | met |
| ctle_dark_current | -4 to 4 % | -2.136 (ss_cold) | -0.288 | -2.71 (ss_cold) | met |
| offset_systematic | -0.5 to 0.5 uA | 0.2207 (ss_cold) | 0.0704 | 0.102 (ff_cold) | met |
| ctle_dc_gain_least | at least 0.15 | 0.2234 (ff_cold) | 0.186 | 0.179 (ff_cold) | met |
| ctle_dc_gain_most | at most 0.6 | 0.454 (ss_cold) | 0.330 | 0.353 (ss_cold) | met |
| model_agreement, equalized bandwidth | at most 10 % | 2.76 (ff_cold) | 2.11 | 3.38 (ss_cold) | met |
| model_zero | at most 10 % | 6.25 (ss_hot) | 4.28 | 6.69 (ss_hot) | met |
| bist_failures, with the reset test | 0 | RTL | 0 |  | met |
| bist_unknown | 0 | RTL | 0 |  | met |
| flow_violations | 0 | flow | 0 |  | met |
| flow_setup_slack, slow and fast, 5% derate | at least 0 ns | flow | 13.8 |  | met |
| flow_hold_slack, slow and fast, 5% derate | at least 0 ns | flow | 0.241 |  | met |
| ambient_errors, 200 uA of DC light | 0 | not run | 0 | 0 | met |
| ambient_bits | at least 127 | not run | 127 | 127 | met |
| ambient_eye | at least 50 mV | not run | 94.2 | 63.5 (ff_cold) | met |
| dcr_nominal_current | at most 0.5 uA | not run | 0.0415 | 0.0895 (ss_hot) | met |
| dcr_crossover, 50 and 200 uA of DC light | at most 5 kHz | not run | 3.25 | 4.15 (ff_cold) | met |
| dcr_phase_margin | at least 60 deg | not run | 71.1 | 71.1 (tt) | met |
| dcr_gain_120hz | at least 20 dB | not run | 26.4 | 23.9 (ss_hot) | met |
| dcr_noise_share | at most 10 % | not run | 1.08 | 2.57 (ss_hot) | met |
| recovery_settle_up, tt only | at most 2 ms | not run | 0.414 |  | met |
| recovery_settle_down, tt only | at most 2 ms | not run | 0.470 |  | met |
| recovery_errors, tt only | 0 | not run | 0 |  | met |
| recovery_bits, tt only | at least 40 | not run | 48 |  | met |
| ramp_rate, tt only | at least 0.2 uA/us | not run | 0.283 |  | met |
| ramp_errors, tt only | 0 | not run | 0 |  | met |
| eq_bandwidth_most | at most 16 MHz | not run | 12.4 | 12.4 (tt) | met |
| ctle_peaking_margin | at least 26.5 dB | not run | 27.1 | 26.6 (ss_cold) | met |
| model_sensitivity_every_corner | at most 4 uA | not run | 2.34 | 2.56 (ss_hot) | met |
| model_sensitivity_ambient, 200 uA of DC light | at most 12 uA | not run | 9.94 | 10.6 (ff_cold) | met |
| model_codes_left_out | 0 | not run | 0 | 0 | met |
| low_pass_steps | 0 | not run | 0 | 0 | met |
| weakest_errors, 6 uA pp | 0 | not run | 0 | 0 | met |
| weakest_bits | at least 127 | not run | 127 | 127 | met |
| rgb_bandwidth, RANGE high, 5 MHz LED | at least 10 MHz | not run | 18.5 | 15.5 (ff_cold) | met |
| rgb_flatness, 100 kHz to 5 MHz | at most 2 dB | not run | 0.102 | 0.131 (ff_cold) | met |
| rgb_peaking, least of eight codes | 12 to 24 dB | not run | 20.5 | 20.0 (ff_cold) | met |
| rgb_tia_phase_margin, no light to the 10 uA mean, and test mode with INJ_DATA low | at least 50 deg | not run | 65.8 | 57.0 (ss_cold, no light) | met |
| rgb_dcr_nominal_current | at most 0.5 uA | not run | 0.0415 | 0.0895 (ss_hot) | met |
| rgb_errors | 0 | not run | 0 | 0 | met |
| rgb_bits | at least 127 | not run | 127 | 127 | met |
| rgb_eye | at least 50 mV | not run | 102 | 63.3 (ff_cold) | met |
| rgb_ambient_errors, 200 uA of DC light | 0 | not run | 0 | 0 | met |
| rgb_ambient_bits | at least 127 | not run | 127 | 127 | met |
| rgb_ambient_eye | at least 50 mV | not run | 92.7 | 61.1 (ff_cold) | met |
| rgb_model_agreement | at most 10 % | not run | 0.273 | 0.318 (ff_cold) | met |
| rgb_test_errors, tt only | 0 | not run | 0 |  | met |
| rgb_test_bits, tt only | at least 127 | not run | 127 |  | met |
| noise, .noise estimate (stretch) | at most 60 nA | 78.6 (ff_cold) | 52.2 | 59.7 (ff_cold) | met, gates nothing |
| model_sensitivity, tt only (stretch) | at most 3 uA | 6.93 | 2.34 |  | met, gates nothing |
| rgb_model_sensitivity, tt only (stretch) | at most 1.5 uA | not run | 1.19 |  | met, gates nothing |

The rows tia_dark_headroom, slicer_decision, slicer_errors, ctle_dark_current, offset_systematic, ctle_dc_gain_least, ctle_dc_gain_most and model_zero, and every row from ambient_errors to rgb_test_bits, are the project's own. Rows that are not met are listed in `signoff/pending`, which CI prints, with their best figures.

Each drawn block also has its own configuration of kind analog, which checks DRC and LVS and holds one or two rows on the extracted block alone.

| Block | Configuration | Row on the block alone | Extracted, worst corner | Area |
|---|---|---|---|---|
| rx_tia | `signoff/rx_tia.toml` | tia_bandwidth, at least 35 MHz with 1.9 pF at IN | 37.3 MHz (ss_hot) | 2440 um2 |
| rx_ctle | `signoff/rx_ctle.toml` | ctle_peaking_alone, at least 26 dB, also at ff, 85 C, 1.62 V with low passives; ctle_peaking_rgb_alone, 12 to 24 dB with RANGE high | 27.0 dB and 19.4 dB (both at that crossing) | 21174 um2 |
| rx_lpf | `signoff/rx_lpf.toml` | lpf_trim_ratio, the corner at code 0 over that at code 7, at least 3.5, also at fs, -20 C, 1.98 V with low passives | 4.14 (that crossing) | 1471 um2 |
| rx_slicer | `signoff/rx_slicer.toml` | slicer_decision, at most 10 ns, with the planted layout fault slicer_latch_via | 4.69 ns (ss_cold) | 483 um2 |

The crossings that the specification's ranges allow beyond the four corners (ff at 85 C and 1.62 V with low and high passives, tt with low and high passives, ss at -20 C with low passives, ff at -20 C with high passives) are run outside CI by `make crossings`. Every figure is recorded in `doc/crossings.md`.

## Using it

The project needs ngspice with its Icarus bridge (`ivlng.so`), Icarus Verilog, Magic and Netgen, Yosys, OpenROAD and KLayout, OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 with numpy and scipy, the sky130A kit under `$PDK_ROOT`, and the `signoff` command. `signoff` is the project's sign-off tool. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Two commands do all set-up on a fresh machine:

```
make sim     # the link bench at tt: errors, eye and power
make test    # installs missing Python packages, runs the unit tests, then signoff run on every configuration
```

`make sim` installs the Python packages, builds the BIST image and the four layouts, and runs `signoff sim signoff/sorlux_rx.toml link --corner tt`, showing the bench's log as it is written. It takes about 4 minutes. Any other bench runs the same way with its name and a corner, and `--schematic` simulates the drawn blocks from their schematics.

| Target | Does |
|---|---|
| `make layout` | Draws rx_tia, rx_ctle, rx_lpf and rx_slicer from the kit's device generators into `build/gds/`. A Tcl error fails it. |
| `make crossings` | Runs every bench of the receiver except recovery and the BIST's at every crossing, in both ranges where a bench has rows of the RGB range, the offset bench also with 20 mismatch samples at tt with low and high passives, and rewrites `doc/crossings.md`. It took 49 minutes on 8 cores at commit a75ab2b, beside a CI run. |
| `make light-steps` | Runs the light_step bench at tt, which counts the errors after steps of DC light during PRBS7. It is not part of CI, and takes about 21 minutes on two cores. |
| `make offset-breakdown` | Runs the offset bench with mismatch in one device group at a time, at tt with low passives. |
| `make plots` | Redraws the datasheet's curves in `doc/`: the equalized response and the eye at tt and ff_cold in both ranges, the model against the transistors, the noise at the slicer, the recovery after DC light steps, and the layouts. |
| `make flow` | Runs rx_bist through the stock OpenROAD flow on sky130hd and times it at the slow and fast corners, as the bist_flow bench does. |

## Files

| Folder | Contents |
|---|---|
| `cells/` | One subcircuit a block, and `sorlux_rx.sp`, the top-level wiring that the benches include |
| `layout/` | One Magic script a drawn block, and the batch wrapper that fails on a Tcl error |
| `rtl/` | rx_bist, its bench-only d_cosim wrapper, and in `rtl/tb/` its self-checking testbench and reset test |
| `flow/` | The OpenROAD flow's configuration and constraints of rx_bist |
| `model/` | The numpy and scipy model of channel response, noise and offset |
| `benches/` | ngspice decks, and the trim, link, offset, model, recovery, light_step, bist_sim and bist_flow command benches in Python |
| `sorlux/` | Bench measurements and simulation helpers |
| `signoff/` | The configurations, the copy of the locked limits, and the pending list |
| `crossings/` | The configuration of the crossings, which adds their corners to the receiver's |
| `scripts/` | Plots, the crossings record and the offset breakdown |
| `tests/` | Unit tests of the measurements, their cases, and the planted faults |
| `doc/` | Datasheet, design review table, design notes, crossings record, bench CPU times, records of attempts, and pictures |
