# FERLA sequencer on ihp-sg13g2
here := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = ferla_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(abspath $(here)/../rtl/ferla_seq.sv)
export SDC_FILE = $(here)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# repair and report at both library corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# The power ring needs a core of 100 um or more and 20 um between core and die.
export DIE_AREA = 0 0 150 150
export CORE_AREA = 20 20 130 130
export PLACE_DENSITY = 0.6

export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# Liberty's fanout limit of 8 binds the clock tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The platform's tracks miss the cells' grid, so route on our own.
export MAKE_TRACKS = $(here)/make_tracks.tcl
export FASTROUTE_TCL = $(here)/fastroute.tcl

# Decap cells break rule M1.b, so fill with filler cells alone.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
