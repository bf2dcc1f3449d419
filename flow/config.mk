# ==========================================================================
# flow/config.mk: the offset reader in the stock flow, sky130hd
# ==========================================================================

# ---- design ----
export DESIGN_NAME        = offset_reader
export DESIGN_NICKNAME    = offset_reader
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(SACCADE_ROOT)/rtl/offset_reader.sv
export SDC_FILE           = $(SACCADE_ROOT)/flow/constraint.sdc

# ---- floorplan ----
# about 150 cells; the core spans four met4/met5 strap pitches of the platform's grid
export DIE_AREA           = 0 0 120 120
export CORE_AREA          = 10 10 110 110
export PLACE_DENSITY      = 0.35

# ---- corners ----
# slow: ss, 1.60 V, 100 C lies beyond the macro's 1.7 V, 85 C; fast: ff, 1.95 V, -40 C beyond 1.9 V
SACCADE_LIB               = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(SACCADE_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(SACCADE_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.2
export SETUP_SLACK_MARGIN = 0.5

# ---- run ----
export NUM_CORES          = 2
