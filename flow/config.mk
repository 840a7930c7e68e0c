flow_dir := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
stdcell_lib := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = keepalive
export DESIGN_NICKNAME = keepalive
export PLATFORM = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(flow_dir)/../rtl/keepalive.sv

# the netlist of make synth, whose clock gates the power testbench simulates, so the flow
# places and routes the very cells that were measured
export SYNTH_NETLIST_FILES = $(flow_dir)/../build/netlist/keepalive.v
export SDC_FILE = $(flow_dir)/constraint.sdc

# the kit's own Liberty, as the sign-off timing reads it
export CORNERS = slow fast
export SLOW_LIB_FILES = $(stdcell_lib)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(stdcell_lib)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(stdcell_lib)/sg13g2_stdcell_typ_1p20V_25C.lib

# a port that needs a buffer for its fanout gets one from repair_design
export DONT_BUFFER_PORTS = 1

export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60

# the clock tree is the four clock gates: clk reaches them unbuffered and each drives its own
# four flops, so CTS is told to build nothing
export PRE_CTS_TCL = $(flow_dir)/cts.tcl

# port budgets follow the built tree, so the SDC is read again before timing repair
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(flow_dir)/post_cts.tcl
export KEEPALIVE_SDC = $(flow_dir)/constraint.sdc
export HOLD_SLACK_MARGIN = 0
export SETUP_SLACK_MARGIN = 0.1

# the platform's tracks miss the cell grid, and on them with its layer adjustment routing took
# twice as long
export MAKE_TRACKS = $(flow_dir)/tracks.tcl
export FASTROUTE_TCL = $(flow_dir)/fastroute.tcl

# no decap cells, because their Metal1 reaches into the row and fillers go in after detailed routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
