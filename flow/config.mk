# design
export DESIGN_NAME = chop_seq
export DESIGN_NICKNAME = chop_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/chop_seq.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/chop_seq.sdc
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS = -noabc

# floorplan
export DIE_AREA = 0 0 70 70
export CORE_AREA = 5 5 65 65

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# corner slack and the full netlist
export POST_FINAL_REPORT_TCL = $(PROJECT_ROOT)/flow/finish.tcl
