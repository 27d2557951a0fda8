flow_dir := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
kit_lib := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = bod_debounce
export DESIGN_NICKNAME = bod_debounce
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(flow_dir)/../rtl/bod_debounce.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(flow_dir)/bod_debounce.sdc
export BOD_DEBOUNCE_SDC = $(SDC_FILE)

# the kit's own Liberty, the same typical view that flow/synth.tcl maps to
export LIB_FILES = $(kit_lib)/sg13g2_stdcell_typ_1p20V_25C.lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(kit_lib)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(kit_lib)/sg13g2_stdcell_fast_1p32V_m40C.lib

# smaller dies stop at the power grid
export DIE_AREA = 0 0 200 200
export CORE_AREA = 40 40 160 160

export MAKE_TRACKS = $(flow_dir)/make_tracks.tcl
export FASTROUTE_TCL = $(flow_dir)/fastroute.tcl

# the Liberty fanout limit of 8 holds in the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(flow_dir)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1
export POST_FINAL_REPORT_TCL = $(flow_dir)/corner_slack.tcl

export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# fixed seed and thread count, so that reruns route alike
export OR_SEED = 7
export NUM_CORES = 2
