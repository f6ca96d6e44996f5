# sorlux-rx datasheet

sorlux-rx is a visible-light receiver front end for a sensor chip on the sky130A kit. It receives 20 Mb/s on-off keyed light from a phosphor white LED whose own bandwidth is 500 kHz, and gives you one decided bit a clock on DOUT. A shunt-feedback TIA turns the photodiode current into a voltage, and an RC averager makes its running mean, which is the slicing threshold, so the signal path has no coupling capacitor. A PMOS-input CTLE with RC source degeneration places its zero on the LED pole and restores an equalized channel of more than 10 MHz. A StrongARM slicer with a NOR SR latch decides each bit on the rising clock edge. A slow servo sinks the mean photocurrent above about 13 uA from the TIA input, so DC light from daylight or lamps does not use up the TIA's range. For production test, TEST_EN opens the switch in series with the degeneration capacitor, and a current injector drives the PRBS7 pattern of the BIST logic into the TIA input, so the part tests itself without light. RANGE switches most of the degeneration capacitor out for a phosphor-free RGB LED, whose own pole sits near 5 MHz, so the same receiver serves tunable-colour luminaires.

## Block diagram

```
 LED  --> photodiode --PD--> rx_tia --TIA_OUT--------------------> INN             OUTP --> INP
 500 kHz  1.6 pF, 0.4 A/W     ^       |                                 rx_ctle          rx_slicer --DOUT--> rx_bist
                              |       +--> rx_ref --REF----+-----> INP             OUTN --> INN   ^  NOR SR     |
                              +--< rx_dcr <----------------+                                      |             |
 tester 5 uA --IINJ--> rx_inj-+                          TRIM[2:0] TEST_EN RANGE VBP <-- rx_bias       CLK            |
                         ^ DATA <-------------------------------------------------------------------- INJ_DATA --+
```

| Block | Function | Drawn |
|---|---|---|
| rx_tia | Shunt-feedback TIA on an inverter core whose current source follows VBT. Rf is 21.7 kOhm at tt (a 1.8 kOhm tap and two straight segments), Cf 67 fF. | yes |
| rx_ref | RC averager of 1.6 MOhm and 10.2 pF, a pole near 10 kHz | no |
| rx_dcr | DC light servo: compares REF with a quarter-scale TIA replica at a 13 uA mean, integrates on 30 pF of gate, and sinks the excess mean current from PD through a degenerated NMOS | no |
| rx_ctle | PMOS pair with split tails, Rs in a 3-bit trim ladder (0.72 to 1.40 of 103 kOhm), and Cs in a large and a small part, each on its own switch, cascodes, bleed sinks, and 3.6 kOhm in series with the INN gate, which keeps the TIA loop damped | yes |
| rx_lpf | RC low pass between the CTLE and the slicer, 30 kOhm a side with capacitance switched by the trim code | yes |
| rx_slicer | StrongARM comparator with a current-limited tail and a NOR SR latch | yes |
| rx_bias | Constant-gm bias with start-up, giving VBP for the CTLE tails and VBT for the TIA | no |
| rx_inj | 1:4 current mirror of the tester's 5 uA, steered into PD by INJ_DATA | no |
| rx_bist | PRBS7 generator, settle count and self-synchronising error checker, in SystemVerilog | through the stock flow |

## Pins

| Pin | Type | Function |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | |
| PD | analog input | Photodiode anode. The cathode is at VDD, so light drives current into PD. |
| CLK | digital input | 20 MHz sampling clock. The slicer decides on the rising edge. |
| DOUT | digital output | 1 when light is on. Valid from 10 ns after the rising edge of CLK until the next rising edge. |
| TRIM0, TRIM1, TRIM2 | digital inputs | CTLE degeneration trim code, TRIM0 the least significant bit. A higher code gives more Rs, which lowers the zero and raises the peaking, and more capacitance in the low pass before the slicer, which lowers its corner. |
| TEST_EN | digital input | High for production test. Opens both switches of the degeneration capacitor and enables the injector. |
| RANGE | digital input | Low for a phosphor white LED (pole near 500 kHz), high for a phosphor-free RGB LED (pole near 5 MHz). High opens the switch of the large part of the degeneration capacitor, which moves the CTLE zero up by about a decade. |
| IINJ | analog | In test mode the tester draws 5 uA out of this pin, and the injector mirrors it 1:4. |
| INJ_DATA | digital input | Injector data. High steers 20 uA into PD. |

The BIST logic `rtl/rx_bist.sv` has these ports.

