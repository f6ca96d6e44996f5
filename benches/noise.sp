noise at the slicer input
.include ../cells/sorlux_rx.sp
.param vdd=1.8

* supplies
vip vdd_ip 0 {vdd}
vbench vdd_b 0 {vdd}
vcathode vdd_pd 0 {vdd}

* LED and photodiode, 20 uA of photocurrent a volt of drive, mean light
vled led_in 0 dc 0.5 ac 1
rled led_in led 1k
cled led 0 318.31p
gpd vdd_pd pd led 0 20u
cpd vdd_pd pd 1.6p

* pins through kit cells, mid trim code 3, clock low
vtrim0 trim0_in 0 {vdd}
xbuf_trim0 trim0_in 0 0 vdd_b vdd_b trim0 sky130_fd_sc_hd__buf_2
vtrim1 trim1_in 0 {vdd}
xbuf_trim1 trim1_in 0 0 vdd_b vdd_b trim1 sky130_fd_sc_hd__buf_2
vtrim2 trim2_in 0 0
xbuf_trim2 trim2_in 0 0 vdd_b vdd_b trim2 sky130_fd_sc_hd__buf_2
vtest_en test_en_in 0 0
xbuf_test_en test_en_in 0 0 vdd_b vdd_b test_en sky130_fd_sc_hd__buf_2
vinj_data inj_data_in 0 0
xbuf_inj_data inj_data_in 0 0 vdd_b vdd_b inj_data sky130_fd_sc_hd__buf_2
vclk clk_in 0 0
xbuf_clk clk_in 0 0 vdd_b vdd_b clk sky130_fd_sc_hd__clkbuf_4
itester iinj 0 0

xdut vdd_ip 0 pd clk dout trim0 trim1 trim2 test_en iinj inj_data sorlux_rx
xload dout 0 0 vdd_b vdd_b dout_buf sky130_fd_sc_hd__buf_2
cload dout_buf 0 5f

.control
ac lin 1 1meg 1meg
let passband_kohm = mag(v(xdut.eqp) - v(xdut.eqn)) / 20u / 1000
print passband_kohm
noise v(xdut.eqp, xdut.eqn) vled dec 20 10k 10meg
setplot noise2
let out_rms_uv = 1e6 * onoise_total
print out_rms_uv
let in_rms_na = out_rms_uv / ac1.passband_kohm
print in_rms_na
.endc
.end
