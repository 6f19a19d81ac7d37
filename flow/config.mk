# ORFS design configuration of the wake-up sequencer, sky130hd
here := $(abspath $(dir $(DESIGN_CONFIG)))
liberty := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(here)/../rtl/sequencer.sv
export SDC_FILE = $(here)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# timing corners
# The stock flow repairs its first corner only, so both are given: the slow one (ss, 1.60 V,
# -40 C, the nearest kit view below ss_cold's 1.62 V) and the fast one (ff, 1.95 V, 100 C).
export CORNERS = slow fast
export SLOW_LIB_FILES = $(liberty)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(liberty)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
# The core is far larger than the forty-odd cells need, because the met4 and met5 straps sit on
# a 27 um pitch and a smaller core gets no strap to connect to.
export DIE_AREA = 0 0 70 70
export CORE_AREA = 10 10 60 60
export PLACE_DENSITY = 0.5
