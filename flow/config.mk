export DESIGN_NAME = titdll_logic
export DESIGN_NICKNAME = titdll_logic
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(sort $(wildcard $(TITDLL_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(TITDLL_ROOT)/flow/logic.sdc
export ABC_CLOCK_PERIOD_IN_PS = 1190

# FLOOR PLAN
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(TITDLL_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(TITDLL_ROOT)/flow/fastroute.tcl

# CORNERS
# Both corners are repaired, hold with 50 ps to spare.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.02

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree as well, so leaf clusters stay at 8. With 100 um between
# buffers the root of the clk_div8 tree drove 16 of them, so they are spaced at 50 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Buffer at the root of the clk_div8 tree
export PRE_CTS_TCL = $(TITDLL_ROOT)/flow/divider_buffer.tcl
