# Magic extraction of a routed block for LVS (no parasitic C: LVS netlists only).
# In: env VF_GDS, VF_TOP, VF_DIR (output folder; Magic writes .ext and <top>.spice there).
set top $::env(VF_TOP)
cd $::env(VF_DIR)
gds read $::env(VF_GDS)
if {[lsearch -exact [cellname list allcells] $top] < 0} {
    puts "VF_ERROR cell $top not in $::env(VF_GDS)"
    quit -noprompt
}
load $top
select top cell
extract no capacitance
extract no coupling
extract no resistance
extract all
ext2spice lvs
ext2spice -o $top.spice
quit -noprompt
