* rx_ctle
.subckt rx_ctle VDD VSS INP INN OUTP OUTN VBP TRIM0 TRIM1 TRIM2 TEST_EN RANGE
* VBP is the gate of a pfet_01v8 diode at VDD, W 37.5 um, L 3 um, 7.5 uA

* split tails, 12 fingers of the VBP diode each
xmta sourcea VBP VDD VDD sky130_fd_pr__pfet_01v8 w=450 l=3 nf=12 ad=130.5 as=130.5 pd=906.96 ps=906.96 $ 90 uA, same Vdsat as at 300/3
xmtb sourceb VBP VDD VDD sky130_fd_pr__pfet_01v8 w=450 l=3 nf=12 ad=130.5 as=130.5 pd=906.96 ps=906.96 $ 90 uA

* gate resistor on the TIA side
* With Cs at the sources, the pair's gate shows a negative resistance near the
* TIA loop's crossover, which took the TIA's phase margin under 50 deg with no
* light. A resistor in series with the INN gate masks it. INP is held by the
* averager's capacitor and has none, because its noise would reach the slicer.
xrgn INN GATEN VSS sky130_fd_pr__res_high_po w=0.69 l=7 $ 3.6 kOhm at tt, noise 0.3 nA under its row at ff_cold

* input pair, drains crossed for a non-inverting output
* The pair is 27% wider than at 60 uA, which limits the rise of its Vsg and
* so the loss of the tails' Vds at ss_cold. Its gate capacitance grows by
* about 29%. A 448/0.165 um pair gave twice the offset sigma.
xmpa draina INP sourcea sourcea sky130_fd_pr__pfet_01v8 w=448 l=0.18 nf=28 ad=129.9 as=129.9 pd=912.24 ps=912.24 $ Vsd 0.21 V at ss_hot
xmpb drainb GATEN sourceb sourceb sky130_fd_pr__pfet_01v8 w=448 l=0.18 nf=28 ad=129.9 as=129.9 pd=912.24 ps=912.24 $ tail Vds 0.37 V at ss_cold

* cascodes, gates at VSS
* The short pair has gm/gds near 8, so without cascodes its output
* resistance would shunt RD at high frequency and cost about 8 dB of peaking.
* At well under the pair's width the cascode's Vsg is above the pair's, which
* moves Vsd from the pair to the cascode (least at ff, 85 C, 1.62 V) and keeps
* the drain capacitance on the outputs small.
xmca OUTN VSS draina draina sky130_fd_pr__pfet_01v8 w=192 l=0.18 nf=12 ad=55.68 as=55.68 pd=390.96 ps=390.96
xmcb OUTP VSS drainb drainb sky130_fd_pr__pfet_01v8 w=192 l=0.18 nf=12 ad=55.68 as=55.68 pd=390.96 ps=390.96 $ 12 fingers, halves of 6 in the ABBA row

* degeneration resistor, code 0 to 7 gives 0.72 to 1.40 of 56 kOhm
* Rs is 0.54 of its value at 60 uA tails, so A0 is about 2 RD / Rs with a
* smaller RD, and the CTLE's output noise is referred to the input through
* a transconductance 1.8 times higher.
xrsa sourcea tap1 VSS sky130_fd_pr__res_high_po w=0.69 l=39.67 $ with xrsb and three on switches, 0.72 of nominal
xrs0 tap1 tap2 VSS sky130_fd_pr__res_high_po w=0.69 l=12.32 $ one step, 9.7% of nominal, plus a switch
xrs1 tap2 tap3 VSS sky130_fd_pr__res_high_po w=0.69 l=23.79 $ two steps
xrs2 tap3 tap4 VSS sky130_fd_pr__res_high_po w=0.69 l=46.73 $ four steps
xrsb tap4 sourceb VSS sky130_fd_pr__res_high_po w=0.69 l=39.67
xsw0 tap1 TRIM0 tap2 VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ 1.2 kOhm on
xsw1 tap2 TRIM1 tap3 VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ 1.2 kOhm on
xsw2 tap3 TRIM2 tap4 VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ 1.2 kOhm on

* degeneration capacitor, each part on its own switch
* The large part sets the zero on the white LED's 500 kHz pole, with the small
* part beside it. The small part alone puts the zero near 5 MHz for the RGB LED,
* with the source nodes' own junctions and wiring, a larger share of it.
xcs0 sourcea bignode sky130_fd_pr__cap_mim_m3_1 w=24.6 l=24.6 $ four units stacked
xcs1 sourcea bignode sky130_fd_pr__cap_mim_m3_1 w=24.6 l=24.6 $ zero near 500 kHz at tt drawn, low enough for ss, -20 C, 1.62 V with low passives at code 7
xcs2 sourcea bignode sky130_fd_pr__cap_mim_m3_1 w=24.6 l=24.6
xcs3 sourcea bignode sky130_fd_pr__cap_mim_m3_1 w=24.6 l=24.6
xcss sourcea smallnode sky130_fd_pr__cap_mim_m3_1 w=13.3 l=13.3 $ about a tenth, flattest at code 3 behind the RGB LED at tt, extracted
xswb bignode BIGOFF sourceb VDD sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=8 ad=34.8 as=34.8 pd=244.35 ps=244.35 $ Ron 60 Ohm at ss_cold
xsws smallnode TEST_EN sourceb VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=4.64 as=4.64 pd=34.32 ps=34.32 $ Ron 0.5 kOhm, pole near 700 MHz

* large part off in test mode or in the RGB range, a NOR and an inverter
xnorp1 NORMID TEST_EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnorp2 NOR RANGE NORMID VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnorn1 NOR TEST_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnorn2 NOR RANGE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp BIGOFF NOR VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn BIGOFF NOR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* loads
xrdp OUTP VSS VSS sky130_fd_pr__res_high_po w=1.41 l=32 $ 7.4 kOhm, DC gain 0.24 at the mid code
xrdn OUTN VSS VSS sky130_fd_pr__res_high_po w=1.41 l=32 $ 7.4 kOhm, DC gain 0.24 at the mid code

* bleed sinks
* Five twelfths of each tail current bypass RD, so the output common mode
* stays at 0.45 V at ss_hot, where the tail current is highest. The sinks and
* the tails are the largest noise sources, so the sinks carry no more current
* than the common mode needs.
xmbr bleed VBP VDD VDD sky130_fd_pr__pfet_01v8 w=75 l=3 nf=2 ad=21.75 as=21.75 pd=151.16 ps=151.16 $ 15 uA
xmbd bleed bleed VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=4 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
xmbp OUTP bleed VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=4 nf=5 ad=4.35 as=4.35 pd=32.9 ps=32.9 $ 37.5 uA, 3/4 um fingers for less gm and drain capacitance, Vds 0.32 V at ss_cold against Vdsat 0.19 V
xmbn OUTN bleed VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=4 nf=5 ad=4.35 as=4.35 pd=32.9 ps=32.9 $ 37.5 uA
.ends rx_ctle
