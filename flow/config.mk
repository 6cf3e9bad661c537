# BOTAQ sequencer on sg13g2_stdcell

export DESIGN_NAME = botaq_seq
export PLATFORM = ihp-sg13g2

# Sources
# Every synthesisable file of rtl/ is read, so that a new module there joins the
# build. The d_cosim wrapper and the testbench are simulation only.
BOTAQ_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
export VERILOG_FILES = $(filter-out %_tb.sv %_cosim.sv,$(wildcard $(BOTAQ_ROOT)/rtl/*.sv))
export SDC_FILE = $(BOTAQ_ROOT)/flow/botaq_seq.sdc

# Read the SystemVerilog through slang
export SYNTH_HDL_FRONTEND = slang

# Timing corners
# With both Liberty files loaded, the flow repairs setup and hold at both
# corners. The 100 ps hold margin covers the difference between the flow's
# two-corner session and the sign-off timing of one corner alone.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Synthesis
# The yosys-abc period is given here because the SDC holds the period in a variable.
export ABC_CLOCK_PERIOD_IN_PS = 3125000
export ABC_AREA = 1

# Floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(BOTAQ_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(BOTAQ_ROOT)/flow/fastroute.tcl

# Clock tree
# The Liberty fanout limit of 8 binds the clock nets too. Clusters stay at 8
# sinks, and buffers every 50 um give the H-tree enough levels that its root
# does not drive the leaf buffers directly.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# Fill
# The fill goes in after detailed routing. Decap cells are left out because
# they carry Metal1 inside the cell, where routes may already run.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
