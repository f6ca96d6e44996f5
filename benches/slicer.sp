slicer decision and hold at 1 mV
.include ../cells/rx_slicer.sp
.param vdd=1.8 vin=1m vcm=0.5

* supplies
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* clock through a kit buffer, rising at 25 ns + k 50 ns
vclk clk_in 0 pulse(0 {vdd} 25n 0.5n 0.5n 24.5n 50n)
xbuf_clk clk_in 0 0 vbench vbench clk sky130_fd_sc_hd__clkbuf_4

* +-1 mV alternating each clock, changing at the falling edges, through the CTLE's output impedance
vdiff diff 0 pulse({vin} {-vin} 50n 1n 1n 49n 100n)
epos sp 0 vol='{vcm} + v(diff)/2'
eneg sn 0 vol='{vcm} - v(diff)/2'
rsp sp inp 18k
rsn sn inn 18k
cinp inp 0 50f
cinn inn 0 50f

xdut vdd 0 inp inn clk out outb rx_slicer
xload out 0 0 vbench vbench out_buf sky130_fd_sc_hd__buf_2

.tran 0.02n 430n
.param half={vdd/2}

* decision time from the clock pin to OUT
.meas tran d3 trig v(clk) val={half} td=120n rise=1 targ v(out) val={half} td=120n cross=1
.meas tran d4 trig v(clk) val={half} td=170n rise=1 targ v(out) val={half} td=170n cross=1
.meas tran d5 trig v(clk) val={half} td=220n rise=1 targ v(out) val={half} td=220n cross=1
.meas tran d6 trig v(clk) val={half} td=270n rise=1 targ v(out) val={half} td=270n cross=1
.meas tran d7 trig v(clk) val={half} td=320n rise=1 targ v(out) val={half} td=320n cross=1
.meas tran d8 trig v(clk) val={half} td=370n rise=1 targ v(out) val={half} td=370n cross=1
.meas tran decision_ns param='1e9*max(max(max(d3, d4), max(d5, d6)), max(d7, d8))'

* OUT at the falling edge and 1 ns before the next rising edge, 1 0 1 0 1 expected
.meas tran f3 find v(out) at=150n
.meas tran l3 find v(out) at=174n
.meas tran f4 find v(out) at=200n
.meas tran l4 find v(out) at=224n
.meas tran f5 find v(out) at=250n
.meas tran l5 find v(out) at=274n
.meas tran f6 find v(out) at=300n
.meas tran l6 find v(out) at=324n
.meas tran f7 find v(out) at=350n
.meas tran l7 find v(out) at=374n
.meas tran wrong param='(f3 < half) + (f4 > half) + (f5 < half) + (f6 > half) + (f7 < half)'
.meas tran dropped param='(l3 < half) + (l4 > half) + (l5 < half) + (l6 > half) + (l7 < half)'
.meas tran errors param='wrong + dropped'

* average supply current over six clocks
.meas tran supply_ua avg par('-1e6*i(vdd)') from=125n to=425n
.end
