offset from photodiode to slicer
.include ../cells/sorlux_rx.sp
.param vdd=1.8

* supplies
vip vdd_ip 0 {vdd}
vbench vdd_b 0 {vdd}
vcathode vdd_pd 0 {vdd}

* photocurrent from the mean down 6 uA, up to 6 uA above in 2 us, and back in 2 us
iph vdd_pd pd pwl(0 10u 20n 10u 40n 4u 2.04u 16u 4.04u 4u)
cpd vdd_pd pd 1.6p

* pins through kit cells, mid trim code 3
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
itester iinj 0 0

* clock
vclk clk_in 0 pulse(0 {vdd} 25n 0.5n 0.5n 24.5n 50n)
xbuf_clk clk_in 0 0 vdd_b vdd_b clk sky130_fd_sc_hd__clkbuf_4

xdut vdd_ip 0 pd clk dout trim0 trim1 trim2 test_en iinj inj_data sorlux_rx
xload dout 0 0 vdd_b vdd_b dout_buf sky130_fd_sc_hd__buf_2
cload dout_buf 0 5f

.control
set wr_vecnames
set wr_singlescale
save v(clk) v(dout) v(xdut.tia_out) v(xdut.ref)
tran 0.2n 4.1u
let clk = v(clk)
let dout = v(dout)
let difference = v(xdut.tia_out) - v(xdut.ref)
let ref_start_mv = 1000 * difference[0]
print ref_start_mv
wrdata offset_tran.txt clk dout difference
destroy all
dc iph 9u 11u 0.5u
let tia_out = v(xdut.tia_out)
wrdata offset_dc.txt tia_out
.endc
.end
