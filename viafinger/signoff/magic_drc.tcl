# Magic full DRC of one top cell read from GDS.
# Set before sourcing: gds_file, top_cell, report_file, grow (um).
# Writes report_file: one line per error box "rule<TAB>x1 y1 x2 y2" (um), then "TOTAL n".
drc off
gds read $gds_file
if {[lsearch -exact [cellname list allcells] $top_cell] < 0} {
    puts stderr "VIAFINGER_ERROR: cell $top_cell not found in $gds_file"
    exit 3
}
load $top_cell
select top cell
set bb [box values]
set g [expr {int($grow * 200)}]
# box values are in internal units (lambda = 0.005 um here: snap internal)
snap internal
box values [expr {[lindex $bb 0] - $g}] [expr {[lindex $bb 1] - $g}] [expr {[lindex $bb 2] + $g}] [expr {[lindex $bb 3] + $g}]
drc style drc(full)
drc on
drc check
drc catchup
set fh [open $report_file w]
set total 0
set scale [expr {[cif scale out] * 1.0}]
foreach {why boxes} [drc listall why] {
    foreach b $boxes {
        incr total
        set c {}
        foreach v $b { lappend c [format %.3f [expr {$v * $scale}]] }
        puts $fh "$why\t[join $c { }]"
    }
}
puts $fh "TOTAL $total"
close $fh
quit -noprompt
