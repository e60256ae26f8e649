# ORFS config of kit_dec5to32 (the decoder macro rebuilt from sg13g2_stdcell).
# Run out of tree (benches/kit_decoder.py does this):
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=<abs>/flow/kit_decoder/config.mk \
#        WORK_HOME=<repo>/build/kit_decoder
KIT_DECODER_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME     = kit_dec5to32
export DESIGN_NICKNAME = kit_dec5to32
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(KIT_DECODER_DIR)dec5to32.v
export SDC_FILE      = $(KIT_DECODER_DIR)constraint.sdc

# the platform's power ring needs a core of at least 100 um; CORE_MARGIN (17.5 um)
# holds the ring around it
export CORE_AREA = 17.5 17.5 117.5 117.5
export DIE_AREA  = 0 0 135 135

export PLACE_DENSITY = 0.60
# decaps were reported to break M1.b on this platform
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export TNS_END_PERCENT = 100
# NUM_CORES: given on the command line by benches/kit_decoder.py (usable CPUs, at most 4)
