rx_dcr loop gain with 200 uA of DC light
.include ../cells/rx_bias.sp
.include ../cells/rx_tia.sp
.include ../cells/rx_ref.sp
.include ../cells/rx_dcr.sp
.include ../cells/rx_inj.sp
.param vdd=1.8

* supplies
vdd VDD 0 {vdd}
vbench VBENCH 0 {vdd}

* bias
xbias VDD 0 VBP VBT rx_bias

* photodiode with DC light under the nominal mean, and the AC test current
ipd VDD IN dc 210u ac 1
cpd IN VDD 1.6p

* injector with TEST_EN low, tester not connected
xbufen 0 0 0 VBENCH VBENCH TEST_EN sky130_fd_sc_hd__buf_2
xbufdata 0 0 0 VBENCH VBENCH DATA sky130_fd_sc_hd__buf_2
itester IINJ 0 0
xinj VDD 0 IINJ DATA TEST_EN IN rx_inj

* TIA and averager, with the CTLE gates' and wires' load on REF
vtia IN TIA_IN dc 0
xtia VDD 0 TIA_IN OUT VBT rx_tia
xref 0 OUT REF rx_ref
cref REF 0 30f

* servo, its sink current through a probe
vsink IN SINK dc 0
xdcr VDD 0 SINK REF VBT rx_dcr

.control
* The test current splits between the TIA and the sink, whose drain is a
* current source, so the return ratio is the sink's share over the TIA's.
* Every figure is printed at 200 and at 50 uA of DC light, and both are judged.
foreach light 210u 60u
  alter ipd dc=$light
  op
  let sink_ua = 1e6 * i(vsink)
  let error_mv = 1e3 * (v(ref) - v(xdcr.set))
  echo "operating point at $light: sink $&sink_ua uA, REF - SET $&error_mv mV"
  let taken = (sink_ua gt ($light * 1e6 - 25)) & (abs(error_mv) lt 10)
  set taken = "$&taken"
  ac dec 20 1 1meg
  let loop_gain = i(vsink) / i(vtia)
  let loop_db = db(loop_gain)
  let loop_phase = 180 / pi * cph(loop_gain)
  meas ac crossover_hz when loop_db=0 fall=1
  meas ac crossover_phase find loop_phase at=crossover_hz
  meas ac loop_120hz find loop_db at=120
  let crossover_khz = crossover_hz / 1e3
  let pm_deg = 180 + crossover_phase
  let gain_120hz_db = loop_120hz

  * reject a servo that does not carry the DC light
  if $taken eq 0
    echo "the servo did not take the DC light at the operating point"
    let pm_deg = 0
    let gain_120hz_db = 0
    let crossover_khz = 1e3
  end
  echo "crossover_khz = $&crossover_khz"
  echo "pm_deg = $&pm_deg"
  echo "gain_120hz_db = $&gain_120hz_db"
end
.endc
.end
