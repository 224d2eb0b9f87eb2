# csacc6: viafinger_hd demonstration block for OpenROAD-flow-scripts (sky130hd):
# a 6-bit carry-save accumulator with a ripple adder and an odd parity bit, every
# library cell of ours instantiated several times (src/csacc6.v).
# Run from a run folder under build/ (viafinger/signoff/block.py does this):
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=<this file> WORK_HOME=<run folder> ...
# Values that ../shared/spec.yaml fixes are compared by tests/test_spec.py.
# The kit variant (viafinger.signoff.block, variant "kit") includes this file and
# replaces only the Verilog (each of our cells by its kit equivalent) and our views:
# the same SDC, floorplan, density and seed.

BLOCK_DIR      := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
VIAFINGER_REPO ?= $(abspath $(BLOCK_DIR)/../..)
VIAFINGER_BUILD ?= $(VIAFINGER_REPO)/build
KIT_LIB_DIR    := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
KIT_RCX_DIR    := $(PDK_ROOT)/sky130A/libs.tech/openlane

export DESIGN_NAME     = csacc6
export DESIGN_NICKNAME = csacc6
export PLATFORM        = sky130hd

export VERILOG_FILES = $(BLOCK_DIR)/src/csacc6.v
export SDC_FILE      = $(BLOCK_DIR)/constraint.sdc

# Our cells: the library's fragment for OpenROAD-flow-scripts (ADDITIONAL_LEFS / _LIBS /
# _GDS, the kit equivalents of our cells in DONT_USE_CELLS, the PRE_FLOORPLAN_TCL hook that
# applies them before floorplan's repair_timing; VIAFINGER_HD_LIB_<CORNER> per corner), as
# a design outside this repository includes it (README: Using the library in
# OpenROAD-flow-scripts).
export VIAFINGER_HD = $(VIAFINGER_REPO)
VIAFINGER_HD_BUILD ?= $(VIAFINGER_BUILD)
include $(VIAFINGER_HD)/views/orfs/viafinger_hd.mk

# Corners (spec corners + block.signoff_corners): Liberty <-> OpenRCX rules per corner.
# The flow reads <CORNER>_LIB_FILES for every corner in CORNERS; sign-off
# (viafinger/signoff/block_sta.tcl) extracts each corner with <CORNER>_RCX_RULES.
export CORNERS = ss ff tt
export SS_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib $(VIAFINGER_HD_LIB_SS)
export FF_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib $(VIAFINGER_HD_LIB_FF)
export TT_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__tt_025C_1v80.lib $(VIAFINGER_HD_LIB_TT)
export SS_RCX_RULES = $(KIT_RCX_DIR)/rules.openrcx.sky130A.max.calibre
export FF_RCX_RULES = $(KIT_RCX_DIR)/rules.openrcx.sky130A.min.calibre
export TT_RCX_RULES = $(KIT_RCX_DIR)/rules.openrcx.sky130A.nom.calibre
export SETUP_CORNER   = ss
export HOLD_CORNER    = ff
export TYPICAL_CORNER = tt
# The flow's own final report extracts one corner: the typical one. `override`:
# the platform's config.mk (read after this file) sets its own rcx_patterns.rules.
override export RCX_RULES = $(TT_RCX_RULES)

# Port buffers: a plain kit buffer (left to itself, buffer_ports picks a
# clkdlybuf4s15 delay cell).
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# Floorplan and placement
export DIE_AREA  = 0 0 70 70
export CORE_AREA = 5.52 5.44 64.4 65.28
export PLACE_DENSITY = 0.60
export TNS_END_PERCENT = 100

# Detailed routing seed (spec block.or_seed)
export OR_SEED = 42
