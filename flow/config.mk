# OpenROAD-flow-scripts configuration of the sequencer on sky130hd.
# Read by the flow's Makefile as DESIGN_CONFIG; dighop/benches/flow.py runs it.

# Project root, from this file's place, so the flow can run from any folder
DIGHOP_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export PLATFORM    = sky130hd
export DESIGN_NAME = sequencer

# SystemVerilog through the read_slang front end built into this Yosys
export VERILOG_FILES      = $(DIGHOP_ROOT)/rtl/sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(DIGHOP_ROOT)/flow/constraint.sdc

# After the final report, the worst setup and hold slack at each corner
export POST_FINAL_REPORT_TCL = $(DIGHOP_ROOT)/flow/corner_slack.tcl

# Two library corners bound the supply (1.62 to 1.98 V) and -20 to 85 C. The kit has no Liberty
# at 1.62 V or 1.98 V, so the nearest voltages outside the range are taken, and -40 C at both:
# at 1.60 V the registers' clock-to-output is slower cold than at 100 C, and at 1.95 V both
# registers and gates are fastest cold. The routed design of `make flow`, timed in a separate
# OpenSTA session with each of the four files while these were chosen, gave
# setup 23.70 ns at ss_n40C_1v60 against 23.97 at ss_100C_1v60, and hold 0.218 ns at
# ff_n40C_1v95 against 0.229 at ff_100C_1v95.
PDK_ROOT ?= /opt/pdk
SKY130_HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Hold is repaired to 0.1 ns above zero, so the routed slack stays positive
export HOLD_SLACK_MARGIN = 0.1

# About 40 cells: a small square core, placed at the platform's density
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60
