* rx_slicer
.subckt rx_slicer VDD VSS INP INN CLK OUT OUTB

* invert clock so that the latch evaluates while CLK is high
xckp CLKB CLK VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ 50 ps edge into tail and resets
xckn CLKB CLK VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tail and input pair, bodies at the common source
xtail CS CLKB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ triode switch, CS up in 0.2 ns
xinp DA INP CS CS sky130_fd_pr__pfet_01v8 w=48 l=0.18 nf=8 ad=13.92 as=13.92 pd=100.64 ps=100.64 $ 8.6 um2 for 2.8 mV pair sigma
xinn DB INN CS CS sky130_fd_pr__pfet_01v8 w=48 l=0.18 nf=8 ad=13.92 as=13.92 pd=100.64 ps=100.64 $ 55 fF gate while deciding

* regenerative latch, XS rises when INP is above INN
xlpr XR XS DA CS sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ well shared with the pair
xlps XS XR DB CS sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xlnr XR XS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the PMOS, equal rise and fall
xlns XS XR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reset outputs low while CLK is low
* DA and DB are not reset. They discharge through the latch PMOS to about one
* threshold, which cuts their swing and the charge kicked back into the inputs.
xrsr XR CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, has the whole 25 ns low half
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

* estimated wire loads
cwclkb CLKB VSS 5f
cwcs CS VSS 5f
cwda DA VSS 3f
cwdb DB VSS 3f
cwxr XR VSS 3f
cwxs XS VSS 3f
cwqm QM VSS 1f
cwqbm QBM VSS 1f
cwq Q VSS 2f
cwqb QB VSS 2f
cwout OUT VSS 10f
cwoutb OUTB VSS 10f
.ends rx_slicer
