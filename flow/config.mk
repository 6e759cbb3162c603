export DESIGN_NAME     = naiadc_digital
export DESIGN_NICKNAME = naiadc_digital
export PLATFORM        = ihp-sg13g2

export NAIADC_FLOW  := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(NAIADC_FLOW)/../rtl/naiadc_digital.sv
export SDC_FILE      = $(NAIADC_FLOW)/constraint.sdc

export SYNTH_HDL_FRONTEND = slang

export CORNERS = slow fast

export CORE_UTILIZATION = 30
export PLACE_DENSITY ?= 0.65
export TNS_END_PERCENT = 100
export HOLD_SLACK_MARGIN = 0.1

# the Liberty fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export USE_FILL = 1

# routing tracks on the cells' grid, and a lighter global route, which cut routing time
export MAKE_TRACKS   = $(NAIADC_FLOW)/tracks.tcl
export FASTROUTE_TCL = $(NAIADC_FLOW)/fastroute.tcl
