* rx_dcr
.subckt rx_dcr VDD VSS PD REF VBT

* set-point, a quarter-scale TIA replica fed a quarter of the set-point current
* SET sits where TIA_OUT does at an 11 to 15 uA mean, above the nominal 10 uA with room for the spread.
xmrn SET SIN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ quarter of the TIA's 48/0.5
xmrp SET SIN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.17 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width, L up for the quarter current
xmrsrc SET VBT VDD VDD sky130_fd_pr__pfet_01v8 w=11.25 l=1 nf=1 ad=3.2625 as=3.2625 pd=23.08 ps=23.08 $ quarter of 45/1
xmroff STAP VBT VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=1 nf=2 ad=4.35 as=4.35 pd=31.16 ps=31.16 $ quarter of 60/1
xr1a SET R1A VSS sky130_fd_pr__res_high_po w=0.69 l=2.6 $ four of the TIA's R1 in series
xr1b R1A R1B VSS sky130_fd_pr__res_high_po w=0.69 l=2.6
xr1c R1B R1C VSS sky130_fd_pr__res_high_po w=0.69 l=2.6
xr1d R1C STAP VSS sky130_fd_pr__res_high_po w=0.69 l=2.6
xr2a STAP R2A VSS sky130_fd_pr__res_high_po w=0.69 l=20.5 $ eight of its Rf segments in series
xr2b R2A R2B VSS sky130_fd_pr__res_high_po w=0.69 l=20.5
xr2c R2B R2C VSS sky130_fd_pr__res_high_po w=0.69 l=20.5
xr2d R2C R2D VSS sky130_fd_pr__res_high_po w=0.69 l=20.5
xr2e R2D R2E VSS sky130_fd_pr__res_high_po w=0.69 l=20.5
xr2f R2E R2F VSS sky130_fd_pr__res_high_po w=0.69 l=20.5
xr2g R2F R2G VSS sky130_fd_pr__res_high_po w=0.69 l=20.5
xr2h R2G SIN VSS sky130_fd_pr__res_high_po w=0.69 l=20.5
xcf SET SIN sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8 $ quarter of Cf

* set-point current, 3.2 uA at tt, part from VBT and part from a gate voltage over a resistor
* VBT's current rises by a quarter from -20 to 85 C and the gate voltage falls, so their sum changes
* little with temperature. The TIA has least range at 85 C, where a high set-point shuts the eye.
xmset SIN VBT VDD VDD sky130_fd_pr__pfet_01v8 w=0.43 l=1.2 nf=1 ad=0.1247 as=0.1247 pd=1.44 ps=1.44 $ 1.4 uA
xmgb GA VBT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=2.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmg1 GA GB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmg2 GC GA GB VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrg GB VSS VSS sky130_fd_pr__res_high_po w=0.35 l=150 $ 0.56 V of gate, 3.9 uA
xmgp GC GC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low threshold for headroom at ss_cold
xmgo SIN GC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.49 l=1 nf=1 ad=0.4321 as=0.4321 pd=3.56 ps=3.56 $ 1.8 uA

* bias currents
xmbl NBL VBT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=2.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ reference of the large path
xmnbl NBL NBL VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 nf=10 ad=1.45 as=1.45 pd=11.58 ps=11.58 $ ten units
xmns PSS NBL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit, a tenth
xmpss PSS PSS VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 nf=16 ad=2.32 as=2.32 pd=20.64 ps=20.64 $ sixteen units

* small path, the integrator's linear transconductor
xmts TS PSS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail, a hundred-sixtieth of the large reference
xma DA REF TS TS sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb DB SET TS TS sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmda DA DA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdb DB DB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmfa PA DA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpa PA PA VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoa INT PA VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ raises INT when REF is under SET
xmob INT DB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* large path, active only past about 80 mV of error
* Each side's current above nine tenths of the tail spills into a diode and is mirrored to INT.
xmtl TL VBT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=2.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ tail, as the large reference
xmla XA REF TL TL sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmlb XB SET TL TL sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmka XA NBL VSS VSS sky130_fd_pr__nfet_01v8 w=9 l=4 nf=9 ad=1.305 as=1.305 pd=10.29 ps=10.29 $ nine units
xmkb XB NBL VSS VSS sky130_fd_pr__nfet_01v8 w=9 l=4 nf=9 ad=1.305 as=1.305 pd=10.29 ps=10.29
xmsa XA XA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsb XB XB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmfx PX XA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpx PX PX VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmox INT PX VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoy INT XB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* integrator
xmcap VSS INT VSS VSS sky130_fd_pr__nfet_01v8 w=180 l=20 nf=18 ad=13.05 as=13.05 pd=106.2 ps=106.2 $ about 30 pF of gate

* anti-windup clamp, INT held near the gate of a tenth-size sink replica at the small tail current
xmrc NCR PSS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcd NCR NCR NCM VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrd NCM NCM VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ two sink fingers, a fifth
xmc VDD NCR INT VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sink, degenerated so the loop gain holds from 50 to 200 uA of DC light
xms PD INT SSRC VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=10 ad=2.9 as=2.9 pd=24.58 ps=24.58
xrs SSRC VSS VSS sky130_fd_pr__res_high_po w=1.41 l=3.5 $ about 1 kOhm
.ends rx_dcr
