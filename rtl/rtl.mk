# rtl

IVERILOG ?= iverilog
RTL_SOURCES := rtl/rx_bist.sv rtl/rx_bist_cosim.sv
RTL_COSIM := build/rtl/rx_bist_cosim.vvp

.PHONY: rtl
rtl: $(RTL_COSIM)

# Compile the d_cosim image that the test_mode bench loads
$(RTL_COSIM): $(RTL_SOURCES) rtl/rtl.mk
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s rx_bist_cosim -o $@ $(RTL_SOURCES)