| Port | Direction | Function |
|---|---|---|
| clk | input | The receiver's clock. rx_data is sampled on the falling edge, everything else runs on the rising edge. |
| rst_n | input | Asynchronous reset, active low. |
| test_en | input | Starts the test when high. Low holds the logic idle and clears it. |
| rx_data | input | DOUT of the receiver. |
| inj_data | output | PRBS7 (x^7 + x^6 + 1) for INJ_DATA. Low in reset. |
| err_count[7:0] | output | Bits 6 to 0 count errors over 127 bits. Bit 7 is set when the window did not hold exactly 64 ones, which a stuck DOUT causes. |
| done | output | High when the 127-bit window has ended. |
| pass | output | done, lock and no error. |

The parameter SETTLE_BITS (2500 by default) is the number of bits that the generator runs before counting starts, while REF settles to the test-mode mean. It must be at least the receiver's latency plus 7 bits. Below 8 the logic uses 8.

## Operating conditions

| Quantity | Range |
|---|---|
| Supply VDD | 1.62 to 1.98 V |
| Temperature | -20 to 85 C |
| Photodiode | 1.6 pF, 0.4 A/W, cathode at VDD |
| Light | 20 uA peak-to-peak photocurrent with a 10 uA mean, on-off keyed at 20 Mb/s |
| DC light | up to 200 uA of photocurrent under the signal, ramping at up to 0.28 uA/us (see DC light) |
| LED | single pole at 500 kHz (white, RANGE low) or 5 MHz (RGB, RANGE high) |
| Clock | 20 MHz, rising edge at the eye's centre |
| Trim inputs, TEST_EN, RANGE, INJ_DATA | driven from standard cells on the digital supply |

## Electrical characteristics

Unless a row says otherwise, each figure is over the four corners of the specification's limits: tt (1.8 V, 27 C), ss_cold (1.62 V, -20 C, resistors and capacitors high), ss_hot (1.62 V, 85 C, high) and ff_cold (1.98 V, -20 C, low), with the trim code that each bench searches for itself. Worst is the least or the greatest over those corners, whichever the limit bounds, with the corner in brackets.

The source column says how each figure was made.
- **Extracted:** the CI run of `signoff run signoff/sorlux_rx.toml` on commit b5b37d1, in a clean clone, with rx_tia, rx_ctle, rx_lpf and rx_slicer simulated from their extracted layouts (capacitance only) and the other blocks as schematics.
- **Block, extracted:** the same CI run of the block's own configuration (`signoff/rx_tia.toml`, `rx_ctle.toml`, `rx_lpf.toml` or `rx_slicer.toml`), on that block alone.
- **Model:** the model bench in the same CI run, with its parameters fitted to block runs on the extracted netlists.
- **RTL and flow:** the bist_sim and bist_flow benches in the same CI run.

The rows below are for the white LED, with RANGE low. The rows of the TIA's phase margin and of the noise name their own run, on commit fb8c46b, which added the 3.6 kOhm gate resistor on the CTLE's INN. The model's rows name the CI run of commit 91361a1, where the model fits the TIA at the CTLE pair's gate. The other rows are from the CI run of commit b5b37d1, before it, and the CI run of the current commit writes its own figures to `build/signoff/sorlux_rx/spec/values.csv`.

