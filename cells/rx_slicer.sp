* rx_slicer
.subckt rx_slicer VDD VSS INP INN CLK OUT OUTB

* invert clock so that the latch evaluates while CLK is high
xckp CLKB CLK VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ 50 ps edge into tail and resets
xckn CLKB CLK VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tail and input pair, bodies at the common source
* A weak tail, and a keep-alive that holds the pair at its conduction point in reset,
* keep the common-mode kick on the CTLE outputs near 80 mV. A full-swing tail kicked
* 0.33 V, which an unbalanced CTLE turned into a trip shift of up to 13 mV.
xtail CS CLKB VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ current-limited, 1 mV decides in 1.8 ns
xinp DA INP CS CS sky130_fd_pr__pfet_01v8 w=48 l=0.18 nf=8 ad=13.92 as=13.92 pd=100.64 ps=100.64 $ 8.6 um2 for 2.8 mV pair sigma
xinn DB INN CS CS sky130_fd_pr__pfet_01v8 w=48 l=0.18 nf=8 ad=13.92 as=13.92 pd=100.64 ps=100.64 $ 28 fF in reset, 61 fF with CLK high

* regenerative latch, XS rises when INP is above INN
xlpr XR XS DA CS sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ well shared with the pair
xlps XS XR DB CS sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xlnr XR XS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the PMOS, equal rise and fall
xlns XS XR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reset outputs low while CLK is low
* DA and DB are not reset. The keep-alive current holds them one latch threshold
* above XR and XS, so they swing about 0.6 V before the decision.
xrsr XR CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, sinks the keep-alive at 5 mV
xrss XS CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NOR latch holds through reset, when XS and XR are both low
xqp1 QM XR VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked pull-up at twice the NMOS
xqp2 Q QB QM VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqn1 Q XR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqn2 Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbp1 QBM XS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbp2 QB Q QBM VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbn1 QB XS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbn2 QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output buffers
xop OUT QB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one standard cell input and wire
xon OUT QB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xobp OUTB Q VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xobn OUTB Q VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* keep the pair at its conduction point in reset
xkeep CS VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 12 uA in reset, 6 uA at ss_cold
.ends rx_slicer
