TIA loop gain with its real loads
.include ../cells/rx_bias.sp
.include ../cells/rx_tia.sp
.include ../cells/rx_ref.sp
.include ../cells/rx_dcr.sp
.include ../cells/rx_inj.sp
.include ../cells/rx_ctle.sp
.include ../cells/rx_lpf.sp
.include ../cells/rx_slicer.sp
.param vdd=1.8 range=0

* supplies
vdd VDD 0 {vdd}
vbench VBENCH 0 {vdd}

* bias
xbias VDD 0 VBP VBT rx_bias

* photodiode at the mean photocurrent
ipd VDD IN dc 10u
cpd IN VDD 1.6p

* injector with TEST_EN low, tester not connected
xbufen 0 0 0 VBENCH VBENCH TEST_EN sky130_fd_sc_hd__buf_2
xbufdata 0 0 0 VBENCH VBENCH DATA sky130_fd_sc_hd__buf_2
itester IINJ 0 0
xinj VDD 0 IINJ DATA TEST_EN IN rx_inj

* TIA with the averager
xtia VDD 0 IN OUT VBT rx_tia
xref 0 OUT REF rx_ref

* DC light servo, its sink current through a probe
vdcr IN DCR_SINK dc 0
xdcr VDD 0 DCR_SINK REF VBT rx_dcr

* CTLE at the mid code with TEST_EN low and RANGE from the run, through its supply probe, loaded by the slicer in reset
vrange RANGE_IN 0 dc {range*vdd}
xbufrange RANGE_IN 0 0 VBENCH VBENCH RANGE sky130_fd_sc_hd__buf_2
xbuftrim0 VBENCH 0 0 VBENCH VBENCH TRIM0 sky130_fd_sc_hd__buf_2
xbuftrim1 VBENCH 0 0 VBENCH VBENCH TRIM1 sky130_fd_sc_hd__buf_2
xbuftrim2 0 0 0 VBENCH VBENCH TRIM2 sky130_fd_sc_hd__buf_2
xbufclk 0 0 0 VBENCH VBENCH CLK sky130_fd_sc_hd__clkbuf_4
vctle VDD CTLE_VDD dc 0
xctle CTLE_VDD 0 REF OUT EQP EQN VBP TRIM0 TRIM1 TRIM2 TEST_EN RANGE rx_ctle
xlpf 0 EQP EQN SLP SLN TRIM0 TRIM1 TRIM2 rx_lpf
xslicer VDD 0 SLP SLN CLK DOUT DOUTB rx_slicer
xload DOUT 0 0 VBENCH VBENCH DOUT_BUF sky130_fd_sc_hd__buf_2

* AC drive of IN and OUT, open at DC so the loop sets its own operating point
vdrivein DRIVEIN 0 dc 0 ac 1
vdriveout DRIVEOUT 0 dc 0 ac 0
cdrivein DRIVEIN IN 1
cdriveout DRIVEOUT OUT 1

.control
op
let out_dc = v(out)
let ctle_mean_ua = 1e6 * i(vctle)
let ref_error = abs(v(ref) - v(out))
let in_dc = v(in)
let dcr_nominal_ua = 1e6 * i(vdcr)
echo "dcr_nominal_ua = $&dcr_nominal_ua"

* drive IN, then OUT, with the other held at AC ground
ac dec 20 100k 10G
alter vdrivein ac=0
alter vdriveout ac=1
ac dec 20 100k 10G

* The feedback resistor and the core are both inside rx_tia, so no series
* probe can break the loop. Instead the two-port admittances at IN and OUT
* are measured; the passive part is reciprocal, so y21 - y12 is the core's
* transconductance, and the loop gain is its return ratio (Bode).
let y11 = -ac1.i(vdrivein)
let y21 = -ac1.i(vdriveout)
let y12 = -ac2.i(vdrivein)
let y22 = -ac2.i(vdriveout)
let transconductance = y21 - y12
let loop_gain = -transconductance * y12 / (y11 * y22 - y12 * y12)
let loop_mag = mag(loop_gain)
let loop_phase = 180 + 180 / pi * cph(loop_gain)
settype notype loop_mag loop_phase
meas ac crossover_hz when loop_mag=1 fall=1
meas ac loop_phase_deg find loop_phase at=crossover_hz
let dc_loop_gain = loop_mag[0]
echo "operating point: IN $&op1.in_dc V, OUT $&op1.out_dc V, DC loop gain $&dc_loop_gain"

* reject a false operating point, such as REF far from OUT
if (op1.out_dc < 0.2) | (op1.out_dc > 1.0) | (op1.ref_error > 0.01)
  echo "operating point out of range, phase margin not valid"
  let pm = 0
else
  let pm = loop_phase_deg
end
echo "pm_deg = $&pm"

* OUT with no light, which the CTLE's headroom needs at 0.65 V or less
alter ipd dc=0
op
let dark_out_v = v(out)
echo "dark_out_v = $&dark_out_v"

* CTLE supply current with no light against the mean light; the tails carry all of its change
let ctle_dark_ua = 1e6 * i(vctle)
let ctle_dark_pct = 100 * (ctle_dark_ua / op1.ctle_mean_ua - 1)
echo "ctle_mean_ua = $&op1.ctle_mean_ua"
echo "ctle_dark_pct = $&ctle_dark_pct"
.endc
.end
