* rx_ctle
.subckt rx_ctle VDD VSS INP INN OUTP OUTN VBP TRIM0 TRIM1 TRIM2 TEST_EN
* VBP is the gate of a pfet_01v8 diode at VDD, W 37.5 um, L 3 um, 7.5 uA

* split tails, 8 fingers of the VBP diode each
xmta sourcea VBP VDD VDD sky130_fd_pr__pfet_01v8 w=300 l=3 nf=8 ad=87 as=87 pd=604.64 ps=604.64 $ 60 uA, 900 um2 for offset, same Vdsat as at 200/2
xmtb sourceb VBP VDD VDD sky130_fd_pr__pfet_01v8 w=300 l=3 nf=8 ad=87 as=87 pd=604.64 ps=604.64 $ 60 uA, 900 um2 for offset, same Vdsat as at 200/2

* input pair, drains crossed for a non-inverting output
xmpa draina INP sourcea sourcea sky130_fd_pr__pfet_01v8 w=352 l=0.18 nf=22 ad=102.1 as=102.1 pd=716.8 ps=716.8 $ Vsd 0.23 V at ss_hot, tail Vds 0.35 V at ss_cold
xmpb drainb INN sourceb sourceb sky130_fd_pr__pfet_01v8 w=352 l=0.18 nf=22 ad=102.1 as=102.1 pd=716.8 ps=716.8 $ Vsd 0.23 V at ss_hot, tail Vds 0.35 V at ss_cold

* cascodes, gates at VSS
* The short pair has gm/gds near 8, so without cascodes its output
* resistance would shunt RD at high frequency and cost about 8 dB of peaking.
* At a little over half the pair's width the cascode's Vsg is about 50 mV above
* the pair's, which moves that much Vsd from the pair (0.23 V at ss_hot) to the
* cascode (0.17 V at ff, 85 C, 1.62 V, where it is least) and halves the drain
* capacitance on the outputs.
xmca OUTN VSS draina draina sky130_fd_pr__pfet_01v8 w=192 l=0.18 nf=12 ad=55.68 as=55.68 pd=390.96 ps=390.96 $ half the drain capacitance of a 352 um cascode
xmcb OUTP VSS drainb drainb sky130_fd_pr__pfet_01v8 w=192 l=0.18 nf=12 ad=55.68 as=55.68 pd=390.96 ps=390.96 $ 12 fingers, halves of 6 in the ABBA row

* degeneration resistor, code 0 to 7 gives 0.72 to 1.40 of 103 kOhm
xrsa sourcea tap1 VSS sky130_fd_pr__res_high_po w=0.69 l=73.47 $ with xrsb and three on switches, 0.72 of nominal
xrs0 tap1 tap2 VSS sky130_fd_pr__res_high_po w=0.69 l=22.81 $ one step, 9.7% of nominal, plus a switch
xrs1 tap2 tap3 VSS sky130_fd_pr__res_high_po w=0.69 l=44.05 $ two steps
xrs2 tap3 tap4 VSS sky130_fd_pr__res_high_po w=0.69 l=86.54 $ four steps
xrsb tap4 sourceb VSS sky130_fd_pr__res_high_po w=0.69 l=73.47
xsw0 tap1 TRIM0 tap2 VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ 1.2 kOhm on
xsw1 tap2 TRIM1 tap3 VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ 1.2 kOhm on
xsw2 tap3 TRIM2 tap4 VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ 1.2 kOhm on

* degeneration capacitor and its test switch
xcs0 sourcea capnode sky130_fd_pr__cap_mim_m3_1 w=26.78 l=26.78 $ two units within the 30 um side
xcs1 sourcea capnode sky130_fd_pr__cap_mim_m3_1 w=26.78 l=26.78 $ 7% under the bare zero, for the drawn plate and source-node wiring
xsw capnode TEST_EN sourceb VDD sky130_fd_pr__pfet_01v8 w=128 l=0.15 nf=8 ad=37.12 as=37.12 pd=260.64 ps=260.64 $ Ron 56 Ohm at ss_cold

* loads
xrdp OUTP VSS VSS sky130_fd_pr__res_high_po w=1.41 l=76.5 $ 17.8 kOhm, DC gain 0.33 at the mid code
xrdn OUTN VSS VSS sky130_fd_pr__res_high_po w=1.41 l=76.5 $ 17.8 kOhm, DC gain 0.33 at the mid code

* bleed sinks
* Five eighths of each tail current bypass RD, so gm RD reaches 16 while the
* output common mode stays at 0.46 V at ss_hot, where the tail current is highest.
xmbr bleed VBP VDD VDD sky130_fd_pr__pfet_01v8 w=75 l=3 nf=2 ad=21.75 as=21.75 pd=151.16 ps=151.16 $ 15 uA
xmbd bleed bleed VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xmbp OUTP bleed VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 nf=5 ad=5.8 as=5.8 pd=42.9 ps=42.9 $ 37.5 uA, 40/8 would halve its offset share but cost 0.8 dB of peaking
xmbn OUTN bleed VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 nf=5 ad=5.8 as=5.8 pd=42.9 ps=42.9 $ 37.5 uA
.ends rx_ctle
