flow_dir := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = almo_counter
export PLATFORM = sky130hd

export VERILOG_FILES = $(abspath $(flow_dir)/../rtl/almo_counter.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(flow_dir)/counter.sdc

# abc maps the block against one delay target, which the deeper REFCLK logic sets, so the
# DIVOUT incrementer came out as a chain of and gates (a ripple of half adders with the kit's
# adder map) and missed 4.0 ns at the slow corner. The netlist is resynthesized at the slow
# corner in openroad instead, and flow.sh proves it equal to the rtl.
export ADDER_MAP_FILE :=
export POST_SYNTH_TCL = $(flow_dir)/resynth.tcl

# floorplan
export DIE_AREA = 0 0 120 120
export CORE_AREA = 10 10 110 110

# corners
# the flow repairs every corner it loads, so both sign-off corners are given
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export NUM_CORES = 2
