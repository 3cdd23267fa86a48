DECIM_FLOW := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))

export DESIGN_NAME = sinc3_decim
export PLATFORM = sky130hd

export VERILOG_FILES = $(DECIM_FLOW)/../rtl/sinc3_decim.sv
export SDC_FILE = $(DECIM_FLOW)/sinc3_decim.sdc
export SYNTH_HDL_FRONTEND = slang
export ABC_CLOCK_PERIOD_IN_PS = 88780

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.5

# slow and fast corners, repaired together
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# The SDC is read again once the tree is built, so that the port delays
# follow the clock latency; SDC_FILE is no longer set at that step.
export SKIP_CTS_REPAIR_TIMING = 1
export DECIM_SDC = $(SDC_FILE)
export POST_CTS_TCL = $(DECIM_FLOW)/post_cts.tcl
