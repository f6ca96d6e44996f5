* bias_start
.include ../cells/rx_bias.sp
.include ../cells/rx_ctle.sp
.include ../cells/rx_tia.sp
.include ../cells/rx_ref.sp
.include ../cells/rx_dcr.sp
.param vdd=1.8

* supply ramps from 0 V, final value for the operating point
vfast VDDFAST 0 dc {vdd} pwl(0 0 1u {vdd})
vslow VDDSLOW 0 dc {vdd} pwl(0 0 100u {vdd})
vbench VBENCH 0 {vdd}

* CTLE inputs at the mean-light level, through the TIA output resistance
vinput DRIVE 0 dc 0.5
rinputp DRIVE INP 1k
rinputn DRIVE INN 1k

* CTLE code 0 and TEST_EN low through kit buffers
vcontrol CONTROL_IN 0 dc 0
xbuftrim CONTROL_IN 0 0 VBENCH VBENCH TRIM sky130_fd_sc_hd__buf_2
xbuftest CONTROL_IN 0 0 VBENCH VBENCH TEST_EN sky130_fd_sc_hd__buf_2

* fast ramp: bias, CTLE, dark TIA with its averager and servo, each through its supply probe
xbiasfast VDDFAST 0 VBPFAST VBTFAST rx_bias
vctlefast VDDFAST CTLEFAST dc 0
xctlefast CTLEFAST 0 INP INN OUTPFAST OUTNFAST VBPFAST TRIM TRIM TRIM TEST_EN TEST_EN rx_ctle
vtiafast VDDFAST TIAFAST dc 0
xtiafast TIAFAST 0 PDFAST TIAOUTFAST VBTFAST rx_tia
cpdfast VDDFAST PDFAST 1.6p
xreffast 0 TIAOUTFAST REFFAST rx_ref
vdcrfast VDDFAST DCRFAST dc 0
xdcrfast DCRFAST 0 PDFAST REFFAST VBTFAST rx_dcr

* slow ramp: the same
xbiasslow VDDSLOW 0 VBPSLOW VBTSLOW rx_bias
vctleslow VDDSLOW CTLESLOW dc 0
xctleslow CTLESLOW 0 INP INN OUTPSLOW OUTNSLOW VBPSLOW TRIM TRIM TRIM TEST_EN TEST_EN rx_ctle
vtiaslow VDDSLOW TIASLOW dc 0
xtiaslow TIASLOW 0 PDSLOW TIAOUTSLOW VBTSLOW rx_tia
cpdslow VDDSLOW PDSLOW 1.6p
xrefslow 0 TIAOUTSLOW REFSLOW rx_ref
vdcrslow VDDSLOW DCRSLOW dc 0
xdcrslow DCRSLOW 0 PDSLOW REFSLOW VBTSLOW rx_dcr

.save i(vctlefast) i(vtiafast) i(vdcrfast) i(vctleslow) i(vtiaslow) i(vdcrslow)

.control
* live currents with the supplies at their final value
op
let ctle_fast_ua = 1e6 * i(vctlefast)
let tia_fast_ua = 1e6 * i(vtiafast)
let ctle_slow_ua = 1e6 * i(vctleslow)
let tia_slow_ua = 1e6 * i(vtiaslow)
let dcr_fast_ua = 1e6 * i(vdcrfast)
let dcr_slow_ua = 1e6 * i(vdcrslow)
echo "ctle_live_ua = $&ctle_fast_ua"
echo "tia_live_ua = $&tia_fast_ua"
echo "dcr_live_ua = $&dcr_fast_ua"
set ctle_fast = "$&ctle_fast_ua"
set tia_fast = "$&tia_fast_ua"
set ctle_slow = "$&ctle_slow_ua"
set tia_slow = "$&tia_slow_ua"
set dcr_fast = "$&dcr_fast_ua"
set dcr_slow = "$&dcr_slow_ua"

* a dead operating point fails both rows: every current above half its design value
let alive = (ctle_fast_ua gt 66) & (tia_fast_ua gt 118) & (dcr_fast_ua gt 31) & (ctle_slow_ua gt 66) & (tia_slow_ua gt 118) & (dcr_slow_ua gt 31)
set alive = "$&alive"

tran 5n 110u 0 20n

* last time any current is more than 5% from its live value
let error_fast = max(max(abs(1e6 * i(vctlefast) / $ctle_fast - 1), abs(1e6 * i(vtiafast) / $tia_fast - 1)), abs(1e6 * i(vdcrfast) / $dcr_fast - 1))
let error_slow = max(max(abs(1e6 * i(vctleslow) / $ctle_slow - 1), abs(1e6 * i(vtiaslow) / $tia_slow - 1)), abs(1e6 * i(vdcrslow) / $dcr_slow - 1))
let outside_fast = (error_fast gt 0.05) * time
let outside_slow = (error_slow gt 0.05) * time
let last_fast = vecmax(outside_fast)
let last_slow = vecmax(outside_slow)
let end_time = time[length(time) - 1]

* settling after the ramp ends; a current still outside at the end fails the row
let fast_ramp_us = 1e6 * (last_fast - 1u)
let slow_ramp_us = 1e6 * (last_slow - 100u)
if fast_ramp_us lt 0
  let fast_ramp_us = 0
end
if slow_ramp_us lt 0
  let slow_ramp_us = 0
end
if (last_fast ge end_time) | ($alive eq 0)
  let fast_ramp_us = 1e3
end
if (last_slow ge end_time) | ($alive eq 0)
  let slow_ramp_us = 1e3
end
echo "fast_ramp_us = $&fast_ramp_us"
echo "slow_ramp_us = $&slow_ramp_us"
.endc
.end