| Parameter | Conditions | tt | Worst | Limit | Unit | Source |
|---|---|---|---|---|---|---|
| Equalized bandwidth | LED drive to slicer input, -3 dB from 100 kHz | 12.4 | 12.0 (ss_cold), 12.4 (tt) | 10 to 16 | MHz | extracted, trim bench |
| Flatness | 100 kHz to 5 MHz | 0.32 | 0.52 (ff_cold) | at most 2 | dB | extracted, trim bench |
| CTLE peaking | least of the eight codes, with the low pass as load | 27.1 | 26.6 (ss_cold) | at least 26.5 | dB | extracted, ctle_peak bench |
| CTLE DC gain | over the eight codes | 0.186 to 0.330 | 0.179 (ff_cold) to 0.353 (ss_cold) | 0.15 to 0.6 | | extracted, ctle_peak bench |
| Bit errors | 127 bits of PRBS7 at 20 Mb/s and 20 uA peak-to-peak, after a DC light step | 0 | 0 | 0 | | extracted, link bench |
| Eye height | at the slicer input, at the link bench's clock phase | 102 | 65.0 (ff_cold) | at least 50 | mV | extracted, link bench |
| Bit errors with DC light | as above, with 200 uA of DC light added | 0 | 0 | 0 | | extracted, link bench |
| Eye height with DC light | 200 uA of DC light added | 94.2 | 63.5 (ff_cold) | at least 50 | mV | extracted, link bench |
| Bit errors at the weakest light | 127 bits at 6 uA peak-to-peak, one and a half times the sensitivity row's 4 uA | 0 | 0 | 0 | | extracted, link bench |
| Eye height at the weakest light | 6 uA peak-to-peak | 31.5 | 19.6 (ff_cold) | | mV | extracted, link bench |
| Supply power | tt only, IP supply, during PRBS7 | 1.005 | | at most 2.5 | mW | extracted, link bench |
| Input offset, one sigma | 20 fixed-seed mismatch samples at tt, at -20, 27 and 85 C | 0.934 to 0.962 | 0.962 (27 C) | at most 1.5 | uA | extracted, offset bench |
| Input offset without mismatch | at the searched code | 0.070 | 0.102 (ff_cold) | -0.5 to 0.5 | uA | extracted, offset bench |
| TIA output with no light | | 0.555 | 0.598 (ss_cold) | at most 0.65 | V | extracted, tia_loop bench |
| TIA loop phase margin | no light to the 10 uA mean, and test mode with INJ_DATA low | 70.7 | 57.3 (ss_cold, test mode) | at least 50 | deg | extracted, tia_loop bench, `signoff run signoff/sorlux_rx.toml` on a clean clone of commit fb8c46b |
| TIA bandwidth alone | 1.9 pF at IN | 53.6 | 37.3 (ss_hot) | at least 35 | MHz | block, extracted |
| CTLE supply current with no light | against the mean light | -0.29 | -2.71 (ss_cold) | -4 to 4 | % | extracted, tia_loop bench |
| DC light servo current at the nominal light | 10 uA mean | 0.041 | 0.089 (ss_hot) | at most 0.5 | uA | extracted, tia_loop bench |
| DC light servo loop crossover | 50 and 200 uA of DC light | 3.25 | 4.15 (ff_cold) | at most 5 | kHz | extracted, dcr_loop bench |
| DC light servo phase margin | 50 and 200 uA of DC light | 71.1 | 71.1 (tt) | at least 60 | deg | extracted, dcr_loop bench |
| DC light servo loop gain at 120 Hz | 50 and 200 uA of DC light | 26.4 | 23.9 (ss_hot) | at least 20 | dB | extracted, dcr_loop bench |
| DC light servo share of the noise power | 10 kHz to 10 MHz, nominal light | 1.08 | 2.57 (ss_hot) | at most 10 | % | extracted, noise bench |
| Recovery after a DC light step | 0 to 200 uA and back, REF within 10 mV, clock held | 0.414, 0.470 | | at most 2 | ms | extracted, recovery bench |
| Bit errors after the recovery | 48 bits after each step | 0 | | 0 | | extracted, recovery bench |
| Fastest ramp of DC light | 180 uA up from 0 or down from 200 uA, REF still before 48 bits with no error, the slower of the two | 0.283 | | at least 0.2 | uA/us | extracted, recovery bench |
| Bit errors on a ramp of DC light | 48 bits each way at 0.2 uA/us | 0 | | 0 | | extracted, recovery bench |
| Eye height on a ramp of DC light | at 0.2 uA/us, up and down | 16.6, 104 | | | mV | extracted, recovery bench |
| Slicer decision time | 1 mV, clock pin to DOUT | 2.13 | 4.69 (ss_cold) | at most 10 | ns | extracted, slicer bench |
| Bias start-up | fast supply ramp, slow ramp, with the servo's current among the live currents | 2.42, 0 | 3.04 (ss_cold), 0 | at most 5 | us | extracted, bias_start bench |
| Test mode errors | 127 bits counted by rx_bist in d_cosim | 0 | 0 | 0 | | extracted, test_mode bench |
| Injector amplitude | 5 uA drawn from IINJ | 19.9 | 19.7 (ss_cold) | 17 to 23 | uA | extracted, test_mode bench |
| Noise at the slicer input | 10 kHz to 10 MHz, referred to the input through the passband transimpedance (.noise estimate) | 52.2 | 59.7 (ff_cold) | at most 60 (stretch) | nA | extracted, noise bench, `signoff run signoff/sorlux_rx.toml` on a clean clone of commit fb8c46b |
| Model against transistors | equalized bandwidth at the model's code | 2.1 | 3.4 (ss_cold) | at most 10 | % | model, CI run of commit 91361a1 |
| CTLE zero against the LED pole | at the model's code | 4.3 | 6.7 (ss_hot) | at most 10 | % | model, CI run of commit 91361a1 |
| Sensitivity | Q = 4.753 (bit error ratio 1e-6), slicer noise estimated, the signal's own shot noise counted | 2.34 | 2.56 (ss_hot) | at most 3 (stretch, tt), at most 4 | uA peak-to-peak | model, CI run of commit 91361a1 |
| Sensitivity with DC light | as above, with 200 uA of DC light and its shot noise | 9.94 | 10.6 (ff_cold) | at most 12 | uA peak-to-peak | model, CI run of commit 91361a1 |
| Low pass pole at the searched code | fitted to the low pass's block run | 24.3 | 17.9 (ff_cold, code 7) to 51.9 (ss_hot, code 0) | falls at every code step | MHz | model, CI run of commit 91361a1 |
| BIST testbench failures | 15 cases at three settle counts, and the reset test | 0 | | 0 | | RTL |
| BIST outputs unknown after reset | | 0 | | 0 | | RTL |
| BIST routing violations | detailed-route DRC, antenna, slew, capacitance, fanout | 0 | | 0 | | flow |
| BIST setup and hold slack | slow and fast corners, 5% derate, 20 MHz | 13.8, 0.241 | | at least 0 | ns | flow |

