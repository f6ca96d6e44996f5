# Design notes

Each entry is a design failure met while building sorlux-rx, with its cause and the fix. Figures are from schematic simulations at the corner named, run by the scratch decks or benches named.

## rx_tia

### Core starved at ss_cold with the source in series
The first plan fed the inverter from a VBT current source in series with its PMOS. At ss_cold (1.62 V, -20 C) the inverter PMOS sees 0.905 V of Vsg against a 0.881 V threshold, the source sits in triode with 24 mV across it, and the core carries 48 uA instead of 250 uA. With no light OUT sits at 0.690 V, above the 0.65 V that the CTLE's headroom needs. Widening the NMOS to 640 um still gave only 100 uA. The VBT source now sits in parallel with a small inverter PMOS to VDD, and a second VBT source injects a current into the feedback resistor, so OUT rests about 0.16 V below IN. At ss_cold the core then carries 190 uA with OUT at 0.592 V.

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
