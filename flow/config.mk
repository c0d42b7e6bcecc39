# NUNOK logic (rtl/nunok_logic.sv) through the stock OpenROAD flow (ORFS, platform ihp-sg13g2,
# cells sg13g2_stdcell). Run by flow/run.sh, which sets FLOW_HOME, WORK_HOME (its run folder) and
# NUM_CORES, and writes the two small Tcl files named by MAKE_TRACKS and FASTROUTE_TCL there.
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=/abs/path/flow/config.mk WORK_HOME=RUN_FOLDER

NUNOK_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)

export DESIGN_NAME     = nunok_logic
export DESIGN_NICKNAME = nunok_logic
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(NUNOK_ROOT)/rtl/nunok_logic.sv
export SDC_FILE      = $(NUNOK_ROOT)/flow/constraint.sdc
# SystemVerilog casts and always_ff: yosys's built-in slang front end reads them as written
export SYNTH_HDL_FRONTEND = slang

# Repair at both ends, not at the typical corner alone: the slow and the fast Liberty of
# sg13g2_stdcell (1.08 V 125 C and 1.32 V -40 C, wider than the chip's 0-70 C corners)
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
# hold repaired to 0.1 ns over zero, so the sign-off STA (one corner at a time, 5 % derate,
# RCX parasitics) keeps a positive hold slack where the flow's estimate differs a little
export HOLD_SLACK_MARGIN = 0.1

# Floorplan: some 330 cells after synthesis (6300 um2, 70 flops at 53 um2 each), about 410 with
# the clock tree and the repair buffers (6900 um2), in a 110 um x 110 um core: about 60 % used,
# so the router finds room. 20 um inside the die on each side for the power ring (TopMetal1/2:
# 4.5 um offset, two 5 um rings and 2 um spacing, 16.5 um in all).
export DIE_AREA  = 0 0 150 150
export CORE_AREA = 20 20 130 130
export PLACE_DENSITY = 0.65

# Clock tree: the Liberty's fanout limit of 8 binds the tree too, so at most 8 sinks a leaf
# buffer; a buffer every 60 um from the root (the core is 110 um wide)
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 60

# Routing tracks on the cells' own grid (0.48 um in x, 0.42 um in y on Metal1 to Metal5) and a
# global-routing layer adjustment of 0.3; both files are written by flow/run.sh into WORK_HOME
export MAKE_TRACKS   = $(WORK_HOME)/make_tracks.tcl
export FASTROUTE_TCL = $(WORK_HOME)/fastroute.tcl

# Fill without decaps (sg13g2_decap_* carry Metal1 beyond the rails)
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

# Fixed seed for the detailed router's random choices: the same layout every run
export OR_SEED = 42
