# ORFS config of uts_block: our row cells and the decoder macro beside sg13g2_stdcell.
# Run out of tree (benches/block.py does this, with NUM_CORES from os.cpu_count()):
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=<abs>/flow/block/config.mk \
#        WORK_HOME=<repo>/build/block UTS=<repo>
BLOCK_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
UTS ?= $(abspath $(BLOCK_DIR)../..)

export DESIGN_NAME     = uts_block
export DESIGN_NICKNAME = uts_block
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(BLOCK_DIR)uts_block.v
export SDC_FILE      = $(BLOCK_DIR)constraint.sdc

# our views (README "Views"): cells and macro
export ADDITIONAL_LEFS      = $(UTS)/lib/uvtspcslice.lef $(UTS)/lib/uvtspcslice_macros.lef
export ADDITIONAL_GDS       = $(UTS)/build/gds/uvtspcslice.gds \
                              $(UTS)/build/macro/uts_dec5to32_conv/uts_dec5to32_conv.gds
export ADDITIONAL_TYP_LIBS  = $(UTS)/lib/uvtspcslice__typ_1p20V_25C.lib \
                              $(UTS)/lib/uvtspcslice_macros__typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(UTS)/lib/uvtspcslice__slow_1p08V_125C.lib \
                              $(UTS)/lib/uvtspcslice_macros__slow_1p08V_125C.lib
export ADDITIONAL_FAST_LIBS = $(UTS)/lib/uvtspcslice__fast_1p32V_m40C.lib \
                              $(UTS)/lib/uvtspcslice_macros__fast_1p32V_m40C.lib
export DONT_USE_CELLS += uts_*

# the platform's power ring needs a core of at least 100 um
export CORE_AREA = 17.5 17.5 137.5 137.5
export DIE_AREA  = 0 0 155 155

export MACRO_PLACEMENT_TCL = $(BLOCK_DIR)macro_place.tcl
# the tech LEF's track pitches, a grid that repeats with the site (make_tracks.tcl)
export MAKE_TRACKS         = $(BLOCK_DIR)make_tracks.tcl
export MACRO_PLACE_HALO    = 2 2
export PDN_TCL             = $(BLOCK_DIR)pdn.tcl
export PRE_FLOORPLAN_TCL   = $(BLOCK_DIR)pre_floorplan.tcl
export PRE_CTS_TCL         = $(BLOCK_DIR)pre_cts.tcl
export POST_PDN_TCL        = $(BLOCK_DIR)post_pdn.tcl

export PLACE_DENSITY = 0.55
# decaps were reported to break M1.b on this platform
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export TNS_END_PERCENT = 100

# LVS netlist (6_final.cdl): the kit cells' CDL and ours, written by benches/block.py
export CDL_FILE = $(WORK_HOME)/cells.cdl

# a block of ~200 cells: routability-driven placement spent minutes (3000+ iterations
# chasing a weighted congestion of 1.06) for a routing that closes without it
export GPL_ROUTABILITY_DRIVEN = 0
# the flow repairs hold at the typical corner only; the margin covers the slow corner
# (benches/block.py times every corner) -- the macro's inputs need 0.23 ns of hold at
# tt. The spec's sdc.block.hold_slack_margin_ns (tests/test_spec.py compares them)
export HOLD_SLACK_MARGIN = 0.1
