TIA transimpedance bandwidth
.include ../cells/rx_bias.sp
.include ../cells/rx_tia.sp
.param vdd=1.8

* supplies
vdd VDD 0 {vdd}

* bias
xbias VDD 0 VBP VBT rx_bias

* photodiode at the mean photocurrent, with the injector and wiring
ipd VDD IN dc 10u ac 1
cpd IN VDD 1.6p
cinput IN 0 0.3p

* TIA loaded by the CTLE input and the averager
xtia VDD 0 IN OUT VBT rx_tia
cload OUT 0 0.1p

.control
op
let out_dc = v(out)
let in_dc = v(in)
echo "operating point: IN $&in_dc V, OUT $&out_dc V"

ac dec 40 10k 2G
let transimpedance = mag(v(out))
settype notype transimpedance
let rt = transimpedance[0]
let corner_level = rt / sqrt(2)
meas ac bandwidth_hz when transimpedance=corner_level fall=1
let rt_kohm = rt / 1e3
echo "rt_kohm = $&rt_kohm"

* reject a dead operating point
if (op1.out_dc < 0.2) | (op1.out_dc > 1.0)
  echo "operating point out of range, bandwidth not valid"
  let bw_mhz = 0
else
  let bw_mhz = bandwidth_hz / 1e6
end
echo "bw_mhz = $&bw_mhz"
.endc
.end
