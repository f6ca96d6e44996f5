offset from photodiode to slicer
.include receiver.sp
.param vdd=1.8

* photocurrent from the mean down 6 uA, up to 6 uA above in 2 us, and back in 2 us
iph vdd_pd pd pwl(0 10u 20n 10u 40n 4u 2.04u 16u 4.04u 4u)

* clock at 20 MHz
vclk clk_in 0 pulse(0 {vdd} 25n 0.5n 0.5n 24.5n 50n)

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
