export DESIGN_NAME = rolid_decoder
export DESIGN_NICKNAME = rolid_decoder
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(ROLID_ROOT)/rtl/rolid_decoder.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(ROLID_ROOT)/flow/constraint.sdc
export ROLID_SDC = $(SDC_FILE)

# the platform's own Liberty copies are older than the kit's
export KIT_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES = $(SLOW_LIB_FILES)
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.05

# 116 registers at 49 um2 each: 9,500 um2 of cells, a third of the core
export DIE_AREA = 0 0 200 200
export CORE_AREA = 17.5 17.5 182.5 182.5
export PLACE_DENSITY = 0.6

# the cells' own grid, a third of the routing time
export MAKE_TRACKS = $(ROLID_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(ROLID_ROOT)/flow/fastroute.tcl

# the Liberty fanout limit of 8 binds the tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 20

export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
