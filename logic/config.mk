# SA control on sky130hd

export DESIGN_NAME = sa_ctrl
export DESIGN_NICKNAME = sa_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/sa_ctrl.sv
export SDC_FILE = $(PROJECT_ROOT)/logic/sa_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# Stage corners that bound the logic: ss_hot, ss_cold and ff_cold
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = ss_hot ss_cold ff_cold
export SS_HOT_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export SS_COLD_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FF_COLD_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Leave room for 21 pins around a core of about 30 cells
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5.52 5.44 44.62 43.52
export PLACE_DENSITY = 0.4

# Repair hold with a margin for the derate of the timing report
export HOLD_SLACK_MARGIN = 0.05
