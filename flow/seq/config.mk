# Pufcyc sequencer on ihp-sg13g2, sg13g2_stdcell
# Run by benches/seq_flow.sh: make -f $FLOW_HOME/Makefile DESIGN_CONFIG=<this file> WORK_HOME=...
SEQ_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
SEQ_ROOT := $(abspath $(SEQ_FLOW)/../..)
SEQ_LIB  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME     = pufcyc_seq
export DESIGN_NICKNAME = pufcyc_seq
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(SEQ_ROOT)/rtl/pufcyc_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(SEQ_FLOW)/constraint.sdc

# Timing at the kit's slow and fast corners (1.08 V 125 C, 1.32 V -40 C); synthesis maps at slow
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SEQ_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(SEQ_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES      = $(SLOW_LIB_FILES)

# 110 um core, 20 um inside the die for the power ring
export DIE_AREA      = 0 0 150 150
export CORE_AREA     = 20 20 130 130

# Tracks on the cells' grid (0.48 x 0.42 um), and a lighter layer adjustment
export MAKE_TRACKS   = $(SEQ_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(SEQ_FLOW)/fastroute.tcl

# Liberty's fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE     = 8
export CTS_CLUSTER_DIAMETER = 50
export CTS_BUF_DISTANCE     = 100

export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN  = 0.1

# Fill cells only: decap cells break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
