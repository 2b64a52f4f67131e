export DESIGN_NAME = guevo_cal
export PLATFORM    = sky130hd

export VERILOG_FILES      = $(GUEVO_ROOT)/rtl/guevo_cal.sv
export SDC_FILE           = $(GUEVO_ROOT)/flow/guevo_cal.sdc
export SYNTH_HDL_FRONTEND = slang

# POST_CTS_TCL sources the SDC again, and SDC_FILE is gone by then
export GUEVO_SDC = $(GUEVO_ROOT)/flow/guevo_cal.sdc

# CORNERS
SKY130HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.55

# TIMING REPAIR
export HOLD_SLACK_MARGIN      = 0.2
export SETUP_SLACK_MARGIN     = 0.2
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(GUEVO_ROOT)/flow/post_cts.tcl

# conb_1 beside some cells breaks npc.2, so it is padded before every legalisation
export PRE_DETAIL_PLACE_TCL            = $(GUEVO_ROOT)/flow/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(GUEVO_ROOT)/flow/padding.tcl
export PRE_CTS_TCL                     = $(GUEVO_ROOT)/flow/padding.tcl
export PRE_GLOBAL_ROUTE_TCL            = $(GUEVO_ROOT)/flow/padding.tcl
