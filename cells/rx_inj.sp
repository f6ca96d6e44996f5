* rx_inj
.subckt rx_inj VDD VSS IINJ DATA TEST_EN OUT

* invert DATA
xmdatan DATAB DATA VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmdatap DATAB DATA VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gate of the OUT switch, low when DATA and TEST_EN are high
xmoutn1 GOUT DATA NOUT VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoutn2 NOUT TEST_EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoutp1 GOUT DATA VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoutp2 GOUT TEST_EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gate of the dump switch, low when DATA is low and TEST_EN high
xmdumpn1 GDUMP DATAB NDUMP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdumpn2 NDUMP TEST_EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdumpp1 GDUMP DATAB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdumpp2 GDUMP TEST_EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* mirror 1:4 from the tester current
xmref IINJ IINJ VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ 5 uA, long L for output resistance
xmmirror MID GATE VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64 $ 20 uA, same fingers as xmref

* connect the mirror when TEST_EN is high, else pull its gate to VDD
xmpass GATE TEST_EN IINJ VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoff GATE TEST_EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* steering pair, bodies at MID
xmswout OUT GOUT MID MID sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small drain on the TIA input
xmswdump DUMP GDUMP MID MID sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xmswout

* Dump diode within 30 mV of the TIA input level at every corner, so MID
* holds its voltage when DATA switches.
xmdump DUMP DUMP VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* estimated wire loads
cwmid MID VSS 5f
cwgate GATE VSS 5f
cwgout GOUT VSS 3f
cwgdump GDUMP VSS 3f
cwdatab DATAB VSS 2f
cwdump DUMP VSS 3f
cwout OUT VSS 3f
.ends rx_inj
