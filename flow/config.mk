# eurypa control logic, stock ORFS flow on ihp-sg13g2

export DESIGN_NAME = eurypa_ctrl
export DESIGN_NICKNAME = eurypa_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(EURYPA_ROOT)/rtl/eurypa_ctrl.sv
export SDC_FILE = $(EURYPA_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# repair at both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Placement is not timing driven, because that pass removes the buffer on BIAS_EN, and the
# buffer keeps the bias switch's gate off the EN pin.
export GPL_TIMING_DRIVEN = 0

# floorplan
# The core is far larger than three cells need, because the kit's grid puts TopMetal1 and
# TopMetal2 straps 13.6 um in and 40 um wide in all, and fails on a narrower core.
export DIE_AREA = 0 0 100 100
export CORE_AREA = 20 20 80 80
export PLACE_DENSITY = 0.3

# fillers only, no decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# The pins face the analog blocks a few microns away, so no port buffers are added.
export DONT_BUFFER_PORTS = 1
