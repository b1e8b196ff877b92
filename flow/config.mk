export DESIGN_NAME = ebesh_ctrl
export PLATFORM = sky130hd

export EBESH_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)
export VERILOG_FILES = $(EBESH_ROOT)/rtl/ebesh_ctrl.sv
export SDC_FILE = $(EBESH_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# slowest and fastest libraries inside 1.6 to 1.95 V and -40 to 105 C
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

# a few dozen cells, on a core wide enough for two straps of the power grid each way
export DIE_AREA = 0 0 80 80
export CORE_AREA = 10 10 70 70
export PLACE_DENSITY = 0.3

export HOLD_SLACK_MARGIN = 0.1

# csn also reaches the reset pins of the counter and sdo through a gate. The tree builder takes that gate's output
# for a clock of its own and balances it against the trim register with over a hundred delay buffers, so the trees
# are built for the two clock ports alone.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -clk_nets {sclk csn}
