export DESIGN_NAME = tgc_seq
export PLATFORM    = sky130hd

TGC_SEQ_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
TGC_SEQ_ROOT := $(abspath $(TGC_SEQ_DIR)/../..)

# sources
export VERILOG_FILES = $(TGC_SEQ_ROOT)/rtl/tgc_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(TGC_SEQ_DIR)/constraint.sdc
export ABC_CLOCK_PERIOD_IN_PS = 25000

# the flow unsets SDC_FILE before the clock tree stage
export TGC_SEQ_SDC = $(SDC_FILE)

# slow and fast corners, both repaired
SKY130HD_LIBS = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# floorplan
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4

# timing repair after the tree, against port delays that follow it
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(TGC_SEQ_DIR)/post_cts.tcl

# conb_1 padding before every legalisation
export PRE_DETAIL_PLACE_TCL = $(TGC_SEQ_DIR)/padding.tcl
export PRE_CTS_TCL = $(TGC_SEQ_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(TGC_SEQ_DIR)/padding.tcl
export TGC_SEQ_PADDING = $(TGC_SEQ_DIR)/padding.tcl

# worst slack at each corner, from the final session
export POST_FINAL_REPORT_TCL = $(TGC_SEQ_DIR)/corner_report.tcl

export OR_SEED = 1
