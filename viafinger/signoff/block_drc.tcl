# Magic DRC of a routed block: drc(full) on the flattened top cell.
# In:  env VF_GDS (merged GDS), VF_TOP (top cell), VF_OUT (result file).
# Out: VF_OUT lines "CELL <top> FOUND|MISSING", then "<count>\t<rule>" per rule, then "TOTAL <n>".
set gds $::env(VF_GDS)
set top $::env(VF_TOP)
set out [open $::env(VF_OUT) w]
gds read $gds
if {[lsearch -exact [cellname list allcells] $top] < 0} {
    puts $out "CELL $top MISSING"
    close $out
    quit -noprompt
}
puts $out "CELL $top FOUND"
load $top
# Flatten so that errors inside subcells and between them are all in one cell.
flatten vf_drc_flat
load vf_drc_flat
select top cell
box grow c 2um
drc euclidean on
drc style drc(full)
drc check
drc catchup
set total 0
foreach {why boxes} [drc listall why] {
    set n [llength $boxes]
    incr total $n
    puts $out "$n\t$why"
}
puts $out "TOTAL $total"
close $out
quit -noprompt
