# ------------------------------------------------------------------
# config.mk   ORFS design settings of the select decoder
# ------------------------------------------------------------------
FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
SC_LIB   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = ps_decode
export DESIGN_NICKNAME = ps_decode
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(FLOW_DIR)/../rtl/ps_decode.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ------------------------------------------------------------------
# Timing corners
# ------------------------------------------------------------------
# The macro runs from 1.62 to 1.98 V and 0 to 85 C. At 1.60 V the kit's
# inverter is slower cold on its rising edge and slower hot on its
# falling one, so no single file brackets the temperature range, and
# run.sh times the routed result at -40 and at 100 C of both the ss and
# the ff files. The flow repairs at the cold ones, which gave the lower
# slack. The fastest files are at 1.95 V, and the missing 30 mV is worth
# about 2 % of delay, inside the early derate of 0.95.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SC_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SC_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# The SDC period is in ns, while ABC takes its target in ps
export ABC_CLOCK_PERIOD_IN_PS = 10000

export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# ------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------
# Large enough for one met4 and one met5 stripe of the stock grid
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.74 54.4

# ------------------------------------------------------------------
# Route
# ------------------------------------------------------------------
export OR_SEED = 42
