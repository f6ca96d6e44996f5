noise at the slicer input
.include receiver.sp
.param vdd=1.8 range=0

* LED, 20 uA of photocurrent a volt of drive, mean light, its pole at 500 kHz or at 5 MHz in the RGB range
vled led_in 0 dc 0.5 ac 1
rled led_in led 1k
cled led 0 {318.31p / (1 + 9 * range)}
gpd vdd_pd pd led 0 20u

* clock held low
vclk clk_in 0 0

.control
ac lin 1 1meg 1meg
let passband_kohm = mag(v(xdut.slp) - v(xdut.sln)) / 20u / 1000
print passband_kohm
noise v(xdut.slp, xdut.sln) vled dec 20 10k 10meg 1
setplot noise2
let out_rms_uv = 1e6 * onoise_total
print out_rms_uv
let in_rms_na = out_rms_uv / ac1.passband_kohm
print in_rms_na

* every device's share, for the post script's ranking
print all > noise_contributions.txt
.endc
.end
