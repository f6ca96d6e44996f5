Low pass corner at trim codes 0 and 7
.include ../cells/rx_lpf.sp
.include ../cells/rx_slicer.sp
.param vdd=1.8

* supply
vdd VDD 0 {vdd}

* differential drive at the CTLE's output level, through copies of its 7.4 kOhm loads
vdrivep DRIVEP 0 dc 0.45 ac 0.5
vdriven DRIVEN 0 dc 0.45 ac -0.5
xsourcep DRIVEP INP 0 sky130_fd_pr__res_high_po w=1.41 l=32
xsourcen DRIVEN INN 0 sky130_fd_pr__res_high_po w=1.41 l=32

* trim code
vtrim0 TRIM0 0 dc 0
vtrim1 TRIM1 0 dc 0
vtrim2 TRIM2 0 dc 0

* low pass into the slicer, held in reset with CLK low
xlpf 0 INP INN OUTP OUTN TRIM0 TRIM1 TRIM2 rx_lpf
vclk CLK 0 dc 0
xslicer VDD 0 OUTP OUTN CLK DOUT DOUTB rx_slicer

.control
op
let supply = v(vdd)
set supply = "$&supply"

* code 0, the fixed capacitance alone
ac dec 200 100k 10g
let gain = mag(v(outp) - v(outn)) / mag(v(drivep) - v(driven))
let level = gain[0] / sqrt(2)
meas ac corner_hz when gain=$&level fall=1
let corner_mhz = corner_hz / 1e6
echo "corner_code0_mhz = $&corner_mhz"
set code0 = "$&corner_mhz"

* code 7, every switched capacitor in
alter vtrim0 dc = $supply
alter vtrim1 dc = $supply
alter vtrim2 dc = $supply
ac dec 200 100k 10g
let gain = mag(v(outp) - v(outn)) / mag(v(drivep) - v(driven))
let level = gain[0] / sqrt(2)
meas ac corner_hz when gain=$&level fall=1
let corner_mhz = corner_hz / 1e6
echo "corner_code7_mhz = $&corner_mhz"

let ratio = $code0 / corner_mhz
echo "corner_ratio = $&ratio"
.endc
.end
