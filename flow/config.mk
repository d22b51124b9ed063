HOMIR_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
HOMIR_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = homir_counter
export PLATFORM = sky130hd

export VERILOG_FILES = $(HOMIR_FLOW)/../rtl/homir_counter.sv
export SDC_FILE = $(HOMIR_FLOW)/homir_counter.sdc
export HOMIR_SDC = $(SDC_FILE)

# CORNERS
# The supply runs from 1.62 to 1.98 V over -40 to 105 C. Slow is ss at 1.60 V, just
# below the lowest supply, and at -40 C because at that voltage the cells are slower
# cold than at 100 C. Fast is ff at 1.95 V and -40 C, the highest supply that the kit
# characterises and its fastest temperature. The last 30 mV up to 1.98 V is left to
# the 5 % early derate.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(HOMIR_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(HOMIR_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.60

# TIMING REPAIR
# The CTS repair runs in post_cts.tcl instead, after the SDC is read again.
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(HOMIR_FLOW)/post_cts.tcl

# TIE CELL PADDING
export PRE_DETAIL_PLACE_TCL = $(HOMIR_FLOW)/padding.tcl
export PRE_CTS_TCL = $(HOMIR_FLOW)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(HOMIR_FLOW)/padding.tcl

export OR_SEED = 1
