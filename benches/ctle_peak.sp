CTLE peaking over the trim codes
.include ../cells/rx_bias.sp
.include ../cells/rx_tia.sp
.include ../cells/rx_ref.sp
.include ../cells/rx_ctle.sp
.include ../cells/rx_lpf.sp
.include ../cells/rx_slicer.sp
.param vdd=1.8 range=0

* supplies
vdd VDD 0 {vdd}
vbench VBENCH 0 {vdd}

* bias
xbias VDD 0 VBP VBT rx_bias

* TIA and averager at the mean light, which set the drive's common mode
ipd VDD PD dc 10u
cpd PD VDD 1.6p
xtia VDD 0 PD TIAOUT VBT rx_tia
xref 0 TIAOUT TIAREF rx_ref

* differential drive at the TIA's level, through the TIA output resistance
vdrivep DRIVEP 0 dc 0.5 ac 0.5
vdriven DRIVEN 0 dc 0.5 ac -0.5
rsourcep DRIVEP INP 1k
rsourcen DRIVEN INN 1k

* trim code and TEST_EN through kit buffers on the bench supply
vtrim0 TRIM0_IN 0 dc 0
vtrim1 TRIM1_IN 0 dc 0
vtrim2 TRIM2_IN 0 dc 0
vtest TEST_IN 0 dc 0
vrange RANGE_IN 0 dc {range*vdd}
xbuftrim0 TRIM0_IN 0 0 VBENCH VBENCH TRIM0 sky130_fd_sc_hd__buf_2
xbuftrim1 TRIM1_IN 0 0 VBENCH VBENCH TRIM1 sky130_fd_sc_hd__buf_2
xbuftrim2 TRIM2_IN 0 0 VBENCH VBENCH TRIM2 sky130_fd_sc_hd__buf_2
xbuftest TEST_IN 0 0 VBENCH VBENCH TEST_EN sky130_fd_sc_hd__buf_2
xbufrange RANGE_IN 0 0 VBENCH VBENCH RANGE sky130_fd_sc_hd__buf_2

* equalizer through its supply probe, loaded by the low pass, the slicer in reset and the top level's wire estimates
vctle VDD CTLE_VDD dc 0
xctle CTLE_VDD 0 INP INN OUTP OUTN VBP TRIM0 TRIM1 TRIM2 TEST_EN RANGE rx_ctle
xbufclk 0 0 0 VBENCH VBENCH CLK sky130_fd_sc_hd__clkbuf_4
xlpf 0 OUTP OUTN SLP SLN TRIM0 TRIM1 TRIM2 rx_lpf
xslicer VDD 0 SLP SLN CLK DOUT DOUTB rx_slicer
cwirep OUTP 0 15f $ top-level estimate of EQP
cwiren OUTN 0 15f $ top-level estimate of EQN
xload DOUT 0 0 VBENCH VBENCH DOUT_BUF sky130_fd_sc_hd__buf_2

.control
* move the drive to the TIA output level at this corner
op
let input_cm = v(tiaout)
let ref_error = abs(v(tiaref) - v(tiaout))
echo "input_cm_v = $&input_cm"
alter vdrivep dc = $&input_cm
alter vdriven dc = $&input_cm

* check that the CTLE is alive: its supply current and output common mode
op
let supply_ua = 1e6 * i(vctle)
let out_cm = (v(outp) + v(outn)) / 2
echo "supply_ua = $&supply_ua"
echo "out_cm_v = $&out_cm"
let pair_vsd = v(xctle.sourceb) - v(xctle.drainb)
let cascode_vsd = v(xctle.drainb) - v(outp)
echo "pair_vsd_v = $&pair_vsd"
echo "cascode_vsd_v = $&cascode_vsd"
let alive = (supply_ua gt 66) & (out_cm gt 0.2) & (out_cm lt 1.0) & (op1.input_cm gt 0.2) & (op1.ref_error lt 0.01)
set alive = "$&alive"
let supply = v(vbench)
set supply = "$&supply"

* AC at each code, TRIM0 the least significant bit
set code = 0
set least = 1000
set gain_least = 1000
set gain_most = 0
foreach name code0 code1 code2 code3 code4 code5 code6 code7
  let bit0 = $supply * ($code - 2 * floor($code / 2))
  let bit1 = $supply * (floor($code / 2) - 2 * floor($code / 4))
  let bit2 = $supply * floor($code / 4)
  let next = $code + 1
  set next = "$&next"
  alter vtrim0 dc = bit0
  alter vtrim1 dc = bit1
  alter vtrim2 dc = bit2
  ac dec 40 1k 1g
  let gain = mag(v(outp) - v(outn)) / mag(v(inp) - v(inn))
  let dc_gain = gain[0]
  let peaking = db(vecmax(gain) / dc_gain)
  echo "peaking_$name""_db = $&peaking"
  echo "dc_gain_$name = $&dc_gain"
  let least = $least
  if peaking lt least
    set least = "$&peaking"
  end
  let gain_least = $gain_least
  if dc_gain lt gain_least
    set gain_least = "$&dc_gain"
  end
  let gain_most = $gain_most
  if dc_gain gt gain_most
    set gain_most = "$&dc_gain"
  end
  if $code eq 3
    let zero_level = sqrt(2) * dc_gain
    meas ac zero_hz when gain=$&zero_level rise=1
    let zero_khz = zero_hz / 1e3
    echo "mid_zero_khz = $&zero_khz"
  end
  set code = $next
end

* a dead bias voids the figures
if $alive
  echo "peaking_db = $least"
  echo "dc_gain_least = $gain_least"
  echo "dc_gain_most = $gain_most"
else
  echo "bias not alive, figures not valid"
  echo "peaking_db = 0"
  echo "dc_gain_least = 0"
  echo "dc_gain_most = 100"
end
.endc
.end
