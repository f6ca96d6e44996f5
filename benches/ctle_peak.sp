CTLE peaking over the trim codes
.include ../cells/rx_bias.sp
.include ../cells/rx_ctle.sp
.include ../cells/rx_slicer.sp
.param vdd=1.8

* supplies
vdd VDD 0 {vdd}
vbench VBENCH 0 {vdd}

* bias
xbias VDD 0 VBP VBT rx_bias

* differential drive at the mean-light level, through the TIA output resistance
vdrivep DRIVEP 0 dc 0.5 ac 0.5
vdriven DRIVEN 0 dc 0.5 ac -0.5
rsourcep DRIVEP INP 1k
rsourcen DRIVEN INN 1k

* trim code and TEST_EN through kit buffers on the bench supply
vtrim0 TRIM0_IN 0 dc 0
vtrim1 TRIM1_IN 0 dc 0
vtrim2 TRIM2_IN 0 dc 0
vtest TEST_IN 0 dc 0
xbuftrim0 TRIM0_IN 0 0 VBENCH VBENCH TRIM0 sky130_fd_sc_hd__buf_2
xbuftrim1 TRIM1_IN 0 0 VBENCH VBENCH TRIM1 sky130_fd_sc_hd__buf_2
xbuftrim2 TRIM2_IN 0 0 VBENCH VBENCH TRIM2 sky130_fd_sc_hd__buf_2
xbuftest TEST_IN 0 0 VBENCH VBENCH TEST_EN sky130_fd_sc_hd__buf_2

* equalizer loaded by the slicer in reset
xctle VDD 0 INP INN OUTP OUTN VBP TRIM0 TRIM1 TRIM2 TEST_EN rx_ctle
xbufclk 0 0 0 VBENCH VBENCH CLK sky130_fd_sc_hd__clkbuf_4
xslicer VDD 0 OUTP OUTN CLK DOUT DOUTB rx_slicer
xload DOUT 0 0 VBENCH VBENCH DOUT_BUF sky130_fd_sc_hd__buf_2

.control
* check that the bias is alive: supply current and output common mode
op
let supply_ua = -1e6 * i(vdd)
let out_cm = (v(outp) + v(outn)) / 2
echo "supply_ua = $&supply_ua"
echo "out_cm_v = $&out_cm"
let alive = (supply_ua gt 90) & (out_cm gt 0.2) & (out_cm lt 1.0)
set alive = "$&alive"
let supply = v(vbench)
set supply = "$&supply"

* AC at each code, TRIM0 the least significant bit
set code = 0
set least = 1000
foreach name peaking_code0_db peaking_code1_db peaking_code2_db peaking_code3_db peaking_code4_db peaking_code5_db peaking_code6_db peaking_code7_db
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
  echo "$name = $&peaking"
  let least = $least
  if peaking lt least
    set least = "$&peaking"
  end
  if $code eq 3
    let zero_level = sqrt(2) * dc_gain
    meas ac zero_hz when gain=$&zero_level rise=1
    let zero_khz = zero_hz / 1e3
    echo "mid_dc_gain = $&dc_gain"
    echo "mid_zero_khz = $&zero_khz"
  end
  set code = $next
end

* a dead bias voids the figure
if $alive
  echo "peaking_db = $least"
else
  echo "bias not alive, peaking not valid"
  echo "peaking_db = 0"
end
.endc
.end
