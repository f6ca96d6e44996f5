* rx_lpf
.subckt rx_lpf VSS INP INN OUTP OUTN TRIM0 TRIM1 TRIM2
* Code 0 has the fixed capacitance alone, which a die with high passives needs,
* because it trims to code 0 with its CTLE poles already low.

* series resistors, isolating the CTLE outputs from the slicer's gates
* At 60 kOhm their own noise took the noise row at ff_cold 3.8 nA higher. Four
* times the CTLE's 7.4 kOhm loads still keeps its peaking.
xrp INP OUTP VSS sky130_fd_pr__res_high_po w=0.69 l=63.3 $ 30 kOhm at tt
xrn INN OUTN VSS sky130_fd_pr__res_high_po w=0.69 l=63.3 $ 30 kOhm

* fixed capacitance, with the slicer's input (about 50 fF with CLK low) and the wiring
* The drawn plates of the switched capacitors leave about 8 fF a side on the
* outputs with their switches open, so the fixed part is the generator's smallest.
* At 15 fF the CTLE's least peaking at ss_cold fell 0.14 dB when drawn.
xcfp OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ 9 fF
xcfn OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* capacitance switched by the trim code
* A high code marks a die with a low RC product, whose CTLE poles sit high, so
* each code step lowers the corner by more than the RC product raises it.
xc0p OUTP bottom0p sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4 $ 40 fF
xc0n OUTN bottom0n sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
xc1p OUTP bottom1p sky130_fd_pr__cap_mim_m3_1 w=6.25 l=6.25 $ 80 fF
xc1n OUTN bottom1n sky130_fd_pr__cap_mim_m3_1 w=6.25 l=6.25
xc2p OUTP bottom2p sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8 $ 160 fF
xc2n OUTN bottom2n sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8
xs0p bottom0p TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 1 kOhm at ss_cold, against 66 kOhm of 160 fF at 15 MHz
xs0n bottom0n TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1p bottom1p TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1n bottom1n TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2p bottom2p TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2n bottom2n TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends rx_lpf
