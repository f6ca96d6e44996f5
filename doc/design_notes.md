# Design notes

Each entry is a design failure met while building sorlux-rx, with its cause and the fix. Every figure is from a schematic simulation at the corner named, unless the entry says extracted. Where an entry names a bench, the figure comes from that bench under `signoff sim`. Otherwise it comes from a scratch deck run outside CI, which the project does not keep.

## rx_tia

### Core starved at ss_cold with the source in series
The first plan fed the inverter from a VBT current source in series with its PMOS. At ss_cold (1.62 V, -20 C) the inverter PMOS sees 0.905 V of Vsg against a 0.881 V threshold, the source sits in triode with 24 mV across it, and the core carries 48 uA instead of 250 uA. With no light OUT sits at 0.690 V, above the 0.65 V that the CTLE's headroom needs. Widening the NMOS to 640 um still gave only 100 uA. The VBT source now sits in parallel with a small inverter PMOS to VDD, and a second VBT source injects a current into the feedback resistor, so OUT rests about 0.16 V below IN. At ss_cold the core then carries 190 uA with OUT at 0.592 V, with a bench stand-in for VBT. With the real bias OUT sits at 0.621 V (tia_loop bench).

### Offset current into IN as noisy as Rf
Feeding the level-shift current straight into IN put the whole drain noise of its PMOS at the input, which added about 60% to the noise power of Rf. The current now enters a tap 1.5 kOhm from OUT, so its noise reaches IN scaled by R1/Rf.

### Flicker noise of a short NMOS
At L = 0.15 um the core NMOS's flicker noise, turned into input current by the input capacitance, equalled the noise of Rf up to 10 MHz. The NMOS is now at L = 0.5 um.

### Too much loop gain after the longer NMOS
The L = 0.5 um NMOS raised the loop gain to about 50, which gave 120 MHz of bandwidth and 58 deg of phase margin at ss_cold. A 76 fF MIM capacitor across Rf sets the bandwidth near 50 MHz and the phase margin above 90 deg.

### VBT noise at the input
Both VBT sources drive current into the feedback network, so the noise of the bias diode reached the input as strongly as that of Rf. VBT is filtered inside the TIA by 200 kOhm and a 2.5 pF PMOS capacitor (corner near 250 kHz).

### OUT too high at ss_cold with low resistors
In the crossing of ss_cold with the low resistor corner OUT sat at 0.655 V with no light. Raising R1 from 1.2 to 1.5 kOhm moved it to 0.634 V.

### Rf segments and the input wiring once drawn
Rf is drawn as two straight 20.5 um segments, and each segment brings its own contact head, so the drawn Rf came out 2% above the single 41 um resistor of the schematic. The schematic now has the same two segments. The extracted IN to OUT wiring adds 6.1 fF to the 76 fF of Cf, which costs about 9% of the TIA bandwidth (57.0 to 52.3 MHz at tt, 42.4 to 38.8 MHz at ss_hot, tia_bandwidth bench of `signoff/rx_tia.toml`). Routing VBF between the IN and OUT buses brought that capacitance down from 7.0 fF.

### CTLE headroom at ss_cold with low resistors
At ss, -20 C and 1.62 V with low passives, the 14% lower Rf and R1 put OUT 0.05 V higher than at ss_cold. On the extracted front end the CTLE's least peaking there was 25.93 dB, and its supply current with no light was 9% under its value at the mean light, because the tails left saturation (`make crossings`). R1 is now 1.8 kOhm instead of 1.5 kOhm, which lowers OUT by about 33 mV at every corner. The least peaking there is 26.17 dB and the loss with no light 5.1% (extracted). The pair keeps 0.19 V of Vsd at ff, 85 C, 1.62 V with high passives, where the input is lowest.

### TIA bandwidth after the lower output level
The lower OUT of the 1.8 kOhm R1 takes Vds from the core NMOS, and at ss_hot the drawn TIA's bandwidth fell to 34.98 MHz against the 35 MHz of its row (`signoff/rx_tia.toml`). Cf is now 5.6 um a side (67 fF) instead of 6 um (76 fF), with the 6 fF of drawn IN to OUT wiring across it. The bandwidth at ss_hot is 37.3 MHz extracted, and the least phase margin is 63.8 deg at ss_cold and 54.2 deg at ss, -20 C, 1.62 V with low passives (tia_loop bench).

## rx_ctle

### Peaking short with a bare L = 0.15 um pair
A pfet_01v8 at L = 0.15 um never exceeds a gm/Id of about 15.5 at tt (18 at -20 C), against the 21 of the plan, and its gm/gds is only about 7.7. The pair's output resistance shunted RD at high frequency and the mid-code peaking came out at 23.2 dB. A PMOS cascode on each side (gate at VSS, 64/0.25 um) restores the output resistance, and the least peaking over the codes is 27.6 dB at tt (ctle_peak bench).

### Output common mode too high
At gm/Id of 15 a DC gain of 0.32 needs Id RD near 0.8 V, which puts the outputs far above the 0.50 V that the PMOS slicer needs at ss_cold. NMOS sinks take about half of each tail current past the loads, so gm RD reaches 16 with the output common mode at 0.53 V at tt and 0.42 V at ss_cold.

### Trim pins shorted to internal nodes
The internal taps of Rs were first named trim1 to trim3, which ngspice, being case-insensitive, joined to the TRIM1 and TRIM2 ports. They are now tap1 to tap4.

### Tail knee at ss_cold
Tails at L = 4 um lost 7% of their current at the 0.15 V left at ss_cold. They are now W = 200 um and L = 2 um, which keeps the 400 um2 area.

### TEST_EN switch resistance
A 48 um switch had 163 Ohm at ss_cold. At 128 um it has 56 Ohm and gives back 0.3 dB of peaking.

### Pair in triode at hot
With the cascode gates at VSS, the pair drains sat one cascode Vsg above VSS, and a 64/0.25 um cascode needs about 0.25 V more Vsg than the pair. At ss_hot the CTLE inputs rest at 0.31 V, so the pair had only 0.059 V of Vsd, its gds reached 0.45 mS against a gm of 0.72 mS, and it compressed on TIA_OUT's low-frequency swing. The link eye at ss_hot was 27.6 mV where a linear response gives about 120 mV, and two offset runs at 85 C never flipped cleanly. The pair and the cascodes are now both 352/0.18 um, so the pair drains sit one pair Vsg above VSS and the pair has 0.31 V at ss_hot. Cascodes at L = 0.15 um were tried first and cost peaking (25.1 dB at ff_cold), because their gm/gds is only about 7.

