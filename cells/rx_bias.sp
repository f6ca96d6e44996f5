* rx_bias
.subckt rx_bias VDD VSS VBP VBT
* VBP is the gate of a pfet_01v8 diode at VDD, W 37.5 um, L 3 um, 7.5 uA
* VBT is the gate of a pfet_01v8 diode at VDD, W 10 um, L 1 um, 20 uA

* constant-gm core, K = 4
* At L = 0.15 um drain-induced barrier lowering between xmp1 and xmp2 moves
* gm Rb by 30% over corners; L = 0.5 um holds it within 6% and still fits.
xmp1 pgate pgate VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=2 ad=6.96 as=6.96 pd=49.16 ps=49.16 $ Vsg 1.1 V at ss_cold
xmp2 ngate pgate source source sky130_fd_pr__pfet_01v8 w=96 l=0.5 nf=8 ad=27.84 as=27.84 pd=196.64 ps=196.64 $ K = 4, body at source
xrb VDD source VSS sky130_fd_pr__res_high_po w=0.69 l=16.6 $ 8.3 kOhm, 10 uA
xmn1 pgate ngate VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32 $ 2.5 uA a finger
xmn2 ngate ngate VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32 $ 2.5 uA a finger

* start-up, off once ngate rises
xms1 kick VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 0.5 uA pull-up
xms2 kick ngate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds kick near VSS when running
xms3 pgate kick VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ injects while the core is off

* VBP output
xmn4 VBP ngate VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2 nf=3 ad=1.74 as=1.74 pd=13.74 ps=13.74 $ 7.5 uA
xmpb VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=37.5 l=3 ad=10.875 as=10.875 pd=75.58 ps=75.58 $ one CTLE tail finger

* VBT output
xmn3 VBT ngate VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 nf=8 ad=4.64 as=4.64 pd=36.64 ps=36.64 $ 20 uA
xmpt VBT VBT VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ TIA source geometry

* estimated wire loads
cwpgate pgate VSS 5f
cwngate ngate VSS 5f
cwsource source VSS 2f
cwkick kick VSS 2f
cwvbp VBP VSS 20f
cwvbt VBT VSS 20f
.ends rx_bias
