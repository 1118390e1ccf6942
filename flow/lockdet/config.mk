PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/../..)
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = lockdet
export DESIGN_NICKNAME = lockdet
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/lockdet.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_ROOT)/flow/lockdet/constraint.sdc

# the supply and temperature range lies inside these two views
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# two power straps each way on the kit's grid
export DIE_AREA = 0 0 70 70
export CORE_AREA = 5 5 65 65
export PLACE_DENSITY = 0.5

# The enable flip-flops need d2 high for 0.97 ns at the slow corner, more than half the period.
export DONT_USE_CELLS += sky130_fd_sc_hd__edfxtp_1 sky130_fd_sc_hd__edfxbp_1

# The lock run's clock gate sits near the root of the tree. By default the tree delays the other
# registers to match the gated ones, which at the slow corner leaves the gate's enable less time
# than a register's clock-to-output delay, so no such delay is inserted.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -no_insertion_delay
