# pleta_sar_logic on sg13g2_stdcell, for the stock ORFS flow
export DESIGN_NAME = pleta_sar_logic
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/pleta_sar_logic.sv
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
# The kit's clock-gating cell for the search registers
export VERILOG_DEFINES = -D OPENROAD_CLKGATE

# Timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# CLKC gate
# The gating check in constraint.sdc takes the gate's other input to carry CLK
# inverted, as an AND gate behind an inverter does. Gates with an inverted
# input (nor2b and the like) would take CLK itself, so they are left out. The
# flow script fails if the check still lands on the wrong CLK edge.
export DONT_USE_CELLS = sg13g2_nor2b_1 sg13g2_nor2b_2 sg13g2_nand2b_1 sg13g2_nand2b_2 sg13g2_nand3b_1

# Floorplan
# The power ring needs a core of 100 um or more, far more than the logic fills.
export DIE_AREA = 0 0 155 155
export CORE_AREA = 17.5 17.5 137.5 137.5
export PLACE_DENSITY = 0.30

# Clock tree
# The Liberty fanout limit of 8 applies to the tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
