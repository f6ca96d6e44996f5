* rx_tia
.subckt rx_tia VDD VSS IN OUT VBT

* inverter core
xmn OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=4 ad=13.92 as=13.92 pd=98.32 ps=98.32 $ IN 0.77 V at 190 uA at ss_cold, L 0.5 for flicker noise
xmp OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 45 uA at tt, 90 uA at ff_cold, off at ss_cold

* core current in parallel with the inverter PMOS
xmsrc OUT VBF VDD VDD sky130_fd_pr__pfet_01v8 w=45 l=1 nf=3 ad=13.05 as=13.05 pd=91.74 ps=91.74 $ 4.5 x VBT, 80 uA

* feedback, split at TAP
xr1 OUT TAP VSS sky130_fd_pr__res_high_po w=0.69 l=2.6 $ 1.8 kOhm, dark OUT 0.61 V at ss_cold with low resistors
xr2a TAP RMID VSS sky130_fd_pr__res_high_po w=0.69 l=20.5 $ two straight segments, 20.2 kOhm together
xr2b RMID IN VSS sky130_fd_pr__res_high_po w=0.69 l=20.5 $ Rf 21.7 kOhm at tt
xcf OUT IN sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6 $ 67 fF, with 6 fF of drawn wiring across it

* Offset current into TAP holds OUT about 0.2 V below IN with no light, so the
* CTLE keeps its headroom at ss_cold with low resistors. Its noise reaches IN
* scaled by R1/Rf, so R1 is small and the current large.
xmoff TAP VBF VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=1 nf=6 ad=17.4 as=17.4 pd=123.48 ps=123.48 $ 6 x VBT, 110 uA

* filter VBT noise, corner near 250 kHz
xrflt VBT VBF VSS sky130_fd_pr__res_high_po w=0.35 l=200 $ 200 kOhm
xmcap VDD VBF VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2.5 pF to VDD
.ends rx_tia
