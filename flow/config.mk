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

# A hold margin of 0.1 ns put a 0.67 ns delay cell (slow library) on a reset branch shared
# with the falling-edge registers, which then missed recovery.
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# 116 registers at 49 um2 each: 9,500 um2 of cells, half of the core
export DIE_AREA = 0 0 175 175
export CORE_AREA = 17.5 17.5 157.5 157.5
export PLACE_DENSITY = 0.6

# the cells' own grid, a third of the routing time
export MAKE_TRACKS = $(ROLID_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(ROLID_ROOT)/flow/fastroute.tcl

# The Liberty fanout limit of 8 binds the tree too. A buffer every 60 um and a buf_16 root give
# three levels for 116 sinks, where 20 um gave six, and sel's delay follows the depth.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -sink_clustering_size 8 \
    -distance_between_buffers 60 -root_buf sg13g2_buf_16

# Outputs get no port buffer. sel is driven by its register, or by the inverter of a bit that
# resets to 1, since a buffer cost 0.15 ns of the sel budget at the slow library.
export BUFFER_PORTS_ARGS = -inputs

export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
