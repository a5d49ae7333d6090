# OpenROAD-flow-scripts configuration of the serial trim register macro.
# Run through `make reg-pnr` (outputs go to build/treg/orfs, never into the source tree).
# Standard cells are used by reference from the kit; nothing of the kit is copied.
export DESIGN_NAME     = trimreg
export DESIGN_NICKNAME = trimreg
export PLATFORM        = ihp-sg13g2

REPO ?= $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)
export VERILOG_FILES = $(REPO)/rtl/trimreg.v
export SDC_FILE      = $(REPO)/digital/trimreg/constraint.sdc

# kit standard-cell views by reference
KIT_SC := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
export TECH_LEF       = $(KIT_SC)/lef/sg13g2_tech.lef
export SC_LEF         = $(KIT_SC)/lef/sg13g2_stdcell.lef
export TYP_LIB_FILES  = $(KIT_SC)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
export SLOW_LIB_FILES = $(KIT_SC)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_SC)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES      = $(TYP_LIB_FILES)
export GDS_FILES      = $(KIT_SC)/gds/sg13g2_stdcell.gds
export CDL_FILE       = $(KIT_SC)/cdl/sg13g2_stdcell.cdl

export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.65
export USE_FILL         = 0
export PDN_TCL           = $(REPO)/digital/trimreg/pdn.tcl
export CORE_MARGIN       = 2.0
export MAX_ROUTING_LAYER = Metal5
