Design review
=============

The plan of sorlux-rx was reviewed before any design work by reviewers who had only the specification and the plan. Findings R1 to R15 come from that review. S1 and S2 come from a second reading of the plan, and each was checked by the shortest simulation that could show it before the circuit was changed. R16 to R24 come from a review of the receiver as built, by one reviewer who had the specification, the updated plan and the project. R25 to R27 were found while the BIST testbench and the model were written, by reading the RTL and by the model bench's own runs. R28 to R36 come from a review of the plan's steps beyond the specification (light range, sensitivity and the RGB trim range), by one reviewer who worked by reading and hand calculation. D1 to D4 were found while that work was built and run. R37 comes from a review of the remaining steps after DC light, and D5 to D9 were found while the sensitivity work was built. R29 to R31 and R38 to R40 belong to the gain steps, which are not built yet and are listed in ``signoff/pending``. R35 and R41 belong to the RGB trim range, and D11 to D14 were found while it was built. D15 was found in the TIA's loop with no light, D16 in the model after D15's mend, and D17 in the offset bench's CI run. A figure marked extracted is from the front end with rx_tia, rx_ctle and rx_slicer extracted from their layouts (and rx_lpf since commit facad0a), and every other figure is from schematic simulations. Each is from the run named in the last column. "CI" means ``signoff run`` on the configurations in ``signoff/``, as ``.ci/run`` calls it. A run marked "outside CI" was a scratch deck or a ``signoff sim`` run and is not repeated by CI.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix or reason for none
     - Test or run that covers it
   * - R1
     - serious
     - The least peaking over the eight codes falls under 26 dB when p1 sits only 3 to 5 times below p2.
     - P of 37 at the mid code. The bare L = 0.15 um pair gave only 23.2 dB at the mid code because its gm/gds is about 8, so each side has a PMOS cascode (192/0.18 um since R16) under the 352/0.18 um pair. Least peaking is 27.3 dB at tt and 26.8 dB at ff_cold, extracted.
     - Row ``ctle_peaking`` at every corner in CI. The ctle_peak bench prints every code's peaking.
   * - R2
     - serious
     - A larger P lowers A0, and at ff_cold the top code and low Rf shrink the eye to about 49 mV.
     - A0 of 0.33 at the tt mid code, Rf of 21.7 kOhm. The eye is 84.5 mV at ff_cold, the least of the four corners, extracted.
     - Row ``eye_height`` at every corner in CI.
   * - R3
     - serious
     - A small TEST_EN switch in series with Cs lowers p1 and the lowest-code peaking.
     - The switch is 128/0.15 um, 56 Ohm at ss_cold (outside CI), and every CTLE bench goes through it with TEST_EN low from a kit buffer.
     - Rows ``eq_bandwidth`` and ``ctle_peaking`` at every corner in CI.
   * - R4
     - serious
     - At ss_cold the slicer pair, a long CTLE pair and long bias-core devices run out of headroom.
     - Pairs at L = 0.15 and 0.18 um with bodies at their sources, CTLE output common mode 0.33 V at ss_cold, TIA output with no light 0.60 V at ss_cold (extracted). The bias core keeps L = 0.5 um, because at L = 0.15 um gm Rb spread by 30% over corners, and its stacks still fit (core PMOS Vsg 1.10 V at ss_cold).
     - Rows ``link_errors`` and ``test_errors`` at ss_cold, row ``slicer_decision`` (1 mV within 10 ns, 4.7 ns at ss_cold, extracted) and row ``tia_dark_headroom`` in CI.
   * - R5
     - serious
     - A self-biased inverter starves at ss_cold and the TIA phase margin drops to about 45 deg.
     - See S1. The core current comes from a VBT source in parallel with a small inverter PMOS.
     - Row ``tia_phase_margin`` at every corner in CI (63.8 deg at ss_cold, extracted).
   * - R6
     - serious
     - A NAND SR latch drives both outputs high while a PMOS StrongARM resets low, so DOUT is not held.
     - NOR SR latch in rx_slicer.
     - The slicer bench and the link bench read DOUT just before the next rising edge and count any change as an error (rows ``slicer_errors`` and ``link_errors`` in CI).
   * - R7
     - serious
     - REF follows a slow ramp, so a large offset never trips and slow legs overstate it.
     - Ramps of 6 uA up and down in 2 us each, the trip divided by the DC transimpedance of the same run, up and down averaged. Where the decisions dither, the trip is the middle of that window.
     - Row ``offset_sigma`` in CI (0.72 uA at 27 C, extracted) and the unit tests of ``offset_trip``.
   * - R8
     - serious
     - In test mode REF starts one data level from the mean and is still 8 mV off when counting starts.
     - rx_bist settles for SETTLE_BITS (2500 by default). The test_mode bench holds a 10 uA mean current in the photodiode node during the operating point and uses 16 settle bits.
     - Row ``test_errors`` at every corner in CI. The BIST testbench case for the settle count is on the pending list.
   * - R9
     - serious
     - A DOUT stuck at 0 passes the self-synchronising checker.
     - A window without exactly 64 ones sets bit 7 of err_count and clears pass. The link bench counts errors against the known pattern.
     - Unit tests of ``align`` with stuck-at-0 and stuck-at-1 outputs. A scratch Icarus testbench (outside CI) read 128 and 255 for the stuck cases. The BIST testbench in CI is on the pending list.
   * - R10
     - serious
     - TIA_OUT on the CTLE's INP gives DOUT = 0 under light.
     - TIA_OUT goes to INN and REF to INP in ``cells/sorlux_rx.sp``.
     - The link bench's DC light step must give DOUT = 1, and each 0 counts as an error (row ``link_errors`` in CI).
   * - R11
     - minor
     - A failed operating point falls back to a transient one and leaves REF off the mean.
     - Every transient bench checks REF against TIA_OUT at t = 0.
     - The link and offset benches fail the run beyond 5 mV, and the test_mode deck turns its error count to 255.
   * - R12
     - minor
     - The trim span misses ff_cold and binary steps are too coarse.
     - Rs spans 0.718 to 1.40 of nominal with switch resistance counted, in steps of 9.7% of nominal.
     - Rows ``eq_bandwidth`` and ``eq_flatness`` at every corner in CI. The trim bench prints its code.
   * - R13
     - minor
     - The split tails' noise was left out of the noise budget.
     - None yet. The noise reads 65.3 nA at tt and 76.2 nA at ff_cold against the 60 nA stretch row (extracted). The bench's post script ranks the bleed sinks, the tails and Rf as the largest contributors.
     - Stretch row ``noise`` in CI, printed only. Listed on the pending list.
   * - R14
     - minor
     - gm/Id falls at 85 C, so the tail offset term grows.
     - Tails of 900 um2 each since R17, slicer pair sigma 2.96 mV from a 20-sample scratch run (outside CI).
     - Row ``offset_sigma`` at -20, 27 and 85 C in CI (0.72, 0.72 and 0.73 uA, extracted).
   * - R15
     - minor
     - The CI run could take 43 to 55 minutes on 2 cores.
     - Faults aim at short rows. With the extracted front end the whole ``.ci/run`` took 29 minutes on 8 cores, with the crossings running beside it. CPU time of each bench is in ``doc/cpu_times.md``.
     - The CI log's times.
   * - S1
     - serious
     - With the plan's series source, at ss_cold the core carried 48 uA with the source in triode, and OUT sat at 0.690 V with no light (outside CI). The case held.
     - The VBT source now sits in parallel with a small inverter PMOS, and a second VBT source feeds a tap of Rf 1.8 kOhm from OUT, so OUT rests about 0.2 V below IN. At ss_cold the core carries 190 uA and OUT sits at 0.60 V with the real bias (extracted).
     - Row ``tia_dark_headroom`` (0.65 V at most, every corner) and ``tia_phase_margin`` in CI.
   * - S2
     - serious
     - A start-up figure taken from VBP and VBT can read 0 us for a dead core. With the start-up device's gate on VSS, the operating point still found the live core (134 uA in the CTLE, 235 uA in the TIA at tt) while the ramped core stayed off. The case held.
     - The bias_start bench takes the supply currents of a real rx_ctle and rx_tia on each bias instance, requires both to enter and stay within 5% of their live operating-point values, and fails both rows if either live current is under half its design value.
     - Rows ``startup_fast_ramp`` and ``startup_slow_ramp`` in CI, and the planted fault ``startup_gate_on_vss``, which must fail ``startup_slow_ramp``.
   * - R16
     - serious
     - At ff, 85 C and 1.62 V the CTLE cascode nears triode. With the CTLE driven at the real TIA level (R19), the schematic gave 26.51 dB of least peaking there with low passives (outside CI). On the first extracted CTLE, with Cs 7% smaller to put the drawn zero back at 500 kHz, it gave 25.86 dB. The case held.
     - The cascodes are 192/0.18 um, so their Vsg sits about 50 mV above the pair's. The cascode keeps 0.17 V of Vsd at that crossing and the pair 0.23 V at ss_hot (extracted), and the drain capacitance on the outputs is nearly halved. With the top level's 15 fF wire estimate on each output and the TIA's lower output level of S1, the extracted least peaking there is 26.43 dB (CI). A replica of the cascode's Vsg for the output common mode was not needed.
     - Row ``ctle_peaking_alone`` of ``signoff/rx_ctle.toml`` at the ff, 85 C, 1.62 V, low-passive corner in CI, on the extracted CTLE. ``doc/crossings.md`` holds ctle_peak, trim and link there on the schematic and extracted.
   * - R17
     - serious
     - The offset grows with the trim code, and a die with low resistors trims to code 6 or 7, which the fixed code 3 of the offset bench never saw.
     - The offset bench searches its own code at its corner and temperature, as link does, and checks that the search and the ramp drew the same mismatch. An offset breakdown by device group (design notes) found the tails at 48% of the variance at tt with low passives and code 6. The tails are now 300/3 um, with the same W/L and 2.25 times the area, and the whole offset there fell from 1.13 to 0.94 uA (schematic, outside CI). On the extracted front end of commit 571af5d, with the 3 uA/us ramp, it is 1.02 uA there at code 6 and 0.74 uA with high passives (``doc/crossings.md``).
     - Row ``offset_sigma`` in CI at the searched code, extracted. ``doc/crossings.md`` holds 20-sample offset runs at tt with low and with high passives.
   * - R18
     - minor
     - With no light the CTLE tails keep only about 0.10 V at ss_cold.
     - The tails stay saturated at the four corners. The CTLE's supply current with no light is 2.2% below its value at the mean light at ss_cold and under 0.4% elsewhere (CI, extracted). At ss, -20 C, 1.62 V with low passives it is 5.1% below, which is on the pending list.
     - Project row ``ctle_dark_current`` (within 4% of the supply, which holds the tails within 4.5%) at every corner in CI.
   * - R19
     - minor
     - ctle_peak drove both CTLE inputs at 0.5 V, where the TIA output rests at 0.31 V at ss_hot.
     - ctle_peak runs the real TIA and averager at the mean light, then drives the CTLE at that level (0.27 V at ss_hot, 0.41 V at ff_cold, extracted). It also prints the pair's and the cascode's Vsd there.
     - Row ``ctle_peaking`` in CI.
   * - R20
     - minor
     - Once the blocks are drawn, nothing loads the nets between them.
     - ``cells/sorlux_rx.sp`` keeps estimates of 15 fF on TIA_OUT, EQP, EQN, VBP and VBT and 10 fF on REF, and ctle_peak puts the same 15 fF on the CTLE outputs.
     - Rows ``eq_bandwidth`` and ``ctle_peaking`` in CI, on the extracted front end.
   * - R21
     - minor
     - offset_sigma is taken about the sample mean, so a systematic trip shift can never fail it.
     - A row on the offset without mismatch, at most 0.5 uA either way, a third of the sigma limit, so a die at 3 sigma still keeps half of the 10 uA half-eye.
     - Project row ``offset_systematic`` at every corner in CI (0.31 uA at ss_cold, extracted, CI run of commit 571af5d). At ff, 85 C, 1.62 V with low passives it read 0.68 uA with the first 6 uA/us ramp and reads 0.14 uA with the 3 uA/us ramp (D1).
   * - R22
     - minor
     - The peaking divides by a DC gain that nothing bounds, so an open Rs segment reads as large peaking.
     - ctle_peak prints the DC gain at each code, and two rows bound the least (an open segment takes it near zero) and the most (lost degeneration gives about 16).
     - Project rows ``ctle_dc_gain_least`` (at least 0.15) and ``ctle_dc_gain_most`` (at most 0.6) in CI.
   * - R23
     - minor
     - ``make sim`` did not install numpy and scipy.
     - The sim target depends on deps, which installs the Python packages that the benches import.
     - ``make sim`` in a fresh clone with an empty HOME, outside CI. It built the BIST image and the layouts and gave 0 errors and a 132 mV eye at tt (extracted). The Python packages were already on this machine, so the install step was run apart, as `make deps` with a fresh Python virtual environment, which installed numpy, scipy, matplotlib and pytest.
   * - R24
     - minor
     - res_xhigh_po is almost silent in ``.noise``, so the estimate leaves out REF's resistor.
     - The noise bench's post script ranks the five largest contributors, referred to the input, and says that the averager's resistor (about 0.7 nA by hand) is not in the figure.
     - The noise stretch row's log in CI (``post.log`` of each noise run).
   * - R25
     - minor
     - Any odd number of bit errors also moves the count of ones off 64, so err_count[7] is set by one flipped bit as well as by a stuck DOUT, and bit 7 alone does not tell lost lock from errors.
     - None in the logic, because pass is 0 either way and a dead path still fails. The datasheet says how to read err_count: a DOUT stuck at 0 gives bit 7 with no counted errors, and one stuck at 1 gives bit 7 with 127.
     - bist_sim cases one_error (0x83 expected), stuck_at_0 and stuck_at_1, at three settle counts in CI.
   * - R26
     - minor
     - A SETTLE_BITS below the receiver's latency plus 7 lets bits from before a restart into the first checks, which then count false errors. The RTL's floor of 8 fills only the checker's history.
     - None needed at the default of 2500. The datasheet gives the least SETTLE_BITS as the latency plus 7. The receiver's latency is 1 bit in the link bench at every corner (CI), so the 16 of the test_mode bench leaves room.
     - bist_sim at settle counts 16, 40 and 2500 with latencies of 2 and 5 bits, and row ``test_errors`` in CI.
   * - R27
     - minor
     - The model's sensitivity integrates the noise that the slicer sees, to 1 GHz. The CTLE boosts the TIA's input noise up to its 36 MHz pole pair, so 3.85 of the 3.88 mV rms lies above 10 MHz and the sensitivity is 5.35 uA at tt (extracted, model bench), over the 3 uA of the stretch row.
     - None yet. The model predicts that one real pole of 30 MHz between the CTLE and the slicer gives 2.70 uA at tt and leaves 12.1 MHz of equalized bandwidth at ss_hot (model, outside CI). It is not built. The row gates nothing and is on the pending list.
     - Stretch row ``model_sensitivity`` at tt in CI.
   * - R28
     - serious
     - The receiver held its link only near the nominal light. DC light under the nominal signal used up the TIA's 0.45 V of linear range: 10 uA of it shrank the eye from 128 to 26 mV and 50 uA gave 68 errors (the review's link runs at tt on the extracted front end of commit e409e11, outside CI).
     - rx_dcr, a slow servo that compares REF with the output of a quarter-scale TIA replica at a 13 uA mean and sinks the excess mean current from PD. With 200 uA of DC light the link has 0 errors and an eye of at least 82.0 mV at the four corners (ff_cold, extracted, CI run of commit 571af5d). The gain steps for a larger swing come later (R29 to R31).
     - Rows ``ambient_errors``, ``ambient_bits`` and ``ambient_eye`` (127 bits of PRBS7 with 200 uA of DC light, link bench) at every corner in CI.
   * - R32
     - serious
     - A small-signal servo recovers from a 200 uA light step in several ms, because the saturated TIA clamps the error at REF and an integrator wound down to VSS adds travel.
     - A large-signal path that turns on past about 80 mV of error, and an anti-windup clamp that caps the integrator from a diode stack with a replica of two of the sink's fingers. REF settles within 10 mV in 0.41 ms after the step up and 0.47 ms after the step down, and 48 bits follow each with no error (recovery bench at tt, extracted, CI run of commit 571af5d). The bench takes under a CPU-minute, so it runs in CI.
     - Rows ``recovery_settle_up``, ``recovery_settle_down``, ``recovery_errors`` and ``recovery_bits`` at tt in CI, and the loop rows ``dcr_crossover``, ``dcr_phase_margin`` and ``dcr_gain_120hz`` (dcr_loop bench) at every corner.
   * - R34
     - minor
     - With the servo's set-point at the nominal mean, the spread of rx_bias turns it on at the nominal light, where it adds noise.
     - The set-point sits at a 13 uA mean at tt, and part of its current comes from a gate voltage over a resistor, so it moves little with temperature. The sink takes at most 0.089 uA at the nominal light and rx_dcr adds at most 1.94% of the noise power, both at ss_hot (extracted, CI run of commit 571af5d).
     - Rows ``dcr_nominal_current`` (tia_loop bench) and ``dcr_noise_share`` (noise bench) at every corner in CI, and the planted fault dcr_inputs_swapped, which that first row catches.
   * - R33
     - serious
     - A low pass before the slicer acts above 10 MHz, so it cannot bring the noise row (10 kHz to 10 MHz) from 76 to 60 nA at ff_cold. Rf's 29 nA is fixed, so the CTLE's own noise must fall by half its power.
     - The CTLE's tails carry 90 uA, Rs is 0.54 of its old value with four Cs units at the same zero, and the loads are 7.4 kOhm, so the tails' and bleed sinks' noise is referred through a larger gm / P. The bleed sinks are 3/4 um fingers. The noise is 51.1 nA at tt and 58.9 nA at ff_cold with the low pass in place (noise bench, extracted, CI run of commit 2b2ab96), and the power at tt is 1.005 mW. Attempts 1 to 4 are in ``doc/attempts/noise_*.md``.
     - Stretch row ``noise`` at every corner in CI, and the noise bench's contributor list.
   * - R36
     - minor
     - A noiseless link at a weak light passes below the model's noise-limited sensitivity, so alone it overstates the weakest light.
     - The datasheet gives the weakest light as the model's sensitivity, with the photocurrent's shot noise. The link bench adds a run at 6 uA peak-to-peak, one and a half times the 4 uA that the model's sensitivity may reach at any corner. It has 0 errors and an eye of at least 19.0 mV (ff_cold), and the model's sensitivity is at most 2.80 uA (ss_hot), both extracted, CI run of commit 2b2ab96.
     - Rows ``weakest_errors`` and ``weakest_bits`` (link bench) and ``model_sensitivity_every_corner`` (model bench) at every corner in CI.
   * - R37
     - serious
     - One pole that sets 14 MHz of equalized bandwidth cuts the boosted white noise far less than a brick wall, so with 200 uA of DC light the shot noise alone would cost over 10 uA pp at ff_cold.
     - The model took a low pass's transfer function first and chose one RC section after the CTLE, with the CTLE's own pole pair ahead of it, and a corner that falls with the trim code by more than the die's RC product raises it. rx_lpf has 30 kOhm series resistors, a fixed 15 fF and switched 40, 80 and 160 fF a side. The bandwidth is 11.9 to 12.6 MHz, the sensitivity 2.50 to 2.80 uA and with 200 uA of DC light 10.4 to 11.1 uA over the four corners (model and trim benches, extracted, CI run of commit 2b2ab96). A low pass at the TIA's output was rejected, because it loaded the TIA (D5).
     - Rows ``eq_bandwidth_most``, ``model_sensitivity_every_corner``, ``model_sensitivity_ambient`` and ``low_pass_steps`` at every corner in CI, and the planted fault low_pass_bits_swapped, which the last catches at every corner. At the six crossings the bandwidth is 10.3 to 12.7 MHz, the sensitivity at most 3.18 uA and with DC light at most 11.9 uA (``make crossings`` with the short benches on commit 91b807b).
   * - R35
     - minor
     - A RANGE switch in series with the TEST_EN switch costs about 0.16 dB of peaking against 0.17 dB of margin at ss, -20 C, 1.62 V with low passives.
     - Each part of Cs has its own single switch. The large part (four 24.6 um units) switches on a gate that is TEST_EN or RANGE, from a NOR and an inverter inside rx_ctle, and the small part (one 13.3 um unit) on TEST_EN. The least white-range peaking is 26.59 dB at ss_cold and 27.11 dB at tt (extracted, CI run of commit b5b37d1), and 26.05 dB at that crossing (``make crossings`` on the same commit). With RANGE high it is 20.0 to 20.6 dB at the four corners.
     - Rows ``ctle_peaking``, ``ctle_peaking_margin`` and ``rgb_peaking`` (ctle_peak bench) at every corner in CI, ``ctle_peaking_alone`` and ``ctle_peaking_rgb_alone`` in ``signoff/rx_ctle.toml``, the planted fault range_gate_on_test_en, which ``rgb_peaking`` catches, and the crossings record in both ranges.
   * - R41
     - serious
     - Behind the RGB LED the ones reach the full half swing, 3.3 uA deeper below the servo's set-point than behind the white LED, so the RGB link with DC light at ff, 85 C, 1.62 V would lose the eye that the white link barely keeps.
     - Not built, because the case does not fail on the drawn receiver. With 200 uA of DC light the RGB link keeps 0 errors and an eye of 122 mV at ss_hot and at least 61.1 mV over the four corners (extracted, CI run of commit b5b37d1), and 52.6 and 103.9 mV at ff, 85 C, 1.62 V with low and high passives, where the white link keeps 38.9 and 39.9 mV (``make crossings`` on the same commit). Behind the white LED the CTLE's higher peaking leaves its ones closer to the TIA's floor. A lower RGB set-point would also take ss_hot, whose set-point is 10.6 uA, under the 10 uA mean. The white case stays on the pending list as crossing_ambient_eye.
     - Rows ``rgb_ambient_errors``, ``rgb_ambient_bits`` and ``rgb_ambient_eye`` (link bench with RANGE high) at every corner in CI, and the link bench at the crossings.
   * - D1
     - minor
     - The offset bench's figure without mismatch depended on the ramp's speed. At ff_cold it read 0.65 uA with the 6 uA/us ramp in the CI run of commit f97f67d, over the 0.5 uA of offset_systematic, and 0.13 and 0.25 uA at 3 and 1.5 uA/us (`signoff sim` runs, extracted, outside CI).
     - The cause was ngspice's time step, not the ramp. With steps of up to 1 ns the slicer's latch near balance was decided by integration error, and runs at 0.1 and 0.05 ns steps flipped once. The bench now bisects a static photocurrent step over ten trials with fine steps around each decision. Its figure holds within 0.018 uA against later reads, a narrower range and 0.05 ns steps (`signoff sim`, extracted, outside CI), and reads 0.057 to 0.118 uA over the four corners (CI run of commit 2b2ab96).
     - Row ``offset_systematic`` at every corner in CI, and the unit tests of the bisection and its records.
   * - D2
     - serious
     - With the servo's set-point current taken from VBT alone, which rises by a quarter from -20 to 85 C, the eye with 200 uA of DC light was 56 mV at ss_hot (link bench, extracted, commit 95882ca) and 26 and 32 mV at ff, 85 C, 1.62 V with high and low passives (``make crossings``, same commit), where the TIA has the least range.
     - Part of the set-point current comes from an NMOS gate voltage over a res_high_po resistor, which falls with temperature. The eye with DC light is 135 mV at ss_hot (CI run of commit 571af5d) and 60 and 59 mV at those crossings (``make crossings`` on that commit), all extracted.
     - Row ``ambient_eye`` at every corner in CI, and the link bench at the six crossings (``make crossings``).
   * - D3
     - minor
     - The model's sensitivity left out the photocurrent's own shot noise, because ngspice's current sources are silent. With 200 uA of DC light that noise is 1772 nA at the input against 989 nA of circuit noise at tt.
     - The sensitivity solves i = 2 Q sqrt(i_n^2 + g (i / 2 + I_dc)). The stretch row model_sensitivity reads 5.72 uA at tt instead of 5.35 uA, and with DC light the sensitivity is 19.3 uA at tt and 28.0 uA at ff_cold (model bench, CI run of commit 571af5d). It is a limitation in the datasheet.
     - Stretch row ``model_sensitivity`` at tt in CI, and the model bench's ``sens_ambient_uapp`` at every corner in the same run, printed and not gated.
   * - D4
     - minor
     - The sink's white-noise form gives about half of the sink noise that ``.noise`` finds (9.0 against 18.4 nA at tt), because the kit's model adds flicker noise and more channel noise.
     - None in the circuit, because the sink adds little at the nominal light (at most 1.94% of the noise power). The model takes the sink's noise from the TIA run with DC light and prints the white estimate as a check.
     - Row ``dcr_noise_share`` at every corner in CI, and the model bench's ``servo_noise_model_na`` and ``servo_noise_sim_na`` in the same run.
   * - D5
     - serious
     - A low pass at the TIA's output (a series resistor into the CTLE's INN and capacitance to VSS) loads the TIA. With 5 to 20 kOhm and a 20 MHz corner the TIA's own bandwidth at ss_hot fell from 37.3 to 25.4 to 32.0 MHz (tia_bandwidth bench with that load, outside CI).
     - The low pass sits after the CTLE, between its outputs and the slicer.
     - Row ``tia_bandwidth`` of ``signoff/rx_tia.toml`` and ``tia_phase_margin`` at every corner in CI.
   * - D6
     - serious
     - The low pass's resistors and capacitance load the CTLE's outputs near its peak. With the first CTLE and 60 kOhm the least peaking was 26.35 dB at ff_cold and 25.94 dB at ff, 85 C, 1.62 V with low passives on the CTLE alone (outside CI).
     - The CTLE redesigned for R33 has 7.4 kOhm loads and more peaking, and drives 30 kOhm resistors. The least peaking is 26.60 dB at ss_cold (CI run of commit 2b2ab96) and 26.58 dB at that crossing on the CTLE alone (same run). In the whole receiver it is 26.09 dB at ss, -20 C, 1.62 V and 26.49 dB at ff, 85 C, 1.62 V, both with low passives (``make crossings`` on commit 91b807b), under the project's 26.5 dB, which is on the pending list. Attempts are in ``doc/attempts/ctle_peaking_margin_*.md``.
     - Rows ``ctle_peaking`` and ``ctle_peaking_margin`` at every corner, and ``ctle_peaking_alone`` at that crossing, in CI.
   * - D7
     - minor
     - With the low pass as its load, the CTLE's response no longer fits the model's form to 100 MHz within 0.5 dB (0.52 dB at ss_hot), and under the planted fault cs_side_halved the model bench stopped instead of reading the zero.
     - The CTLE is fitted up to 60 MHz, and a code that still misses the form is left out of the model's choice and counted. The worst fit is 0.27 dB over the four corners (CI run of commit 2b2ab96), and the fault reads 112.6% on model_zero at ff_cold.
     - Rows ``model_agreement`` and ``model_codes_left_out`` at every corner in CI, and the fault cs_side_halved.
   * - D8
     - minor
     - On a rising ramp of DC light the servo holds the TIA's mean about 135 mV off its steady level, so the ones clip and the eye at 0.2 uA/us is 16.9 mV against 103 mV on a falling ramp (recovery bench at tt, extracted, CI run of commit 2b2ab96).
     - None yet. A large path that starts nearer 40 mV is not tried, and the item ramp_eye is on the pending list. The rows bound the rate and the errors, not the eye.
     - Rows ``ramp_rate`` and ``ramp_errors`` at tt in CI.
   * - D9
     - minor
     - The 90 uA tails and the wider pair took the TIA's phase margin at ss_cold from 63.7 to 60.4 deg, and wider tail fingers that would mend the dark current at ss, -20 C, 1.62 V with low passives took it to 49.0 deg at that crossing (`signoff sim`, extracted, outside CI).
     - The tail fingers stay at 37.5/3 um. The dark current at that crossing is 6.7% low and stays on the pending list.
     - Rows ``tia_phase_margin`` and ``ctle_dark_current`` at every corner in CI.
   * - D10
     - serious
     - With the 90 uA CTLE, whose A0 is lower, the link with 200 uA of DC light at ff, 85 C, 1.62 V keeps 0 errors but its eye is 38.2 mV with low passives and 39.3 mV with high passives, against 59 and 60 mV before (``signoff sim`` of the link bench in ``crossings/crossings.toml``, extracted, commit 91b807b, outside CI).
     - None yet. The four corners keep at least 63.5 mV (CI run of commit a75ab2b), and the crossings 38.7 and 40.3 mV (``make crossings`` on commit 91361a1). The ones clip at the TIA's floor near 0.09 V while the servo holds the mean above the nominal. The set-point's spread comes from currents that follow the resistors (the constant-gm bias and a gate voltage over a resistor), so a narrower spread at 85 C needs a current that does not, which the chip does not have yet. The item crossing_ambient_eye is on the pending list.
     - Row ``ambient_eye`` at every corner in CI, and the link bench at the crossings.
   * - D11
     - minor
     - With the small part of Cs at 15 um, the drawn CTLE's RGB zero was 4.13 MHz at tt against 4.86 MHz on the schematic, so the RGB trim searched to code 1 at tt and to code 0 at ss_cold and ss_hot, the end of its range (trim bench, extracted, `signoff sim` on a copy of the working tree before commit facad0a, outside CI).
     - The small unit is 13.3 um, and tt trims to code 3 again. The four corners still use codes 0 to 7 behind the RGB LED, with at most 0.13 dB of flatness (extracted, CI run of commit b5b37d1).
     - Rows ``rgb_bandwidth`` and ``rgb_flatness`` (trim bench with RANGE high) at every corner in CI.
   * - D12
     - minor
     - Drawn, rx_lpf keeps about 8 fF a side more on the CTLE's outputs than its schematic, which took the least peaking at ss_cold from 26.58 to 26.44 dB, under the 26.5 dB of ctle_peaking_margin (ctle_peak bench, extracted, `signoff sim` on a copy of the working tree before commit facad0a, outside CI).
     - The fixed capacitor is the generator's smallest plate, 9 fF. The least peaking at ss_cold is 26.59 dB (extracted, CI run of commit b5b37d1).
     - Row ``ctle_peaking_margin`` at every corner in CI, and ``lpf_trim_ratio`` in ``signoff/rx_lpf.toml``.
   * - D13
     - serious
     - After the split, the whole Cs was 2.3% under its old value, and at ss, -20 C, 1.62 V with low passives the white range ran out of trim code: the equalized bandwidth was 9.60 MHz at code 7, under the specification's 10 MHz, and the least peaking 25.98 dB (``make crossings`` on commit facad0a, extracted).
     - The large units are 24.6 um, 2.3% more Cs than before the split. That crossing gives 10.35 MHz and 26.05 dB (``make crossings`` on commit a75ab2b), and the four corners keep 12.0 MHz and 26.59 dB at least (CI run of the same commit).
     - Rows ``eq_bandwidth`` and ``ctle_peaking`` at every corner in CI, and the crossings record.
   * - D14
     - serious
     - With RANGE high the CTLE's small Cs leaves more of its input capacitance off TIA_OUT, so the TIA's crossover rises (73 to 94 MHz at tt) and its loop phase margin at ss, -20 C, 1.62 V with low passives was 48.9 deg at the mean light and 42.1 deg with no light, under the specification's 50 deg (tia_loop bench, extracted, before commit 4d9951a).
     - Mended with D15's gate resistor: 52.2 deg at that crossing with RANGE high, with no light or at the mean (``signoff sim`` of tia_loop on commit fb8c46b, extracted).
     - Row ``rgb_tia_phase_margin`` (tia_loop bench with RANGE high) at every corner in CI, and the crossings record.
   * - D15
     - minor
     - With no light the CTLE gate's negative resistance left TIA_OUT underdamped: 42.1 to 45.6 deg at ss, -20 C, 1.62 V, low passives.
     - 3.6 kOhm on the INN gate, 52.2 deg there.
     - ``tia_phase_margin``, ``rgb_tia_phase_margin``, fault ``gate_resistor_bridged``.
   * - D16
     - serious
     - The CTLE's gate resistor put a pole in its response from INN and a lead in TIA_OUT's, so the model's fits missed by up to 1.31 dB and the model bench stopped at six of eight corner and range cases (``signoff sim`` on a copy of commit bb4d486, extracted, outside CI).
     - The model's TIA is fitted at the pair's gate with one more real pole, and each CTLE response is taken from that gate: every fit within 0.5 dB (``signoff sim`` on commit 91361a1).
     - The model's rows at every corner in both ranges in CI, and the fit tests of ``tests/test_model.py``.
   * - D17
     - minor
     - The operating point could put the slicer's output latch at its metastable point, which moved the slicer input at the mean by 80 uV, so the offset bench stopped at one of its 60 runs (CI run of commit 91361a1, extracted).
     - A ``.nodeset`` starts the latch with DOUT high in the chain's decks and the model's CTLE deck.
     - Row ``offset_sigma`` (60 runs) in CI.
