FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))

export DESIGN_NAME = trim_dec
export DESIGN_NICKNAME = trim_dec
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(abspath $(FLOW_DIR)/../../rtl/trim_dec.sv)
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

export NUM_CORES = 1

# two sign-off corners, both repaired
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# the stock grid's TopMetal stripes need a core over 44 um wide, and its ring 17.5 um around it
export DIE_AREA = 0 0 100 100
export CORE_AREA = 18 18 82 82

export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# decap cells are clean only when placed before detailed routing, and the stock flow fills after it
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# the decoder's pins are static and drive or face other blocks on the macro, so the flow adds no port
# buffers, which would only add transistors to every simulation of the chain
export DONT_BUFFER_PORTS = 1

# timing-driven placement removes the buffers from TAIL to TE first, which leaves two ports on one net
export GPL_TIMING_DRIVEN = 0

export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