With RANGE high, behind the RGB LED modelled as one pole at 5 MHz, each bench searches its own trim code as in the white range. The same CI run gives these rows.

| Parameter | Conditions | tt | Worst | Limit | Unit | Source |
|---|---|---|---|---|---|---|
| Trim code | flattest from 100 kHz to 5 MHz | 3 | 0 (ss_hot) to 7 (ff_cold) | | | extracted, trim bench |
| Equalized bandwidth | LED drive to slicer input, -3 dB from 100 kHz | 18.5 | 15.5 (ff_cold) | at least 10 | MHz | extracted, trim bench |
| Flatness | 100 kHz to 5 MHz | 0.10 | 0.13 (ff_cold) | at most 2 | dB | extracted, trim bench |
| CTLE peaking | least of the eight codes, with the low pass as load | 20.5 | 20.0 (ff_cold), 20.6 (ss_cold) | 12 to 24 | dB | extracted, ctle_peak bench |
| TIA loop phase margin | no light to the 10 uA mean, and test mode with INJ_DATA low | 65.8 | 57.0 (ss_cold, no light) | at least 50 | deg | extracted, tia_loop bench, `signoff run signoff/sorlux_rx.toml` on a clean clone of commit fb8c46b |
| DC light servo current at the nominal light | 10 uA mean | 0.041 | 0.089 (ss_hot) | at most 0.5 | uA | extracted, tia_loop bench |
| Bit errors | 127 bits of PRBS7, after a DC light step | 0 | 0 | 0 | | extracted, link bench |
| Eye height | at the slicer input | 102 | 63.3 (ff_cold) | at least 50 | mV | extracted, link bench |
| Bit errors with DC light | 200 uA of DC light added | 0 | 0 | 0 | | extracted, link bench |
| Eye height with DC light | 200 uA of DC light added | 92.7 | 61.1 (ff_cold) | at least 50 | mV | extracted, link bench |
| Test mode errors | TEST_EN and RANGE high, tt only | 0 | | 0 | | extracted, test_mode bench |
| Model against transistors | equalized bandwidth at the model's code | 0.27 | 0.32 (ff_cold) | at most 10 | % | model, CI run of commit 91361a1 |
| Sensitivity | as in the white range | 1.19 | 1.43 (ff_cold) | at most 1.5 (stretch, tt) | uA peak-to-peak | model, CI run of commit 91361a1 |
| Sensitivity with DC light | 200 uA of DC light | 2.57 | 3.11 (ss_hot) | | uA peak-to-peak | model, CI run of commit 91361a1 |

The RGB range's rows are the project's own. The servo's loop rows do not depend on RANGE, because the dcr_loop bench loads REF with a fixed estimate of the CTLE's gates. Its lower bound is the 7 dB that a 5 MHz pole needs at 10 MHz with room for the pair's roll-off, and its upper bound is under the white range's peaking, which a large part of Cs left switched in would give. The RGB sensitivity is lower than the white one, because the CTLE boosts the TIA's noise only from its zero near 5 MHz upward.

The noise row, the sensitivity at tt against 3 uA and the RGB sensitivity at tt against 1.5 uA are stretch rows, which are printed and gate nothing. All three are met. The bounds of 10 to 16 MHz on the bandwidth, 26.5 dB on the peaking, 4 uA on the sensitivity at every corner and 12 uA with DC light are the project's own, and gate like the specification's.

## DC light

rx_dcr keeps the TIA's mean output near where the nominal light puts it. It compares REF with a set-point and sinks the excess mean current from PD through a degenerated NMOS, so the TIA sees the signal around a mean near the set-point. The set-point is the output of a quarter-scale replica of the TIA fed a quarter of the set-point current, 13.1 uA at tt and 10.6 to 15.9 uA over the corners and crossings (scratch operating points, schematic, commit a75ab2b), so at the nominal 10 uA mean the servo sinks almost nothing and adds almost no noise. Part of that current comes from VBT and part from a gate voltage over a resistor, whose temperature coefficients largely cancel, because at 85 C the TIA has the least range for a mean above the nominal. A small path integrates the error with a crossover of a few kHz, well below the averager's corner, and rejects 120 Hz lamp ripple tenfold or more. A large path takes over past about 80 mV of error, so a step of DC light settles in well under a millisecond, and a clamp keeps the integrator from winding up while the TIA is saturated.

