# viafinger_hd's PRE_FLOORPLAN_TCL hook (set by views/orfs/viafinger_hd.mk): DONT_USE_CELLS
# before the floorplan step's repair_timing. OpenROAD-flow-scripts applies set_dont_use in
# global_place, resize, cts and global_route, but not in floorplan.tcl, whose repair_timing
# (sizeup) then swapped our fa_1 for the kit's fa_2.
if {[info exists ::env(DONT_USE_CELLS)] && $::env(DONT_USE_CELLS) ne ""} {
    set_dont_use $::env(DONT_USE_CELLS)
}
# A design's own PRE_FLOORPLAN_TCL, set before the fragment was included, runs after ours.
if {[info exists ::env(VIAFINGER_HD_PRE_FLOORPLAN_TCL)] && $::env(VIAFINGER_HD_PRE_FLOORPLAN_TCL) ne ""} {
    source $::env(VIAFINGER_HD_PRE_FLOORPLAN_TCL)
}
