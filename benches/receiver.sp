* receiver in normal mode at the mid trim code, for the noise deck
.include ../cells/sorlux_rx.sp

* supplies, the IP's apart from the bench's
vip vdd_ip 0 {vdd}
vbench vdd_b 0 {vdd}
vcathode vdd_pd 0 {vdd}

* photodiode capacitance
cpd vdd_pd pd 1.6p

* pins through kit cells, mid trim code 3, test mode off, RANGE from the deck's range
vtrim0 trim0_in 0 {vdd}
xbuf_trim0 trim0_in 0 0 vdd_b vdd_b trim0 sky130_fd_sc_hd__buf_2
vtrim1 trim1_in 0 {vdd}
xbuf_trim1 trim1_in 0 0 vdd_b vdd_b trim1 sky130_fd_sc_hd__buf_2
vtrim2 trim2_in 0 0
xbuf_trim2 trim2_in 0 0 vdd_b vdd_b trim2 sky130_fd_sc_hd__buf_2
vtest_en test_en_in 0 0
xbuf_test_en test_en_in 0 0 vdd_b vdd_b test_en sky130_fd_sc_hd__buf_2
vrange range_in 0 {range*vdd}
xbuf_range range_in 0 0 vdd_b vdd_b range sky130_fd_sc_hd__buf_2
vinj_data inj_data_in 0 0
xbuf_inj_data inj_data_in 0 0 vdd_b vdd_b inj_data sky130_fd_sc_hd__buf_2
itester iinj 0 0

* clock through a kit cell; each deck drives clk_in
xbuf_clk clk_in 0 0 vdd_b vdd_b clk sky130_fd_sc_hd__clkbuf_4

xdut vdd_ip 0 pd clk dout trim0 trim1 trim2 test_en range iinj inj_data sorlux_rx
xload dout 0 0 vdd_b vdd_b dout_buf sky130_fd_sc_hd__buf_2
cload dout_buf 0 5f