### Output common mode rising at hot
The constant-gm bias raises the tail current by 34% from ss_cold to ss_hot, which put the outputs at 0.60 V at ss_hot and left the cascodes little room. The bleed sinks now take 5/8 of each tail (37.5 uA), and the output common mode is 0.41 V at tt, 0.32 V at ss_cold and 0.46 V at ss_hot. Rs is 6% longer and Cs 6% smaller, which keeps the zero at 507 kHz at the tt mid code and adds about 0.3 dB of peaking at ss_cold.

### Offset at the high trim codes
A die with low resistors trims to code 6 or 7, where the tail, load and sink terms of the offset all scale with Rs. The offset bench now searches its own code at its corner, and `scripts/offset_breakdown.py` (`make offset-breakdown`) runs it with mismatch in one device group at a time (the kit's mismatch switched off per device in a copy of its model files, seeds 1 to 10, tt with low passives, 27 C, searched code 6, schematic).

| Group | Sigma | Share of the variance |
|---|---|---|
| CTLE tails (200/2 um) | 0.78 uA | 48% |
| CTLE bleed sinks | 0.59 uA | 27% |
| Slicer pair | 0.51 uA | 20% |
| CTLE loads | 0.23 uA | 4% |
| CTLE pair and cascodes | 0.14 uA | 1% |
| Slicer latch and clocking | 0.14 uA | 1% |
| Everything else | 0.11 uA | 1% |
| All together | 1.13 uA | 100% |

The tails were the cheapest place to gain margin. At 300/3 um they keep their W/L, and so their Vdsat and the ss_cold headroom, while their area grows 2.25 times. The VBP diode and the bleed reference follow the tail finger (37.5/3 um). With 20 samples after the change the whole offset was 0.94 uA and the tails' part 0.60 uA at the same corner. Bleed sinks at 40/8 um would have halved their share too, but their drain capacitance on the outputs cost 0.8 dB of peaking at tt and ff_cold (ctle_peak bench), so they stay at 20/4 um.

### Breakdown runs outside signoff
Run without signoff's start-up file, ngspice stopped on the kit's binned NMOS with "Pclm = -0.104 is not positive", because the kit needs `ngbehavior=hsa`. The breakdown script copies that file into its own folder and points SPICE_USERINIT_DIR at it.

### A seed is a die only for one netlist
The kit draws its mismatch numbers in netlist order. Splitting Rf into two segments put one more resistor ahead of the CTLE, so every later device drew other numbers and the same seed gave another die. Two breakdowns of different netlists compare only as independent samples, each within about 22% at 10 samples.

### Zero low on the drawn block
The first extraction put the zero 5 to 7% below the schematic's (460 against 489 kHz at the tt mid code). Magic adds 136 fF between the MIM plates (4.4% of Cs), each source node carries about 200 fF of wiring, and the two-segment Rs adds 1.5% of head resistance. Cs is now two 26.78 um units, 7% smaller, and the extracted zero is 493 kHz at tt (ctle_peak bench, `signoff/sorlux_rx.toml`).

### Least peaking under 26 dB at ff, 85 C, 1.62 V once drawn
With the smaller Cs, p1 sits closer to p2, and the extracted CTLE gave 25.86 dB of least peaking at ff, 85 C, 1.62 V with low passives (ctle_peak bench of `crossings/crossings.toml`). The cascode there had only about 0.12 V of Vsd, and its 352 um drain loaded the outputs. The cascodes are now 192/0.18 um. Their Vsg is about 50 mV above the pair's, which moves that much Vsd from the pair (0.26 V left at ss_hot, 0.23 V with the 1.8 kOhm R1 of the TIA) to the cascode (0.17 V at that crossing), and their drain capacitance on the outputs is nearly halved. The extracted least peaking at the crossing was 26.49 dB (27.13 dB on the schematic), and is 26.43 dB in CI with the final TIA and the wire estimates on the outputs. A replica of the cascode's Vsg setting the output common mode was not needed. The crossing is now a corner of the row in `signoff/rx_ctle.toml`.

### Output wiring of the drawn CTLE
The first drawing ran both outputs 95 um up to the loads on neighbouring metal2 trunks, which gave 18 fF between OUTP and OUTN and 23 fF from each to VSS, and lost 0.8 dB of peaking at tt. The loads now sit beside the cascode row, the two outputs never run side by side, and the strips are 1 um wide. About 0.5 dB is still lost, mostly in the long output strips across the sink row.

### Noise below 10 MHz
The noise row read 78.8 nA at ff_cold with 60 uA tails (noise bench, schematic, commit cfa7308). Rf gave 27.4 nA of it, and the CTLE 70.4 nA, almost all from the bleed sinks (35.2 nA a side) and the tails (32.9 nA a side). Both are current sources on nodes whose noise reaches the outputs unattenuated up to p1, so they are referred to the input through G = A0 / RD = gm / P, close to 2 / Rs. The pair's own noise was only 5.3 nA a side.

Rs alone cannot fall, because the peaking is already at the maximum that gm over the output capacitance allows. With 60 uA tails, Rs at 0.65 of its old value, a 1.54 times larger Cs and RD at 0.56 gave 55.2 nA at ff_cold but only 25.6 dB of least peaking at ss_cold (noise attempt 1). The tails now carry 90 uA each, which raises gm, and Rs is at 0.54 with four Cs units and 7.4 kOhm loads. The lower RD takes more of each tail at the same output common mode, so the bleed sinks keep their 37.5 uA, on 3/4 um fingers that have less gm for the current and less drain capacitance than the 4/4 um ones. The extracted noise is 55.8 nA at ff_cold and 50.2 nA at tt (noise bench, commit 93bafb4).

| Contributor at ff_cold, schematic | 60 uA tails (cfa7308) | Noise attempt 1 | 90 uA tails (b52701c) |
|---|---|---|---|
| Rf, both segments | 27.4 nA | not kept | 27.0 nA |
| CTLE tails, both | 46.5 nA | 30.5 nA | 32.5 nA |
| CTLE bleed sinks, both | 49.8 nA | 25.7 nA | 26.7 nA |
| CTLE loads, both | 14.0 nA | 12.4 nA | 12.3 nA |
| Whole CTLE | 70.4 nA | 43.0 nA | 44.7 nA |
| Total | 78.8 nA | 55.2 nA | 56.7 nA |

The figures are the noise bench's own records of each device, with its noise sources summed in power.

The wider pair (448 um) limits the rise of its Vsg, and so the loss of the tails' Vds at ss_cold. Its gate capacitance at ff_cold is 29% higher (0.38 against 0.30 pF, operating point of the ctle_peak deck, schematic, commits e5bb1c4 and cfa7308).

### TIA phase margin lost to wider tails
Tail fingers of 75/3 um with a matching VBP diode brought the CTLE's supply current with no light at ss, -20 C, 1.62 V with low passives from -6.72% to -3.95% of its value at the mean light, but the TIA's phase margin there fell from 50.6 to 49.0 deg (tia_loop of the crossings configuration, extracted, commits 93bafb4 and 8ce3c5e). The tails' drain capacitance holds the pair's sources still at the TIA's crossover, so TIA_OUT sees more of the pair's gate capacitance. The 90 uA tails and the wider pair had already taken the margin at ss_cold from 63.7 to 60.4 deg. The tails stay at 37.5/3 um fingers, and the dark current at that crossing is still open.

### Offset doubled with a 0.165 um pair
A pair of 448/0.165 um left the tails 20 mV more Vds at ss, -20 C, 1.62 V with low passives than 448/0.18 um, but the offset bench at tt gave a sigma of 1.46 uA at 85 C, against 0.75 uA with 448/0.18 um (20 samples, schematic). The 0.165 um run also had degenerated bleed sinks, which should have lowered the sink share. The pair stays at L = 0.18 um.

### Trim switch row on the test switch
With the shorter Rs, rs0 ends below the top of the TEST_EN switch, and the trim switch row, placed 1.2 um above rs0, overlapped it (licon.1 to licon.3 and met2.2, then nwell.2a). The row now sits above whichever is higher, with the n-well gap above the test switch.

### RGB zero 15% low once drawn
The small part of Cs was first 15 um a side, which put the zero at 4.86 MHz at tt on the schematic and made code 3 the flattest behind the RGB LED (trim bench, schematic, `signoff sim` on a copy of the working tree before commit facad0a, outside CI). Drawn, the zero fell to 4.13 MHz (ctle_peak bench of `signoff/rx_ctle.toml` with RANGE high, extracted, `signoff sim` on a copy of the working tree before commit facad0a, outside CI), and the trim search chose code 1 at tt and code 0 at ss_cold and ss_hot (trim bench, extracted, `signoff sim` on a copy of the working tree before commit facad0a, outside CI). The source nodes' drawn wiring and junctions add about 100 fF to the small part's 460 fF, where they add only 2% to the whole Cs. The small unit is now 13.3 um a side, and tt trims to code 3 again. Over the four corners the RGB range still uses every code from 0 (ss_hot) to 7 (ff_cold), because the junctions' share of the small Cs does not follow the MIM's spread, but the flatness at both ends is under 0.15 dB (trim bench, extracted, CI run of commit b5b37d1).

### Trim range run out at a cold crossing after the split
With the large units still at 24 um and the small unit cut to 13.3 um, the whole Cs was 2.3% under its value before the split. At ss, -20 C, 1.62 V with low passives the white range then trimmed to code 7 with its zero still high, so the equalized bandwidth was 9.60 MHz with 1.47 dB of flatness, under the specification's 10 MHz, and the least peaking was 25.98 dB (`make crossings` on commit facad0a, extracted). The large units are now 24.6 um a side, 2.3% more Cs than before the split, which gives 10.35 MHz and 26.05 dB at that crossing (`make crossings` on commit a75ab2b, extracted). The crossings with high passives and tt with high passives then trim to code 0, with 0.61 dB of flatness at most.

### TIA margin lower with RANGE high
With the large part of Cs switched out, the CTLE's input capacitance on TIA_OUT is smaller, because the source nodes follow the gates more closely. The TIA's crossover rose from 73 to 94 MHz at tt, and its phase margin fell from 60.3 to 57.4 deg at ss_cold and from 50.7 to 48.9 deg at ss, -20 C, 1.62 V with low passives (tia_loop bench with RANGE high, extracted, `signoff sim` outside CI and `make crossings` with --benches tia_loop on commit b5b37d1). Those figures are at the mean light only. The gate resistor of the next entry mends the crossing.

### TIA phase margin under 50 deg with no light
The tia_loop bench first computed the loop at the 10 uA mean only. With no light, and in test mode with INJ_DATA low, with the top level's 15 fF on TIA_OUT and 10 fF on REF, the margin at ss, -20 C, 1.62 V with low passives was 45.6 deg with RANGE low, 42.1 deg with RANGE high and 42.8 deg in test mode, and 48.9 deg at ss_cold with RANGE high (tia_loop bench, extracted, `signoff sim` on a copy of commit 6d91352 with the new bench, outside CI). With no light TIA_OUT sits about 0.24 V higher, the core NMOS leaves triode, and the DC loop gain at ss_cold rises from 56 to 74. With Cs at its sources the CTLE pair's gate shows a negative resistance near the crossover, which is strongest with the large part of Cs out, so TIA_OUT is left with little damping. These attempts were run with bench-level parts on the same copies:

- An RC snubber from TIA_OUT to VSS. Ideal parts of 8 kOhm and 0.25 pF gave 52.0 deg at that crossing with 36.5 MHz of TIA bandwidth at ss_hot. With a MIM capacitor and res_high_po, the MIM's corners of 11.5% either way work against both ends, and the best sizes gave 49.6 deg with 35.5 MHz, or 51.0 deg with 34.9 MHz, under the 35 MHz of tia_bandwidth. A PMOS gate capacitor lost most of its effect with no light, where its overdrive is small. Not kept.
- Cf larger by 10 or 25 fF gave 45.2 and 49.4 deg, with 35.2 and 32.4 MHz at ss_hot. Not kept.
- 5 kOhm in series with both CTLE gates gave 56.0 deg at least over the corners and crossings, but the noise at ff_cold rose from 58.2 to 62.1 nA, over the stretch row's 60 nA, because the resistors' thermal noise reaches the slicer with the CTLE's boost. Not kept.

The CTLE now has 3.6 kOhm (res_high_po, 0.69 by 7 um) on the INN gate alone. INP sits on REF, which the averager's capacitor holds, so it needs none. Drawn, the least margin over no light, the mean and test mode is 57.3 deg at ss_cold with RANGE low and 57.0 deg with RANGE high, and the noise at ff_cold is 59.7 nA (`signoff run signoff/sorlux_rx.toml` on a clean clone of commit fb8c46b), with 52.2 deg at the crossing in both ranges (`signoff sim` of tia_loop on commit fb8c46b). The resistor also raised the least peaking of the CTLE alone from 26.8 to 27.0 dB at ff, 85 C, 1.62 V with low passives (`signoff run signoff/rx_ctle.toml`). With l = 7 um the resistor's ring contact met the pair's drain bands on metal2, so it is placed with its top where a 10 um resistor would have it. At the crossings the listed misses moved by less than a tenth: the noise at ff, 85 C, 1.62 V with low passives rose from 65.4 to 67.2 nA, the ambient eye there read 38.7 and 40.3 mV against 38.9 and 39.9 mV, the dark current stayed at 6.72%, and the least peaking rose from 26.05 to 26.44 dB at ss, -20 C, 1.62 V with low passives (`make crossings` on commits a75ab2b and 91361a1, extracted).

## rx_lpf

The cases below were met in scratch decks and in `signoff sim` runs on scratch copies of the working tree after commit cfa7308, with rx_tia, rx_ctle and rx_slicer extracted and rx_lpf simulated from its schematic.

### Order and corner chosen in the model
The model's fits at tt, ss_cold, ss_hot and ff_cold, with a low pass multiplied into the chain, gave the choice before any circuit was drawn. One real pole that left about 12.5 MHz of equalized bandwidth cut the sensitivity at tt from 5.72 to about 2.1 uA and with 200 uA of DC light from 19.3 to about 9 uA. Two real poles or a second order did better still, but one RC section after the CTLE, with the CTLE's own pole pair ahead of it, was enough for every sensitivity row. A fixed corner could not serve every corner: ss_hot trims to code 0 with its CTLE poles already low, while ff_cold trims to code 6 or 7 with them high. The corner therefore falls with the code, by more than the die's RC product raises it.

### Low pass at the TIA output loads the TIA
A series resistor from TIA_OUT into the CTLE's INN, with capacitance to VSS, would leave the CTLE's peaking alone. With 5, 10 and 20 kOhm and a 20 MHz corner, though, the TIA's own bandwidth at ss_hot fell from 37.3 MHz to 25.4, 29.2 and 32.0 MHz (tia_bandwidth bench of `signoff/rx_tia.toml` with that load), under the 35 MHz of its row, and the resistor's noise is boosted by the CTLE like Rf's. The low pass sits after the CTLE.

### Corner 30% low from the CTLE's output resistance
The first low pass, with 85 kOhm and switched capacitors sized from the slicer's estimated input capacitance, gave 9.5 MHz of equalized bandwidth at tt (trim bench). The slicer's input is about 50 fF with CLK low, not 28 fF, and the CTLE's output resistance adds to the series resistor. The capacitors were resized from a scratch AC run of rx_lpf alone (27.2 MHz at code 0 with 85 kOhm).

### Peaking lost to the low pass's load
The series resistor and the capacitance behind it load the CTLE's outputs most where the corner lies near the CTLE's peak. With the 17.8 kOhm loads of the first CTLE and 60 kOhm resistors, the least peaking fell from 26.81 to 26.35 dB at ff_cold and to 25.94 dB at ff, 85 C, 1.62 V with low passives on the CTLE alone (`signoff/rx_ctle.toml`), under the 26 dB of its row. Larger resistors loaded less but put the code-0 corner too low for ss_hot (ctle_peaking_margin attempts 1 to 3). A bypass of the resistors at code 0, decoded by a NOR of the trim pins, held the peaking, but with the CTLE of the next case it left a die at ss_hot, which trims to code 0, at 4.21 uA of sensitivity and 13.2 uA with DC light (model bench). The CTLE redesigned for the noise row has 7.4 kOhm loads and about 0.4 dB more peaking, and it drives 30 kOhm resistors with a fixed 15 fF a side and no bypass. A fixed 30 fF gave 26.43 dB at ss_cold (attempt 4).

### Least peaking lost to the drawn low pass
Drawn, rx_lpf took the CTLE's least peaking at ss_cold from 26.58 to 26.44 dB (ctle_peak bench of `signoff/sorlux_rx.toml`, extracted, `signoff sim` on a copy of the working tree before commit facad0a, outside CI), under the 26.5 dB of the row ctle_peaking_margin. The switched plates keep 2.0, 2.3 and 4.0 fF a side to VSS through their open switches, and the extractor adds about 5% between the plates of each MIM, so the drawn block has about 8 fF a side more than its schematic's 4 fF wiring estimate. The fixed capacitor was cut from 15 fF to the generator's smallest plate, 2 um a side (9 fF), which gave 26.53 dB at ss_cold, where a plate of 2.2 um gave 26.51 dB (same runs), and 26.59 dB once the large units of Cs grew to 24.6 um (CI run of commit b5b37d1).

### Eye with DC light at 85 C after the CTLE's change
The 90 uA CTLE has a lower A0, and with 200 uA of DC light the link at ff, 85 C, 1.62 V keeps 0 errors but its eye is 38.2 mV with low passives and 39.3 mV with high passives, against 59 and 60 mV before (`signoff sim` of the link bench in `crossings/crossings.toml`, extracted, commit 91b807b). The servo's set-point at 85 C leaves too little swing above it. It is not mended yet; a set-point with a narrower spread at 85 C is the planned fix, and the case is on the pending list.

## rx_bias

### Spread of gm Rb with short core devices
With the core PMOS at L = 0.15 um, drain-induced barrier lowering between the diode and the K = 4 device spread gm Rb by -28% to +31% over the corners. At L = 0.5 um the spread is -6% to +3%, and the stacks still fit at ss_cold (core PMOS Vsg 1.10 V, NMOS mirror Vds 0.52 V).

## rx_slicer

### Reset of every internal node kicked the inputs
Resetting the pair drains as well as the latch outputs pulled the input gates to -0.57 V at reset (tt) and let the common source leak down to 0.71 V, which doubled the kick at the next edge and slowed a 1 mV decision to 4.1 ns at ss_cold. Only the latch outputs are reset now, and a 1 mV decision takes 3.1 ns at ss_cold.

### Trip moved by the slicer's own common-mode kick
In the offset bench the decisions near the trip dithered for many clocks, and one sample at tt decided 0 with +15 mV at the slicer input. The full-swing tail lifted the slicer's common source by 0.85 V in 0.2 ns, which kicked the CTLE outputs up by about 330 mV and pushed the CTLE cascodes and pair out of saturation. The CTLE turns that common-mode kick into a differential error that grows with its own signal (0.5% of the kick at balance, 12% at +120 mV on its input), so the trip moved by +12.6 mV and -6.3 mV with the CTLE's state at tt. Two runs of one sample that decided differently had slicer inputs within 0.04 mV of each other before each edge, so the cause was not a slow memory in REF or the degeneration network. The tail is now a current-limited 0.5/0.5 um PMOS, and a 0.42/0.8 um keep-alive PMOS holds the pair at its conduction point in reset. The kick is about 82 mV, the trip moves by at most 1.4 mV at tt and 2.1 mV at ss_hot, and 58 of 60 offset runs flip once on each ramp. A 1 mV decision now takes 1.8 ns at tt and 3.7 ns at ss_cold (slicer bench). A weak tail alone slowed the decision to 3.5 ns and left a 12.7 mV shift, and a cascode between pair and latch did not help.

### Drawn latch slower at ss_cold
The drawn wiring of DA and DB is 11.6 fF each against the 3 fF estimate, mostly where their buses cross the CS strips, and XR and XS carry 7.3 fF each. The 1 mV decision at ss_cold went from 3.7 ns on the schematic to 4.7 ns extracted (slicer bench of `signoff/rx_slicer.toml`), still under the 10 ns limit.

### CS shorted to INN in the first drawing
A metal3 drop of CS landed its via2 on a gate via1 of the input pair where the gap above the pair was too small. LVS found it. The buses are now placed from the pair's height, and the script stops if the gap is under 2.6 um.

## Benches

### Transients on the extracted front end
The extracted CTLE has one device a finger, about 160 in all, so a transient of the whole receiver ran 3.5 times slower than on the schematic. With a print step of 0.1 or 0.2 ns, ngspice also held its largest step there. The offset transient now runs with a 1 ns step (0.230 against 0.228 uA at tt with low passives, extracted), the link transients with 0.5 ns. The eye is sampled by interpolation between points, which at 0.5 ns errs by less than 0.1 mV on the 20 Mb/s signal.

### Time reversal in the Icarus shim
With a 0.5 ns step, and later once with 0.2 ns, the test_mode deck failed with "time reversal in Icarus Shim VPI" at ss_hot and ss_cold on the schematic and at every crossing on the extracted front end. ngspice had rejected a time step after Icarus had already moved past it, by 1 to 10 ps. The shim accepts a step back of less than one Verilog time tick, so the BIST and its wrapper now have a time precision of 100 ps instead of 1 ps, which also passed at ss_cold and ss_hot where a 0.2 ns step had failed. The logic has no delays, so the precision changes nothing in it.

### Ramp record with repeated time points
The first ramp runs of the recovery bench failed in the measurement with "the sweep does not rise strictly". The DC light's PWL ended exactly at the run's stop time, and the breakpoint there made steps of about 10 fs that wrdata prints as equal times. The PWL now ends one bit after the run (`signoff sim` of the recovery bench at tt, extracted, before commit bc1d564).

### Coinciding clock and LED edges in long runs
The light_step bench's step runs of 200 us stopped with "Timestep too small" 135.452 us into the run, with trapezoidal and with Gear integration alike (`signoff sim` of the light_step bench at tt, extracted, commits bc1d564 and 73d0714). At the eye scan's phase of 1.5 ns, the clock's rising edge ends 2 ns into each bit, exactly where the LED drive's 2 ns edge ends, and at bit 2707 the two breakpoints came out a rounding error apart. The clock of the light_step runs and of the recovery bench's ramps is now 0.1 ns later. The link bench and the recovery bench's steps keep the coincidence, but their clocked records are a few microseconds long.

### Planted fault lost when its block was drawn
The fault low_pass_bits_swapped patched only rx_lpf's schematic. Once rx_lpf was drawn and its capacitors and cw lines changed, the patch no longer applied, and the CI run of commit 3328f0a failed on it. A patch to the schematic alone would not have reached the simulated block either, because the benches simulate the drawn block's extraction. The patch now swaps the bits in the schematic and in the drawing's pin labels alike, with `build = "make layout"`, and the model bench reads 3 rising steps with it at tt (`signoff sim`, extracted, outside CI).

## Layout

### Generator traps
Each was met while drawing the three blocks with Magic's device generators.
- Below L = 0.26 um a device with more than one finger takes its gate contacts alternately at the top and the bottom, whatever topc and botc say. Each device's fingers are joined by a strap on one side, or by a metal3 column that joins both gate bars.
- A bare generated gate pad (0.067 um2) is under the metal1 minimum area. Unused pads are grown.
- Magic refuses a second identical generated cell placed on the first. Each device is generated at its own spot and then moved.
- Abutted guard rings of cells of different height misalign their contact arrays (licon.2). Such cells keep a gap with n-well across it.
- A via1 or via2 on a stacked gate bar needed 0.05 um of metal on every side, more than the usual enclosure.
- Tcl's `41 / 2` is 20. The first Rf was drawn 40 um long, and the read-back of the generator's parameters passed because it used the same expression. Sizes are computed with `double()`.

## rx_dcr

These cases were met in scratch decks, which simulate every block from its schematic, and in `signoff sim` runs and CI runs, which simulate rx_tia, rx_ctle and rx_slicer from their extracted layouts. Each figure names its run.

### Set-point off by a quarter
The set-point source was first sized by its ratio to the TIA's sources for 3 uA (1.5/1 um), but in the quarter-scale replica it carried 3.87 uA at tt (scratch operating point, schematic), which put the set-point at 15.5 uA of mean photocurrent. It was resized by simulation to 1.26/1 um, 3.25 uA at tt, so the servo started near 13 uA. That source was later split in two (next case).

### Eye shut under DC light at 85 C
With the set-point current taken from VBT alone, the link with 200 uA of DC light gave an eye of 56 mV at ss_hot (`signoff sim` of the link bench, extracted, on commit 95882ca), and 32 and 26 mV at ff, 85 C, 1.62 V with low and with high passives (`make crossings`, extracted, same commit), against 160, 90 and 110 mV without it. VBT's current rises by about a quarter from -20 to 85 C, so the set-point moved from 10.3 uA at ss_cold to 13.2 uA at ss_hot and 17.6 uA at ff, 85 C with low passives (scratch operating points, schematic). At 85 C the TIA has the least range, and a mean that far above the nominal pushes the ones into its floor. Part of the set-point current now comes from an NMOS gate voltage over a res_high_po resistor, which falls with temperature. The set-point then lies 17 to 107 mV of TIA_OUT below the nominal mean over the four corners and six crossings, where it was 10 to 142 mV, and the sink still takes under 0.1 uA at the nominal light. The eye with DC light is 135 mV at ss_hot (link bench, extracted, CI run of commit 571af5d), and 59 and 60 mV at ff, 85 C, 1.62 V with low and high passives (`make crossings`, extracted, same commit).

### Loop crossover 7 kHz at ff_cold
With the small path's tail at an eightieth of the large path's reference, the loop crossed over at 7 kHz at ff_cold with 200 uA of light (scratch loop-gain deck, schematic), over the 5 kHz of the dcr_crossover row and close to the averager's corner. The tail is now a hundred-sixtieth, which gives 1.8 to 4.2 kHz over the four corners and both light levels with at least 71 deg of phase margin (dcr_loop bench, extracted, CI run of commit 571af5d).

### Bench edges rounded at milliseconds
The first recovery run (`signoff sim` at tt, extracted) counted 7 errors in 48 bits after each step with an eye of -140 mV, although REF had settled. The bench's PWL drive and clock wrote times with five digits, which at 3 ms is a resolution of 0.1 us, so the data and the clock lost their phase. Times are now written with ten digits, and a unit test checks an edge 2 ns into a 3 ms run.

### Ramp rates from a hand estimate
The ramp search of the recovery bench was placed from a hand estimate. A type-1 loop lags a ramp of r by r / (2 pi fc) of current, so the small path alone, with 3.7 uA of error before the large path starts (80 mV over the 21.7 kOhm of Rf) and a crossover of 1.8 to 4.2 kHz, holds ramps up to 0.04 to 0.1 uA/us. Past that the large path carries the ramp. INT slews at up to 3.3 mV/us and the sink takes about 0.7 mS from INT, so the sink can follow about 2.3 uA/us, but from darkness INT must first rise about 0.4 V from its clamp before the sink conducts, which takes about 120 us (the step from 0 to 200 uA of the recovery bench, `signoff sim` at tt, extracted, commit cfa7308). Where the servo does not follow, REF lags the TIA's mean by r times 16 us of input current. Half of the idle eye is about 10 uA at tt (68 mV at the slicer, and A0 Rt is 6.7 mV/uA), which gives about 0.6 uA/us. A ramp over 180 uA has to leave room for the 120 us start and the catch-up, so about 0.7 uA/us at most. The search therefore starts at 0.2 uA/us and bisects between 0.05 and 3.2 uA/us. It found 0.476 uA/us each way, and at 0.566 uA/us REF still moved by 27 mV (up) and 13 mV (down) over the last 30 us of the hold (`signoff sim` of the recovery bench at tt, extracted, commit 4e74a13).

### Narrow eye on a rising ramp of DC light
At 0.2 uA/us up from 0, the link keeps 0 errors but its eye is 34.4 mV, and 23.9 and 21.5 mV at 0.4 and 0.476 uA/us, against 138 mV on the falling ramps and the 50 mV that the link rows ask for (same run). The servo follows a ramp only once REF lies far enough from SET that the large path carries the integrator's current. REF sat at 0.139 V, against 0.274 V with a steady 200 uA, so the mean of TIA_OUT lay about 135 mV (6 uA) low and the ones clipped at the TIA's floor. A falling ramp moves the mean up by as much, toward the dark level, where the TIA and the CTLE still have room. The same cause draws out the burst after a 10 uA step from darkness, whose mean lies 7 uA above the set-point. It gave 63 errors, the last 194 us after the step and still not over at the end of the 200 us record, where a 20 uA step, which drives the large path, gave its last error after 103 us (`signoff sim` of the light_step bench at tt, extracted, commit 1214fa9). A fix needs more integrator current just past the small path's range without a higher crossover, for example a large path that starts nearer 40 mV. It is not built, and ramp_eye is on the pending list.

## Offset bench

### Systematic offset read from too fast a ramp
After rx_dcr and the photodiode's junction joined the chain, the CI run of commit f97f67d gave a systematic offset of 0.65 uA at ff_cold (extracted), over the 0.5 uA of offset_systematic, where the CI run of commit e409e11 had read 0.44 uA. Neither part moves the DC trip point. Runs at ff_cold (`signoff sim`, extracted, no mismatch) read 0.65 uA with the 6 uA/us ramp, 0.13 uA at 3 uA/us, 0.25 uA at 1.5 uA/us, and 0.25 uA at 1.5 uA/us over a third of the swing, and the figure without rx_dcr moved by as much between ramps. The ramp is now 3 uA/us, which doubles the bench's time. At tt, ss_cold and ss_hot the slower ramp read -0.004, 0.31 and 0.10 uA, against 0.17, -0.04 and -0.06 uA before, so the figure still moves by up to 0.35 uA with the ramp. The cause was found later, in the next entry.

### Slicer decided by ngspice's time steps, not by its input
The ramp's figure moved with its speed because ngspice's time step (at most 1 ns in the bench's `tran 1n`) does not follow the latch's regeneration, so within a few mV of balance the slicer decided by the integrator's error. At ff_cold (extracted, no mismatch, code 6, scratch copies of the bench's deck) the 3 uA/us ramp went 0, 1, 0, 1 on the way up, with 1 at -2.4 mV at the slicer input and 0 at -0.4 mV, and over both legs it flipped anywhere from -2.7 to +3.4 mV. The same ramp up to 2.4 us flipped 3, 8, 1, 1, 1 and 1 times with steps of at most 1, 0.5, 0.25, 0.2, 0.1 and 0.05 ns, and at 0.1 and 0.05 ns once, between -0.41 and +0.25 mV. With clean decisions (`.option trtol=1`) the whole ramp read 0.093, 0.049 and 0.081 uA at 6, 3 and 1.5 uA/us, and 0.053 uA at 3 uA/us with 0.1 ns steps, where the bench had read 0.65, 0.13 and 0.25 uA. At tt it read 0.22 and 0.063 uA at 6 and 3 uA/us; with default steps the 6 uA/us ramp flipped three times on the way down. The CTLE's zero adds about 1 uA at 3 uA/us, with opposite signs on the two legs, and the symmetric reading cancels it: the slicer input crossed zero at differences of +16.4 and -18.0 mV on the two legs at ff_cold, which gives 0.04 uA. The rest of the spread with clean decisions is the clock's step, 0.15 uA a decision at 3 uA/us, of which the window's middle can miss up to half on each leg.

The bench now reads the offset without a ramp. Each trial starts from the operating point at the mean light, steps the photocurrent straight into PD (as DC light does, so the LED's pole does not slow it) at 40 ns, and reads the slicer at the three clocks from 175 ns; the CTLE had settled within 0.3% of the step already at 125 ns. The majority of the three moves one end of a bracket from -8 to +8 uA, and ten trials in one ngspice run (a `.control` loop that alters the step's source) leave it 16 nA wide. The figure is V(TIA_OUT) - V(REF) of the trials at the bracket's two ends over the DC transimpedance, as before; REF takes about 2% of the step by the last read. A bench-only PWL source, whose corners lie every 0.1 ns from just before each read edge to 8 ns after it, holds ngspice's steps there to 0.1 ns. Everywhere else the steps stay at up to 1 ns.

The time steps decided the static trial as much as the ramp. With default steps the bisection read 0.77 uA at ff_cold, where steps of at most 0.1 and 0.05 ns throughout both left the bracket at 0.078 to 0.094 uA; `.option trtol=1` left it at 0.125 to 0.141 uA and `reltol=1e-4` at 0.063 to 0.078 uA. Fine steps for 3 ns after each read edge matched the 0.1 ns run at ff_cold and tt but read -0.055 uA at ss_cold against +0.055 uA, because the slicer regenerates slowest there; 6 ns matched. At ss_cold DOUT moved up to 6.7 ns after a read edge, in the trial 0.1 mV from the trip, and the latch takes longer still nearer balance, so the fine steps run to 8 ns, and the bench fails if DOUT moves later in a trial more than 50 nA from the trip, where a decision made with the coarse steps could move the figure by more than that. The bench's figure then held within 0.018 uA when its own choices changed: at ff_cold 0.095 uA as built, 0.109 uA with the reads 200 ns later, 0.097 uA over -6 to +6 uA and 0.103 uA with 0.05 ns fine steps; at tt 0.071, 0.070, 0.053 and 0.071 uA; at ss_cold 0.057 and 0.056 uA as built and with the later reads. Two mismatch samples at tt, 27 C, read 0.398 and -0.439 uA, the same as with 0.1 ns steps throughout, where the ramp had read 0.608 and -0.393 uA. offset_systematic now reads 0.071 uA at tt, 0.057 at ss_cold, 0.048 at ss_hot and 0.095 at ff_cold (`signoff sim`, extracted, one run at a time), against -0.004, 0.31, 0.10 and 0.13 uA with the ramp. A run takes 51 to 60 CPU-s with signoff's set-up (54 to 58 s at tt), against 52 s at tt (`doc/cpu_times.md`) and 69 s at ff_cold for the ramp.

### Slicer latch at its metastable point in the operating point
In the CI run of commit 91361a1, offset_sigma stopped at one of its 60 runs (tt, 85 C, mismatch sample 19), because the bench's check that the trim search and the bisection draw the same mismatch failed: the slicer input at the mean read -0.5504 mV in the search and -0.4699 mV in the bisection (extracted). The same sample in `signoff sim` failed the same way. A dump of every node showed the slicer's output latch, which holds through reset, at Q = 0.90 V and QB = 0.88 V in the search's operating point, its metastable point, and at Q = 1.8 V, QB = 0 in the bisection's. An added element anywhere in the deck, such as an unconnected resistor, moved the solution from the one to the other. The chain's decks, and the model's CTLE deck that holds the slicer, now set the latch with DOUT high by a `.nodeset`, and both runs read -0.4699 mV.

## Model

The first two cases were met in `signoff sim signoff/sorlux_rx.toml model` runs at one corner each, on the extracted front end.

### CTLE's poles are not two real ones
The first CTLE form had a zero and two real poles, as in the plan's equations. The fit put both poles at 30 MHz and still missed the extracted CTLE by 1.13 dB near 100 MHz, because the response has a third pole near 190 MHz from the cascode and source nodes. The form is now a zero, a second-order pair and a third real pole, which fits within 0.2 dB from 10 kHz to 100 MHz at the four corners. The pair's Q is 0.41 to 0.45 there, so p1 and p2 are still real.

### Bandwidth 5% high from the TIA and REF forms
With a second-order TIA and a single-pole averager the model gave 20.24 MHz at tt against 19.22 MHz from the chain, although the product of the raw block responses gave 19.23 MHz, so all of the error came from the forms. The second-order TIA left 0.15 dB too much gain at 20 MHz, and REF is not a single pole above 1 MHz, because about 0.3% of TIA_OUT reaches it through the CTLE's input capacitance. The TIA form now has a pole and zero of its output node (77 and 134 MHz at tt), and the threshold path is a high pass whose passband is one less that coupling. The error fell to 1.9% at tt and 1.5 to 2.3% at the other corners.

### model_zero missed at three crossings with a 5% bound
The row on the model's zero was first set at the plan's budget of 5%. It held at the four corners, but `make crossings` (extracted) gave 7.7% at tt with high passives, 6.1% at ff, -20 C, 1.98 V with high passives and 5.8% at ss, -20 C, 1.62 V with low passives. The trim takes the flattest code, not the one whose zero is nearest, and a step of the ladder is up to 10%, so the zero can sit up to a step from the LED pole. The row was set at 10% before it was first committed. A Cs of half its size still gives 72% at ff_cold in the CI run's fault.

### Sensitivity set by noise above 10 MHz
In the CI run of commit 730012c (extracted), the model's noise over 10 kHz to 10 MHz (65.7 nA at tt) matches the noise bench (65.3 nA), but the slicer sees its input to about 1 GHz. Of the 3.88 mV rms at the slicer input from 10 kHz to 1 GHz, 3.85 mV lies above 10 MHz, where the CTLE still boosts the TIA's input noise up to its 36 MHz pole pair. The sensitivity at Q = 4.753 is 5.3 uA at tt, over the 3 uA of the stretch row. A low pass between the CTLE and the slicer would cut that noise at the cost of the eq_bandwidth margin at ss_hot. The model, refitted to the block runs of the CI run of commit 730012c, predicts that one real pole at 30 MHz there gives 2.70 uA at tt (3.47 uA at ff_cold) and leaves 12.1 MHz of equalized bandwidth at ss_hot. The pole would have to follow the CTLE's outputs, where ctle_peaking is measured, and the trim and link benches would then measure at the slicer's inputs. It is not built.

### Shot noise left out of the sensitivity
The sensitivity first counted only the noise of `.noise`, in which the bench's photocurrent sources are silent. With 200 uA of DC light the photocurrent's shot noise (8.2 pA/rtHz) reaches the input as 1772 nA against 988 nA of circuit noise, because the CTLE boosts a white input current up to its pole pair as it boosts the TIA's own noise. The sensitivity now solves i = 2 Q sqrt(n^2 + g (i / 2 + I_dc)), where g is the noise power that 1 A of mean photocurrent adds at the input, so the signal's own shot noise is counted at the sensitivity's mean. At tt this moved the sensitivity from 5.35 uA (CI run of commit e409e11) to 5.72 uA, and with 200 uA of DC light it is 19.3 uA (model bench at tt, extracted front end, CI run of commit 571af5d).

### Sink noise twice the white estimate
The sink's noise from its operating point, 4kT (gamma gm + g^2 Rs) / (1 + g Rs)^2 with gamma = 2/3 and g = gm + gmbs, gives 9.0 nA over 10 kHz to 10 MHz at tt, against 18.4 nA from the difference of the TIA's input noise with and without DC light (model bench, extracted, CI run of commit 571af5d). A scratch `.noise` run on the same netlists that listed the sink's parts gave about 14 nA of flicker noise, 7.6 nA of channel noise (the white form gives 4.5 nA) and 7.6 nA from the source resistor (7.8 nA by the form). The model's sensitivity therefore takes the sink's noise from the TIA run with DC light, and the bench prints the white estimate beside it as a check.

### CTLE form missed under the low pass's load
With the low pass loading the CTLE's outputs, the CTLE's response no longer fitted the form to 100 MHz within 0.5 dB (0.52 dB at ss_hot with 45 kOhm resistors, `signoff sim` of the model bench, extracted), and under the planted fault cs_side_halved the high codes missed by up to 0.58 dB, so the bench stopped instead of reading the zero (first CI run, commit 08898e0). The CTLE is now fitted up to 60 MHz, where the low pass has taken the response down, and a code that still misses is left out of the model's choice and counted by the row model_codes_left_out. The worst fit is 0.27 dB at the four corners (CI run of commit 2b2ab96).

### RGB range fitted with the white range's TIA
The model bench first built its TIA run with RANGE low in either range. RANGE changes the CTLE's input capacitance on TIA_OUT, so in the RGB range the TIA was fitted with the white range's load (f0 83 MHz and Q 0.74 against 113 MHz and 0.99), and the model gave 24.6 MHz against 22.0 MHz from the chain at tt, 11.6% (model bench with RANGE high, schematic, `signoff sim` on a copy of the working tree before commit facad0a, outside CI). Every block run now takes the bench's range.

### CTLE form missed in the RGB range
With RANGE high, codes 3 to 7 missed the CTLE form by 0.54 to 0.66 dB (same run). The low pass's series resistor R and switched capacitance C sit across the CTLE's load RD, which adds a zero at 1/RC and a pole at 1/((R + RD) C). Behind the white LED these lie on the degeneration pole near 16 MHz and the pair absorbs them, but in the RGB range they fall at 15 to 77 MHz while the response still rises. The CTLE form now has a factor for that load, whose share RD/R is fitted where any code misses; it reads 0.25 to 0.28 in the RGB range against 7.4/30 = 0.247 by design, and every code fits within 0.01 dB at tt. In the white range no code misses, so the form without the load is used there and its figures did not move.

### TIA form missed at two crossings with RANGE high
With RANGE high, the TIA's response at ff, 85 C, 1.62 V and at ff, -20 C, 1.98 V, both with high passives, misses the TIA form by 0.69 and 0.82 dB near 200 MHz, so the model bench stops there (`make crossings` on commit a75ab2b, extracted). The smaller load on TIA_OUT raises the TIA's Q to about 1 there. A fit up to 100 MHz held within 0.36 dB at those crossings, but with it the TIA's response at ff_cold in the RGB range never fell 3 dB inside the band, so the fit had no start, and the RGB agreement at ss_hot rose to 5.1% (model bench, extracted, `signoff sim` on a copy of commit a75ab2b, outside CI). The band stayed at 200 MHz. Since the model's TIA is fitted at the CTLE pair's gate (below), the model bench runs at both crossings with RANGE high, and the RGB agreement at the six crossings is 0.10 to 0.67% (`make crossings` on commit 91361a1, extracted).

### Fits missed after the CTLE's gate resistor
The 3.6 kOhm resistor on the CTLE's INN gate came in without a run of the model bench, and the CI run of commit bb4d486 failed on the model's rows. `signoff sim` of the model bench on a copy of that commit (extracted, outside CI) stopped at six of the eight corner and range cases and left one code out at ff_cold. The resistor into the pair's gate capacitance adds a pole to the CTLE's response from INN, so in the white range the codes at ss_cold and ss_hot missed the CTLE form by 0.53 to 0.89 dB. It also turns the load on TIA_OUT from a capacitance into a resistance near 100 MHz, so with RANGE high TIA_OUT's response missed the TIA form by 0.81 to 1.31 dB. The TIA's response at the pair's gate, behind the resistor, fits the TIA form with one more real pole within 0.13 dB in all eight cases, while TIA_OUT's does not fit it. The model's TIA is therefore the response at that gate, and each CTLE response is taken from the gate. Every fit holds within 0.5 dB at the four corners in both ranges, with no code left out (`signoff sim` of the model bench on commit 91361a1, extracted).

## rx_bist

### Logic clocked twice by the bridge
An adc_bridge with in_low below in_high outputs an unknown level between its thresholds, and Verilog counts 0 to x and x to 1 as two edges, so the logic advanced twice on each clock edge. Both thresholds are now at half the supply.

### Second run inside d_cosim read zeros
A `run` in the .control block of a d_cosim deck under `ngspice -b` simulated twice, and the second run read zeros. The test_mode deck uses .meas lines only.

### Fanout count crashed OpenROAD
In the timing script of the final layout, `sta::max_fanout_violation_count` crashed this machine's OpenROAD with signal 11 when it was the first check of its kind in the session. The script now runs `report_check_types` first, which also puts the violators in the log.
