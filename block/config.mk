# OpenROAD-flow-scripts on sky130hd for the ufpac block, with the library added through the
# flow's own variables. Run from the project's root as `make block`.
UFPAC_ROOT := $(realpath $(dir $(DESIGN_CONFIG))..)

export DESIGN_NAME = ufpac_block
export PLATFORM = sky130hd

# the netlist is final, so synthesis only copies it
export SYNTH_NETLIST_FILES = $(UFPAC_ROOT)/block/ufpac_block.v
export SDC_FILE = $(UFPAC_ROOT)/block/ufpac_block.sdc

# the library's views
export ADDITIONAL_LEFS = $(sort $(wildcard $(UFPAC_ROOT)/lef/*.lef))
export ADDITIONAL_LIBS = $(UFPAC_ROOT)/liberty/ufpac__tt_025C_1v80.lib
export ADDITIONAL_GDS = $(sort $(wildcard $(UFPAC_ROOT)/build/gds/*.gds))

# work, logs, objects, reports and results
export WORK_HOME = $(UFPAC_ROOT)/build/block

# floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
export PRE_FLOORPLAN_TCL = $(UFPAC_ROOT)/block/keep.tcl
export PRE_CTS_TCL = $(UFPAC_ROOT)/block/release_flops.tcl
export POST_CTS_TCL = $(UFPAC_ROOT)/block/keep.tcl
export DONT_BUFFER_PORTS = 1
export GPL_TIMING_DRIVEN = 0
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_LAST_GASP = 1

# one thread, and routing limited by iteration counts
export NUM_CORES = 1
export OR_SEED = 1
export GLOBAL_ROUTE_ARGS = -congestion_iterations 30 -verbose
export DETAILED_ROUTE_END_ITERATION = 64
