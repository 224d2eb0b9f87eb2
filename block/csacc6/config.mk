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

# Our cells: abstract, typical Liberty (synthesis), layout.
OUR_CELLS = viafinger_hd__fa_1 viafinger_hd__ha_1 viafinger_hd__inv_1 \
            viafinger_hd__maj3_1 viafinger_hd__xor2_1
export ADDITIONAL_LEFS = $(foreach c,$(OUR_CELLS),$(VIAFINGER_REPO)/views/lef/$(c).lef)
export ADDITIONAL_LIBS = $(VIAFINGER_REPO)/views/lib/viafinger_hd__tt_025C_1v80.lib
export ADDITIONAL_GDS  = $(VIAFINGER_BUILD)/gds/viafinger_hd.gds

# Corners (spec corners + block.signoff_corners): Liberty <-> OpenRCX rules per corner.
# The flow reads <CORNER>_LIB_FILES for every corner in CORNERS; sign-off
# (viafinger/signoff/block_sta.tcl) extracts each corner with <CORNER>_RCX_RULES.
export CORNERS = ss ff tt
export SS_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib \
                      $(VIAFINGER_REPO)/views/lib/viafinger_hd__ss_100C_1v60.lib
export FF_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib \
                      $(VIAFINGER_REPO)/views/lib/viafinger_hd__ff_n40C_1v95.lib
export TT_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__tt_025C_1v80.lib \
                      $(VIAFINGER_REPO)/views/lib/viafinger_hd__tt_025C_1v80.lib
export SS_RCX_RULES = $(KIT_RCX_DIR)/rules.openrcx.sky130A.max.calibre
export FF_RCX_RULES = $(KIT_RCX_DIR)/rules.openrcx.sky130A.min.calibre
export TT_RCX_RULES = $(KIT_RCX_DIR)/rules.openrcx.sky130A.nom.calibre
export SETUP_CORNER   = ss
export HOLD_CORNER    = ff
export TYPICAL_CORNER = tt
# The flow's own final report extracts one corner: the typical one. `override`:
# the platform's config.mk (read after this file) sets its own rcx_patterns.rules.
override export RCX_RULES = $(TT_RCX_RULES)

# Keep our cells. After global routing the resizer swaps instantiated cells for
# any kit cell of the same function (footprints ignored), so every kit cell whose
# Liberty functions equal one of ours (inputs and outputs matched in any order and
# naming, by truth table) is dont_use. tests/test_block.py derives that set from the
# kit Liberty (`python -m viafinger.signoff.block --dont-use` prints it) and checks it
# is here. By truth table only: xnor2 (an inverted xor2) is not an equivalent.
# Kit buffers (function A) cannot stand in for an inverter and stay usable for port
# buffers, repair and CTS: with them dont_use too, the flow quietly built the port
# buffers and the whole clock tree from clkdlybuf4s25 delay cells.
KIT_FULL_ADDERS = \
    sky130_fd_sc_hd__fa_1 sky130_fd_sc_hd__fa_2 sky130_fd_sc_hd__fa_4 \
    sky130_fd_sc_hd__fah_1
KIT_HALF_ADDERS = \
    sky130_fd_sc_hd__ha_1 sky130_fd_sc_hd__ha_2 sky130_fd_sc_hd__ha_4
KIT_MAJORITY = \
    sky130_fd_sc_hd__maj3_1 sky130_fd_sc_hd__maj3_2 sky130_fd_sc_hd__maj3_4
KIT_XORS = \
    sky130_fd_sc_hd__xor2_1 sky130_fd_sc_hd__xor2_2 sky130_fd_sc_hd__xor2_4
KIT_INVERTERS = \
    sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__inv_4 \
    sky130_fd_sc_hd__inv_6 sky130_fd_sc_hd__inv_8 sky130_fd_sc_hd__inv_12 \
    sky130_fd_sc_hd__inv_16 \
    sky130_fd_sc_hd__clkinv_1 sky130_fd_sc_hd__clkinv_2 sky130_fd_sc_hd__clkinv_4 \
    sky130_fd_sc_hd__clkinv_8 sky130_fd_sc_hd__clkinv_16 \
    sky130_fd_sc_hd__clkinvlp_2 sky130_fd_sc_hd__clkinvlp_4 \
    sky130_fd_sc_hd__bufinv_8 sky130_fd_sc_hd__bufinv_16
export DONT_USE_CELLS += $(KIT_FULL_ADDERS) $(KIT_HALF_ADDERS) $(KIT_MAJORITY) \
                         $(KIT_XORS) $(KIT_INVERTERS)
# The flow's floorplan step sizes cells (repair_timing) without applying
# DONT_USE_CELLS; this hook applies it there too.
export PRE_FLOORPLAN_TCL = $(VIAFINGER_REPO)/viafinger/signoff/block_dont_use.tcl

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
