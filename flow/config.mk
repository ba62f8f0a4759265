export DESIGN_NAME = lock_detect
export PLATFORM = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/lock_detect.sv
export SDC_FILE = $(DESIGN_DIR)/lock_detect.sdc
export SYNTH_HDL_FRONTEND = slang
export ABC_AREA = 1

# slow and fast corners for repair and reports; the typical Liberty stays for synthesis
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.55

export OR_SEED = 7
