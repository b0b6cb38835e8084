# kaods_search through the stock OpenROAD flow, IHP SG13G2, 1 GHz
export DESIGN_NAME = kaods_search
export DESIGN_NICKNAME = kaods_search
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(KAODS_ROOT)/rtl/kaods_search.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(KAODS_ROOT)/flow/kaods_search.sdc
export KAODS_SDC = $(SDC_FILE)

# both library corners, so that repair sees setup at slow and hold at fast
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' grid and a light layer adjustment
export MAKE_TRACKS = $(KAODS_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(KAODS_ROOT)/flow/fastroute.tcl

# decap cells left out of the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export HOLD_SLACK_MARGIN = 0.05
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(KAODS_ROOT)/flow/post_cts.tcl
