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

* injector with TEST_EN from the case, DATA low; the tester's sink is on only in test mode
vtesten TEST_EN_IN 0 dc 0
xbufen TEST_EN_IN 0 0 VBENCH VBENCH TEST_EN sky130_fd_sc_hd__buf_2
xbufdata 0 0 0 VBENCH VBENCH DATA sky130_fd_sc_hd__buf_2
itester IINJ 0 dc 0
rtester IINJ 0 10meg
cpad IINJ 0 1p
xinj VDD 0 IINJ DATA TEST_EN IN rx_inj

* TIA with the averager
xtia VDD 0 IN OUT VBT rx_tia
xref 0 OUT REF rx_ref

* the top level's wire estimates
cwout OUT 0 15f
cwref REF 0 10f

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
* The feedback resistor and the core are both inside rx_tia, so no series
* probe can break the loop. Instead the two-port admittances at IN and OUT
* are measured, driving IN and then OUT with the other held at AC ground; the
* passive part is reciprocal, so y21 - y12 is the core's transconductance,
* and the loop gain is its return ratio (Bode).
* Cases: 0 the 10 uA mean light, 1 no light, 2 test mode with DATA low and no
* light. The margin is the least of the three.
* results live in the constant plot, made before the first analysis
let pm_deg = 1000
let pm_mean_deg = 0
let pm_dark_deg = 0
let pm_test_deg = 0
let dcr_nominal_ua = 0
let ctle_mean_ua = 0
let dark_out_v = 0
let ctle_dark_pct = 0
let case_out_v = 0
let case_ref_error = 0
let case = 0
while case < 3
  if case = 1
    alter ipd dc=0
  end
  if case = 2
    let test_high = {$opplot}.v(vbench)
    alter vtesten dc=$&test_high
    alter itester dc=5u
  end
  op
  let out_dc = v(out)
  let ref_error = abs(v(ref) - v(out))
  let ctle_ua = 1e6 * i(vctle)
  let dcr_ua = 1e6 * i(vdcr)
  set opplot = $curplot
  alter vdrivein ac=1
  alter vdriveout ac=0
  ac dec 20 100k 10G
  set first = $curplot
  alter vdrivein ac=0
  alter vdriveout ac=1
  ac dec 20 100k 10G
  let y11 = -{$first}.i(vdrivein)
  let y21 = -{$first}.i(vdriveout)
  let y12 = -i(vdrivein)
  let y22 = -i(vdriveout)
  let loop_gain = -(y21 - y12) * y12 / (y11 * y22 - y12 * y12)
  let loop_mag = mag(loop_gain)
  let loop_phase = 180 + 180 / pi * cph(loop_gain)
  settype notype loop_mag loop_phase
  meas ac crossover_hz when loop_mag=1 fall=1
  meas ac loop_phase_deg find loop_phase at=crossover_hz
  let dc_loop_gain = loop_mag[0]
  let case_out_v = {$opplot}.out_dc
  let case_ref_error = {$opplot}.ref_error
  echo "case $&case: OUT $&case_out_v V, DC loop gain $&dc_loop_gain, crossover $&crossover_hz Hz"
  * reject a false operating point, such as REF far from OUT
  if (case_out_v < 0.2) | (case_out_v > 1.0) | (case_ref_error > 0.01)
    echo "operating point out of range, phase margin not valid"
    let pm = 0
  else
    let pm = loop_phase_deg
  end
  if case = 0
    let pm_mean_deg = pm
    let dcr_nominal_ua = {$opplot}.dcr_ua
    let ctle_mean_ua = {$opplot}.ctle_ua
  end
  if case = 1
    let pm_dark_deg = pm
    * OUT with no light, which the CTLE's headroom needs at 0.65 V or less
    let dark_out_v = {$opplot}.out_dc
    * CTLE supply current with no light against the mean light; the tails carry all of its change
    let ctle_dark_pct = 100 * ({$opplot}.ctle_ua / ctle_mean_ua - 1)
  end
  if case = 2
    let pm_test_deg = pm
  end
  if pm < pm_deg
    let pm_deg = pm
  end
  let case = case + 1
end
echo "dcr_nominal_ua = $&dcr_nominal_ua"
echo "dark_out_v = $&dark_out_v"
echo "ctle_mean_ua = $&ctle_mean_ua"
echo "ctle_dark_pct = $&ctle_dark_pct"
echo "pm_mean_deg = $&pm_mean_deg"
echo "pm_dark_deg = $&pm_dark_deg"
echo "pm_test_deg = $&pm_test_deg"
echo "pm_deg = $&pm_deg"
.endc
.end
