# ==============================================================================
# config.mk    OpenROAD flow settings, sram_sequencer on sky130hd
# ==============================================================================

export DESIGN_NAME     = sram_sequencer
export DESIGN_NICKNAME = sram_sequencer
export PLATFORM        = sky130hd

export VERILOG_FILES   = $(SEQUENCER_ROOT)/rtl/sram_sequencer.sv
export SDC_FILE        = $(SEQUENCER_ROOT)/flow/constraint.sdc

# ------------------------------------------------------------------------------
# Timing corners
# ------------------------------------------------------------------------------
export SKY130_LIBERTY  = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(SKY130_LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES  = $(SKY130_LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# A fixed die gives the 49 pins room on a block of 26 flip-flops.
export DIE_AREA        = 0 0 70 70
export CORE_AREA       = 5.52 5.44 64.4 64.6
export PLACE_DENSITY   = 0.45

export SYNTH_ARGS      = -noabc
export OR_SEED         = 1
