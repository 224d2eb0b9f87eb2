# Pin access of our cells as the detailed router sees it: every cell of ours placed in
# every orientation at every site offset against the met1 tracks, each signal pin on
# its own top-level port; then the detailed router's pin access (DRT).
# In:  env VF_LEFS (tech LEF first), VF_V (Verilog, top pa_check), VF_PLACE (file: lines
#      "<instance> <x um> <y um> <orient>"), VF_DIE ("x1 y1 x2 y2" um), VF_TRACKS,
#      VF_THREADS.
# Out: stdout; "VF_PA_DONE" at the end when no pin lacked an access point.
foreach lef $::env(VF_LEFS) {
    read_lef $lef
}
read_verilog $::env(VF_V)
link_design pa_check
set die $::env(VF_DIE)
initialize_floorplan -die_area $die -core_area $die -site unithd
source $::env(VF_TRACKS)
set blk [ord::get_db_block]
set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
set f [open $::env(VF_PLACE)]
while {[gets $f line] >= 0} {
    lassign $line name x y orient
    set inst [$blk findInst $name]
    if {$inst eq "NULL"} { error "no instance $name" }
    $inst setOrient $orient
    $inst setLocation [expr {round($x * $dbu)}] [expr {round($y * $dbu)}]
    $inst setPlacementStatus PLACED
}
close $f
place_pins -hor_layers met3 -ver_layers met2
set_routing_layers -signal met1-met5
set_thread_count $::env(VF_THREADS)
pin_access
puts "VF_PA_DONE"
