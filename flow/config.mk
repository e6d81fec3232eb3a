# Trim register on the stock ORFS flow

export DESIGN_NAME = lna_trim_reg
export DESIGN_NICKNAME = lna_trim_reg
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/lna_trim_reg.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc

# Time both corners in every repair step
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Power ring needs a 100 um core, 20 um inside the die.
# Corners are on the site grid (0.48 um by 3.78 um rows), so the floorplan keeps them as given.
export DIE_AREA = 0 0 142 145
export CORE_AREA = 20.16 22.68 121.44 124.74
export PLACE_DENSITY = 0.3

# Liberty fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Route on the cells' own grid
export MAKE_TRACKS = $(PROJECT_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
