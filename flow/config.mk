# Burst sequencer flow configuration

export DESIGN_NAME = burst_sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(SEQUENCER_ROOT)/rtl/burst_cells.sv $(SEQUENCER_ROOT)/rtl/burst_sequencer.sv
export SDC_FILE = $(SEQUENCER_ROOT)/flow/constraint.sdc

# Keep the half and full adders of the stock adder map out, because techmap places them
# past DONT_USE_CELLS.
export ADDER_MAP_FILE :=

# SDC_FILE is unset by the time POST_CTS_TCL runs, so the script reads this name instead.
export SEQUENCER_SDC = $(SEQUENCER_ROOT)/flow/constraint.sdc

# Logic-domain corners
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v28.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v65.lib

# Cells kept out, as in rtl/synth.tcl
# Every cell with a series pmos stack pumps its inner node past VDDL at each clock edge,
# so only the flip-flops and the clock gate keep such stacks.
export DONT_USE_CELLS = *lpflow* *probe* \
    *nor* *or* *xor* *xnor* *a2* *a3* *a4* *o2* *o3* *o4* *mux* *maj* *fa_* *ha_* *einv* *ebuf*

# Keep the RTL's own kit cells
# The output buffers and the clock gate are placed in rtl/burst_cells.sv on purpose, so the
# flow may neither remove nor resize them, and the ports get no buffers of the flow's own.
export PRE_FLOORPLAN_TCL = $(SEQUENCER_ROOT)/flow/pre_floorplan.tcl
export DONT_BUFFER_PORTS = 1

# Floorplan
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5 5 55 55
export PLACE_DENSITY = 0.40

# Timing repair
# The tree is built without repair, and POST_CTS_TCL repairs once the SDC is read again
# with propagated clocks.
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SEQUENCER_ROOT)/flow/post_cts.tcl

# Run settings
export OR_SEED = 1
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =
