export DESIGN_NAME = kinvo_digital
export PLATFORM = sky130hd

KINVO_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
KINVO_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(KINVO_FLOW)/../rtl/kinvo_digital.sv $(KINVO_FLOW)/../rtl/kinvo_seq.sv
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

# The wrapper buffers its own ports, so the flow adds no port buffers. Its
# buffers and drivers are marked do-not-touch once the power grid is made.
export DONT_BUFFER_PORTS = 1
export POST_PDN_TCL = $(KINVO_FLOW)/keep_cells.tcl

# reports
export POST_FINAL_REPORT_TCL = $(KINVO_FLOW)/corner_slack.tcl