rx_dcr draws 66 uA at tt (bias_start bench, extracted, CI run of commit 571af5d, before the CTLE's change), most of it in the replica, which carries a quarter of the TIA's core current. The supply power at tt is 1.005 mW with the 90 uA CTLE tails (link bench, extracted, CI run of commit b5b37d1).

With 200 uA of DC light the link keeps 0 errors and an eye of at least 63.5 mV at the four corners behind the white LED, and 61.1 mV behind the RGB LED (link bench, extracted, CI run of commit b5b37d1). The servo's set-point is the same in both ranges. After a change of DC light, the receiver needs about 0.5 ms before it decides bits correctly again. A controller that sees errors after a change of light should wait 2 ms before it retries.

The servo follows a ramp of DC light of up to 0.28 uA/us rising and 0.48 uA/us falling, such as 180 uA up from darkness in 0.64 ms. Once it has caught the ramp, REF stays still and 48 bits give no error (recovery bench at tt, extracted, CI run of commit b5b37d1). While the servo follows a ramp, the TIA's mean lies about 135 mV away from its steady level, because the large path carries the ramp only past that error. On a rising ramp the ones then clip at the TIA's floor, and the eye at the slicer narrows to 16.6 mV at 0.2 uA/us, against 104 mV on a falling ramp, so a rising ramp leaves little margin for noise. A luminaire dimmed from off to full over 1 ms changes by 0.2 uA/us, and daylight changes over seconds.

A step of DC light with a 2 ns edge during PRBS7 gives a burst of errors, because REF follows the TIA's mean over 16 us and the servo has to start from its clamp (light_step bench at tt, extracted, `signoff sim` on commit 1214fa9).

| Step from darkness | Errors | From the step to the last error | Record after the step |
|---|---|---|---|
| 10 uA | 63, of which 41 in the first 20 us | 194 us, and not over | 200 us |
| 20 uA | 590 | 103 us, then none for 97 us | 200 us |

After a 10 uA step the mean lies about 7 uA above the servo's set-point, where only the small path works, so the eye stays narrow and sparse errors go on until the servo has taken the light. The small path's slew puts that near 1 ms, an estimate that was not simulated, inside the 2 ms wait above. A larger step drives the large path and clears sooner.

## Trim

The CTLE zero must sit on the LED pole, and the spreads of the resistors, the capacitor and temperature move it by up to 36%. You choose the code at test: sweep the eight codes, measure the channel from the LED drive to the slicer input, and take the flattest from 100 kHz to 5 MHz. Of equally flat codes, take the one with more bandwidth. The trim and link benches make the same choice from an AC run of the whole chain through the LED model, and the model makes it from its own equations. A code one step from the ideal keeps the zero within 10% of the LED pole.

Trim each range on its own, with RANGE set as it will be used and the matching LED. Behind the RGB LED the small part of Cs alone sets the zero, and the source nodes' own junctions are a larger share of it, so the RGB code need not equal the white one. Over the four corners the white range trims to codes 0 to 6 and the RGB range to codes 0 to 7, with the flatness at the end codes under 0.5 dB (trim bench, extracted, CI run of commit b5b37d1). The same code also sets the low pass before the slicer in both ranges.

## Test mode

1. Hold rst_n low, set TEST_EN high, and draw 5 uA out of IINJ. Leave the photodiode dark.
2. Release rst_n. rx_bist runs its generator into INJ_DATA for SETTLE_BITS clocks while REF settles to the test-mode mean, then compares 127 received bits with the pattern's own history.
3. Read the result once done is high. pass is 1 for a good part. err_count[6:0] is the number of errors, and err_count[7] shows that the window did not hold exactly 64 ones. A DOUT stuck at 0 gives err_count[7] with no counted errors, and one stuck at 1 gives it with 127. Any odd number of errors also sets err_count[7], so judge a part by pass.
4. Set TEST_EN low for normal operation. This closes the degeneration capacitor's switches as RANGE selects, turns the injector off, and clears the BIST.

RANGE may be high or low during the test, because TEST_EN opens both parts of the degeneration capacitor either way (test_mode bench with RANGE high at tt, extracted, CI run of commit b5b37d1).

Dropping TEST_EN or asserting rst_n during the window clears the count and restarts the settle count. done then rises on the (SETTLE_BITS + 127)th rising edge of clk after TEST_EN is high and rst_n is released again.

## Area

| Block | Area | Source |
|---|---|---|
| rx_tia | 2440 um2 | drawn, from the CI run of `signoff/rx_tia.toml` on commit b5b37d1 |
| rx_ctle | 21174 um2 | drawn, from the CI run of `signoff/rx_ctle.toml` |
| rx_lpf | 1471 um2 | drawn, from the CI run of `signoff/rx_lpf.toml` |
| rx_slicer | 483 um2 | drawn, from the CI run of `signoff/rx_slicer.toml` |
| rx_ref | about 6000 um2 | estimate: six MIM units of 29 um at the generator's pitch and the resistor |
| rx_dcr | about 6000 um2 | estimate: the integrator's 3600 um2 of gate as one array, and 440 um2 of other devices times the drawn TIA's ratio |
| rx_bias | about 1000 um2 | estimate: 280 um2 of devices, times the drawn TIA's ratio of area to device area (3.7) |
| rx_inj | about 500 um2 | estimate: a handful of small devices in guard rings, like the drawn slicer (483 um2) |
| rx_bist | 10000 um2 | placed and routed: a 100 x 100 um die around an 80 x 80 um core, 274 cells of 2556 um2 (the bist_flow bench in the CI run) |
| Wiring between blocks | about 20% of the total | estimate |

The blocks add up to about 39800 um2, so the receiver takes about 0.05 mm2 with its wiring. The BIST placement is not packed, and its cells alone take about a quarter of its die.

## Curves

The curves are from `make plots` on the circuits of commit a75ab2b, with rx_tia, rx_ctle, rx_lpf and rx_slicer extracted, unless a caption says otherwise.

![Equalized response at each trim code, tt](equalized_response.png)

The transimpedance from the LED drive, scaled to peak photocurrent, to the slicer input at each trim code, at tt on the extracted front end (trim bench, `make plots`).

![Equalized response at each trim code in the RGB range, tt](equalized_response_rgb.png)

The same with RANGE high, through the RGB LED's 5 MHz pole (trim bench, `make plots`). The CTLE's zero near 5 MHz cancels the LED pole, and the trim code moves it over a range of nearly two.

![Model against transistors, tt](model_response.png)

The model's prediction at its own trim code against the chain's AC run at that code, at tt on the extracted front end (model bench, `make plots`). The dotted line is the LED and TIA alone, which the CTLE lifts above the LED pole.

![Eye at the slicer input](eye.png)

The slicer input SLP - SLN during 127 bits of PRBS7 at 20 uA peak-to-peak, folded about each rising clock edge, at tt and at ff_cold, where the eye is least (link bench on the extracted front end, `make plots`). The small steps 25 ns from the edge are the slicer's reset.

![Eye at the slicer input in the RGB range](eye_rgb.png)

The same with RANGE high, behind the RGB LED (link bench, `make plots`).

![Noise density at the slicer input](slicer_noise.png)

The differential noise density at the slicer input with the low pass, and at the CTLE's outputs before it, at tt (code 3) and ff_cold (code 7), from the model bench's fits and `.noise` runs on the extracted front end (model, `make plots`). The TIA's input noise, boosted by the CTLE above the LED pole, dominates above 10 MHz, and the low pass takes most of it away before the slicer.

![Recovery after DC light steps, tt](recovery.png)

TIA_OUT and REF after DC light steps from 0 to 200 uA and back, with the nominal light at its mean and the clock held, at tt on the extracted front end (recovery bench, `make plots`). TIA_OUT saturates until the servo's large path has taken the step, and REF settles within 10 mV in 0.41 and 0.47 ms.

| rx_tia | rx_ctle | rx_lpf | rx_slicer |
|---|---|---|---|
| ![rx_tia](layout_rx_tia.png) | ![rx_ctle](layout_rx_ctle.png) | ![rx_lpf](layout_rx_lpf.png) | ![rx_slicer](layout_rx_slicer.png) |

The drawn blocks, from the GDS that `make layout` builds (`scripts/plot_layout.py`).

## Model

`model/` is a numpy and scipy model of the receiver's channel response, noise and offset. The model bench simulates each block alone at the run's corner, on the same netlists as the other benches, and fits the model's parameters to those runs.

| Block | Form | From |
|---|---|---|
| LED | 1 / (1 + s / wl), wl at 500 kHz, or 5 MHz with RANGE high | the bench's LED model |
| TIA | Rt (1 + s / wz) / ((1 + s / (Q w0) + s^2 / w0^2) (1 + s / wp) (1 + s / wg)), where wg is the CTLE's gate resistor into its pair's gate, and the fit cannot tell wp from wg | AC of the TIA with the photodiode, the injector and its real loads, from a small-signal photocurrent, at the CTLE pair's gate behind that resistor |
| Threshold | (1 - k) (s / wr) / (1 + s / wr), TIA_OUT less REF | the same run, REF over TIA_OUT |
| CTLE | A0 (1 + s / wz) / ((1 + s / (Q wp) + s^2 / wp^2) (1 + s / wp3)) at each code, fitted from 10 kHz to 60 MHz, times (1 + s / wl) / (1 + (1 + RD / R) s / wl) for the low pass's load where a code misses without it | AC of the CTLE from ideal sources at the TIA's levels, taken from its pair's gate, loaded by the low pass, the slicer and the wire estimates |
| Low pass | 1 / (1 + s / wl) at each code | the same run, slicer input over CTLE output |
| Noise | the TIA's input noise through the front end, plus the noise of the CTLE and the low pass at the slicer input | `.noise` of the same two runs |
| Slicer noise | sqrt(8 k T gamma / (gm T)) | an estimate, with gm of 0.5 mS and T of 0.5 ns for the input pair |
| Shot noise | sqrt(2 q I) at the TIA input, with I the mean photocurrent | the signal's mean at the sensitivity, and the DC light |
| Servo sink | 4 k T (gamma gm + g^2 Rs) / (1 + g Rs)^2 with g = gm + gmbs, printed as a check | the sink's operating point in the TIA run with 200 uA of DC light |

A code whose CTLE response the form misses by more than 0.5 dB is left out and counted (row model_codes_left_out). It picks the flattest code by the same rule as the trim bench, predicts the equalized bandwidth there, and the bench then runs the chain's AC at that code. The sensitivity is 2 Q i_n at Q = 4.753 for a bit error ratio of 1e-6 (FSO receiver thesis, Section 3.3, equation 3.3 and Table 3.2), where i_n is the noise at the slicer input from 10 kHz to 1 GHz, with the slicer's own estimate added, referred to the input through the transimpedance at 1 MHz. The photocurrent's shot noise adds g I to the noise power, where g is what 1 A of mean photocurrent adds at the input and I is half the peak-to-peak plus the DC light, so the sensitivity solves i = 2 Q sqrt(i_n^2 + g (i / 2 + I_dc)). With DC light the TIA run is repeated with 200 uA added, so i_n holds the servo sink's own noise at that operating point. The offset referral gives the photocurrent of 1 mV at the CTLE input (1 / Rt) and at the slicer input (1 / (A0 Rt)).

The model's parameters at each corner, from the model bench of the CI run of commit 91361a1 (extracted front end):

| Quantity | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| Trim code picked by the model (the trim bench's own pick) | 3 (3) | 1 (1) | 0 (0) | 7 (6) |
| TIA Rt at the CTLE's gate | 21.4 kOhm | 23.7 kOhm | 24.5 kOhm | 18.2 kOhm |
| TIA pole pair, f0 and Q | 56.1 MHz, 0.80 | 47.3 MHz, 0.89 | 47.7 MHz, 0.70 | 67.5 MHz, 0.85 |
| TIA real poles and zero | 255, 3621 MHz; 1159 MHz | 195, 886 MHz; 512 MHz | 168, 897 MHz; 408 MHz | 367 MHz and none in band; 3865 MHz |
| Averager pole, TIA_OUT coupled to REF | 9.63 kHz, 0.41% | 7.47 kHz, 0.39% | 7.47 kHz, 0.37% | 12.78 kHz, 0.44% |
| CTLE A0, zero | 0.249, 479 kHz | 0.317, 486 kHz | 0.315, 467 kHz | 0.180, 472 kHz |
| CTLE pole pair and Q, third pole | 47.1 MHz, 0.29, 788 MHz | 34.8 MHz, 0.33, 4997 MHz | 32.8 MHz, 0.33, 1511 MHz | 85.3 MHz, 0.21, 386 MHz |
| Ideal peaking p1 / z | 29.9 dB | 28.5 dB | 28.4 dB | 32.0 dB |
| Low pass pole | 24.3 MHz | 34.4 MHz | 51.9 MHz | 17.9 MHz |
| Equalized bandwidth, model and chain | 12.76, 13.04 MHz | 12.37, 12.81 MHz | 12.81, 13.12 MHz | 13.23, 12.99 MHz |
| Passband transimpedance at 1 MHz | 5.49 kOhm | 7.61 kOhm | 8.10 kOhm | 3.41 kOhm |
| Noise, 10 kHz to 10 MHz, at the input | 52.0 nA | 41.8 nA | 48.3 nA | 61.0 nA |
| Slicer input noise to 1 GHz, and the slicer's estimate | 1.24, 0.36 mV | 1.69, 0.33 mV | 2.06, 0.40 mV | 0.80, 0.33 mV |
| The signal's own shot noise at the sensitivity, at the input | 69 nA | 70 nA | 72 nA | 77 nA |
| Sensitivity at Q = 4.753 | 2.34 uA | 2.25 uA | 2.56 uA | 2.53 uA |
| With 200 uA of DC light: circuit noise and shot noise at the input | 498, 919 nA | 461, 941 nA | 504, 908 nA | 533, 977 nA |
| Sensitivity at Q = 4.753 with 200 uA of DC light | 9.9 uA | 10.0 uA | 9.9 uA | 10.6 uA |
| Servo sink noise, 10 kHz to 10 MHz, white estimate and simulated | 9.0, 18.4 nA | 8.2, 16.8 nA | 9.1, 17.2 nA | 8.9, 19.7 nA |
| Input current of 1 mV at the CTLE input, at the slicer input | 0.047, 0.188 uA | 0.042, 0.133 uA | 0.041, 0.130 uA | 0.055, 0.305 uA |

The model's noise over 10 kHz to 10 MHz agrees with the noise bench within 3.5% at every corner (0.4% at tt, 3.5% at ss_hot). With the figures of 1 mV, you can refer an offset at either input to the photocurrent: a slicer offset of 3.5 mV is 0.66 uA at tt. With RANGE high the same bench runs every block in that range, and the low pass's load on the CTLE's outputs is fitted with a share RD / R of 0.26 to 0.29, against 0.247 by design. The model then agrees with the chain within 0.4% at the four corners. The CTLE is fitted only up to 60 MHz, where the low pass has taken the response down, so its third pole is poorly set at ss_cold and ss_hot. The TIA is fitted at the CTLE pair's gate up to 200 MHz, because TIA_OUT's own response near 100 MHz takes a shape that the form leaves out once the gate resistor turns the CTLE's load from a capacitance into a resistance; at ff_cold the second real pole lies beyond the band. At the six crossings the model's agreement is 0.9 to 3.4% in the white range and 0.10 to 0.67% in the RGB range, its sensitivity at most 2.87 uA and with 200 uA of DC light at most 11.2 uA, both at ss, -20 C, 1.62 V with low passives (model bench, `make crossings` on commit 91361a1, extracted, `doc/crossings.md`).

## Limitations

- The slicer's noise is an estimate, because ngspice has no periodic noise analysis and its devices are silent in transient. The model takes it from the input pair's integration (0.36 mV rms at 27 C) and says so.
- `.noise` leaves out the averager's res_xhigh_po resistor, which ngspice makes almost silent. By hand it adds about 0.7 nA over 10 kHz to 10 MHz.
- The link bench's runs carry no noise, so the sensitivity with and without DC light is the model's. The nominal 20 uA signal keeps a bit error ratio of 1e-6 under 200 uA of DC light at every corner, with the sensitivity at 9.9 to 10.6 uA (model bench, CI run of commit 91361a1). Behind the RGB LED it is 2.6 to 3.1 uA.
- The servo sink's white-noise estimate is about half the simulated figure (8.2 to 9.1 nA against 16.8 to 19.7 nA, model bench, CI run of commit 91361a1), because the kit's model adds flicker noise and more channel noise. The sensitivity takes the simulated figure.
- rx_bias, rx_ref, rx_dcr and rx_inj are simulated as schematics with estimated wire loads, and the nets between blocks carry estimates of 10 to 15 fF.
- Extraction is of capacitance only.
- At the crossings outside the four corners some project rows miss (`make crossings` on commit 91361a1, `doc/crossings.md`, extracted). At ss, -20 C, 1.62 V with low passives the CTLE's dark current is 6.7% low (limit 4%), and the least CTLE peaking is 26.44 dB there (limit 26.5 dB). The noise over 10 kHz to 10 MHz is 67.2 nA at ff, 85 C, 1.62 V with low passives and 63.1 nA at tt with low passives, against the stretch row's 60 nA. With 200 uA of DC light the white-range link keeps 0 errors at ff, 85 C, 1.62 V, but its eye is 38.7 mV with low passives and 40.3 mV with high passives, under the project's 50 mV, because its ones clip at the TIA's floor while the servo holds the mean above the nominal. The RGB range keeps 55.1 and 104.1 mV there. With RANGE high the model's sensitivity is 1.59 uA at ff, 85 C, 1.62 V with low passives, against the stretch row's 1.5 uA. With no light and in test mode the TIA's phase margin at ss, -20 C, 1.62 V with low passives is 52.2 deg at least in both ranges. Each miss is on the pending list.
- err_count[7] is set by any odd number of errors as well as by a stuck DOUT. Read a part as good only from pass.
- SETTLE_BITS must be at least the receiver's latency plus 7 (the receiver's latency is 1 bit), or stale bits enter the first checks after a restart.
