* rx_lpf
.subckt rx_lpf VDD VSS INP INN OUTP OUTN TRIM0 TRIM1 TRIM2
* The slicer's input (about 50 fF with CLK low) and the wiring set the code-1
* corner near 30 MHz at tt. Code 0, where the CTLE has the least peaking,
* bypasses the resistors: a corner near the CTLE's peak loads its outputs
* and cost 0.4 dB at ff, 85 C, 1.62 V with low passives.

* series resistors, isolating the CTLE outputs from the slicer's gates
* At 60 kOhm the codes above 0 keep at least 0.9 dB more peaking than code 0.
* Higher values put the corner of a die with high passives too low.
xrp INP OUTP VSS sky130_fd_pr__res_high_po w=0.69 l=126.6 $ 60 kOhm at tt
xrn INN OUTN VSS sky130_fd_pr__res_high_po w=0.69 l=126.6 $ 60 kOhm

* capacitance switched by the trim code
* A high code marks a die with a low RC product, whose CTLE poles sit high, so
* each code step lowers the corner by more than the RC product raises it.
xc0p OUTP bottom0p sky130_fd_pr__cap_mim_m3_1 w=2.85 l=2.85 $ 17 fF, a quarter of the fixed load
xc0n OUTN bottom0n sky130_fd_pr__cap_mim_m3_1 w=2.85 l=2.85
xc1p OUTP bottom1p sky130_fd_pr__cap_mim_m3_1 w=4.05 l=4.05 $ 34 fF
xc1n OUTN bottom1n sky130_fd_pr__cap_mim_m3_1 w=4.05 l=4.05
xc2p OUTP bottom2p sky130_fd_pr__cap_mim_m3_1 w=5.7 l=5.7 $ 68 fF
xc2n OUTN bottom2n sky130_fd_pr__cap_mim_m3_1 w=5.7 l=5.7
xs0p bottom0p TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 1 kOhm at ss_cold, against 160 kOhm of 68 fF at 15 MHz
xs0n bottom0n TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1p bottom1p TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1n bottom1n TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2p bottom2p TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2n bottom2n TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* decode code 0
xnp1 norm1 TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnp2 norm2 TRIM1 norm1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnp3 BYPASS TRIM2 norm2 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnn1 BYPASS TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnn2 BYPASS TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnn3 BYPASS TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bypass the resistors at code 0
xbp INP BYPASS OUTP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 2 kOhm at ss_cold, small for its junctions on the CTLE outputs
xbn INN BYPASS OUTN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wiring of the resistors and plates
cwp OUTP VSS 4f
cwn OUTN VSS 4f
.ends rx_lpf
