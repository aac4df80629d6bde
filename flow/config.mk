export DESIGN_NAME = kinvo_seq
export PLATFORM = sky130hd

KINVO_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
KINVO_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(KINVO_FLOW)/../rtl/kinvo_seq.sv
export SDC_FILE = $(KINVO_FLOW)/kinvo_seq.sdc

export NUM_CORES = 2

# corners
# The supply spans 1.62 to 1.98 V and -40 to 85 C. At 1.60 V the cold
# library is slower than the hot one, and at 1.95 V the cold one is faster.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KINVO_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KINVO_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 30
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.5

# The resizer would buffer the ports with delay cells, which lengthen the
# EN to BIAS_EN path of the wake-up.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# reports
export POST_FINAL_REPORT_TCL = $(KINVO_FLOW)/corner_slack.tcl
