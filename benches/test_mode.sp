test mode with the BIST driving the injector
.include ../cells/sorlux_rx.sp
.param vdd=1.8 range=0

* supplies
vip vdd_ip 0 {vdd}
vbench vdd_b 0 {vdd}
vcathode vdd_pd 0 {vdd}

* dark photodiode
cpd vdd_pd pd 1.6p

* Hold the mean injector current in the photodiode node until the BIST starts
* sending, so the operating point puts REF at the test-mode mean.
imean vdd_pd pd pwl(0 10u 225n 10u 227n 0)

* tester draws 5 uA out of IINJ
itester iinj 0 5u

* clock, reset released at 130 ns, BIST enabled at 180 ns
vclk clk_in 0 pulse(0 {vdd} 25n 0.5n 0.5n 24.5n 50n)
xbuf_clk clk_in 0 0 vdd_b vdd_b clk sky130_fd_sc_hd__clkbuf_4
vrst rst_in 0 pwl(0 0 130n 0 130.5n {vdd})
vstart start_in 0 pwl(0 0 180n 0 180.5n {vdd})

* static pins through kit cells, mid trim code 3, test mode on, RANGE from the run
vtrim0 trim0_in 0 {vdd}
xbuf_trim0 trim0_in 0 0 vdd_b vdd_b trim0 sky130_fd_sc_hd__buf_2
vtrim1 trim1_in 0 {vdd}
xbuf_trim1 trim1_in 0 0 vdd_b vdd_b trim1 sky130_fd_sc_hd__buf_2
vtrim2 trim2_in 0 0
xbuf_trim2 trim2_in 0 0 vdd_b vdd_b trim2 sky130_fd_sc_hd__buf_2
vtest_en test_en_in 0 {vdd}
xbuf_test_en test_en_in 0 0 vdd_b vdd_b test_en sky130_fd_sc_hd__buf_2
vrange range_in 0 {range*vdd}
xbuf_range range_in 0 0 vdd_b vdd_b range sky130_fd_sc_hd__buf_2

* The BIST output is unknown until reset has seen a clock edge, so a kit AND
* gate holds INJ_DATA low through the operating point.
xgate_data inj_logic start_in 0 0 vdd_b vdd_b inj_data sky130_fd_sc_hd__and2_1

xdut vdd_ip 0 pd clk dout trim0 trim1 trim2 test_en range iinj inj_data sorlux_rx
xload dout 0 0 vdd_b vdd_b dout_buf sky130_fd_sc_hd__buf_2

* BIST in Icarus; the bridges switch at half supply with no unknown band,
* because Verilog would count 0 to x and x to 1 as two edges
.model to_logic adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)
abridge [clk rst_in start_in dout_buf] [dclk drst dstart drx] to_logic
.model bist d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/rx_bist_cosim.vvp"] delay=10p
adut [dclk drst dstart drx] [dinj ddone dpass de7 de6 de5 de4 de3 de2 de1 de0] bist
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.2n t_fall=0.2n)
abus [dinj ddone dpass de7 de6 de5 de4 de3 de2 de1 de0] [inj_logic done pass e7 e6 e5 e4 e3 e2 e1 e0] to_analog
cdone done 0 1f
cpass pass 0 1f

.save v(done) v(pass) v(e7) v(e6) v(e5) v(e4) v(e3) v(e2) v(e1) v(e0) v(xdut.ref) v(xdut.tia_out)
.save @m.xdut.xinj.xmswout.msky130_fd_pr__pfet_01v8[id]
.tran 0.2n 7.8u

* REF at the mean at the start, or every count below is void
.meas tran ref_start_mv find par('1000*(v(xdut.ref)-v(xdut.tia_out))') at=0
.meas tran start_ok param='abs(ref_start_mv) < 5'

* BIST result at the end
.meas tran done_level find v(done) at=7.79u
.meas tran pass_level find v(pass) at=7.79u
.meas tran count find par('(128*v(e7)+64*v(e6)+32*v(e5)+16*v(e4)+8*v(e3)+4*v(e2)+2*v(e1)+v(e0))/vdd') at=7.79u
.meas tran finished param='done_level > vdd/2'
.meas tran errors param='finished*start_ok*count + (1-finished*start_ok)*255'
.meas tran bits param='127*finished*start_ok'

* Any 127 bits of PRBS7 hold 64 ones, so the mean over 127 bits gives the amplitude
.meas tran inj_mean avg @m.xdut.xinj.xmswout.msky130_fd_pr__pfet_01v8[id] from=0.5u to=6.85u
.meas tran inj_ua param='1e6*abs(inj_mean)*127/64'
.end
