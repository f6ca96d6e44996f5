# rx_bist on sky130hd

export DESIGN_NAME = rx_bist
export DESIGN_NICKNAME = rx_bist
export PLATFORM = sky130hd

RX_BIST_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
RX_BIST_ROOT := $(abspath $(RX_BIST_FLOW)/../..)
SKY130HD_LIBS = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export VERILOG_FILES = $(RX_BIST_ROOT)/rtl/rx_bist.sv
export SDC_FILE = $(RX_BIST_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Timing corners for repair
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan
export DIE_AREA = 0 0 100 100
export CORE_AREA = 10 10 90 90
export PLACE_DENSITY = 0.6

export NUM_CORES = 2
